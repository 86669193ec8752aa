# ---------------------------------------------------------------------------
# test_fine_stage_measure.py: known answers for the fine stage figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import fine_stage_measure as fine  # noqa: E402
import waveform as wave  # noqa: E402

VDD = 1.8
PERIOD = 1.25e-9
PERIODS = 4
RAMP = 20e-12
PS = 1e-12
ENABLE = (100 * PS, 90 * PS)
BENCH_CODES = sorted({code for pair in fine.PAIRS for code in pair})


def levels(code):
    """Levels of seg14..seg0 and fine4..fine0 for code F."""
    segments = [1 if (code >> 5) > j else 0 for j in range(14, -1, -1)]
    return segments + [(code >> bit) & 1 for bit in range(4, -1, -1)]


def ramps(edges, start):
    """Breakpoints of a signal from (centre, level) pairs, with linear ramps."""
    points = [(0.0, start)]
    for centre, level in edges:
        points += [(centre - RAMP / 2, points[-1][1]), (centre + RAMP / 2, level)]
    return points


def write(path, table, settle=None, thermometer=True):
    """A wrdata file of the bench holding each code of table {F: (rise, fall)}."""
    slot = PERIODS * PERIOD
    ring_in, ring_out, line_in = [], [], []
    bits = [[] for _ in range(20)]
    codes = list(table)
    for index, code in enumerate(codes):
        base = index * slot
        if index:
            for bit, level in enumerate(levels(code)):
                bits[bit].append((base, level * VDD))
        for cycle in range(PERIODS):
            rise, fall = table[code]
            if settle and cycle == PERIODS - 1 and code == settle[0]:
                rise += settle[1]
            start = base + cycle * PERIOD + 0.2e-9
            ring_in += [(start - ENABLE[0], VDD), (start + PERIOD / 2 - ENABLE[1], 0.0)]
            ring_out += [(start, VDD), (start + PERIOD / 2, 0.0)]
            line_in += [(start + rise, VDD), (start + PERIOD / 2 + fall, 0.0)]
    first = levels(codes[0])
    if not thermometer:
        bits[13], bits[14] = [], []
        first[13], first[14] = 1, 0
    signals = {"v(vdd)": [(0.0, VDD)], "v(ring_in)": ramps(ring_in, 0.0),
               "v(ring_out)": ramps(ring_out, 0.0), "v(line_in)": ramps(line_in, 0.0)}
    for name, edges, level in zip([n.lower() for n in fine.code_names()], bits, first):
        signals[name] = ramps(edges, level * VDD)
    stop = len(codes) * slot
    time = np.unique(np.concatenate([[stop]] + [[t for t, _ in points] for points in signals.values()]))
    time = time[(time >= 0) & (time <= stop)]
    columns = [np.interp(time, *np.array(points).T) for points in signals.values()]
    rows = np.column_stack([time] + columns)
    text = [" ".join(["time"] + list(signals))] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(text) + "\n")
    return path


def linear(step=0.5, top=(160 * PS, 140 * PS)):
    """Rise and fall delays that fall by step ps of rise plus fall per code."""
    return {code: (top[0] + (511 - code) * step * PS / 2, top[1] + (511 - code) * step * PS / 2)
            for code in BENCH_CODES}


def measure(path):
    data = wave.load(path)
    return fine.last_delays(data, VDD / 2, "v(ring_out)", "v(line_in)")


def test_delay_is_rise_plus_fall_and_range_is_code_0_less_511(tmp_path):
    table = {0: (300 * PS, 260 * PS), 1: (299.6 * PS, 259.4 * PS), 511: (160 * PS, 140 * PS)}
    delays = measure(write(tmp_path / "w.txt", table))
    assert sorted(delays) == [0, 1, 511]
    assert delays[0] == pytest.approx(560 * PS, abs=0.01 * PS)
    assert delays[511] == pytest.approx(300 * PS, abs=0.01 * PS)
    result = fine.figures(delays, pairs=[(0, 1)])
    assert result["range"] == pytest.approx(260 * PS, abs=0.02 * PS)
    assert result["fixed"] == pytest.approx(300 * PS, abs=0.01 * PS)
    assert result["step"] == pytest.approx(1.0 * PS, abs=0.01 * PS)


