# ---------------------------------------------------------------------------
# test_calibrate.py: known answers for the calibration search and figures
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate as cal  # noqa: E402
import dco_cal_bench as bench  # noqa: E402
import waveform as wave  # noqa: E402


class Counter:
    """Comparison stand-in: the moving path leads from a threshold code up.

    The lead grows by slope a code and is half a code at the threshold.
    """

    def __init__(self, threshold, slope=2.5e-12):
        self.threshold = threshold
        self.slope = slope
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        if self.threshold is None:
            return False, -(cal.FINE_MAX + 100 - code) * self.slope
        lead = (code - self.threshold + 0.5) * self.slope
        return lead > 0, lead


# ======================================================================= search
@pytest.mark.parametrize("threshold", [0, 1, 37, 40, 41, 100, 510, 511])
@pytest.mark.parametrize("start", [0, 36, 60, 511])
def test_search_finds_the_threshold_from_either_side(threshold, start):
    assert cal.search(Counter(threshold), start, 2.5e-12) == threshold


def test_search_jumps_one_code_past_the_lead_and_halves_the_bracket():
    decide = Counter(45)
    assert cal.search(decide, 20, 2.5e-12) == 45
    assert decide.codes == [20, 45, 44]
    decide = Counter(30)
    assert cal.search(decide, 60, 2.5e-12) == 30
    assert decide.codes == [60, 29, 30]


def test_search_tests_the_neighbour_where_the_lead_is_small():
    decide = Counter(45)
    assert cal.search(decide, 44, 1e-9) == 45
    assert decide.codes == [44, 45]
    decide = Counter(45)
    assert cal.search(decide, 46, 1e-9) == 45
    assert decide.codes == [46, 45, 44]


def test_search_past_an_arbiter_offset_takes_four_comparisons():
    # the arbiter needs 4 ps of lead, about two codes
    codes = []

    def decide(code):
        codes.append(code)
        lead = (code - 100 + 0.5) * 2.5e-12
        return lead > 4e-12, lead

    assert cal.search(decide, 90, 2.5e-12) == 102
    assert len(codes) <= 4


def test_search_with_a_slope_twice_too_small_still_ends_on_the_threshold():
    decide = Counter(100)
    assert cal.search(decide, 50, 1.25e-12) == 100
    assert len(decide.codes) <= 9


def test_search_with_scattered_leads_ends_on_a_leading_code_above_a_lagging_one():
    generator = np.random.default_rng(7)
    for threshold in (60, 217, 400):
        decisions = {}

        def decide(code):
            lead = (code - threshold + 0.5) * 2.5e-12 + generator.normal(0, 5e-12)
            decisions[code] = lead > 0
            return lead > 0, lead

        found = cal.search(decide, threshold - 20, 2.5e-12)
        assert decisions[found] and not decisions[found - 1]
        assert abs(found - threshold) <= 8


def test_turn_point_lies_between_the_decisions_in_either_order():
    turn = cal.Turn()
    assert turn.point() == 0.0
    turn.add(-8e-12, 0)
    assert turn.point() == 0.0
    turn.add(1e-12, 1)
    assert turn.point() == pytest.approx(-3.5e-12)
    turn.add(-4.5e-12, 0)
    turn.add(-3.5e-12, 1)
    turn.add(-20e-12, 0)
    turn.add(30e-12, 1)
    assert turn.point() == pytest.approx(-4e-12)
    other = cal.Turn()
    other.add(30e-12, 1)
    other.add(-3.5e-12, 1)
    other.add(-20e-12, 0)
    other.add(-4.5e-12, 0)
    assert other.point() == pytest.approx(-4e-12)


def test_search_reports_no_code_where_the_path_never_leads():
    decide = Counter(None)
    assert cal.search(decide, 500, 2.5e-12) is None
    assert decide.codes[-1] == cal.FINE_MAX


def test_search_fails_loudly_after_its_limit_and_refuses_a_bad_slope():
    def flipping(code):
        return code % 2 == 0, 0.0

    with pytest.raises(cal.CalibrationError):
        cal.search(lambda code: (False, 0.0) if code < 400 else (True, 0.0), 10, 2.5e-12, limit=5)
    with pytest.raises(cal.CalibrationError):
        cal.search(Counter(3), 0, 0.0)
    with pytest.raises(cal.CalibrationError):
        cal.search(Counter(3), 0, -1e-12)
    assert cal.search(flipping, 100, 2.5e-12) == 100


