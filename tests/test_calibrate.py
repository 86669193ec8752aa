# ---------------------------------------------------------------------------
# test_calibrate.py: known answers for the calibration search and figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate as cal  # noqa: E402
import dco_cal_bench as bench  # noqa: E402
import waveform as wave  # noqa: E402


class Counter:
    """Comparison stand-in: the moving path leads from a threshold code up."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.threshold is not None and code >= self.threshold


# ======================================================================= search
@pytest.mark.parametrize("threshold", [0, 1, 37, 40, 41, 100, 510, 511])
@pytest.mark.parametrize("start", [0, 36, 60, 511])
def test_search_finds_the_threshold_from_either_side(threshold, start):
    assert cal.search(Counter(threshold), start) == threshold


def test_search_steps_up_with_doubling_steps_then_halves():
    decide = Counter(45)
    assert cal.search(decide, 40) == 45
    assert decide.codes == [40, 41, 43, 47, 45, 44]


def test_search_steps_down_while_leading():
    decide = Counter(30)
    assert cal.search(decide, 33) == 30
    assert decide.codes == [33, 32, 30, 26, 28, 29]


def test_search_takes_two_comparisons_from_a_good_start():
    for start in (44, 45):
        decide = Counter(45)
        assert cal.search(decide, start) == 45
        assert len(decide.codes) == 2


def test_search_reports_no_code_where_the_path_never_leads():
    decide = Counter(None)
    assert cal.search(decide, 500) is None
    assert decide.codes[-1] == cal.FINE_MAX


def test_search_refuses_a_zero_stride():
    with pytest.raises(cal.CalibrationError):
        cal.search(Counter(3), 0, stride=0)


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


def test_race_start_moves_towards_the_later_path_in_both_signs():
    slope = 0.5e-12
    edge_step = (cal.RATIO * cal.COMPARE_EDGE + 0.5) * slope
    assert cal.race_start(100, 5e-9, 5e-9 + 10 * edge_step, slope) == 110
    assert cal.race_start(100, 5e-9, 5e-9 - 10 * edge_step, slope) == 90
    assert cal.race_start(5, 5e-9, 5e-9 - 10 * edge_step, slope) == 0
    with pytest.raises(cal.CalibrationError):
        cal.race_start(100, 5e-9, 5e-9, 0.0)


def test_codes_are_grouped_by_period_slowest_first():
    groups = cal.group_codes([(30, 511), (0, 511), (29, 511), (1, 511)],
                             lambda k, f: cal.estimate_period(k, f))
    assert groups[0][0] == (0, 511)
    assert groups[-1][-1] == (30, 511)
    for group in groups:
        periods = [cal.estimate_period(*code) for code in group]
        assert max(periods) <= cal.GROUP_SPREAD * min(periods)


# ======================================================================= periods
def test_settled_period_drops_the_settling_edges_and_takes_the_median():
    rises = np.array([0.5, 1.9, 3.15, 4.4, 5.653, 6.903, 7.5]) * 1e-9
    assert cal.settled_period(rises, 0.0, 7e-9) == pytest.approx(1.25e-9)
    assert cal.settled_period(rises, 0.0, 7.6e-9) == pytest.approx(1.25e-9)


def test_settled_period_refuses_an_unsettled_code_or_a_short_window():
    rises = np.array([0.5, 1.9, 3.15, 4.40, 5.67, 6.94]) * 1e-9
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(rises, 0.0, 7e-9)
    with pytest.raises(cal.CalibrationError):
        cal.settled_period(rises[:5], 0.0, 7e-9)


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


def test_compensated_periods_add_the_fine_difference_between_measured_bands():
    x_code = 200
    periods = {(k, cal.FINE_MAX): 2000e-12 - 30e-12 * k for k in range(31)}
    periods[(0, x_code)] = periods[(0, cal.FINE_MAX)] + 40e-12
    periods[(30, x_code)] = periods[(30, cal.FINE_MAX)] + 20e-12
    periods[(20, x_code)] = periods[(20, cal.FINE_MAX)] + 31e-12
    compensated = bench.compensated_periods(periods, x_code)
    assert compensated[10] == pytest.approx(periods[(10, cal.FINE_MAX)] + 35.5e-12)
    assert compensated[20] == pytest.approx(periods[(20, x_code)])
    assert compensated[25] == pytest.approx(periods[(25, cal.FINE_MAX)] + 25.5e-12)
    assert sorted(compensated) == list(range(1, 31))
    del periods[(0, cal.FINE_MAX)], periods[(0, x_code)]
    assert sorted(bench.compensated_periods(periods, x_code)) == list(range(2, 31))


def test_compensated_periods_refuse_a_missing_band():
    periods = {(k, cal.FINE_MAX): 1e-9 for k in range(31) if k != 12}
    periods[(0, 100)] = 1.02e-9
    with pytest.raises(bench.BenchFailure):
        bench.compensated_periods(periods, 100)
    with pytest.raises(bench.BenchFailure):
        bench.compensated_periods({(k, cal.FINE_MAX): 1e-9 for k in range(31)}, 100)


def test_staircase_codes_cover_every_band_and_the_fine_difference():
    codes = bench.staircase_codes(28, 250, 18)
    assert [code for code in codes if code[1] == cal.FINE_MAX] == [(k, cal.FINE_MAX) for k in range(18, 31)]
    assert [code for code in codes if code[1] == 250] == [(18, 250), (27, 250), (28, 250), (29, 250), (30, 250)]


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
    return cal.Comparison("above", "replica", (29, 511), (30, 100), start, stop, comp_leads, bool(comp_leads))


def test_decisions_agree_with_fb_edges_in_both_orders():
    for lead, comp_leads in ((20e-12, 1), (-20e-12, 0)):
        errors, leads = cal.decision_errors(fb_pair(lead), [comparison(comp_leads)], 1.8)
        assert errors == 0
        assert leads[0] == pytest.approx(lead, abs=2e-12)


def test_a_wrong_decision_is_counted_and_one_inside_the_arbiter_bound_is_not():
    errors, _ = cal.decision_errors(fb_pair(20e-12), [comparison(0)], 1.8)
    assert errors == 1
    errors, _ = cal.decision_errors(fb_pair(-20e-12), [comparison(1)], 1.8)
    assert errors == 1
    errors, _ = cal.decision_errors(fb_pair(2e-12, step=0.1e-12), [comparison(0)], 1.8)
    assert errors == 0


def test_a_missing_fb_edge_fails_the_check():
    data = fb_pair(20e-12, count=cal.COMPARE_EDGE - 1)
    with pytest.raises(cal.CalibrationError):
        cal.decision_errors(data, [comparison(1)], 1.8)


def test_an_edge_after_the_judged_one_before_the_stop_fails():
    data = fb_pair(20e-12, count=cal.COMPARE_EDGE + 2)
    stop = 1e-9 + (cal.COMPARE_EDGE + 1.5) * 5e-9
    with pytest.raises(cal.CalibrationError):
        cal.decision_errors(data, [comparison(1, stop=stop)], 1.8)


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
    main = alone[1:alone.index(".option method=trap klu")]
    assert both[1:1 + len(main)] == main
    assert any(line.startswith("Xreplica ") for line in both[1 + len(main):])
