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
# Time steps a period. Fine decks take 150 in their own shortest period,
# which held a fine step within 0.03 ps of a fixed 0.25 ps step, where 120
# moved steps by up to 0.48 ps. Band decks take 60 in the shortest period
# of the table (13.5 ps at tt) and read periods up to 1.2 ps (0.07 %) long
# against 150. Their truncation error (trtol 1) sets most of their steps,
# and a looser limit adds only rejected steps.
BAND_STEPS   = 60
FINE_STEPS   = 150
BUS_DELAY    = 0.3e-9
LOAD_HIGH    = 1.5
TAKE_LOW     = 2.0
SETTLE       = 1
BAND_CYCLES  = 1
STEP_CYCLES  = 1
DUTY_CYCLES  = 3
LEAD_CYCLES  = 2
MARGIN       = 0.3
# Two band decks, so that code (0, 0) follows a low band. After (30, 511) in
# one deck it missed its coarse bits at ss_hot and ran at 1307 ps.
BAND_DECKS   = 2
# Two decks at a time (up to 1.5 GB each). CI runs six benches at once on
# eight cores, so a second deck uses a core that would stand idle; three
# decks a bench, with every bench at once, ran the machine out of memory.
JOBS         = 2
TARGET_HIGH  = 1.25e-9
TARGET_LOW   = 2.5e-9

# The estimate below runs 4 to 13 % slow at the three corners. Bands are
# chosen as if it could run 12 % slow, and the bench fails if the timed
# table still starts above 400 MHz.
ESTIMATE_LOW = 0.88

# Fine pairs timed in each band holding 800 MHz: the carries of bit 4 into
# the lowest and of bits 3 and 4 into the highest segment, and every third
# segment step from the second, so that every segment step left out lies
# next to a timed one. The carries of bits 0 to 3 in the lowest segment and
# of 510 to 511 read 0.44 to 0.67 ps in the ring at ss_hot, under half of
# every band's largest step.
LOW_BITS       = (4,)
TOP_BITS       = (3, 4)
SEGMENT_FIRST  = 2
SEGMENT_STRIDE = 3

# Error of the largest fine step, printed beside it: 0.3 ps from the time
# step, and 0.25 ps for the pairs left out, the largest difference between
# adjacent segment steps in the ring when every pair was timed at ss_hot.
STEP_ERROR = 0.55e-12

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
    # Device bypass skips the evaluation of devices whose terminals have not
    # moved, mostly the idle code flops. It costs 16 % less and moved the
    # periods of a fine pair by under 0.1 ps against a fixed 0.25 ps step.
    netlist.add("", ".option method=trap trtol=1 klu bypass=1")


def schedule(segments):
    """Code and load events for (code, period, cycles) segments, take spans and stop time.

    The first code is on the pins from the start. For every later code the
    load pin rises for LOAD_HIGH periods and the bus follows BUS_DELAY
    later, as behind the code register. The synchroniser takes a load edge
    on the first fall of ring_in after it, raises take two falls later and
    drops it one fall after that, so the window of a code holds one rising
    edge fewer than the ring falls that lie between its load edge and the
    next. Load edges are spaced for SETTLE + cycles + 2 falls, the first
    four at the old code's period, and the last code runs four periods past
    its virtual next load. The delay from a fall to a take edge shifts both
    ends of a window alike.
    """
    events = {pin: [] for pin in deck.CODE_PINS}
    events["load"] = [(0.0, 0)]
    first_code, first_period, first_cycles = segments[0]
    for pin, bit in deck.code_bits(*first_code).items():
        events[pin].append((0.0, bit))

    loads = [0.0]
    now = START + (SETTLE + first_cycles + MARGIN) * first_period
    for (_, before, _), (code, period, cycles) in zip(segments, segments[1:]):
        slower = max(before, period)
        for pin, bit in deck.code_bits(*code).items():
            events[pin].append((now + BUS_DELAY, bit))
        events["load"] += [(now, 1), (now + LOAD_HIGH * slower, 0)]
        loads.append(now)
        now += 4 * before + (SETTLE + cycles - 2 + MARGIN) * slower

    stop = now + 4 * max(segments[-1][1], segments[-2][1] if len(segments) > 1 else 0.0)

    # The delay of the synchroniser flops and the pulse gate comes on top of
    # the four falls, so a take pulse can end after the next load edge (by
    # 1 ps in one tt run). A span therefore opens TAKE_LOW old periods after
    # its load edge, where the take before it has ended and its own has not.
    befores = [period for _, period, _ in segments[:-1]]
    opens = [0.0] + [load + TAKE_LOW * before for load, before in zip(loads[1:], befores)]
    spans = [(start, following + TAKE_LOW * period)
             for start, following, (_, period, _) in zip(opens, loads[1:], segments)]
    spans.append((opens[-1], stop))
    return events, spans, stop