# ======================================================================= codes
def test_boundary_code_is_the_mean_rounded_up():
    assert cal.boundary_code(40, 50) == 45
    assert cal.boundary_code(40, 51) == 46
    assert cal.boundary_code(51, 40) == 46
    assert cal.boundary_code(None, 40) is None
    assert cal.boundary_code(40, None) is None


def test_final_code_takes_the_larger_boundary_in_either_order():
    assert cal.final_code((True, 60), (True, 90), guard=4) == 94
    assert cal.final_code((True, 90), (True, 60), guard=4) == 94
    assert cal.final_code((False, None), (True, 60), guard=0) == 60
    assert cal.final_code((True, 510), (True, 20), guard=15) == cal.FINE_MAX


def test_final_code_leaves_out_the_boundary_into_band_30_where_band_29_has_one_below():
    assert cal.final_code((True, 266), (True, 209), guard=28, band=29) == 237
    assert cal.final_code((True, 209), (True, 266), guard=28, band=29) == 294
    assert cal.final_code((True, 266), (True, 209), guard=28, band=28) == 294
    assert cal.final_code((False, None), (True, 266), guard=28, band=30) == 294
    assert cal.final_code((True, None), (True, 209), guard=28, band=29) is None


def test_hysteresis_matches_the_reset_value_of_its_register():
    text = (cal.deck.ROOT / "rtl" / "registers.sv").read_text()
    reset = re.search(r"hysteresis\s*<=\s*9'd(\d+);", text)
    assert reset is not None
    assert int(reset.group(1)) == cal.HYSTERESIS


def test_guard_matches_the_reset_value_of_its_register_and_the_logic_bench():
    text = (cal.deck.ROOT / "rtl" / "registers.sv").read_text()
    reset = re.search(r"\bguard\s*<=\s*6'd(\d+);", text)
    assert reset is not None
    assert int(reset.group(1)) == cal.GUARD
    bench_text = (cal.deck.ROOT / "tests" / "model" / "logic_bench_tb.sv").read_text()
    assert re.search(r"localparam int GUARD\s*=\s*(\d+);", bench_text).group(1) == str(cal.GUARD)
    near = re.search(r"\bnear_guard\s*<=\s*6'd(\d+);", text)
    assert near is not None and int(near.group(1)) == cal.NEAR_GUARD
    assert re.search(r"localparam int NEAR_GUARD\s*=\s*(\d+);", bench_text).group(1) == str(cal.NEAR_GUARD)


def test_final_code_fails_where_a_present_boundary_failed():
    assert cal.final_code((True, None), (True, 60)) is None
    assert cal.final_code((True, 60), (True, None)) is None
    assert cal.final_code((False, None), (False, None)) is None


def test_boundaries_of_the_end_bands():
    assert cal.boundary_codes(28) == [("above", 28), ("below", 27)]
    assert cal.boundary_codes(30) == [("below", 29)]
    assert cal.boundary_codes(0) == [("above", 0)]


def test_operating_band_is_the_slowest_reaching_the_target():
    periods = {30: 0.76e-9, 29: 1.09e-9, 28: 1.42e-9}
    assert cal.operating_band(periods, 1.25e-9) == 29
    assert cal.operating_band(periods, 0.8e-9) == 30
    with pytest.raises(cal.CalibrationError):
        cal.operating_band(periods, 0.5e-9)
    with pytest.raises(cal.CalibrationError):
        cal.operating_band({30: 0.76e-9, 29: 1.09e-9}, 1.25e-9)


# ======================================================================= start codes
def test_crossing_code_is_straight_between_measured_codes():
    # the band spans 1300 to 1100 ps and the target is a quarter of the way down
    points = {0: 1300e-12, 511: 1100e-12}
    assert cal.crossing_code(points, 1250e-12) == pytest.approx(127.75)
    assert cal.crossing_code({0: 1300e-12, 100: 1200e-12, 511: 1100e-12}, 1250e-12) == pytest.approx(50)
    assert cal.crossing_code(points, 1400e-12) == 0
    assert cal.crossing_code(points, 1000e-12) == cal.FINE_MAX


