# ---------------------------------------------------------------------------
# test_glitch_measure.py: known answers for the code-change figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import glitch_measure as measure  # noqa: E402


def wave_of(widths, step=1e-12):
    """Waveform that starts low and toggles after each width in turn."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    time = np.arange(0, edges[-1], step)
    level = (np.searchsorted(edges, time, side="right") - 1) % 2
    return time, np.where(level == 1, 1.8, 0.0)


# ======================================================================= edges
def test_edges_of_a_square_wave():
    time, value = wave_of([500e-12] * 6)
    found = measure.edges(time, value, 0.9)
    assert len(found) == 5
    assert np.diff(found) == pytest.approx([500e-12] * 4, abs=2e-12)


def test_edges_of_a_flat_line_fail():
    with pytest.raises(measure.MeasureError):
        measure.edges(np.arange(0, 1e-9, 1e-12), np.zeros(1000), 0.9)


def test_output_delay_is_the_median_lag():
    starts = np.arange(10) * 1e-9
    output = starts + 150e-12
    output[3] += 40e-12
    assert measure.output_delay(starts, output) == pytest.approx(150e-12)
    with pytest.raises(measure.MeasureError):
        measure.output_delay(starts[:2], output[:2])


# ======================================================================= span
STARTS = np.arange(8) * 1e-9


def test_a_bit_acts_on_the_traversal_that_reaches_its_node_after_it():
    decisions = STARTS + 0.6e-9
    assert measure.acting_traversal(STARTS, 2.5e-9, decisions) == 2
    assert measure.acting_traversal(STARTS, 2.7e-9, decisions) == 3


def test_span_takes_first_and_last_in_either_order():
    early = (1.2e-9, STARTS + 0.3e-9)
    late = (1.2e-9, STARTS + 0.1e-9)
    assert measure.change_span(STARTS, [early, late]) == (1, 2)
    assert measure.change_span(STARTS, [late, early]) == (1, 2)


def test_span_needs_bits_and_a_later_decision():
    with pytest.raises(measure.MeasureError):
        measure.change_span(STARTS, [])
    with pytest.raises(measure.MeasureError):
        measure.acting_traversal(STARTS, 9e-9, STARTS + 0.5e-9)


def test_window_opens_after_the_old_pulse_and_lasts_two_periods():
    start, stop = measure.window(STARTS, 2, 3, 100e-12)
    assert start == pytest.approx(2.15e-9)
    assert stop == pytest.approx(7.15e-9)
    with pytest.raises(measure.MeasureError):
        measure.window(STARTS, 2, 4, 100e-12)


# ======================================================================= figures
def test_shortest_pulse_inside_the_window_only():
    time, value = wave_of([500e-12, 500e-12, 200e-12, 500e-12, 100e-12, 500e-12, 500e-12])
    assert measure.shortest_pulse(time, value, 0.9, 0.9e-9, 1.3e-9) == pytest.approx(200e-12, abs=2e-12)
    assert measure.shortest_pulse(time, value, 0.9, 0.9e-9, 2.0e-9) == pytest.approx(100e-12, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.shortest_pulse(time, value, 0.9, 2.4e-9, 2.45e-9)


def test_period_error_both_ways():
    normal = np.arange(12) * 0.5e-9
    assert measure.period_error(normal, 0, 6e-9, 1.0e-9, 0.9e-9) == pytest.approx(0.0, abs=1e-15)
    long = normal.copy()
    long[6:] += 0.3e-9
    assert measure.period_error(long, 0, 7e-9, 1.0e-9, 0.9e-9) == pytest.approx(0.3e-9)
    assert measure.period_error(long, 0, 7e-9, 0.9e-9, 1.0e-9) == pytest.approx(0.3e-9)
    short = normal.copy()
    short[6:] -= 0.25e-9
    assert measure.period_error(short, 0, 7e-9, 1.0e-9, 0.9e-9) == pytest.approx(0.15e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_error(normal, 20e-9, 30e-9, 1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_error(normal, 0, 6e-9, 0.0, 1e-9)


def test_mean_period_skips_two_edges():
    found = np.concatenate([[0.0, 0.1e-9, 0.2e-9], 0.2e-9 + np.arange(1, 8) * 0.6e-9])
    assert measure.mean_period(found, -1e-12, 2) == pytest.approx(1.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_period(found, 3e-9, 2)


def test_compensation_code():
    assert measure.compensation(2.1e-9, 2.2e-9, 1.8e-9) == 128
    assert measure.compensation(2.3e-9, 2.2e-9, 1.8e-9) == 0
    with pytest.raises(measure.MeasureError):
        measure.compensation(2.0e-9, 1.8e-9, 2.2e-9)


def test_window_margin_takes_the_nearer_edge():
    opening = np.array([1.0e-9, 2.0e-9])
    closing = np.array([1.5e-9, 2.9e-9])
    assert measure.window_margin(2.2e-9, opening, closing) == pytest.approx(0.2e-9)
    assert measure.window_margin(2.8e-9, opening, closing) == pytest.approx(0.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_margin(0.5e-9, opening, closing)
    with pytest.raises(measure.MeasureError):
        measure.window_margin(3.0e-9, opening, closing)


def test_window_margin_is_negative_outside_the_window():
    opening = np.array([1.0e-9, 2.0e-9])
    closing = np.array([0.8e-9, 1.5e-9, 2.9e-9])
    assert measure.window_margin(1.6e-9, opening, closing) == pytest.approx(-0.1e-9)
    assert measure.window_margin(1.9e-9, opening, closing) == pytest.approx(-0.1e-9)
    assert measure.window_margin(1.2e-9, opening, closing) == pytest.approx(0.2e-9)
