# ---------------------------------------------------------------------------
# test_tdc_measure.py: known answers for the TDC figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tdc_measure as tdc  # noqa: E402
import waveform as wave  # noqa: E402

PS = 1e-12


def thresholds(lsb, offset, widths=None):
    """Leads at which the code rises to 1, 2, ... 32; code 16 is centred on offset."""
    widths = np.full(31, lsb) if widths is None else np.asarray(widths, float)
    first = offset - lsb / 2 - widths[:15].sum()
    return first + np.concatenate(([0.0], np.cumsum(widths)))


def read(leads, edges):
    return np.searchsorted(edges, leads, side="right")


# ---------------------------------------------------------------- transfer
def test_uniform_line_gives_its_step_and_centre():
    leads = np.arange(-600, 600, 2) * PS
    edges = thresholds(25 * PS, 40 * PS)
    figures = tdc.transfer(leads, read(leads, edges))
    assert figures["lsb_ps"] == pytest.approx(25, abs=0.3)
    assert figures["offset_ps"] == pytest.approx(40, abs=2)
    assert figures["span_ps"] == pytest.approx(31 * 25, abs=5)
    assert figures["dnl_lsb"] < 0.1


def test_late_centre_reads_negative():
    leads = np.arange(-700, 700, 2) * PS
    figures = tdc.transfer(leads, read(leads, thresholds(40 * PS, -75 * PS)))
    assert figures["lsb_ps"] == pytest.approx(40, abs=0.5)
    assert figures["offset_ps"] == pytest.approx(-75, abs=2)
    assert figures["offset_lsb"] == pytest.approx(-1.875, abs=0.05)


@pytest.mark.parametrize("wide", [5, 25])
def test_widest_code_is_found_wherever_it_is(wide):
    widths = np.full(31, 25.0)
    widths[wide - 1] = 40.0
    widths[wide] = 10.0
    leads = np.arange(-600, 600, 1) * PS
    figures = tdc.transfer(leads, read(leads, thresholds(25 * PS, 0.0, widths * PS)))
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.05)
    assert figures["dnl_code"] == wide


@pytest.mark.parametrize("narrow_first", [True, False])
def test_larger_error_wins_in_either_order(narrow_first):
    widths = np.full(31, 25.0)
    narrow, wide = (8, 20) if narrow_first else (20, 8)
    widths[narrow - 1] = 5.0
    widths[wide - 1] = 37.5
    widths[2] += 7.5
    leads = np.arange(-600, 600, 1) * PS
    figures = tdc.transfer(leads, read(leads, thresholds(25 * PS, 0.0, widths * PS)))
    assert figures["dnl_lsb"] == pytest.approx(0.8, abs=0.05)
    assert figures["dnl_code"] == narrow
    assert figures["code_min_ps"] == pytest.approx(5, abs=1)
    assert figures["code_max_ps"] == pytest.approx(37.5, abs=1)


def test_alternating_widths_give_their_dnl_and_bound():
    widths = np.where(np.arange(31) % 2 == 0, 40.0, 24.0)
    widths[-1] = 40.0
    lsb = widths.mean()
    leads = np.arange(-700, 700, 2) * PS
    figures = tdc.transfer(leads, read(leads, thresholds(lsb * PS, 0.0, widths * PS)))
    assert figures["lsb_ps"] == pytest.approx(lsb, abs=0.3)
    assert figures["dnl_lsb"] == pytest.approx(40 / lsb - 1, abs=0.07)
    assert figures["dnl_bound_lsb"] == pytest.approx(2 / lsb, rel=0.02)
    assert figures["missing_codes"] == 0


def test_coarse_sweep_fails():
    leads = np.arange(-600, 600, 6) * PS
    with pytest.raises(tdc.TdcError):
        tdc.transfer(leads, read(leads, thresholds(25 * PS, 0.0)))


def test_missing_code_counts_a_full_step():
    widths = np.full(31, 25.0)
    widths[9] = 0.0
    widths[10] = 50.0
    leads = np.arange(-600, 600, 2) * PS
    figures = tdc.transfer(leads, read(leads, thresholds(25 * PS, 0.0, widths * PS)))
    assert figures["dnl_lsb"] >= 1.0
    assert figures["missing_codes"] == 1


