#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_bench.py: closed loop on transistors with the product logic
# ---------------------------------------------------------------------------
"""Bench loop: calibration, block fits and one transistor loop run.

Runs from the project root as a signoff command bench, in $SIGNOFF_DIR.
"""
import math
import os
import re
import sys
import time as clock
from concurrent import futures
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import deck  # noqa: E402
import logic_power  # noqa: E402
import loop_measure as measure  # noqa: E402
import waveform as wave  # noqa: E402
from deck import BenchError  # noqa: E402

ROOT = deck.ROOT
COSIM = ROOT / "build" / "cosim"
DCO_SPICE = ROOT / "spice" / "dco.spice"
REPLICA_SPICE = ROOT / "spice" / "replica.spice"
TDC_SPICE = ROOT / "spice" / "tdc.spice"
REGISTERS_RTL = ROOT / "rtl" / "registers.sv"
LOAD = "sky130_fd_sc_hd__inv_1"

# ======================================================================= settings
REF_PERIOD   = 20e-9
RATIO        = 16
TARGET       = REF_PERIOD / RATIO
RATIOS       = range(16, 7, -1)
HYSTERESIS   = calibrate.HYSTERESIS
START_ERROR  = 200e-12
START_STEPS  = 4
START_MISS   = 3
LOOP_CYCLES  = 30
JUDGED       = 5
FINE_SPAN    = 16
LAW_SPACING  = 8            # codes from a band end under which a fit code leaves the law
SPINE_LOAD   = 150e-15
TAKE_PERIODS = 2.5
ENABLE_AT    = 2e-9
COSIM_DELAY  = 300e-12
BRIDGE_DELAY = 10e-12
BRIDGE_EDGE  = 60e-12

# Phase drift a reference cycle allowed to a start. The first frequency-locked
# step acts on about the fourth fb edge, and the phase starts START_ERROR
# against the drift, so four cycles of this drift stay inside the smallest
# TDC range of the corners (about 340 ps at ff_cold).
DRIFT_NEAR   = 120e-12

# The first frequency-locked step acts on about the fourth fb edge. A fitted
# start whose drift carries the phase from START_ERROR against it past the
# TDC's half range of 16 steps by then saturates the TDC, and the run would
# only show a slip.
FIRST_STEP_EDGE = 4
TDC_HALF_RANGE  = 16

# Time steps a DCO period at 800 MHz. The loop only needs its period held
# well inside its correction range, and the fits run at the same step, so
# that they time the DCO as the loop deck runs it. The ring's edges take the
# same time at every ratio, so the step does not follow the ratio.
STEPS = int(os.environ.get("VERTILE_LOOP_STEPS", "50"))
if not 20 <= STEPS <= 400:
    raise SystemExit(f"loop_bench: VERTILE_LOOP_STEPS = {STEPS} lies outside 20 to 400")
TRAN_STEP = TARGET / STEPS

# ======================================================================= register port
# Register setup runs on a 250 MHz REF while the ring is parked; the grid
# of 50 MHz starts at the edge that raises the DCO enable.
SETUP_PERIOD  = 4e-9
SETUP_FIRST   = 2e-9
RESET_EDGES   = 2
# edges from the one that samples run to the one that raises the enable
ENABLE_EDGES  = 4

CONTROL  = 0x00
RATIO_REGISTER = 0x01
X_CODE   = 0x07
CODE     = 0x08
X_ABOVE  = 0x09
X_BELOW  = 0x0A
CAL_BAND = 0x0B
RUN      = 0x1
WARM     = 0x4


