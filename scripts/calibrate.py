#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# calibrate.py: compensation code X found on transistors
# ---------------------------------------------------------------------------
"""Compensation calibration of the DCO with its replica and cal_arbiter.

The loop bench and the dco_cal bench both call run() before they measure:

    import calibrate
    result = calibrate.run(header, netlist, vdd, workdir)
    result.x_code          # None where no X exists
    result.boundary_x(k)   # X of the boundary from band k to k + 1
"""
import math
import os
from concurrent import futures
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import waveform as wave  # noqa: E402

COARSE_MAX = deck.COARSE_MAX
FINE_MAX   = deck.FINE_MAX

# ======================================================================= settings
TARGET_PERIOD    = 1.25e-9     # 800 MHz picks the operating band
RATIO            = 4           # both counters during a comparison
COMPARE_EDGE     = 1           # retimed fb edge judged by the arbiter
GUARD            = 40          # G, codes added to the larger boundary result
HYSTERESIS       = 80          # H of the code map, the reset value of its register
NEAR_GUARD       = 20          # codes added to the larger pass of each calibrated boundary
SEARCH_LIMIT     = 10          # comparisons a pass before the search gives up
BISECT_WIDTH     = 4           # codes of a bracket halved, not cut by its leads
SPINE_LOAD       = 150e-15
STEPS            = 50          # time steps in the shortest period of a transient
LONGEST_STEP     = 10e-12      # largest time step of any transient
PERIOD_WORKERS   = 2           # decks of a period run at once, one DCO each (1.5 GB)
EDGE             = 40e-12      # driver input ramp
START            = 0.3e-9      # enable rise of every transient
RELEASE          = 0.1e-9      # counter reset and arbiter clear release
SETTLE_EDGES     = 1           # rising edges dropped after a start
MEAN_PERIODS     = 4           # periods averaged, an even count
WINDOW           = 7.0         # estimated periods a code runs in a period run
SETTLE_SPREAD    = 0.015       # periods after a start must agree this well, of the period
STOP_MARGIN      = 0.5         # periods from the later expected judged edge to the stop
LATE_READ        = 1.5         # periods more for an arbiter still deciding at the stop
ARBITER_BOUND    = 5e-12       # offset and dead zone allowed to the arbiter

# Gate-delay scale of each process against tt, for dwell times only.
PROCESS_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.8}


class CalibrationError(Exception):
    pass


# ======================================================================= search
def search(decide, start, slope, limit=SEARCH_LIMIT):
    """Smallest fine code at which the moving path leads, or None.

    decide(code) runs one comparison and returns (leads, lead), where lead
    is how far the moving path's judged fb edge came ahead of the point
    where the arbiter turns (negative when behind it). slope is the lead
    that one code gains. Each next code is the first code expected to lead,
    or the one below it where the last code led, cut straight between the
    leads at the ends once a leading code lies above a lagging one. A
    narrow bracket, or one that the last cut did not halve, is halved. The
    search ends at a leading code with a lagging code one below it, the
    step the sequencer itself stops on.
    """
    if not slope > 0:
        raise CalibrationError("the search needs a positive lead per code")
    code = min(max(int(round(start)), 0), FINE_MAX)
    low, high, width = None, None, None
    for _ in range(limit):
        leads, lead = decide(code)
        if leads:
            high, high_lead = code, lead
        else:
            low, low_lead = code, lead
        first = math.floor(code - lead / slope) + 1

        if high is not None and low is not None:
            if high - low == 1:
                return high
            if high - low > BISECT_WIDTH and high_lead > low_lead and (width is None or 2 * (high - low) <= width):
                first = math.floor(low - low_lead * (high - low) / (high_lead - low_lead)) + 1
            else:
                first = (low + high + 1) // 2
            width = high - low
            code = min(max(first if first < high else high - 1, low + 1), high - 1)
        elif high is not None:
            if high == 0:
                return 0
            code = min(max(first - 1, 0), high - 1)
        else:
            if low == FINE_MAX:
                return None
            code = max(min(first, FINE_MAX), low + 1)
    raise CalibrationError(f"the search found no threshold in {limit} comparisons from code {start}")


def boundary_code(first, second):
    """Mean of the two passes, rounded up, or None where a pass found nothing."""
    if first is None or second is None:
        return None
    return int(math.ceil((first + second) / 2))


