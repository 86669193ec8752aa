#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco_bench.py: DCO range, fine steps and duty at the spine
# ---------------------------------------------------------------------------
"""Bench dco, run by signoff at each corner from the project root.

The DCO drives clk_buffer into 150 fF of spine, and tap drives a retime_flop
and one kit inverter in place of the divider's clock input. Every code pin
and en is driven through a kit inverter. Each code is timed between rising
edges of the DCO output inside its own window, which opens when the take
pulse that loaded it falls and closes when the next take pulse rises.
"""
import sys
from concurrent import futures
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import dco_measure as measure  # noqa: E402
import waveform as wave  # noqa: E402

# ======================================================================= settings
SPINE_LOAD   = 150e-15
START        = 0.2e-9
STEPS        = 50
FINE_STEPS   = 150
BUS_DELAY    = 0.3e-9
LOAD_HIGH    = 1.5
TAKE_LOW     = 2.0
TAKE_HIGH    = 3.5
SETTLE       = 1
BAND_CYCLES  = 1
STEP_CYCLES  = 1
DUTY_CYCLES  = 3
MARGIN       = 0.3
GROUP_SPREAD = 1.6
GROUP_SIZE   = 30
# One deck at a time. signoff runs every bench at every corner at once, and
# three decks a bench (up to 1.5 GB each) ran the machine out of memory.
JOBS         = 1
TARGET_HIGH  = 1.25e-9
TARGET_LOW   = 2.5e-9
BAND_LIMIT   = 3.1e-9

# The largest error of a fine step from the time step, found once against a
# fixed 0.25 ps step (doc/dco.rst, section 5), printed beside the steps.
STEP_ERROR = 0.3e-12

# Gate-delay scale of each process against tt, for dwell times only.
PROCESS_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.8}


# ======================================================================= estimates
def estimate(coarse, fine, scale):
    """Period from the tt schematic, scaled, only to size dwells and steps."""
    return scale * (0.81e-9 + (30 - coarse) * 0.163e-9 + 0.26e-9 * (1 - fine / 511))


# ======================================================================= deck
def circuit(netlist, corner, first):
    """DCO with its loads and drivers, all code pins at the first code."""
    netlist.include(corner.header, corner.netlist, deck.ROOT / "spice" / "dco.spice")
    netlist.section("supply")
    netlist.add("Vdd VDD 0 {vdd}")
    netlist.section("DCO and loads")
    netlist.add(f"Xdco en load {' '.join(deck.CODE_PINS)} out tap VDD 0 dco",
                "Xbuffer out spine VDD 0 clk_buffer",
                f"Cspine spine 0 {SPINE_LOAD:g}",
                "Xretime tap 0 retime_q VDD 0 retime_flop",
                f"Xdivider_clock tap 0 0 VDD VDD divider_clock {deck.DRIVER}")
    netlist.section("drivers")
    netlist.driver("en", [(0.0, 0), (START, 1)])
    netlist.tie("load", 0)
    for pin, bit in deck.code_bits(*first).items():
        netlist.tie(pin, bit)
    netlist.add("", ".option method=trap trtol=1 klu")


def schedule(segments):
    """Code and load events for (code, period, cycles) segments, take spans and stop time.

    The load pin rises at each change, for LOAD_HIGH periods, and the bus
    follows BUS_DELAY later, as behind the code register. take rises
    TAKE_LOW to TAKE_HIGH periods of the old code after the load edge and
    lasts about a period. Each change waits until the code before it has
    had its settling period and its timed cycles after its own take, even
    when that take came late and the next one comes early.
    """
    events = {pin: [] for pin in deck.CODE_PINS}
    events["load"] = [(0.0, 0)]
    loads = []
    now, before = START, segments[0][1]
    for index, (code, period, cycles) in enumerate(segments):
        slower = max(before, period)
        for pin, bit in deck.code_bits(*code).items():
            events[pin].append((now + BUS_DELAY if index else 0.0, bit))
        events["load"] += [(now, 1), (now + LOAD_HIGH * slower, 0)]
        loads.append((now, period))
        now += (TAKE_HIGH * before + slower - TAKE_LOW * period
                + (SETTLE + cycles + 1 + MARGIN) * period)
        before = period
    spans = [(load, following + TAKE_LOW * period)
             for (load, period), (following, _) in zip(loads, loads[1:] + [(now, None)])]
    return events, spans, spans[-1][1]


