# ---------------------------------------------------------------------------
# test_loop_measure.py: known answers for the loop figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_measure as measure  # noqa: E402
import waveform as wave  # noqa: E402

PERIOD = 20e-9
STEP = 1e-12


def clock(time, edges, high=10e-9):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + high)] = 1.8
    return value


# ======================================================================= phase error
def test_phase_error_sign_and_size():
    time = np.arange(0, 100e-9, STEP)
    ref_edges = 5e-9 + PERIOD * np.arange(5)
    fb_edges = ref_edges + np.array([300e-12, 150e-12, -80e-12, 20e-12, -40e-12])
    _, errors = measure.phase_errors(time, clock(time, ref_edges), clock(time, fb_edges), 0.9, PERIOD)
    assert errors == pytest.approx([300e-12, 150e-12, -80e-12, 20e-12, -40e-12], abs=2e-12)


def test_phase_error_late_fb_is_positive_not_swapped():
    time = np.arange(0, 60e-9, STEP)
    ref_edges = 5e-9 + PERIOD * np.arange(3)
    _, errors = measure.phase_errors(time, clock(time, ref_edges), clock(time, ref_edges + 1e-9),
                                     0.9, PERIOD)
    assert np.all(errors > 0.9e-9)


def test_no_fb_edge_near_ref_is_missing():
    time = np.arange(0, 60e-9, STEP)
    ref_edges = 5e-9 + PERIOD * np.arange(3)
    _, errors = measure.phase_errors(time, clock(time, ref_edges), clock(time, [ref_edges[0]]),
                                     0.9, PERIOD)
    assert np.isfinite(errors[0]) and np.all(np.isnan(errors[1:]))


# ======================================================================= settled error
def pull_in(tail):
    """300 ps start decaying by 0.8 a cycle for 20 cycles, then the given tail."""
    return list(300e-12 * 0.8 ** np.arange(20)) + list(tail)


@pytest.mark.parametrize("tail", [[10e-12, -90e-12] + [5e-12] * 8,
                                  [5e-12] * 8 + [10e-12, -90e-12]])
def test_final_error_picks_the_worst_in_either_order(tail):
    assert measure.final_error(pull_in(tail)) == pytest.approx(90e-12)


def test_final_error_judges_ten_cycles_not_five():
    errors = pull_in([-70e-12] + [3e-12] * 9)
    assert measure.final_error(errors) == pytest.approx(70e-12)
    assert measure.final_error(errors, 5) == pytest.approx(3e-12)


def test_final_error_refuses_short_or_missing_tail():
    with pytest.raises(wave.WaveError):
        measure.final_error([1e-12] * 9)
    with pytest.raises(wave.WaveError):
        measure.final_error([1e-12] * 6 + [np.nan] + [1e-12] * 3)


def test_settling_cycle_known_answer():
    errors = pull_in([5e-12] * 10)
    # 300 * 0.8^n falls under 60 ps first at n = 8
    assert measure.settling_cycle(errors, 60e-12) == 8
    assert measure.settling_cycle([300e-12, 10e-12, 200e-12], 60e-12) is None
    assert measure.settling_cycle([300e-12, np.nan, 10e-12], 60e-12) == 2


# ======================================================================= codes and crossings
def test_sampled_codes_read_a_monitor():
    time = np.linspace(0, 10, 1001)
    coarse = np.select([time < 3, time < 6], [25.0, 26.0], 25.0)
    codes = measure.sampled_codes(time, coarse, np.arange(0.5, 10, 1.0))
    assert list(codes) == [25, 25, 25, 26, 26, 26, 25, 25, 25, 25]


def test_code_between_levels_is_refused():
    time = np.linspace(0, 10, 101)
    with pytest.raises(wave.WaveError):
        measure.sampled_codes(time, np.full_like(time, 25.5), [1.0, 2.0])
    with pytest.raises(wave.WaveError):
        measure.sampled_codes(time, np.full_like(time, 25.0), [1.0, 20.0])


def test_crossings_while_pulling_in_count():
    codes = [26, 26, 25, 25, 25, 26, 26, 26] + [26] * 10
    assert measure.crossings_split(codes) == (2, 0)
    assert measure.band_crossings(codes) == 2


def test_crossing_made_while_settled_does_not_count():
    codes = [25, 26, 26, 26] + [26] * 6 + [27] + [27] * 3
    assert measure.crossings_split(codes) == (1, 1)
    assert measure.band_crossings(codes) == 0