def near_code(first, second, guard=NEAR_GUARD):
    """Own code of a calibrated boundary: the larger pass plus the near guard, or None.

    The mean of the passes cancels an offset between the rings that is the
    same in both bands. Where it differs between the bands, the mean can
    fall far below the boundary (42 codes in one mismatch sample at tt),
    and the larger pass much less.
    """
    if first is None or second is None:
        return None
    return min(FINE_MAX, max(first, second) + guard)


def boundary_x(lower, band, x_code, near):
    """X that the code map takes at the boundary from band lower to lower + 1.

    The two boundaries of the calibrated band take their own codes in
    near ("above", "below"); every other boundary takes x_code.
    """
    if lower == band and near.get("above") is not None:
        return near["above"]
    if lower + 1 == band and near.get("below") is not None:
        return near["below"]
    return x_code


def final_code(above, below, guard=GUARD, band=None):
    """Larger boundary result plus the guard; None where a calibrated boundary failed.

    above and below are (present, code) pairs; a boundary that does not exist
    (below band 0, above band 30) is passed as (False, None). The boundary
    into band 30 of band 29 keeps its own code and is left out of the larger
    result, because at ss_hot it lies about 40 codes above every other.
    """
    codes = []
    for name, (present, code) in (("above", above), ("below", below)):
        if present:
            if code is None:
                return None
            if not (name == "above" and band == COARSE_MAX - 1 and below[0]):
                codes.append(code)
    if not codes:
        return None
    return min(FINE_MAX, max(codes) + guard)


# ======================================================================= band law
def estimate_period(coarse, fine, scale=1.0):
    """Rough period from the tt schematic, only to size dwells and steps."""
    return scale * (0.733e-9 + (COARSE_MAX - coarse) * 0.16e-9 + 0.28e-9 * (1 - fine / FINE_MAX))


def corner_scale(process, vdd, temp):
    """Period scale of a corner against tt, only to size dwells and steps."""
    scale = PROCESS_SCALE.get(process, 1.35)
    return scale * (1.8 / vdd) ** 1.5 * (1 + 0.0012 * (temp - 25))


def start_scale(vdd):
    """corner_scale() of the corner that signoff runs."""
    return corner_scale(os.environ.get("SIGNOFF_PROCESS", "tt"), vdd,
                        float(os.environ.get("SIGNOFF_TEMP", "25") or 25))


def fitted_scale(periods):
    """Scale of estimate_period() that best fits measured periods."""
    if not periods:
        raise CalibrationError("no periods to fit the band law")
    ratios = [period / estimate_period(*code) for code, period in periods.items()]
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise CalibrationError("a measured period is not usable")
    return float(np.median(ratios))


def operating_band(periods, target=TARGET_PERIOD):
    """Slowest band whose code (K, 511) reaches the target period.

    periods maps K to period(K, 511). The band below the result must be
    present and slower than the target, unless the result is band 0.
    """
    reached = [coarse for coarse, period in periods.items() if period <= target]
    if not reached:
        raise CalibrationError(f"no measured band reaches {target * 1e12:.0f} ps")
    band = min(reached)
    if band > 0 and band - 1 not in periods:
        raise CalibrationError(f"band {band - 1} was not measured")
    return band


def crossing_code(points, period):
    """Fine code where a band's period meets a target, straight between measured codes.

    points maps fine codes of one band to periods, which must fall as F
    rises. A target outside the band clips to 0 or 511.
    """
    codes = sorted(points)
    if len(codes) < 2:
        raise CalibrationError("a band needs two measured fine codes")
    values = [points[code] for code in codes]
    if any(a <= b for a, b in zip(values, values[1:])):
        raise CalibrationError("the band does not speed up with rising F")
    if period >= values[0]:
        return codes[0]
    if period <= values[-1]:
        return codes[-1]
    return float(np.interp(period, values[::-1], codes[::-1]))


def boundary_steps(top, compensated):
    """Period change across every coarse boundary after calibration.

    top maps K to period(K, 511) and compensated maps K + 1 to
    period(K + 1, X). Returns (largest rise, its K, largest drop, its K),
    where the rise is period(K + 1, X) - period(K, 511) and the drop its
    negative.
    """
    pairs = [(coarse, compensated[coarse + 1] - top[coarse])
             for coarse in sorted(top) if coarse + 1 in compensated]
    if not pairs:
        raise CalibrationError("no coarse boundary with both periods")
    for coarse, change in pairs:
        if not math.isfinite(change):
            raise CalibrationError(f"boundary {coarse} has no finite period")
    rise = max(pairs, key=lambda pair: pair[1])
    drop = min(pairs, key=lambda pair: pair[1])
    return rise[1], rise[0], -drop[1], drop[0]


