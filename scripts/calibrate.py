#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# calibrate.py: compensation code X found on transistors
# ---------------------------------------------------------------------------
"""Compensation calibration of the DCO with its replica and cal_arbiter.

The loop bench and the dco_cal bench both call run() before they measure:

    import calibrate
    result = calibrate.run(header, netlist, vdd, workdir)
    result.x_code          # None where no X exists
"""
import math
import os
import resource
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
GUARD            = 4           # G, codes added to the larger boundary result
STRIDE           = 1           # first search step, doubled while the decision holds
SPINE_LOAD       = 150e-15
STEPS            = 50          # time steps in the shortest period of a transient
GROUP_SPREAD     = 1.6         # longest over shortest period in one transient
EDGE             = 40e-12      # driver input ramp
START            = 0.3e-9      # enable rise of a period run
RESTART          = 1.3         # periods the ring is stopped between two codes
SETTLE_EDGES     = 2           # rising edges dropped after a start
WINDOW           = 6.0         # estimated periods a code runs in a period run
FIRST_WINDOW     = 8.0         # the same before any period of the corner is known
SETTLE_LIMIT     = 10e-12      # three periods after a start must agree this well
ARBITER_BOUND    = 5e-12       # offset and dead zone allowed to the arbiter

# Gate-delay scale of each process against tt, for dwell times only.
PROCESS_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.8}


class CalibrationError(Exception):
    pass


# ======================================================================= search
def search(decide, start, stride=STRIDE):
    """Smallest fine code at which the moving path leads, or None.

    From start the code steps down while the moving path leads, else up
    until it leads. Each step doubles the last while the decision holds,
    and the bracket found is then halved down to one code. decide(code)
    runs one comparison and returns True when the moving path leads.
    """
    if stride < 1:
        raise CalibrationError("search stride must be at least 1")
    code = min(max(int(start), 0), FINE_MAX)
    step = stride
    if decide(code):
        while True:
            leading = code
            if code == 0:
                return 0
            code = max(0, code - step)
            step *= 2
            if not decide(code):
                low, high = code, leading
                break
    else:
        while True:
            lagging = code
            if code == FINE_MAX:
                return None
            code = min(FINE_MAX, code + step)
            step *= 2
            if decide(code):
                low, high = lagging, code
                break
    while high - low > 1:
        middle = (low + high) // 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return high


def boundary_code(first, second):
    """Mean of the two passes, rounded up, or None where a pass found nothing."""
    if first is None or second is None:
        return None
    return int(math.ceil((first + second) / 2))


def final_code(above, below, guard=GUARD):
    """Larger boundary result plus the guard; None where a calibrated boundary failed.

    above and below are (present, code) pairs; a boundary that does not exist
    (below band 0, above band 30) is passed as (False, None).
    """
    codes = []
    for present, code in (above, below):
        if present:
            if code is None:
                return None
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
    netlist.add("", ".option method=trap klu")
    return netlist


def code_events(prefix, when, code):
    return {f"{prefix}_{pin}": (when, bit) for pin, bit in deck.code_bits(*code).items()}


# ======================================================================= period runs
def group_codes(codes, period_of, spread=GROUP_SPREAD):
    """Codes in runs of similar period, slowest first, in their given order within a run."""
    ordered = sorted(codes, key=lambda code: -period_of(*code))
    groups, current = [], []
    for code in ordered:
        if current and period_of(*current[0]) > spread * period_of(*code):
            groups.append(current)
            current = []
        current.append(code)
    if current:
        groups.append(current)
    return groups


