# ---------------------------------------------------------------------------
# test_loop_bench.py: band law, start choice and cosim ports of the loop bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import deck  # noqa: E402
import loop_bench as bench  # noqa: E402


def linear_periods(top_ps, step_ps, fine_ps, bands=range(24, 31)):
    """Band ends of a DCO whose period is linear in K and F, in seconds."""
    periods = {}
    for coarse in bands:
        slow = (top_ps + (30 - coarse) * step_ps) * 1e-12
        periods[(coarse, 0)] = slow
        periods[(coarse, 511)] = slow - 511 * fine_ps * 1e-12
    return periods


# ======================================================================= band law
def test_lock_code_of_a_linear_dco():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    coarse, fine = law.lock(1250e-12)
    assert coarse == 26 and fine == pytest.approx(193.2, abs=0.2)
    assert law.local_step(26, 200) == pytest.approx(0.44e-12)


def test_local_points_bend_the_fine_law():
    periods = linear_periods(735, 150, 0.44)
    periods[(26, 200)] = 1250e-12
    law = bench.BandLaw(periods)
    assert law.period(26, 200) == pytest.approx(1250e-12)
    assert law.lock(1250e-12) == (26, pytest.approx(200))


def test_band_law_refuses_a_band_without_ends_or_a_reversed_law():
    periods = linear_periods(735, 150, 0.44)
    del periods[(25, 0)]
    with pytest.raises(deck.BenchError):
        bench.BandLaw(periods)
    periods = linear_periods(735, 150, 0.44)
    periods[(25, 0)], periods[(25, 511)] = periods[(25, 511)], periods[(25, 0)]
    with pytest.raises(deck.BenchError):
        bench.BandLaw(periods)
    with pytest.raises(deck.BenchError):
        bench.BandLaw(linear_periods(735, 150, 0.44)).lock(5e-9)


def test_a_band_timed_at_one_end_is_left_to_the_fit():
    periods = linear_periods(735, 150, 0.44, bands=(25, 26, 27))
    del periods[(25, 0)]
    del periods[(27, 511)]
    assert bench.missing_ends(periods) == [(25, 0), (27, 511)]
    assert sorted(bench.complete_bands(periods)) == [(26, 0), (26, 511)]
    assert bench.missing_ends(linear_periods(735, 150, 0.44)) == []
    assert bench.missing_ends({}) == []


# ======================================================================= start
def uniform(x_code):
    return lambda lower: x_code


def test_position_joins_bands_at_x():
    assert bench.position(26, 171, uniform(171)) == bench.position(25, 511, uniform(171)) + 1


def test_position_joins_each_band_at_its_own_x():
    landing = lambda lower: {25: 150, 26: 190}.get(lower, 171)
    assert bench.position(26, 150, landing) == bench.position(25, 511, landing) + 1
    assert bench.position(27, 190, landing) == bench.position(26, 511, landing) + 1
    assert bench.position(27, 0, landing) - bench.position(26, 0, landing) == 512 - 190


# A linear DCO: (K + 1, F) meets (K, 511) at F = 170.1, 0.44 ps a code.
# A landing 20 codes above that leaves (K + 1, X) 8.8 ps faster than
# (K, 511), the change that a guarded X gives at a calibrated boundary.
def dropped(lower):
    return 191


def test_target_just_past_a_band_top_starts_below_and_locks_in_the_hysteresis_zone():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    top = law.period(25, 511)
    # 3 ps faster than (25, 511): band 25 cannot hold it, band 26 holds it
    # at 170.1 + 3 / 0.44 = 176.9, under its landing 191 but over the
    # threshold 191 - 80
    start = bench.choose_start(law, top - 3e-12, dropped, hysteresis=80, margin=4)
    assert (start.coarse, start.fine, start.sign) == (25, 507, +1)
    assert start.lock[0] == 26 and start.lock[1] == pytest.approx(176.9, abs=0.1)
    # the start runs 4 codes slower than (25, 511), 4 * 0.44 + 3 ps slow
    assert start.distance == pytest.approx((4 * 0.44 + 3) / 0.44, rel=1e-3)
    assert law.period(start.coarse, start.fine) > top - 3e-12