def test_crossing_code_refuses_a_band_that_does_not_speed_up():
    with pytest.raises(cal.CalibrationError):
        cal.crossing_code({0: 1100e-12, 511: 1300e-12}, 1200e-12)
    with pytest.raises(cal.CalibrationError):
        cal.crossing_code({0: 1100e-12}, 1200e-12)


def test_race_start_meets_the_held_edge_straight_in_f():
    # the moving band's judged edge comes 5.6 ns at F = 0 and 5.0 ns at 511
    ends = {0: 5.6e-9, 511: 5.0e-9}
    code, gain = cal.race_start(5.4e-9, ends)
    assert code == round(511 / 3)
    assert gain == pytest.approx(0.6e-9 / 511)
    assert cal.race_start(5.7e-9, ends)[0] == 0
    assert cal.race_start(4.9e-9, ends)[0] == cal.FINE_MAX
    with pytest.raises(cal.CalibrationError):
        cal.race_start(5.4e-9, {0: 5.0e-9, 511: 5.6e-9})
    with pytest.raises(cal.CalibrationError):
        cal.race_start(5.4e-9, {0: 5.6e-9})


def test_race_start_uses_the_two_raced_codes_around_the_held_edge():
    races = {0: 5.6e-9, 200: 5.3e-9, 511: 5.2e-9}
    code, gain = cal.race_start(5.45e-9, races)
    assert code == 100
    assert gain == pytest.approx(1.5e-12)
    code, gain = cal.race_start(5.25e-9, races)
    assert code == round(200 + 311 / 2)
    assert gain == pytest.approx(0.1e-9 / 311)
    with pytest.raises(cal.CalibrationError):
        cal.race_start(5.45e-9, {0: 5.6e-9, 200: 5.1e-9, 511: 5.2e-9})


def test_race_time_takes_the_judged_fb_edge_of_its_own_window():
    fb_rises = np.array([0.2, 5.3, 12.0, 21.9]) * 1e-9
    assert cal.race_time(fb_rises, 0.3e-9, 10e-9) == pytest.approx(5.0e-9)
    assert cal.race_time(fb_rises, 10e-9, 20e-9) == pytest.approx(2.0e-9)
    with pytest.raises(cal.CalibrationError):
        cal.race_time(fb_rises, 12.5e-9, 21e-9)


def test_band_law_is_straight_in_f_and_estimates_an_unmeasured_band():
    periods = {(27, 0): 1500e-12, (27, 511): 1200e-12, (26, 511): 1370e-12}
    races = {(27, 0): 7.0e-9, (27, 511): 5.6e-9, (26, 511): 6.4e-9}
    law = cal.BandLaw(periods, 1.0, races)
    assert law.period(27, 255.5) == pytest.approx(1350e-12)
    assert law.race(27, 511 / 4) == pytest.approx(6.65e-9)
    assert law.race(26, 511) == pytest.approx(6.4e-9)
    assert law.period(20, 511) == pytest.approx(cal.estimate_period(20, 511))
    assert law.race(20, 511) == pytest.approx((cal.RATIO + 1) * cal.estimate_period(20, 511))


# ======================================================================= periods
def test_settled_period_drops_the_settling_edge_and_averages_four_periods():
    # first period 1.4 ns, then 1.251 and 1.249 ns alternating
    rises = np.cumsum([0.5, 1.4, 1.251, 1.249, 1.251, 1.249, 0.3]) * 1e-9
    period, error = cal.settled_period(rises, 0.0, 8e-9)
    assert period == pytest.approx(1.25e-9)
    assert error == pytest.approx(np.std([1.251, 1.249] * 2, ddof=1) * 1e-9 / 2)
    assert cal.settled_period(rises[:-1], 0.0, 7e-9)[0] == pytest.approx(1.25e-9)


def test_settled_period_of_two_periods_needs_four_edges():
    rises = np.cumsum([0.5, 1.4, 1.252, 1.248, 9.0]) * 1e-9
    period, error = cal.settled_period(rises, 0.0, 5e-9, count=2)
    assert period == pytest.approx(1.25e-9)
    assert error == pytest.approx(2e-12)
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(rises[:3], 0.0, 5e-9, count=2)
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(np.cumsum([0.5, 1.4, 1.25, 1.28]) * 1e-9, 0.0, 5e-9, count=2)


