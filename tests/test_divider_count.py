# ---------------------------------------------------------------------------
# test_divider_count.py: known answers for the divider period count
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import divider_count as counter  # noqa: E402
import waveform as wave  # noqa: E402

VDD = 1.8
PERIOD = 0.5e-9
STEP = 10e-12
DELAY = 0.1e-9


def bench(plan, time_stop=None):
    """Waveforms for windows of (ratio, rise edges, high edges, ratio changes).

    rise edges are clock-edge indices of the fb_div rises, counted from the
    window start; fb rises one edge later. A ratio change is (edge, ratio).
    """
    length = sum(window["edges"] + 4 for window in plan)
    time = np.arange(0, (length + 2) * PERIOD if time_stop is None else time_stop, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    reset = np.full_like(time, VDD)
    pins = np.zeros((5, len(time)))
    outputs = {"v(fb_div)": np.zeros_like(time), "v(fb)": np.zeros_like(time)}

    base = 1
    for window in plan:
        start = (base + 0.25) * PERIOD
        stop = start + (window["edges"] + 0.5) * PERIOD
        reset[(time >= start) & (time < stop)] = 0.0
        settings = [(start - PERIOD, window["ratio"])]
        settings += [(start + (edge - 0.5) * PERIOD, value) for edge, value in window.get("changes", [])]
        for when, value in settings:
            for bit in range(5):
                pins[4 - bit, time >= when] = VDD if (value >> bit) & 1 else 0.0
        for lag, name in enumerate(("v(fb_div)", "v(fb)")):
            for edge, high in zip(window["rises"], window["highs"]):
                # the k-th rising clock edge of the window is at (base + k) * PERIOD
                rise = (base + edge + lag) * PERIOD + DELAY
                fall = rise + high * PERIOD
                outputs[name][(time >= rise) & (time < fall)] = VDD
        base += window["edges"] + 4
    data = {"time": time, "v(clk)": clock, "v(rst)": reset, "v(vdd)": np.full_like(time, VDD)}
    for index, pin in enumerate(counter.RATIO_PINS):
        data[pin] = pins[index]
    data.update(outputs)
    return data


def window(ratio, periods=3, high=None, rises=None, changes=(), edges=None):
    rises = list(rises) if rises is not None else [ratio * (k + 1) for k in range(periods + 1)]
    high = ratio // 2 if high is None else high
    return {"ratio": ratio, "rises": rises, "highs": [high] * len(rises), "changes": list(changes),
            "edges": edges if edges is not None else rises[-1] + 3}


def test_clean_windows_count_no_error():
    figures = counter.count(bench([window(8), window(9)]))
    assert figures["count_errors"] == 0
    assert figures["ratios_run"] == 2
    assert figures["periods_checked"] == 12
    assert figures["fb_high_min_pct"] == pytest.approx(100 * 4 / 9, abs=0.3)


@pytest.mark.parametrize("order", [(8, 9), (9, 8)])
def test_lowest_share_found_in_either_order(order):
    figures = counter.count(bench([window(order[0]), window(order[1])]))
    assert figures["fb_high_min_pct"] == pytest.approx(100 * 4 / 9, abs=0.3)


def test_share_runs_from_rise_to_fall():
    figures = counter.count(bench([window(8, high=3)]))
    assert figures["fb_high_min_pct"] == pytest.approx(37.5, abs=0.3)


def test_long_period_is_caught():
    data = bench([window(8, rises=[8, 17, 25, 33])])
    assert counter.count(data)["count_errors"] == 2   # one per output


def test_missing_edge_is_caught():
    data = bench([window(8, rises=[8, 24, 32])])
    assert counter.count(data)["count_errors"] >= 2


def test_first_count_off_by_one_is_caught():
    data = bench([window(8, rises=[7, 15, 23, 31])])
    assert counter.count(data)["count_errors"] == 2


def test_dead_output_fails():
    data = bench([window(8)])
    data["v(fb_div)"][:] = 0.0
    with pytest.raises(wave.WaveError):
        counter.count(data)


def test_coarse_time_steps_fail():
    data = bench([window(8)])
    data = {name: values[::2] for name, values in data.items()}
    with pytest.raises(wave.WaveError):
        counter.count(data)


def test_ratio_change_applies_at_the_next_terminal_count():
    # n goes from 9 to 12 at edge 22, in mid-period: the period started at 18 stays 9
    good = window(9, rises=[9, 18, 27, 39, 51], changes=[(22, 12)])
    assert counter.count(bench([good]))["count_errors"] == 0
    early = window(9, rises=[9, 18, 30, 42, 54], changes=[(22, 12)])
    assert counter.count(bench([early]))["count_errors"] >= 2


def test_bench_schedule_counts_every_ratio():
    # the window of benches/divider.sp in whole clock edges, ending at n = 4
    plan = window(4, rises=[4, 12, 21, 31, 42, 54, 70, 83, 97, 112, 116, 120],
                  changes=[(2, 8), (10, 9), (19, 10), (29, 11), (39, 12), (51, 16), (66, 13), (80, 14),
                           (94, 15), (108, 4)])
    figures = counter.count(bench([plan]), counter.RATIOS)
    assert figures["count_errors"] == 0
    assert figures["ratios_run"] == 10
    assert figures["periods_checked"] == 22


def test_wrong_period_at_four_is_counted():
    assert counter.count(bench([window(4, rises=[4, 9])]))["count_errors"] == 2


def test_window_without_whole_period_fails():
    with pytest.raises(wave.WaveError):
        counter.count(bench([window(8, rises=[8])]))


def test_missing_column_fails():
    data = bench([window(8)])
    del data["v(n2)"]
    with pytest.raises(wave.WaveError):
        counter.count(data)


def test_no_reset_release_fails():
    data = bench([window(8)])
    data["v(rst)"][:] = VDD
    with pytest.raises(wave.WaveError):
        counter.count(data)


def write(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    return path


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "divider.txt", bench([window(ratio, periods=1) for ratio in (4, *range(8, 17))]))
    assert counter.main(["divider_count.py", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "count_errors = 0" in printed
    assert "ratios_run = 10" in printed


@pytest.mark.parametrize("left_out", [4, 13])
def test_main_fails_on_a_ratio_without_a_whole_period(tmp_path, capsys, left_out):
    plan = [window(ratio, periods=1) for ratio in (4, *range(8, 17)) if ratio != left_out]
    assert counter.main(["divider_count.py", str(write(tmp_path / "divider.txt", bench(plan)))]) == 1
    assert f"ratio {left_out}" in capsys.readouterr().err


def test_ratio_reached_by_a_change_counts_as_run():
    # 9 at the start, 12 from edge 22 in mid-period: 12 has whole periods
    figures = counter.count(bench([window(9, rises=[9, 18, 27, 39, 51], changes=[(22, 12)])]), ratios=(9, 12))
    assert figures["ratios_run"] == 2
    with pytest.raises(wave.WaveError):
        counter.count(bench([window(9, rises=[9, 18, 27, 39, 51], changes=[(22, 12)])]), ratios=(9, 12, 13))


@pytest.mark.parametrize("text", ["", "time v(clk)\n0 0\n1e-9 x\n2e-9 0\n"])
def test_main_fails_on_garbled_file(tmp_path, text):
    path = tmp_path / "divider.txt"
    path.write_text(text)
    assert counter.main(["divider_count.py", str(path)]) == 1


def test_main_fails_on_missing_file(tmp_path):
    assert counter.main(["divider_count.py", str(tmp_path / "absent.txt")]) == 1


def test_retime_delay_and_power_known_answer():
    data = bench([window(8)])
    data["i(vdd_div)"] = np.full_like(data["time"], -1e-3)
    figures = counter.count(data)
    assert figures["retime_clk_to_q_ps"] == pytest.approx(100, abs=2)
    assert figures["clock_mhz"] == pytest.approx(2000, rel=1e-3)
    assert figures["power_top_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["power_800_mw"] == pytest.approx(0.72, rel=1e-3)
