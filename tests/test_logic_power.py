# ---------------------------------------------------------------------------
# test_logic_power.py: reading OpenSTA's power report
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_power  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.00e-04   5.00e-05   1.00e-09   2.50e-04  40.0%
Combinational          3.00e-04   7.50e-05   2.00e-09   3.75e-04  60.0%
----------------------------------------------------------------
Total                  5.00e-04   1.25e-04   3.00e-09   6.25e-04 100.0%
"""


def test_total_is_the_last_column_in_watts():
    assert logic_power.total_watts(REPORT) == pytest.approx(6.25e-4)


def test_total_is_not_a_group_row():
    swapped = REPORT.replace("Total                  5.00e-04", "Total                  9.00e-04")
    assert logic_power.total_watts(swapped) == pytest.approx(6.25e-4)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total", "Totals"),
    REPORT.replace("6.25e-04 100.0%", "n/a"),
    REPORT + "Total 1 1 1 1 100%\n",
    REPORT.replace("6.25e-04", "0.00e+00"),
])
def test_garbled_reports_fail(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.total_watts(text)


def test_synthesis_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    power = logic_power.logic_power_mw("work")
    netlist = (tmp_path / "work" / "build" / "logic" / "vertile_logic.v").read_text()
    assert "module vertile_logic(" in netlist
    assert "sky130_fd_sc_hd__dfxtp_1" in netlist
    assert 0.05 < power < 22