def test_settled_period_refuses_an_unsettled_code_or_a_short_window():
    rises = np.cumsum([0.5, 1.4, 1.25, 1.25, 1.25, 1.272]) * 1e-9
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(rises, 0.0, 9e-9)
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(rises[:5], 0.0, 9e-9)


def test_settled_period_allows_a_spread_in_proportion_to_the_period():
    # 22 ps fails at 1.25 ns and passes at 2.5 ns
    slow = np.cumsum([0.5, 2.6, 2.5, 2.5, 2.5, 2.522]) * 1e-9
    assert cal.settled_period(slow, 0.0, 20e-9)[0] == pytest.approx(2.5055e-9)
    fast = np.cumsum([0.5, 1.3, 1.25, 1.25, 1.25, 1.272]) * 1e-9
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(fast, 0.0, 20e-9)


def test_boundary_steps_find_rise_and_drop_in_either_order():
    top = {0: 1000e-12, 1: 900e-12, 2: 800e-12}
    for compensated, rise, rise_k, drop, drop_k in (
            ({1: 1001e-12, 2: 897e-12, 3: 800e-12}, 1e-12, 0, 3e-12, 1),
            ({1: 997e-12, 2: 901e-12, 3: 800e-12}, 1e-12, 1, 3e-12, 0)):
        result = cal.boundary_steps(top, compensated)
        assert result[0] == pytest.approx(rise)
        assert result[1] == rise_k
        assert result[2] == pytest.approx(drop)
        assert result[3] == drop_k


def test_boundary_steps_keep_the_sign_when_every_boundary_drops():
    rise, _, drop, _ = cal.boundary_steps({0: 1000e-12, 1: 900e-12}, {1: 998e-12, 2: 895e-12})
    assert rise == pytest.approx(-2e-12)
    assert drop == pytest.approx(5e-12)


def test_boundary_steps_refuse_missing_or_garbled_periods():
    with pytest.raises(cal.CalibrationError):
        cal.boundary_steps({0: 1e-9}, {5: 1e-9})
    with pytest.raises(cal.CalibrationError):
        cal.boundary_steps({0: 1e-9}, {1: float("nan")})


def staircase(x_code, hysteresis=cal.HYSTERESIS):
    periods = {(k, cal.FINE_MAX): 2000e-12 - 30e-12 * k for k in range(18, 30)}
    periods.update({(k, x_code): 2035e-12 - 30e-12 * k for k in range(19, 30)})
    periods.update({(k, x_code - hysteresis): 2045e-12 - 30e-12 * k for k in range(19, 30)})
    return periods


def test_boundary_periods_pair_each_band_top_with_the_next_band_at_x_and_its_threshold():
    x_code = 200
    periods = staircase(x_code)
    top, compensated, held = bench.boundary_periods(periods, lambda lower: x_code, 18, 28)
    assert sorted(top) == list(range(18, 28))
    assert sorted(compensated) == list(range(19, 29))
    assert sorted(held) == list(range(19, 29))
    assert compensated[19] - top[18] == pytest.approx(5e-12)
    assert held[19] - top[18] == pytest.approx(15e-12)
    assert top[27] == periods[(27, cal.FINE_MAX)]
    assert compensated[28] == periods[(28, x_code)]
    assert held[28] == periods[(28, x_code - cal.HYSTERESIS)]


def test_boundary_periods_refuse_a_boundary_not_timed_at_any_code():
    x_code = 200
    periods = staircase(x_code)
    for missing in ((23, x_code), (23, cal.FINE_MAX), (24, x_code - cal.HYSTERESIS)):
        partial = {code: value for code, value in periods.items() if code != missing}
        with pytest.raises(bench.BenchFailure, match="23"):
            bench.boundary_periods(partial, lambda lower: x_code, 18, 28)
    with pytest.raises(bench.BenchFailure):
        bench.boundary_periods(periods, lambda lower: x_code, 20, 20)


def test_threshold_is_x_less_the_hysteresis_and_never_negative():
    assert bench.threshold(200, 80) == 120
    assert bench.threshold(50, 80) == 0
    assert bench.threshold(200) == 200 - cal.HYSTERESIS


