# ---------------------------------------------------------------------------
# test_logic_bench.py: logic bench log reading, flop list and reset test
# ---------------------------------------------------------------------------
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench as bench  # noqa: E402

FIGURE = re.compile(r"^\w+ = ", re.MULTILINE)


def seeds_log(unknown=""):
    return unknown + "".join(f"SEED {seed} checked\n" for seed in bench.SEEDS) + "done\n"


# ======================================================================= case logs
def test_cases_known_answer():
    log = "CASE cold_start_n8 PASS\nMISS ratio_8_to_9: no lock\nCASE ratio_8_to_9 FAIL\nCASE no_x PASS\ndone\n"
    assert bench.parse_cases(0, log) == (3, ["ratio_8_to_9"])


def test_cases_misses_in_either_order():
    first = "CASE b FAIL\nCASE a PASS\nCASE c FAIL\ndone\n"
    second = "CASE c FAIL\nCASE a PASS\nCASE b FAIL\ndone\n"
    assert bench.parse_cases(0, first) == (3, ["b", "c"])
    assert bench.parse_cases(0, second) == (3, ["c", "b"])


@pytest.mark.parametrize("returncode, log", [
    (0, ""),
    (0, "CASE a PASS\n"),
    (1, "CASE a PASS\ndone\n"),
    (0, "CASE a PASS\nERROR watchdog: the bench ran past 4 ms\ndone\n"),
    (0, "CASE a PASS\nERROR 2 assertions fired outside the cases\ndone\n"),
    (0, "CASE a MAYBE\ndone\n"),
    (0, "CASE a PASS trailing\ndone\n"),
    (0, "CASE a PASS\nCASE a PASS\ndone\n"),
    (0, "done\n"),
    (0, "logic_bench_tb.sv:12: error: unknown module\nCASE a PASS\ndone\n"),
    (0, "VVP error: out of memory\nCASE a PASS\ndone\n"),
])
def test_bad_case_logs_fail(returncode, log):
    with pytest.raises(bench.BenchError):
        bench.parse_cases(returncode, log)


# ======================================================================= reset logs
def test_reset_known_answer():
    log = seeds_log("UNKNOWN seed 3 mode\nUNKNOWN seed 0 pass\nUNKNOWN seed 3 mode\n")
    assert bench.parse_reset(0, log, bench.SEEDS) == [(0, "pass"), (3, "mode")]
    assert bench.parse_reset(0, seeds_log(), bench.SEEDS) == []


@pytest.mark.parametrize("returncode, log", [
    (0, ""),
    (0, seeds_log().replace("SEED 4 checked\n", "")),
    (0, seeds_log().replace("done\n", "")),
    (0, seeds_log() + "SEED 99 checked\n"),
    (0, seeds_log("UNKNOWN seed x mode\n")),
    (0, seeds_log("UNKNOWN mode\n")),
    (1, seeds_log()),
    (0, "ERROR watchdog: the reset test ran past 1 ms\n" + seeds_log()),
])
def test_bad_reset_logs_fail(returncode, log):
    with pytest.raises(bench.BenchError):
        bench.parse_reset(returncode, log, bench.SEEDS)


