# ---------------------------------------------------------------------------
# test_glitch_bench.py: change instants and run ends of the glitch bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import glitch_bench as bench  # noqa: E402

VDD = 1.8
OLD = 0.9e-9
NEW = 1.1e-9


def ring(period, stop=40e-9, step=5e-12):
    """ring_in of a ring that falls at START plus whole periods."""
    time = np.arange(0.0, stop, step)
    phase = ((time - bench.START) / period) % 1.0
    return {"time": time, "v(xdco.ring_in)": np.where(phase < 0.5, 0.0, VDD)}


def plans_of(old=OLD, new=NEW):
    bands = {"top": 29}
    low, comp, up = (29, 511), (30, 250), (30, 511)
    periods = {"x": {29: 250}, "step": {29: 20e-12}, low: old, comp: new, up: new}
    starts = {low: ring(old), comp: ring(new)}
    return bench.sweep_plans("load", bands, starts, periods, VDD)


# ======================================================================= timing
def test_a_single_change_ends_its_run_after_latency_and_tail():
    plans, cases = plans_of()
    carries = [plan for plan, case in zip(plans, cases) if case[0][0] == "carry"]
    assert len(carries) == len(bench.OFFSETS["top"])
    for plan in carries:
        (when, _, _), = plan.changes
        assert plan.stop - when == pytest.approx(7.5 * NEW)


def test_the_second_change_keeps_the_spacing_and_the_run_ends_after_the_tail():
    plans, cases = plans_of()
    step, = [plan for plan, case in zip(plans, cases) if case[0][0] == "step_up"]
    (first, _, _), (second, _, _) = step.changes
    assert second - first == pytest.approx(9.0 * NEW)
    assert step.stop - second == pytest.approx(7.5 * NEW)


@pytest.mark.parametrize("old, new", [(OLD, NEW), (NEW, OLD)])
def test_dwells_follow_the_slower_code_in_both_orders(old, new):
    plans, cases = plans_of(old, new)
    slower = max(old, new)
    for plan in plans:
        (first, _, _) = plan.changes[0]
        last = plan.changes[-1][0]
        assert plan.stop - last == pytest.approx(7.5 * slower)
        assert first > bench.START + bench.LEAD * min(old, new)


def test_the_tail_leaves_room_for_the_longest_window_seen():
    assert bench.LATENCY["load"] + bench.TAIL > 6.2


def test_a_start_run_without_a_capture_edge_fails():
    bands = {"top": 29}
    low, comp, up = (29, 511), (30, 250), (30, 511)
    periods = {"x": {29: 250}, "step": {29: 20e-12}, low: OLD, comp: NEW, up: NEW}
    flat = {"time": np.arange(0.0, 10e-9, 5e-12), "v(xdco.ring_in)": np.zeros(2000)}
    with pytest.raises(bench.measure.MeasureError):
        bench.sweep_plans("load", bands, {low: flat, comp: flat}, periods, VDD)