def test_largest_hole_is_the_top_period_less_the_threshold_period_in_either_order():
    top = {20: 1000e-12, 21: 900e-12}
    held = {21: 1003e-12, 22: 896e-12}
    assert bench.largest_hole(top, held) == (pytest.approx(4e-12), 21)
    top = {20: 1000e-12, 21: 900e-12}
    held = {21: 996e-12, 22: 903e-12}
    assert bench.largest_hole(top, held) == (pytest.approx(4e-12), 20)


def test_largest_hole_keeps_the_sign_where_every_boundary_is_covered():
    hole, _ = bench.largest_hole({20: 1000e-12, 21: 900e-12}, {21: 1010e-12, 22: 905e-12})
    assert hole == pytest.approx(-5e-12)


def test_largest_hole_and_landing_step_refuse_an_empty_staircase():
    with pytest.raises(bench.BenchFailure):
        bench.largest_hole({20: 1e-9}, {23: 1e-9})
    with pytest.raises(bench.BenchFailure):
        bench.largest_landing_step({20: 1e-9}, {23: 1e-9})


def test_largest_landing_step_takes_either_sign_in_either_order():
    top = {20: 1000e-12, 21: 900e-12}
    assert bench.largest_landing_step(top, {21: 1003e-12, 22: 894e-12}) == (pytest.approx(6e-12), 21)
    assert bench.largest_landing_step(top, {21: 993e-12, 22: 904e-12}) == (pytest.approx(7e-12), 20)


def test_staircase_codes_time_every_code_of_every_boundary_and_skip_measured_ones():
    codes = bench.staircase_codes(27, lambda lower: 250, 18)
    assert [code for code in codes if code[1] == cal.FINE_MAX] == [(k, cal.FINE_MAX) for k in range(18, 28)]
    assert [code for code in codes if code[1] == 250] == [(k, 250) for k in range(19, 29)]
    assert [code for code in codes if code[1] == 250 - cal.HYSTERESIS] == [(k, 250 - cal.HYSTERESIS)
                                                                          for k in range(19, 29)]
    measured = {(26, cal.FINE_MAX): 1e-9, (27, cal.FINE_MAX): 1e-9, (28, cal.FINE_MAX): 1e-9}
    assert not set(bench.staircase_codes(27, lambda lower: 250, 18, measured)) & set(measured)
    assert len(bench.staircase_codes(27, lambda lower: 250, 18, measured)) == len(codes) - 2


def test_staircase_in_the_top_band_ends_at_the_boundary_below():
    codes = bench.staircase_codes(30, lambda lower: 250, 20)
    assert max(codes) == (30, 250)
    assert (30, cal.FINE_MAX) not in codes
    assert bench.highest_band(30) == 30
    assert bench.highest_band(27) == 28


def test_lowest_band_holds_400_mhz_one_band_down():
    lowest = bench.lowest_band(1.0)
    assert cal.estimate_period(lowest, cal.FINE_MAX) > bench.SLOWEST_PERIOD
    assert cal.estimate_period(lowest + 1, cal.FINE_MAX) <= bench.SLOWEST_PERIOD


# ======================================================================= decisions
def fb_pair(lead, start=1e-9, period=5e-9, count=cal.COMPARE_EDGE, step=1e-12):
    """Main and replica fb with their judged edges lead apart (replica first if positive)."""
    time = np.arange(0, start + (count + 0.9) * period, step)
    main = np.zeros_like(time)
    replica = np.zeros_like(time)
    for index in range(count):
        rise = start + (index + 1) * period
        main[(time >= rise) & (time < rise + period / 2)] = 1.8
        replica[(time >= rise - lead) & (time < rise - lead + period / 2)] = 1.8
    return {"time": time, "v(main_fb)": main, "v(replica_fb)": replica}


def comparison(comp_leads, start=1e-9, stop=1e-9 + (cal.COMPARE_EDGE + 0.5) * 5e-9):
    return cal.Comparison("above", "replica", (29, 511), (30, 100), start, stop, comp_leads,
                          bool(comp_leads), 0.0, "comparison0.txt")


