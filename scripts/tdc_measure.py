#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tdc_measure.py: TDC step, linearity and full-scale reads
# ---------------------------------------------------------------------------
"""Figures of the tdc bench from the waveforms that its passes write.

Every pass n leaves tdc_edges{n}.txt, with v(fb), v(ref) and the strobe at
full resolution, tdc_q{n}.txt, with the 32 outputs resampled on a grid, and
tdc_plan{n}.txt, with the grid point of each of its samples in time order
(-1 for a full-scale read). Each strobe gives one sample: the lead of fb over
ref at the pins (positive when fb is early) and the bits read a fixed time
after the strobe.

The grid is the uniform lead sweep of the bench, from the earliest fb at
point 0 down by one step a point. The passes sample it sparsely: every
eighth point, then the middle of every bracket around a code edge until
each edge lies within FINE points, and then the middle of every wider
bracket on the two end edges, on the edges of the code with the largest
error and on those of every code whose error could exceed it by more than
UPPER_LSB, until those lie between neighbouring points. A code-density count
over the grid then reads the mean step and the width of the code with the
largest error as the whole sweep would, wherever the code falls
monotonically with the lead, and every other code width to FINE points.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform as wave  # noqa: E402

BITS = 32
MID_CODE = 16
READ_DELAY = 1.0e-9
FULL_SCALE_LEADS = (1e-9, 2e-9, 5e-9, 10e-9)
FULL_SCALE_MATCH = 150e-12
SWEEP_LIMIT = 0.85e-9
STEP_SPREAD = 0.1
MAX_STEP_LSB = 0.1
FINE = 2
UPPER_LSB = 0.15
STRAY_LIMIT = 5e-12
PLAN = "tdc_plan{}.txt"
EDGES = "tdc_edges{}.txt"
OUTPUTS = "tdc_q{}.txt"


class TdcError(Exception):
    pass


# ---------------------------------------------------------------- samples
def samples(edges, outputs):
    """Lead of fb over ref and the 32 bits at every strobe."""
    time = edges["time"]
    try:
        fb, ref, strobe = edges["v(fb)"], edges["v(ref)"], edges["v(xtdc.strobe)"]
    except KeyError as error:
        raise TdcError(f"edge file lacks {error}") from None
    level = 0.5 * (ref.max() + ref.min())
    supply = ref.max()
    fb_rises = wave.crossings(time, fb, level, "rise")
    ref_rises = wave.crossings(time, ref, level, "rise")
    strobe_rises = wave.crossings(time, strobe, level, "rise")
    if not len(ref_rises):
        raise TdcError("ref never rises")
    if not (len(fb_rises) == len(ref_rises) == len(strobe_rises)):
        raise TdcError(f"{len(fb_rises)} fb, {len(ref_rises)} ref and "
                       f"{len(strobe_rises)} strobe edges do not pair up")

    names = [f"v(q{bit})" for bit in range(BITS)]
    missing = [name for name in names if name not in outputs]
    if missing:
        raise TdcError(f"output file lacks {', '.join(missing)}")
    grid = outputs["time"]
    leads, words = [], []
    for index, (fb_edge, ref_edge, strobe_edge) in enumerate(zip(fb_rises, ref_rises, strobe_rises)):
        read = strobe_edge + READ_DELAY
        following = strobe_rises[index + 1] if index + 1 < len(strobe_rises) else np.inf
        if read >= following or read > grid[-1]:
            raise TdcError(f"no settled read after the strobe at {strobe_edge:.4g} s")
        values = np.array([np.interp(read, grid, outputs[name]) for name in names])
        unresolved = np.nonzero(np.abs(values - 0.5 * supply) < 0.3 * supply)[0]
        if len(unresolved):
            raise TdcError(f"bits {unresolved.tolist()} unresolved at {read:.4g} s")
        leads.append(ref_edge - fb_edge)
        words.append(values > 0.5 * supply)
    return np.array(leads), np.array(words)


def bubbles(words):
    """Words that are not a thermometer code from q0 upward."""
    codes = words.sum(axis=1)
    ideal = np.arange(BITS)[None, :] < codes[:, None]
    return int(np.count_nonzero(np.any(words != ideal, axis=1)))


# ---------------------------------------------------------------- transfer
def transfer(leads, codes, spreads=None):
    """Mean step, worst step error, centre of code 16 and span from a uniform lead sweep.

    Code density: each code from 1 to 31 is as wide as the number of samples
    that read it times the lead step, so a missing code has an error of 1.
    Each measured width can be off by up to its spread in steps, one step
    for a whole sweep. The bound printed beside the worst error is the most
    by which the error of any code could exceed it.
    """
    order = np.argsort(leads)
    leads = np.asarray(leads, float)[order]
    codes = np.asarray(codes, int)[order]
    spreads = np.ones(BITS - 1) if spreads is None else np.asarray(spreads, float)
    if len(leads) < 3:
        raise TdcError("too few sweep samples")
    steps = np.diff(leads)
    step = float(np.median(steps))
    if step <= 0 or np.any(np.abs(steps - step) > STEP_SPREAD * step):
        raise TdcError("sweep leads are not evenly spaced")
    if codes[0] != 0 or codes[-1] != BITS:
        raise TdcError(f"sweep reads {codes[0]} at its latest fb and {codes[-1]} "
                       f"at its earliest, not 0 and {BITS}")

    counts = np.array([np.count_nonzero(codes == code) for code in range(1, BITS)])
    lsb = counts.sum() * step / (BITS - 1)
    errors = counts * step / lsb - 1.0
    bounds = spreads * step / lsb
    worst = int(np.argmax(np.abs(errors)))
    if spreads[worst] * step > MAX_STEP_LSB * lsb * (1 + 1e-6):
        raise TdcError(f"the width of code {worst + 1} is known to {spreads[worst] * step * 1e12:.3g} ps, "
                       f"coarser than {MAX_STEP_LSB:g} of the {lsb * 1e12:.3g} ps step")
    middle = leads[codes == MID_CODE]
    if len(middle):
        offset = float(middle.mean())
    else:
        below = leads[codes < MID_CODE].max()
        above = leads[codes > MID_CODE].min()
        offset = 0.5 * (below + above)
    return {
        "lsb_ps": lsb * 1e12,
        "dnl_lsb": float(abs(errors[worst])),
        "dnl_bound_lsb": max(bounds[worst], float(np.max(np.abs(errors) + bounds)) - abs(errors[worst])),
        "dnl_code": worst + 1,
        "missing_codes": int(np.count_nonzero(counts == 0)),
        "code_min_ps": float(counts.min() * step * 1e12),
        "code_max_ps": float(counts.max() * step * 1e12),
        "offset_ps": offset * 1e12,
        "offset_lsb": offset / lsb,
        "span_ps": counts.sum() * step * 1e12,
        "sweep_step_ps": step * 1e12,
    }


def full_scale(leads, codes):
    """Full-scale reads that did not give all ones; every lead must be read at least once."""
    leads, codes = np.asarray(leads, float), np.asarray(codes, int)
    near = np.abs(leads[:, None] - np.array(FULL_SCALE_LEADS)[None, :]) < FULL_SCALE_MATCH
    if not np.all(near.any(axis=1)):
        raise TdcError("a full-scale read is at none of the full-scale leads")
    for target, found in zip(FULL_SCALE_LEADS, near.any(axis=0)):
        if not found:
            raise TdcError(f"no full-scale read near a lead of {target * 1e9:g} ns")
    return int(np.count_nonzero(codes != BITS))


def straighten(points, leads):
    """Leads of the sweep samples, fitted to a straight line over their grid points.

    Edge times carry up to a few picoseconds of interpolation noise, which
    would otherwise show up as uneven steps. A lead that strays by more than
    a step, or by more than STRAY_LIMIT where the step is finer, is an error.
    Returns the intercept and slope of the fit.
    """
    points, leads = np.asarray(points, float), np.asarray(leads, float)
    if len(np.unique(points)) < 3:
        raise TdcError("too few sweep samples")
    slope, intercept = np.polyfit(points, leads, 1)
    fitted = intercept + slope * points
    if np.max(np.abs(leads - fitted)) > max(abs(slope), STRAY_LIMIT):
        raise TdcError("sweep leads stray from a straight line")
    return intercept, slope


# ---------------------------------------------------------------- grid
def code_edges(points, codes):
    """Bracket of every code edge from 1 to 32 on the grid.

    Each bracket runs from the last sampled point (lowest lead) whose code
    reached the edge to the next sampled point.
    """
    points = np.asarray(points, int)
    codes = np.asarray(codes, int)
    order = np.argsort(points)
    points, codes = points[order], codes[order]
    if len(points) < 2 or points[0] != 0:
        raise TdcError("the sweep samples do not start at grid point 0")
    if np.any(np.diff(points) == 0):
        raise TdcError("a grid point was sampled twice")
    if codes[0] != BITS or codes[-1] != 0:
        raise TdcError(f"sweep reads {codes[0]} at its earliest fb and {codes[-1]} "
                       f"at its latest, not {BITS} and 0")
    brackets = []
    for edge in range(1, BITS + 1):
        last = np.nonzero(codes >= edge)[0][-1]
        brackets.append((int(points[last]), int(points[last + 1])))
    return brackets


def widths(brackets):
    """Widths of codes 1 to 31 in grid points, as counted from the low end of
    each bracket, and the spread of each width, the wider of its two brackets."""
    lows = np.array([low for low, _ in brackets])
    spans = np.array([high - low for low, high in brackets])
    return lows[:-1] - lows[1:], np.maximum(spans[:-1], spans[1:])


def refine(points, codes, resolved=1):
    """Grid points to sample next.

    First the middle of every bracket wider than resolved points. Once every
    edge lies within resolved points, the middle of every bracket wider than
    one point on the two end edges, which set the mean step, on the edges of
    the code with the largest error, and on the edges of every code whose
    error could exceed that by more than UPPER_LSB.
    """
    brackets = code_edges(points, codes)
    middles = {(low + high) // 2 for low, high in brackets if high - low > resolved}
    if middles:
        return sorted(middles)
    counts, spreads = widths(brackets)
    mean = counts.sum() / (BITS - 1)
    errors = np.abs(counts / mean - 1.0)
    worst = int(np.argmax(errors))
    chosen = {0, BITS - 1, worst, worst + 1}
    for index in np.nonzero(errors + spreads / mean > errors[worst] + UPPER_LSB)[0]:
        chosen.update((int(index), int(index) + 1))
    return sorted({(low + high) // 2 for low, high in (brackets[edge] for edge in chosen) if high - low > 1})


def expand(points, codes, resolved=1):
    """Codes at every grid point, as a sweep over the whole grid would read them,
    and the spread of every code width in grid points."""
    brackets = code_edges(points, codes)
    for edge, (low, high) in enumerate(brackets, start=1):
        if high - low > resolved:
            raise TdcError(f"code edge {edge} lies between grid points {low} and {high}, "
                           f"more than {resolved} apart")
    grid = np.arange(int(np.max(points)) + 1)
    lasts = np.array([low for low, _ in brackets])
    return grid, np.count_nonzero(lasts[None, :] >= grid[:, None], axis=1), widths(brackets)[1]


# ---------------------------------------------------------------- passes
def load_plan(path):
    """Grid points of one pass's samples in time order, -1 for a full-scale read."""
    if not path.is_file():
        raise TdcError(f"{path}: no such plan")
    try:
        points = [int(word) for word in path.read_text().split()]
    except ValueError as error:
        raise TdcError(f"{path}: unreadable grid point ({error})") from None
    if not points or min(points) < -1:
        raise TdcError(f"{path}: no grid points")
    return np.array(points)


