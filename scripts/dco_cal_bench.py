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

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibrate  # noqa: E402
import deck  # noqa: E402
import waveform as wave  # noqa: E402

COARSE_MAX = calibrate.COARSE_MAX
FINE_MAX   = calibrate.FINE_MAX

# 400 MHz, the slowest output. Bands slower than the one below it are not
# timed, because the loop never enters them and a step fine enough for
# their edges costs hours.
SLOWEST_PERIOD = 2.5e-9

# Estimated periods a staircase code runs and periods averaged. Four rising
# edges are needed, and the first comes about 0.5 ns after the enable. The
# estimate fitted near 800 MHz was within 1.5 % of the slow bands at tt.
STAIR_WINDOW  = 4.0
STAIR_PERIODS = 2

# Standard errors added to each boundary's rise, so that the monotonic
# figure carries its own error
RISE_SIGMAS = 3


class BenchFailure(Exception):
    pass


# ======================================================================= boundaries
def lowest_band(scale, slowest=SLOWEST_PERIOD):
    """Band below the slowest one that holds the slowest period in use."""
    holding = [coarse for coarse in range(COARSE_MAX + 1)
               if calibrate.estimate_period(coarse, FINE_MAX, scale) <= slowest]
    return max(0, min(holding) - 1)


def highest_band(band):
    """Top band of the staircase: the one above the operating band, or band 30."""
    return min(band + 1, COARSE_MAX)


def threshold(x, hysteresis=calibrate.HYSTERESIS):
    """Lowest fine code the code map holds above a boundary of code x before it borrows."""
    return max(x - hysteresis, 0)


def boundary_code_set(coarse, landing):
    """(K, 511), (K + 1, X) and (K + 1, X - H) of the boundary from K to K + 1."""
    return [(coarse, FINE_MAX), (coarse + 1, landing(coarse)), (coarse + 1, threshold(landing(coarse)))]


def staircase_codes(band, landing, lowest, measured=()):
    """Codes of every boundary in use, not already in measured.

    landing(K) is the X that the code map takes at the boundary from K to K + 1.
    """
    codes = []
    for coarse in range(lowest, highest_band(band)):
        codes += boundary_code_set(coarse, landing)
    return [code for code in dict.fromkeys(codes) if code not in measured]


def boundary_periods(periods, landing, lowest, highest):
    """period(K, 511), period(K + 1, X) and period(K + 1, X - H) of every boundary."""
    top, compensated, held = {}, {}, {}
    for coarse in range(lowest, highest):
        for code in boundary_code_set(coarse, landing):
            if code not in periods:
                raise BenchFailure(f"code {code} of boundary {coarse} was not timed")
        top[coarse] = periods[(coarse, FINE_MAX)]
        compensated[coarse + 1] = periods[(coarse + 1, landing(coarse))]
        held[coarse + 1] = periods[(coarse + 1, threshold(landing(coarse)))]
    if not top:
        raise BenchFailure(f"no boundary between bands {lowest} and {highest}")
    return top, compensated, held


def largest_hole(top, held):
    """Largest period(K, 511) - period(K + 1, X - H), and its K.

    A positive value is a hole: even the slowest code held above the
    boundary runs faster than the fastest code below it, so target periods
    in between have no code.
    """
    holes = [(top[coarse] - held[coarse + 1], coarse) for coarse in sorted(top) if coarse + 1 in held]
    if not holes:
        raise BenchFailure("no boundary with both periods of a hole")
    return max(holes)


def largest_rise_bound(top, compensated, errors, sigmas=RISE_SIGMAS):
    """Largest period(K + 1, X) - period(K, 511) plus sigmas standard errors.

    errors maps K to the standard error of that boundary's change. Returns
    (bound, K, rise, error) of the boundary with the largest bound.
    """
    bounds = []
    for coarse in sorted(top):
        if coarse + 1 not in compensated:
            continue
        if coarse not in errors or not math.isfinite(errors[coarse]) or errors[coarse] < 0:
            raise BenchFailure(f"boundary {coarse} has no standard error")
        rise = compensated[coarse + 1] - top[coarse]
        bounds.append((rise + sigmas * errors[coarse], coarse, rise, errors[coarse]))
    if not bounds:
        raise BenchFailure("no boundary with both periods of a rise")
    return max(bounds)


def largest_landing_step(top, compensated):
    """Largest |period(K + 1, X) - period(K, 511)| of a carry, and its K."""
    steps = [(abs(compensated[coarse + 1] - top[coarse]), coarse) for coarse in sorted(top)
             if coarse + 1 in compensated]
    if not steps:
        raise BenchFailure("no boundary with both periods of a carry")
    return max(steps)