# ======================================================================= runs
def run_deck(netlist, name, workdir):
    """deck.run, with its failure raised as a calibration error."""
    try:
        return deck.run(netlist, name, workdir)
    except deck.BenchError as error:
        raise CalibrationError(str(error)) from None


# ======================================================================= circuit
def instance(label, subckt, path, nets):
    """Instance line with every port named by nets; an unknown port is an error."""
    ports = deck.subckt_ports(path, subckt)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CalibrationError(f"{subckt} port {', '.join(missing)} has no net in the bench")
    return [f"X{label} {' '.join(nets[port] for port in ports)} {subckt}"]


def code_nets(prefix):
    return {pin: f"{prefix}_{pin}" for pin in deck.CODE_PINS}


def main_path(netlist):
    """Main DCO with the clock spine, counter, retime flop and TDC front as loads."""
    nets = {"en": "main_en", "load": "main_load", "out": "main_out", "tap": "main_tap",
            "VDD": "VDD", "VSS": "0", **code_nets("main")}
    netlist.add(*instance("main_dco", "dco", DCO_SPICE, nets),
                "Xmain_buffer main_out main_spine VDD 0 clk_buffer",
                f"Cmain_spine main_spine 0 {SPINE_LOAD:g}",
                "Xmain_div main_tap n4 n3 n2 n1 n0 main_rst main_fb_div VDD 0 div_tspc",
                "Xmain_retime main_tap main_fb_div main_fb VDD 0 retime_flop",
                "Xmain_tdc_front main_fb main_line0 VDD 0 tdc_delay",
                "Xmain_tdc_next main_line0 main_line1 VDD 0 tdc_delay")


def replica_path(netlist):
    """Replica with its counting path, the arbiter and the arbiter's logic load."""
    nets = {"en": "replica_en", "load": "replica_load", "rst": "replica_rst", "fb": "replica_fb",
            "VDD": "VDD", "VSS": "0", **code_nets("replica"), **{f"n{bit}": f"n{bit}" for bit in range(5)}}
    netlist.add(*instance("replica", "replica", REPLICA_SPICE, nets),
                "Xarbiter main_fb replica_fb clear comp_leads VDD 0 cal_arbiter",
                f"Xarbiter_load comp_leads 0 0 VDD VDD arbiter_load {deck.DRIVER}")


DCO_SPICE     = deck.ROOT / "spice" / "dco.spice"
REPLICA_SPICE = deck.ROOT / "spice" / "replica.spice"


def ratio_events():
    return {f"n{bit}": [(0.0, (RATIO >> bit) & 1)] for bit in range(5)}


def parked_events(with_replica):
    """Driver events at the start of every deck: rings stopped at (30, 511), counters reset."""
    parked = (COARSE_MAX, FINE_MAX)
    prefixes = ("main", "replica") if with_replica else ("main",)
    events = {node: [item] for prefix in prefixes for node, item in code_events(prefix, 0.0, parked).items()}
    events.update({"main_en": [(0.0, 0)], "main_load": [(0.0, 0)], "main_rst": [(0.0, 1)]})
    if with_replica:
        events.update({"replica_en": [(0.0, 0)], "replica_load": [(0.0, 0)], "replica_rst": [(0.0, 1)],
                       "clear": [(0.0, 1)]})
    return events


def circuit(header, netlist_path, vdd, title, with_replica):
    """Deck of the main path and, optionally, the replica and arbiter.

    ngspice draws the mismatch of each device in netlist order. The main
    path and its drivers therefore come first, with the same lines in every
    deck, so that a period run and the comparisons see the same main DCO
    and the replica's devices draw after it.
    """
    events = parked_events(with_replica)
    netlist = deck.Deck(title, vdd)
    netlist.include(header, netlist_path, DCO_SPICE, REPLICA_SPICE)
    netlist.section("supply")
    netlist.add("Vdd VDD 0 {vdd}")
    netlist.section("main path")
    main_path(netlist)
    for node in [f"main_{pin}" for pin in deck.CODE_PINS] + ["main_en", "main_load", "main_rst"]:
        netlist.driver(node, events[node], EDGE)
    for node, items in ratio_events().items():
        netlist.driver(node, items, EDGE)
    if with_replica:
        netlist.section("replica and arbiter")
        replica_path(netlist)
        for node in ([f"replica_{pin}" for pin in deck.CODE_PINS]
                     + ["replica_en", "replica_load", "replica_rst", "clear"]):
            netlist.driver(node, events[node], EDGE)
    # Device bypass skips the stopped ring and the idle code flops.
    netlist.add("", ".option method=trap klu bypass=1")
    return netlist


