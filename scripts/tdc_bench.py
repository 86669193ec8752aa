#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tdc_bench.py: TDC step, linearity, offset and full-scale bench
# ---------------------------------------------------------------------------
"""Bench tdc, run by signoff at each corner from the project root.

fb and ref reach the TDC through kit inverters, and every output drives a
kit inverter and 3 fF of route. A short first run times the line and the
strobe path with fb 1 ns early, and sets the grid of leads from it. Every
later pass starts with a full-scale read and then takes its grid points in
falling order of lead, as a sweep would, at the same cycle and fb width
throughout.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import tdc_measure as measure  # noqa: E402
import waveform as wave  # noqa: E402

# ======================================================================= settings
EDGE         = 100e-12
FIRST        = 3e-9
SPACING      = 16e-9
FB_HOLD      = 4e-9
REF_HIGH     = 3e-9
LINE_STOP    = 6e-9
STEP_LSB     = 0.1      # dnl_lsb read to one step below and dnl_bound_lsb, at most 0.15 LSB, above
COARSE       = 8
MARGIN_LSB   = 2.5
MAX_PASSES   = 10
DRIVER       = "sky130_fd_sc_hd__inv_2"
LOAD         = "sky130_fd_sc_hd__inv_1"
ROUTE        = "3f"

QS = [f"v(q{bit})" for bit in range(measure.BITS)]
EDGE_NODES = ["v(fb)", "v(ref)", "v(xtdc.strobe)"]
LINE_NODES = EDGE_NODES + ["v(xtdc.rise1)", "v(xtdc.fall1)", "v(xtdc.rise31)", "v(xtdc.fall31)"]


# ======================================================================= deck
def drive(levels, vdd):
    """PWL text of a source from (time, level) changes, each ramped over EDGE."""
    points = [(0.0, levels[0][1])]
    for when, level in levels[1:]:
        if when < points[-1][0] + EDGE:
            raise deck.BenchError(f"source changes at {when:.4g} s before its last ramp ends")
        points += [(when, points[-1][1]), (when + EDGE, level)]
    return " ".join(f"{time:.12g} {level:.4g}" for time, level in points)


def wrap(text, width=100):
    """Continuation lines of at most width characters."""
    lines, line = [], "+"
    for word in text.split():
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def circuit(corner, title, fb_rises, fb_falls, ref_rises, ref_falls):
    """TDC with its drivers and loads; the driver inputs idle high, so fb and ref idle low."""
    vdd = corner.vdd
    fb_levels = [(0.0, vdd)] + sorted([(t, 0.0) for t in fb_rises] + [(t, vdd) for t in fb_falls])
    ref_levels = [(0.0, vdd)] + sorted([(t, 0.0) for t in ref_rises] + [(t, vdd) for t in ref_falls])
    netlist = deck.Deck(title, vdd)
    netlist.include(corner.header, corner.netlist, deck.ROOT / "spice" / "tdc.spice")
    netlist.section("supply")
    netlist.add(f"vdd VDD 0 {vdd}")
    netlist.section("sources")
    netlist.add("vfb fbsrc 0 PWL(", *wrap(drive(fb_levels, vdd) + " )"))
    netlist.add("vref refsrc 0 PWL(", *wrap(drive(ref_levels, vdd) + " )"))
    netlist.section("drivers")
    netlist.add(f"xdrvfb  fbsrc  0 0 VDD VDD fb  {DRIVER}",
                f"xdrvref refsrc 0 0 VDD VDD ref {DRIVER}")
    netlist.section("TDC")
    outputs = " ".join(f"q{bit}" for bit in range(measure.BITS - 1, -1, -1))
    netlist.add(f"xtdc fb ref {outputs} VDD 0 tdc")
    netlist.section("logic inputs and route")
    for bit in range(measure.BITS):
        netlist.add(f"xload{bit} q{bit} 0 0 VDD VDD load{bit} {LOAD}",
                    f"cload{bit} q{bit} 0 {ROUTE}")
    netlist.section("run")
    # KLU runs a sample in about 2.2 s at tt. reltol=1e-4 doubles that and
    # moves no threshold near code 16 by more than 4.5 ps. trtol=10 saves 7 %
    # and moves them by up to 6 ps. Device bypass takes the same time steps,
    # moves no lead by more than 0.4 ps and saves a fifth of the CPU time.
    netlist.add(".option method=trap klu bypass=1")
    return netlist


# ======================================================================= line
def line_estimate(corner):
    """Step and lead range of the line, from one read with fb 1 ns early."""
    netlist = circuit(corner, "vertile tdc: line timing",
                      [FIRST - 1e-9], [FIRST + FB_HOLD], [FIRST], [FIRST + EDGE + REF_HIGH])
    netlist.add(".save " + " ".join(LINE_NODES))
    netlist.control(f"tran 10p {LINE_STOP:.4g} 0 250p", f"wrdata tdc_line.txt {' '.join(LINE_NODES)}")
    before = deck.child_cpu()
    deck.run(netlist, "tdc_line", corner.workdir)
    minutes = deck.child_cpu() - before
    data = wave.load(corner.workdir / "tdc_line.txt")
    return timing(data, corner.vdd), minutes


def first_cross(time, value, level, name):
    found = wave.crossings(time, value, level, "rise")
    if not len(found):
        raise measure.TdcError(f"{name} never rises in the line timing run")
    return found[0]


def timing(data, vdd):
    """Grid and cycle of the sweep from the line timing run.

    Slice 0 decides about 2 LSB later than the crossing of its rails reaches
    the strobe, and the thresholds spread a little wider than the line, so
    the grid runs 2.5 LSB past both estimated ends. fb stays high until the
    strobe of its earliest sample has decided, and its falling edge must
    have left the line before the strobe of the next sample, whose fb may be
    late by half the range.
    """
    time, half = data["time"], 0.5 * vdd
    fb = first_cross(time, data["v(fb)"], half, "fb")
    ref = first_cross(time, data["v(ref)"], half, "ref")
    strobe = first_cross(time, data["v(xtdc.strobe)"], half, "strobe")
    second = first_cross(time, data["v(xtdc.rise1)"] - data["v(xtdc.fall1)"], 0.0, "slice 1 crossing")
    last = first_cross(time, data["v(xtdc.rise31)"] - data["v(xtdc.fall31)"], 0.0, "slice 31 crossing")
    settle = strobe - ref
    lsb = (last - second) / 30
    if not 1e-12 < lsb < 200e-12 or settle <= 0:
        raise measure.TdcError(f"line timing gives a step of {lsb * 1e12:.3g} ps and a strobe {settle * 1e12:.3g} ps after ref")
    low = second - lsb - fb - settle - 2 * lsb
    high = low + 32 * lsb
    step = math.floor(lsb * STEP_LSB * 1e13) * 1e-13
    first = high + MARGIN_LSB * lsb
    points = math.floor((first - low + MARGIN_LSB * lsb) / step)
    points = COARSE * math.ceil(points / COARSE)
    fb_width = math.floor((first + settle + 300e-12) * 1e11 + 1) * 1e-11
    period = math.floor((fb_width - (first - points * step) - settle + 36 * lsb + 200e-12) * 1e11 + 1) * 1e-11
    return {"lsb": lsb, "step": step, "first": first, "points": points,
            "fb_width": fb_width, "period": period}


# ======================================================================= passes
def schedule(grid, points, full_scale):
    """Source edges of one pass: full-scale reads, then the grid points in order."""
    fb_rises, fb_falls, ref_rises, ref_falls = [], [], [], []
    for index, lead in enumerate(full_scale):
        start = FIRST + index * SPACING
        fb_rises.append(start - lead)
        fb_falls.append(start + FB_HOLD)
        ref_rises.append(start)
        ref_falls.append(start + EDGE + REF_HIGH)
    begin = FIRST + len(full_scale) * SPACING
    for index, point in enumerate(points):
        start = begin + index * grid["period"]
        rise = start - (grid["first"] - point * grid["step"])
        fb_rises.append(rise)
        fb_falls.append(rise + EDGE + grid["fb_width"])
        ref_rises.append(start)
        ref_falls.append(start + EDGE + 0.5 * grid["period"])
    stop = begin + len(points) * grid["period"] + 1e-9
    return (fb_rises, fb_falls, ref_rises, ref_falls), stop


def run_pass(corner, grid, index, points, full_scale):
    """One transient of full-scale reads and grid points; writes its plan and waveforms."""
    points = sorted(points)
    edges, stop = schedule(grid, points, full_scale)
    netlist = circuit(corner, f"vertile tdc: pass {index}", *edges)
    netlist.add(".save " + " ".join(EDGE_NODES + QS))
    netlist.control(f"tran 50p {stop:.6g} 0 250p",
                    f"wrdata {measure.EDGES.format(index)} {' '.join(EDGE_NODES)}",
                    f"linearize {' '.join(QS)}",
                    f"wrdata {measure.OUTPUTS.format(index)} {' '.join(QS)}")
    plan = [-1] * len(full_scale) + points
    (corner.workdir / measure.PLAN.format(index)).write_text("\n".join(str(point) for point in plan) + "\n")
    before = deck.child_cpu()
    deck.run(netlist, f"tdc_pass{index}", corner.workdir)
    return deck.child_cpu() - before


def main():
    try:
        corner = deck.corner()
        for old in corner.workdir.glob(measure.PLAN.format("*")):
            old.unlink()
        grid, minutes = line_estimate(corner)
        wave.figure("grid_step_ps", grid["step"] * 1e12)
        wave.figure("grid_points", grid["points"] + 1)

        # every eighth grid point, then every edge to two points, then the edges that set the figures to one
        points = list(range(0, grid["points"] + 1, COARSE))
        if points[-1] != grid["points"]:
            raise measure.TdcError("the grid does not end on a coarse point")
        minutes += run_pass(corner, grid, 0, points, measure.FULL_SCALE_LEADS)
        index = 1
        while True:
            sampled, leads, words = measure.read_passes(corner.workdir)
            sweep = sampled >= 0
            extra = measure.refine(sampled[sweep], words[sweep].sum(axis=1), measure.FINE)
            if not extra:
                break
            if index >= MAX_PASSES:
                raise measure.TdcError(f"code edges still unresolved after {MAX_PASSES} passes")
            minutes += run_pass(corner, grid, index, extra, measure.FULL_SCALE_LEADS[:1])
            index += 1

        figures = measure.grid_figures(sampled, leads, words)
        figures["passes"] = index
        figures["ngspice_minutes"] = minutes
        for name, value in figures.items():
            wave.figure(name, value)
    except (deck.BenchError, measure.TdcError, wave.WaveError) as error:
        print(f"tdc_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
