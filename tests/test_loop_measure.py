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


# ======================================================================= loop response
DESIGN_GAIN  = 0.21
DESIGN_RATIO = 128 / 3680
DESIGN_TAKE  = 0.15


def impulse_response(gain, ratio, take, cycles=2000):
    """fb phase after a one-step REF impulse, stepped cycle by cycle with alpha = 1."""
    ref = np.zeros(cycles)
    ref[0] = 1.0
    fb = np.zeros(cycles + 1)
    code = np.zeros(cycles + 2)
    error = np.zeros(cycles)
    for n in range(cycles):
        error[n] = fb[n] - ref[n]
        past = error[n - 1] if n else 0.0
        code[n + 1] = code[n] + (1 + ratio) * error[n] - past
        # the code taken at edge n runs only after the take time
        old = code[n - 1] if n else 0.0
        fb[n + 1] = fb[n] - gain * (take * old + (1 - take) * code[n])
    return fb[:cycles]


def dtft_magnitude(response, frequency, period=PERIOD):
    n = np.arange(len(response))
    return abs(np.sum(response * np.exp(-2j * np.pi * frequency * period * n)))


def test_bandwidth_matches_the_proportional_closed_form():
    # e[n+1] = e[n] - g e[n-1] gives H = g / (z^2 - z + g), and with c = cos(wT)
    # |z^2 - z + g|^2 = 4 g c^2 - 2 (1 + g) c + 1 + (1 - g)^2, which is 2 g^2 at -3 dB
    for gain in (0.1, 0.21):
        a, b, c = 4 * gain, -2 * (1 + gain), 2 - 2 * gain - gain ** 2
        cosine = (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)
        expected = np.arccos(cosine) / (2 * np.pi * PERIOD)
        bandwidth, peaking = measure.closed_loop_response(gain, 0.0, 0.0, PERIOD)
        assert bandwidth == pytest.approx(expected, rel=1e-6)
        assert peaking == pytest.approx(0.0, abs=1e-6)
    assert measure.closed_loop_response(0.21, 0.0, 0.0, PERIOD)[0] == pytest.approx(2.677e6, rel=1e-3)


def test_bandwidth_scales_with_the_reference_period():
    fast, _ = measure.closed_loop_response(DESIGN_GAIN, DESIGN_RATIO, DESIGN_TAKE, 10e-9)
    slow, _ = measure.closed_loop_response(DESIGN_GAIN, DESIGN_RATIO, DESIGN_TAKE, 20e-9)
    assert fast == pytest.approx(2 * slow, rel=1e-6)


@pytest.mark.parametrize("take", [0.0, DESIGN_TAKE, 0.25])
def test_response_matches_a_cycle_by_cycle_loop(take):
    response = impulse_response(DESIGN_GAIN, DESIGN_RATIO, take)
    bandwidth, peaking = measure.closed_loop_response(DESIGN_GAIN, DESIGN_RATIO, take, PERIOD)
    assert dtft_magnitude(response, 0.0) == pytest.approx(1.0, abs=1e-6)
    assert dtft_magnitude(response, bandwidth) == pytest.approx(2 ** -0.5, abs=1e-6)
    grid = np.linspace(0, 0.5 / PERIOD, 2001)
    largest = max(dtft_magnitude(response, frequency) for frequency in grid)
    assert peaking == pytest.approx(20 * np.log10(largest), abs=0.01)


def test_swapped_take_delay_moves_the_response():
    early, _ = measure.closed_loop_response(DESIGN_GAIN, DESIGN_RATIO, DESIGN_TAKE, PERIOD)
    response = impulse_response(DESIGN_GAIN, DESIGN_RATIO, 1 - DESIGN_TAKE)
    assert abs(dtft_magnitude(response, early) - 2 ** -0.5) > 0.01


def test_design_point_bandwidth_and_peaking():
    bandwidth, peaking = measure.closed_loop_response(DESIGN_GAIN, DESIGN_RATIO, DESIGN_TAKE, PERIOD)
    assert 2.9e6 < bandwidth < 3.5e6
    assert 0.5 < peaking < 1.5


@pytest.mark.parametrize("gains", [(0.18, 0.29), (0.29, 0.18)])
def test_bandwidth_rises_with_gain_in_either_order(gains):
    first, second = (measure.closed_loop_response(gain, DESIGN_RATIO, DESIGN_TAKE, PERIOD)[0]
                     for gain in gains)
    assert (first < second) == (gains[0] < gains[1])
    assert abs(first - second) > 2e6


def test_proportional_loop_is_stable_up_to_unit_gain():
    # complex roots of z^2 - z + g lie at radius sqrt(g)
    assert np.max(np.abs(measure.closed_loop_poles(0.64, 0.0, 0.0))) == pytest.approx(0.8)
    measure.closed_loop_response(0.98, 0.0, 0.0, PERIOD)
    with pytest.raises(wave.WaveError, match="unstable"):
        measure.closed_loop_response(1.02, 0.0, 0.0, PERIOD)


def test_unstable_loop_is_refused():
    assert np.max(np.abs(measure.closed_loop_poles(1.5, DESIGN_RATIO, DESIGN_TAKE))) > 1
    with pytest.raises(wave.WaveError, match="unstable"):
        measure.closed_loop_response(1.5, DESIGN_RATIO, DESIGN_TAKE, PERIOD)


@pytest.mark.parametrize("gain, ratio, take", [(0.0, DESIGN_RATIO, DESIGN_TAKE),
                                               (-0.21, DESIGN_RATIO, DESIGN_TAKE),
                                               (np.nan, DESIGN_RATIO, DESIGN_TAKE),
                                               (DESIGN_GAIN, -0.01, DESIGN_TAKE),
                                               (DESIGN_GAIN, np.inf, DESIGN_TAKE),
                                               (DESIGN_GAIN, DESIGN_RATIO, 1.0),
                                               (DESIGN_GAIN, DESIGN_RATIO, -0.1),
                                               ("0.21", DESIGN_RATIO, None)])