def test_decisions_agree_with_fb_edges_in_both_orders():
    for lead, comp_leads in ((20e-12, 1), (-20e-12, 0)):
        errors, leads = cal.decision_errors([fb_pair(lead)], [comparison(comp_leads)], 1.8)
        assert errors == 0
        assert leads[0] == pytest.approx(lead, abs=2e-12)


def test_a_wrong_decision_is_counted_and_one_inside_the_arbiter_bound_is_not():
    errors, _ = cal.decision_errors([fb_pair(20e-12)], [comparison(0)], 1.8)
    assert errors == 1
    errors, _ = cal.decision_errors([fb_pair(-20e-12)], [comparison(1)], 1.8)
    assert errors == 1
    errors, _ = cal.decision_errors([fb_pair(2e-12, step=0.1e-12)], [comparison(0)], 1.8)
    assert errors == 0


def test_a_missing_fb_edge_fails_the_check():
    data = fb_pair(20e-12, count=cal.COMPARE_EDGE - 1)
    with pytest.raises(cal.CalibrationError):
        cal.decision_errors([data], [comparison(1)], 1.8)


def test_an_edge_after_the_judged_one_before_the_stop_fails():
    data = fb_pair(20e-12, count=cal.COMPARE_EDGE + 2)
    stop = 1e-9 + (cal.COMPARE_EDGE + 1.5) * 5e-9
    with pytest.raises(cal.CalibrationError):
        cal.decision_errors([data], [comparison(1, stop=stop)], 1.8)


def test_a_waveform_missing_for_a_comparison_fails():
    with pytest.raises(cal.CalibrationError):
        cal.decision_errors([fb_pair(20e-12)], [comparison(1), comparison(1)], 1.8)


