#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py: logic cases around the model, and the reset test
# ---------------------------------------------------------------------------
"""Bench logic, run by signoff from the project root.

Part ``cases`` closes the logic around the real-number model at tt, and
at ss_hot for one case, and prints cases and failures. Part ``reset``
starts the whole logic from unknown and from random flop contents and
prints reset_unknowns. The run works in $SIGNOFF_DIR, or in
build/work/logic when run by hand, and exits non-zero when a simulation
fails.
"""
import os
import random
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import waveform as wave  # noqa: E402

ROOT       = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests/cases/model_tt.txt"
SS_HOT     = ROOT / "tests/cases/model_ss_hot.txt"
LOGIC      = ["tdc_decode", "loop_filter", "code_map", "code_register", "loop_logic", "freq_count",
              "band_search", "cal_sequencer", "freq_lock", "lock_detect", "standby", "ratio_change",
              "registers", "vertile_logic"]
MODEL      = ["dco_model", "divider_model", "retime_model", "tdc_model", "arbiter_model", "vertile_model"]
TOP        = "vertile_logic"
SEEDS      = range(9)   # seed 0 starts every flop unknown

# Cases that fail with the present logic. Each is still run and printed,
# and counts as a failure again once it passes, so that it leaves the list.
LISTED_MISSES = {
    "warm_start_crossing": "the phase saturates from the start and slips for about fifteen cycles, "
                           "and the loop has not reached tracking by cycle 24",
}

BAD_LINE = re.compile(r"^(?:ERROR|FATAL|VVP error)|^\S+:\d+: error|^sorry", re.MULTILINE)
CASE_LINE = re.compile(r"^CASE (\S+) (PASS|FAIL)\s*$", re.MULTILINE)
CASE_LINE_NAMES = re.compile(r"^CASE (\S+) (?:PASS|FAIL)\s*$", re.MULTILINE)
UNKNOWN_LINE = re.compile(r"^UNKNOWN seed (\d+) (\w+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# ======================================================================= log parsing
def finished(returncode, log):
    """The run ended by itself: exit 0, a done line and no error line."""
    if returncode != 0:
        raise BenchError(f"simulation exited with status {returncode}")
    if BAD_LINE.search(log):
        raise BenchError(f"simulation reported an error: {BAD_LINE.search(log).group(0)}")
    if not re.search(r"^done\s*$", log, re.MULTILINE):
        raise BenchError("simulation ended without its done line")


def parse_cases(returncode, log):
    """(case count, names of failed cases) from a finished case run."""
    finished(returncode, log)
    for line in log.splitlines():
        if line.startswith("CASE") and not CASE_LINE.match(line):
            raise BenchError(f"unreadable case line '{line}'")
    results = CASE_LINE.findall(log)
    if not results:
        raise BenchError("no case ran")
    names = [name for name, _ in results]
    if len(set(names)) != len(names):
        raise BenchError("a case was reported twice")
    return len(results), [name for name, verdict in results if verdict == "FAIL"]


def parse_reset(returncode, log, seeds):
    """Sorted (seed, output) pairs found unknown in a finished reset run."""
    finished(returncode, log)
    checked = {int(seed) for seed in re.findall(r"^SEED (\d+) checked\s*$", log, re.MULTILINE)}
    if checked != set(seeds):
        raise BenchError(f"seeds checked {sorted(checked)}, expected {sorted(seeds)}")
    for line in log.splitlines():
        if line.startswith("UNKNOWN") and not UNKNOWN_LINE.match(line):
            raise BenchError(f"unreadable unknown line '{line}'")
    return sorted({(int(seed), port) for seed, port in UNKNOWN_LINE.findall(log)})


# ======================================================================= flops
def modules(folder):
    """Module bodies of the RTL, comments removed."""
    bodies = {}
    for path in sorted(Path(folder).glob("*.sv")):
        text = re.sub(r"//.*", "", path.read_text())
        for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule", text, re.S):
            bodies[match.group(1)] = match.group(2)
    return bodies


# a nonblocking write at the start of a statement, so no comparison
NONBLOCKING = re.compile(r"(?:^|[;:]|\bbegin\b|\belse\b|\))\s*(\w+)\s*(?:\[[^\]]*\]\s*)*<=(?!=)", re.M)


def flops(body):
    """Names written by nonblocking assignment, each with its array length or 0."""
    found = {}
    for name in sorted(set(NONBLOCKING.findall(body))):
        declaration = re.search(rf"\b(?:logic|\w+_t)\s*(?:signed\s*)?(?:\[[^\]]*\]\s*)?{name}\s*"
                                rf"(\[(\d+):(\d+)\])?\s*[;,)]", body)
        if not declaration:
            raise BenchError(f"flop {name} has no declaration")
        if declaration.group(1):
            found[name] = abs(int(declaration.group(3)) - int(declaration.group(2))) + 1
        else:
            found[name] = 0
    return found


def flop_paths(folder, top):
    """Hierarchical flop names below top, as (path, array length)."""
    bodies = modules(folder)
    if top not in bodies:
        raise BenchError(f"no module {top} in {folder}")

    def walk(name, prefix):
        body = bodies[name]
        paths = [(f"{prefix}.{flop}", length) for flop, length in flops(body).items()]
        for module, instance in re.findall(r"^\s*(\w+)\s+(?:#\s*\(.*?\)\s*)?(\w+)\s*\(", body, re.M):
            if module in bodies:
                paths += walk(module, f"{prefix}.{instance}")
        return paths

    paths = walk(top, "dut")
    if not paths:
        raise BenchError("no flop found")
    return paths


def write_deposits(paths, seeds, path):
    """Task deposit(seed) that writes fixed random words into every flop.

    Seed 0 deposits nothing, so that every flop starts unknown.
    """
    lines = ["task automatic deposit(input int seed);", "    case (seed)", "        0: ;"]
    for seed in seeds:
        if seed == 0:
            continue
        draw = random.Random(seed)
        lines.append(f"        {seed}: begin")
        for name, length in paths:
            for index in (range(length) if length else [None]):
                target = name if index is None else f"{name}[{index}]"
                lines.append(f"            $deposit({target}, 64'h{draw.getrandbits(64):016x});")
        lines.append("        end")
    lines += ["        default: $fatal(1, \"no deposit for seed %0d\", seed);", "    endcase", "endtask", ""]
    Path(path).write_text("\n".join(lines))


# ======================================================================= runs
def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/work/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_and_run(folder, bench, sources, arguments, includes=(), vpi=None):
    image = folder / f"{bench}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-I{include}" for include in includes]
    command += [str(ROOT / "tests/model" / f"{bench}.sv")] + [str(source) for source in sources]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0 or BAD_LINE.search(build.stdout + build.stderr):
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    modules = []
    if vpi:
        build = subprocess.run(["iverilog-vpi", str(ROOT / "tests/model" / f"{vpi}.c")],
                               capture_output=True, text=True, cwd=folder)
        if build.returncode != 0 or not (folder / f"{vpi}.vpi").is_file():
            raise BenchError(f"iverilog-vpi failed:\n{build.stdout}{build.stderr}")
        modules = ["-M", str(folder), "-m", vpi]
    run = subprocess.run(["vvp", "-n"] + modules + [str(image)] + arguments, capture_output=True,
                         text=True, cwd=folder)
    log = run.stdout + run.stderr
    (folder / f"{bench}.log").write_text(log)
    return run.returncode, log


