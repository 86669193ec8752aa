# ---------------------------------------------------------------------------
# test_loop_bench.py: band law, start choice and cosim ports of the loop bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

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


def test_band_expression_selects_each_band():
    law = bench.BandLaw(linear_periods(735, 150, 0.44, bands=(29, 30)))
    text = law.expression("coarse_in", "fine_in")
    assert text.startswith("(v(coarse_in) < 29.5) ? pwl(v(fine_in), 0, 0.885000")
    assert text.endswith("pwl(v(fine_in), 0, 0.735000, 511, 0.510160))")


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


def test_lock_near_the_top_starts_above_with_fb_early():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    start = bench.choose_start(law.bands, (26, 480.0), uniform(171), hysteresis=8, margin=4)
    assert (start.coarse, start.fine, start.sign) == (27, 171 - 8 + 4, -1)
    # the start sits 512 - 8 + 4 codes up the scale from band 26's F = 0
    assert start.distance == pytest.approx(508 - 480)


def test_lock_near_the_bottom_starts_below_with_fb_late():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    start = bench.choose_start(law.bands, (26, 190.0), uniform(171), hysteresis=8, margin=4)
    assert (start.coarse, start.fine, start.sign) == (25, 507, +1)
    assert start.distance == pytest.approx(190 - 171 + 1 + 4)


def test_start_needs_a_measured_band_beside_the_lock():
    law = bench.BandLaw(linear_periods(735, 150, 0.44, bands=(26,)))
    with pytest.raises(deck.BenchError):
        bench.choose_start(law.bands, (26, 300.0), uniform(171))


def test_settling_estimate_grows_with_the_start_distance():
    near = bench.settling_cycles(5, 0.45e-12, 30e-12)
    far = bench.settling_cycles(20, 0.45e-12, 30e-12)
    assert 5 < near < far < bench.SETTLE_MAX
    assert bench.settling_cycles(400, 0.45e-12, 30e-12) == bench.SETTLE_MAX


# ======================================================================= register gains
def test_register_gains_do_not_follow_the_corner():
    assert bench.ALPHA_WORD == 230 and bench.BETA_WORD == 8
    calibration = bench.calibrate.Result(band=26, x_code=171, near={"above": 160, "below": 150})
    words = bench.settings_words(calibration, 25, 507)
    assert words == [0x5EED, 171, 230, 8, 16, 25, 507, bench.HYSTERESIS, 1, 1067, 160, 150, 26]
    top = bench.calibrate.Result(band=30, x_code=171, near={"below": 150})
    assert bench.settings_words(top, 29, 400)[-3:] == [511, 150, 30]


def test_start_from_above_sits_over_the_borrow_threshold_of_its_own_boundary():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    landing = lambda lower: 150 if lower == 26 else 171
    start = bench.choose_start(law.bands, (26, 480.0), landing, hysteresis=8, margin=4)
    assert (start.coarse, start.fine, start.sign) == (27, 150 - 8 + 4, -1)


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


def test_code_vector_carries_the_ratio_above_the_fine_pins():
    nodes = bench.COSIM_NODES["code"]
    assert nodes[:5] == ["n4", "n3", "n2", "n1", "n0"]
    assert nodes[5:] == [f"seg{j}" for j in range(14, -1, -1)] + [f"fine{b}" for b in range(4, -1, -1)]
    weights = bench.fine_weights()
    assert sum(weights.values()) == deck.FINE_MAX


def decode(lines, count):
    """Evaluate the decoder gates for a segment count."""
    levels = {f"d_seg{j}": int(count > j) for j in range(15)}
    pending = [line.split() for line in lines if line.startswith("A")]
    while pending:
        name, *rest = pending.pop(0)
        model = rest[-1]
        inputs = " ".join(rest[:-2]).strip("[]").split() if rest[0].startswith("[") else [rest[0]]
        output = rest[-2]
        if any(node not in levels for node in inputs):
            pending.append([name, *rest])
            continue
        values = [levels[node] for node in inputs]
        levels[output] = {"decode_and": int(all(values)), "decode_or": int(any(values)),
                          "decode_not": 1 - values[0]}[model]
    return sum(levels[f"d_fine{5 + bit}"] << bit for bit in range(4))


