# ---------------------------------------------------------------------------
# dco_measure.py: DCO figures from periods and spine waveforms
# ---------------------------------------------------------------------------
"""Figures of the dco bench.

Periods are in seconds throughout. A band table maps the coarse code K to
the pair (period at F = 0, period at F = 511).
"""
import numpy as np

import waveform as wave


class MeasureError(Exception):
    pass


# ======================================================================= periods
FINE_MAX = 511


def mean_period(rises, start, stop, settle, cycles):
    """Mean of cycles whole periods in a window, after skipping settle edges.

    rises are the rising edges of the DCO output. The code changes at start,
    and the first settle edges after it may still belong to the old code.
    """
    rises = np.asarray(rises, float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < settle + cycles + 1:
        raise MeasureError(f"{len(inside)} rising edges in {start:.4g} to {stop:.4g} s, "
                           f"{settle + cycles + 1} needed")
    return float((inside[settle + cycles] - inside[settle]) / cycles)


def pair_step(lower, higher):
    """Period fall from the lower code of a pair to the higher; positive is the right sign."""
    for period in (lower, higher):
        if not np.isfinite(period) or period <= 0:
            raise MeasureError(f"period {period!r} is not a positive number")
    return lower - higher


def take_windows(take_rises, take_falls, spans, stop):
    """Window of each code, from the fall of its take to the rise of the next take.

    spans holds, for each code, the earliest time at which its take can end
    and the earliest time at which the next code's take can rise. The DCO
    takes the word while take is high, so each span must hold exactly one
    take fall; the first may hold two, because take is also high while en
    is low. A missing or extra pulse is a fault of the code path.
    """
    rises = np.asarray(take_rises, float)
    falls = np.asarray(take_falls, float)
    windows = []
    for index, (start, bound) in enumerate(spans):
        inside = falls[(falls > start) & (falls < bound)]
        if len(inside) == 0 or len(inside) > (2 if index == 0 else 1):
            raise MeasureError(f"{len(inside)} take pulses end between {start:.4g} and {bound:.4g} s")
        later = rises[rises > inside[-1]]
        end = float(later[0]) if len(later) else float(stop)
        windows.append((float(inside[-1]), min(end, float(stop))))
    return windows


def check_table(table):
    if not table:
        raise MeasureError("empty band table")
    for coarse, (slow, fast) in table.items():
        if not (np.isfinite(slow) and np.isfinite(fast)) or slow <= 0 or fast <= 0:
            raise MeasureError(f"band {coarse} has no valid period")


def staircase(table, below=None):
    """Period at F = 511 of every timed band, with the band under the table.

    below, where given, is (K, period(K, 511)) of the band under the table,
    timed at F = 511 alone.
    """
    check_table(table)
    steps = {coarse: fast for coarse, (_, fast) in table.items()}
    if below is not None:
        coarse, period = below
        if coarse in table or coarse + 1 not in table:
            raise MeasureError(f"band {coarse} is not the band under the table")
        if not np.isfinite(period) or period <= 0:
            raise MeasureError(f"band {coarse} has no valid period")
        steps[coarse] = period
    return steps


def overlap(table, below=None):
    """Worst band of fine range over coarse step.

    The coarse step below band K+1 is period(K, 511) - period(K+1, 511). The
    fine range of band K+1, period(K+1, 0) - period(K+1, 511), has to bridge
    it for a compensation code to exist. The ratio of the two is taken for
    every adjacent pair of bands, and the smallest is returned with its K.
    below is as in staircase().
    """
    steps = staircase(table, below)
    worst = None
    for coarse in sorted(steps):
        upper = coarse + 1
        if upper not in table:
            continue
        step = steps[coarse] - table[upper][1]
        if step <= 0:
            raise MeasureError(f"period does not fall from band {coarse} to {upper}")
        ratio = (table[upper][0] - table[upper][1]) / step
        if worst is None or ratio < worst[0]:
            worst = (ratio, coarse)
    if worst is None:
        raise MeasureError("no adjacent bands in the table")
    return worst


def check_reach(table, below, period):
    """Fail unless the timed bands reach past period at the slow end.

    Some band must hold the period, and the band under the lowest timed band
    must be slower than it at F = 511, or be absent because the table starts
    at band 0. Otherwise a band that can hold the period, or the boundary
    under it, was never timed.
    """
    bands_holding(table, period)
    if below is None:
        if min(table) != 0:
            raise MeasureError(f"no band under band {min(table)} was timed")
        return
    coarse, slowest = below
    if not slowest > period:
        raise MeasureError(f"band {coarse} at F = 511 runs at {slowest * 1e12:.1f} ps, under "
                           f"{period * 1e12:.1f} ps, and the bands below it were not timed")


def bands_holding(table, period):
    """Every band whose fine range holds the period, in order."""
    check_table(table)
    bands = [coarse for coarse, (slow, fast) in sorted(table.items()) if fast <= period <= slow]
    if not bands:
        raise MeasureError(f"no band holds a period of {period * 1e12:.1f} ps")
    return bands


def band_holding(table, period):
    """Band whose fine range holds the period, nearest the middle of its range."""
    best = None
    for coarse in bands_holding(table, period):
        slow, fast = table[coarse]
        offset = abs(period - (slow + fast) / 2) / (slow - fast)
        if best is None or offset < best[0]:
            best = (offset, coarse)
    return best[1]


def fine_for(table, coarse, period):
    """Fine code for a period, by linear interpolation across the band."""
    slow, fast = table[coarse]
    share = (slow - period) / (slow - fast)
    return int(round(min(max(share, 0.0), 1.0) * FINE_MAX))


def largest_step(steps):
    """Step of largest size, with its sign, and its index."""
    if len(steps) == 0:
        raise MeasureError("no fine steps")
    index = int(np.argmax(np.abs(steps)))
    return float(steps[index]), index


def largest_rise(steps):
    """Largest period rise over the steps (0 where none rises) and its index."""
    if len(steps) == 0:
        raise MeasureError("no fine steps")
    index = int(np.argmin(steps))
    return max(0.0, -float(steps[index])), index


def duty_range(time, value, level, start, stop, least=2):
    """Lowest and highest duty cycle of whole cycles between start and stop."""
    percent = wave.duty(time, value, level, start, stop)
    if len(percent) < least:
        raise MeasureError(f"{len(percent)} whole cycles in {start:.4g} to {stop:.4g} s")
    return float(np.min(percent)), float(np.max(percent))