def test_target_past_a_borrow_threshold_starts_above_and_locks_in_the_band_below():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    held = law.period(26, 191 - 80)
    # 2 ps slower than (26, X - H): it borrows into band 25
    start = bench.choose_start(law, held + 2e-12, dropped, hysteresis=80, margin=4)
    assert (start.coarse, start.fine, start.sign) == (26, 191 - 80 + 4, -1)
    assert start.lock[0] == 25
    assert law.period(start.coarse, start.fine) < held + 2e-12
    assert start.distance == pytest.approx((4 * 0.44 + 2) / 0.44, rel=1e-3)


def test_the_nearer_start_in_period_wins_in_either_order():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    top, held = law.period(25, 511), law.period(26, 191 - 80)
    # between (25, 511) and (26, X - H), 32.4 ps apart, neither start of
    # boundary 25 serves a target: the starts beside the next boundaries
    # lie farther in period than the ones chosen here
    near_top = bench.choose_start(law, top - 1e-12, dropped, hysteresis=80, margin=4)
    near_held = bench.choose_start(law, held + 1e-12, dropped, hysteresis=80, margin=4)
    assert near_top.sign == +1 and near_held.sign == -1
    assert (near_top.coarse, near_held.coarse) == (25, 26)
    # the landing of each boundary is its own
    landing = lambda lower: 150 if lower == 25 else 191
    start = bench.choose_start(law, law.period(26, 150 - 80) + 1e-12, landing, hysteresis=80, margin=4)
    assert (start.coarse, start.fine, start.sign) == (26, 150 - 80 + 4, -1)


def test_a_target_no_start_crosses_toward_fails():
    law = bench.BandLaw(linear_periods(735, 150, 0.44, bands=(26,)))
    with pytest.raises(deck.BenchError):
        bench.choose_start(law, law.period(26, 300), dropped, hysteresis=80, margin=4)
    law = bench.BandLaw(linear_periods(735, 150, 0.44, bands=(25, 26)))
    # faster than band 26 reaches
    with pytest.raises(deck.BenchError):
        bench.choose_start(law, law.period(26, 511) - 5e-12, dropped, hysteresis=80, margin=4)


def test_law_points_leave_out_codes_beside_a_band_end():
    periods = linear_periods(735, 150, 0.44, bands=(25, 26))
    periods[(25, 508)] = periods[(25, 511)] - 1e-12      # reversed by the grid
    periods[(26, 200)] = 1250e-12
    kept = bench.law_points(periods)
    assert (25, 508) not in kept and (26, 200) in kept and (25, 511) in kept
    with pytest.raises(deck.BenchError):
        bench.BandLaw(periods)
    bench.BandLaw(kept)


# ======================================================================= cosim ports
def test_cosim_ports_in_header_order(tmp_path):
    header = tmp_path / "outputs.h"
    header.write_text("/* Generated code: do not edit. */\nVL_DATA(16,code,13,0)\nVL_DATA(,pass,29,0)\n")
    assert bench.cosim_ports(header) == [("code", 13, 0), ("pass", 29, 0)]
    nodes = bench.cosim_nodes(bench.cosim_ports(header), {"pass": [f"p{i}" for i in range(30)],
                                                           "code": [f"c{i}" for i in range(14)]})
    assert nodes[0] == "c0" and nodes[14] == "p0" and len(nodes) == 44


def test_cosim_ports_refuse_garbled_or_missing(tmp_path):
    header = tmp_path / "inputs.h"
    header.write_text("VL_DATA(8,control,1\n")
    with pytest.raises(deck.BenchError):
        bench.cosim_ports(header)
    header.write_text("/* Generated code: do not edit. */\n")
    with pytest.raises(deck.BenchError):
        bench.cosim_ports(header)
    with pytest.raises(deck.BenchError):
        bench.cosim_ports(tmp_path / "absent.h")
    with pytest.raises(deck.BenchError):
        bench.cosim_nodes([("pass", 29, 0)], {"pass": ["p0"]})


