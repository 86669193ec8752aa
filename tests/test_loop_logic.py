# ---------------------------------------------------------------------------
# test_loop_logic.py: run the loop logic testbench in Icarus
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tdc_decode.sv", "loop_filter.sv", "code_map.sv", "code_register.sv", "loop_logic.sv"]


def test_loop_logic_bench(tmp_path):
    image = tmp_path / "loop_logic_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/rtl/loop_logic_tb.sv")]
        + [str(ROOT / "rtl" / name) for name in SOURCES],
        check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    cases = re.search(r"^cases = (\d+)$", run.stdout, re.M)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert cases and failures, run.stdout
    assert int(cases.group(1)) >= 55
    assert int(failures.group(1)) == 0, run.stdout