# ======================================================================= figures
@pytest.fixture
def work(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def fake_runs(monkeypatch, logs):
    def run(folder, name, sources, arguments, includes=(), vpi=None):
        return logs[name]
    monkeypatch.setattr(bench, "compile_and_run", run)


def test_figures_printed(work, monkeypatch, capsys):
    monkeypatch.setattr(bench, "LISTED_MISSES", {})
    fake_runs(monkeypatch, {"logic_bench_tb": (0, "CASE a PASS\nCASE b FAIL\ndone\n"),
                            "logic_reset_tb": (0, seeds_log("UNKNOWN seed 2 locked\n"))})
    assert bench.main(["logic_bench.py", "cases", "reset"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^cases = 2$", out, re.M) and re.search(r"^failures = 1$", out, re.M)
    assert re.search(r"^reset_unknowns = 1$", out, re.M)
    assert "missed case: b" in out


def test_listed_miss_is_counted_apart():
    log = "CASE a PASS\nCASE b FAIL\nCASE c FAIL\ndone\n"
    assert bench.judge_misses(log, ["b", "c"], {"b": "why"}) == (["c"], ["b"])
    assert bench.judge_misses(log, ["c", "b"], {"c": "why"}) == (["b"], ["c"])


def test_listed_case_that_passes_or_is_missing_fails():
    log = "CASE a PASS\nCASE b FAIL\ndone\n"
    assert bench.judge_misses(log, ["b"], {"a": "why"}) == (["b", "a (listed, passed)"], [])
    assert bench.judge_misses(log, [], {"z": "why"}) == (["z (listed, not run)"], [])


def test_listed_miss_printed(work, monkeypatch, capsys):
    monkeypatch.setattr(bench, "LISTED_MISSES", {"b": "known"})
    fake_runs(monkeypatch, {"logic_bench_tb": (0, "CASE a PASS\nCASE b FAIL\ndone\n")})
    assert bench.main(["logic_bench.py", "cases"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^failures = 0$", out, re.M) and re.search(r"^listed_misses = 1$", out, re.M)
    assert "listed miss: b: known" in out


@pytest.mark.parametrize("cases_log, reset_log", [
    ((0, "CASE a PASS\n"), (0, seeds_log())),
    ((0, "CASE a PASS\ndone\n"), (0, "SEED 0 checked\ndone\n")),
    ((2, ""), (0, seeds_log())),
])
def test_no_figure_from_a_bad_log(work, monkeypatch, capsys, cases_log, reset_log):
    fake_runs(monkeypatch, {"logic_bench_tb": cases_log, "logic_reset_tb": reset_log})
    assert bench.main(["logic_bench.py", "cases", "reset"]) == 1
    assert not FIGURE.search(capsys.readouterr().out)


@pytest.mark.parametrize("argv", [["logic_bench.py"], ["logic_bench.py", "all"],
                                  ["logic_bench.py", "cases", "cases"]])
def test_bad_arguments(argv):
    assert bench.main(argv) == 2


def test_missing_parameter_file_fails(work, monkeypatch, capsys):
    monkeypatch.setattr(bench, "PARAMETERS", work / "absent.txt")
    assert bench.main(["logic_bench.py", "cases"]) == 1
    assert not FIGURE.search(capsys.readouterr().out)


# ======================================================================= flop list
BODY = """
    logic       a;
    logic [3:0] b [0:7];
    logic       c, d;
    always_ff @(posedge clk)
        if (rst) begin
            a    <= 1'b0;
            b[3] <= 4'd1;
        end else if (c <= d)
            a <= d;
    always_comb c = d;
"""


def test_flops_known_answer():
    assert bench.flops(BODY) == {"a": 0, "b": 8}


def test_undeclared_flop_fails():
    with pytest.raises(bench.BenchError):
        bench.flops(BODY + "    always_ff @(posedge clk) e <= a;\n")


def test_flop_paths_reach_the_submodules():
    paths = dict(bench.flop_paths(ROOT / "rtl", bench.TOP))
    assert paths["dut.mode"] == 0
    assert paths["dut.register_block.alpha_table"] == 9
    assert paths["dut.core.register.fine"] == 0
    assert "dut.counter.fb_binary" in paths


# ======================================================================= reset test on faulty copies
def faulty_rtl(tmp_path, name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return rtl


def test_flop_without_reset_is_unknown(work, tmp_path, capsys):
    rtl = faulty_rtl(tmp_path, "vertile_logic.sv", "            mode            <= OFF;\n", "")
    figures = dict(bench.run_reset(rtl))
    out = capsys.readouterr().out
    assert figures["reset_unknowns"] > 0
    assert "UNKNOWN seed 0 mode" in out


def test_floating_output_is_unknown(work, tmp_path, capsys):
    rtl = faulty_rtl(tmp_path, "vertile_logic.sv", "    output logic        locked,", "    output wire         locked,")
    text = (rtl / "vertile_logic.sv").read_text()
    assert "        locked         = phase_locked && watch_passed;\n" in text
    text = text.replace("        locked         = phase_locked && watch_passed;\n", "", 1)
    (rtl / "vertile_logic.sv").write_text(text)
    figures = dict(bench.run_reset(rtl))
    out = capsys.readouterr().out
    assert figures["reset_unknowns"] >= len(bench.SEEDS)
    assert "UNKNOWN seed 0 locked" in out and "UNKNOWN seed 1 locked" in out


def test_reset_depending_on_contents_is_unknown(work, tmp_path, capsys):
    # seed 0 resets current_n, since x !== 1, and every seed with bit 0 set keeps its own
    rtl = faulty_rtl(tmp_path, "vertile_logic.sv", "            current_n       <= 5'd16;\n",
                     "            if (current_n[0] !== 1'b1) current_n <= 5'd16;\n")
    figures = dict(bench.run_reset(rtl))
    out = capsys.readouterr().out
    assert figures["reset_unknowns"] > 0
    assert not re.search(r"^UNKNOWN seed 0 ", out, re.M)
    assert re.search(r"^UNKNOWN seed [1-8] div_n$", out, re.M), out


# ======================================================================= whole bench
def test_logic_bench_passes(work, capsys):
    assert bench.main(["logic_bench.py", "cases", "reset"]) == 0
    out = capsys.readouterr().out
    cases = int(re.search(r"^cases = (\d+)$", out, re.M).group(1))
    assert cases >= 15
    assert re.search(r"^failures = 0$", out, re.M), out
    assert re.search(r"^reset_unknowns = 0$", out, re.M), out