def group_deck(corner, title, segments, nodes, step, output):
    """Deck of one transient over segments at a time step limit; its take spans and stop time."""
    netlist = deck.Deck(f"vertile dco: {title}", corner.vdd)
    circuit(netlist, corner, segments[0][0])
    events, spans, stop = schedule(segments)
    vectors = " ".join(nodes + ["v(xdco.take)"])
    netlist.control(*[netlist.alter(pin, items) for pin, items in events.items()],
                    f"save {vectors}",
                    f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    "rusage everything",
                    f"wrdata {output} {vectors}")
    return netlist, spans, stop


def run_groups(corner, name, groups, nodes, steps, shortest=None):
    """One transient a group of segments, JOBS at a time; each group's waveform and windows.

    Each deck takes steps time steps in shortest, or in its own shortest
    period. The minutes returned are the CPU time of the transients.
    """
    plans = []
    for index, segments in enumerate(groups):
        step = (shortest or min(period for _, period, _ in segments)) / steps
        plans.append(group_deck(corner, f"{name} {index}", segments, nodes, step, f"{name}{index}.txt"))
    before = deck.child_cpu()
    with futures.ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(lambda item: deck.run(item[1][0], f"{name}{item[0]}", corner.workdir),
                      enumerate(plans)))
    runs = []
    half = corner.vdd / 2
    for index, (_, spans, stop) in enumerate(plans):
        data = wave.load(corner.workdir / f"{name}{index}.txt")
        take = data["v(xdco.take)"]
        windows = measure.take_windows(wave.crossings(data["time"], take, half, "rise"),
                                       wave.crossings(data["time"], take, half, "fall"), spans, stop)
        runs.append((data, windows))
    return runs, deck.child_cpu() - before


def window_periods(data, windows, segments, vdd):
    """Mean period of each segment's timed cycles, and the fewest spare edges of any window."""
    rises = wave.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    periods, spare = [], None
    for (start, stop), (_, _, cycles) in zip(windows, segments):
        periods.append(measure.mean_period(rises, start, stop, SETTLE, cycles))
        extra = int(((rises >= start) & (rises <= stop)).sum()) - (SETTLE + cycles + 1)
        spare = extra if spare is None else min(spare, extra)
    return periods, spare


def by_period(runs, count):
    """Runs of segments sorted by period and cut into count decks of about
    equal total period, so that each deck's time step suits all its codes."""
    runs = sorted(runs, key=lambda run: min(item[1] for item in run))
    total = sum(item[1] for run in runs for item in run)
    decks, load = [[]], 0.0
    for run in runs:
        weight = sum(item[1] for item in run)
        if decks[-1] and load + weight / 2 > total * len(decks) / count:
            decks.append([])
        decks[-1] += run
        load += weight
    return decks


# ======================================================================= band table
def band_codes(scale):
    """Codes of the band table: (K, 0) and (K, 511) from the lowest band that
    can hold 400 MHz up, and (K, 511) of the band under it."""
    lowest = min(coarse for coarse in range(31)
                 if ESTIMATE_LOW * estimate(coarse, deck.FINE_MAX, scale) <= TARGET_LOW)
    codes = [(coarse, fine) for coarse in range(lowest, 31) for fine in (0, deck.FINE_MAX)]
    if lowest > 0:
        codes.insert(0, (lowest - 1, deck.FINE_MAX))
    return codes


def band_groups(segments, slowest):
    """BAND_DECKS decks of band codes cut by period, each in code order and
    led by its own first code, untimed; code (0, 0) goes last in the slowest.

    In code order (K, 511) follows (K, 0) of its own band wherever both are
    in one deck, because a code timed right after a change of band can read
    long.
    """
    groups = [sorted(group) for group in by_period([[segment] for segment in segments], BAND_DECKS)]
    groups[-1].append(slowest)
    return [[(group[0][0], group[0][1], LEAD_CYCLES)] + group for group in groups]