def test_crossing_into_the_settled_window_belongs_to_it():
    codes = [25] * 5 + [26] * 10
    assert measure.crossings_split(codes) == (0, 1)
    assert measure.band_crossings([25] * 4 + [26] * 11) == 1


def test_crossings_refuse_a_short_record():
    with pytest.raises(wave.WaveError):
        measure.crossings_split([25] * 10)


# ======================================================================= counts and periods
def test_edge_counts_known_answer():
    taps = 1.25e-9 * np.arange(60)
    fb = taps[[2, 18, 34, 49]] + 0.1e-9
    assert list(measure.edge_counts(taps, fb)) == [16, 16, 15]


def test_edge_counts_refuse_uncovered_fb():
    taps = 1.25e-9 * np.arange(20)
    with pytest.raises(wave.WaveError):
        measure.edge_counts(taps, [1e-9, 30e-9])
    with pytest.raises(wave.WaveError):
        measure.edge_counts(taps, [1e-9])


def test_cycle_periods_known_answer():
    taps = np.concatenate((1.25e-9 * np.arange(16), 20e-9 + 1.3e-9 * np.arange(16)))
    periods = measure.cycle_periods(taps, [0.0, 20e-9], [19.9e-9, 39.9e-9])
    assert periods == pytest.approx([1.25e-9, 1.3e-9])
    with pytest.raises(wave.WaveError):
        measure.cycle_periods(taps, [50e-9], [60e-9])


# ======================================================================= TDC and gain
def test_tdc_fit_recovers_step_and_offset():
    ones = np.array([6, 10, 13, 16, 16, 17, 20, 0, 32])
    errors = 80e-12 - 30e-12 * (ones - 16)
    errors[-2:] = [900e-12, -900e-12]
    step, offset = measure.tdc_fit(errors, ones)
    assert step == pytest.approx(30e-12)
    assert offset == pytest.approx(80e-12)


def test_tdc_fit_refuses_swapped_sign_or_too_few_codes():
    ones = np.array([10, 13, 16, 20])
    with pytest.raises(wave.WaveError):
        measure.tdc_fit(30e-12 * (ones - 16), ones)
    with pytest.raises(wave.WaveError):
        measure.tdc_fit([1e-12, 2e-12, 3e-12], [16, 16, 17])
    with pytest.raises(wave.WaveError):
        measure.tdc_fit([1e-12, 2e-12], [16, 17, 18])


def test_loop_gain_design_point():
    # alpha 0.9, N = 16, 0.45 ps fine step and 30 ps TDC step give 0.216
    assert measure.loop_gain(0.9, 16, 0.45e-12, 30e-12) == pytest.approx(0.216)
    assert measure.loop_gain(0.9, 16, 0.45e-12, 60e-12) == pytest.approx(0.108)
    with pytest.raises(wave.WaveError):
        measure.loop_gain(0.9, 16, 0.45e-12, 0.0)


# ======================================================================= correction sign
def test_expected_changes_follow_the_filter():
    errors = measure.decoded_errors([13, 13, 16, 18])
    assert list(errors) == [3, 3, 0, -2]
    changes = measure.expected_changes(errors, 230, 8)
    assert changes == pytest.approx([238 * 3 / 256, 8 * 3 / 256, -230 * 3 / 256, -238 * 2 / 256])


def test_sign_errors_catch_a_swapped_code_or_period():
    expected = np.array([2.8, -2.7, 0.1, -1.9])
    applied = np.array([3.0, -3.0, 0.0, -2.0])
    moved = np.array([-1.3e-12, 1.3e-12, 0.0, 0.9e-12])
    assert measure.sign_errors(expected, applied, moved) == (0, 3)
    assert measure.sign_errors(expected, -applied, moved) == (3, 3)
    assert measure.sign_errors(expected, applied, -moved) == (3, 3)


def test_sign_errors_refuse_garbled_records():
    with pytest.raises(wave.WaveError):
        measure.sign_errors([1.0, 2.0], [1.0], [0.0, 0.0])
    with pytest.raises(wave.WaveError):
        measure.sign_errors([1.0, np.nan], [1.0, 1.0], [0.0, 0.0])


# ======================================================================= power
def test_supply_power_known_answer_and_sign():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where((time % 20e-9) < 10e-9, -6e-3, -2e-3)
    assert measure.supply_power(time, current, 1.8, 20e-9, 100e-9) == pytest.approx(7.2e-3, rel=1e-3)
    with pytest.raises(wave.WaveError):
        measure.supply_power(time, -current, 1.8, 20e-9, 100e-9)
    with pytest.raises(wave.WaveError):
        measure.supply_power(time, current, 1.8, 20e-9, 200e-9)