def test_swapped_sense_fails():
    leads = np.arange(-600, 600, 2) * PS
    codes = 32 - read(leads, thresholds(25 * PS, 0.0))
    with pytest.raises(tdc.TdcError):
        tdc.transfer(leads, codes)


def test_sweep_short_of_full_scale_fails():
    leads = np.arange(-200, 600, 2) * PS
    with pytest.raises(tdc.TdcError):
        tdc.transfer(leads, read(leads, thresholds(25 * PS, 0.0)))


def test_uneven_sweep_fails():
    leads = np.sort(np.random.default_rng(1).uniform(-600, 600, 500)) * PS
    with pytest.raises(tdc.TdcError):
        tdc.transfer(leads, read(leads, thresholds(25 * PS, 0.0)))


def straight(points, leads):
    intercept, slope = tdc.straighten(points, leads)
    return intercept + slope * np.asarray(points)


def test_straighten_removes_edge_noise_and_rejects_a_stray():
    points = np.arange(100)
    clean = (500 - 5 * points) * PS
    noisy = clean + np.random.default_rng(2).uniform(-1.5, 1.5, 100) * PS
    assert np.allclose(straight(points, noisy), clean, atol=1 * PS)
    noisy[40] += 20 * PS
    with pytest.raises(tdc.TdcError):
        tdc.straighten(points, noisy)


def test_straighten_allows_a_few_picoseconds_on_a_fine_sweep():
    points = np.arange(300)
    clean = (500 - 2.5 * points) * PS
    noisy = clean.copy()
    noisy[100] += 4 * PS
    assert np.allclose(straight(points, noisy), clean, atol=0.1 * PS)
    noisy[200] -= 8 * PS
    with pytest.raises(tdc.TdcError):
        tdc.straighten(points, noisy)


def test_straighten_follows_grid_points_not_sample_order():
    points = np.array([0, 40, 8, 16, 3, 33, 24, 12])
    leads = (400 - 2.5 * points) * PS
    assert np.allclose(straight(points, leads), leads, atol=0.01 * PS)
    with pytest.raises(tdc.TdcError):
        tdc.straighten(np.arange(len(points)), leads)


# ---------------------------------------------------------------- grid
GRID_STEP = 2.5 * PS


def grid_leads(count=400, first=500 * PS):
    return first - GRID_STEP * np.arange(count)


def bisect(edges, count=401, coarse=8, reader=None, resolved=1):
    """Grid points and codes that the bench's passes sample, and the number of passes."""
    leads = grid_leads(count)
    reader = reader or (lambda points: read(leads[points], edges))
    points = np.arange(0, count, coarse)
    codes = reader(points)
    passes = 1
    while True:
        extra = tdc.refine(points, codes, resolved)
        if not extra:
            return points, codes, passes
        points = np.concatenate([points, extra])
        codes = np.concatenate([codes, reader(np.array(extra))])
        passes += 1


@pytest.mark.parametrize("offset", [-30 * PS, 17 * PS])
def test_bisection_reads_what_the_whole_sweep_reads(offset):
    widths = np.full(31, 27.0)
    widths[0] = 39.0
    widths[1::2] -= 4.0
    edges = thresholds(27 * PS, offset, widths * PS)
    points, codes, passes = bisect(edges)
    assert passes == 4
    assert len(points) < 0.45 * 401
    grid, grid_codes, _ = tdc.expand(points, codes)
    leads = grid_leads(401)
    assert np.array_equal(grid_codes, read(leads, edges))
    assert tdc.transfer(leads[grid], grid_codes) == tdc.transfer(leads, read(leads, edges))