def group_deck(corner, title, segments, nodes, steps, output):
    """Deck of one transient over segments; its take spans and stop time."""
    netlist = deck.Deck(f"vertile dco: {title}", corner.vdd)
    circuit(netlist, corner, segments[0][0])
    events, spans, stop = schedule(segments)
    step = min(period for _, period, _ in segments) / steps
    netlist.control(*[netlist.alter(pin, items) for pin, items in events.items()],
                    f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"wrdata {output} {' '.join(nodes + ['v(xdco.take)'])}")
    return netlist, spans, stop


def run_groups(corner, name, groups, nodes, steps=STEPS, lead=False):
    """One transient a group of segments, JOBS at a time; each group's waveform and windows.

    With lead, a group starts with its first code once more, untimed,
    because the ring's period drifts by about 1 ps over the first periods
    after a start. The minutes returned are the sum over the transients.
    """
    if lead:
        groups = [[(group[0][0], group[0][1], 2)] + group for group in groups]
    plans = [group_deck(corner, f"{name} {index}", segments, nodes, steps, f"{name}{index}.txt")
             for index, segments in enumerate(groups)]
    with futures.ThreadPoolExecutor(JOBS) as pool:
        minutes = sum(pool.map(lambda item: deck.run(item[1][0], f"{name}{item[0]}", corner.workdir),
                               enumerate(plans)))
    runs = []
    half = corner.vdd / 2
    for index, (_, spans, stop) in enumerate(plans):
        data = wave.load(corner.workdir / f"{name}{index}.txt")
        take = data["v(xdco.take)"]
        windows = measure.take_windows(wave.crossings(data["time"], take, half, "rise"),
                                       wave.crossings(data["time"], take, half, "fall"), spans, stop)
        runs.append((data, windows[1:] if lead else windows))
    return runs, minutes


def window_periods(data, windows, cycles, vdd):
    rises = wave.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    return [measure.mean_period(rises, start, stop, SETTLE, cycles) for start, stop in windows]


def chunks(segments, size):
    """Consecutive runs of at most size segments."""
    return [segments[index:index + size] for index in range(0, len(segments), size)]


# ======================================================================= band table
def period_groups(segments, spread=GROUP_SPREAD):
    """Segments in runs of periods within a ratio of spread, each its own transient.

    The time step of a transient follows its shortest period, so slow codes
    are timed apart from fast ones.
    """
    groups = []
    for segment in segments:
        periods = [item[1] for item in groups[-1]] + [segment[1]] if groups else []
        if groups and max(periods) <= spread * min(periods):
            groups[-1].append(segment)
        else:
            groups.append([segment])
    return groups


def band_table(corner, scale):
    """Periods at (K, 0) and (K, 511) for the bands that hold 400 to 800 MHz, and at (0, 0)."""
    lowest = min(coarse for coarse in range(31) if estimate(coarse, 0, scale) <= BAND_LIMIT) - 1
    slowest = [((0, 0), estimate(0, 0, scale), BAND_CYCLES)]
    bands = [((coarse, fine), estimate(coarse, fine, scale), BAND_CYCLES)
             for coarse in range(max(lowest, 0), 31) for fine in (0, deck.FINE_MAX)]
    groups = [slowest] + [chunk for group in period_groups(bands) for chunk in chunks(group, GROUP_SIZE)]
    runs, minutes = run_groups(corner, "band", groups, ["v(out)"])
    slowest_period = window_periods(*runs[0], BAND_CYCLES, corner.vdd)[0]
    periods = [period for data, windows in runs[1:]
               for period in window_periods(data, windows, BAND_CYCLES, corner.vdd)]
    table = {}
    for ((coarse, fine), _, _), period in zip(bands, periods):
        table.setdefault(coarse, [None, None])[0 if fine == 0 else 1] = period
    return {coarse: tuple(pair) for coarse, pair in table.items()}, slowest_period, minutes


# ======================================================================= fine steps and duty
def fine_segments(table, bands):
    """Each carry pair of each band as the codes a, b; then the duty codes."""
    def period_of(coarse, fine):
        slow, fast = table[coarse]
        return slow + (fast - slow) * fine / deck.FINE_MAX

    segments, pairs = [], []
    for coarse in bands:
        for low, high in deck.fine_carries():
            pairs.append((coarse, low, high))
            for fine in (low, high):
                segments.append(((coarse, fine), period_of(coarse, fine), STEP_CYCLES))
    duty_codes = []
    for period in (TARGET_LOW, TARGET_HIGH):
        coarse = measure.band_holding(table, period)
        duty_codes.append((coarse, measure.fine_for(table, coarse, period)))
    segments += [(code, period_of(*code), DUTY_CYCLES) for code in duty_codes]
    return segments, pairs, duty_codes