def settled_period(rises, begin, end, settle=SETTLE_EDGES, limit=SETTLE_LIMIT):
    """Median of the three periods after the settling edges of one code window.

    rises are the rising-edge times of the whole run. The three periods
    must lie within limit of each other, so a code that has not settled
    fails; the median keeps a single period off by the solver's step
    error out of the result.
    """
    taken = rises[(rises >= begin) & (rises < end)]
    if len(taken) < settle + 4:
        raise CalibrationError(f"{len(taken)} rising edges in the window at {begin:.4g} s, "
                               f"{settle + 4} needed")
    periods = np.diff(taken[settle:settle + 4])
    if periods.max() - periods.min() > limit:
        listed = ", ".join(f"{period * 1e12:.2f}" for period in periods)
        raise CalibrationError(f"periods of {listed} ps in the window at {begin:.4g} s: "
                               "the code has not settled")
    return float(np.median(periods))


def period_run(header, netlist_path, vdd, workdir, codes, name, period_of, window=WINDOW):
    """Period of each code at the main DCO output.

    Codes of similar period share one transient, whose time step is a
    fiftieth of its shortest period. The ring is stopped between codes and
    started again at the next one; its dwell comes from period_of(K, F).
    Returns {code: period} and the minutes taken.
    """
    if not codes:
        raise CalibrationError("a period run needs at least one code")
    groups = group_codes(list(dict.fromkeys(codes)), period_of)
    netlist = circuit(header, netlist_path, vdd, f"vertile dco_cal: {name}", False)
    code_nodes = [f"main_{pin}" for pin in deck.CODE_PINS]

    commands, plans = [], []
    for index, group in enumerate(groups):
        windows, enable = [], [(0.0, 0)]
        code_items = {node: [] for node in code_nodes}
        now, changed = START, 0.0
        for code in group:
            for node, item in code_events("main", changed, code).items():
                code_items[node].append(item)
            period = period_of(*code)
            enable += [(now, 1), (now + window * period, 0)]
            windows.append((code, now, now + window * period))
            changed = now + (window + RESTART / 2) * period
            now += (window + RESTART) * period
        step = min(period_of(*code) for code in group) / STEPS
        commands += [netlist.alter(node, items, EDGE) for node, items in code_items.items()]
        commands += [netlist.alter("main_en", enable, EDGE),
                     f"tran {step:.4g} {now:.6g} 0 {step:.4g}",
                     f"wrdata {name}{index}.txt v(main_out)", "destroy all"]
        plans.append(windows)
    netlist.control(*commands)
    minutes = run_deck(netlist, name, workdir)

    periods = {}
    for index, windows in enumerate(plans):
        data = wave.load(Path(workdir) / f"{name}{index}.txt")
        rises = wave.crossings(data["time"], data["v(main_out)"], vdd / 2, "rise")
        for code, begin, end in windows:
            periods[code] = settled_period(rises, begin, end)
    return periods, minutes


def race_run(header, netlist_path, vdd, workdir, codes, name, period_of):
    """Time from the enable to the first retimed fb edge of each code, main path alone.

    Each code starts from rest in its own transient with the counter
    released before the enable, as in a comparison. Returns {code: time}
    and the minutes taken.
    """
    netlist = circuit(header, netlist_path, vdd, f"vertile dco_cal: {name}", False)
    release = START - Bench.START_LEAD
    commands = []
    for index, code in enumerate(codes):
        period = period_of(*code)
        stop = START + (RATIO * COMPARE_EDGE + 1.5) * period
        commands += [netlist.alter(node, [item], EDGE) for node, item in code_events("main", 0.0, code).items()]
        commands += [netlist.alter("main_rst", [(0.0, 1), (release, 0)], EDGE),
                     netlist.alter("main_en", [(0.0, 0), (START, 1)], EDGE),
                     f"tran {period / STEPS:.4g} {stop:.6g} 0 {period / STEPS:.4g}",
                     f"wrdata {name}{index}.txt v(main_fb)", "destroy all"]
    netlist.control(*commands)
    minutes = run_deck(netlist, name, workdir)

    times = {}
    for index, code in enumerate(codes):
        data = wave.load(Path(workdir) / f"{name}{index}.txt")
        rises = wave.crossings(data["time"], data["v(main_fb)"], vdd / 2, "rise")
        rises = rises[rises > START]
        if len(rises) < COMPARE_EDGE:
            raise CalibrationError(f"no fb edge {COMPARE_EDGE} after the start of {code}")
        times[code] = float(rises[COMPARE_EDGE - 1] - START)
    return times, minutes