def test_garbled_comparison_waveform_fails(tmp_path):
    path = tmp_path / "comparisons.txt"
    path.write_text("time v(main_fb) v(replica_fb) v(comp_leads)\n0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(wave.WaveError):
        wave.load(path)


# ======================================================================= circuit
def test_instance_names_every_port_and_refuses_an_unknown_one(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".subckt other a b\n.ends\n.subckt block a b\n+ c strobe VDD VSS\nXone a b c inv\n.ends\n")
    nets = {"a": "n1", "b": "n2", "c": "n3", "strobe": "load", "VDD": "VDD", "VSS": "0"}
    assert cal.instance("dut", "block", path, nets) == ["Xdut n1 n2 n3 load VDD 0 block"]
    del nets["strobe"]
    with pytest.raises(cal.CalibrationError, match="strobe"):
        cal.instance("dut", "block", path, nets)
    with pytest.raises(cal.deck.BenchError):
        cal.instance("dut", "missing", path, nets)


def test_every_deck_opens_with_the_same_main_path(tmp_path):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    alone = cal.circuit(header, cells, 1.8, "period run", False).lines
    both = cal.circuit(header, cells, 1.8, "comparisons", True).lines
    main = alone[1:alone.index(next(line for line in alone if line.startswith(".option")))]
    assert both[1:1 + len(main)] == main
    assert any(line.startswith("Xreplica ") for line in both[1 + len(main):])


def test_start_difference_removes_the_judged_periods_of_the_period_difference():
    held, moved = (26, cal.FINE_MAX), (27, 250)
    periods = {held: 1380e-12, moved: 1377e-12}
    races = {held: 6.000e-9, moved: 6.010e-9}
    # 4 periods 3 ps shorter would bring the edge 12 ps early, so 22 ps is start delay
    assert bench.start_difference(races, periods, held, moved) == pytest.approx(22e-12)
    assert bench.start_difference(races, periods, moved, held) == pytest.approx(-22e-12)
    with pytest.raises(bench.BenchFailure):
        bench.start_difference({held: 6e-9}, periods, held, moved)


def test_time_step_is_a_fiftieth_of_the_period_up_to_10_ps():
    assert cal.time_step(0.4e-9) == pytest.approx(8e-12)
    assert cal.time_step(0.5e-9) == pytest.approx(10e-12)
    assert cal.time_step(1.25e-9) == pytest.approx(10e-12)
    assert cal.time_step(2.4e-9) == pytest.approx(10e-12)


def test_calibrated_boundaries_take_their_own_codes_and_the_rest_x():
    near = {"above": 240, "below": 228}
    assert cal.boundary_x(27, 27, 268, near) == 240
    assert cal.boundary_x(26, 27, 268, near) == 228
    assert cal.boundary_x(25, 27, 268, near) == 268
    assert cal.boundary_x(28, 27, 268, near) == 268
    assert cal.boundary_x(29, 30, 268, {"below": 250}) == 250
    assert cal.boundary_x(30, 30, 268, {"below": 250}) == 268


def test_near_code_takes_the_larger_pass_in_either_order_and_saturates():
    assert cal.near_code(139, 236, 8) == 244
    assert cal.near_code(236, 139, 8) == 244
    assert cal.near_code(505, 500, 8) == cal.FINE_MAX
    assert cal.near_code(None, 236, 8) is None
    assert cal.near_code(236, None, 8) is None


def test_staircase_times_each_calibrated_boundary_at_its_own_code():
    near = {"above": 240, "below": 228}
    codes = bench.staircase_codes(27, lambda lower: cal.boundary_x(lower, 27, 268, near), 24)
    assert (28, 240) in codes and (27, 228) in codes
    assert (25, 268) in codes and (26, 268) in codes
    assert (28, 268) not in codes and (27, 268) not in codes
    periods = {code: 1e-9 for code in codes}
    top, compensated, _ = bench.boundary_periods(periods, lambda lower: cal.boundary_x(lower, 27, 268, near), 24, 28)
    assert sorted(compensated) == [25, 26, 27, 28]


def test_rise_bound_carries_three_standard_errors():
    bound, coarse, rise, error = bench.largest_rise_bound({20: 1000e-12}, {21: 999e-12}, {20: 1e-12})
    assert bound == pytest.approx(2e-12)
    assert (coarse, rise, error) == (20, pytest.approx(-1e-12), 1e-12)


def test_rise_bound_picks_the_largest_bound_in_either_order():
    top = {20: 1000e-12, 21: 900e-12}
    compensated = {21: 998e-12, 22: 896e-12}
    assert bench.largest_rise_bound(top, compensated, {20: 0.5e-12, 21: 2e-12})[:2] == (pytest.approx(2e-12), 21)
    assert bench.largest_rise_bound(top, compensated, {20: 2e-12, 21: 0.5e-12})[:2] == (pytest.approx(4e-12), 20)


def test_rise_bound_refuses_a_missing_or_garbled_error():
    with pytest.raises(bench.BenchFailure):
        bench.largest_rise_bound({20: 1000e-12}, {21: 999e-12}, {})
    with pytest.raises(bench.BenchFailure):
        bench.largest_rise_bound({20: 1000e-12}, {21: 999e-12}, {20: float("nan")})
    with pytest.raises(bench.BenchFailure):
        bench.largest_rise_bound({20: 1000e-12}, {23: 999e-12}, {20: 1e-12})


def test_time_step_takes_a_caller_s_largest_step():
    assert cal.time_step(1.25e-9, longest=25e-12) == pytest.approx(25e-12)
    assert cal.time_step(0.5e-9, longest=25e-12) == pytest.approx(10e-12)


# ======================================================================= parallel runs
def test_split_codes_balances_simulated_time_and_keeps_order():
    assert cal.split_codes(list("abcd"), [4.0, 3.0, 2.0, 1.0], 2) == [[0, 3], [1, 2]]
    assert cal.split_codes(list("abcd"), [1.0, 2.0, 3.0, 4.0], 2) == [[0, 3], [1, 2]]
    assert cal.split_codes(list("abcd"), [9.0, 1.0, 1.0, 1.0], 2) == [[0], [1, 2, 3]]
    assert cal.split_codes(list("abc"), [1.0, 1.0, 1.0], 1) == [[0, 1, 2]]
    assert cal.split_codes(list("abc"), [1.0, 2.0, 3.0], 5) == [[2], [1], [0]]


def test_split_codes_refuses_no_worker_and_a_missing_time():
    with pytest.raises(cal.CalibrationError, match="at least one worker"):
        cal.split_codes(list("ab"), [1.0, 1.0], 0)
    with pytest.raises(cal.CalibrationError, match="one simulated time a code"):
        cal.split_codes(list("ab"), [1.0], 2)
