#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fine_stage_measure.py: fine stage range, code steps and fixed delay
# ---------------------------------------------------------------------------
"""Figures of dco_fine_stage from the waveform of benches/fine_stage.sp.

The delay of a code is the rising plus the falling delay from in to out,
which is what the stage adds to one ring period. An edge that is still in
the stage when the code changes is dropped. The last edge of each kind
within a code is kept, and it must agree with the edge before it. A step is
the delay of code F less that of code F + 1, so a positive step shortens the
period and a negative step is a fault.
"""
import os
import sys
from pathlib import Path

import numpy as np

import waveform as wave

SEGMENTS = 15
BITS = 5
TOP = SEGMENTS * (1 << BITS) + (1 << BITS) - 1
SETTLE_PS = 0.1

# carries of the binary bits in the lowest and the highest segment, every
# segment step and both ends of the word
CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16)]
PAIRS = sorted(set(CARRIES) | {(low + 480, high + 480) for low, high in CARRIES}
               | {(32 * j - 1, 32 * j) for j in range(1, SEGMENTS + 1)} | {(TOP - 1, TOP)})


def code_names():
    """Code inputs, thermometer segments first, as the bench writes them."""
    return ([f"v(seg{j})" for j in range(SEGMENTS - 1, -1, -1)]
            + [f"v(fine{b})" for b in range(BITS - 1, -1, -1)])


def codes_at(data, level, times):
    """Fine code F at each time from seg14..seg0 and fine4..fine0, -1 while one switches."""
    levels, switching = [], np.zeros(len(times), dtype=bool)
    for name in code_names():
        if name not in data:
            raise wave.WaveError(f"waveform lacks {name}")
        values = np.interp(times, data["time"], data[name])
        switching |= np.abs(values - level) < 0.6 * level
        levels.append(values > level)
    segments = np.array(levels[:SEGMENTS])[::-1]
    count = segments.sum(axis=0)
    for index in np.nonzero(~switching)[0]:
        if not np.all(segments[:count[index], index]):
            raise wave.WaveError(f"segment word at {times[index]:.4g} s is not a thermometer code")
    binary = np.zeros(len(times), dtype=int)
    for bit in levels[SEGMENTS:]:
        binary = 2 * binary + bit
    return np.where(switching, -1, 32 * count + binary)


def edge_delays(time, source, target, level, edge):
    """Input edge times and the time of the next output edge of the same kind."""
    starts = wave.crossings(time, source, level, edge)
    ends = wave.crossings(time, target, level, edge)
    if len(starts) == 0:
        raise wave.WaveError(f"input has no {edge} edge")
    arrivals = np.full(len(starts), np.nan)
    for index, start in enumerate(starts):
        later = ends[ends > start]
        limit = starts[index + 1] if index + 1 < len(starts) else time[-1]
        if len(later) and later[0] < limit:
            arrivals[index] = later[0]
        elif index + 1 < len(starts):
            raise wave.WaveError(f"no output {edge} edge follows the input at {start:.4g} s")
    return starts, arrivals


def last_delays(data, level, source, target):
    """Settled rise plus fall delay of every code between two nodes, in seconds."""
    time = data["time"]
    found = {}
    for edge in ("rise", "fall"):
        starts, arrivals = edge_delays(time, data[source], data[target], level, edge)
        keep = np.isfinite(arrivals)
        starts, arrivals = starts[keep], arrivals[keep]
        before = codes_at(data, level, starts)
        after = codes_at(data, level, arrivals)
        held = (before == after) & (before >= 0)
        for code, start, arrival in zip(before[held], starts[held], arrivals[held]):
            found.setdefault(int(code), {}).setdefault(edge, []).append(arrival - start)
    result = {}
    for code, edges in found.items():
        for edge in ("rise", "fall"):
            seen = edges.get(edge, [])
            if len(seen) < 2:
                raise wave.WaveError(f"code {code} holds fewer than two {edge} edges")
            if abs(seen[-1] - seen[-2]) > SETTLE_PS * 1e-12:
                raise wave.WaveError(f"code {code} has not settled: {edge} delay moved "
                                     f"{(seen[-1] - seen[-2]) * 1e12:.3f} ps")
        result[code] = edges["rise"][-1] + edges["fall"][-1]
    return result


def steps(delays, pairs=PAIRS):
    """Step of every pair (F, F + 1), positive when the higher code is faster."""
    missing = [pair for pair in pairs if pair[0] not in delays or pair[1] not in delays]
    if missing:
        raise wave.WaveError(f"codes of pairs {missing} are not in the waveform")
    return {pair: delays[pair[0]] - delays[pair[1]] for pair in pairs}


def figures(delays, pairs=PAIRS):
    """Range, fixed delay and the worst step with its pair, in seconds."""
    for code in (0, TOP):
        if code not in delays:
            raise wave.WaveError(f"code {code} is not in the waveform")
    found = steps(delays, pairs)
    wrong = [pair for pair in found if found[pair] < 0]
    if wrong:
        worst = min(wrong, key=lambda pair: found[pair])
    else:
        worst = max(found, key=lambda pair: found[pair])
    return {"range": delays[0] - delays[TOP], "fixed": delays[TOP],
            "step": found[worst], "pair": worst, "wrong": wrong, "steps": found}


def main(path=None):
    path = path or Path(os.environ.get("SIGNOFF_DIR", ".")) / "fine_stage.txt"
    try:
        data = wave.load(path)
        level = 0.5 * float(np.median(data["v(vdd)"]))
        delays = last_delays(data, level, "v(ring_out)", "v(line_in)")
        enable = last_delays(data, level, "v(ring_in)", "v(ring_out)")
        result = figures(delays)
        for code in sorted(delays):
            print(f"* code {code:3d}: {delays[code] * 1e12:8.3f} ps")
        for (low, high), value in result["steps"].items():
            print(f"* step {low:3d} to {high:3d}: {value * 1e12:+.3f} ps")
        low, high = result["pair"]
        print(f"* largest step {low} to {high}")
        wave.figure("range_ps", result["range"] * 1e12)
        wave.figure("period_step_max_ps", result["step"] * 1e12)
        wave.figure("fixed_delay_ps", result["fixed"] * 1e12)
        wave.figure("enable_delay_ps", enable[TOP] * 1e12)
    except (wave.WaveError, KeyError) as error:
        sys.exit(f"fine_stage_measure: {error}")
    if result["wrong"]:
        sys.exit(f"fine_stage_measure: steps {result['wrong']} raise the period")


if __name__ == "__main__":
    main(*sys.argv[1:])