def test_instance_maps_ports_by_name(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt block en load a1\n+ a0 out VDD VSS size=2\n.ends block\n")
    line = bench.instance("Xb", "block", path, {"en": "e", "load": "ref", "a1": "x1", "a0": "x0",
                                                "out": "o", "VDD": "VDD", "VSS": "0", "spare": "s"})
    assert line == "Xb e ref x1 x0 o VDD 0 block"
    with pytest.raises(deck.BenchError):
        bench.instance("Xb", "block", path, {"en": "e"})
    with pytest.raises(deck.BenchError):
        bench.instance("Xb", "other", path, {})


def test_dco_and_replica_nets_cover_the_present_levels():
    for name, nets in (("dco", bench.dco_nets("ref")), ("replica", bench.replica_nets())):
        path = bench.DCO_SPICE if name == "dco" else bench.REPLICA_SPICE
        assert bench.instance("X", name, path, nets).endswith(name)


# ======================================================================= register port
def test_reset_gains_are_read_from_the_register_block(tmp_path):
    path = tmp_path / "registers.sv"
    path.write_text("    localparam int ALPHA_N = 2419;\n    localparam int BETA_N  = 84;\n"
                    "    localparam int FLL_N   = 11520;\n")
    assert bench.reset_gains(path) == {"ALPHA_N": 2419, "BETA_N": 84, "FLL_N": 11520}
    path.write_text("    localparam int ALPHA_N = 2419;\n    localparam int FLL_N = 11520;\n")
    with pytest.raises(deck.BenchError):
        bench.reset_gains(path)
    # the register block rounds each ratio's entry to nearest
    assert bench.ratio_word(2419) == 151 and bench.ratio_word(84) == 5 and bench.ratio_word(11520) == 720
    assert bench.ratio_word(2419, 8) == 302
    assert bench.ALPHA_WORD == bench.ratio_word(bench.GAINS["ALPHA_N"])


def test_warm_writes_restore_the_calibration_then_run():
    calibration = bench.calibrate.Result(band=27, x_code=275, near={"above": 255, "below": 240})
    assert bench.warm_writes(calibration, (28, 223)) == [
        (0x01, 16), (0x07, 275), (0x09, 255), (0x0A, 240), (0x0B, 27), (0x08, (28 << 9) | 223), (0x00, 0x5)]
    top = bench.calibrate.Result(band=30, x_code=275, near={"below": 240})
    assert bench.warm_writes(top, (29, 500))[2:4] == [(0x09, 511), (0x0A, 240)]
    assert bench.warm_writes(top, (29, 500), 11)[0] == (0x01, 11)


# ======================================================================= ratio choice
def test_landing_is_the_meeting_code_plus_the_near_guard():
    periods = {(5, 511): 1000e-12, (6, 0): 1100e-12, (6, 511): 844.5e-12}
    assert bench.estimated_landing(periods, 5) == 200 + bench.calibrate.NEAR_GUARD
    assert bench.estimated_landing(periods, 5, guard=0) == 200
    with pytest.raises(bench.BenchError):
        bench.estimated_landing(periods, 4)
    with pytest.raises(bench.BenchError):
        bench.estimated_landing({(5, 511): 1000e-12, (6, 0): 900e-12, (6, 511): 1100e-12}, 5)


def test_ratio_is_800_mhz_when_its_start_drifts_little_and_else_the_least_drifting():
    assert bench.choose_ratio({16: 100e-12, 12: 20e-12}) == 16
    assert bench.choose_ratio({16: 300e-12, 12: 90e-12, 9: 200e-12}) == 12
    assert bench.choose_ratio({9: 200e-12, 12: 90e-12, 16: 300e-12}) == 12
    assert bench.choose_ratio({12: 90e-12, 13: 90e-12}) == 13
    assert bench.choose_ratio({13: 90e-12, 12: 90e-12}) == 13
    assert bench.choose_ratio({16: 121e-12, 10: 119e-12}, near=120e-12) == 10
    with pytest.raises(bench.BenchError):
        bench.choose_ratio({})


def linear_bands(low, high, top_only):
    """Bands low to high, 60 ps a band and 0.5 ps a code, and band top_only at F = 511 alone."""
    periods = {}
    for coarse in range(low, high + 1):
        for fine in (0, 511):
            periods[(coarse, fine)] = (2600 - 60 * coarse - 0.5 * fine) * 1e-12
    periods[(top_only, 511)] = (2600 - 60 * top_only - 0.5 * 511) * 1e-12
    return periods


def test_ratio_drifts_are_n_times_the_start_period_offset():
    # (K, 511) meets band K + 1 at F = 391, so every landing is 391 plus the
    # near guard, 0.5 ps a code
    periods = linear_bands(10, 20, 9)
    landing = 391 + bench.calibrate.NEAR_GUARD
    assert bench.estimated_landing(periods, 14) == landing
    drifts = bench.ratio_drifts(bench.band_end_starts(periods, [16, 12]))
    law = bench.BandLaw(bench.complete_bands(periods))
    for ratio in (16, 12):
        target = 20e-9 / ratio
        start = bench.choose_start(law, target, lambda lower: landing, margin=bench.start_margin(ratio))
        assert drifts[ratio] == pytest.approx(ratio * abs(law.period(start.coarse, start.fine) - target))
    # at N = 16, 1250 ps lies 14.5 ps under (18, 511) = 1264.5 ps, in band
    # 19 at F = 420: from below the start (18, 511 - margin) runs 14.5 + 0.5
    # margin ps slow; from above (19, landing - 80 + margin) runs far slower
    # than (18, 511), which no borrow toward 1250 ps can serve
    margin = bench.start_margin(16)
    assert bench.HYSTERESIS == 80
    assert drifts[16] == pytest.approx(16 * (14.5 + 0.5 * margin) * 1e-12)
    # a ratio that no measured boundary serves is left out
    assert bench.ratio_drifts(bench.band_end_starts(periods, [8])) == {}


def test_lower_band_codes_reach_under_the_slowest_ratio():
    periods = {(24, 511): 1.6e-9, (25, 0): 1.6e-9, (25, 511): 1.3e-9, (26, 0): 1.5e-9, (26, 511): 1.2e-9}
    codes = bench.lower_band_codes(periods, 1.0)
    # estimate_period(k, 511) <= 2.5 ns from band 19, and two bands of margin under it
    assert (17, 511) in codes and (17, 0) not in codes
    assert all((coarse, fine) in codes for coarse in range(18, 24) for fine in (0, 511))
    assert (24, 0) in codes and (24, 511) not in codes
    assert not any(code in codes for code in periods)


def port_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        time, *bits = line.split()
        levels = [int(bit[0]) for bit in bits]
        address = int("".join(map(str, levels[2:8])), 2)
        data = int("".join(map(str, levels[8:24])), 2)
        rows.append((float(time), levels[0], levels[1], address, data))
    return rows


def test_port_stimulus_holds_each_word_across_its_sampling_edge():
    writes = [(0x07, 275), (0x08, (28 << 9) | 223), (0x00, 0x5)]
    edges = bench.setup_edges(writes)
    assert len(edges) == bench.RESET_EDGES + 3 + bench.ENABLE_EDGES
    rows = port_rows(bench.port_stimulus(writes))
    times = [row[0] for row in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))

    def level(when):
        return [row for row in rows if row[0] <= when][-1][1:]

    for edge in edges[:bench.RESET_EDGES]:
        assert level(edge)[0] == 1
    for index, (address, data) in enumerate(writes):
        assert level(edges[bench.RESET_EDGES + index]) == (0, 1, address, data)
    for edge in edges[bench.RESET_EDGES + 3:]:
        assert level(edge)[:2] == (0, 0)