def read_passes(directory):
    """Grid points, leads and words of every sample of every pass."""
    directory = Path(directory)
    count = len(list(directory.glob(PLAN.format("*"))))
    if not count:
        raise TdcError(f"{directory}: no pass plans")
    points, leads, words = [], [], []
    for index in range(count):
        plan = load_plan(directory / PLAN.format(index))
        edges = wave.load(directory / EDGES.format(index))
        outputs = wave.load(directory / OUTPUTS.format(index))
        pass_leads, pass_words = samples(edges, outputs)
        if len(pass_leads) != len(plan):
            raise TdcError(f"pass {index} has {len(pass_leads)} samples for {len(plan)} planned")
        points.append(plan)
        leads.append(pass_leads)
        words.append(pass_words)
    return np.concatenate(points), np.concatenate(leads), np.concatenate(words)


def grid_figures(points, leads, words):
    """Every figure from the samples of all passes."""
    codes = words.sum(axis=1)
    sweep = points >= 0
    if np.any(leads[sweep] >= SWEEP_LIMIT):
        raise TdcError("a sweep sample has a full-scale lead")
    intercept, slope = straighten(points[sweep], leads[sweep])
    grid, grid_codes, spreads = expand(points[sweep], codes[sweep], FINE)
    figures = transfer(intercept + slope * grid, grid_codes, spreads)
    figures["full_scale_errors"] = full_scale(leads[~sweep], codes[~sweep])
    figures["bubbles"] = bubbles(words)
    figures["sweep_samples"] = int(np.count_nonzero(sweep))
    return figures


# ---------------------------------------------------------------- main
def measure(directory):
    return grid_figures(*read_passes(directory))


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise TdcError("no run folder given and SIGNOFF_DIR is not set")
        figures = measure(directory)
        for name, value in figures.items():
            wave.figure(name, value)
    except (wave.WaveError, TdcError) as error:
        sys.exit(f"tdc_measure: {error}")


if __name__ == "__main__":
    main(sys.argv)
