# ---------------------------------------------------------------------------
# deck.py: DCO codes, deck writing and ngspice runs
# ---------------------------------------------------------------------------
"""One place for what every command bench shares.

The DCO's code pins and their levels, the signoff environment, a deck
writer with kit-inverter drivers, and the rule that decides whether an
ngspice run failed.
"""
import os
import re
import resource
import subprocess
import time as clock
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DRIVER = "sky130_fd_sc_hd__inv_1"


class BenchError(Exception):
    pass


# ======================================================================= codes
COARSE_MAX = 30
FINE_MAX   = 511

# The fine code is FINE_BINARY binary bits under FINE_SEGMENTS thermometer
# segments, each segment worth 2^FINE_BINARY units.
FINE_BINARY   = 5
FINE_SEGMENTS = 15

# Code pins of the dco subcircuit, in its port order.
PASS_PINS = [f"pass{index}" for index in range(COARSE_MAX - 1, -1, -1)]
FINE_PINS = ([f"seg{index}" for index in range(FINE_SEGMENTS - 1, -1, -1)]
             + [f"fine{bit}" for bit in range(FINE_BINARY - 1, -1, -1)])
CODE_PINS = PASS_PINS + FINE_PINS


def pass_bits(coarse):
    """Thermometer word of band K: pass[i] = 1 for i < 30 - K."""
    if not isinstance(coarse, int) or not 0 <= coarse <= COARSE_MAX:
        raise BenchError(f"coarse code {coarse!r} out of 0..{COARSE_MAX}")
    return {f"pass{index}": int(index < COARSE_MAX - coarse) for index in range(COARSE_MAX)}


def fine_bits(fine):
    """Levels of the fine pins for code F: seg[j] = 1 for j < F >> FINE_BINARY."""
    if not isinstance(fine, int) or not 0 <= fine <= FINE_MAX:
        raise BenchError(f"fine code {fine!r} out of 0..{FINE_MAX}")
    levels = {f"seg{index}": int(index < fine >> FINE_BINARY) for index in range(FINE_SEGMENTS)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(FINE_BINARY)})
    return levels


def fine_carries():
    """Adjacent fine codes at every carry: binary carries, segment steps and both ends."""
    pairs = [(0, 1)]
    pairs += [((1 << bit) - 1, 1 << bit) for bit in range(1, FINE_BINARY)]
    if FINE_SEGMENTS:
        unit = 1 << FINE_BINARY
        pairs += [(index * unit - 1, index * unit) for index in range(1, FINE_SEGMENTS + 1)]
    else:
        top = 1 << (FINE_BINARY - 1)
        pairs += [(top + (1 << bit) - 1, top + (1 << bit)) for bit in range(1, FINE_BINARY - 1)]
    pairs.append((FINE_MAX - 1, FINE_MAX))
    return sorted(set(pairs))


def code_bits(coarse, fine):
    """Level of every code pin of the dco for the code (K, F)."""
    levels = pass_bits(coarse)
    levels.update(fine_bits(fine))
    return levels


def code_pins(prefix=""):
    """Code pins in port order, each with an optional prefix."""
    return [f"{prefix}{pin}" for pin in CODE_PINS]


def subckt_ports(path, name):
    """Ports of a subcircuit, in order, from its .subckt line and continuations."""
    words, reading = [], False
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0].lower() == ".subckt" and len(parts) > 1 and parts[1] == name:
            words, reading = parts[2:], True
        elif reading and parts[0] == "+":
            words += parts[1:]
        elif reading:
            break
    ports = [word for word in words if "=" not in word]
    if not ports:
        raise BenchError(f"{path}: no subcircuit {name}")
    return ports


# ======================================================================= environment
@dataclass
class Corner:
    header:  Path
    netlist: Path
    workdir: Path
    vdd:     float
    name:    str
    process: str
    temp:    float
    seed:    int