def code_events(prefix, when, code):
    return {f"{prefix}_{pin}": (when, bit) for pin, bit in deck.code_bits(*code).items()}


# ======================================================================= period runs
def settled_period(rises, begin, end, settle=SETTLE_EDGES, count=MEAN_PERIODS, spread=SETTLE_SPREAD):
    """Mean period after the settling edges of one code window, and its standard error.

    rises are the rising-edge times of the whole run. The periods averaged
    must lie within spread of their mean of each other, so a code that has
    not settled fails. The solver's error grows with its step, a fiftieth
    of the period, so the bound does too. The count is even because the
    solver's grid makes consecutive periods alternate by a few ps.
    """
    taken = rises[(rises >= begin) & (rises < end)]
    if len(taken) < settle + count + 1:
        raise CalibrationError(f"{len(taken)} rising edges in the window at {begin:.4g} s, "
                               f"{settle + count + 1} needed")
    periods = np.diff(taken[settle:settle + count + 1])
    if periods.max() - periods.min() > spread * periods.mean():
        listed = ", ".join(f"{period * 1e12:.2f}" for period in periods)
        raise CalibrationError(f"periods of {listed} ps in the window at {begin:.4g} s: "
                               "the code has not settled")
    return float(periods.mean()), float(periods.std(ddof=1) / math.sqrt(count))


@dataclass
class Periods:
    periods: dict
    errors:  dict
    races:   dict
    minutes: float


def split_codes(codes, periods, workers):
    """Codes shared among workers decks of nearly equal simulated time.

    periods gives each code's simulated time. The longest codes go first,
    each to the deck with the least time so far, and every deck keeps the
    codes in their given order. Returns a list of lists of indices into codes.
    """
    if workers < 1:
        raise CalibrationError("a period run needs at least one worker")
    if len(periods) != len(codes):
        raise CalibrationError("a period run needs one simulated time a code")
    shares = [[] for _ in range(min(workers, len(codes)))]
    totals = [0.0] * len(shares)
    for index in sorted(range(len(codes)), key=lambda item: (-periods[item], item)):
        deck_index = min(range(len(shares)), key=lambda item: (totals[item], item))
        shares[deck_index].append(index)
        totals[deck_index] += periods[index]
    return [sorted(share) for share in shares if share]


def period_run(header, netlist_path, vdd, workdir, codes, name, period_of, window=WINDOW,
               count=MEAN_PERIODS, raced=None, longest=LONGEST_STEP, workers=PERIOD_WORKERS):
    """Period of each code at the main DCO output, and the time to its judged fb edge.

    Every code runs in its own transient from the operating point, so the
    ring starts fully at rest with the code already taken, as in a
    comparison. Its counter is released before the enable, and the run
    lasts window periods of period_of(K, F), with time_step() of that
    period. count periods are averaged. Where raced names
    the codes that need a race time, the others need no fb edge, and only
    the raced codes run for the full WINDOW. The codes are shared among up
    to workers decks that run at once; minutes is the wall time of the run.
    """
    if not codes:
        raise CalibrationError("a period run needs at least one code")
    codes = list(dict.fromkeys(codes))
    stops, steps = [], []
    for code in codes:
        period = period_of(*code)
        raced_code = raced is None or code in raced
        stops.append(START + (max(window, WINDOW) if raced_code else window) * period)
        steps.append(time_step(period, longest=longest))

    # Every deck holds the same circuit, so each draws the same mismatch,
    # and every code runs its own transient from the operating point, so
    # a code's period does not depend on the deck that runs it.
    decks = []
    shares = split_codes(codes, [stop / step for stop, step in zip(stops, steps)], workers)
    for part, share in enumerate(shares):
        netlist = circuit(header, netlist_path, vdd, f"vertile dco_cal: {name}", False)
        commands = ["save v(main_out) v(main_fb)"]
        for index in share:
            commands += [netlist.alter(node, [item], EDGE)
                         for node, item in code_events("main", 0.0, codes[index]).items()]
            commands += [netlist.alter("main_en", [(0.0, 0), (START, 1)], EDGE),
                         netlist.alter("main_rst", [(0.0, 1), (RELEASE, 0)], EDGE),
                         f"tran {steps[index]:.4g} {stops[index]:.6g} 0 {steps[index]:.4g}",
                         f"wrdata {name}{index}.txt v(main_out) v(main_fb)", "destroy all"]
        netlist.control(*commands)
        decks.append((netlist, name if len(shares) == 1 else f"{name}_part{part}"))
    begin = clock.time()
    with futures.ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda item: run_deck(item[0], item[1], workdir), decks))
    minutes = (clock.time() - begin) / 60

    result = Periods({}, {}, {}, minutes)
    for index, (code, stop) in enumerate(zip(codes, stops)):
        data = wave.load(Path(workdir) / f"{name}{index}.txt")
        rises = wave.crossings(data["time"], data["v(main_out)"], vdd / 2, "rise")
        fb_rises = wave.crossings(data["time"], data["v(main_fb)"], vdd / 2, "rise")
        result.periods[code], result.errors[code] = settled_period(rises, START, stop, count=count)
        if raced is None or code in raced:
            result.races[code] = race_time(fb_rises, START, stop)
    return result


