#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# glitch_bench.py: DCO code changes swept around the capture edge
# ---------------------------------------------------------------------------
"""Command bench dco_glitch: python3 scripts/glitch_bench.py

A DCO with a load port has its load edge placed against the capture edge
and the code bus changing BUS_DELAY later, as behind the code register.
"""
import csv
import re
import sys
from concurrent import futures
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck as dk  # noqa: E402
import glitch_measure as measure  # noqa: E402
import waveform as wave  # noqa: E402

ROOT = dk.ROOT

# ======================================================================= settings
SPINE_LOAD = 150e-15
START      = 0.2e-9
STEPS      = 50
TOP        = 29
SLOWEST    = 2.5e-9
OFFSETS    = {"top": (-20e-12, 20e-12), "middle": (0.0,), "bottom": (0.0,)}
SKEW       = 50e-12
BUS_DELAY  = 0.3e-9
LEAD       = 2.5
# Two decks at a time (up to 1.5 GB each). CI runs six benches at once on
# eight cores, so a second deck uses a core that would stand idle; three
# decks a bench, with every bench at once, ran the machine out of memory.
JOBS       = 2

# Gate-delay scale of each process against tt, used only to size runs.
PROCESS_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.8}

# Edges that sample an asynchronous input, by the kind of code input.
CAPTURE = {
    "load": (("ring_in", "fall"),),
    "bus":  (("ring_in", "fall"), ("ring_in", "rise")),
}

# Periods from a change to the first acting traversal, by the kind of input.
LATENCY = {"load": 5.5, "bus": 1.5}

# Periods after the latency before the next change of a run, and before the
# end of the run after its last change. Every change window of the CI run at
# commit 906fa7c closed within 6.2 periods of its change, and judge() fails
# a window that outlasts the run.
SPACING = 3.5
TAIL    = 2.0


# ======================================================================= DCO netlist
def dco_path():
    return ROOT / "spice" / "dco.spice"