def fine_sweep(corner, table):
    bands = measure.bands_holding(table, TARGET_HIGH)
    segments, pairs, duty_codes = fine_segments(table, bands)
    count = 2 * len(pairs)
    groups = chunks(segments[:count], 2 * (GROUP_SIZE // 2))
    runs, minutes = run_groups(corner, "fine", groups, ["v(out)"], FINE_STEPS, lead=True)
    periods = [period for data, windows in runs
               for period in window_periods(data, windows, STEP_CYCLES, corner.vdd)]
    steps = [measure.pair_step(*periods[2 * index:2 * index + 2]) for index in range(len(pairs))]

    half = corner.vdd / 2
    duties = []
    runs, minutes_duty = run_groups(corner, "duty", [segments[count:]], ["v(out)", "v(spine)"])
    data, windows = runs[0]
    rises = wave.crossings(data["time"], data["v(out)"], half, "rise")
    for start, stop in windows:
        taken = rises[rises >= start]
        if len(taken) <= SETTLE:
            raise measure.MeasureError(f"no settled clock edge after {start:.4g} s")
        duties.append(measure.duty_range(data["time"], data["v(spine)"], half, taken[SETTLE], stop,
                                         least=DUTY_CYCLES))
    return bands, pairs, steps, duties, duty_codes, minutes + minutes_duty


def write_steps(path, pairs, steps):
    with open(path, "w") as output:
        output.write("coarse,fine_low,fine_high,step_ps\n")
        for (coarse, low, high), step in zip(pairs, steps):
            output.write(f"{coarse},{low},{high},{step * 1e12:.4f}\n")


# ======================================================================= bench
def bench(corner):
    scale = PROCESS_SCALE.get(corner.process, 1.35)
    table, slowest, minutes_table = band_table(corner, scale)
    with open(corner.workdir / "band_table.csv", "w") as output:
        output.write("coarse,period_f0_ps,period_f511_ps\n")
        for coarse in sorted(table):
            output.write(f"{coarse},{table[coarse][0] * 1e12:.3f},{table[coarse][1] * 1e12:.3f}\n")
    ratio, worst = measure.overlap(table)
    wave.figure("f_max_mhz", 1e-6 / table[30][1])
    wave.figure("f_min_mhz", 1e-6 / slowest)
    wave.figure("overlap_ratio", ratio)
    wave.figure("overlap_worst_band", worst)
    wave.figure("overlap_lowest_band", min(table))
    wave.figure("coarse_step_max_ps", max(table[k][1] - table[k + 1][1] for k in table if k + 1 in table) * 1e12)
    wave.figure("fine_range_min_ps", min(slow - fast for slow, fast in table.values()) * 1e12)
    wave.figure("band_minutes", minutes_table)

    bands, pairs, steps, duties, duty_codes, minutes_fine = fine_sweep(corner, table)
    write_steps(corner.workdir / "fine_steps.csv", pairs, steps)
    largest, where = measure.largest_step(steps)
    rise, rise_where = measure.largest_rise(steps)
    wave.figure("fine_bands", len(bands))
    wave.figure("fine_band_low", min(bands))
    wave.figure("fine_step_ps", abs(largest) * 1e12)
    wave.figure("fine_step_signed_ps", largest * 1e12)
    wave.figure("fine_step_band", pairs[where][0])
    wave.figure("fine_step_code", pairs[where][1])
    wave.figure("fine_step_rise_ps", rise * 1e12)
    wave.figure("fine_step_error_ps", STEP_ERROR * 1e12)
    wave.figure("duty_min_pct", min(low for low, _ in duties))
    wave.figure("duty_max_pct", max(high for _, high in duties))
    for name, (coarse, fine) in zip(("duty_400", "duty_800"), duty_codes):
        wave.figure(f"{name}_coarse", coarse)
        wave.figure(f"{name}_fine", fine)
    wave.figure("fine_step_rise_band", pairs[rise_where][0])
    wave.figure("fine_step_rise_code", pairs[rise_where][1])
    wave.figure("dco_minutes", minutes_table + minutes_fine)


def main():
    try:
        bench(deck.corner())
    except (deck.BenchError, measure.MeasureError, wave.WaveError, OSError) as error:
        sys.exit(f"dco_bench: {error}")


if __name__ == "__main__":
    main()