# ======================================================================= tables
def write_comparisons(path, comparisons, leads):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["boundary", "moving", "main_k", "main_f", "replica_k", "replica_f",
                        "start_ns", "comp_leads", "fb_lead_ps"])
        for item, lead in zip(comparisons, leads):
            table.writerow([item.boundary, item.moving, *item.main_code, *item.replica_code,
                            f"{item.start * 1e9:.3f}", item.comp_leads, f"{lead * 1e12:.2f}"])


def write_staircase(path, top, compensated, held, landing):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["k", "x", "period_k_511_ps", "period_k1_x_ps", "change_ps", "period_k1_threshold_ps",
                        "hole_ps"])
        for coarse in sorted(top):
            moved = compensated[coarse + 1]
            table.writerow([coarse, landing(coarse), f"{top[coarse] * 1e12:.3f}", f"{moved * 1e12:.3f}",
                            f"{(moved - top[coarse]) * 1e12:.3f}", f"{held[coarse + 1] * 1e12:.3f}",
                            f"{(top[coarse] - held[coarse + 1]) * 1e12:.3f}"])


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
    for name, code in result.near.items():
        wave.figure(f"x_near_{name}", code)
    wave.figure("near_guard", calibrate.NEAR_GUARD)

    # Staircase: both codes of every boundary in use
    scale = calibrate.fitted_scale(result.periods)
    lowest = lowest_band(scale)
    highest = highest_band(result.band)
    landing = result.boundary_x
    codes = staircase_codes(result.band, landing, lowest, result.periods)
    law = calibrate.BandLaw(result.periods, scale)
    raced = [(lower + 1, landing(lower)) for _, lower in calibrate.boundary_codes(result.band)]
    stair = calibrate.period_run(corner.header, corner.netlist, corner.vdd, corner.workdir, codes,
                                 "stair", law.period, STAIR_WINDOW, STAIR_PERIODS, raced)
    periods = {**result.periods, **stair.periods}
    period_errors = {**result.errors, **stair.errors}
    top, compensated, held = boundary_periods(periods, landing, lowest, highest)
    write_staircase(corner.workdir / "staircase.csv", top, compensated, held, landing)
    rise, rise_band, drop, drop_band = calibrate.boundary_steps(top, compensated)
    hole, hole_band = largest_hole(top, held)
    landing_step, landing_band = largest_landing_step(top, compensated)
    change_errors = {coarse: math.hypot(period_errors[(coarse, FINE_MAX)], period_errors[(coarse + 1, landing(coarse))])
                     for coarse in top}
    bound, bound_band, bound_rise, bound_error = largest_rise_bound(top, compensated, change_errors)

    # Calibrated boundaries alone, on their own codes
    for name, lower in calibrate.boundary_codes(result.band):
        if lower in top:
            wave.figure(f"near_change_{name}_ps", (compensated[lower + 1] - top[lower]) * 1e12)

    # Start delay at each calibrated boundary: the race difference that the
    # period difference does not explain
    for name, lower in calibrate.boundary_codes(result.band):
        held, moved = (lower, FINE_MAX), (lower + 1, landing(lower))
        wave.figure(f"start_difference_{name}_ps",
                    start_difference({**result.races, **stair.races}, periods, held, moved) * 1e12)

    wave.figure("period_rise_ps", bound * 1e12)
    wave.figure("period_rise_k", bound_band)
    wave.figure("period_rise_measured_ps", bound_rise * 1e12)
    wave.figure("period_rise_error_ps", bound_error * 1e12)
    wave.figure("period_rise_sigmas", RISE_SIGMAS)
    wave.figure("rise_max_ps", rise * 1e12)
    wave.figure("rise_max_k", rise_band)
    wave.figure("drop_max_ps", drop * 1e12)
    wave.figure("drop_max_k", drop_band)
    wave.figure("hysteresis", calibrate.HYSTERESIS)
    wave.figure("hole_max_ps", hole * 1e12)
    wave.figure("hole_max_k", hole_band)
    wave.figure("landing_step_max_ps", landing_step * 1e12)
    wave.figure("landing_step_max_k", landing_band)
    wave.figure("staircase_lowest_k", lowest)
    wave.figure("staircase_highest_k", highest)
    wave.figure("period_error_max_ps", max(period_errors[code] for code in periods) * 1e12)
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