@pytest.mark.parametrize("offset", [-30 * PS, 1 * PS, 17 * PS])
def test_passes_read_the_largest_error_of_the_whole_sweep(offset):
    widths = np.full(31, 27.0)
    widths[0] = 38.0
    widths[1::2] -= 3.0
    edges = thresholds(27 * PS, offset, widths * PS)
    leads = grid_leads(401)
    points, codes, passes = bisect(edges, resolved=tdc.FINE)
    assert passes >= 4
    assert len(points) < 0.3 * 401
    grid, grid_codes, spreads = tdc.expand(points, codes, tdc.FINE)
    assert spreads.max() > 1
    figures = tdc.transfer(leads[grid], grid_codes, spreads)
    whole = tdc.transfer(leads, read(leads, edges))
    for name in ("lsb_ps", "span_ps"):
        assert figures[name] == pytest.approx(whole[name], rel=1e-9)
    assert whole["dnl_bound_lsb"] <= figures["dnl_bound_lsb"] <= tdc.UPPER_LSB
    assert whole["dnl_lsb"] - figures["dnl_bound_lsb"] <= figures["dnl_lsb"] <= whole["dnl_lsb"] + 1e-9
    assert figures["dnl_code"] == 1
    assert figures["dnl_lsb"] == pytest.approx(38 / widths.mean() - 1, abs=figures["dnl_bound_lsb"])


@pytest.mark.parametrize("wide", [33.0, 40.0])
def test_close_rivals_are_both_read_to_one_point(wide):
    widths = np.full(31, 25.0)
    widths[6] = 14.0
    widths[21] = wide
    widths[2] += 36.0 - wide
    edges = thresholds(25 * PS, 0.0, widths * PS)
    leads = grid_leads(401)
    points, codes, _ = bisect(edges, resolved=tdc.FINE)
    grid, grid_codes, spreads = tdc.expand(points, codes, tdc.FINE)
    figures = tdc.transfer(leads[grid], grid_codes, spreads)
    whole = tdc.transfer(leads, read(leads, edges))
    assert figures["dnl_code"] == whole["dnl_code"] == (22 if wide > 36 else 7)
    assert figures["dnl_lsb"] == pytest.approx(whole["dnl_lsb"], rel=1e-9)
    assert spreads[figures["dnl_code"] - 1] == 1
    assert figures["dnl_bound_lsb"] <= tdc.UPPER_LSB


def test_largest_error_read_only_to_the_bulk_fails():
    widths = np.full(31, 25.0)
    widths[0] = 36.0
    edges = thresholds(25 * PS, 0.0, widths * PS)
    leads = grid_leads(401)
    points = np.arange(0, 401, tdc.FINE)
    grid, grid_codes, spreads = tdc.expand(points, read(leads[points], edges), tdc.FINE)
    with pytest.raises(tdc.TdcError):
        tdc.transfer(leads[grid], grid_codes, spreads)
    coarse = np.arange(0, 401, 2 * tdc.FINE)
    with pytest.raises(tdc.TdcError):
        tdc.expand(coarse, read(leads[coarse], edges), tdc.FINE)


def test_bulk_brackets_are_split_before_any_edge_goes_finer():
    edges = thresholds(25 * PS, 0.0)
    leads = grid_leads(401)
    points = np.arange(0, 401, 8)
    extra = tdc.refine(points, read(leads[points], edges), tdc.FINE)
    assert extra and all(point % 4 == 0 for point in extra)


def test_narrow_codes_share_a_bracket_and_are_still_resolved():
    widths = np.full(31, 27.0)
    widths[9] = 4.0
    widths[10] = 50.0
    edges = thresholds(27 * PS, 0.0, widths * PS)
    points, codes, _ = bisect(edges)
    grid, grid_codes, _ = tdc.expand(points, codes)
    assert np.array_equal(grid_codes, read(grid_leads(401), edges))


def test_flicker_just_past_an_edge_moves_it_by_a_step_at_most():
    edges = thresholds(27 * PS, 0.0)
    leads = grid_leads(401)

    def reader(points):
        codes = read(leads[points], edges)
        below = np.any((leads[points, None] < edges[None, :]) & (leads[points, None] > edges[None, :] - 6 * PS), axis=1)
        return np.where(below & (points % 2 == 0), codes + 1, codes)

    points, codes, _ = bisect(edges, reader=reader)
    grid, grid_codes, _ = tdc.expand(points, codes)
    figures = tdc.transfer(leads[grid], grid_codes)
    assert figures["lsb_ps"] == pytest.approx(27, abs=0.3)
    assert figures["dnl_lsb"] <= 2 * GRID_STEP / (27 * PS) + 1e-9


