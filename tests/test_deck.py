# ---------------------------------------------------------------------------
# test_deck.py: codes, drivers and the failure rule of deck.py
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import deck  # noqa: E402


# ======================================================================= codes
def test_pass_word_of_band_29_passes_cell_0_alone():
    bits = deck.pass_bits(29)
    assert bits["pass0"] == 1
    assert sum(bits.values()) == 1


def test_pass_word_ends():
    assert sum(deck.pass_bits(0).values()) == 30
    assert sum(deck.pass_bits(30).values()) == 0


def test_fine_bits_of_known_code():
    bits = deck.fine_bits(0b100000101)
    assert [bits[f"fine{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert [bits[f"seg{index}"] for index in range(15)] == [1] * 8 + [0] * 7


def test_code_bits_cover_every_pin_once():
    levels = deck.code_bits(12, 300)
    assert sorted(levels) == sorted(deck.CODE_PINS)
    assert len(deck.CODE_PINS) == len(set(deck.CODE_PINS))


def test_code_pins_put_the_top_pass_bit_first():
    pins = deck.code_pins("main_")
    assert pins[0] == "main_pass29"
    assert all(pin.startswith("main_") for pin in pins)
    assert pins[-1] == "main_" + deck.CODE_PINS[-1]


@pytest.mark.parametrize("coarse", [-1, 31, 2.0, "3"])
def test_coarse_out_of_range_fails(coarse):
    with pytest.raises(deck.BenchError):
        deck.pass_bits(coarse)


@pytest.mark.parametrize("fine", [-1, 512, 1.5])
def test_fine_out_of_range_fails(fine):
    with pytest.raises(deck.BenchError):
        deck.fine_bits(fine)


# ======================================================================= drivers
def test_pwl_inverts_and_ramps():
    text = deck.pwl_points(1.8, [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 50e-12)
    values = [float(item) for item in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points == [(0.0, 1.8), (1e-9, 1.8), (1.05e-9, 0.0), (3e-9, 0.0), (3.05e-9, 1.8)]


def test_pwl_without_events_fails():
    with pytest.raises(deck.BenchError):
        deck.pwl_points(1.8, [], 50e-12)


def test_deck_without_title_fails():
    with pytest.raises(deck.BenchError):
        deck.Deck("  ", 1.8)


# ======================================================================= failure rule
CLEAN = "Circuit: vertile\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\n"


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 b c nosuch",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "simulation(s) aborted",
    "d_cosim failed to load simulation binary",
    "Error: no such vector v(spine)",
])
def test_failure_lines_fail_in_either_place(line):
    assert deck.failure(line + "\n" + CLEAN) == line
    assert deck.failure(CLEAN + line + "\n") == line


def test_clean_log_passes():
    assert deck.failure(CLEAN) is None


def test_warning_lines_pass():
    assert deck.failure("Warning: reltol is large, error may grow\n" + CLEAN) is None


def test_corner_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(deck.BenchError):
        deck.corner()


def test_corner_with_garbled_supply_fails(monkeypatch, tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    with pytest.raises(deck.BenchError):
        deck.corner()


# ======================================================================= runs
def divider(extra=()):
    netlist = deck.Deck("divider", 1.0)
    netlist.add("V1 a 0 1", "R1 a b 1k", "R2 b 0 1k", *extra)
    netlist.control("op", "print v(b)")
    return netlist


def test_run_of_a_good_deck(tmp_path):
    minutes = deck.run(divider(), "good", tmp_path)
    assert minutes >= 0
    assert "5.000000e-01" in (tmp_path / "good.log").read_text()


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(deck.BenchError):
        deck.run(divider(["X1 b c nosuch"]), "broken", tmp_path)


# ======================================================================= fine word
def test_fine_carries_are_adjacent_and_reach_both_ends():
    pairs = deck.fine_carries()
    assert all(high == low + 1 for low, high in pairs)
    assert (0, 1) in pairs and (deck.FINE_MAX - 1, deck.FINE_MAX) in pairs


def test_segmented_word():
    levels = deck.fine_bits(3 * 32 + 5)
    assert [levels[f"seg{index}"] for index in range(15)] == [1, 1, 1] + [0] * 12
    assert [levels[f"fine{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert sum(deck.fine_bits(511).values()) == 15 + 5
    assert deck.CODE_PINS[30:32] == ["seg14", "seg13"] and deck.CODE_PINS[-1] == "fine0"
    pairs = deck.fine_carries()
    assert (31, 32) in pairs and (479, 480) in pairs and (255, 256) in pairs
    assert (257, 258) not in pairs
    assert len(pairs) == 1 + 4 + 15 + 1


def test_binary_word(monkeypatch):
    monkeypatch.setattr(deck, "FINE_BINARY", 9)
    monkeypatch.setattr(deck, "FINE_SEGMENTS", 0)
    levels = deck.fine_bits(256 + 5)
    assert [levels[f"fine{bit}"] for bit in range(9)] == [1, 0, 1, 0, 0, 0, 0, 0, 1]
    assert (257, 258) in deck.fine_carries()


# ======================================================================= subcircuit ports
def test_subckt_ports_follow_continuations_and_drop_parameters(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a\n.ends\n.subckt dco en load\n+ out tap VDD VSS period=1n\nX1 a b inv\n.ends\n")
    assert deck.subckt_ports(path, "dco") == ["en", "load", "out", "tap", "VDD", "VSS"]
    assert deck.subckt_ports(path, "other") == ["a"]
    with pytest.raises(deck.BenchError):
        deck.subckt_ports(path, "missing")


def test_alter_refuses_a_vector_that_ngspice_would_drop():
    netlist = deck.Deck("alter", 1.8)
    short = [(index * 1e-9, index % 2) for index in range(50)]
    assert netlist.alter("load", short).startswith("alter @Vload[pwl] = [ ")
    long = [(index * 1e-9, index % 2) for index in range(200)]
    with pytest.raises(deck.BenchError):
        netlist.alter("load", long)


def test_dropped_alter_fails_the_run():
    assert deck.failure(CLEAN + "alter: too many args.\n") == "alter: too many args."
