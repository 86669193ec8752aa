# ---------------------------------------------------------------------------
# test_model.py: Icarus known answers for the block models
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_params  # noqa: E402

MODELS = ["dco_model", "tdc_model", "divider_model", "arbiter_model"]


def run(tmp_path, parameter_file):
    image = tmp_path / "model_blocks_tb.vvp"
    sources = [str(ROOT / "tests/model/model_blocks_tb.sv")] + [str(ROOT / "model" / f"{name}.sv")
                                                               for name in MODELS]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameter_file}"],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def test_block_models_known_answers(tmp_path):
    parameters = tmp_path / "params.txt"
    model_params.write_model_file(model_params.read(ROOT / "tests/cases/model_tt.txt"), parameters)
    returncode, log = run(tmp_path, parameters)
    assert returncode == 0 and re.search(r"^PASS$", log, re.M) and not re.search(r"^FAIL", log, re.M), log


def test_truncated_parameter_file_stops_the_model(tmp_path):
    parameters = tmp_path / "params.txt"
    model_params.write_model_file(model_params.read(ROOT / "tests/cases/model_tt.txt"), parameters)
    lines = parameters.read_text().splitlines()
    parameters.write_text("\n".join(line for line in lines if not line.startswith("band 12 ")) + "\n")
    returncode, log = run(tmp_path, parameters)
    assert returncode != 0 and not re.search(r"^PASS$", log, re.M), log