def corner():
    """The run's corner and files, from the signoff environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
        seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    except ValueError as error:
        raise BenchError(f"unreadable signoff setting: {error}") from None
    paths = [Path(os.environ[name]) for name in names[:3]]
    for path in paths[:2]:
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return Corner(*paths, vdd, os.environ.get("SIGNOFF_CORNER", ""),
                  os.environ.get("SIGNOFF_PROCESS", ""), temp, seed)


# ======================================================================= decks
def pwl_points(vdd, events, edge):
    """PWL text of a driver input for (time, bit) events; the bit is the driver's output."""
    points = []
    for when, bit in events:
        value = 0.0 if bit else vdd
        if not points:
            points.append((0.0, value))
        elif value != points[-1][1]:
            points += [(when, points[-1][1]), (when + edge, value)]
    if not points:
        raise BenchError("a driver needs at least one event")
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


ALTER_LIMIT = 400


class Deck:
    """Lines of one ngspice deck."""

    def __init__(self, title, vdd):
        if not title.strip():
            raise BenchError("a deck needs a title line")
        self.vdd = vdd
        self.lines = [title, ""]

    def add(self, *lines):
        self.lines += lines

    def section(self, name):
        self.add("", f"* {'-' * 66} {name}")

    def include(self, *paths):
        for path in paths:
            self.add(f".include {path}")

    def driver(self, node, events, edge=40e-12, supply="VDD"):
        """IP input from a PWL source through a kit inverter."""
        self.add(f"V{node} {node}_src 0 PWL({pwl_points(self.vdd, events, edge)})",
                 f"X{node}_driver {node}_src 0 0 {supply} {supply} {node} {DRIVER}")

    def tie(self, node, bit, supply="VDD"):
        """IP input held at a level through a kit inverter."""
        self.driver(node, [(0.0, bit)], supply=supply)

    def alter(self, node, events, edge=40e-12):
        """Control line that gives a driver new events before the next analysis.

        ngspice's alter drops a vector of much more than 500 numbers with only
        a message, so a longer one is refused here.
        """
        points = pwl_points(self.vdd, events, edge)
        if len(points.split()) > ALTER_LIMIT:
            raise BenchError(f"{len(points.split())} numbers for driver {node}, over {ALTER_LIMIT} for alter")
        return f"alter @V{node}[pwl] = [ {points} ]"

    def control(self, *commands):
        self.add("", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                 *commands, ".endc", ".end")

    def text(self):
        return "\n".join(self.lines) + "\n"


# ======================================================================= runs
# A line of the log fails the run if it holds one of these, lower case.
FAILURE_TEXT = (
    "error",
    "timestep too small",
    "aborted",
    "singular matrix",
    "d_cosim failed",
    "doanalyses",
    "fatal",
    "no such vector",
    "measure failed",
    "too many args",
)

# Lines that hold failure words but report no failure.
BENIGN = re.compile(r"^\s*warning\b|reltol|abstol|vntol")


def failure(log_text):
    """First log line that marks a failed run, or None."""
    for line in log_text.splitlines():
        lowered = line.lower()
        if BENIGN.search(lowered):
            continue
        if any(text in lowered for text in FAILURE_TEXT):
            return line.strip()
    return None


def child_cpu():
    """CPU minutes of the finished ngspice runs started by this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# CPU minutes of each finished run by its name, also where runs overlap
RUN_CPU = {}


def waited(command, **options):
    """Run a command to its end; (exit code, CPU minutes of that child alone)."""
    process = subprocess.Popen(command, **options)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, (usage.ru_utime + usage.ru_stime) / 60


def run_cpu(*names):
    """CPU minutes of the named finished runs; a name that has not run is an error."""
    missing = [name for name in names if name not in RUN_CPU]
    if missing:
        raise BenchError(f"no finished run named {missing[0]}")
    return sum(RUN_CPU[name] for name in names)


def run(deck, name, workdir):
    """Write and run one deck in batch mode; returns its minutes, raises on any failure."""
    workdir = Path(workdir)
    path = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    path.write_text(deck.text() if isinstance(deck, Deck) else deck)
    start = clock.time()
    with open(log, "w") as output:
        code, cpu = waited(["ngspice", "-b", path.name], cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    minutes = (clock.time() - start) / 60
    RUN_CPU[name] = cpu
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}; see {log}")
    line = failure(log.read_text(errors="replace"))
    if line is not None:
        raise BenchError(f"{name}: ngspice printed '{line}'; see {log}")
    return minutes