def test_segment_decoder_gives_the_binary_count():
    lines = bench.segment_decoder()
    assert [decode(lines, count) for count in range(16)] == list(range(16))


def test_lock_in_the_hysteresis_gap_still_starts_below():
    law = bench.BandLaw(linear_periods(735, 150, 0.44))
    start = bench.choose_start(law.bands, (26, 168.0), uniform(171), hysteresis=8, margin=4)
    assert (start.coarse, start.fine, start.sign) == (25, 507, +1)
    assert start.distance == pytest.approx(168 - 171 + 1 + 4)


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


# ======================================================================= transistor cycles
def test_transistor_cycles_pass_with_n_and_right_corrections():
    assert bench.transistor_failures([16] * 10, 10, 0, 2, 0.4) == []


def test_transistor_cycles_fail_on_a_count_off_by_one_either_way():
    for wrong in (15, 17, 8, 32):
        counts = [16] * 10
        counts[3] = wrong
        failures = bench.transistor_failures(counts, 10, 0, 2, 0.0)
        assert failures == [f"fb count {wrong} where 16 is due"]


def test_transistor_cycles_fail_on_a_wrong_sign_short_or_unjudged_record():
    assert bench.transistor_failures([16] * 10, 10, 1, 2, 0.0) == ["1 of 2 corrections went the wrong way"]
    assert bench.transistor_failures([16] * 9, 10, 0, 2, 0.0) == ["9 fb intervals, 10 needed"]
    assert bench.transistor_failures([16] * 10, 10, 0, 0, 0.0) == ["no correction large enough to judge"]
    assert bench.transistor_failures([], 10, 0, 0, 0.0) == ["0 fb intervals, 10 needed",
                                                            "no correction large enough to judge"]


def test_transistor_cycles_fail_off_lock_either_way_or_unread():
    # the tt run before the common step started 12.7 steps early
    for miss in (-12.7, 3.5, -3.5):
        assert bench.transistor_failures([16] * 10, 10, 0, 2, miss) == [
            f"started {miss:+.1f} TDC steps from the planned error"]
    assert bench.transistor_failures([16] * 10, 10, 0, 2, -2.9) == []
    assert bench.transistor_failures([16] * 10, 10, 0, 2, float("nan")) == [
        "started +nan TDC steps from the planned error"]


# ======================================================================= fit
def test_refined_fine_moves_a_fast_ring_down():
    # 22 ps fast at 0.64 ps a code: 34.4 codes lower, not 17 or 69
    assert bench.refined_fine(483, 1227.9e-12, 1250e-12, 0.64e-12) == pytest.approx(448.47, abs=0.01)
    assert bench.refined_fine(448, 1260e-12, 1250e-12, 0.5e-12) == pytest.approx(468)


def test_refined_fine_refuses_an_unusable_slope_or_period():
    for slope, period in ((0.0, 1.2e-9), (-0.5e-12, 1.2e-9), (0.5e-12, float("nan")), (0.5e-12, 0.0)):
        with pytest.raises(deck.BenchError):
            bench.refined_fine(400, period, 1250e-12, slope)


def test_fit_codes_hold_the_lock_and_start_bands_once():
    assert bench.fit_codes(27, 450, 28) == [(27, 434), (27, 466), (27, 0), (27, 511), (28, 0), (28, 511)]
    assert bench.fit_codes(27, 450, 26) == [(27, 434), (27, 466), (26, 0), (26, 511), (27, 0), (27, 511)]
    assert bench.fit_codes(27, 450, 27) == [(27, 434), (27, 466), (27, 0), (27, 511)]


def test_first_fb_follows_the_change_of_period_from_the_fit_start():
    law = bench.BandLaw(linear_periods(735, 150, 0.5))
    fit = bench.Fit({}, (26, 200), 1.2e-9, 28e-9, 19.0, 0.2e-9, 1.0)
    # ten codes lower is 5 ps slower, over 19 edges 95 ps later
    assert bench.predicted_first_fb(fit, law, (26, 190)) == pytest.approx(28.095e-9)
    assert bench.predicted_first_fb(fit, law, (26, 210)) == pytest.approx(27.905e-9)
    assert bench.predicted_first_fb(fit, law, (26, 200)) == pytest.approx(28e-9)
