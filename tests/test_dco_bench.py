# ---------------------------------------------------------------------------
# test_dco_bench.py: code order and load spacing of the dco bench
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dco_bench as bench  # noqa: E402
import dco_measure as measure  # noqa: E402
import deck  # noqa: E402


def load_edges(events):
    levels = events["load"]
    return [time for (time, bit), (_, before) in zip(levels[1:], levels) if bit and not before]


def synchroniser(segments, phase, delay=20e-12, setup=0.0):
    """Take pulses and output rises of a model ring under the bench's load edges.

    The ring falls once a period of the code in force. A load edge is taken
    on the first fall at least setup after it, take rises two falls later
    and falls on the next, each delay after its fall, and the new code runs
    from that fall. Each output rise comes a fixed share of a period after
    its fall.
    """
    events, spans, stop = bench.schedule(segments)
    pending = load_edges(events)
    falls, rises, taken, starts = [], [], [], {}
    code, now = 0, bench.START + phase * segments[0][1]
    while now < stop:
        index = len(falls)
        code = starts.get(index, code)
        falls.append(now)
        rises.append(now + 0.3 * segments[code][1])
        if pending and now > pending[0] + setup:
            pending.pop(0)
            taken.append(index)
            starts[index + 3] = len(taken)
        now += segments[code][1]
    take_rises = [falls[index + 2] + delay for index in taken if index + 2 < len(falls)]
    take_falls = [bench.START + 50e-12] + [falls[index + 3] + delay for index in taken if index + 3 < len(falls)]
    return spans, stop, take_rises, take_falls, np.array(rises)


@pytest.mark.parametrize("delay, setup", [(20e-12, 0.0), (0.45e-9, 0.0), (0.45e-9, 0.1e-9)])
@pytest.mark.parametrize("phase", np.linspace(0.02, 0.98, 13))
def test_every_window_holds_its_edges_at_any_phase(phase, delay, setup):
    periods = [1.2e-9, 1.2e-9, 1.5e-9, 1.1e-9, 1.1e-9, 2.5e-9, 1.3e-9]
    cycles = [3, 1, 1, 1, 2, 1, 1]
    segments = [((28, index), period, count) for index, (period, count) in enumerate(zip(periods, cycles))]
    spans, stop, take_rises, take_falls, rises = synchroniser(segments, phase, delay, setup)
    windows = measure.take_windows(take_rises, take_falls, spans, stop)
    assert len(windows) == len(segments)
    for (start, end), (_, _, count) in zip(windows, segments):
        inside = ((rises >= start) & (rises <= end)).sum()
        assert inside >= bench.SETTLE + count + 1


def test_load_spacing_of_equal_codes():
    period = 1.0e-9
    segments = [((28, fine), period, 1) for fine in range(4)]
    loads = load_edges(bench.schedule(segments)[0])
    assert loads[0] == pytest.approx(bench.START + (bench.SETTLE + 1 + bench.MARGIN) * period)
    assert np.diff(loads) == pytest.approx([(4 + bench.SETTLE - 1 + bench.MARGIN) * period] * 2)


def test_fine_chain_times_every_pair_back_to_back_and_no_code_twice():
    chain = bench.fine_chain()
    assert len(chain) == len(set(chain))
    for low, high in bench.fine_pairs():
        assert chain.index(high) == chain.index(low) + 1