def reset_gains(path=REGISTERS_RTL):
    """ALPHA_N, BETA_N and FLL_N of the register block's reset table."""
    text = Path(path).read_text()
    gains = {}
    for name in ("ALPHA_N", "BETA_N", "FLL_N"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise BenchError(f"{path}: no {name}")
        gains[name] = int(match.group(1))
    return gains


def ratio_word(total, ratio=RATIO):
    """Table entry of one ratio, rounded as the register block resets it."""
    return (total + ratio // 2) // ratio


GAINS      = reset_gains()
ALPHA_WORD = ratio_word(GAINS["ALPHA_N"])


def warm_writes(calibration, start, ratio=RATIO):
    """Register writes that set the ratio, restore the calibration and start code, then run."""
    above, below = (calibration.near.get(name) for name in ("above", "below"))
    coarse, fine = start
    return [(RATIO_REGISTER, ratio),
            (X_CODE, calibration.x_code),
            (X_ABOVE, deck.FINE_MAX if above is None else above),
            (X_BELOW, deck.FINE_MAX if below is None else below),
            (CAL_BAND, calibration.band),
            (CODE, (coarse << 9) | fine),
            (CONTROL, RUN | WARM)]


def setup_edges(writes):
    """Setup REF edges; the last raises the DCO enable."""
    count = RESET_EDGES + len(writes) + ENABLE_EDGES
    return [SETUP_FIRST + index * SETUP_PERIOD for index in range(count)]


def port_stimulus(writes):
    """d_source text of rst and the register port.

    Each word is set up half a setup period before the edge that samples
    it, and rst falls a quarter period after the last reset edge.
    """
    for address, data in writes:
        if not (0 <= address < 64 and 0 <= data < 1 << 16):
            raise BenchError(f"register write {address:#x} = {data:#x} does not fit the port")
    edges = setup_edges(writes)
    half = SETUP_PERIOD / 2

    def row(when, rst, write, address, data):
        bits = [rst, write] + [(address >> bit) & 1 for bit in range(5, -1, -1)] \
            + [(data >> bit) & 1 for bit in range(15, -1, -1)]
        return f"{when:.6e} " + " ".join(f"{bit}s" for bit in bits)

    rows = ["* time  rst  write  address[5:0]  data[15:0]", row(0.0, 1, 0, 0, 0),
            row(edges[RESET_EDGES - 1] + half / 2, 0, 0, 0, 0)]
    for index, (address, data) in enumerate(writes):
        rows.append(row(edges[RESET_EDGES + index] - half, 0, 1, address, data))
    rows.append(row(edges[RESET_EDGES + len(writes) - 1] + half, 0, 0, 0, 0))
    return "\n".join(rows) + "\n"


# ======================================================================= pins
RATIO_PINS = [f"n{bit}" for bit in range(4, -1, -1)]
Q_PINS     = [f"q{bit}" for bit in range(31, -1, -1)]
PORT_NODES = (["rst", "reg_write"] + [f"reg_address{bit}" for bit in range(5, -1, -1)]
              + [f"reg_data{bit}" for bit in range(15, -1, -1)])
PATH_NODES = (["en", "div_rst", "tdc_hold", "replica_enable", "replica_div_rst", "arbiter_clear",
               "locked", "cal_fail"] + [f"mode{bit}" for bit in range(3, -1, -1)]
              + [f"delay{bit}" for bit in range(4, -1, -1)])


def ratio_bits(ratio):
    """Level of each ratio pin for N, most significant first."""
    return {pin: (ratio >> (len(RATIO_PINS) - 1 - index)) & 1 for index, pin in enumerate(RATIO_PINS)}


def instance(label, name, path, nets):
    """Instance line with every port of the subcircuit named in nets."""
    ports = deck.subckt_ports(path, name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{name} port {', '.join(missing)} has no net in the bench")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def dco_nets(load):
    nets = {pin: pin for pin in deck.CODE_PINS}
    nets.update(en="en", load=load, out="out", tap="tap", VDD="VDD", VSS="0")
    return nets


def replica_nets():
    nets = {pin: f"replica_{pin}" for pin in deck.CODE_PINS}
    nets.update({pin: pin for pin in RATIO_PINS})
    nets.update(en="replica_en", load="replica_load", rst="replica_rst", fb="replica_fb", VDD="VDD", VSS="0")
    return nets


def fine_weights():
    """Units of the fine code carried by each fine pin."""
    weights = {}
    for pin in deck.FINE_PINS:
        if pin.startswith("seg"):
            weights[pin] = 1 << deck.FINE_BINARY
        else:
            weights[pin] = 1 << int(pin[len("fine"):])
    return weights


# Node lists of the cosimulated logic, by port name, most significant bit first.
COSIM_NODES = {
    "tdc_q":        Q_PINS,
    "control":      ["ref", "rst", "fb", "replica_fb", "comp_leads", "reg_write"]
                    + [f"reg_address{bit}" for bit in range(5, -1, -1)]
                    + [f"reg_data{bit}" for bit in range(15, -1, -1)],
    "pass":         deck.PASS_PINS,
    "code":         RATIO_PINS + deck.FINE_PINS,
    "path":         PATH_NODES,
    "replica_pass": [f"replica_logic_{pin}" for pin in deck.PASS_PINS],
    "replica_code": [f"replica_logic_{pin}" for pin in deck.FINE_PINS],
    "read_data":    [f"read_data{bit}" for bit in range(15, -1, -1)],
}


# ======================================================================= cosim ports
def cosim_ports(header):
    """(name, msb, lsb) of each port in the order that vlnggen wrote it."""
    path = Path(header)
    if not path.is_file():
        raise BenchError(f"{path}: missing; build the logic library first")
    ports = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("/*"):
            continue
        match = re.fullmatch(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)", line)
        if not match:
            raise BenchError(f"{path}: unreadable line '{line}'")
        ports.append((match.group(1), int(match.group(2)), int(match.group(3))))
    if not ports:
        raise BenchError(f"{path}: no ports")
    return ports


def cosim_nodes(ports, nodes):
    """Node list of d_cosim, most significant bit of each port first."""
    result = []
    for name, msb, lsb in ports:
        if name not in nodes:
            raise BenchError(f"cosim port {name} has no nodes in the bench")
        if len(nodes[name]) != msb - lsb + 1:
            raise BenchError(f"cosim port {name} is {msb - lsb + 1} bits, bench has {len(nodes[name])}")
        result += nodes[name]
    return result


# ======================================================================= band law
class BandLaw:
    """Period of every measured code, straight between measured fine codes."""

    def __init__(self, periods):
        self.points = {}
        for (coarse, fine), period in periods.items():
            if not (math.isfinite(period) and period > 0):
                raise BenchError(f"period at ({coarse}, {fine}) is not usable")
            self.points.setdefault(coarse, {})[fine] = period
        for coarse, points in self.points.items():
            if 0 not in points or deck.FINE_MAX not in points:
                raise BenchError(f"band {coarse} lacks F = 0 or F = {deck.FINE_MAX}")
            codes = sorted(points)
            if any(points[a] <= points[b] for a, b in zip(codes, codes[1:])):
                raise BenchError(f"band {coarse} does not speed up with rising F")

    @property
    def bands(self):
        return sorted(self.points)

    def period(self, coarse, fine):
        if coarse not in self.points:
            raise BenchError(f"band {coarse} was not measured")
        codes = sorted(self.points[coarse])
        return float(np.interp(fine, codes, [self.points[coarse][code] for code in codes]))

    def fine_for(self, coarse, period):
        codes = sorted(self.points[coarse])
        values = [self.points[coarse][code] for code in codes]
        return float(np.interp(period, values[::-1], codes[::-1]))

    def lock(self, target):
        """Slowest band that reaches the target, and its fine code."""
        for coarse in self.bands:
            if self.period(coarse, 0) >= target >= self.period(coarse, deck.FINE_MAX):
                return coarse, self.fine_for(coarse, target)
        raise BenchError(f"no measured band holds {target * 1e12:.1f} ps")

    def local_step(self, coarse, fine, span=FINE_SPAN):
        """Period step per fine code around fine."""
        return (self.period(coarse, fine - span) - self.period(coarse, fine + span)) / (2 * span)


def missing_ends(periods):
    """Fine ends that a band with a single measured code lacks.

    The calibration times the band below the operating band at F = 511
    alone, and the band law needs both ends of every band it holds.
    """
    bands = {}
    for coarse, fine in periods:
        bands.setdefault(coarse, set()).add(fine)
    return [(coarse, end) for coarse in sorted(bands) for end in (0, deck.FINE_MAX)
            if end not in bands[coarse]]


def complete_bands(periods):
    """Periods of the bands measured at both fine ends."""
    missing = {coarse for coarse, _ in missing_ends(periods)}
    return {code: period for code, period in periods.items() if code[0] not in missing}


def law_points(periods, spacing=LAW_SPACING):
    """Periods of a fit with every code within spacing codes of its band's ends left out.

    A start a few codes under F = 511 differs from (K, 511) by less than
    the solver's grid moves a period, so the two could reverse the band's
    law. The law takes such a code from the line to its band's end.
    """
    kept = {}
    for (coarse, fine), period in periods.items():
        ends = [end for end in (0, deck.FINE_MAX) if (coarse, end) in periods and end != fine]
        if any(abs(fine - end) < spacing for end in ends):
            continue
        kept[(coarse, fine)] = period
    return kept


def position(coarse, fine, landing):
    """Code on one monotonic scale: (K + 1, X) sits one code above (K, 511).

    landing(K) is the X of the boundary from K to K + 1.
    """
    return sum(deck.FINE_MAX + 1 - landing(lower) for lower in range(coarse)) + fine


@dataclass
class Start:
    coarse: int
    fine: int
    sign: int
    distance: float
    lock: tuple = None


def choose_start(law, target, landing, hysteresis=HYSTERESIS, margin=None):
    """Start a few proportional steps past a boundary, on the side the loop crosses from.

    From the band below a boundary the start sits just under F = 511 and
    runs slow (sign +1, fb drifts late): the loop speeds up, carries to X
    and settles in the band above. From the band above it sits just over
    the borrow threshold X - H and runs fast (sign -1, fb drifts early):
    the loop slows down, borrows and settles in the band below. A start
    serves only a target that lies past the boundary's landing the way its
    correction goes, and every test is made on periods, not on code
    positions, because (K + 1, X) runs faster than (K, 511) by the
    boundary's change. lock is the code where the loop settles; distance
    is the start's period offset from the target in mean codes of its
    band. The start nearest the target in period is taken.
    """
    if margin is None:
        margin = start_margin(RATIO)
    bands = law.bands
    candidates = []
    for lower in bands:
        upper = lower + 1
        if upper not in bands:
            continue
        threshold = max(landing(lower) - hysteresis, 0)
        # from below: the target lies past (K, 511) and above the borrow threshold
        code = (lower, deck.FINE_MAX - margin)
        period = law.period(*code)
        if (law.period(lower, deck.FINE_MAX) > target
                and law.period(upper, threshold) >= target >= law.period(upper, deck.FINE_MAX)):
            candidates.append((period - target, Start(*code, +1, 0.0, (upper, law.fine_for(upper, target)))))
        # from above: the target lies past the borrow threshold and inside the band below
        code = (upper, threshold + margin)
        if threshold + margin > deck.FINE_MAX:
            continue
        period = law.period(*code)
        if (law.period(upper, threshold) < target
                and law.period(lower, 0) >= target >= law.period(lower, deck.FINE_MAX)):
            candidates.append((target - period, Start(*code, -1, 0.0, (lower, law.fine_for(lower, target)))))
    if not candidates:
        raise BenchError(f"no start beside a measured boundary crosses it toward {target * 1e12:.1f} ps")
    offset, start = min(candidates, key=lambda item: item[0])
    band_step = (law.period(start.coarse, 0) - law.period(start.coarse, deck.FINE_MAX)) / deck.FINE_MAX
    start.distance = offset / band_step
    return start


def refined_fine(fine, period, target, slope):
    """Fine code that gives target, from the period at fine and a slope in seconds per code."""
    if not (slope > 0 and math.isfinite(period) and period > 0):
        raise BenchError(f"no usable slope ({slope:.3g}) or period ({period:.3g}) for the lock estimate")
    return fine + (period - target) / slope


# ======================================================================= ratio
def start_margin(ratio):
    """Codes of a start inside its band: a few proportional steps of the ratio."""
    return math.ceil(START_STEPS * ratio_word(GAINS["ALPHA_N"], ratio) / 256)


def estimated_landing(periods, lower, guard=calibrate.NEAR_GUARD):
    """Landing code of the boundary from lower to lower + 1, from band periods alone.

    The code of band lower + 1 whose period meets (lower, 511), straight
    between that band's fine ends, plus the near guard of a calibrated
    boundary.
    """
    try:
        ends = {fine: periods[(lower + 1, fine)] for fine in (0, deck.FINE_MAX)}
        top = periods[(lower, deck.FINE_MAX)]
    except KeyError:
        raise BenchError(f"boundary {lower} lacks a measured band end") from None
    try:
        middle = calibrate.crossing_code(ends, top)
    except calibrate.CalibrationError as error:
        raise BenchError(f"boundary {lower}: {error}") from None
    return min(deck.FINE_MAX, int(round(middle)) + guard)


def band_end_starts(periods, ratios=RATIOS):
    """Start of every ratio from band periods alone, with its phase drift a reference cycle.

    The drift is N times the start's period offset from the ratio's target.
    A start from below is timed near a measured band end, so its drift is
    close; one from above lies at the estimated X - H, where the straight
    law between band ends is rough. A ratio is left out where no start
    beside a measured boundary serves it.
    """
    law = BandLaw(complete_bands(periods))
    tops = sorted({coarse for coarse, fine in periods if fine == deck.FINE_MAX})

    # Boundaries under the measured bands cancel out of every distance.
    def landing(lower):
        return deck.FINE_MAX if lower < tops[0] else estimated_landing(periods, lower)

    starts = {}
    for ratio in ratios:
        target = REF_PERIOD / ratio
        try:
            start = choose_start(law, target, landing, margin=start_margin(ratio))
        except BenchError:
            continue
        starts[ratio] = (ratio * abs(law.period(start.coarse, start.fine) - target), start)
    return starts


def ratio_drifts(starts):
    """Phase drift a reference cycle of every ratio, from band_end_starts()."""
    return {ratio: drift for ratio, (drift, _) in starts.items()}


def start_drift_limit(tdc_step):
    """Largest start drift a reference cycle that keeps the TDC in range until the first step."""
    if not (math.isfinite(tdc_step) and tdc_step > 0):
        raise BenchError(f"TDC step {tdc_step:g} is not positive")
    return (TDC_HALF_RANGE * tdc_step + START_ERROR) / FIRST_STEP_EDGE


def check_start_drift(start, drift, limit):
    """Fail a start whose drift a reference cycle is over the limit, either way."""
    if not math.isfinite(drift) or abs(drift) > limit:
        raise BenchError(f"start ({start[0]}, {start[1]}) drifts {drift * 1e12:.1f} ps a reference cycle, "
                         f"over {limit * 1e12:.0f} ps: no start beside a boundary lies near this lock")


def choose_ratio(drifts, near=DRIFT_NEAR):
    """800 MHz where its start drifts little, else the ratio whose start drifts least.

    Of two ratios with the same drift the higher is taken.
    """
    if not drifts:
        raise BenchError("no ratio has its lock and start between measured band ends")
    if RATIO in drifts and drifts[RATIO] <= near:
        return RATIO
    return min(drifts, key=lambda ratio: (drifts[ratio], -ratio))


def known_bands(measured, target):
    """What calibrate.band_periods() would return for target, from runs already made, or None.

    The operating band is the slowest whose F = 511 reaches the target. It
    and the band above need both fine ends, and the band below F = 511.
    """
    tops = {coarse: period for (coarse, fine), period in measured.periods.items() if fine == deck.FINE_MAX}
    try:
        band = calibrate.operating_band(tops, target)
    except calibrate.CalibrationError:
        return None
    needed = [(band, 0), (band, deck.FINE_MAX)]
    if band > 0:
        needed.append((band - 1, deck.FINE_MAX))
    if band < deck.COARSE_MAX:
        needed += [(band + 1, 0), (band + 1, deck.FINE_MAX)]
    if any(code not in measured.periods or code not in measured.races for code in needed):
        return None
    return measured, band


def lower_band_codes(periods, scale, slowest=REF_PERIOD / min(RATIOS)):
    """Band ends still to be timed so that every ratio's lock band and the one below are measured."""
    bands = sorted({coarse for coarse, _ in periods})
    below = [coarse for coarse in range(bands[0])
             if calibrate.estimate_period(coarse, deck.FINE_MAX, scale) <= slowest]
    # one band of margin under the estimate
    lowest = max(0, (below[0] if below else bands[0]) - 2)
    codes = [(coarse, fine) for coarse in range(lowest + 1, bands[-1] + 1) for fine in (0, deck.FINE_MAX)]
    codes.append((lowest, deck.FINE_MAX))
    return sorted(code for code in codes if code not in periods)


def fit_codes(coarse, centre, start):
    """Codes of the fit run: two beside the lock, both ends of the lock and start bands, and the start.

    The fine law of a band is far from straight, so the start code is
    timed itself rather than read off the line between its band's ends.
    """
    codes = [(coarse, centre - FINE_SPAN), (coarse, centre + FINE_SPAN)]
    for band in sorted({coarse, start[0]}):
        codes += [(band, 0), (band, deck.FINE_MAX)]
    if tuple(start) not in codes:
        codes.append(tuple(start))
    return codes


def predicted_first_fb(fit, law, lock):
    """First fb of a start at lock, from the fit run's start at a nearby code."""
    return fit.first_fb + fit.edges_to_fb * (law.period(*lock) - law.period(*fit.start_code))


def fb_rises(time, fb, level, shortest=0.5e-9):
    """Rising fb crossings of pulses at least shortest wide.

    When the ring starts, the retime flop's output can spike for a
    picosecond at ss_hot, which is no fb edge.
    """
    rises = wave.crossings(time, fb, level, "rise")
    falls = wave.crossings(time, fb, level, "fall")
    kept = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0 or later[0] - rise >= shortest:
            kept.append(rise)
    return np.array(kept)


# ======================================================================= deck pieces
def new_deck(title, corner):
    lines = deck.Deck(title, corner.vdd)
    lines.include(corner.header, corner.netlist)
    return lines


def supplies(lines):
    lines.section("supplies")
    lines.add("Vip VDD 0 {vdd}", "Vbench VDDB 0 {vdd}")


def transistor_dco(lines, load):
    lines.section("DCO, spine, divider and retime flop")
    lines.add(instance("Xdco", "dco", DCO_SPICE, dco_nets(load)),
              "Xbuffer out ckout VDD 0 clk_buffer",
              f"Cspine ckout 0 {SPINE_LOAD:g}",
              f"Xdiv tap {' '.join(RATIO_PINS)} div_rst fb_count VDD 0 div_tspc",
              "Xretime tap fb_count fb VDD 0 retime_flop")


def control(lines, stop, vectors, name, step=None):
    # Every transistor deck of this bench shares one largest step and one
    # set of tolerances, so the fits time the DCO and TDC exactly as the
    # loop deck runs them. XSPICE drops trtol to 1 in a deck with 'A'
    # devices, which the loop deck alone has, so xtrtol keeps it at the
    # default 7 of the fits. The looser current and charge tolerances end
    # the rejected steps of the loop deck and save a sixth of its time.
    step = TRAN_STEP if step is None else step
    lines.add("", ".option method=trap klu bypass=1 abstol=1e-10 vntol=1e-5 chgtol=1e-13")
    lines.control("set xtrtol=7", f"save {' '.join(vectors)}",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"wrdata {name}.txt {' '.join(vectors)}")


# ======================================================================= fit run
@dataclass
class Fit:
    periods: dict
    start_code: tuple
    start_period: float
    first_fb: float
    edges_to_fb: float
    latency: float
    minutes: float
    enable_delay: float = 0.0


# The DCO takes a code three to four cycles after the load edge, so a
# code's periods are read from six cycles after its load edge.
FIT_TAKE  = 6
FIT_DWELL = 13
PROBE_PERIODS = 10


def dco_path_deck(corner, title, start, times, codes, ratio):
    """DCO path on transistors from start, taking each code at its time with a load pulse."""
    lines = new_deck(title, corner)
    lines.include(DCO_SPICE, TDC_SPICE)
    supplies(lines)
    transistor_dco(lines, "load")
    lines.add("Xtdc fb ref_low " + " ".join(Q_PINS) + " VDD 0 tdc")
    lines.section("inputs")
    lines.tie("ref_low", 0, supply="VDDB")
    for pin, bit in ratio_bits(ratio).items():
        lines.tie(pin, bit, supply="VDDB")
    for pin in Q_PINS:
        lines.add(f"X{pin}_load {pin} 0 0 VDDB VDDB {pin}_logic {LOAD}")
    # The counter leaves reset on the edge that enables the ring, as the
    # restart logic releases it.
    lines.driver("en", [(0.0, 0), (ENABLE_AT, 1)], supply="VDDB")
    lines.driver("div_rst", [(0.0, 1), (ENABLE_AT, 0)], supply="VDDB")
    schedule = [(0.0, start)] + list(zip(times, codes))
    for pin in deck.CODE_PINS:
        lines.driver(pin, [(when, deck.code_bits(*code)[pin]) for when, code in schedule], supply="VDDB")
    loads = [(0.0, 0)]
    for when in times:
        loads += [(when + COSIM_DELAY, 1), (when + COSIM_DELAY + 5e-9, 0)]
    lines.driver("load", loads, supply="VDDB")
    return lines


def probe_period(corner, code, ratio):
    """Period of the transistor DCO path held at one code from its start."""
    target = REF_PERIOD / ratio
    lines = dco_path_deck(corner, "vertile loop: DCO probe", code, [], [], ratio)
    control(lines, ENABLE_AT + PROBE_PERIODS * target, ["v(tap)"], "probe")
    minutes = deck.run(lines, "probe", corner.workdir)
    data = wave.load(corner.workdir / "probe.txt")
    taps = wave.crossings(data["time"], data["v(tap)"], corner.vdd / 2, "rise")
    inside = taps[taps > ENABLE_AT + 3 * target]
    if len(inside) < 4:
        raise BenchError(f"probe run: {len(inside)} DCO edges at {code}")
    return float(np.mean(np.diff(inside))), minutes


def fit_run(corner, start, codes, ratio):
    """DCO path on transistors: first fb from a start code, then a period at each code.

    The start lies near that of the transistor loop, so the first fb there
    comes at first_fb plus edges_to_fb times the change of period.
    """
    enable = ENABLE_AT
    period = REF_PERIOD / ratio
    first = enable + (ratio + 3) * period
    dwell = FIT_DWELL * period
    times = [first + index * dwell for index in range(len(codes))]
    lines = dco_path_deck(corner, "vertile loop: DCO and divider fit", start, times, codes, ratio)
    stop = times[-1] + dwell
    control(lines, stop, ["v(tap)", "v(fb_count)", "v(fb)", "v(en)"], "fit")
    minutes = deck.run(lines, "fit", corner.workdir)

    data = wave.load(corner.workdir / "fit.txt")
    t, half = data["time"], corner.vdd / 2
    taps = wave.crossings(t, data["v(tap)"], half, "rise")
    # At ff_cold fb leaves the operating point just under half the supply
    # and settles high within 0.2 ns, so edges before the enable are not fb.
    fb = fb_rises(t, data["v(fb)"], half)
    fb = fb[fb > enable]
    counts = wave.crossings(t, data["v(fb_count)"], half, "rise")
    counts = counts[counts > enable]
    if len(fb) == 0 or fb[0] > times[0] or len(counts) == 0:
        raise BenchError("fit run: no fb before the first code change")
    before = taps[(taps > enable) & (taps < fb[0])]
    if len(before) < 6:
        raise BenchError("fit run: too few DCO edges before the first fb")
    start_period = float(np.mean(np.diff(before[2:])))
    latency = float(counts[0] - taps[taps < counts[0]][-1])

    periods = {}
    for code, begin in zip(codes, times):
        inside = taps[(taps > begin + COSIM_DELAY + FIT_TAKE * period) & (taps < begin + dwell)]
        if len(inside) < 4:
            raise BenchError(f"fit run: too few DCO edges at {code}")
        periods[code] = float(np.mean(np.diff(inside)))
    enables = wave.crossings(t, data["v(en)"], half, "rise")
    if len(enables) != 1:
        raise BenchError(f"fit run: the DCO enable rose {len(enables)} times, once is due")
    return Fit(periods, tuple(start), start_period, float(fb[0]), float((fb[0] - before[0]) / start_period),
               latency, minutes, float(enables[0]) - enable)


# ======================================================================= TDC fit
TDC_PERIOD = 8e-9
TDC_SWEEP  = [(-370e-12 + 40e-12 * index) for index in range(16)]


def tdc_fit_run(corner):
    """Transistor TDC read at known fb delays; returns step, offset, REF delay and minutes.

    The REF delay runs from a driver's input edge to the REF crossing at
    the TDC, so that a REF edge can be placed by its crossing.
    """
    lines = new_deck("vertile loop: TDC fit", corner)
    lines.include(TDC_SPICE)
    supplies(lines)
    lines.section("TDC and its loads")
    lines.add("Xtdc fb ref " + " ".join(Q_PINS) + " VDD 0 tdc")
    for pin in Q_PINS:
        lines.add(f"X{pin}_load {pin} 0 0 VDDB VDDB {pin}_logic {LOAD}")
    lines.section("REF and fb")
    ref, fb = [(0.0, 0)], [(0.0, 0)]
    for index, delay in enumerate(TDC_SWEEP):
        edge = 2e-9 + index * TDC_PERIOD
        ref += [(edge, 1), (edge + TDC_PERIOD / 2, 0)]
        fb += [(edge + delay, 1), (edge + delay + TDC_PERIOD / 2, 0)]
    lines.driver("ref", ref, supply="VDDB")
    lines.driver("fb", fb, supply="VDDB")
    lines.add("Bones_mon ones_mon 0 V = (" + " + ".join(f"v({pin})" for pin in Q_PINS) + f") / {corner.vdd:g}")
    stop = 2e-9 + len(TDC_SWEEP) * TDC_PERIOD
    control(lines, stop, ["v(ref)", "v(fb)", "v(ones_mon)"], "tdc_fit")
    minutes = deck.run(lines, "tdc_fit", corner.workdir)

    data = wave.load(corner.workdir / "tdc_fit.txt")
    t = data["time"]
    rises, errors = measure.phase_errors(t, data["v(ref)"], data["v(fb)"], corner.vdd / 2, TDC_PERIOD)
    if len(rises) != len(TDC_SWEEP):
        raise BenchError(f"TDC fit: {len(rises)} REF edges, {len(TDC_SWEEP)} planned")
    ones = measure.sampled_codes(t, data["v(ones_mon)"], rises + 0.45 * TDC_PERIOD, tolerance=0.3)
    rows = ["error_ps  ones"] + [f"{error * 1e12:8.1f}  {count:4d}" for error, count in zip(errors, ones)]
    (corner.workdir / "tdc_fit_codes.txt").write_text("\n".join(rows) + "\n")
    step, offset = measure.tdc_fit(errors, ones)
    planned = 2e-9 + TDC_PERIOD * np.arange(len(TDC_SWEEP))
    return step, offset, float(np.mean(rises - planned)), minutes


# ======================================================================= loop run
@dataclass
class Record:
    ref: np.ndarray
    errors: np.ndarray
    ones: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    modes: np.ndarray
    counts: np.ndarray
    periods: np.ndarray
    enable: float
    power: float = float("nan")
    minutes: float = 0.0


def reference_edges(writes, first, cycles):
    """Setup edges, then the 50 MHz grid from first, which must follow the enable edge."""
    setup = setup_edges(writes)
    if first < setup[-1] + REF_PERIOD / 2:
        raise BenchError(f"first sampled REF edge at {first * 1e9:.2f} ns comes too soon after the enable")
    return setup + [first + index * REF_PERIOD for index in range(cycles)]


def loop_deck(corner, name, writes, edges, stop):
    """Closed loop on transistors with vertile_logic, set up through its register port."""
    vdd = corner.vdd
    (corner.workdir / f"{name}_port.txt").write_text(port_stimulus(writes))

    lines = new_deck(f"vertile loop: {name}", corner)
    lines.include(DCO_SPICE, REPLICA_SPICE, TDC_SPICE)
    supplies(lines)
    transistor_dco(lines, "ref")

    lines.section("TDC and its loads")
    lines.add("Xtdc fb ref " + " ".join(Q_PINS) + " VDD 0 tdc")
    for pin in Q_PINS:
        lines.add(f"X{pin}_load {pin} 0 0 VDDB VDDB {pin}_logic {LOAD}")

    lines.section("arbiter, stopped as in tracking")
    # The parked replica holds its fb low and took 45 % of this deck's time
    # at tt, so it runs in a deck of its own (replica_power) and its fb is
    # held here. These pins never move while tracking, so ideal sources hold
    # them in place of kit inverters that would be solved at every step.
    for node, bit in {"replica_fb": 0, "clear": 1}.items():
        lines.add(f"V{node} {node} 0 {vdd if bit else 0:g}")
    lines.add("Xarbiter fb replica_fb clear comp_leads VDD 0 cal_arbiter",
              f"Xleads_load comp_leads 0 0 VDDB VDDB comp_leads_logic {LOAD}")

    lines.section("reference")
    events = [(0.0, 0)]
    for index, edge in enumerate(edges):
        high = SETUP_PERIOD / 2 if index + 1 < len(edges) and edges[index + 1] - edge < REF_PERIOD else REF_PERIOD / 2
        events += [(edge, 1), (edge + high, 0)]
    lines.driver("ref", events, supply="VDDB")

    lines.section("logic")
    inputs = cosim_ports(COSIM / "cosim_top_obj_dir" / "inputs.h")
    outputs = cosim_ports(COSIM / "cosim_top_obj_dir" / "outputs.h")
    digital = {port: [f"d_{node}" for node in nodes] for port, nodes in COSIM_NODES.items()}
    analog_in = ["ref", "fb", "replica_fb", "comp_leads"]
    lines.add(f".model logic d_cosim simulation=\"{COSIM / 'cosim_top.so'}\" delay={COSIM_DELAY:g}",
              f".model to_logic adc_bridge in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g}"
              f" rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
              f".model from_logic dac_bridge out_low={vdd:g} out_high=0"
              f" t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
              f".model to_monitor dac_bridge out_low=0 out_high={vdd:g}"
              f" t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
              f".model port d_source input_file=\"{name}_port.txt\"",
              f"Aport [{' '.join('d_' + node for node in PORT_NODES)}] port",
              f"Ain [{' '.join(analog_in)}] [{' '.join('d_' + node for node in analog_in)}] to_logic",
              f"Aq [{' '.join(Q_PINS)}]", f"+ [{' '.join(digital['tdc_q'])}] to_logic",
              f"Acosim [{' '.join(cosim_nodes(inputs, digital))}]",
              f"+ [{' '.join(cosim_nodes(outputs, digital))}] logic")
    # The bridges drive the inverse level, so the kit inverter after each
    # gives the pin the logic's own value.
    for pin in deck.CODE_PINS + RATIO_PINS + ["en", "div_rst"]:
        lines.add(f"A{pin} [d_{pin}] [{pin}_src] from_logic",
                  f"X{pin}_driver {pin}_src 0 0 VDDB VDDB {pin} {deck.DRIVER}")
    monitored = [f"mode{bit}" for bit in range(4)] + ["locked"]
    lines.add(f"Amonitor [{' '.join('d_' + node for node in monitored)}] "
              f"[{' '.join(node + '_mon' for node in monitored)}] to_monitor")

    lines.section("monitors")
    weights = fine_weights()
    lines.add("Bcoarse_mon coarse_mon 0 V = " + f"{deck.COARSE_MAX} - ("
              + " + ".join(f"v({pin}) / {vdd:g}" for pin in deck.PASS_PINS) + ")",
              "Bfine_mon fine_mon 0 V = "
              + " + ".join(f"{weights[pin]} * v({pin}) / {vdd:g}" for pin in deck.FINE_PINS),
              "Bones_mon ones_mon 0 V = (" + " + ".join(f"v({pin})" for pin in Q_PINS) + f") / {vdd:g}",
              "Bmode_mon mode_mon 0 V = ("
              + " + ".join(f"{1 << bit} * v(mode{bit}_mon)" for bit in range(4)) + f") / {vdd:g}")
    vectors = ["v(ref)", "v(fb)", "v(en)", "v(coarse_mon)", "v(fine_mon)", "v(ones_mon)", "v(mode_mon)",
               "v(tap)", "i(Vip)"]
    control(lines, stop, vectors, name)
    return lines


REPLICA_WINDOW = 2e-9


def replica_power(corner, writes, ratio):
    """Supply power of the replica parked as in tracking, with the X word it holds, and minutes."""
    vdd = corner.vdd
    lines = new_deck("vertile loop: parked replica", corner)
    lines.include(DCO_SPICE, REPLICA_SPICE)
    supplies(lines)
    restored = dict(writes)
    replica = deck.code_bits(min(restored[CAL_BAND] + 1, deck.COARSE_MAX), restored[X_CODE])
    levels = {f"replica_{pin}": replica[pin] for pin in deck.CODE_PINS}
    levels.update(replica_en=0, replica_load=0, replica_rst=1)
    levels.update(ratio_bits(ratio))
    for node, bit in levels.items():
        lines.add(f"V{node} {node} 0 {vdd if bit else 0:g}")
    lines.add(instance("Xreplica", "replica", REPLICA_SPICE, replica_nets()),
              f"Xfb_load replica_fb 0 0 VDDB VDDB replica_fb_logic {LOAD}")
    control(lines, REPLICA_WINDOW, ["i(Vip)"], "replica_power")
    minutes = deck.run(lines, "replica_power", corner.workdir)
    data = wave.load(corner.workdir / "replica_power.txt")
    try:
        power = measure.supply_power(data["time"], data["i(vip)"], vdd, REPLICA_WINDOW / 2, REPLICA_WINDOW)
    except wave.WaveError as error:
        raise BenchError(f"parked replica: {error}") from None
    return power, minutes


def read_record(corner, name, first, judged=JUDGED):
    """Per-cycle record from the first sampled REF edge on, with the power of the last judged cycles."""
    data = wave.load(corner.workdir / f"{name}.txt")
    t, half = data["time"], corner.vdd / 2
    every_ref, every_error = measure.phase_errors(t, data["v(ref)"], data["v(fb)"], half, REF_PERIOD)
    sampled = every_ref > first - 1e-9
    ref, errors = every_ref[sampled], every_error[sampled]
    cycles = int(np.count_nonzero(ref + REF_PERIOD < t[-1]))
    if cycles < max(2, judged):
        raise BenchError(f"{name}: {cycles} sampled reference cycles, {max(2, judged)} needed")
    ref, errors = ref[:cycles], errors[:cycles]
    ones = measure.sampled_codes(t, data["v(ones_mon)"], ref + 0.45 * REF_PERIOD, tolerance=0.3)
    coarse = measure.sampled_codes(t, data["v(coarse_mon)"], ref + 0.75 * REF_PERIOD)
    fine = measure.sampled_codes(t, data["v(fine_mon)"], ref + 0.75 * REF_PERIOD)
    modes = measure.sampled_codes(t, data["v(mode_mon)"], ref + 0.75 * REF_PERIOD)
    enables = wave.crossings(t, data["v(en)"], half, "rise")
    if len(enables) != 1:
        raise BenchError(f"{name}: the DCO enable rose {len(enables)} times, once is due")
    fb = fb_rises(t, data["v(fb)"], half)
    fb = fb[(fb > enables[0]) & (fb < t[-1] - 0.5e-9)]
    taps = wave.crossings(t, data["v(tap)"], half, "rise")
    counts = measure.edge_counts(taps, fb)
    periods = measure.cycle_periods(taps, ref + 0.15 * REF_PERIOD, ref + REF_PERIOD)
    record = Record(ref, errors, ones, coarse, fine, modes, counts, periods, float(enables[0]))
    window = ref[-judged]
    record.power = measure.supply_power(t, data["i(vip)"], corner.vdd, window, ref[-1] + REF_PERIOD)
    return record


def write_record(corner, name, record, landing, target):
    rows = ["cycle  ref_ns  error_ps  ones  mode  coarse  fine  position  fb_count  period_error_ps"]
    for index in range(len(record.ref)):
        count = record.counts[index] if index < len(record.counts) else -1
        rows.append(f"{index + 1:5d}  {record.ref[index] * 1e9:8.3f}  {record.errors[index] * 1e12:8.1f}  "
                    f"{record.ones[index]:4d}  {record.modes[index]:4d}  {record.coarse[index]:6d}  "
                    f"{record.fine[index]:4d}  "
                    f"{position(record.coarse[index], record.fine[index], landing):8d}  {count:8d}  "
                    f"{(record.periods[index] - target) * 1e12:15.3f}")
    text = "\n".join(rows) + "\n"
    (corner.workdir / f"{name}_record.txt").write_text(text)
    print(f"{name} record")
    print(text, end="")


def loop_failures(record, tdc_step, start_miss, ratio=RATIO, cycles=LOOP_CYCLES):
    """What the transistor loop got wrong, as messages; empty where it passes.

    start_miss is the first error less the planned one, in TDC steps.
    """
    failures = []
    if not abs(start_miss) <= START_MISS:
        failures.append(f"started {start_miss:+.1f} TDC steps from the planned error")
    counts = np.asarray(record.counts, int)
    if len(counts) < cycles:
        failures.append(f"{len(counts)} fb intervals, {cycles} needed")
    wrong = counts[counts != ratio]
    if len(wrong):
        failures.append(f"fb count {wrong[0]} where {ratio} is due")
    failures += measure.decay_failures(record.errors, tdc_step, cycles=JUDGED)
    return failures


# ======================================================================= power at 800 MHz
POWER_CYCLES = 3
POWER_JUDGED = 2


def power_first_fb(fit, enable, ratio):
    """First fb of a run at 800 MHz, from the fit run's start at another ratio."""
    lead = fit.first_fb - ENABLE_AT - fit.edges_to_fb * fit.start_period
    return enable + lead + (fit.edges_to_fb + RATIO - ratio) * TARGET


def power_run(corner, calibration, fit, code, ref_delay, ratio):
    """Analog supply power of a short loop run at 800 MHz from its lock estimate, and minutes.

    A loop run at another ratio has no lock at 800 MHz, which the power
    row reads, so this run starts the loop at the lock code that the band
    ends give and averages the supply over its last POWER_JUDGED cycles.
    """
    writes = warm_writes(calibration, code, RATIO)
    setup = setup_edges(writes)
    enable = setup[-1] + ref_delay + BRIDGE_DELAY + COSIM_DELAY
    edges = reference_edges(writes, power_first_fb(fit, enable, ratio) - ref_delay, POWER_CYCLES)
    stop = edges[-1] + REF_PERIOD + 1e-9 + 2 * TARGET
    lines = loop_deck(corner, "power", writes, edges, stop)
    minutes = deck.run(lines, "power", corner.workdir)
    record = read_record(corner, "power", edges[len(setup)], POWER_JUDGED)
    return record, minutes


def side_runs(corner, writes, ratio, calibration, fit, power_code, ref_delay):
    """Parked replica, the 800 MHz power run where power_code is given, and the logic's power.

    Returns (replica power, power run record or None, logic mW, logic minutes).
    """
    parked, _ = replica_power(corner, writes, ratio)
    power_record = None
    if power_code is not None:
        power_record, _ = power_run(corner, calibration, fit, power_code, ref_delay, ratio)
    begin = clock.time()
    try:
        logic = logic_power.logic_power_mw(corner.workdir)
    except logic_power.PowerError as error:
        raise BenchError(f"logic power: {error}") from None
    return parked, power_record, logic, (clock.time() - begin) / 60


# ======================================================================= main
def figure(name, value):
    wave.figure(name, value)


def main():
    begin = clock.time()
    corner = deck.corner()
    library = COSIM / "cosim_top.so"
    if not library.is_file():
        raise BenchError(f"{library}: missing")
    spiceinit = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    (corner.workdir / ".spiceinit").write_text(spiceinit)
    figure("steps_per_period", STEPS)

    # ratio: 800 MHz where its lock lies near a boundary
    calibration_dir = corner.workdir / "calibration"
    calibration_dir.mkdir(exist_ok=True)
    (calibration_dir / ".spiceinit").write_text(spiceinit)
    cpu = deck.child_cpu()
    try:
        bands = calibrate.band_periods(corner.header, corner.netlist, corner.vdd, calibration_dir, TARGET,
                                       calibrate.start_scale(corner.vdd), TRAN_STEP)
        measured = bands[0]
        starts = band_end_starts(measured.periods, [RATIO])
        drifts = ratio_drifts(starts)
        if not (RATIO in drifts and drifts[RATIO] <= DRIFT_NEAR):
            scale = calibrate.fitted_scale(measured.periods)
            codes = lower_band_codes(measured.periods, scale)
            found = calibrate.period_run(corner.header, corner.netlist, corner.vdd, calibration_dir, codes,
                                         "lower", lambda k, f: calibrate.estimate_period(k, f, scale),
                                         longest=TRAN_STEP)
            for part in ("periods", "errors", "races"):
                getattr(measured, part).update(getattr(found, part))
            starts = band_end_starts(measured.periods)
            drifts = ratio_drifts(starts)
    except calibrate.CalibrationError as error:
        raise BenchError(f"ratio choice: {error}") from None
    ratio = choose_ratio(drifts)
    target = REF_PERIOD / ratio
    _, estimate = starts[ratio]
    # The calibration reuses the band ends already timed where they hold
    # its band, and times them itself where they do not.
    bands = known_bands(measured, target)
    figure("ratio_cpu_minutes", deck.child_cpu() - cpu)
    for each, drift in sorted(drifts.items()):
        figure(f"start_drift_n{each}_ps", drift * 1e12)
    figure("ratio", ratio)
    figure("estimate_start_k", estimate.coarse)
    figure("estimate_start_f", estimate.fine)
    figure("estimate_start_sign", estimate.sign)

    # transistor calibration at the ratio's band, at the loop deck's step so
    # that X and the own codes fit the ring as the loop deck runs it
    try:
        calibration = calibrate.run(corner.header, corner.netlist, corner.vdd, calibration_dir, target=target,
                                    bands=bands, longest=TRAN_STEP)
    except calibrate.CalibrationError as error:
        raise BenchError(f"calibration: {error}") from None
    figure("calibration_minutes", calibration.minutes)
    figure("calibration_cpu_minutes", calibration.cpu_minutes)
    if calibration.x_code is None:
        raise BenchError("calibration found no X, so the loop may not cross a band")
    landing = calibration.boundary_x
    law = BandLaw(complete_bands(calibration.periods))
    margin = start_margin(ratio)
    planned = choose_start(law, target, landing, margin=margin)
    coarse, fine = planned.lock
    figure("x_code", calibration.x_code)
    for name, code in calibration.near.items():
        figure(f"x_near_{name}", code)

    # lock estimate at the bench's own step
    # The calibration times its periods at its own step, so its law places
    # the lock only roughly. Every period of the law below comes from this
    # bench's decks.
    guess = int(round(min(max(fine, 0), deck.FINE_MAX)))
    cpu = deck.child_cpu()
    probe, probe_minutes = probe_period(corner, (coarse, guess), ratio)
    slope = (law.period(coarse, 0) - law.period(coarse, deck.FINE_MAX)) / deck.FINE_MAX
    fine = refined_fine(guess, probe, target, slope)
    figure("probe_minutes", probe_minutes)
    figure("probe_cpu_minutes", deck.child_cpu() - cpu)
    figure("probe_period_ps", probe * 1e12)
    figure("probe_f", guess)

    # local fine gain, divider latency and the ends of the bands the loop uses
    centre = int(round(min(max(fine, FINE_SPAN), deck.FINE_MAX - FINE_SPAN)))
    # The fit starts the ring at the loop's start code, so that the first fb
    # of the loop run is timed from the same code.
    # The TDC fit needs nothing of the DCO, so it runs beside the fit.
    planned = (planned.coarse, planned.fine)
    with futures.ThreadPoolExecutor(1) as pool:
        tdc_future = pool.submit(tdc_fit_run, corner)
        fit = fit_run(corner, planned, fit_codes(coarse, centre, planned), ratio)
        tdc_step, tdc_offset, ref_delay, tdc_minutes = tdc_future.result()
    figure("fit_cpu_minutes", deck.run_cpu("fit"))
    law = BandLaw(law_points(fit.periods))
    start = choose_start(law, target, landing, margin=margin)
    if (start.coarse, start.fine) != planned or start.lock[0] != coarse:
        raise BenchError(f"the fit moved the start from {planned} to ({start.coarse}, {start.fine}) "
                         f"and the lock band from {coarse} to {start.lock[0]}")
    coarse, fine = start.lock
    fine_step = law.local_step(coarse, centre)
    figure("fit_minutes", fit.minutes)
    figure("lock_k", coarse)
    figure("lock_f", fine)
    figure("fine_step_ps", fine_step * 1e12)
    figure("divider_latency_ps", fit.latency * 1e12)

    # TDC step and offset on transistors
    figure("tdc_fit_minutes", tdc_minutes)
    figure("tdc_fit_cpu_minutes", deck.run_cpu("tdc_fit"))
    figure("tdc_step_ps", tdc_step * 1e12)
    figure("tdc_offset_ps", tdc_offset * 1e12)
    figure("ref_delay_ps", ref_delay * 1e12)

    # loop gain of the reset register table at the measured steps
    alpha, beta, fll = (ratio_word(GAINS[name], ratio) for name in ("ALPHA_N", "BETA_N", "FLL_N"))
    gain = measure.loop_gain(alpha / 256, ratio, fine_step, tdc_step)
    bandwidth, peaking = measure.closed_loop_response(gain, beta / alpha, TAKE_PERIODS * target / REF_PERIOD)
    figure("alpha_code", alpha)
    figure("beta_code", beta)
    figure("fll_code", fll)
    figure("loop_gain", gain)
    figure("loop_bandwidth_mhz", bandwidth / 1e6)
    figure("loop_peaking_db", peaking)

    # start beside a calibrated boundary, with the phase error against the drift
    planned = tdc_offset - start.sign * START_ERROR
    writes = warm_writes(calibration, (start.coarse, start.fine), ratio)
    setup = setup_edges(writes)
    enable = setup[-1] + ref_delay + BRIDGE_DELAY + COSIM_DELAY
    first_fb = predicted_first_fb(fit, law, (start.coarse, start.fine)) - ENABLE_AT + enable
    edges = reference_edges(writes, first_fb - planned - ref_delay, LOOP_CYCLES)
    # The run goes on two DCO periods past the fb after the last REF edge,
    # because the fb count of the last interval needs a DCO edge after it.
    stop = edges[-1] + REF_PERIOD + 1e-9 + 2 * target
    figure("start_k", start.coarse)
    figure("start_f", start.fine)
    figure("start_distance", start.distance)
    start_drift = ratio * (law.period(start.coarse, start.fine) - target)
    figure("start_drift_ps", start_drift * 1e12)
    drift_limit = start_drift_limit(tdc_step)
    figure("start_drift_limit_ps", drift_limit * 1e12)
    check_start_drift((start.coarse, start.fine), start_drift, drift_limit)
    figure("planned_error_ps", planned * 1e12)

    # The power runs need only the start and the fits, so they run beside
    # the loop deck.
    power_code = None
    if ratio != RATIO:
        power_code = BandLaw(complete_bands(measured.periods)).lock(TARGET)
        power_code = (power_code[0], int(round(min(max(power_code[1], 0), deck.FINE_MAX))))
    with futures.ThreadPoolExecutor(1) as pool:
        side = pool.submit(side_runs, corner, writes, ratio, calibration, fit, power_code, ref_delay)
        lines = loop_deck(corner, "loop", writes, edges, stop)
        minutes = deck.run(lines, "loop", corner.workdir)
        parked, power_record, logic, logic_minutes = side.result()
    record = read_record(corner, "loop", edges[len(setup)])
    write_record(corner, "loop", record, landing, target)
    start_miss = (record.errors[0] - planned) / tdc_step
    figure("loop_minutes", minutes)
    figure("loop_cpu_minutes", deck.run_cpu("loop"))
    figure("cycles", len(record.ref))
    figure("enable_miss_ps", (record.enable - enable - fit.enable_delay) * 1e12)
    figure("start_error_ps", record.errors[0] * 1e12)
    figure("start_miss_steps", start_miss)
    tracking = np.nonzero(record.modes == 7)[0]
    figure("track_cycle", int(tracking[0]) + 1 if len(tracking) else -1)
    figure("count_errors", int(np.count_nonzero(record.counts != ratio)))
    pulling, settled = measure.crossings_split(record.coarse, cycles=JUDGED)
    figure("pull_in_crossings", pulling)
    figure("settled_crossings", settled)
    figure("band_crossings", measure.band_crossings(record.coarse, cycles=JUDGED))
    figure("final_error_ps", measure.final_error(record.errors, cycles=JUDGED) * 1e12)
    figure("final_offset_ps", float(np.mean(record.errors[-JUDGED:])) * 1e12)
    figure("period_error_ps", float(np.max(np.abs(record.periods[-JUDGED:] - target))) * 1e12)

    # power, analog over the judged cycles with the parked replica, and the
    # whole logic from its netlist; a run at another ratio adds a short run
    # at 800 MHz for the power row
    figure("replica_cpu_minutes", deck.run_cpu("replica_power"))
    analog = record.power
    if power_record is not None:
        figure("power_run_cpu_minutes", deck.run_cpu("power"))
        figure("power_run_k", power_code[0])
        figure("power_run_f", power_code[1])
        figure("power_run_fine_min", int(np.min(power_record.fine[-POWER_JUDGED:])))
        figure("power_run_fine_max", int(np.max(power_record.fine[-POWER_JUDGED:])))
        figure(f"run_power_n{ratio}_mw_loop", record.power * 1e3)
        analog = power_record.power
    figure("logic_minutes", logic_minutes)
    figure("power_mw_loop", analog * 1e3)
    figure("power_mw_replica", parked * 1e3)
    figure("power_mw_analog", (analog + parked) * 1e3)
    figure("power_mw_logic", logic)
    figure("power_mw", (analog + parked) * 1e3 + logic)
    figure("minutes", (clock.time() - begin) / 60)
    figure("cpu_minutes", deck.child_cpu())

    failures = loop_failures(record, tdc_step, start_miss, ratio)
    if abs(record.enable - enable - fit.enable_delay) > 0.5e-9:
        failures.append(f"DCO enable rose {(record.enable - enable - fit.enable_delay) * 1e9:+.2f} ns "
                        "from its planned time")
    if failures:
        raise BenchError("loop run: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)
