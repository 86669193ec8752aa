#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_bench.py: closed loop at N = 16 in two runs
# ---------------------------------------------------------------------------
"""Bench loop: block fits, a settling run and ten transistor cycles.

Runs from the project root as a signoff command bench, in $SIGNOFF_DIR.
"""
import math
import re
import sys
import time as clock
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
STANDINS = ROOT / "tests" / "standins"
DCO_SPICE = ROOT / "spice" / "dco.spice"
REPLICA_SPICE = ROOT / "spice" / "replica.spice"
TDC_SPICE = ROOT / "spice" / "tdc.spice"
LOAD = "sky130_fd_sc_hd__inv_1"

# ======================================================================= settings
REF_PERIOD   = 20e-9
RATIO        = 16
TARGET       = REF_PERIOD / RATIO
ALPHA        = 0.9
BETA         = 0.03
HYSTERESIS   = 36
START_ERROR  = 300e-12
START_STEPS  = 4
LOCK_STEPS   = 3
START_MISS   = 3
SETTLED      = measure.SETTLED_CYCLES
SETTLE_MIN   = 60
SETTLE_MAX   = 600
LOCK_CYCLES  = 10
FINE_SPAN    = 16
SPINE_LOAD   = 150e-15
TRAN_STEP    = 10e-12
SETTLE_STEP  = 100e-12
TAKE_DELAY   = 2.5 * TARGET
LOAD_EDGE    = 0.2e-9
RELEASE_AT   = 3.5e-9
DRIVER_DELAY = 30e-12
COSIM_DELAY  = 300e-12
BRIDGE_DELAY = 10e-12
BRIDGE_EDGE  = 60e-12

# The stand-in takes the start code TAKE_DELAY after the load edge, and
# must hold it before the ring starts.
ENABLE_AT = LOAD_EDGE + COSIM_DELAY + TAKE_DELAY + 1e-9