def test_whole_bench_prints_known_figures(tmp_path, capsys):
    fine.main(str(write(tmp_path / "w.txt", linear())))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["range_ps"]) == pytest.approx(255.5, abs=0.02)
    assert float(printed["period_step_max_ps"]) == pytest.approx(0.5, abs=0.01)
    assert float(printed["fixed_delay_ps"]) == pytest.approx(300.0, abs=0.01)
    assert float(printed["enable_delay_ps"]) == pytest.approx(190.0, abs=0.01)


def test_known_step_of_each_sign(tmp_path, capsys):
    table = linear(step=0.3)
    rise, fall = table[256]
    table[256] = (rise - 0.1 * PS, fall - 0.1 * PS)
    result = fine.figures(measure(write(tmp_path / "up.txt", table)))
    assert result["step"] == pytest.approx(0.5 * PS, abs=0.01 * PS)
    assert result["pair"] == (255, 256)
    assert not result["wrong"]

    table = linear(step=0.3)
    rise, fall = table[256]
    table[256] = (rise + 0.4 * PS, fall + 0.4 * PS)
    path = write(tmp_path / "down.txt", table)
    result = fine.figures(measure(path))
    assert result["step"] == pytest.approx(-0.5 * PS, abs=0.01 * PS)
    assert result["wrong"] == [(255, 256)]
    with pytest.raises(SystemExit) as stop:
        fine.main(str(path))
    assert stop.value.code
    assert "period_step_max_ps = -0.5" in capsys.readouterr().out


def test_largest_step_in_either_order():
    pairs = [(0, 1), (1, 2), (510, 511)]
    for first, last in ((0.9, 0.7), (0.7, 0.9)):
        delays = {0: 600.0, 1: 600.0 - first, 2: 599.7 - first, 510: 300.0 + last, 511: 300.0}
        result = fine.figures({code: value * PS for code, value in delays.items()}, pairs)
        assert result["step"] == pytest.approx(0.9 * PS)
        assert result["pair"] == ((0, 1) if first > last else (510, 511))


def test_worst_wrong_sign_step_in_either_order():
    pairs = [(0, 1), (1, 2), (510, 511)]
    for first, last in ((-0.7, -0.4), (-0.4, -0.7)):
        delays = {0: 600.0, 1: 600.0 - first, 2: 599.7 - first, 510: 300.0 + last, 511: 300.0}
        result = fine.figures({code: value * PS for code, value in delays.items()}, pairs)
        assert result["step"] == pytest.approx(-0.7 * PS)
        assert len(result["wrong"]) == 2


def test_missing_code_of_a_pair_fails():
    delays = {code: (600 - code * 0.5) * PS for code in BENCH_CODES if code != 256}
    with pytest.raises(wave.WaveError):
        fine.figures(delays)
    with pytest.raises(wave.WaveError):
        fine.figures({1: 600 * PS, 2: 599 * PS}, pairs=[(1, 2)])


def test_unsettled_code_fails(tmp_path):
    path = write(tmp_path / "w.txt", linear(), settle=(64, 0.5 * PS))
    with pytest.raises(wave.WaveError, match="settled"):
        measure(path)


def test_segment_word_that_is_no_thermometer_code_fails(tmp_path):
    path = write(tmp_path / "w.txt", {0: (300 * PS, 260 * PS), 511: (160 * PS, 140 * PS)},
                 thermometer=False)
    with pytest.raises(wave.WaveError, match="thermometer"):
        measure(path)


def test_output_that_never_switches_fails(tmp_path):
    path = write(tmp_path / "w.txt", {0: (300 * PS, 260 * PS), 511: (160 * PS, 140 * PS)})
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(line_in)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(wave.WaveError):
        measure(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "w.txt", {0: (300 * PS, 260 * PS), 511: (160 * PS, 140 * PS)})
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(seg7)")
    trimmed = [" ".join(word for index, word in enumerate(line.split()) if index != column)
               for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(SystemExit) as stop:
        fine.main(str(path))
    assert stop.value.code


def test_missing_or_garbled_file_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as missing:
        fine.main(str(tmp_path / "absent.txt"))
    assert missing.value.code
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ring_out)\n0 0\n1e-9 x\n2e-9 1.8\n")
    with pytest.raises(SystemExit) as bad:
        fine.main(str(garbled))
    assert bad.value.code
