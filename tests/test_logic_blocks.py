# ---------------------------------------------------------------------------
# test_logic_blocks.py: Icarus testbenches of the acquisition and control logic
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = "tests/rtl/path_standin.sv"
LOGIC = ["tdc_decode.sv", "loop_filter.sv", "code_map.sv", "code_register.sv", "loop_logic.sv",
         "freq_count.sv", "band_search.sv", "cal_sequencer.sv", "freq_lock.sv", "lock_detect.sv",
         "standby.sv", "ratio_change.sv", "registers.sv", "vertile_logic.sv"]

BENCHES = {
    "band_search_tb": [STANDIN, "rtl/band_search.sv", "rtl/freq_count.sv", "rtl/code_register.sv"],
    "cal_sequencer_tb": [STANDIN, "rtl/cal_sequencer.sv", "rtl/code_register.sv"],
    "freq_lock_tb": ["rtl/freq_lock.sv", "rtl/code_map.sv"],
    "lock_detect_tb": ["rtl/lock_detect.sv"],
    "standby_tb": ["rtl/standby.sv", "rtl/ratio_change.sv"],
    "ratio_change_tb": ["rtl/ratio_change.sv"],
    "registers_tb": ["rtl/registers.sv"],
    "vertile_logic_tb": [STANDIN] + [f"rtl/{name}" for name in LOGIC],
}

# a testbench prints FAIL and the case for every miss
BAD_LINE = re.compile(r"(?i:error|^sorry|unknown module)|^FAIL ", re.MULTILINE)


def run_bench(name, tmp_path):
    image = tmp_path / f"{name}.vvp"
    sources = [str(ROOT / "tests/rtl" / f"{name}.sv")] + [str(ROOT / path) for path in BENCHES[name]]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0 and not BAD_LINE.search(build.stdout + build.stderr), \
        build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def passed(returncode, log):
    return (returncode == 0 and not BAD_LINE.search(log)
            and re.search(r"^PASS$", log, re.MULTILINE) is not None
            and re.search(r"^failures = 0$", log, re.MULTILINE) is not None)


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_passes(name, tmp_path):
    returncode, log = run_bench(name, tmp_path)
    assert passed(returncode, log), log


GOOD_LOG = "cases = 3\nfailures = 0\nPASS\n"


@pytest.mark.parametrize("returncode, log", [
    (0, ""),
    (0, "cases = 3\nfailures = 0\n"),
    (0, "FAIL lock after 32 cycles\n" + GOOD_LOG),
    (0, "ERROR: vvp stopped\n" + GOOD_LOG),
    (0, "cases = 3\nfailures = 1\nPASS\n"),
    (1, GOOD_LOG),
    (0, "PASSED\ncases = 3\nfailures = 0\n"),
])
def test_bad_logs_fail(returncode, log):
    assert not passed(returncode, log)


def test_good_log_passes():
    assert passed(0, GOOD_LOG)