def band_table(corner, scale):
    """Band table, the band under it as (K, period at 511), the period at (0, 0)."""
    segments = [(code, estimate(*code, scale), BAND_CYCLES) for code in band_codes(scale)]
    slowest = ((0, 0), estimate(0, 0, scale), BAND_CYCLES)
    if slowest[0] in [code for code, _, _ in segments]:
        raise measure.MeasureError("code (0, 0) is in the band table; the band estimate is wrong")

    groups = band_groups(segments, slowest)
    shortest = min(period for _, period, _ in segments)
    runs, minutes = run_groups(corner, "band", groups, ["v(out)"], BAND_STEPS, shortest)
    periods, spare = {}, None
    for group, (data, windows) in zip(groups, runs):
        found, extra = window_periods(data, windows, group, corner.vdd)
        spare = extra if spare is None else min(spare, extra)
        periods.update({code: period for (code, _, _), period in zip(group[1:], found[1:])})

    timed = [code for code, _, _ in segments]
    table = {coarse: (periods[(coarse, 0)], periods[(coarse, deck.FINE_MAX)])
             for coarse in range(31) if (coarse, 0) in timed}
    lower = min(table) - 1
    below = (lower, periods[(lower, deck.FINE_MAX)]) if lower >= 0 else None
    return table, below, periods[(0, 0)], spare, minutes


# ======================================================================= fine steps and duty
def fine_pairs():
    """Fine pairs (a, a + 1) timed in every band, in rising order.

    Every segment step turns one segment on and the five binary bits off,
    and the segments are equal, so the segment steps follow the fine gain
    and change little from one segment to the next. Carries of the upper
    binary bits grow with the segments that are on, and in bench fine_stage
    the carry 495 to 496 is the largest step of the word at ss_hot.
    """
    if deck.FINE_SEGMENTS < SEGMENT_STRIDE:
        raise deck.BenchError(f"{deck.FINE_SEGMENTS} fine segments; the pairs need a segmented bank")
    unit = 1 << deck.FINE_BINARY
    top = deck.FINE_SEGMENTS * unit
    segments = [(index * unit - 1, index * unit)
                for index in range(SEGMENT_FIRST, deck.FINE_SEGMENTS + 1, SEGMENT_STRIDE)]
    low = [((1 << bit) - 1, 1 << bit) for bit in LOW_BITS]
    high = [(top + (1 << bit) - 1, top + (1 << bit)) for bit in TOP_BITS]
    return low + segments + high


def fine_chain():
    """Fine codes in timing order: every pair a, b with b right after a,
    and a code shared by two pairs timed once."""
    codes = []
    for low, high in fine_pairs():
        if not codes or codes[-1] != low:
            codes.append(low)
        codes.append(high)
    return codes


def fine_plan(table, bands):
    """Fine segments in runs that hold whole carry pairs of one band, the pairs, the duty segments."""
    def period_of(coarse, fine):
        slow, fast = table[coarse]
        return slow + (fast - slow) * fine / deck.FINE_MAX

    carries = fine_pairs()
    runs = []
    for coarse in bands:
        for fine in fine_chain():
            if not runs or runs[-1][-1][0] != (coarse, fine - 1) or (fine - 1, fine) not in carries:
                runs.append([])
            runs[-1].append(((coarse, fine), period_of(coarse, fine), STEP_CYCLES))

    pairs = [(coarse, low, high) for coarse in bands for low, high in carries]
    duty = []
    for period in (TARGET_HIGH, TARGET_LOW):
        coarse = measure.band_holding(table, period)
        code = (coarse, measure.fine_for(table, coarse, period))
        duty.append((code, period_of(*code), DUTY_CYCLES + 1))
    return runs, pairs, duty


def fine_groups(runs, duty):
    """One deck a band, fastest band first, each led by untimed codes.

    Every deck starts with its own first code once more, because the period
    drifts by about 1 ps over the first periods after a start. No band
    shares a deck, because pairs timed right after a change of band read
    steps 0.7 to 1.0 ps too large in band 30 at ss_hot. The 800 MHz duty
    code goes ahead of the lead of the fastest deck and the 400 MHz one
    ahead of the slowest.
    Returns the decks, the number of untimed codes at the head of each, and
    the deck and place of each duty code.
    """
    bands = sorted({run[0][0][0] for run in runs}, reverse=True)
    decks = []
    for band in bands:
        own = sorted((run for run in runs if run[0][0][0] == band), key=lambda run: min(item[1] for item in run))
        segments = [segment for run in own for segment in run]
        decks.append([(segments[0][0], segments[0][1], LEAD_CYCLES)] + segments)

    fast, slow = sorted(duty, key=lambda item: item[1])
    last = len(decks) - 1
    places = {fast[0]: (0, 0), slow[0]: (last, 1 if last == 0 else 0)}
    decks[last].insert(0, slow)
    decks[0].insert(0, fast)
    heads = [1 + sum(index == deck_index for deck_index, _ in places.values()) for index in range(len(decks))]
    return decks, heads, places