def test_bad_loop_settings_are_refused(gain, ratio, take):
    with pytest.raises(wave.WaveError):
        measure.closed_loop_response(gain, ratio, take, PERIOD)


def test_no_half_power_point_is_refused(monkeypatch):
    # No stable setting of this loop stays above -3 dB to half the reference
    # frequency, so feed a loop H = 0.9 z / (z - 0.1) that does.
    monkeypatch.setattr(measure, "loop_polynomials", lambda *settings: ([0.9, 0.0], [1.0, -0.1]))
    with pytest.raises(wave.WaveError, match="-3 dB"):
        measure.closed_loop_response(DESIGN_GAIN, DESIGN_RATIO, DESIGN_TAKE, PERIOD)


# ======================================================================= decay judge
TDC_STEP = 30e-12
CYCLES   = np.arange(40)


def test_decaying_error_passes():
    errors = 200e-12 * 0.8 ** CYCLES * np.cos(0.9 * CYCLES) + 15e-12 * (-1.0) ** CYCLES
    assert abs(errors[0]) > 190e-12 and np.max(np.abs(errors[-10:])) < 20e-12
    assert measure.decay_failures(errors, TDC_STEP) == []


def test_diverging_error_fails():
    errors = 10e-12 * 1.3 ** CYCLES[:20] * (-1.0) ** CYCLES[:20]
    failures = measure.decay_failures(errors, TDC_STEP)
    assert len(failures) == 2 and "still grows" in failures[1]


@pytest.mark.parametrize("errors", [200e-12 * (-1.0) ** CYCLES,
                                    150e-12 * np.sin(2 * np.pi * CYCLES / 7)])
def test_ringing_error_fails(errors):
    failures = measure.decay_failures(errors, TDC_STEP)
    assert len(failures) == 1 and "above 0.5" in failures[0]


def test_missing_edge_fails():
    errors = 200e-12 * 0.7 ** CYCLES
    errors[12] = np.nan
    assert measure.decay_failures(errors, TDC_STEP) == [
        "fb has no edge near REF in 1 cycles, first at cycle 12"]


def test_short_record_fails():
    errors = 200e-12 * 0.7 ** CYCLES
    assert measure.decay_failures(errors[:15], TDC_STEP) == []
    assert measure.decay_failures(errors[:14], TDC_STEP) == ["only 14 reference cycles, 15 needed"]


@pytest.mark.parametrize("start", [0.0, 200e-12])
def test_dither_within_the_floor_passes(start):
    dither = TDC_STEP * np.array([1, -1, 0, 1, 0, -1, -1, 1] * 5, float)
    errors = start * 0.6 ** CYCLES + dither
    assert measure.decay_failures(errors, TDC_STEP) == []


@pytest.mark.parametrize("last, fails", [(0.6, True), (0.4, False)])
@pytest.mark.parametrize("position", [-5, -1])
def test_decay_ratio_in_either_order(last, fails, position):
    # 100 ps early, 58 ps just before and a 10 ps floor, so only the ratio decides
    errors = np.full(20, 2e-12)
    errors[2], errors[12] = -100e-12, 58e-12
    errors[position] = -last * 100e-12
    failures = measure.decay_failures(errors, 5e-12)
    assert failures == ([f"phase error of {last * 100:.1f} ps over the last 5 cycles is above "
                         "0.5 of the 100.0 ps before them"] if fails else [])


@pytest.mark.parametrize("last, fails", [(55e-12, False), (65e-12, True)])
def test_quantisation_floor_is_two_steps(last, fails):
    errors = np.full(20, 50e-12)
    errors[:3] = [100e-12, -100e-12, 100e-12]
    errors[-2] = last
    assert bool(measure.decay_failures(errors, TDC_STEP)) == fails


@pytest.mark.parametrize("order", [(20e-12, 60e-12), (60e-12, 20e-12)])
@pytest.mark.parametrize("last, fails", [(85e-12, False), (95e-12, True)])
def test_growth_against_the_cycles_before(order, last, fails):
    errors = np.full(20, 10e-12)
    errors[0] = 300e-12
    errors[10], errors[14] = order
    errors[16] = -last
    failures = measure.decay_failures(errors, TDC_STEP)
    assert failures == (["phase error still grows: 95.0 ps over the last 5 cycles "
                         "against 60.0 ps over the 5 before"] if fails else [])


@pytest.mark.parametrize("order", [(-85e-12, 10e-12), (10e-12, -85e-12)])
def test_growth_picks_the_worst_of_the_last_cycles(order):
    errors = np.full(20, 20e-12)
    errors[0] = 300e-12
    errors[15], errors[19] = order
    failures = measure.decay_failures(errors, TDC_STEP)
    assert len(failures) == 1 and failures[0].startswith("phase error still grows: 85.0 ps")


@pytest.mark.parametrize("errors, step, cycles, ratio", [([1e-12] * 20, 0.0, 5, 0.5),
                                                         ([1e-12] * 20, np.nan, 5, 0.5),
                                                         ([1e-12] * 20, TDC_STEP, 0, 0.5),
                                                         ([1e-12] * 20, TDC_STEP, 5, 1.5),
                                                         (np.ones((4, 5)), TDC_STEP, 5, 0.5),
                                                         (["late"] * 20, TDC_STEP, 5, 0.5)])
def test_garbled_judge_input_is_refused(errors, step, cycles, ratio):
    with pytest.raises(wave.WaveError):
        measure.decay_failures(errors, step, cycles, ratio)