def dco_ports(path):
    """Port list of the dco subcircuit."""
    text = Path(path).read_text()
    found = re.search(r"^\.subckt\s+dco\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise dk.BenchError(f"{path}: no .subckt dco")
    return found.group(1).replace("\n+", " ").split()


def instance(ports):
    """Instance line of the dco and the kind of its code input."""
    known = set(dk.CODE_PINS) | {"en", "load", "out", "tap", "VDD", "VSS"}
    unknown = [port for port in ports if port not in known]
    missing = [pin for pin in dk.CODE_PINS if pin not in ports]
    if unknown or missing:
        raise dk.BenchError(f"dco ports do not match the code pins: unknown {unknown}, missing {missing}")
    nodes = ["0" if port == "VSS" else port for port in ports]
    return "Xdco " + " ".join(nodes) + " dco", "load" if "load" in ports else "bus"


# ======================================================================= estimates
def estimate(coarse, fine, scale):
    """Period from the tt schematic, scaled, only to size runs."""
    return scale * (0.85e-9 + (30 - coarse) * 0.165e-9 + 0.28e-9 * (1 - fine / 511))


def cell_of(pin):
    found = re.fullmatch(r"pass(\d+)", pin)
    return int(found.group(1)) if found else None


def decision_node(pin, new_bit):
    """Node whose crossing marks the moment a traversal has used the bit."""
    cell = cell_of(pin)
    if cell is None:
        return "line_in"
    if new_bit == 0:
        return "ring_in" if cell == 0 else f"ret{cell}"
    return "line_in" if cell == 0 else f"fwd{cell}"


def window_nodes(pin, new_bit):
    """Nodes whose edges open and close the window in which the bit may change."""
    cell = cell_of(pin)
    if cell is None:
        return "line_in", "ring_out"
    forward = "line_in" if cell == 0 else f"fwd{cell}"
    if new_bit == 0:
        return ("ring_in" if cell == 0 else f"ret{cell}"), forward
    return forward, forward


def changed(old, new):
    old_bits, new_bits = dk.code_bits(*old), dk.code_bits(*new)
    return [pin for pin in dk.CODE_PINS if old_bits[pin] != new_bits[pin]]


# ======================================================================= deck
class Plan:
    """Code events of one run: a start code and changes (time, code, skew)."""

    def __init__(self, name, first, step):
        self.name, self.first, self.step = name, first, step
        self.period = step * STEPS
        self.changes = []
        self.stop = 0.0

    def change(self, when, code, skew=0.0):
        self.changes.append((when, code, skew))

    def events(self, kind):
        """(time, bit) events of every driven input."""
        levels = dk.code_bits(*self.first)
        events = {pin: [(0.0, levels[pin])] for pin in dk.CODE_PINS}
        events["en"] = [(0.0, 0), (START, 1)]
        if kind == "load":
            events["load"] = [(0.0, 0)]
        for when, code, skew in self.changes:
            bus = when + (BUS_DELAY if kind == "load" else 0.0)
            for pin, bit in dk.code_bits(*code).items():
                shift = skew / 2 if cell_of(pin) is not None else -skew / 2
                events[pin].append((bus + shift, bit))
            if kind == "load":
                events["load"] += [(when, 1), (when + 2 * self.period, 0)]
        return events

    def probes(self):
        nodes = {"ring_out", "ring_in", "line_in"}
        codes = [self.first] + [code for _, code, _ in self.changes]
        for old, new in zip(codes, codes[1:]):
            for pin in changed(old, new):
                nodes.add(f"code_{pin}")
                bit = dk.code_bits(*new)[pin]
                nodes.update({decision_node(pin, bit), *window_nodes(pin, bit)})
        return [f"v(xdco.{node})" for node in sorted(nodes)] + ["v(spine)", "v(tap)"]


def build(corner, line, kind, plans, name, first=0):
    deck = dk.Deck(f"vertile dco_glitch: {name}", corner.vdd)
    deck.include(corner.header, corner.netlist, dco_path())
    deck.section("supply")
    deck.add("Vdd VDD 0 {vdd}")
    deck.section("DCO and loads")
    deck.add(line,
             "Xbuffer out spine VDD 0 clk_buffer",
             f"Cspine spine 0 {SPINE_LOAD:g}",
             "Xretime tap 0 retime_q VDD 0 retime_flop",
             f"Xdivider_clock tap 0 0 VDD VDD divider_clock {dk.DRIVER}")
    deck.section("drivers")
    for node, events in plans[0].events(kind).items():
        deck.driver(node, events)

    # Every instant has an edge in flight, so the step is set by truncation
    # error. Device bypass skips the devices whose terminals have not moved,
    # mostly the idle code flops, and saves a quarter to a third of the time.
    deck.add("", ".option method=trap trtol=1 klu bypass=1")
    probes = sorted({probe for plan in plans for probe in plan.probes()})
    commands = [f"save {' '.join(probes)}"]
    for index, plan in enumerate(plans):
        commands += [deck.alter(node, events) for node, events in plan.events(kind).items()]
        commands += [f"tran {plan.step:.4g} {plan.stop:.6g} 0 {plan.step:.4g}",
                     f"wrdata {name}{first + index}.txt {' '.join(plan.probes())}", "destroy all"]
    deck.control(*commands)
    return deck


def simulate(corner, line, kind, plans, name):
    """Every plan's waveform, the plans split into up to JOBS decks run side by side.

    The minutes returned are the CPU time of the finished ngspice runs.
    """
    size = -(-len(plans) // JOBS)
    parts = [(first, plans[first:first + size]) for first in range(0, len(plans), size)]
    before = dk.child_cpu()
    with futures.ThreadPoolExecutor(JOBS) as pool:
        list(pool.map(
            lambda part: dk.run(build(corner, line, kind, part[1], name, part[0]), f"{name}_{part[0]}", corner.workdir),
            parts))
    return [wave.load(corner.workdir / f"{name}{index}.txt") for index in range(len(plans))], dk.child_cpu() - before


# ======================================================================= bands
def bands_of(scale):
    """Top, middle and bottom bands of the 400 to 800 MHz range, by the estimate."""
    bottom = max(coarse for coarse in range(30) if estimate(coarse, 511, scale) >= SLOWEST)
    return {"bottom": bottom, "middle": (bottom + TOP) // 2, "top": TOP}


# ======================================================================= references
def ring_edges(data, node, vdd):
    return measure.edges(data["time"], data[f"v(xdco.{node})"], vdd / 2)


def start_runs(corner, line, kind, codes, scale, name):
    """Waveform and period of each code, run from the start.

    codes maps each code to the time step of its band, which the runs that
    start from it keep, so that they repeat this one up to their first change.
    """
    plans = []
    for code, step in codes.items():
        period = estimate(*code, scale)
        plan = Plan(f"{code}", code, step)
        plan.stop = START + (LEAD + 2.5) * period
        plans.append(plan)
    waves, minutes = simulate(corner, line, kind, plans, name)
    found = {}
    for code, data in zip(codes, waves):
        edges = ring_edges(data, "ring_out", corner.vdd)
        found[code] = (data, measure.mean_period(edges, START + estimate(*code, scale), 2))
    return found, minutes


# ======================================================================= sweep
def capture_edge(data, node, direction, after, vdd):
    found = wave.crossings(data["time"], data[f"v(xdco.{node})"], vdd / 2, direction)
    return measure.first_after(found, after)


def sweep_plans(kind, bands, starts, periods, vdd):
    """Carries and borrows at each capture edge and offset, and one single-band
    step up and back, in every band."""
    plans, cases = [], []
    for place, coarse in bands.items():
        x = periods["x"][coarse]
        low, comp, up = (coarse, 511), (coarse + 1, x), (coarse + 1, 511)
        runs = []
        for capture in CAPTURE[kind]:
            for index, offset in enumerate(OFFSETS[place]):
                skew = SKEW if index % 2 == 0 else -SKEW
                runs.append((["carry"], low, [comp], capture, offset, skew))
                runs.append((["borrow"], comp, [low], capture, offset, -skew))
        runs.append((["step_up", "step_down"], low, [up, low], CAPTURE[kind][0], 0.0, SKEW))

        for names, first, codes, (node, direction), offset, skew in runs:
            data = starts[first]
            step = periods["step"][coarse]
            plan = Plan(f"{names[0]}{coarse}", first, step)
            when = capture_edge(data, node, direction, START + LEAD * periods[first], vdd) + offset
            chain = [first] + codes
            run_cases = []
            for index, (old, new) in enumerate(zip(chain, chain[1:])):
                controlled = index == 0
                plan.change(when, new, skew if controlled else -skew)
                run_cases.append((names[index], coarse, old, new, periods,
                                  f"{node} {direction}" if controlled else "none",
                                  offset if controlled else None, skew if controlled else -skew))
                after = SPACING if index < len(codes) - 1 else TAIL
                when += (LATENCY[kind] + after) * max(periods[old], periods[new])
            plan.stop = when
            plans.append(plan)
            cases.append(run_cases)
    return plans, cases


def judge(data, plan, cases, vdd):
    """Figures of each change of one run."""
    time, half = data["time"], vdd / 2
    starts = ring_edges(data, "ring_out", vdd)
    spine = measure.edges(time, data["v(spine)"], half)
    tap = measure.edges(time, data["v(tap)"], half)
    spine_delay = measure.output_delay(starts, spine)
    tap_delay = measure.output_delay(starts, tap)
    rows = []
    bounds = [when for when, _, _ in plan.changes] + [plan.stop]
    for (when, _, _), following, case in zip(plan.changes, bounds[1:], cases):
        kind, coarse, old, new, periods, capture, offset, skew = case
        new_bits = dk.code_bits(*new)
        bits, margins = [], []
        for pin in changed(old, new):
            settle = measure.first_after(
                wave.crossings(time, data[f"v(xdco.code_{pin})"], half, "rise" if new_bits[pin] else "fall"), when)
            if settle > following:
                raise measure.MeasureError(f"{plan.name}: code_{pin} did not change before {following:.4g} s")
            bits.append((settle, ring_edges(data, decision_node(pin, new_bits[pin]), vdd)))
            opening, closing = (ring_edges(data, node, vdd) for node in window_nodes(pin, new_bits[pin]))
            margins.append(measure.window_margin(settle, opening, closing))
        first, last = measure.change_span(starts, bits)
        row = {"case": kind, "band": coarse, "old": "{}/{}".format(*old), "new": "{}/{}".format(*new), "capture": capture,
               "offset_ps": None if offset is None else offset * 1e12, "skew_ps": skew * 1e12,
               "split": last - first, "margin_ps": min(margins) * 1e12}
        share = 100.0 / periods[new]
        for output, edges, delay in (("spine", spine, spine_delay), ("tap", tap, tap_delay)):
            start, stop = measure.window(starts, first, last, delay)
            if stop > following:
                raise measure.MeasureError(f"{plan.name}: the change window outlasts its dwell")
            row[f"{output}_pct"] = share * measure.shortest_pulse(time, data[f"v({output})"], half, start, stop)
            error = measure.period_error(edges, start, stop, periods[old], periods[new])
            row[f"{output}_error_ps"] = error * 1e12
            if output == "spine":
                row["old_definition_pct"] = share * measure.shortest_pulse(time, data["v(spine)"], half,
                                                                           when, stop)
        rows.append(row)
    return rows


# ======================================================================= bench
def bench():
    corner = dk.corner()
    scale = PROCESS_SCALE.get(corner.process, 1.4)
    line, kind = instance(dco_ports(dco_path()))
    bands = bands_of(scale)

    periods = {"x": {}, "step": {coarse: estimate(coarse + 1, 511, scale) / STEPS for coarse in bands.values()}}
    codes = {}
    for coarse in sorted(bands.values(), reverse=True):
        for upper, fine in ((0, 511), (1, 0), (1, 511)):
            codes[(coarse + upper, fine)] = periods["step"][coarse]
    found, minutes = start_runs(corner, line, kind, codes, scale, "start")
    for coarse in bands.values():
        periods["x"][coarse] = measure.compensation(found[(coarse, 511)][1], found[(coarse + 1, 0)][1],
                                                    found[(coarse + 1, 511)][1])
    compensated = {(coarse + 1, periods["x"][coarse]): periods["step"][coarse] for coarse in bands.values()}
    more, more_minutes = start_runs(corner, line, kind, compensated, scale, "compensated")
    found.update(more)
    minutes += more_minutes
    starts = {code: data for code, (data, _) in found.items()}
    periods.update({code: period for code, (_, period) in found.items()})

    plans, cases = sweep_plans(kind, bands, starts, periods, corner.vdd)
    waves, sweep_minutes = simulate(corner, line, kind, plans, "sweep")
    minutes += sweep_minutes

    rows = []
    for data, plan, case in zip(waves, plans, cases):
        rows += judge(data, plan, case, corner.vdd)
    with open(corner.workdir / "changes.csv", "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    def worst(key, selected=rows, pick=min):
        return pick(row[key] for row in selected)

    for place, coarse in bands.items():
        wave.figure(f"glitch_band_{place}", coarse)
        wave.figure(f"glitch_x_{place}", periods["x"][coarse])
        for name in ("carry", "borrow", "step_up", "step_down"):
            chosen = [row for row in rows if row["band"] == coarse and row["case"] == name]
            wave.figure(f"min_pulse_{name}_{place}_pct",
                        min(worst("spine_pct", chosen), worst("tap_pct", chosen)))
    wave.figure("min_pulse_spine_pct", worst("spine_pct"))
    wave.figure("min_pulse_tap_pct", worst("tap_pct"))
    wave.figure("min_pulse_pct", min(worst("spine_pct"), worst("tap_pct")))
    wave.figure("min_pulse_old_definition_pct", worst("old_definition_pct"))
    for name in ("carry", "borrow"):
        chosen = [row for row in rows if row["case"] == name]
        wave.figure(f"period_error_{name}_ps",
                    max(worst("spine_error_ps", chosen, max), worst("tap_error_ps", chosen, max)))
    wave.figure("split_traversals_max", worst("split", pick=max))
    wave.figure("select_margin_ps", worst("margin_ps"))
    wave.figure("glitch_changes", len(rows))
    wave.figure("glitch_minutes", minutes)


def main():
    try:
        bench()
    except (dk.BenchError, measure.MeasureError, wave.WaveError, OSError, KeyError) as error:
        sys.exit(f"glitch_bench: {error}")


if __name__ == "__main__":
    main()
