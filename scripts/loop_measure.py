# ---------------------------------------------------------------------------
# loop_measure.py: phase error, crossings, counts and power of the loop
# ---------------------------------------------------------------------------
"""Figures of the closed loop, taken from its waveforms.

The phase error of a reference cycle is the time of the fb rising crossing
nearest to the REF rising crossing, less the REF crossing, both at the TDC
inputs. A positive error means fb is late and the DCO slow.
"""
import math

import numpy as np

import waveform as wave

SETTLED_CYCLES = 10


def phase_errors(time, ref, fb, level, ref_period):
    """REF rising times and the fb phase error at each, in seconds."""
    ref_rises = wave.crossings(time, ref, level, "rise")
    fb_rises = wave.crossings(time, fb, level, "rise")
    if len(ref_rises) == 0:
        raise wave.WaveError("REF never rises")
    if len(fb_rises) == 0:
        raise wave.WaveError("fb never rises")
    errors = np.full(len(ref_rises), np.nan)
    for index, start in enumerate(ref_rises):
        nearest = fb_rises[np.argmin(np.abs(fb_rises - start))]
        if abs(nearest - start) < 0.5 * ref_period:
            errors[index] = nearest - start
    return ref_rises, errors


def settled_window(errors, cycles=SETTLED_CYCLES):
    """The last cycles of a record, refused where any is missing."""
    errors = np.asarray(errors, float)
    if len(errors) < cycles:
        raise wave.WaveError(f"only {len(errors)} reference cycles, {cycles} needed")
    tail = errors[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise wave.WaveError("fb has no edge near REF in the last cycles")
    return tail


def final_error(errors, cycles=SETTLED_CYCLES):
    """Largest magnitude of phase error over the last cycles, in seconds."""
    return float(np.max(np.abs(settled_window(errors, cycles))))


def settling_cycle(errors, limit):
    """First cycle from which every error stays within limit, or None."""
    errors = np.asarray(errors, float)
    if len(errors) == 0:
        raise wave.WaveError("no reference cycles")
    outside = np.nonzero(~(np.abs(errors) <= limit))[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


def sampled_codes(time, code, sample_times, tolerance=0.2):
    """Integer code read from a monitor voltage at each sample time."""
    time = np.asarray(time, float)
    sample_times = np.asarray(sample_times, float)
    if len(sample_times) == 0:
        raise wave.WaveError("no sample times")
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise wave.WaveError("sample times lie outside the waveform")
    values = np.interp(sample_times, time, code)
    codes = np.rint(values)
    if np.any(np.abs(values - codes) > tolerance):
        worst = sample_times[np.argmax(np.abs(values - codes))]
        raise wave.WaveError(f"code monitor is between codes at {worst:.4g} s")
    return codes.astype(int)


def crossings_split(codes, cycles=SETTLED_CYCLES):
    """Coarse-code changes before the settled window and inside it.

    A change between the last cycle before the window and its first cycle
    belongs to the window, because the window must hold one band.
    """
    codes = np.asarray(codes)
    if len(codes) < cycles + 1:
        raise wave.WaveError(f"{len(codes)} coarse samples, {cycles + 1} needed")
    changes = np.diff(codes) != 0
    boundary = len(codes) - cycles - 1
    return int(np.count_nonzero(changes[:boundary])), int(np.count_nonzero(changes[boundary:]))


def band_crossings(codes, cycles=SETTLED_CYCLES):
    """Crossings made while pulling in; none count where the settled window crosses."""
    pulling, settled = crossings_split(codes, cycles)
    return 0 if settled else pulling


def edge_counts(clock_rises, fb_rises):
    """DCO rising edges in each interval between consecutive fb rising edges."""
    clock_rises = np.asarray(clock_rises, float)
    fb_rises = np.asarray(fb_rises, float)
    if len(fb_rises) < 2:
        raise wave.WaveError("fewer than two fb edges")
    if len(clock_rises) == 0 or clock_rises[0] > fb_rises[0] or clock_rises[-1] < fb_rises[-1]:
        raise wave.WaveError("DCO edges do not span the fb edges")
    positions = np.searchsorted(clock_rises, fb_rises)
    return np.diff(positions).astype(int)


def cycle_periods(clock_rises, starts, stops):
    """Mean DCO period between each start and stop, from whole periods."""
    clock_rises = np.asarray(clock_rises, float)
    periods = []
    for start, stop in zip(starts, stops):
        inside = clock_rises[(clock_rises >= start) & (clock_rises <= stop)]
        if len(inside) < 3:
            raise wave.WaveError(f"fewer than three DCO edges in {start:.4g} to {stop:.4g} s")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return np.array(periods)


def tdc_fit(errors, ones, full_scale=32):
    """TDC step and the phase error read as mid-scale, from unsaturated cycles.

    ones is the count of slices reading high, which falls as fb grows late.
    Returns (step, offset) in seconds: error = offset - step * (ones - 16).
    """
    errors = np.asarray(errors, float)
    ones = np.asarray(ones, float)
    if errors.shape != ones.shape:
        raise wave.WaveError("phase errors and TDC codes differ in length")
    usable = np.isfinite(errors) & (ones > 0) & (ones < full_scale)
    if len(set(ones[usable])) < 3:
        raise wave.WaveError("fewer than three distinct unsaturated TDC codes")
    slope, intercept = np.polyfit(ones[usable] - full_scale / 2, errors[usable], 1)
    if not slope < 0:
        raise wave.WaveError("TDC code does not fall as fb grows late")
    return float(-slope), float(intercept)


def loop_gain(alpha, ratio, fine_step, tdc_step):
    """Loop gain per reference cycle, g = alpha * N * dT / dTDC."""
    if not (fine_step > 0 and tdc_step > 0 and alpha > 0 and ratio > 0):
        raise wave.WaveError("loop gain needs positive steps and gains")
    return alpha * ratio * fine_step / tdc_step


def decoded_errors(ones, full_scale=32):
    """Signed error of the logic's decoder: mid-scale less the ones."""
    return full_scale // 2 - np.asarray(ones, int)


def expected_changes(errors, alpha_word, beta_word):
    """Code change, in codes, that the filter applies after each sample.

    The filter is incremental, (alpha + beta) * e[n] - alpha * e[n-1] in
    units of 1/256 code, with e[-1] = 0 from reset.
    """
    errors = np.asarray(errors, int)
    past = np.concatenate(([0], errors[:-1]))
    return ((alpha_word + beta_word) * errors - alpha_word * past) / 256.0


def sign_errors(expected, applied, period_changes, least_code=1.0, least_period=0.1e-12):
    """Cycles whose correction went the wrong way.

    A cycle counts once where the applied code change opposes the expected
    one, or where the DCO period moved the same way as the code (a higher
    code must give a shorter period). Changes smaller than least_code and
    period moves smaller than least_period are not judged. Returns (errors,
    judged).
    """
    expected = np.asarray(expected, float)
    applied = np.asarray(applied, float)
    period_changes = np.asarray(period_changes, float)
    if not (expected.shape == applied.shape == period_changes.shape):
        raise wave.WaveError("correction records differ in length")
    if not (np.all(np.isfinite(expected)) and np.all(np.isfinite(applied))
            and np.all(np.isfinite(period_changes))):
        raise wave.WaveError("correction record holds nan")
    errors, judged = 0, 0
    for want, got, moved in zip(expected, applied, period_changes):
        if abs(want) < least_code:
            continue
        judged += 1
        wrong = math.copysign(1, got) != math.copysign(1, want) or got == 0
        if abs(got) >= least_code and abs(moved) >= least_period and (moved > 0) == (got > 0):
            wrong = True
        errors += int(wrong)
    return errors, judged


def supply_power(time, current, supply, start, stop):
    """Average power drawn from a voltage source over start to stop, in watts.

    ngspice gives a source's current flowing into its positive terminal, so a
    supply that delivers power reads negative.
    """
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise wave.WaveError("power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    power = -charge * supply / (stop - start)
    if power <= 0:
        raise wave.WaveError("supply delivers no power; check the current's sign")
    return float(power)


# ======================================================================= loop response
HALF_POWER = 0.5 ** 0.5


def loop_polynomials(gain, integral_ratio, take_fraction):
    """Open-loop numerator and closed-loop characteristic polynomial in z.

    With r[n] and p[n] the REF and fb phases at REF edge n in TDC steps,
    e[n] = p[n] - r[n], and c[n] the code taken at edge n:

        c[n+1] = c[n] + (alpha + beta) e[n] - alpha e[n-1]
        p[n+1] = p[n] - K (f c[n-1] + (1 - f) c[n])

    where K = N dT / dTDC, g = alpha K, rho = beta / alpha and f is the take
    fraction. The open loop is

        L(z) = g ((1 - f) z + f) / (z^2 (z - 1)) * ((1 + rho) z - 1) / (z - 1)

    and the closed loop from r to p is L / (1 + L). Coefficients run from the
    highest power of z down, as numpy.polyval takes them.
    """
    try:
        gain, integral_ratio, take_fraction = float(gain), float(integral_ratio), float(take_fraction)
    except (TypeError, ValueError):
        raise wave.WaveError("loop gain, integral ratio and take fraction must be numbers") from None
    if not all(math.isfinite(value) for value in (gain, integral_ratio, take_fraction)):
        raise wave.WaveError("loop gain, integral ratio and take fraction must be finite")
    if gain <= 0:
        raise wave.WaveError(f"loop gain {gain:g} is not positive")
    if integral_ratio < 0:
        raise wave.WaveError(f"integral ratio {integral_ratio:g} is negative")
    if not 0 <= take_fraction < 1:
        raise wave.WaveError(f"take fraction {take_fraction:g} lies outside [0, 1)")

    filter_zero = [1 + integral_ratio, -1.0]
    filter_pole = [1.0, -1.0]
    if integral_ratio == 0:
        # Without the integral path the filter's zero sits on its pole at
        # z = 1. Cancel both, or the pole is read as a marginal loop.
        filter_zero, filter_pole = [1.0], [1.0]

    numerator = gain * np.polymul([1 - take_fraction, take_fraction], filter_zero)
    denominator = np.polymul([1.0, -1.0, 0.0, 0.0], filter_pole)
    return numerator, np.polyadd(denominator, numerator)


def closed_loop_poles(gain, integral_ratio, take_fraction):
    """Roots of the closed-loop characteristic polynomial."""
    _, characteristic = loop_polynomials(gain, integral_ratio, take_fraction)
    return np.roots(characteristic)


def closed_loop_response(gain, integral_ratio, take_fraction, ref_period=20e-9, points=4001):
    """-3 dB bandwidth in Hz and peaking in dB of fb phase against REF phase.

    The bandwidth is the first frequency from DC where |H| falls to
    1/sqrt(2) of its DC value of 1. The peaking is the largest |H| up to
    half the reference frequency, in dB and never below 0.
    """
    numerator, characteristic = loop_polynomials(gain, integral_ratio, take_fraction)
    if not (math.isfinite(ref_period) and ref_period > 0):
        raise wave.WaveError(f"reference period {ref_period:g} is not positive")
    if points < 3:
        raise wave.WaveError(f"{points} frequency points, 3 needed")

    poles = np.roots(characteristic)
    radius = float(np.max(np.abs(poles)))
    if radius >= 1:
        raise wave.WaveError(f"loop is unstable at g = {gain:g}: a pole lies at radius {radius:.4f}")

    def magnitude(frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency) * ref_period)
        return np.abs(np.polyval(numerator, z) / np.polyval(characteristic, z))

    # grid up to half the reference frequency
    frequencies = np.linspace(0.0, 0.5 / ref_period, int(points))
    magnitudes = magnitude(frequencies)
    below = np.nonzero(magnitudes < HALF_POWER)[0]
    if len(below) == 0:
        raise wave.WaveError("no -3 dB point below half the reference frequency")

    # bisect the first crossing
    low, high = frequencies[below[0] - 1], frequencies[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if magnitude(middle) < HALF_POWER:
            high = middle
        else:
            low = middle

    peaking = max(0.0, 20 * math.log10(float(np.max(magnitudes))))
    return 0.5 * (low + high), peaking


# ======================================================================= decay judge
def decay_failures(errors, tdc_step, cycles=5, ratio=0.5):
    """Reasons a record of phase errors, in seconds, fails to decay.

    The largest error over the last cycles must fall under ratio times the
    largest before them, unless it is within two TDC steps, and must not
    exceed the largest over the cycles just before by more than one step.
    Returns an empty list where the record passes.
    """
    try:
        errors = np.asarray(errors, float)
    except (TypeError, ValueError):
        raise wave.WaveError("phase errors are not numbers") from None
    if errors.ndim != 1:
        raise wave.WaveError("phase errors must be one record")
    if not (math.isfinite(tdc_step) and tdc_step > 0):
        raise wave.WaveError(f"TDC step {tdc_step:g} is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise wave.WaveError(f"window of {cycles} cycles is not a positive whole number")
    if not 0 < ratio <= 1:
        raise wave.WaveError(f"decay ratio {ratio:g} lies outside (0, 1]")
    cycles = int(cycles)

    if len(errors) < 3 * cycles:
        return [f"only {len(errors)} reference cycles, {3 * cycles} needed"]
    missing = np.nonzero(~np.isfinite(errors))[0]
    if len(missing):
        return [f"fb has no edge near REF in {len(missing)} cycles, first at cycle {missing[0]}"]

    # window peaks
    magnitudes = np.abs(errors)
    last = magnitudes[-cycles:].max()
    before = magnitudes[:-cycles].max()
    previous = magnitudes[-2 * cycles:-cycles].max()
    floor = 2 * tdc_step

    failures = []
    if last > ratio * before and last > floor:
        failures.append(f"phase error of {last * 1e12:.1f} ps over the last {cycles} cycles is above "
                        f"{ratio:g} of the {before * 1e12:.1f} ps before them")
    if last > previous + tdc_step:
        failures.append(f"phase error still grows: {last * 1e12:.1f} ps over the last {cycles} cycles "
                        f"against {previous * 1e12:.1f} ps over the {cycles} before")
    return failures
