# ---------------------------------------------------------------------------
# test_model_params.py: loop model parameters and register settings
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_params as params  # noqa: E402

# bands 29 and 30 measured, a linear fine law (step = range / 511)
SMALL = """
corner = test
band 29 = 1000 700
band 30 = 800 500
f_min_mhz          = 200
f_max_mhz          = 2000
fine_step_ps       = {step}
fine_step_band     = 30
fine_step_code     = 31
tdc_lsb_ps         = 30
tdc_offset_ps      = -2
tdc_code_min_ps    = 20
tdc_code_max_ps    = 40
divider_latency_ps = 250
divider_n_min      = 4
divider_n_max      = 16
enable_gate_ps     = 30
code_take_ps       = 4300
delay_step_ps      = 80
replica_offset_ps  = 0
x_schematic        = 171
"""


def write(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    return path


@pytest.fixture
def linear(tmp_path):
    return params.read(write(tmp_path, SMALL.format(step=300 / 511)))


# ======================================================================= DCO law
def test_linear_law_known_answer(linear):
    assert linear.segment_excess == pytest.approx(0.0, abs=1e-9)
    assert linear.period(30, 0) == pytest.approx(800.0)
    assert linear.period(30, 511) == pytest.approx(500.0)
    assert linear.period(30, 100) == pytest.approx(800.0 - 300.0 * 100 / 511)


def test_segment_excess_known_answer(tmp_path):
    # step = 2 x 300 / 526 gives e = 1, so the first segment weighs 33 units
    model = params.read(write(tmp_path, SMALL.format(step=600 / 526)))
    assert model.segment_excess == pytest.approx(1.0)
    assert model.period(30, 32) - model.period(30, 31) == pytest.approx(-600 / 526)
    assert model.period(30, 31) - model.period(30, 30) == pytest.approx(-300 / 526)


def test_compensation_known_answer(linear):
    # smallest X with 800 - 300 X / 511 at most 700
    assert linear.compensation(29) == 171


def test_lower_bands_filled_in(linear):
    assert linear.bands[0][0] == pytest.approx(5000.0)
    assert linear.bands[0][0] - linear.bands[0][1] == pytest.approx(300.0)
    assert linear.bands[0][0] > linear.bands[15][0] > linear.bands[28][0] > linear.bands[29][0]
    assert linear.measured == {29, 30}


# ======================================================================= relock and gains
def test_relock_setting_known_answer(linear):
    # wanted = -905 + 1250 trim at N = 16: trim 2 gives select 20, 5 ps short
    select, trim, residue = params.relock_setting(linear, 16)
    assert (select, trim) == (20, 2)
    assert residue == pytest.approx(-5.0)


def test_worst_relock_ratio_picks_the_largest_residue(linear):
    residues = {ratio: abs(params.relock_setting(linear, ratio)[2]) for ratio in params.RATIOS}
    worst = params.worst_relock_ratio(linear)
    assert residues[worst] == max(residues.values())


def test_gains_known_answer():
    model = params.read(ROOT / "tests/cases/model_tt.txt")
    # band 27 holds 1250 ps: 27.0948 / (16 x 290.932 / 511) = 2.9744 codes a step
    assert params.gains(model, 16) == (160, 6, 761)
    assert params.gains(model, 8) != params.gains(model, 16)


def test_register_file(tmp_path, linear):
    path = tmp_path / "settings.hex"
    params.write_register_file([(0x10, 160), (0x38, 4095)], path)
    assert path.read_text() == "1000a0\n380fff\n"


def test_model_file_lists_every_band(tmp_path, linear):
    path = tmp_path / "params.txt"
    params.write_model_file(linear, path)
    lines = path.read_text().splitlines()
    assert lines[0] == params.HEADER and lines[-1] == "end"
    assert sum(line.startswith("band ") for line in lines) == 31
    assert "band 30 800.0000 500.0000" in lines


# ======================================================================= bad files
@pytest.mark.parametrize("change", [
    lambda text: text.replace("band 30 = 800 500\n", ""),
    lambda text: text.replace("tdc_lsb_ps         = 30\n", ""),
    lambda text: text + "tdc_lsb_ps = 31\n",
    lambda text: text + "band 30 = 800 500\n",
    lambda text: text.replace("= 1000 700", "= 700 1000"),
    lambda text: text.replace("= 1000 700", "= 1000"),
    lambda text: text.replace("tdc_offset_ps      = -2", "tdc_offset_ps      = minus two"),
    lambda text: text.replace("tdc_offset_ps      = -2", "tdc_offset_ps      = nan"),
    lambda text: text + "unknown_figure = 3\n",
    lambda text: text + "this line has no equals sign\n",
    lambda text: text.replace("f_max_mhz          = 2000", "f_max_mhz          = 1000"),
    lambda text: text.replace("tdc_code_min_ps    = 20", "tdc_code_min_ps    = 35"),
    lambda text: text.replace("corner = test\n", ""),
    lambda text: "",
])
def test_bad_files_fail(tmp_path, change):
    with pytest.raises(params.ParameterError):
        params.read(write(tmp_path, change(SMALL.format(step=300 / 511))))


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.read(tmp_path / "absent.txt")
    assert params.main(["model_params.py", str(tmp_path / "absent.txt"), str(tmp_path / "out.txt")]) == 1
    assert not (tmp_path / "out.txt").exists()