def race_start(guess, held_time, guess_time, slope):
    """Fine code where the moving path's first fb edge meets the held path's.

    guess is a code of the moving band, with its race time guess_time
    against held_time of the held code. slope is the period step of one
    fine code in the moving band; the first fb edge moves by about
    RATIO + 1/2 periods of it.
    """
    if not slope > 0:
        raise CalibrationError("the moving band has no fine slope")
    code = guess + (guess_time - held_time) / ((RATIO * COMPARE_EDGE + 0.5) * slope)
    return int(min(max(round(code), 0), FINE_MAX))


# ======================================================================= comparisons
class Session:
    """ngspice reading commands from a pipe, one reply at a time."""

    def __init__(self, path, workdir, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", Path(path).name], cwd=workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.started = False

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
        # A stop point ends the transient with a doAnalyses line, which is
        # the normal end of every step here. With mismatch the first stop
        # reports too many iterations instead of a pause, and the transient
        # resumes from it unharmed, so that line is dropped only where the
        # stop condition was met in the same reply.
        stopped = any("condition met: stop" in line.lower() for line in reply)
        kept = [line for line in reply
                if not (stopped and line.lower().lstrip().startswith("doanalyses:"))]
        failed = deck.failure("\n".join(kept))
        if failed is not None:
            raise CalibrationError(f"comparisons: ngspice printed '{failed}'")
        return reply

    def run_to(self, when, tran):
        self.command("delete all")
        self.command(f"stop when time > {when:.9g}")
        if self.started:
            self.command("resume")
        else:
            self.command(tran)
            self.started = True
        now = self.value("time[length(time)-1]")
        if now < when:
            raise CalibrationError(f"transient stopped at {now:.4g} s before {when:.4g} s")
        return now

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


@dataclass
class Result:
    band:        int
    x_code:      object
    passes:      dict = field(default_factory=dict)
    expected:    dict = field(default_factory=dict)
    comparisons: list = field(default_factory=list)
    periods:     dict = field(default_factory=dict)
    minutes:     float = 0.0
    cpu_minutes: float = 0.0


class Bench:
    """Main path, replica and arbiter in one transient driven over a pipe."""

    RESET_HOLD = 0.3e-9     # counters and arbiter held in reset before a start
    START_LEAD = 0.2e-9     # reset release to enable rise

    def __init__(self, header, netlist_path, vdd, workdir, period_of, fastest):
        self.vdd = vdd
        self.period_of = period_of
        self.events = parked_events(True)
        netlist = circuit(header, netlist_path, vdd, "vertile dco_cal: comparisons", True)
        self.netlist = netlist
        step = fastest / STEPS
        self.tran = f"tran {step:.4g} 10u 0 {step:.4g}"
        path = Path(workdir) / "comparisons.sp"
        path.write_text(netlist.text())
        self.session = Session(path, workdir, Path(workdir) / "comparisons.log")
        self.session.command("set num_threads=1")
        self.session.command("save v(main_fb) v(replica_fb) v(comp_leads) v(main_out) v(replica_en)")
        self.now = 0.2e-9
        self.comparisons = []

    def apply(self, changes, when):
        for node, bit in changes.items():
            if self.events[node][-1][1] != bit:
                self.events[node].append((when, bit))
                self.session.command(self.netlist.alter(node, self.events[node], EDGE))

    def compare(self, main_code, replica_code, boundary, moving):
        """One comparison from rest; True when the moving path leads."""
        codes = {node: bit for node, (_, bit) in code_events("main", 0.0, main_code).items()}
        codes.update({node: bit for node, (_, bit) in code_events("replica", 0.0, replica_code).items()})
        begin = self.now
        self.apply(codes, begin)
        self.apply({"main_rst": 0, "replica_rst": 0, "clear": 0}, begin + self.RESET_HOLD)
        start = begin + self.RESET_HOLD + self.START_LEAD
        self.apply({"main_en": 1, "replica_en": 1}, start)

        # The judged fb edge comes about RATIO + 1/4 periods after the start.
        # Stop 0.6 periods after it, well before the next fb edge.
        slowest = max(self.period_of(*main_code), self.period_of(*replica_code))
        stop = start + (RATIO * COMPARE_EDGE + 0.85) * slowest + 0.2e-9
        self.session.run_to(stop, self.tran)
        level = self.session.value("v(comp_leads)[length(time)-1]")
        self.apply({"main_en": 0, "replica_en": 0}, stop)
        self.apply({"main_rst": 1, "replica_rst": 1, "clear": 1}, stop + 0.1e-9)

        # The rings run on for up to one period after the enable falls, so
        # the counters stay in reset until they are at rest.
        self.now = stop + 1.1 * slowest

        if level > 2 * self.vdd / 3:
            comp_leads = 1
        elif level < self.vdd / 3:
            comp_leads = 0
        else:
            raise CalibrationError(f"comp_leads at {level:.3g} V, not a logic level")
        moving_leads = bool(comp_leads) if moving == "replica" else not comp_leads
        self.comparisons.append(Comparison(boundary, moving, main_code, replica_code,
                                           start, stop, comp_leads, moving_leads))
        return moving_leads

    def finish(self):
        self.session.run_to(self.now, self.tran)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        self.session.command("wrdata comparisons.txt v(main_fb) v(replica_fb) v(comp_leads) v(main_out)")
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


def band_periods(header, netlist_path, vdd, workdir, target, scale):
    """Both fine ends of the operating band and of the bands either side of it.

    The bands come from the estimate and the run is widened by one band a
    side until the operating band has a measured neighbour on each side
    that exists.
    """
    guess = min([k for k in range(COARSE_MAX + 1) if estimate_period(k, FINE_MAX, scale) <= target],
                default=COARSE_MAX)
    low, high = max(0, guess - 1), min(COARSE_MAX, guess + 1)
    periods, minutes, window = {}, 0.0, FIRST_WINDOW
    for run in range(COARSE_MAX):
        codes = [(k, f) for k in range(low, high + 1) for f in (0, FINE_MAX) if (k, f) not in periods]
        measured, spent = period_run(header, netlist_path, vdd, workdir, codes, f"bands{run}",
                                     lambda k, f: estimate_period(k, f, scale), window)
        periods.update(measured)
        minutes += spent
        top = {k: p for (k, f), p in periods.items() if f == FINE_MAX}
        reached = [k for k, p in top.items() if p <= target]
        if reached:
            band = min(reached)
            if (band == 0 or band - 1 >= low) and (band == COARSE_MAX or band + 1 <= high):
                return periods, operating_band(top, target), minutes
        if low == 0 and high == COARSE_MAX:
            raise CalibrationError(f"no band reaches {target * 1e12:.0f} ps")
        low, high = max(0, low - 1), min(COARSE_MAX, high + 1)
        scale, window = fitted_scale(periods), WINDOW
    raise CalibrationError("the band search did not end")


def run(header, netlist, vdd, workdir, guard=GUARD, target=TARGET_PERIOD, stride=STRIDE,
        reference=None):
    """Calibrate the boundaries above and below the band holding the target period.

    With a reference fine code, both passes are also run inside the operating
    band against (band, reference), where the mean must return the reference;
    the result is kept under the name "inside".
    """
    header, netlist, workdir = Path(header), Path(netlist), Path(workdir)
    begin = clock.time()
    cpu_begin = child_cpu()

    # Operating band and both ends of its neighbours
    scale = corner_scale(os.environ.get("SIGNOFF_PROCESS", "tt"), vdd,
                         float(os.environ.get("SIGNOFF_TEMP", "25") or 25))
    periods, band, _ = band_periods(header, netlist, vdd, workdir, target, scale)
    result = Result(band=band, x_code=None, periods=periods)
    boundaries = boundary_codes(band)

    # Search start of each boundary from the first fb edge after a start,
    # because the delay from the enable to the first ring edge differs
    # between bands and does not cancel in the two passes
    scale = fitted_scale(periods)
    law = BandLaw(periods, scale)
    guesses, slopes = {}, {}
    for name, lower in boundaries:
        points = {f: p for (k, f), p in periods.items() if k == lower + 1}
        guesses[name] = int(round(crossing_code(points, periods[(lower, FINE_MAX)])))
        slopes[name] = (points[0] - points[FINE_MAX]) / FINE_MAX
    codes = [code for name, lower in boundaries for code in ((lower, FINE_MAX), (lower + 1, guesses[name]))]
    times, _ = race_run(header, netlist, vdd, workdir, list(dict.fromkeys(codes)), "race", law.period)
    for name, lower in boundaries:
        result.expected[name] = race_start(guesses[name], times[(lower, FINE_MAX)],
                                           times[(lower + 1, guesses[name])], slopes[name])

    fastest = min(law.period(lower, FINE_MAX) for _, lower in boundaries)
    bench = Bench(header, netlist, vdd, workdir, law.period, fastest)
    try:
        for name, lower in boundaries:
            start = result.expected[name]

            def replica_moves(code, lower=lower, name=name):
                return bench.compare((lower, FINE_MAX), (lower + 1, code), name, "replica")

            def main_moves(code, lower=lower, name=name):
                return bench.compare((lower + 1, code), (lower, FINE_MAX), name, "main")

            result.passes[name] = (search(replica_moves, start, stride),
                                   search(main_moves, start, stride))

        if reference is not None:
            held = (band, reference)
            result.passes["inside"] = (
                search(lambda code: bench.compare(held, (band, code), "inside", "replica"),
                       reference, stride),
                search(lambda code: bench.compare((band, code), held, "inside", "main"),
                       reference, stride))
    except BaseException:
        bench.session.close()
        raise
    bench.finish()
    result.comparisons = bench.comparisons

    above = ("above" in result.passes, boundary_code(*result.passes.get("above", (None, None))))
    below = ("below" in result.passes, boundary_code(*result.passes.get("below", (None, None))))
    result.x_code = final_code(above, below, guard)
    result.minutes = (clock.time() - begin) / 60
    result.cpu_minutes = child_cpu() - cpu_begin
    return result


def child_cpu():
    """CPU minutes of the finished ngspice runs started by this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


class BandLaw:
    """Period of a code, straight between measured fine codes of its band, else estimated."""

    def __init__(self, periods, scale):
        self.periods = periods
        self.scale = scale

    def period(self, coarse, fine):
        points = {f: p for (k, f), p in self.periods.items() if k == coarse}
        if len(points) >= 2:
            codes = sorted(points)
            return float(np.interp(fine, codes, [points[code] for code in codes]))
        return estimate_period(coarse, fine, self.scale)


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


def decision_errors(data, comparisons, vdd, bound=ARBITER_BOUND):
    """Decisions that disagree with the measured fb edges by more than the bound.

    The lead is the main path's judged fb edge minus the replica's, so a
    positive lead means the replica came first and comp_leads must be 1.
    Returns the count and the lead of each comparison.
    """
    time, level = data["time"], vdd / 2
    errors, leads = 0, []
    for item in comparisons:
        main = judged_edges(time, data["v(main_fb)"], level, item.start, item.stop)
        replica = judged_edges(time, data["v(replica_fb)"], level, item.start, item.stop)
        lead = main - replica
        leads.append(lead)
        if abs(lead) > bound and (lead > 0) != bool(item.comp_leads):
            errors += 1
    return errors, leads