def test_unresolved_edge_fails():
    leads = grid_leads(401)
    points = np.arange(0, 401, 8)
    with pytest.raises(tdc.TdcError):
        tdc.expand(points, read(leads[points], thresholds(27 * PS, 0.0)))


def test_grid_must_start_at_zero_and_hold_each_point_once():
    leads = grid_leads(401)
    edges = thresholds(27 * PS, 0.0)
    points, codes, _ = bisect(edges)
    with pytest.raises(tdc.TdcError):
        tdc.code_edges(points[1:], codes[1:])
    with pytest.raises(tdc.TdcError):
        tdc.code_edges(np.append(points, points[5]), np.append(codes, codes[5]))
    with pytest.raises(tdc.TdcError):
        tdc.code_edges(points, 32 - codes)
    assert tdc.refine(points, codes) == []
    assert leads[0] > edges[-1]


# ---------------------------------------------------------------- full scale
def test_full_scale_counts_each_short_read():
    leads = np.array([1.0, 2.0, 5.0, 10.0, 1.0, 1.0]) * 1e-9
    assert tdc.full_scale(leads, np.array([32, 32, 32, 32, 32, 32])) == 0
    assert tdc.full_scale(leads, np.array([32, 0, 31, 32, 32, 30])) == 3


def test_full_scale_needs_every_lead():
    with pytest.raises(tdc.TdcError):
        tdc.full_scale(np.array([1.0, 2.0, 5.0, 1.0]) * 1e-9, np.array([32, 32, 32, 32]))


def test_full_scale_read_at_a_stray_lead_fails():
    with pytest.raises(tdc.TdcError):
        tdc.full_scale(np.array([1.0, 2.0, 5.0, 10.0, 3.0]) * 1e-9, np.full(5, 32))


def test_bubbles_counts_broken_thermometers():
    words = np.zeros((3, 32), bool)
    words[0, :5] = True
    words[1, :5] = True
    words[1, 7] = True
    words[2, 1:4] = True
    assert tdc.bubbles(words) == 2


# ---------------------------------------------------------------- files
def write_pass(folder, index, leads, codes, plan, vdd=1.8, spacing=15e-9, garble=None, middle=None):
    """wrdata files and plan of one pass: edges at full resolution, outputs on a grid."""
    starts = 12e-9 + spacing * np.arange(len(leads))
    edge = 20 * PS

    def pulses(rises, width):
        points = [(0.0, 0.0)]
        for rise, width in zip(rises, np.broadcast_to(width, rises.shape)):
            points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                       (rise + width - edge / 2, vdd), (rise + width + edge / 2, 0.0)]
        return points

    signals = {"v(fb)": pulses(starts - leads, 3.5e-9 + leads),
               "v(ref)": pulses(starts, 3e-9),
               "v(xtdc.strobe)": pulses(starts + 0.5e-9, 3e-9)}
    stop = starts[-1] + spacing
    times = np.unique(np.round(np.concatenate([np.array(points)[:, 0] for points in signals.values()] + [[stop]]), 16))
    lines = ["time " + " ".join(signals)]
    columns = [np.interp(times, *zip(*points)) for points in signals.values()]
    lines += [f"{time:.15g} " + " ".join(f"{value:.6g}" for value in row) for time, *row in zip(times, *columns)]
    (folder / tdc.EDGES.format(index)).write_text("\n".join(lines) + "\n")

    grid = np.arange(0, stop, 0.25e-9)
    bits = np.zeros((len(grid), 32))
    for start, code in zip(starts, codes):
        after = grid >= start + 0.7e-9
        bits[after] = 0.0
        bits[after, :code] = vdd
    if middle is not None:
        bits[grid >= starts[middle] + 0.7e-9, 3] = 0.5 * vdd
    lines = ["time " + " ".join(f"v(q{bit})" for bit in range(32))]
    lines += [" ".join(f"{value:.6g}" for value in (time, *row)) for time, row in zip(grid, bits)]
    if garble is not None:
        lines[garble] = lines[garble].replace(" ", " x", 1)
    (folder / tdc.OUTPUTS.format(index)).write_text("\n".join(lines) + "\n")
    (folder / tdc.PLAN.format(index)).write_text("\n".join(str(point) for point in plan) + "\n")


