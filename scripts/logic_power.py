#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_power.py: synthesise the whole logic and report its power
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP     = "vertile_logic"


class PowerError(Exception):
    pass


def total_watts(report):
    """Total power in watts from OpenSTA's report_power text."""
    rows = [line.split() for line in report.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise PowerError(f"report_power has {len(rows)} Total rows")
    row = rows[0]
    if len(row) < 5 or not re.fullmatch(r"[-+0-9.eE]+", row[4]):
        raise PowerError(f"unreadable Total row: {' '.join(row)}")
    watts = float(row[4])
    if not watts > 0:
        raise PowerError(f"Total power {watts} W is not positive")
    return watts


def logic_power_mw(workdir):
    """Synthesise vertile_logic onto sky130_fd_sc_hd at tt and return OpenSTA's power in mW."""
    workdir = Path(workdir).resolve()
    build = workdir / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    if not liberty.is_file():
        raise PowerError(f"{liberty}: no Liberty")
    (build / "typical.lib").write_bytes(liberty.read_bytes())
    environment = dict(os.environ, TMPDIR="/tmp", LOGIC_LIB=str(build / "typical.lib"),
                       LOGIC_NETLIST=str(build / f"{TOP}.v"), LOGIC_TOP=TOP)
    # the cosim wrapper is a .v file, so it is left out
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    commands = f"read_slang {sources} --top {TOP}; script {ROOT / 'flow' / 'synth_logic.ys'}"
    synth = subprocess.run(["yosys", "-q", "-p", commands, "-l", str(build / "synth.log")],
                           cwd=workdir, env=environment, capture_output=True, text=True)
    if synth.returncode != 0:
        raise PowerError(f"yosys failed: {synth.stderr[-2000:]}")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "logic_power.tcl")],
                         cwd=workdir, env=environment, capture_output=True, text=True)
    (build / "power.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        raise PowerError(f"sta failed: {sta.stderr[-2000:]}")
    return 1000.0 * total_watts(sta.stdout)


if __name__ == "__main__":
    try:
        print(f"power_mw_logic = {logic_power_mw(sys.argv[1] if len(sys.argv) > 1 else '.'):.4f}")
    except PowerError as error:
        sys.exit(f"logic_power: {error}")
