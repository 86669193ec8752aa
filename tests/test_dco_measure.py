# ---------------------------------------------------------------------------
# test_dco_measure.py: known answers for the DCO figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dco_measure as measure  # noqa: E402
import waveform as wave  # noqa: E402


def clock(periods, high=0.5, step=1e-12):
    """Square wave whose consecutive cycles have the given periods."""
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0, edges[-1], step)
    cycle = np.minimum(np.searchsorted(edges, time, side="right") - 1, len(periods) - 1)
    phase = (time - edges[cycle]) / np.asarray(periods)[cycle]
    return time, np.where(phase < high, 1.8, 0.0)


# ======================================================================= bands
def band(step, fine_range, bands=4, top=0.8e-9):
    return {k: (top + (bands - 1 - k) * step + fine_range, top + (bands - 1 - k) * step)
            for k in range(bands)}


def test_overlap_known_ratio():
    ratio, _ = measure.overlap(band(300e-12, 450e-12))
    assert ratio == pytest.approx(1.5)


def test_overlap_finds_the_worst_band_in_either_order():
    for narrow in (0, 2):
        table = band(300e-12, 450e-12)
        slow, fast = table[narrow + 1]
        table[narrow + 1] = (fast + 240e-12, fast)
        ratio, worst = measure.overlap(table)
        assert ratio == pytest.approx(0.8)
        assert worst == narrow