def time_step(period, steps=STEPS, longest=LONGEST_STEP):
    """Time step of a transient: a fiftieth of its shortest period, and at most 10 ps.

    The ring's edges take the same time in every band, so a step that
    follows a slow band's period resolves them worse. At a 25 ps cap the
    periods of one code alternated by up to 11 ps, their standard error
    reached 5.5 ps, and X came out 5 to 8 codes lower than at 10 ps, where
    the standard error is at most 0.3 ps (scratch runs calA_tt and calC_tt).
    """
    return min(period / steps, longest)


def race_time(fb_rises, begin, end, edge=COMPARE_EDGE):
    """Time from the enable to the judged fb edge inside one code window."""
    taken = fb_rises[(fb_rises > begin) & (fb_rises < end)]
    if len(taken) < edge:
        raise CalibrationError(f"no fb edge {edge} in the window at {begin:.4g} s")
    return float(taken[edge - 1] - begin)


def race_start(held_time, races):
    """Fine code of the moving band whose judged fb edge meets the held code's.

    races maps measured fine codes of the moving band to their race times,
    which must fall as F rises, taken as straight between neighbours.
    Returns the code, clipped to the fine range, and the race time gained
    by one code between the two measured codes around it.
    """
    codes = sorted(races)
    if len(codes) < 2:
        raise CalibrationError("the moving band needs two raced fine codes")
    if any(races[low] <= races[high] for low, high in zip(codes, codes[1:])):
        raise CalibrationError("the moving band's fb edge does not come earlier as F rises")
    index = 0
    while index < len(codes) - 2 and races[codes[index + 1]] > held_time:
        index += 1
    low, high = codes[index], codes[index + 1]
    gain = (races[low] - races[high]) / (high - low)
    code = low + (races[low] - held_time) / gain
    return int(min(max(round(code), 0), FINE_MAX)), gain