def test_fine_pairs_hold_the_carries_and_a_neighbour_of_every_segment_step():
    pairs = bench.fine_pairs()
    assert all(high == low + 1 for low, high in pairs)
    assert pairs == sorted(pairs)
    assert [(15, 16)] == [pair for pair in pairs if pair[1] < 32]
    assert [(487, 488), (495, 496)] == [pair for pair in pairs if pair[0] >= 480]
    unit = 1 << deck.FINE_BINARY
    timed = [high // unit for low, high in pairs if high % unit == 0]
    assert timed == [2, 5, 8, 11, 14]
    assert all(min(abs(index - other) for other in timed) <= 1 for index in range(1, deck.FINE_SEGMENTS + 1))


def bank_period(fine, weights, segment, gain):
    """Period of a model fine bank: gain(F) times the units that are on, off 1.3 ns."""
    unit = 1 << deck.FINE_BINARY
    units = (fine // unit) * segment + sum(weight for bit, weight in enumerate(weights) if fine >> bit & 1)
    return 1.3e-9 - gain(fine) * units


def bank_steps(pairs, weights, segment, gain):
    return [measure.pair_step(bank_period(low, weights, segment, gain), bank_period(high, weights, segment, gain))
            for low, high in pairs]


def every_segment_step():
    unit = 1 << deck.FINE_BINARY
    return [(index * unit - 1, index * unit) for index in range(1, deck.FINE_SEGMENTS + 1)]


@pytest.mark.parametrize("peak", [0, 140, 300, 511])
def test_fine_pairs_find_the_largest_segment_step_within_one_neighbour(peak):
    weights = [1, 2, 4, 8, 16]
    gain = lambda fine: 0.55e-12 * (1.2 - 0.2 * ((fine - peak) / 511) ** 2)  # noqa: E731
    every = bank_steps(every_segment_step(), weights, 34, gain)
    timed = bank_steps(bench.fine_pairs(), weights, 34, gain)
    neighbour = max(abs(np.diff(every)))
    largest, _ = measure.largest_step(timed)
    assert max(every) - neighbour <= largest <= max(every)


def test_fine_pairs_find_a_rising_binary_carry_and_an_oversized_segment():
    gain = lambda fine: 0.55e-12  # noqa: E731
    steps = bank_steps(bench.fine_pairs(), [1, 2, 4, 6.5, 16], 32, gain)
    rise, where = measure.largest_rise(steps)
    assert rise == pytest.approx(0.5 * 0.55e-12)
    assert bench.fine_pairs()[where] == (487, 488)
    steps = bank_steps(bench.fine_pairs(), [1, 2, 4, 8, 16], 40, gain)
    largest, where = measure.largest_step(steps)
    assert largest == pytest.approx(9 * 0.55e-12)
    assert bench.fine_pairs()[where][1] % 32 == 0


def test_fine_pairs_find_a_top_carry_that_outgrows_the_segment_steps():
    gain = lambda fine: 0.55e-12 * (1 + fine / 511)  # noqa: E731
    weights = [1, 2, 4, 8, 19]
    steps = bank_steps(bench.fine_pairs(), weights, 36, gain)
    largest, where = measure.largest_step(steps)
    every = bank_steps([(low, low + 1) for low in range(deck.FINE_MAX)], weights, 36, gain)
    assert largest == pytest.approx(max(every))
    assert bench.fine_pairs()[where] == (495, 496)


def test_fine_pairs_fail_on_a_bank_without_segments(monkeypatch):
    monkeypatch.setattr(deck, "FINE_SEGMENTS", 0)
    with pytest.raises(deck.BenchError):
        bench.fine_pairs()


def test_fine_plan_keeps_pairs_inside_one_run_of_one_band():
    table = {20: (2.62e-9, 2.30e-9), 27: (1.51e-9, 1.22e-9), 28: (1.34e-9, 1.05e-9)}
    runs, pairs, duty = bench.fine_plan(table, [27, 28])
    assert len(pairs) == 2 * len(bench.fine_pairs())
    for coarse, low, high in pairs:
        found = [run for run in runs for first, second in zip(run, run[1:])
                 if first[0] == (coarse, low) and second[0] == (coarse, high)]
        assert len(found) == 1
    assert all(len({code[0] for code, _, _ in run}) == 1 for run in runs)
    assert [code[0] for code, _, _ in duty] == [28, 20]


# ======================================================================= deck plans
def test_by_period_sorts_runs_and_keeps_each_whole():
    runs = [[((28, fine), period, 1), ((28, fine + 1), period - 1e-12, 1)]
            for fine, period in zip(range(0, 60, 2), np.linspace(2.0e-9, 1.0e-9, 30))]
    for order in (runs, runs[::-1]):
        decks = bench.by_period(order, 3)
        assert len(decks) == 3
        flat = [segment for group in decks for segment in group]
        assert sorted(flat) == sorted(segment for run in runs for segment in run)
        firsts = [min(period for _, period, _ in group) for group in decks]
        assert firsts == sorted(firsts)
        assert max(period for _, period, _ in decks[0]) < min(period for _, period, _ in decks[1])
        for run in runs:
            assert any(group[index:index + 2] == run for group in decks for index in range(len(group)))
        totals = [sum(period for _, period, _ in group) for group in decks]
        assert max(totals) < 1.25 * min(totals)


def fine_runs(bands):
    table = {20: (2.62e-9, 2.30e-9), 27: (1.51e-9, 1.22e-9), 28: (1.34e-9, 1.05e-9), 29: (1.18e-9, 0.91e-9)}
    runs, _, _ = bench.fine_plan(table, bands)
    return runs


FAST = ((28, 157), 1.25e-9, bench.DUTY_CYCLES + 1)
SLOW = ((20, 188), 2.5e-9, bench.DUTY_CYCLES + 1)


def test_fine_groups_keep_each_band_in_its_own_deck():
    runs = fine_runs([27, 28, 29])
    for duty in ([FAST, SLOW], [SLOW, FAST]):
        groups, heads, places = bench.fine_groups(runs[::-1], duty)
        assert [group[heads[index]][0][0] for index, group in enumerate(groups)] == [29, 28, 27]
        assert heads == [2, 1, 2]
        assert groups[0][0] == FAST and groups[-1][0] == SLOW
        assert places == {FAST[0]: (0, 0), SLOW[0]: (2, 0)}
        for group, head in zip(groups, heads):
            timed = group[head:]
            assert len({code[0] for code, _, _ in timed}) == 1
            assert group[head - 1][0] == timed[0][0]
            assert group[head - 1][2] == bench.LEAD_CYCLES
            periods = [period for _, period, _ in timed]
            assert min(periods) in periods[:2]
        timed = [segment for group, head in zip(groups, heads) for segment in group[head:]]
        assert sorted(timed) == sorted(segment for run in runs for segment in run)


def test_fine_groups_of_one_band_hold_both_duty_codes():
    groups, heads, places = bench.fine_groups(fine_runs([28]), [SLOW, FAST])
    assert len(groups) == 1
    assert groups[0][:2] == [FAST, SLOW]
    assert heads == [3]
    assert places == {FAST[0]: (0, 0), SLOW[0]: (0, 1)}


def test_band_groups_lead_every_deck_and_time_each_code_once():
    scale = bench.PROCESS_SCALE["tt"]
    segments = [(code, bench.estimate(*code, scale), bench.BAND_CYCLES) for code in bench.band_codes(scale)]
    slowest = ((0, 0), bench.estimate(0, 0, scale), bench.BAND_CYCLES)
    for order in (segments, segments[::-1]):
        groups = bench.band_groups(order, slowest)
        assert len(groups) == bench.BAND_DECKS
        for group in groups:
            assert group[0][0] == group[1][0]
            assert group[0][2] == bench.LEAD_CYCLES
        assert groups[-1][-1] == slowest
        timed = [segment for group in groups for segment in group[1:]]
        assert sorted(timed) == sorted(segments + [slowest])
        shortest = [min(period for _, period, _ in group) for group in groups]
        assert shortest == sorted(shortest)
        for group in groups:
            codes = [code for code, _, _ in group[1:] if code != slowest[0]]
            assert codes == sorted(codes)
        assert groups[-1][-2][0][0] < deck.COARSE_MAX


def test_band_codes_start_one_band_under_400_mhz():
    for scale in bench.PROCESS_SCALE.values():
        codes = bench.band_codes(scale)
        lowest = codes[0][0]
        assert codes[0] == (lowest, deck.FINE_MAX)
        assert bench.ESTIMATE_LOW * bench.estimate(lowest, deck.FINE_MAX, scale) > bench.TARGET_LOW
        assert bench.ESTIMATE_LOW * bench.estimate(lowest + 1, deck.FINE_MAX, scale) <= bench.TARGET_LOW
        assert codes[1:] == [(coarse, fine) for coarse in range(lowest + 1, 31) for fine in (0, deck.FINE_MAX)]


# ======================================================================= CPU time
def test_cpu_minutes_count_a_finished_child():
    before = deck.child_cpu()
    subprocess.run([sys.executable, "-c",
                    "import time\nwhile time.process_time() < 0.6: pass"], check=True)
    spent = (deck.child_cpu() - before) * 60
    assert 0.6 <= spent < 0.9


def test_run_cpu_counts_each_child_alone():
    deck.RUN_CPU.clear()
    code, cpu = deck.waited([sys.executable, "-c", "import time\nwhile time.process_time() < 0.6: pass"])
    assert code == 0 and 0.6 <= cpu * 60 < 0.9
    code, _ = deck.waited([sys.executable, "-c", "raise SystemExit(3)"])
    assert code == 3
    deck.RUN_CPU.update(a=1.5, b=0.25)
    assert deck.run_cpu("a", "b") == 1.75
    with pytest.raises(deck.BenchError, match="no finished run named c"):
        deck.run_cpu("a", "c")