def test_overlap_rejects_a_rising_staircase_and_bad_input():
    table = band(300e-12, 450e-12)
    table[2] = (table[1][0] + 1e-12, table[1][1] + 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.overlap(table)
    with pytest.raises(measure.MeasureError):
        measure.overlap({})
    with pytest.raises(measure.MeasureError):
        measure.overlap({0: (float("nan"), 1e-9), 1: (1e-9, 0.9e-9)})


def test_band_holding_and_fine_code():
    table = band(300e-12, 450e-12)
    coarse = measure.band_holding(table, 1.25e-9)
    slow, fast = table[coarse]
    assert fast <= 1.25e-9 <= slow
    assert measure.fine_for(table, 3, table[3][0]) == 0
    assert measure.fine_for(table, 3, table[3][1]) == 511
    with pytest.raises(measure.MeasureError):
        measure.band_holding(table, 0.1e-9)


def test_largest_step_in_either_order():
    for steps, where in (([0.5e-12, 2.5e-12], 1), ([2.5e-12, 0.5e-12], 0)):
        step, index = measure.largest_step(steps)
        assert step == pytest.approx(2.5e-12)
        assert index == where


def test_largest_step_keeps_the_sign_of_a_rise():
    step, index = measure.largest_step([0.4e-12, -1.2e-12, 1.0e-12])
    assert step == pytest.approx(-1.2e-12)
    assert index == 1


def test_largest_rise_in_either_order_and_none():
    for steps, where in (([0.4e-12, -0.5e-12, -0.2e-12], 1), ([-0.2e-12, 0.4e-12, -0.5e-12], 2)):
        rise, index = measure.largest_rise(steps)
        assert rise == pytest.approx(0.5e-12)
        assert index == where
    assert measure.largest_rise([0.4e-12, 0.5e-12])[0] == 0.0
    with pytest.raises(measure.MeasureError):
        measure.largest_rise([])


def test_pair_step_of_a_half_picosecond_each_way():
    assert measure.pair_step(1.25e-9, 1.2495e-9) == pytest.approx(0.5e-12)
    assert measure.pair_step(1.25e-9, 1.2505e-9) == pytest.approx(-0.5e-12)


def test_pair_step_rejects_a_missing_period():
    with pytest.raises(measure.MeasureError):
        measure.pair_step(1.25e-9, float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.pair_step(-1.0, 1.25e-9)


def test_take_windows_run_from_each_take_fall_to_the_next_rise():
    spans = [(1e-9, 5e-9), (4e-9, 12e-9), (11e-9, 19e-9), (18e-9, 25e-9)]
    rises = [5e-9, 12e-9, 19e-9]
    for falls in ([3e-9, 6e-9, 13e-9, 20e-9], [1.2e-9, 3e-9, 6e-9, 13e-9, 20e-9]):
        windows = measure.take_windows(rises, falls, spans, 25e-9)
        assert windows == [(3e-9, 5e-9), (6e-9, 12e-9), (13e-9, 19e-9), (20e-9, 25e-9)]


def test_take_windows_fail_on_a_missing_or_extra_take():
    spans = [(1e-9, 5e-9), (4e-9, 12e-9), (11e-9, 19e-9)]
    with pytest.raises(measure.MeasureError):
        measure.take_windows([5e-9], [3e-9, 6e-9], spans, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.take_windows([5e-9, 12e-9, 12.5e-9], [3e-9, 6e-9, 12.3e-9, 13e-9], spans, 25e-9)


def test_mean_period_skips_the_settling_edges():
    rises = np.concatenate([np.arange(0, 3e-9, 1e-9), 3.2e-9 + np.arange(0, 10e-9, 1.25e-9)])
    assert measure.mean_period(rises, 0.1e-9, 20e-9, 2, 4) == pytest.approx(1.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(rises, 0.1e-9, 5e-9, 2, 4)


def test_mean_period_of_a_half_picosecond_step_through_the_edge_timing():
    for step in (0.5e-12, -0.5e-12):
        periods = [1.25e-9] * 8 + [1.25e-9 - step] * 8 + [1.25e-9] * 8
        time, value = clock(periods, step=0.1e-12)
        rises = wave.crossings(time, value, 0.9, "rise")
        edges = np.concatenate([[0.0], np.cumsum(periods)])
        windows = [(edges[0], edges[8]), (edges[8], edges[16])]
        found = [measure.mean_period(rises, start + 1e-13, stop + 1e-13, 1, 5) for start, stop in windows]
        assert measure.pair_step(*found) == pytest.approx(step, abs=0.05e-12)


def test_bands_holding_lists_every_band():
    table = {28: (1.40e-9, 1.10e-9), 29: (1.26e-9, 0.96e-9), 30: (1.10e-9, 0.80e-9)}
    assert measure.bands_holding(table, 1.25e-9) == [28, 29]
    assert measure.bands_holding(table, 1.05e-9) == [29, 30]
    with pytest.raises(measure.MeasureError):
        measure.bands_holding(table, 2e-9)


def test_duty_range_known_and_swapped():
    time, value = clock([1.25e-9] * 5, high=0.45)
    low, high = measure.duty_range(time, value, 0.9, 0, 6.3e-9)
    assert low == pytest.approx(45, abs=0.3) and high == pytest.approx(45, abs=0.3)
    low, high = measure.duty_range(time, 1.8 - value, 0.9, 0, 6.3e-9)
    assert low == pytest.approx(55, abs=0.3)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "band0.txt"
    path.write_text("time v(spine)\n0 0\n1e-9 x\n2e-9 1.8\n")
    with pytest.raises(wave.WaveError):
        wave.load(path)


# ======================================================================= reach of the table
def test_overlap_takes_the_band_under_the_table():
    table = band(300e-12, 450e-12)
    below = (-1, table[0][1] + 400e-12)
    ratio, worst = measure.overlap({k + 1: pair for k, pair in table.items()}, (0, below[1]))
    assert ratio == pytest.approx(450 / 400)
    assert worst == 0


def test_overlap_rejects_a_bad_band_under_the_table():
    table = {k + 1: pair for k, pair in band(300e-12, 450e-12).items()}
    for below in ((0, float("nan")), (0, -1.0), (2, 2e-9), (-1, 3e-9)):
        with pytest.raises(measure.MeasureError):
            measure.overlap(table, below)


def test_check_reach_needs_a_slower_band_under_the_table():
    table = {28: (1.40e-9, 1.10e-9), 29: (1.26e-9, 0.96e-9), 30: (1.10e-9, 0.80e-9)}
    measure.check_reach(table, (27, 1.27e-9), 1.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_reach(table, (27, 1.24e-9), 1.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_reach(table, None, 1.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_reach(table, (27, 1.6e-9), 1.5e-9)
    measure.check_reach({0: (1.40e-9, 1.10e-9), 1: (1.26e-9, 0.96e-9)}, None, 1.25e-9)