def fine_sweep(corner, table):
    bands = measure.bands_holding(table, TARGET_HIGH)
    runs, pairs, duty = fine_plan(table, bands)
    groups, heads, places = fine_groups(runs, duty)
    results, minutes = run_groups(corner, "fine", groups, ["v(out)", "v(spine)"], FINE_STEPS)

    half = corner.vdd / 2
    periods, duties, spare = {}, {}, None
    for group, head, (data, windows) in zip(groups, heads, results):
        found, extra = window_periods(data, windows, group, corner.vdd)
        spare = extra if spare is None else min(spare, extra)
        periods.update({code: period for (code, _, _), period in zip(group[head:], found[head:])})
    for code, (index, place) in places.items():
        data, windows = results[index]
        start, stop = windows[place]
        rises = wave.crossings(data["time"], data["v(out)"], half, "rise")
        taken = rises[(rises >= start) & (rises <= stop)]
        if len(taken) <= SETTLE:
            raise measure.MeasureError(f"no settled clock edge after {start:.4g} s")
        duties[code] = measure.duty_range(data["time"], data["v(spine)"], half, taken[SETTLE], stop,
                                          least=DUTY_CYCLES)
    steps = [measure.pair_step(periods[(coarse, low)], periods[(coarse, high)]) for coarse, low, high in pairs]
    duty_codes = [code for code, _, _ in duty]
    return bands, pairs, steps, [duties[code] for code in duty_codes], duty_codes, spare, minutes


def write_steps(path, pairs, steps):
    with open(path, "w") as output:
        output.write("coarse,fine_low,fine_high,step_ps\n")
        for (coarse, low, high), step in zip(pairs, steps):
            output.write(f"{coarse},{low},{high},{step * 1e12:.4f}\n")


# ======================================================================= bench
def bench(corner):
    scale = PROCESS_SCALE.get(corner.process, 1.35)
    table, below, slowest, spare_band, minutes_table = band_table(corner, scale)
    with open(corner.workdir / "band_table.csv", "w") as output:
        output.write("coarse,period_f0_ps,period_f511_ps\n")
        if below:
            output.write(f"{below[0]},,{below[1] * 1e12:.3f}\n")
        for coarse in sorted(table):
            output.write(f"{coarse},{table[coarse][0] * 1e12:.3f},{table[coarse][1] * 1e12:.3f}\n")
    measure.check_reach(table, below, TARGET_LOW)
    ratio, worst = measure.overlap(table, below)
    staircase = measure.staircase(table, below)
    wave.figure("f_max_mhz", 1e-6 / table[30][1])
    wave.figure("f_min_mhz", 1e-6 / slowest)
    wave.figure("overlap_ratio", ratio)
    wave.figure("overlap_worst_band", worst)
    wave.figure("overlap_lowest_band", min(staircase))
    wave.figure("coarse_step_max_ps",
                max(staircase[k] - staircase[k + 1] for k in staircase if k + 1 in staircase) * 1e12)
    wave.figure("fine_range_min_ps", min(slow - fast for slow, fast in table.values()) * 1e12)
    wave.figure("band_minutes", minutes_table)

    bands, pairs, steps, duties, duty_codes, spare_fine, minutes_fine = fine_sweep(corner, table)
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
    wave.figure("fine_step_rise_band", pairs[rise_where][0])
    wave.figure("fine_step_rise_code", pairs[rise_where][1])
    wave.figure("fine_step_error_ps", STEP_ERROR * 1e12)
    wave.figure("duty_min_pct", min(low for low, _ in duties))
    wave.figure("duty_max_pct", max(high for _, high in duties))
    for name, (coarse, fine) in zip(("duty_800", "duty_400"), duty_codes):
        wave.figure(f"{name}_coarse", coarse)
        wave.figure(f"{name}_fine", fine)
    wave.figure("window_spare_edges_min", min(spare_band, spare_fine))
    wave.figure("fine_minutes", minutes_fine)
    wave.figure("dco_minutes", minutes_table + minutes_fine)


def main():
    try:
        bench(deck.corner())
    except (deck.BenchError, measure.MeasureError, wave.WaveError, OSError) as error:
        sys.exit(f"dco_bench: {error}")


if __name__ == "__main__":
    main()