# ======================================================================= comparisons
class Session:
    """ngspice reading commands from a pipe, one reply at a time."""

    def __init__(self, path, workdir, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", Path(path).name], cwd=workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def command(self, text):
        self.count += 1
        mark = f"@@reply{self.count}@@"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CalibrationError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if mark in line:
                # ngspice echoes the command line itself before it runs it
                if line.lstrip().startswith("ngspice"):
                    continue
                break
            reply.append(line.rstrip())
        failed = deck.failure("\n".join(reply))
        if failed is not None:
            raise CalibrationError(f"comparisons: ngspice printed '{failed}'")
        return reply

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            name, _, number = line.partition("=")
            if number and expression.replace(" ", "") in name.replace(" ", ""):
                try:
                    return float(number.split()[0])
                except ValueError:
                    break
        raise CalibrationError(f"no value printed for {expression}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


@dataclass
class Comparison:
    boundary:     str
    moving:       str
    main_code:    tuple
    replica_code: tuple
    start:        float
    stop:         float
    comp_leads:   int
    moving_leads: bool
    lead:         float
    waveform:     str


@dataclass
class Result:
    band:        int
    x_code:      object
    passes:      dict = field(default_factory=dict)
    expected:    dict = field(default_factory=dict)
    comparisons: list = field(default_factory=list)
    periods:     dict = field(default_factory=dict)
    errors:      dict = field(default_factory=dict)
    races:       dict = field(default_factory=dict)
    late_reads:  int = 0
    minutes:     float = 0.0
    cpu_minutes: float = 0.0
    near:        dict = field(default_factory=dict)

    def boundary_x(self, lower):
        return boundary_x(lower, self.band, self.x_code, self.near)


class Turn:
    """Lead of the main fb edge over the replica's at which comp_leads turns to 1.

    Every decision of a run narrows it: the largest lead decided 0 and the
    smallest decided 1. Until both exist, and where they cross, it is the
    middle of what is known, or zero.
    """

    def __init__(self):
        self.zero, self.one = None, None

    def add(self, lead, comp_leads):
        if comp_leads:
            self.one = lead if self.one is None else min(self.one, lead)
        else:
            self.zero = lead if self.zero is None else max(self.zero, lead)

    def point(self):
        if self.zero is None or self.one is None:
            return 0.0
        return (self.zero + self.one) / 2


class Bench:
    """Main path, replica and arbiter, one transient a comparison, driven over a pipe.

    Each comparison starts from the operating point with its codes in
    place. On the chip the sequencer sets each trial code at least a REF
    cycle before the start, while the code flops are open because en is
    low, so the first traversal already runs at the new code. A code set
    only 0.2 ns before the start is not yet in force, and the ring then
    starts partly at the previous code.
    """

    def __init__(self, header, netlist_path, vdd, workdir, law, longest=LONGEST_STEP):
        self.vdd = vdd
        self.law = law
        self.longest = longest
        self.workdir = Path(workdir)
        self.levels = {}
        self.netlist = circuit(header, netlist_path, vdd, "vertile dco_cal: comparisons", True)
        path = self.workdir / "comparisons.sp"
        path.write_text(self.netlist.text())
        self.session = Session(path, workdir, self.workdir / "comparisons.log")
        self.session.command("set num_threads=1")
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command("save v(main_fb) v(replica_fb) v(comp_leads) v(main_out)")
        for node in ("main_en", "replica_en"):
            self.session.command(self.netlist.alter(node, [(0.0, 0), (START, 1)], EDGE))
        for node in ("main_rst", "replica_rst", "clear"):
            self.session.command(self.netlist.alter(node, [(0.0, 1), (RELEASE, 0)], EDGE))
        self.comparisons = []
        self.late_reads = 0
        self.turn = Turn()

    def judged(self, node):
        name = f"judged_{node}"
        self.session.command(f"meas tran {name} when v({node})={self.vdd / 2:.4g} "
                             f"rise={COMPARE_EDGE} from={START:.9g}")
        return self.session.value(name)

    def compare(self, main_code, replica_code, boundary, moving):
        """One comparison from rest; (moving path leads, its lead in seconds)."""
        codes = {node: bit for node, (_, bit) in code_events("main", 0.0, main_code).items()}
        codes.update({node: bit for node, (_, bit) in code_events("replica", 0.0, replica_code).items()})
        for node, bit in codes.items():
            if self.levels.get(node) != bit:
                self.session.command(self.netlist.alter(node, [(0.0, bit)], EDGE))
                self.levels[node] = bit

        # Stop half a period after the later judged edge expected from the
        # race times, far ahead of the next fb edge four periods on.
        slowest = max(self.law.period(*main_code), self.law.period(*replica_code))
        fastest = min(self.law.period(*main_code), self.law.period(*replica_code))
        expected = max(self.law.race(*main_code), self.law.race(*replica_code))
        stop = START + expected + STOP_MARGIN * slowest + 0.1e-9
        step = time_step(fastest, longest=self.longest)
        self.session.command(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
        level = self.session.value("v(comp_leads)[length(time)-1]")

        # An arbiter still deciding at the stop was given a lead under a ps.
        # The comparison runs again with a later stop, as the sequencer reads
        # it a REF cycle on, still ahead of the next fb edge.
        if self.vdd / 3 <= level <= 2 * self.vdd / 3:
            self.late_reads += 1
            self.session.command("destroy all")
            stop += LATE_READ * slowest
            self.session.command(f"tran {step:.4g} {stop:.6g} 0 {step:.4g}")
            level = self.session.value("v(comp_leads)[length(time)-1]")
        main_edge, replica_edge = self.judged("main_fb"), self.judged("replica_fb")
        name = f"comparison{len(self.comparisons)}.txt"
        self.session.command(f"wrdata {name} v(main_fb) v(replica_fb) v(comp_leads) v(main_out)")
        self.session.command("destroy all")

        if level > 2 * self.vdd / 3:
            comp_leads = 1
        elif level < self.vdd / 3:
            comp_leads = 0
        else:
            raise CalibrationError(f"comp_leads at {level:.3g} V, not a logic level")
        moving_leads = bool(comp_leads) if moving == "replica" else not comp_leads
        lead = main_edge - replica_edge if moving == "replica" else replica_edge - main_edge
        self.comparisons.append(Comparison(boundary, moving, main_code, replica_code,
                                           START, stop, comp_leads, moving_leads, lead, name))

        # The search steers by the lead past the arbiter's turn point, which
        # lies on the replica's side for one pass and the main's for the other.
        turn = self.turn.point()
        self.turn.add(main_edge - replica_edge, comp_leads)
        return moving_leads, lead - turn if moving == "replica" else lead + turn

    def finish(self):
        self.session.close()


# ======================================================================= calibration
def boundary_codes(band):
    """(name, lower band) of each calibrated boundary of the operating band."""
    boundaries = []
    if band < COARSE_MAX:
        boundaries.append(("above", band))
    if band > 0:
        boundaries.append(("below", band - 1))
    return boundaries


def band_periods(header, netlist_path, vdd, workdir, target, scale, longest=LONGEST_STEP):
    """Fine ends of the operating band and its upper neighbour, and F = 511 below.

    The bands come from the estimate and the run is widened by one band a
    side until the operating band has a measured neighbour on each side
    that exists. The lowest band is needed at F = 511 alone.
    """
    guess = min([k for k in range(COARSE_MAX + 1) if estimate_period(k, FINE_MAX, scale) <= target],
                default=COARSE_MAX)
    low, high = max(0, guess - 1), min(COARSE_MAX, guess + 1)
    measured = Periods({}, {}, {}, 0.0)
    for run in range(COARSE_MAX):
        codes = [(low, FINE_MAX)] + [(k, f) for k in range(low + 1, high + 1) for f in (0, FINE_MAX)]
        codes = [code for code in codes if code not in measured.periods]
        found = period_run(header, netlist_path, vdd, workdir, codes, f"bands{run}",
                           lambda k, f: estimate_period(k, f, scale), longest=longest)
        for part in ("periods", "errors", "races"):
            getattr(measured, part).update(getattr(found, part))
        measured.minutes += found.minutes
        top = {k: p for (k, f), p in measured.periods.items() if f == FINE_MAX}
        reached = [k for k, p in top.items() if p <= target]
        if reached:
            band = min(reached)
            if (band == 0 or band - 1 >= low) and (band == COARSE_MAX or band + 1 <= high):
                return measured, operating_band(top, target)
        if low == 0 and high == COARSE_MAX:
            raise CalibrationError(f"no band reaches {target * 1e12:.0f} ps")
        low, high = max(0, low - 1), min(COARSE_MAX, high + 1)
        scale = fitted_scale(measured.periods)
    raise CalibrationError("the band search did not end")


def run(header, netlist, vdd, workdir, guard=GUARD, near_guard=NEAR_GUARD, target=TARGET_PERIOD, bands=None,
        longest=LONGEST_STEP):
    """Calibrate the boundaries above and below the band holding the target period.

    bands, where given, is what band_periods() returned for the same target
    and longest time step. longest is the largest time step of every
    transient.
    """
    header, netlist, workdir = Path(header), Path(netlist), Path(workdir)
    begin = clock.time()
    cpu_begin = deck.child_cpu()

    # Operating band, its neighbours and their race times
    if bands is None:
        bands = band_periods(header, netlist, vdd, workdir, target, start_scale(vdd), longest)
    measured, band = bands
    result = Result(band=band, x_code=None, periods=measured.periods, errors=measured.errors,
                    races=measured.races)
    boundaries = boundary_codes(band)

    # X_start where the judged fb edges meet. The race times hold the delay
    # from the enable to the first ring edge, which is not straight in F,
    # so the upper band is also raced where its period meets (K, 511).
    middles = {}
    for name, lower in boundaries:
        ends = {fine: measured.periods[(lower + 1, fine)] for fine in (0, FINE_MAX)}
        middle = crossing_code(ends, measured.periods[(lower, FINE_MAX)])
        middles[name] = min(max(int(round(middle)), 1), FINE_MAX - 1)
    law = BandLaw(measured.periods, fitted_scale(measured.periods))
    found = period_run(header, netlist, vdd, workdir, [(lower + 1, middles[name]) for name, lower in boundaries],
                       "middle", law.period, longest=longest)
    for part in ("periods", "errors", "races"):
        getattr(measured, part).update(getattr(found, part))
    gains = {}
    for name, lower in boundaries:
        raced = {fine: measured.races[(lower + 1, fine)] for fine in (0, middles[name], FINE_MAX)}
        result.expected[name], gains[name] = race_start(measured.races[(lower, FINE_MAX)], raced)

    law = BandLaw(measured.periods, fitted_scale(measured.periods), measured.races)
    bench = Bench(header, netlist, vdd, workdir, law, longest)

    # Searches. A mismatch between the rings moves the two passes apart by
    # equal codes, so the second pass starts as far below X_start as the
    # first ended above it. At the next boundary each pass starts as far
    # from its X_start as the same pass ended at the boundary before.
    shifts = None
    try:
        for name, lower in boundaries:
            expected = result.expected[name]

            def replica_moves(code, lower=lower, name=name):
                return bench.compare((lower, FINE_MAX), (lower + 1, code), name, "replica")

            def main_moves(code, lower=lower, name=name):
                return bench.compare((lower + 1, code), (lower, FINE_MAX), name, "main")

            if shifts is None:
                first = search(replica_moves, expected, gains[name])
                second = search(main_moves, expected if first is None else 2 * expected - first, gains[name])
            else:
                first = search(replica_moves, expected + shifts[0], gains[name])
                second = search(main_moves, expected + shifts[1], gains[name])
            result.passes[name] = (first, second)
            if first is not None and second is not None:
                shifts = (first - expected, second - expected)
    except BaseException:
        bench.session.close()
        raise
    bench.finish()
    result.comparisons = bench.comparisons
    result.late_reads = bench.late_reads

    above = ("above" in result.passes, boundary_code(*result.passes.get("above", (None, None))))
    below = ("below" in result.passes, boundary_code(*result.passes.get("below", (None, None))))
    result.x_code = final_code(above, below, guard, band)
    if result.x_code is not None:
        result.near = {name: near_code(*result.passes[name], near_guard) for name in result.passes}
    result.minutes = (clock.time() - begin) / 60
    result.cpu_minutes = deck.child_cpu() - cpu_begin
    return result


class BandLaw:
    """Period and race time of a code, straight between measured fine codes of its band.

    A band with fewer than two measured codes takes the estimate, and its
    race time is RATIO * COMPARE_EDGE + 1 periods.
    """

    def __init__(self, periods, scale, races=None):
        self.periods = periods
        self.scale = scale
        self.races = races or {}

    @staticmethod
    def straight(values, coarse, fine):
        points = {f: value for (k, f), value in values.items() if k == coarse}
        if len(points) < 2:
            return points.get(fine)
        codes = sorted(points)
        return float(np.interp(fine, codes, [points[code] for code in codes]))

    def period(self, coarse, fine):
        value = self.straight(self.periods, coarse, fine)
        return estimate_period(coarse, fine, self.scale) if value is None else value

    def race(self, coarse, fine):
        value = self.straight(self.races, coarse, fine)
        return (RATIO * COMPARE_EDGE + 1) * self.period(coarse, fine) if value is None else value


# ======================================================================= decision check
def judged_edges(time, value, level, start, stop, edge=COMPARE_EDGE):
    """Time of the judged rising edge after a start; the next one must come after the stop."""
    rises = wave.crossings(time, value, level, "rise")
    rises = rises[rises > start]
    if len(rises) < edge or rises[edge - 1] > stop:
        raise CalibrationError(f"no fb edge {edge} between the start at {start:.4g} s "
                               f"and the stop at {stop:.4g} s")
    if len(rises) > edge and rises[edge] < stop:
        raise CalibrationError(f"fb edge {edge + 1} came before the stop at {stop:.4g} s")
    return float(rises[edge - 1])


def decision_errors(waveforms, comparisons, vdd, bound=ARBITER_BOUND):
    """Decisions that disagree with the measured fb edges by more than the bound.

    waveforms holds one waveform a comparison, in order. The lead is the
    main path's judged fb edge minus the replica's, so a positive lead
    means the replica came first and comp_leads must be 1. Returns the
    count and the lead of each comparison.
    """
    if len(waveforms) != len(comparisons):
        raise CalibrationError(f"{len(waveforms)} waveforms for {len(comparisons)} comparisons")
    level = vdd / 2
    errors, leads = 0, []
    for data, item in zip(waveforms, comparisons):
        main = judged_edges(data["time"], data["v(main_fb)"], level, item.start, item.stop)
        replica = judged_edges(data["time"], data["v(replica_fb)"], level, item.start, item.stop)
        lead = main - replica
        leads.append(lead)
        if abs(lead) > bound and (lead > 0) != bool(item.comp_leads):
            errors += 1
    return errors, leads