FULL = np.array([1.0, 2.0, 5.0, 10.0]) * 1e-9


def bench_case(folder, lsb=5 * PS, offset=-10 * PS, full_first=True, **faults):
    """Two passes over a 0.5 ps grid: full-scale reads and every eighth point, then the rest near edges."""
    leads = (100 - 0.5 * np.arange(401)) * PS
    edges = thresholds(lsb, offset)
    coarse = np.arange(0, 401, 8)
    extra = sorted({point for low, high in tdc.code_edges(coarse, read(leads[coarse], edges))
                    for point in range(low + 1, high)})
    passes = [(FULL, [-1] * 4), (leads[coarse], list(coarse))]
    passes = passes if full_first else passes[::-1]
    plan0 = np.concatenate([passes[0][1], passes[1][1]])
    leads0 = np.concatenate([passes[0][0], passes[1][0]])
    write_pass(folder, 0, leads0, read(leads0, edges), plan0, **faults)
    write_pass(folder, 1, np.r_[FULL[:1], leads[extra]], read(np.r_[FULL[:1], leads[extra]], edges), [-1] + extra)


def test_run_folder_gives_every_figure(tmp_path):
    bench_case(tmp_path)
    figures = tdc.measure(tmp_path)
    assert figures["lsb_ps"] == pytest.approx(5, abs=0.3)
    assert figures["offset_ps"] == pytest.approx(-10, abs=1.5)
    assert figures["full_scale_errors"] == 0
    assert figures["bubbles"] == 0
    assert figures["sweep_samples"] < 401


def test_short_full_scale_read_is_counted(tmp_path):
    bench_case(tmp_path)
    plan = tdc.load_plan(tmp_path / tdc.PLAN.format(1))
    lines = (tmp_path / tdc.OUTPUTS.format(1)).read_text().splitlines()
    # the full-scale read of pass 1 is its first sample, read 12.7 ns in and later
    for row in range(1, len(lines)):
        words = lines[row].split()
        if 12.7e-9 <= float(words[0]) < 27.7e-9:
            words[32] = "0"
            lines[row] = " ".join(words)
    (tmp_path / tdc.OUTPUTS.format(1)).write_text("\n".join(lines) + "\n")
    assert plan[0] == -1
    assert tdc.measure(tmp_path)["full_scale_errors"] == 1


def test_full_scale_reads_may_come_last(tmp_path):
    bench_case(tmp_path, lsb=5.5 * PS, offset=8 * PS, full_first=False)
    figures = tdc.measure(tmp_path)
    assert figures["lsb_ps"] == pytest.approx(5.5, abs=0.3)
    assert figures["offset_ps"] == pytest.approx(8, abs=1.5)
    assert figures["full_scale_errors"] == 0


def test_missing_output_file_fails(tmp_path):
    bench_case(tmp_path)
    (tmp_path / tdc.OUTPUTS.format(1)).unlink()
    with pytest.raises(wave.WaveError):
        tdc.measure(tmp_path)


def test_missing_plan_fails(tmp_path):
    bench_case(tmp_path)
    (tmp_path / tdc.PLAN.format(0)).unlink()
    with pytest.raises(tdc.TdcError):
        tdc.measure(tmp_path)


def test_plan_that_does_not_match_the_samples_fails(tmp_path):
    bench_case(tmp_path)
    path = tmp_path / tdc.PLAN.format(1)
    path.write_text(path.read_text() + "400\n")
    with pytest.raises(tdc.TdcError):
        tdc.measure(tmp_path)
    path.write_text("-1\nseven\n")
    with pytest.raises(tdc.TdcError):
        tdc.measure(tmp_path)


def test_garbled_output_file_fails(tmp_path):
    bench_case(tmp_path, garble=40)
    with pytest.raises(wave.WaveError):
        tdc.measure(tmp_path)


def test_unresolved_bit_fails(tmp_path):
    bench_case(tmp_path, middle=30)
    with pytest.raises(tdc.TdcError):
        tdc.measure(tmp_path)


def test_main_exits_nonzero_without_files(tmp_path):
    with pytest.raises(SystemExit) as stop:
        tdc.main(["tdc_measure.py", str(tmp_path)])
    assert stop.value.code not in (0, None)