def test_port_stimulus_refuses_a_word_too_wide_for_the_port():
    with pytest.raises(deck.BenchError):
        bench.port_stimulus([(0x08, 1 << 16)])
    with pytest.raises(deck.BenchError):
        bench.port_stimulus([(64, 1)])


def test_reference_grid_follows_the_enable_edge():
    writes = [(0x00, 0x5)]
    setup = bench.setup_edges(writes)
    edges = bench.reference_edges(writes, setup[-1] + 20.3e-9, 3)
    assert edges[:len(setup)] == setup
    assert edges[len(setup):] == pytest.approx([setup[-1] + 20.3e-9, setup[-1] + 40.3e-9, setup[-1] + 60.3e-9])
    with pytest.raises(deck.BenchError):
        bench.reference_edges(writes, setup[-1] + 2e-9, 3)


def test_bench_nodes_fit_the_built_logic_library():
    folder = bench.COSIM / "cosim_top_obj_dir"
    for header in ("inputs.h", "outputs.h"):
        ports = bench.cosim_ports(folder / header)
        nodes = bench.cosim_nodes(ports, bench.COSIM_NODES)
        assert len(nodes) == sum(msb - lsb + 1 for _, msb, lsb in ports)
    assert len(bench.COSIM_NODES["control"]) == 28 and bench.COSIM_NODES["control"][0] == "ref"
    assert bench.COSIM_NODES["path"][:2] == ["en", "div_rst"] and len(bench.COSIM_NODES["path"]) == 17