def rtl_sources(rtl=ROOT / "rtl"):
    return [Path(rtl) / f"{name}.sv" for name in LOGIC]


def write_corner(parameters, folder, suffix=""):
    """Model file, gain settings and relock words of one parameter file."""
    model_params.write_model_file(parameters, folder / f"params{suffix}.txt")
    model_params.write_register_file(model_params.register_writes(parameters), folder / f"settings{suffix}.hex")
    model_params.write_relock_file(model_params.relock_words(parameters), folder / f"relock{suffix}.hex")


def run_cases():
    """Figures of the case run, as (name, value) pairs."""
    folder = work_folder()
    parameters = model_params.read(PARAMETERS)
    write_corner(parameters, folder)
    write_corner(model_params.read(SS_HOT), folder, "_ss_hot")
    ratio = model_params.worst_relock_ratio(parameters)
    select, trim, residue = model_params.relock_setting(parameters, ratio)
    print(f"relock case at N {ratio}: delay select {select}, trim {trim}, residue {residue:.1f} ps")

    sources = [ROOT / "model" / f"{name}.sv" for name in MODEL] + rtl_sources()
    returncode, log = compile_and_run(folder, "logic_bench_tb", sources,
                                      ["+params=params.txt", "+settings=settings.hex",
                                       "+relock=relock.hex", f"+relock_ratio={ratio}",
                                       "+params_ss_hot=params_ss_hot.txt",
                                       "+settings_ss_hot=settings_ss_hot.hex",
                                       "+relock_ss_hot=relock_ss_hot.hex"])
    print(log, end="")
    cases, failed = parse_cases(returncode, log)
    failures, listed = judge_misses(log, failed)
    for name in failures:
        print(f"missed case: {name}")
    for name in listed:
        print(f"listed miss: {name}: {LISTED_MISSES[name]}")
    return [("cases", cases), ("failures", len(failures)), ("listed_misses", len(listed))]


def judge_misses(log, failed, listed=None):
    """(failures, listed misses) of a case run.

    A listed case that failed is a listed miss. A listed case that passed,
    or that did not run, is a failure, and so is every other failed case.
    """
    listed = LISTED_MISSES if listed is None else listed
    ran = set(CASE_LINE_NAMES.findall(log))
    failures = [name for name in failed if name not in listed]
    failures += [f"{name} (listed, passed)" for name in sorted(listed) if name in ran and name not in failed]
    failures += [f"{name} (listed, not run)" for name in sorted(listed) if name not in ran]
    return failures, [name for name in failed if name in listed]


def run_reset(rtl=ROOT / "rtl"):
    """Figure of the reset test, as a (name, value) pair in a list."""
    folder = work_folder()
    write_deposits(flop_paths(rtl, TOP), SEEDS, folder / "deposit.svh")
    returncode, log = compile_and_run(folder, "logic_reset_tb", rtl_sources(rtl),
                                      [f"+seed_count={len(SEEDS)}"],
                                      includes=[folder], vpi="deposit")
    print(log, end="")
    unknown = parse_reset(returncode, log, SEEDS)
    for seed, port in unknown:
        print(f"unknown after reset: seed {seed}, {port}")
    return [("reset_unknowns", len(unknown))]


# Signoff names a figure after its bench, so the reset test runs inside bench
# logic to give the row's logic.reset_unknowns. No figure is printed unless
# every part asked for has run and been read.
PARTS = {"cases": run_cases, "reset": run_reset}


def main(argv):
    parts = argv[1:]
    if not parts or any(part not in PARTS for part in parts) or len(set(parts)) != len(parts):
        print("usage: logic_bench.py cases|reset ...", file=sys.stderr)
        return 2
    try:
        figures = [figure for part in parts for figure in PARTS[part]()]
        for name, value in figures:
            wave.figure(name, value)
    except (BenchError, model_params.ParameterError, wave.WaveError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
