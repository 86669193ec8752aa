#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dco_cal_bench.py: calibration and coarse boundaries on transistors
# ---------------------------------------------------------------------------
import csv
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
STAIR_WINDOW = 7.5


class BenchFailure(Exception):
    pass


# ======================================================================= boundaries
def fine_difference(periods, x_code):
    """period(K, X) - period(K, 511) at every band where both were measured."""
    return {coarse: periods[(coarse, x_code)] - periods[(coarse, FINE_MAX)]
            for coarse in range(COARSE_MAX + 1)
            if (coarse, x_code) in periods and (coarse, FINE_MAX) in periods}


def compensated_periods(periods, x_code):
    """period(K, X) of every measured band above the lowest.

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
    lowest = min(coarse for coarse, fine in periods if fine == FINE_MAX)
    for coarse in range(lowest + 1, COARSE_MAX + 1):
        if (coarse, x_code) in periods:
            compensated[coarse] = periods[(coarse, x_code)]
        elif (coarse, FINE_MAX) in periods:
            compensated[coarse] = periods[(coarse, FINE_MAX)] + float(np.interp(coarse, bands, values))
        else:
            raise BenchFailure(f"band {coarse} was not measured at F = {FINE_MAX}")
    return compensated


def lowest_band(scale, slowest=SLOWEST_PERIOD):
    """Band below the slowest one that holds the slowest period in use."""
    holding = [coarse for coarse in range(COARSE_MAX + 1)
               if calibrate.estimate_period(coarse, FINE_MAX, scale) <= slowest]
    return max(0, min(holding) - 1)


def staircase_codes(band, x_code, lowest):
    """Bands from lowest up at F = 511, and at X the ends, the operating band and its neighbours."""
    codes = [(coarse, FINE_MAX) for coarse in range(lowest, COARSE_MAX + 1)]
    ends = {lowest, COARSE_MAX, band, max(lowest, band - 1), min(COARSE_MAX, band + 1)}
    codes += [(coarse, x_code) for coarse in sorted(ends)]
    return codes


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
    data = wave.load(corner.workdir / "comparisons.txt")
    errors, leads = calibrate.decision_errors(data, result.comparisons, corner.vdd)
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
    wave.figure("decision_errors", errors)
    wave.figure("calibration_minutes", result.minutes)
    if result.x_code is None:
        failed = [f"pass {index + 1} {name}" for name, pair in result.passes.items()
                  for index, code in enumerate(pair) if code is None]
        raise BenchFailure(f"no X exists: the moving path never led in {', '.join(failed)}")
    wave.figure("x_code", result.x_code)

    # Coarse staircase at F = 511 and the fine difference at X
    scale = calibrate.fitted_scale(result.periods)
    lowest = lowest_band(scale)
    codes = staircase_codes(result.band, result.x_code, lowest)
    law = calibrate.BandLaw(result.periods, scale)
    periods, stair_minutes = calibrate.period_run(
        corner.header, corner.netlist, corner.vdd, corner.workdir, codes, "stair", law.period,
        STAIR_WINDOW)
    compensated = compensated_periods(periods, result.x_code)
    top = {coarse: periods[(coarse, FINE_MAX)] for coarse in range(lowest, COARSE_MAX)}
    write_staircase(corner.workdir / "staircase.csv", periods, compensated, result.x_code)
    rise, rise_band, drop, drop_band = calibrate.boundary_steps(top, compensated)
    difference = fine_difference(periods, result.x_code)

    wave.figure("period_rise_ps", rise * 1e12)
    wave.figure("period_rise_k", rise_band)
    wave.figure("drop_max_ps", drop * 1e12)
    wave.figure("drop_max_k", drop_band)
    wave.figure("staircase_lowest_k", lowest)
    wave.figure("fine_difference_spread_ps", (max(difference.values()) - min(difference.values())) * 1e12)
    wave.figure("staircase_minutes", stair_minutes)
    wave.figure("dco_cal_minutes", (clock.time() - begin) / 60)
    wave.figure("dco_cal_cpu_minutes", cpu_minutes())


def main():
    try:
        corner = deck.corner()
        bench(corner)
    except (BenchFailure, calibrate.CalibrationError, deck.BenchError, wave.WaveError, OSError) as error:
        sys.exit(f"dco_cal_bench: {error}")


if __name__ == "__main__":
    main()