# ======================================================================= judge
def record(errors, counts=None):
    errors = np.asarray(errors, float)
    counts = np.full(len(errors), 16) if counts is None else np.asarray(counts)
    zeros = np.zeros(len(errors), int)
    return bench.Record(np.arange(len(errors)) * 20e-9, errors, zeros, zeros, zeros, zeros, counts,
                        np.full(len(errors), 1.25e-9), 0.0)


CYCLES = bench.LOOP_CYCLES
DAMPED = 200e-12 * 0.6 ** np.arange(CYCLES)


def test_loop_passes_a_damped_start_with_n_counted():
    assert bench.loop_failures(record(DAMPED), 27e-12, 0.3) == []


def test_loop_fails_a_diverging_or_ringing_error():
    diverging = 40e-12 * 1.3 ** np.arange(CYCLES)
    assert bench.loop_failures(record(diverging), 27e-12, 0.0)
    ringing = 200e-12 * (-1.0) ** np.arange(CYCLES)
    assert bench.loop_failures(record(ringing), 27e-12, 0.0)


def test_loop_fails_a_slip_a_short_record_or_a_start_off_plan():
    counts = np.full(CYCLES, 16)
    counts[6] = 17
    assert bench.loop_failures(record(DAMPED, counts), 27e-12, 0.0) == ["fb count 17 where 16 is due"]
    short = f"{CYCLES - 1} fb intervals, {CYCLES} needed"
    assert short in bench.loop_failures(record(DAMPED, counts[:CYCLES - 1]), 27e-12, 0.0)
    for miss in (3.5, -3.5, float("nan")):
        assert bench.loop_failures(record(DAMPED), 27e-12, miss) == [
            f"started {miss:+.1f} TDC steps from the planned error"]


# ======================================================================= fit
def test_refined_fine_moves_a_fast_ring_down():
    # 22 ps fast at 0.64 ps a code: 34.4 codes lower, not 17 or 69
    assert bench.refined_fine(483, 1227.9e-12, 1250e-12, 0.64e-12) == pytest.approx(448.47, abs=0.01)
    assert bench.refined_fine(448, 1260e-12, 1250e-12, 0.5e-12) == pytest.approx(468)


def test_refined_fine_refuses_an_unusable_slope_or_period():
    for slope, period in ((0.0, 1.2e-9), (-0.5e-12, 1.2e-9), (0.5e-12, float("nan")), (0.5e-12, 0.0)):
        with pytest.raises(deck.BenchError):
            bench.refined_fine(400, period, 1250e-12, slope)


def test_fit_codes_hold_the_lock_and_start_bands_and_the_start_once():
    assert bench.fit_codes(27, 450, (28, 214)) == [(27, 434), (27, 466), (27, 0), (27, 511), (28, 0), (28, 511),
                                                   (28, 214)]
    assert bench.fit_codes(27, 450, (26, 508)) == [(27, 434), (27, 466), (26, 0), (26, 511), (27, 0), (27, 511),
                                                   (26, 508)]
    assert bench.fit_codes(27, 450, (27, 466)) == [(27, 434), (27, 466), (27, 0), (27, 511)]
    assert bench.fit_codes(27, 450, (28, 511)) == [(27, 434), (27, 466), (27, 0), (27, 511), (28, 0), (28, 511)]


