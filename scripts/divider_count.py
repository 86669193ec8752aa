#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider_count.py: divider output periods counted in clock edges
# ---------------------------------------------------------------------------
"""Count clock edges between divider output edges in the divider bench.

Every window opens where rst falls and closes where it rises again. Each
output must rise first a fixed number of clock edges after the window opens
(N for fb_div, N + 1 for the retimed fb), and then once every N edges, where
N is the ratio on the n pins at the terminal count that starts the period.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform as wave  # noqa: E402

CLOCK = "v(clk)"
RESET = "v(rst)"
SUPPLY = "v(vdd)"
RATIO_PINS = ("v(n4)", "v(n3)", "v(n2)", "v(n1)", "v(n0)")
DIVIDER_CURRENT = ("i(vdd_div)", "vdd_div#branch")
POWER_FREQUENCY = 800e6
STEPS_PER_CYCLE = 50
RATIOS = (4, *range(8, 17))

# Clock edges after N at which the first rise lands, and the edges between the
# terminal count and the rise it causes.
OUTPUTS = {"v(fb_div)": 0, "v(fb)": 1}
MEASURED = "v(fb)"


class Tally:
    def __init__(self):
        self.errors = 0
        self.periods = 0
        self.shares = []
        self.ratios = set()
        self.delays = []


def windows(time, reset, level):
    """Intervals with rst low, from its fall to its next rise or the end."""
    falls = wave.crossings(time, reset, level, "fall")
    rises = wave.crossings(time, reset, level, "rise")
    result = []
    for start in falls:
        later = rises[rises > start]
        result.append((start, later[0] if len(later) else time[-1]))
    return result


def ratio(data, when, level):
    value = 0
    for pin in RATIO_PINS:
        value = 2 * value + int(np.interp(when, data["time"], data[pin]) > level)
    return value


def check_window(data, level, start, stop, output, lag, tally):
    time = data["time"]
    clock = wave.crossings(time, data[CLOCK], level, "rise")
    clock = clock[(clock > start) & (clock < stop)]
    rises = wave.crossings(time, data[output], level, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    falls = wave.crossings(time, data[output], level, "fall")

    # index k: the rise follows the k-th clock edge of the window
    index = np.searchsorted(clock, rises)
    edges = len(clock)
    first_ratio = ratio(data, start, level)
    first = first_ratio + lag

    if edges >= 2:
        points = np.count_nonzero((time >= clock[0]) & (time <= clock[-1]))
        if points < STEPS_PER_CYCLE * (edges - 1):
            raise wave.WaveError(f"window at {start:.4g} s has fewer than {STEPS_PER_CYCLE} time steps a clock cycle")
    if len(rises) < 2:
        raise wave.WaveError(f"window at {start:.4g} s has no whole period of {output}")
    if index[0] != first:
        tally.errors += 1

    # n is taken at the terminal count, lag edges before the edge that caused the rise
    def period_ratio(k):
        return ratio(data, clock[max(k - 1 - lag, 0)], level)

    tally.delays.extend(rises - clock[np.maximum(index - 1, 0)])

    for j in range(len(rises) - 1):
        expected = period_ratio(index[j])
        tally.periods += 1
        tally.ratios.add(expected)
        if index[j + 1] - index[j] != expected:
            tally.errors += 1
        inside = falls[(falls > rises[j]) & (falls < rises[j + 1])]
        if len(inside) != 1:
            tally.errors += 1
            continue
        tally.shares.append(100.0 * (inside[0] - rises[j]) / (rises[j + 1] - rises[j]))

    last = index[-1]
    expected = period_ratio(last)
    if edges - 1 >= last + expected:
        tally.errors += (edges - 1 - last) // expected


def count(data, ratios=()):
    """Figures of every window; each ratio in ratios must have a whole period of each output."""
    for name in ("time", CLOCK, RESET, SUPPLY, *RATIO_PINS, *OUTPUTS):
        if name not in data:
            raise wave.WaveError(f"waveform has no column {name}")
    level = 0.5 * float(np.median(data[SUPPLY]))
    if not level > 0:
        raise wave.WaveError("supply column is not positive")
    spans = windows(data["time"], data[RESET], level)
    if not spans:
        raise wave.WaveError("rst never falls, so no window was run")

    tallies = {output: Tally() for output in OUTPUTS}
    for start, stop in spans:
        for output, lag in OUTPUTS.items():
            check_window(data, level, start, stop, output, lag, tallies[output])

    for output, tally in tallies.items():
        missing = sorted(set(ratios) - tally.ratios)
        if missing:
            raise wave.WaveError(f"{output} has no whole period at ratio {', '.join(map(str, missing))}")
    measured = tallies[MEASURED]
    if not measured.shares:
        raise wave.WaveError(f"{MEASURED} has no whole period to measure")
    figures = {
        "count_errors": sum(t.errors for t in tallies.values()),
        "periods_checked": sum(t.periods for t in tallies.values()),
        "ratios_run": len(measured.ratios),
        "fb_high_min_pct": min(measured.shares),
        "retime_clk_to_q_ps": 1e12 * max(measured.delays),
    }
    current = [name for name in DIVIDER_CURRENT if name in data]
    if current:
        figures.update(power(data, level, spans, data[current[0]]))
    return figures


def power(data, level, spans, supply_current):
    """Divider and retime flop supply power while counting, and scaled to 800 MHz."""
    time = data["time"]
    clock = wave.crossings(time, data[CLOCK], level, "rise")
    energy = cycles = duration = 0.0
    for start, stop in spans:
        inside = clock[(clock > start) & (clock < stop)]
        if len(inside) < 2:
            continue
        span = (time >= inside[0]) & (time <= inside[-1])
        current = -supply_current[span]
        energy += np.trapezoid(current, time[span]) * 2 * level
        cycles += len(inside) - 1
        duration += inside[-1] - inside[0]
    if duration <= 0:
        raise wave.WaveError("no running clock to measure the divider power")
    return {
        "clock_mhz": 1e-6 * cycles / duration,
        "power_top_mw": 1e3 * energy / duration,
        "power_800_mw": 1e3 * energy / cycles * POWER_FREQUENCY,
    }


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "divider.txt"
    try:
        figures = count(wave.load(path), RATIOS)
        for name, value in figures.items():
            wave.figure(name, value)
    except wave.WaveError as error:
        print(f"divider_count: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