ALPHA_WORD = round(ALPHA * 256)
BETA_WORD  = round(BETA * 256)
# FLL gain of the register table at N = 16, as the chip resets it
FLL_WORD   = (17067 + RATIO // 2) // RATIO

# ======================================================================= pins
RATIO_PINS = [f"n{bit}" for bit in range(4, -1, -1)]
Q_PINS     = [f"q{bit}" for bit in range(31, -1, -1)]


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


# The logic sends F[8:5] as 15 thermometer segments and F[4:0] in binary.
LOGIC_SEGMENTS = 15
LOGIC_BINARY   = 5
LOGIC_FINE_PINS = ([f"seg{index}" for index in range(LOGIC_SEGMENTS - 1, -1, -1)]
                   + [f"fine{bit}" for bit in range(LOGIC_BINARY - 1, -1, -1)])

# Node lists of the cosimulated logic, by port name, most significant bit first.
COSIM_NODES = {
    "control": ["ref", "rst"],
    "tdc_q":   Q_PINS,
    "pass":    deck.PASS_PINS,
    "code":    RATIO_PINS + LOGIC_FINE_PINS,
}


def settings_words(calibration, coarse, fine, cross_enable=1):
    """Settings file of the cosimulated logic, with X and the calibrated band's own codes."""
    above, below = (calibration.near.get(name) for name in ("above", "below"))
    return [0x5EED, calibration.x_code, ALPHA_WORD, BETA_WORD, RATIO, coarse, fine, HYSTERESIS, cross_enable,
            FLL_WORD, deck.FINE_MAX if above is None else above, deck.FINE_MAX if below is None else below,
            calibration.band]


def segment_decoder():
    """Digital gates from the logic's segments to the binary pins fine8..fine5.

    Bit k of the segment count is high over the intervals [a, a + 2^k) with
    a an odd multiple of 2^k, and the count lies in such an interval when
    seg[a - 1] is high and seg[a + 2^k - 1] is low.
    """
    lines = [".model decode_and d_and rise_delay=1p fall_delay=1p input_load=1e-15",
             ".model decode_or d_or rise_delay=1p fall_delay=1p input_load=1e-15",
             ".model decode_not d_inverter rise_delay=1p fall_delay=1p input_load=1e-15"]
    for index in range(LOGIC_SEGMENTS):
        lines.append(f"Anot_seg{index} d_seg{index} d_nseg{index} decode_not")
    for bit in range(4):
        width = 1 << bit
        terms = []
        for low in range(width, LOGIC_SEGMENTS + 1, 2 * width):
            high = low + width
            if high <= LOGIC_SEGMENTS:
                name = f"d_bit{bit}_{low}"
                lines.append(f"Aand_{bit}_{low} [d_seg{low - 1} d_nseg{high - 1}] {name} decode_and")
                terms.append(name)
            else:
                terms.append(f"d_seg{low - 1}")
        target = f"d_fine{bit + LOGIC_BINARY}"
        if len(terms) == 1:
            lines.append(f"Abuf_{bit} [{terms[0]} {terms[0]}] {target} decode_or")
        else:
            lines.append(f"Aor_{bit} [{' '.join(terms)}] {target} decode_or")
    return lines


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

    def expression(self, coarse_node, fine_node):
        """B-source expression of the period in ns."""
        def band(coarse):
            codes = sorted(self.points[coarse])
            pairs = ", ".join(f"{code}, {self.points[coarse][code] * 1e9:.6f}" for code in codes)
            return f"pwl(v({fine_node}), {pairs})"
        bands = self.bands
        text = band(bands[-1])
        for coarse in reversed(bands[:-1]):
            text = f"(v({coarse_node}) < {coarse + 0.5}) ? {band(coarse)} : ({text})"
        return text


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


def choose_start(bands, lock, landing, hysteresis=HYSTERESIS, margin=None):
    """Start code a few proportional steps past the nearer band edge of the lock.

    From the band above, the start sits just above the borrow threshold
    X - H and runs fast, so fb starts early; from the band below it sits just
    under F = 511 and runs slow, so fb starts late. The loop crosses only if
    it corrects the right way. distance is the frequency error in codes.
    """
    if margin is None:
        margin = math.ceil(START_STEPS * ALPHA)
    coarse, fine = lock
    here = position(coarse, fine, landing)
    candidates = []
    if coarse + 1 in bands and landing(coarse) - hysteresis + margin >= 0:
        start = (coarse + 1, landing(coarse) - hysteresis + margin)
        candidates.append(Start(*start, -1, position(*start, landing) - here))
    if coarse - 1 in bands:
        start = (coarse - 1, deck.FINE_MAX - margin)
        candidates.append(Start(*start, +1, here - position(*start, landing)))
    candidates = [item for item in candidates if item.distance > 0]
    if not candidates:
        raise BenchError(f"lock code ({coarse}, {fine:.0f}) has no measured band edge beside it")
    return min(candidates, key=lambda item: item.distance)


def refined_fine(fine, period, target, slope):
    """Fine code that gives target, from the period at fine and a slope in seconds per code."""
    if not (slope > 0 and math.isfinite(period) and period > 0):
        raise BenchError(f"no usable slope ({slope:.3g}) or period ({period:.3g}) for the lock estimate")
    return fine + (period - target) / slope


def fit_codes(coarse, centre, start_coarse):
    """Codes of the fit run: two beside the lock and both ends of the lock and start bands."""
    codes = [(coarse, centre - FINE_SPAN), (coarse, centre + FINE_SPAN)]
    for band in sorted({coarse, start_coarse}):
        codes += [(band, 0), (band, deck.FINE_MAX)]
    return codes


def predicted_first_fb(fit, law, lock):
    """First fb of a start at lock, from the fit run's start at a nearby code."""
    return fit.first_fb + fit.edges_to_fb * (law.period(*lock) - law.period(*fit.start_code))


def settling_cycles(distance, fine_step, tdc_step, limit=SETTLE_MAX):
    """Reference cycles for the loop to settle from a start distance codes off.

    A cycle-by-cycle model of the filter in its own fixed point, with the
    TDC saturating at 16 steps and the code acting one REF edge after its
    sample. Returns the first cycle after which the error stays within two
    TDC steps, or limit where it never does.
    """
    code = -distance
    phase = START_ERROR * (1 if distance >= 0 else -1)
    last = 0
    errors = []
    for _ in range(limit):
        error = int(np.clip(math.floor(phase / tdc_step + 0.5), -16, 16))
        errors.append(phase)
        phase -= RATIO * code * fine_step
        code += ((ALPHA_WORD + BETA_WORD) * error - ALPHA_WORD * last) / 256
        last = error
    settled = measure.settling_cycle(errors, 2 * tdc_step)
    return limit if settled is None else settled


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


def behavioural_dco(lines, law, vdd):
    """DCO and divider stand-in with the band law fitted at this corner."""
    weights = fine_weights()
    lines.section("DCO and divider stand-in")
    lines.add(f".func hi(x) {{0.5 + 0.5 * tanh(40 * (x - {vdd / 2:g}))}}",
              "Bcoarse coarse_in 0 V = " + f"{deck.COARSE_MAX} - ("
              + " + ".join(f"hi(v({pin}))" for pin in deck.PASS_PINS) + ")",
              "Bfine fine_in 0 V = " + " + ".join(f"{weights[pin]} * hi(v({pin}))" for pin in deck.FINE_PINS),
              f"Bperiod period 0 V = {law.expression('coarse_in', 'fine_in')}",
              f"Xdco en period fb VDD 0 dco_standin ratio={RATIO}")


def control(lines, stop, vectors, name, step=TRAN_STEP):
    # Every transistor deck of this bench shares one largest step and one
    # set of tolerances, so the fits time the DCO and TDC exactly as the
    # loop deck runs them. At a fiftieth of the period (25 ps) the ring
    # ran 15 ps slow at tt against 10 ps, while the loop deck's solver
    # held its own steps near 12 ps, and the fit mistimed the loop by 28
    # fine codes. The looser current and charge tolerances end the
    # rejected steps of the loop deck and save a sixth of its time.
    lines.add("", ".option method=trap klu bypass=1 abstol=1e-10 vntol=1e-5 chgtol=1e-13")
    lines.control(f"save {' '.join(vectors)}",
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


# The DCO takes a code three to four cycles after the load edge, so a
# code's periods are read from six cycles after its load edge.
FIT_TAKE  = 6
FIT_DWELL = 13
PROBE_PERIODS = 10


def dco_path_deck(corner, title, start, times, codes):
    """DCO path on transistors from start, taking each code at its time with a load pulse."""
    lines = new_deck(title, corner)
    lines.include(DCO_SPICE, TDC_SPICE)
    supplies(lines)
    transistor_dco(lines, "load")
    lines.add("Xtdc fb ref_low " + " ".join(Q_PINS) + " VDD 0 tdc")
    lines.section("inputs")
    lines.tie("ref_low", 0, supply="VDDB")
    for pin, bit in zip(RATIO_PINS, [(RATIO >> b) & 1 for b in range(4, -1, -1)]):
        lines.tie(pin, bit, supply="VDDB")
    for pin in Q_PINS:
        lines.add(f"X{pin}_load {pin} 0 0 VDDB VDDB {pin}_logic {LOAD}")
    lines.driver("en", [(0.0, 0), (ENABLE_AT, 1)], supply="VDDB")
    lines.driver("div_rst", [(0.0, 1), (RELEASE_AT, 0)], supply="VDDB")
    schedule = [(0.0, start)] + list(zip(times, codes))
    for pin in deck.CODE_PINS:
        lines.driver(pin, [(when, deck.code_bits(*code)[pin]) for when, code in schedule], supply="VDDB")
    loads = [(0.0, 0)]
    for when in times:
        loads += [(when + COSIM_DELAY, 1), (when + COSIM_DELAY + 5e-9, 0)]
    lines.driver("load", loads, supply="VDDB")
    return lines


def probe_period(corner, code):
    """Period of the transistor DCO path held at one code from its start."""
    lines = dco_path_deck(corner, "vertile loop: DCO probe", code, [], [])
    control(lines, ENABLE_AT + PROBE_PERIODS * TARGET, ["v(tap)"], "probe")
    minutes = deck.run(lines, "probe", corner.workdir)
    data = wave.load(corner.workdir / "probe.txt")
    taps = wave.crossings(data["time"], data["v(tap)"], corner.vdd / 2, "rise")
    inside = taps[taps > ENABLE_AT + 3 * TARGET]
    if len(inside) < 4:
        raise BenchError(f"probe run: {len(inside)} DCO edges at {code}")
    return float(np.mean(np.diff(inside))), minutes


def fit_run(corner, start, codes):
    """DCO path on transistors: first fb from a start code, then a period at each code.

    The start lies near that of the transistor loop, so the first fb there
    comes at first_fb plus edges_to_fb times the change of period.
    """
    enable = ENABLE_AT
    period = TARGET
    first = enable + (RATIO + 3) * period
    dwell = FIT_DWELL * period
    times = [first + index * dwell for index in range(len(codes))]
    lines = dco_path_deck(corner, "vertile loop: DCO and divider fit", start, times, codes)
    stop = times[-1] + dwell
    control(lines, stop, ["v(tap)", "v(fb_count)", "v(fb)"], "fit")
    minutes = deck.run(lines, "fit", corner.workdir)

    data = wave.load(corner.workdir / "fit.txt")
    t, half = data["time"], corner.vdd / 2
    taps = wave.crossings(t, data["v(tap)"], half, "rise")
    # At ff_cold fb leaves the operating point just under half the supply
    # and settles high within 0.2 ns, so edges before the enable are not fb.
    fb = wave.crossings(t, data["v(fb)"], half, "rise")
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
    return Fit(periods, tuple(start), start_period, float(fb[0]), float((fb[0] - before[0]) / start_period),
               latency, minutes)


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


# ======================================================================= loop runs
@dataclass
class Record:
    ref: np.ndarray
    errors: np.ndarray
    ones: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    counts: np.ndarray
    periods: np.ndarray
    power: float = float("nan")
    minutes: float = 0.0


def loop_deck(corner, name, law, calibration, start, ref_edges, stop, transistors, tdc=None):
    """Closed loop with the cosimulated logic; REF edge 0 loads the start code."""
    vdd = corner.vdd
    words = settings_words(calibration, *start)
    (corner.workdir / "loop_settings.hex").write_text("".join(f"{word:04x}\n" for word in words))

    lines = new_deck(f"vertile loop: {name}", corner)
    if transistors:
        lines.include(DCO_SPICE, REPLICA_SPICE, TDC_SPICE)
    else:
        lines.include(STANDINS / "dco.spice", STANDINS / "tdc.spice")
    supplies(lines)
    if transistors:
        transistor_dco(lines, "ref")
    else:
        behavioural_dco(lines, law, vdd)

    if transistors:
        lines.section("TDC and its loads")
        lines.add("Xtdc fb ref " + " ".join(Q_PINS) + " VDD 0 tdc")
        for pin in Q_PINS:
            lines.add(f"X{pin}_load {pin} 0 0 VDDB VDDB {pin}_logic {LOAD}")
    else:
        step, offset = tdc
        front = max(1e-12, 1e-12 - 16.5 * step - offset)
        lines.section("TDC stand-in")
        lines.add("Xtdc fb ref " + " ".join(Q_PINS) + " VDD 0 tdc_standin",
                  f"+ step={step:.4g} offset={offset:.4g} front={front:.4g}")

    if transistors:
        lines.section("replica and arbiter, stopped as in tracking")
        # These pins never move while tracking, so ideal sources hold them
        # in place of kit inverters that would be solved at every step.
        replica = deck.code_bits(min(start[0] + 1, deck.COARSE_MAX), calibration.x_code)
        levels = {f"replica_{pin}": replica[pin] for pin in deck.CODE_PINS}
        levels.update(replica_en=0, replica_load=0, replica_rst=1, clear=1)
        for node, bit in levels.items():
            lines.add(f"V{node} {node} 0 {vdd if bit else 0:g}")
        lines.add(instance("Xreplica", "replica", REPLICA_SPICE, replica_nets()),
                  "Xarbiter fb replica_fb clear comp_leads VDD 0 cal_arbiter",
                  f"Xleads_load comp_leads 0 0 VDDB VDDB comp_leads_logic {LOAD}")

    lines.section("reference and start")
    events = [(0.0, 0)]
    for edge in ref_edges:
        events += [(edge, 1), (edge + REF_PERIOD / 2, 0)]
    lines.driver("ref", events, supply="VDDB")
    lines.driver("en", [(0.0, 0), (ENABLE_AT, 1)], supply="VDDB")
    if transistors:
        lines.driver("div_rst", [(0.0, 1), (RELEASE_AT, 0)], supply="VDDB")
    release = ref_edges[1] + 2e-9 if len(ref_edges) > 1 else stop
    lines.add(f"Vrst rst_level 0 PWL(0 {vdd:g} {release:.6g} {vdd:g} {release + 50e-12:.6g} 0)")

    lines.section("logic")
    inputs = cosim_ports(COSIM / "cosim_top_obj_dir" / "inputs.h")
    outputs = cosim_ports(COSIM / "cosim_top_obj_dir" / "outputs.h")
    digital = {port: [f"d_{node}" for node in nodes] for port, nodes in COSIM_NODES.items()}
    lines.add(f".model logic d_cosim simulation=\"{COSIM / 'cosim_top.so'}\" delay={COSIM_DELAY:g}",
              f".model to_logic adc_bridge in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g}"
              f" rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
              f".model from_logic dac_bridge out_low={vdd:g} out_high=0"
              f" t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
              f".model to_standin dac_bridge out_low=0 out_high={vdd:g}"
              f" t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
              "* The transistor DCO takes its code two to three cycles after REF rises.",
              f".model code_take d_buffer rise_delay={TAKE_DELAY:.4g} fall_delay={TAKE_DELAY:.4g}",
              "Aref [ref rst_level] [d_ref d_rst] to_logic",
              f"Aq [{' '.join(Q_PINS)}]", f"+ [{' '.join(digital['tdc_q'])}] to_logic",
              f"Acosim [{' '.join(cosim_nodes(inputs, digital))}]",
              f"+ [{' '.join(cosim_nodes(outputs, digital))}] logic")
    # Until the DCO takes the segments, its binary fine8..fine5 are decoded
    # from them in the digital domain, ahead of the bridges.
    if deck.FINE_PINS != LOGIC_FINE_PINS:
        if deck.FINE_SEGMENTS or deck.FINE_BINARY != LOGIC_BINARY + 4:
            raise BenchError("the DCO's fine pins match neither the logic's nor a 9-bit binary code")
        lines.add(*segment_decoder())
    # The bridges drive the inverse level, so the kit inverter after each
    # gives the pin the logic's own value.
    for pin in deck.CODE_PINS + RATIO_PINS:
        if transistors:
            lines.add(f"A{pin} [d_{pin}] [{pin}_src] from_logic",
                      f"X{pin}_driver {pin}_src 0 0 VDDB VDDB {pin} {deck.DRIVER}")
        else:
            lines.add(f"Atake_{pin} d_{pin} d_take_{pin} code_take",
                      f"A{pin} [d_take_{pin}] [{pin}] to_standin")

    lines.section("monitors")
    weights = fine_weights()
    lines.add("Bcoarse_mon coarse_mon 0 V = " + f"{deck.COARSE_MAX} - ("
              + " + ".join(f"v({pin}) / {vdd:g}" for pin in deck.PASS_PINS) + ")",
              "Bfine_mon fine_mon 0 V = "
              + " + ".join(f"{weights[pin]} * v({pin}) / {vdd:g}" for pin in deck.FINE_PINS),
              "Bones_mon ones_mon 0 V = (" + " + ".join(f"v({pin})" for pin in Q_PINS) + f") / {vdd:g}")
    vectors = ["v(ref)", "v(fb)", "v(coarse_mon)", "v(fine_mon)", "v(ones_mon)"]
    if transistors:
        vectors += ["v(tap)", "i(Vip)"]
        control(lines, stop, vectors, name)
    else:
        control(lines, stop, vectors, name, step=SETTLE_STEP)
    return lines


def first_fb(corner, name):
    data = wave.load(corner.workdir / f"{name}.txt")
    rises = wave.crossings(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
    if len(rises) == 0:
        raise BenchError(f"{name}: no fb edge")
    return float(rises[0])


def reference_edges(first, cycles):
    """Load edge, then the grid from first."""
    if first < 12e-9:
        raise BenchError(f"first REF edge at {first * 1e9:.2f} ns falls on the load pulse")
    return [LOAD_EDGE] + [first + index * REF_PERIOD for index in range(cycles + 1)]


def read_record(corner, name):
    """Per-cycle record from REF edge 1, the first sampled edge."""
    data = wave.load(corner.workdir / f"{name}.txt")
    t, half = data["time"], corner.vdd / 2
    every_ref, every_error = measure.phase_errors(t, data["v(ref)"], data["v(fb)"], half, REF_PERIOD)
    every_ref, every_error = every_ref[1:], every_error[1:]
    cycles = int(np.count_nonzero(every_ref + REF_PERIOD < t[-1]))
    if cycles < 2 or len(every_ref) < cycles + 1:
        raise BenchError(f"{name}: fewer than two sampled reference cycles")
    ref, errors = every_ref[:cycles], every_error[:cycles]
    ones = measure.sampled_codes(t, data["v(ones_mon)"], ref + 0.45 * REF_PERIOD, tolerance=0.3)
    coarse = measure.sampled_codes(t, data["v(coarse_mon)"], ref + 0.75 * REF_PERIOD)
    fine = measure.sampled_codes(t, data["v(fine_mon)"], ref + 0.75 * REF_PERIOD)
    fb = wave.crossings(t, data["v(fb)"], half, "rise")
    fb = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < t[-1] - 0.5e-9)]
    if "v(tap)" in data:
        taps = wave.crossings(t, data["v(tap)"], half, "rise")
        counts = measure.edge_counts(taps, fb)
        periods = measure.cycle_periods(taps, ref + 0.15 * REF_PERIOD, ref + REF_PERIOD)
    else:
        # The stand-in draws no DCO edge: its count is N by construction,
        # and a cycle's period is the change of fb time over N. A cycle
        # slip leaves a cycle without an fb near REF, and no period.
        counts = np.full(len(fb) - 1, -1)
        fb_times = every_ref[:cycles + 1] + every_error[:cycles + 1]
        periods = np.diff(fb_times) / RATIO
    record = Record(ref, errors, ones, coarse, fine, counts, periods)
    if "i(vip)" in data:
        record.power = measure.supply_power(t, data["i(vip)"], corner.vdd, ref[0], ref[-1] + REF_PERIOD)
    return record


def write_record(corner, name, record, landing):
    rows = ["cycle  ref_ns  error_ps  ones  coarse  fine  position  fb_count  period_error_ps"]
    for index in range(len(record.ref)):
        count = record.counts[index] if index < len(record.counts) else -1
        rows.append(f"{index + 1:5d}  {record.ref[index] * 1e9:8.3f}  {record.errors[index] * 1e12:8.1f}  "
                    f"{record.ones[index]:4d}  {record.coarse[index]:6d}  {record.fine[index]:4d}  "
                    f"{position(record.coarse[index], record.fine[index], landing):8d}  {count:8d}  "
                    f"{(record.periods[index] - TARGET) * 1e12:15.3f}")
    text = "\n".join(rows) + "\n"
    (corner.workdir / f"{name}_record.txt").write_text(text)
    print(f"{name} record")
    print(text, end="")


def loop_run(corner, name, law, calibration, start, error, cycles, transistors, predicted_fb=None, tdc=None,
             ref_delay=0.0):
    """Start run to the first fb where none is predicted, then the loop with REF placed to give error.

    ref_delay is the time from a REF driver's input edge to its crossing.
    """
    minutes = 0.0
    if predicted_fb is None:
        probe = reference_edges(REF_PERIOD + 0.2e-9, 1)
        lines = loop_deck(corner, f"{name}_start", law, calibration, start, probe,
                          probe[0] + 2.3e-9 + (RATIO + 6) * TARGET, transistors, tdc)
        minutes += deck.run(lines, f"{name}_start", corner.workdir)
        predicted_fb = first_fb(corner, f"{name}_start")
    edges = reference_edges(predicted_fb - error - ref_delay, cycles)
    # The run goes on two DCO periods past the last fb, because the fb
    # count of the last interval needs a DCO edge after its fb edge.
    stop = edges[-1] + 1e-9 + 2 * TARGET
    lines = loop_deck(corner, name, law, calibration, start, edges, stop, transistors, tdc)
    minutes += deck.run(lines, name, corner.workdir)
    record = read_record(corner, name)
    record.minutes = minutes
    write_record(corner, name, record, calibration.boundary_x)
    return record


def transistor_failures(counts, cycles, sign_errors, judged, start_miss, ratio=RATIO):
    """What the transistor cycles got wrong, as messages; empty where they pass.

    start_miss is the first error less the planned one, in TDC steps.
    """
    counts = np.asarray(counts, int)
    failures = []
    if not abs(start_miss) <= START_MISS:
        failures.append(f"started {start_miss:+.1f} TDC steps from the planned error")
    if len(counts) < cycles:
        failures.append(f"{len(counts)} fb intervals, {cycles} needed")
    wrong = counts[counts != ratio]
    if len(wrong):
        failures.append(f"fb count {wrong[0]} where {ratio} is due")
    if judged == 0:
        failures.append("no correction large enough to judge")
    elif sign_errors:
        failures.append(f"{sign_errors} of {judged} corrections went the wrong way")
    return failures


# ======================================================================= main
def figure(name, value):
    wave.figure(name, value)


def main():
    begin = clock.time()
    corner = deck.corner()
    for path in (COSIM / "cosim_top.so", STANDINS / "dco.spice"):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    spiceinit = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    (corner.workdir / ".spiceinit").write_text(spiceinit)

    # transistor calibration and band ends
    calibration_dir = corner.workdir / "calibration"
    calibration_dir.mkdir(exist_ok=True)
    (calibration_dir / ".spiceinit").write_text(spiceinit)
    try:
        calibration = calibrate.run(corner.header, corner.netlist, corner.vdd, calibration_dir)
    except calibrate.CalibrationError as error:
        raise BenchError(f"calibration: {error}") from None
    figure("calibration_minutes", calibration.minutes)
    figure("calibration_cpu_minutes", calibration.cpu_minutes)
    if calibration.x_code is None:
        raise BenchError("calibration found no X, so the loop may not cross a band")
    landing = calibration.boundary_x
    law = BandLaw(complete_bands(calibration.periods))
    coarse, fine = law.lock(TARGET)
    figure("x_code", calibration.x_code)
    for name, code in calibration.near.items():
        figure(f"x_near_{name}", code)

    # lock estimate at the bench's own step
    # The calibration times its periods at a longer step, which lengthens
    # them, so its law places the lock only roughly. Every period of the
    # law below comes from this bench's decks.
    guess = int(round(min(max(fine, 0), deck.FINE_MAX)))
    cpu = deck.child_cpu()
    probe, probe_minutes = probe_period(corner, (coarse, guess))
    slope = (law.period(coarse, 0) - law.period(coarse, deck.FINE_MAX)) / deck.FINE_MAX
    fine = refined_fine(guess, probe, TARGET, slope)
    figure("probe_minutes", probe_minutes)
    figure("probe_cpu_minutes", deck.child_cpu() - cpu)
    figure("probe_period_ps", probe * 1e12)
    figure("probe_f", guess)

    # local fine gain, divider latency and the ends of the bands the loop uses
    centre = int(round(min(max(fine, FINE_SPAN), deck.FINE_MAX - FINE_SPAN)))
    band_range = [band for band in (coarse - 1, coarse, coarse + 1) if 0 <= band <= deck.COARSE_MAX]
    start_coarse = choose_start(band_range, (coarse, centre), landing).coarse
    cpu = deck.child_cpu()
    fit = fit_run(corner, (coarse, centre), fit_codes(coarse, centre, start_coarse))
    figure("fit_cpu_minutes", deck.child_cpu() - cpu)
    law = BandLaw(fit.periods)
    coarse, fine = law.lock(TARGET)
    fine_step = law.local_step(coarse, centre)
    figure("fit_minutes", fit.minutes)
    figure("lock_k", coarse)
    figure("lock_f", fine)
    figure("fine_step_ps", fine_step * 1e12)
    figure("divider_latency_ps", fit.latency * 1e12)

    # TDC step and offset on transistors
    cpu = deck.child_cpu()
    tdc_step, tdc_offset, ref_delay, tdc_minutes = tdc_fit_run(corner)
    figure("tdc_fit_minutes", tdc_minutes)
    figure("tdc_fit_cpu_minutes", deck.child_cpu() - cpu)
    figure("tdc_step_ps", tdc_step * 1e12)
    figure("tdc_offset_ps", tdc_offset * 1e12)
    figure("ref_delay_ps", ref_delay * 1e12)
    figure("loop_gain", measure.loop_gain(ALPHA_WORD / 256, RATIO, fine_step, tdc_step))
    figure("alpha_code", ALPHA_WORD)
    figure("beta_code", BETA_WORD)

    # settling run on the fitted stand-ins
    start = choose_start(law.bands, (coarse, fine), landing)
    # The model ignores cycle slips, so the run is twice its estimate.
    cycles = 2 * settling_cycles(start.distance, fine_step, tdc_step, limit=SETTLE_MAX) + SETTLED
    cycles = min(SETTLE_MAX, max(SETTLE_MIN, cycles))
    figure("settle_k_start", start.coarse)
    figure("settle_f_start", start.fine)
    figure("settle_start_distance", start.distance)
    # The stand-in's first fb comes a quarter cycle before its Nth cycle.
    first = ENABLE_AT + DRIVER_DELAY + (RATIO - 0.25) * law.period(start.coarse, start.fine)
    cpu = deck.child_cpu()
    settle = loop_run(corner, "settle", law, calibration, (start.coarse, start.fine), start.sign * START_ERROR,
                      cycles, transistors=False, predicted_fb=first, tdc=(tdc_step, tdc_offset))
    settled_at = measure.settling_cycle(settle.errors - tdc_offset, 2 * tdc_step)
    pulling, settled_crossings = measure.crossings_split(settle.coarse)
    figure("settle_minutes", settle.minutes)
    figure("settle_cpu_minutes", deck.child_cpu() - cpu)
    figure("settle_cycles", len(settle.ref))
    figure("settle_start_error_ps", settle.errors[0] * 1e12)
    figure("settle_settled_cycle", settled_at if settled_at is not None else len(settle.ref))
    figure("final_error_ps", measure.final_error(settle.errors) * 1e12)
    figure("settle_final_offset_ps", float(np.mean(measure.settled_window(settle.errors))) * 1e12)
    figure("settle_period_error_ps", float(np.max(np.abs(settle.periods[-SETTLED:] - TARGET))) * 1e12)
    figure("band_crossings", measure.band_crossings(settle.coarse))
    outside = sorted(set(int(code) for code in settle.coarse) - set(law.bands))
    if outside:
        raise BenchError(f"settling run reached band {outside[0]}, which the stand-in's law does not hold")
    figure("settle_pull_in_crossings", pulling)
    figure("settle_settled_crossings", settled_crossings)

    # ten cycles on transistors from the lock code
    lock_fine = int(round(fine))
    predicted = predicted_first_fb(fit, law, (coarse, lock_fine))
    error = tdc_offset + LOCK_STEPS * tdc_step
    cpu = deck.child_cpu()
    locked = loop_run(corner, "transistor", law, calibration, (coarse, lock_fine), error,
                      LOCK_CYCLES, transistors=True, predicted_fb=predicted, ref_delay=ref_delay)
    steps = measure.decoded_errors(locked.ones)
    expected = measure.expected_changes(steps, ALPHA_WORD, BETA_WORD)[:-1]
    places = np.array([position(k, f, landing) for k, f in zip(locked.coarse, locked.fine)])
    sign_errors, judged = measure.sign_errors(expected, np.diff(places), np.diff(locked.periods))
    figure("transistor_minutes", locked.minutes)
    figure("transistor_cpu_minutes", deck.child_cpu() - cpu)
    figure("transistor_cycles", len(locked.ref))
    figure("transistor_start_error_ps", locked.errors[0] * 1e12)
    figure("transistor_planned_error_ps", error * 1e12)
    start_miss = (locked.errors[0] - error) / tdc_step
    figure("transistor_start_miss_steps", start_miss)
    figure("transistor_final_error_ps", float(np.nanmax(np.abs(locked.errors))) * 1e12)
    figure("transistor_count_errors", int(np.count_nonzero(locked.counts != RATIO)) + max(0, LOCK_CYCLES - len(locked.counts)))
    figure("transistor_corrections", judged)
    figure("transistor_sign_errors", sign_errors if judged else LOCK_CYCLES)
    figure("transistor_period_error_ps", float(np.max(np.abs(locked.periods - TARGET))) * 1e12)

    # power, analog from the transistor run and logic from the netlist
    logic_begin = clock.time()
    try:
        logic = logic_power.logic_power_mw(corner.workdir)
    except logic_power.PowerError as error:
        raise BenchError(f"logic power: {error}") from None
    figure("logic_minutes", (clock.time() - logic_begin) / 60)
    figure("power_mw_analog", locked.power * 1e3)
    figure("power_mw_logic", logic)
    figure("power_mw", locked.power * 1e3 + logic)
    figure("minutes", (clock.time() - begin) / 60)
    figure("cpu_minutes", deck.child_cpu())

    # The transistor cycles must count N and correct the right way, or
    # the settling run's figures do not stand for the circuit.
    failures = transistor_failures(locked.counts, LOCK_CYCLES, sign_errors, judged, start_miss)
    if failures:
        raise BenchError("transistor run: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)