def test_first_fb_follows_the_change_of_period_from_the_fit_start():
    law = bench.BandLaw(linear_periods(735, 150, 0.5))
    fit = bench.Fit({}, (26, 200), 1.2e-9, 28e-9, 19.0, 0.2e-9, 1.0)
    # ten codes lower is 5 ps slower, over 19 edges 95 ps later
    assert bench.predicted_first_fb(fit, law, (26, 190)) == pytest.approx(28.095e-9)
    assert bench.predicted_first_fb(fit, law, (26, 210)) == pytest.approx(27.905e-9)
    assert bench.predicted_first_fb(fit, law, (26, 200)) == pytest.approx(28e-9)


def test_fb_edges_skip_a_start_up_spike():
    time = np.arange(0, 40e-9, 1e-12)
    fb = np.zeros_like(time)
    fb[(time >= 2.727e-9) & (time < 2.728e-9)] = 1.71
    fb[(time >= 22.771e-9) & (time < 32.836e-9)] = 1.71
    assert bench.fb_rises(time, fb, 0.855) == pytest.approx([22.771e-9], abs=2e-12)
    fb[(time >= 35e-9)] = 1.71
    assert bench.fb_rises(time, fb, 0.855) == pytest.approx([22.771e-9, 35e-9], abs=2e-12)


def test_known_bands_hold_the_band_of_the_target_and_its_neighbours():
    periods = linear_bands(10, 20, 9)
    measured = bench.calibrate.Periods(dict(periods), {}, {code: 1e-9 for code in periods}, 0.0)
    # (K, 511) runs at 2344.5 - 60 K ps: 1538.5 ps (N = 13) is first reached
    # in band 14, and 1818.2 ps (N = 11) in band 9, which lacks F = 0
    assert bench.known_bands(measured, 20e-9 / 13) == (measured, 14)
    assert bench.known_bands(measured, 20e-9 / 11) is None
    assert bench.known_bands(measured, 0.5e-9) is None
    del measured.races[(15, 0)]
    assert bench.known_bands(measured, 20e-9 / 13) is None


def test_power_run_first_fb_adds_the_edges_of_the_higher_ratio():
    # fit at N = 10 with 1.6 ns periods: first ring edge 0.5 ns after the
    # enable, first fb 12 periods later
    fit = bench.Fit({}, (25, 300), 1.6e-9, bench.ENABLE_AT + 0.5e-9 + 12 * 1.6e-9, 12.0, 0.2e-9, 0.0)
    enable = 100e-9
    expected = enable + 0.5e-9 + (12 + bench.RATIO - 10) * bench.TARGET
    assert bench.power_first_fb(fit, enable, 10) == pytest.approx(expected)
    # at the row's own ratio and period the fit's delay is kept
    fit = bench.Fit({}, (27, 460), bench.TARGET, bench.ENABLE_AT + 20e-9, 15.0, 0.2e-9, 0.0)
    assert bench.power_first_fb(fit, enable, bench.RATIO) == pytest.approx(enable + 20e-9)


def test_start_drift_fails_past_its_limit_either_way():
    bench.check_start_drift((20, 256), 239e-12, 240e-12)
    bench.check_start_drift((20, 256), -239e-12, 240e-12)
    for drift in (241e-12, -241e-12, float("nan")):
        with pytest.raises(bench.BenchError, match="drifts"):
            bench.check_start_drift((21, 176), drift, 240e-12)


def test_start_drift_limit_follows_the_tdc_range():
    # 16 steps of 25 ps and the 200 ps start error, over four edges
    assert bench.start_drift_limit(25e-12) == pytest.approx((16 * 25e-12 + bench.START_ERROR) / 4)
    assert bench.start_drift_limit(25e-12) == pytest.approx(150e-12)
    assert bench.start_drift_limit(50e-12) > bench.start_drift_limit(25e-12)
    for step in (0.0, -1e-12, float("nan")):
        with pytest.raises(bench.BenchError):
            bench.start_drift_limit(step)
