#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco_cal_bench.py: calibration and coarse boundaries on transistors
# ---------------------------------------------------------------------------
import csv
import math
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import deck  # noqa: E402
import waveform as wave  # noqa: E402

COARSE_MAX = calibrate.COARSE_MAX
FINE_MAX   = calibrate.FINE_MAX

# 400 MHz, the slowest output. Bands slower than the one below it are not
# timed, because a fiftieth of their period is too coarse a step to resolve
# a boundary and a finer step costs hours.
SLOWEST_PERIOD = 2.5e-9

# Estimated periods a staircase code runs. The estimate of the slow bands
# comes from a scale fitted near 800 MHz and can be 15 % short.
STAIR_WINDOW = 7.0


class BenchFailure(Exception):
    pass


# ======================================================================= boundaries
def fine_difference(periods, x_code):
    """period(K, X) - period(K, 511) at every band where both were measured."""
    return {coarse: periods[(coarse, x_code)] - periods[(coarse, FINE_MAX)]
            for coarse in range(COARSE_MAX + 1)
            if (coarse, x_code) in periods and (coarse, FINE_MAX) in periods}


def compensated_periods(periods, x_code, lowest, highest):
    """period(K, X) of every band from lowest + 1 to highest.

    A band measured at X keeps its own period. Any other band takes its
    period at F = 511 plus the fine difference, straight in K between the
    bands where the difference was measured.
    """
    difference = fine_difference(periods, x_code)
    if not difference:
        raise BenchFailure(f"no band was measured at both F = {x_code} and F = {FINE_MAX}")
    bands = sorted(difference)
    values = [difference[coarse] for coarse in bands]
    compensated = {}
    for coarse in range(lowest + 1, highest + 1):
        if (coarse, x_code) in periods:
            compensated[coarse] = periods[(coarse, x_code)]
        elif (coarse, FINE_MAX) in periods:
            compensated[coarse] = periods[(coarse, FINE_MAX)] + float(np.interp(coarse, bands, values))
        else:
            raise BenchFailure(f"band {coarse} was not measured at F = {FINE_MAX}")
    return compensated


def difference_residual(periods, x_code, low, middle, high):
    """Fine difference measured at the middle band minus the straight line between the other two."""
    difference = fine_difference(periods, x_code)
    missing = [coarse for coarse in (low, middle, high) if coarse not in difference]
    if missing or not low < middle < high:
        raise BenchFailure(f"fine difference check needs bands {low} < {middle} < {high} at both codes")
    line = np.interp(middle, [low, high], [difference[low], difference[high]])
    return difference[middle] - float(line)


def lowest_band(scale, slowest=SLOWEST_PERIOD):
    """Band below the slowest one that holds the slowest period in use."""
    holding = [coarse for coarse in range(COARSE_MAX + 1)
               if calibrate.estimate_period(coarse, FINE_MAX, scale) <= slowest]
    return max(0, min(holding) - 1)


def staircase_bands(band, lowest):
    """Highest band timed and the bands timed at X.

    The boundaries run from lowest up to the calibrated one above the
    operating band, or the one below it in band 30. X is timed at both
    calibrated boundaries, next to the lowest one and in the middle, which
    checks the straight line used between them.
    """
    highest = min(band + 1, COARSE_MAX)
    middle = (lowest + 1 + band) // 2
    if not lowest + 1 < middle < band:
        raise BenchFailure(f"bands {lowest} to {band} are too few for the staircase")
    return highest, middle, sorted({lowest + 1, middle, band, highest})


def staircase_codes(band, x_code, lowest, measured=()):
    """Codes of the staircase not already in measured."""
    highest, _, at_x = staircase_bands(band, lowest)
    codes = [(coarse, FINE_MAX) for coarse in range(lowest, highest + 1)]
    codes += [(coarse, x_code) for coarse in at_x]
    return [code for code in codes if code not in measured]


# ======================================================================= tables
def write_comparisons(path, comparisons, leads):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["boundary", "moving", "main_k", "main_f", "replica_k", "replica_f",
                        "start_ns", "comp_leads", "fb_lead_ps"])
        for item, lead in zip(comparisons, leads):
            table.writerow([item.boundary, item.moving, *item.main_code, *item.replica_code,
                            f"{item.start * 1e9:.3f}", item.comp_leads, f"{lead * 1e12:.2f}"])


def write_staircase(path, periods, compensated, x_code):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["k", "period_k_511_ps", f"period_k1_x{x_code}_ps", "measured_at_x", "change_ps"])
        for upper in sorted(compensated):
            coarse = upper - 1
            top, next_band = periods[(coarse, FINE_MAX)], compensated[coarse + 1]
            table.writerow([coarse, f"{top * 1e12:.3f}", f"{next_band * 1e12:.3f}",
                            int((coarse + 1, x_code) in periods), f"{(next_band - top) * 1e12:.3f}"])


def cpu_minutes():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


