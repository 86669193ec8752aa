# ---------------------------------------------------------------------------
# glitch_measure.py: code-change span, pulses and period errors
# ---------------------------------------------------------------------------
"""Figures of bench dco_glitch.

A traversal is the passage of one edge from ring_out through the fine stage
and the line back to ring_out, so traversal n makes the output pulse between
ring_out edges n and n + 1.
"""
import numpy as np

import waveform as wave


class MeasureError(Exception):
    pass


# ======================================================================= edges
def edges(time, value, level):
    """Both crossings of a waveform, in order."""
    found = np.sort(wave.crossings(time, value, level, "both"))
    if len(found) < 2:
        raise MeasureError("fewer than two edges in the waveform")
    return found


def first_after(times, when):
    """First of the sorted times later than when."""
    times = np.asarray(times, float)
    later = times[times > when]
    if not len(later):
        raise MeasureError(f"no edge after {when:.4g} s")
    return float(later[0])


def output_delay(starts, output):
    """Median delay from a ring_out edge to the next edge of an output."""
    starts, output = np.asarray(starts, float), np.asarray(output, float)
    if len(starts) < 3 or len(output) < 3:
        raise MeasureError("too few edges to time the output buffer")
    delays = []
    for when in starts:
        later = output[output > when]
        if len(later):
            delays.append(later[0] - when)
    return float(np.median(delays))


# ======================================================================= change span
def acting_traversal(starts, settle, decisions):
    """Index of the first traversal whose edge passes the decision node after settle.

    starts are the ring_out edges, decisions the crossings of the decision
    node of the bit (line_in for a fine bit, the return output or the forward
    input of the cell for a select).
    """
    starts = np.asarray(starts, float)
    reached = first_after(decisions, settle)
    index = int(np.searchsorted(starts, reached, side="right")) - 1
    if index < 0:
        raise MeasureError(f"decision at {reached:.4g} s comes before the first ring_out edge")
    return index


def change_span(starts, bits):
    """First and last acting traversal over the bits, each (settle, decisions)."""
    if not bits:
        raise MeasureError("a code change needs at least one changed bit")
    acting = [acting_traversal(starts, settle, decisions) for settle, decisions in bits]
    return min(acting), max(acting)


def window_margin(settle, opening, closing):
    """Distance of a settling bit from the nearer edge of its window, in seconds.

    A window runs from an edge of the opening node to the next edge of the
    closing node. A bit that settles outside every window gets the distance
    to the nearer window edge with a negative sign.
    """
    opening, closing = np.asarray(opening, float), np.asarray(closing, float)
    opened, closed = opening[opening <= settle], closing[closing < settle]
    if not len(opened):
        raise MeasureError(f"no opening edge before {settle:.4g} s")
    if len(closed) and closed[-1] > opened[-1]:
        return -min(settle - float(closed[-1]), first_after(opening, settle) - settle)
    return min(settle - float(opened[-1]), first_after(closing, settle) - settle)


def window(starts, first, last, delay, periods=2):
    """Output window of a change: pulses that end inside it count.

    It opens half a buffer delay after the output edge of traversal first,
    so that the pulse ending on that edge (the last one of the old code) is
    left out, and closes 2 * periods traversals after the last acting one.
    """
    stop = last + 2 * periods
    if stop >= len(starts):
        raise MeasureError(f"the run ends {stop - len(starts) + 1} ring edges before the change does")
    return starts[first] + 1.5 * delay, starts[stop] + 1.5 * delay


# ======================================================================= figures
def shortest_pulse(time, value, level, start, stop):
    """Shortest high or low pulse ending between start and stop, in seconds."""
    high, low = wave.pulses(time, value, level)
    widths = [width for end, width in high + low if start < end <= stop]
    if not widths:
        raise MeasureError(f"no pulse ends in {start:.4g} to {stop:.4g} s")
    return float(min(widths))


def period_error(output_edges, start, stop, old, new):
    """Largest distance of a period ending in the window outside [old, new], in seconds.

    Periods are taken between edges of the same direction, so every other
    edge of the list.
    """
    if old <= 0 or new <= 0:
        raise MeasureError("reference periods must be positive")
    low, high = min(old, new), max(old, new)
    output_edges = np.asarray(output_edges, float)
    spans = output_edges[2:] - output_edges[:-2]
    ends = output_edges[2:]
    inside = spans[(ends > start) & (ends <= stop)]
    if not len(inside):
        raise MeasureError(f"no period ends in {start:.4g} to {stop:.4g} s")
    return float(max(0.0, np.max(inside) - high, low - np.min(inside)))


def mean_period(output_edges, start, count):
    """Mean period over count periods from the third edge after start."""
    output_edges = np.asarray(output_edges, float)
    taken = output_edges[output_edges > start][2:]
    if len(taken) < 2 * count + 1:
        raise MeasureError(f"{len(taken)} edges after {start:.4g} s, {2 * count + 1} needed")
    return float((taken[2 * count] - taken[0]) / count)


def compensation(slow_end, next_slow, next_fast, fine_max=511):
    """Fine code of the next band whose period matches slow_end, by interpolation."""
    if not next_slow > next_fast > 0:
        raise MeasureError("the fine range of the upper band is empty or reversed")
    share = (next_slow - slow_end) / (next_slow - next_fast)
    return int(round(min(max(share, 0.0), 1.0) * fine_max))
