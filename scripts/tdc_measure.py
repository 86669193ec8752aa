#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tdc_measure.py: TDC step, linearity and full-scale reads
# ---------------------------------------------------------------------------
"""Figures of the tdc bench from the waveforms that benches/tdc.sp writes.

tdc_edges.txt holds v(fb), v(ref) and the strobe at full resolution, and
tdc_q.txt the 32 outputs resampled on a grid. Each strobe gives one sample:
the lead of fb over ref at the pins (positive when fb is early) and the bits
read a fixed time after the strobe.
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
STRAY_LIMIT = 5e-12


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
def transfer(leads, codes):
    """Mean step, worst step error, centre of code 16 and span from a uniform lead sweep.

    Code density: each code from 1 to 31 is as wide as the number of samples
    that read it times the lead step, so a missing code has an error of 1.
    Each measured width can be off by up to one step, which is the bound
    printed beside the worst error.
    """
    order = np.argsort(leads)
    leads = np.asarray(leads, float)[order]
    codes = np.asarray(codes, int)[order]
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
    if step > MAX_STEP_LSB * lsb * (1 + 1e-6):
        raise TdcError(f"sweep step {step * 1e12:.3g} ps is coarser than "
                       f"{MAX_STEP_LSB:g} of the {lsb * 1e12:.3g} ps step")
    errors = counts * step / lsb - 1.0
    worst = int(np.argmax(np.abs(errors)))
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
        "dnl_bound_lsb": step / lsb,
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
    """Full-scale leads that did not read all ones; each lead must be present."""
    errors = 0
    for target in FULL_SCALE_LEADS:
        match = np.nonzero(np.abs(leads - target) < FULL_SCALE_MATCH)[0]
        if len(match) != 1:
            raise TdcError(f"{len(match)} samples near a lead of {target * 1e9:g} ns, expected 1")
        errors += int(codes[match[0]] != BITS)
    return errors


def straighten(leads):
    """Leads of a linear sweep, in time order, fitted to a straight line.

    Edge times carry up to a few picoseconds of interpolation noise, which
    would otherwise show up as uneven steps. A lead that strays by more than
    a step, or by more than STRAY_LIMIT where the step is finer, is an error.
    """
    index = np.arange(len(leads))
    slope, intercept = np.polyfit(index, leads, 1)
    fitted = intercept + slope * index
    if np.max(np.abs(leads - fitted)) > max(abs(slope), STRAY_LIMIT):
        raise TdcError("sweep leads stray from a straight line")
    return fitted


# ---------------------------------------------------------------- main
def measure(directory):
    directory = Path(directory)
    edges = wave.load(directory / "tdc_edges.txt")
    outputs = wave.load(directory / "tdc_q.txt")
    leads, words = samples(edges, outputs)
    codes = words.sum(axis=1)
    sweep = leads < SWEEP_LIMIT
    if np.count_nonzero(sweep) < 3:
        raise TdcError("too few sweep samples")
    figures = transfer(straighten(leads[sweep]), codes[sweep])
    figures["full_scale_errors"] = full_scale(leads[~sweep], codes[~sweep])
    figures["bubbles"] = bubbles(words)
    return figures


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