# ======================================================================= bench
def bench(corner):
    begin = clock.time()

    # Calibration
    result = calibrate.run(corner.header, corner.netlist, corner.vdd, corner.workdir)
    waveforms = [wave.load(corner.workdir / item.waveform) for item in result.comparisons]
    errors, leads = calibrate.decision_errors(waveforms, result.comparisons, corner.vdd)
    write_comparisons(corner.workdir / "comparisons.csv", result.comparisons, leads)

    wave.figure("band", result.band)
    for name in ("above", "below"):
        if name in result.passes:
            first, second = result.passes[name]
            wave.figure(f"x_expected_{name}", result.expected[name])
            if first is not None:
                wave.figure(f"x1_{name}", first)
            if second is not None:
                wave.figure(f"x2_{name}", second)
            if first is not None and second is not None:
                wave.figure(f"x_{name}", calibrate.boundary_code(first, second))
    wave.figure("guard", calibrate.GUARD)
    wave.figure("comparisons", len(result.comparisons))
    wave.figure("late_reads", result.late_reads)
    wave.figure("decision_errors", errors)
    wave.figure("lead_mismatch_ps", max(abs(item.lead - lead) for item, lead in
                                        zip(result.comparisons, moving_leads(result.comparisons, leads))) * 1e12)
    wave.figure("calibration_minutes", result.minutes)
    if result.x_code is None:
        failed = [f"pass {index + 1} {name}" for name, pair in result.passes.items()
                  for index, code in enumerate(pair) if code is None]
        raise BenchFailure(f"no X exists: the moving path never led in {', '.join(failed)}")
    wave.figure("x_code", result.x_code)

    # Staircase of the bands in use, at F = 511 and at X
    scale = calibrate.fitted_scale(result.periods)
    lowest = lowest_band(scale)
    highest, middle, _ = staircase_bands(result.band, lowest)
    codes = staircase_codes(result.band, result.x_code, lowest, result.periods)
    law = calibrate.BandLaw(result.periods, scale)
    stair = calibrate.period_run(corner.header, corner.netlist, corner.vdd, corner.workdir, codes,
                                 "stair", law.period, STAIR_WINDOW)
    periods = {**result.periods, **stair.periods}
    period_errors = {**result.errors, **stair.errors}
    races = {**result.races, **stair.races}
    compensated = compensated_periods(periods, result.x_code, lowest, highest)
    top = {coarse: periods[(coarse, FINE_MAX)] for coarse in range(lowest, highest)}
    write_staircase(corner.workdir / "staircase.csv", periods, compensated, result.x_code)
    rise, rise_band, drop, drop_band = calibrate.boundary_steps(top, compensated)
    residual = difference_residual(periods, result.x_code, lowest + 1, middle, result.band)

    # Error of the printed rise: both means, and the straight line in K
    # where band K + 1 was not timed at X
    used = [(rise_band, FINE_MAX), (rise_band + 1, result.x_code)]
    if used[1] not in periods:
        used[1] = (rise_band + 1, FINE_MAX)
    rise_error = math.sqrt(sum(period_errors[code] ** 2 for code in used))
    if (rise_band + 1, result.x_code) not in periods:
        rise_error += abs(residual)

    # Start delay at each calibrated boundary: the race difference that the
    # period difference does not explain
    for name, lower in calibrate.boundary_codes(result.band):
        held, moved = (lower, FINE_MAX), (lower + 1, result.x_code)
        wave.figure(f"start_difference_{name}_ps",
                    start_difference(races, periods, held, moved) * 1e12)

    wave.figure("period_rise_ps", rise * 1e12)
    wave.figure("period_rise_k", rise_band)
    wave.figure("period_rise_error_ps", rise_error * 1e12)
    wave.figure("drop_max_ps", drop * 1e12)
    wave.figure("drop_max_k", drop_band)
    wave.figure("staircase_lowest_k", lowest)
    wave.figure("staircase_highest_k", highest)
    wave.figure("period_error_max_ps", max(period_errors[code] for code in periods) * 1e12)
    wave.figure("fine_difference_residual_ps", residual * 1e12)
    wave.figure("staircase_minutes", stair.minutes)
    wave.figure("dco_cal_minutes", (clock.time() - begin) / 60)
    wave.figure("dco_cal_cpu_minutes", cpu_minutes())


def start_difference(races, periods, held, moved, edges=calibrate.RATIO * calibrate.COMPARE_EDGE):
    """Race time of moved minus that of held, less the judged number of their period difference."""
    missing = [code for code in (held, moved) if code not in races or code not in periods]
    if missing:
        raise BenchFailure(f"no race time or period of {missing[0]}")
    return (races[moved] - races[held]) - edges * (periods[moved] - periods[held])


def moving_leads(comparisons, leads):
    """Waveform leads turned to the moving path's side, as the search saw them."""
    return [lead if item.moving == "replica" else -lead for item, lead in zip(comparisons, leads)]


def main():

    try:
        corner = deck.corner()
        bench(corner)
    except (BenchFailure, calibrate.CalibrationError, deck.BenchError, wave.WaveError, OSError) as error:
        sys.exit(f"dco_cal_bench: {error}")


if __name__ == "__main__":
    main()
