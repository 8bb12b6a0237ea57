import numpy as np
from scipy.special import ndtr

TARGET_RATE = 1e-12
NOISE_RMS = 1e-3
JITTER_RMS = 1e-12
VOLT_BIN = 0.05e-3
FINE_STEP = 0.1e-12
JITTER_SPAN = 8.0  # kernel half-width in sigmas
NEGLIGIBLE = 1e-20
FLOOR = 1e-300


class EyeError(RuntimeError):
    pass


# CURSORS

def cursor_set(response, dt, phase, ui):
    """Cursors c_n = p(phase + n UI) for every n inside the record; cursor 1 belongs to the previous bit."""
    span = (len(response) - 1) * dt
    first = -int(np.floor(phase / ui))
    last = int(np.floor((span - phase) / ui))
    n = np.arange(first, last + 1)
    values = np.interp(phase + n * ui, np.arange(len(response)) * dt, response)
    return n, values


# DISTRIBUTIONS

def bit_sum(weights, step=VOLT_BIN):
    """Distribution of sum(b_n w_n) for independent bits b_n, each 0 or 1 with equal odds, on a grid of step volts.

    Each weight is rounded to the grid, so the support is exact to half a step a weight.
    """
    shifts = np.rint(np.asarray(weights, dtype=float) / step).astype(int)
    shifts = shifts[shifts != 0]
    lowest = int(shifts[shifts < 0].sum())
    size = int(np.abs(shifts).sum()) + 1
    pmf = np.zeros(size)
    pmf[-lowest] = 1.0
    for shift in shifts:
        moved = np.zeros(size)
        if shift > 0:
            moved[shift:] = pmf[:-shift]
        else:
            moved[:shift] = pmf[-shift:]
        pmf = 0.5 * (pmf + moved)
    return (np.arange(size) + lowest) * step, pmf


def error_rate(values, pmf, base, main, h1, thresholds, noise=NOISE_RMS):
    """Mean error probability over the four cases of the bit and the bit before it.

    After a 0 the bit is compared with the low threshold and after a 1 with the high one, and the previous bit adds
    h1. values and pmf are the distribution of the remaining ISI and crosstalk, to which Gaussian noise is added.
    """
    keep = pmf > NEGLIGIBLE
    values, pmf = values[keep], pmf[keep]
    total = 0.0
    for previous, threshold in ((0, thresholds[0]), (1, thresholds[1])):
        zero_level = base + previous * h1 + values
        one_level = zero_level + main
        total += ndtr((threshold - one_level) / noise) @ pmf
        total += ndtr((zero_level - threshold) / noise) @ pmf
    return total / 4


def level_at_rate(values, pmf, level, rate, noise, upper):
    """Voltage that a level spread by values (pmf) and Gaussian noise stays below (upper) or above with
    probability rate, found by bisection."""
    keep = pmf > NEGLIGIBLE
    values, pmf = values[keep], pmf[keep]

    def beyond(v):
        return ndtr((level + values - v) / noise) @ pmf if upper else ndtr((v - level - values) / noise) @ pmf

    low, high = level + values.min() - 20 * noise, level + values.max() + 20 * noise
    for _ in range(80):
        middle = (low + high) / 2
        if (beyond(middle) > rate) == upper:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def stat_height(values, pmf, base, main, h1, thresholds, noise=NOISE_RMS, rate=TARGET_RATE):
    """Conditioned eye height at an error rate: twice the smaller distance of the ones' and zeros' rate contours
    from the threshold that the previous bit selects."""
    distances = []
    for previous, threshold in ((0, thresholds[0]), (1, thresholds[1])):
        zero_level = base + previous * h1
        ones = level_at_rate(values, pmf, zero_level + main, rate, noise, upper=False)
        zeros = level_at_rate(values, pmf, zero_level, rate, noise, upper=True)
        distances += [ones - threshold, threshold - zeros]
    return 2.0 * min(distances)


# ERROR RATE AGAINST SAMPLING PHASE

def lane_rates(pulse, ui, phases, thresholds, skew=0.0, aggressor_skews=(0.0, 0.0), noise=NOISE_RMS):
    """Error rate of one bit against sampling phase, for each threshold pair in thresholds.

    phases are measured from the nominal launch of the bit; the bit itself and each aggressor are launched
    late by their own skew. Returns an array (len(thresholds), len(phases)).
    """
    rates = np.empty((len(thresholds), len(phases)))
    aggressors = (pulse.aggressor1, pulse.aggressor2)
    for column, phase in enumerate(phases):
        n, victim = cursor_set(pulse.victim, pulse.dt, phase - skew, ui)
        main = victim[n == 0][0] if np.any(n == 0) else 0.0
        h1 = victim[n == 1][0] if np.any(n == 1) else 0.0
        weights = [victim[(n != 0) & (n != 1)]]
        for response, delay in zip(aggressors, aggressor_skews):
            weights.append(cursor_set(response, pulse.dt, phase - delay, ui)[1])
        values, pmf = bit_sum(np.concatenate(weights))
        for row, pair in enumerate(thresholds):
            rates[row, column] = error_rate(values, pmf, pulse.base, main, h1, pair, noise)
    return rates


def jittered(phases, rates, sigma=JITTER_RMS, step=FINE_STEP):
    """Error rate with Gaussian sampling jitter, on a finer grid.

    The rate is interpolated in its logarithm onto the fine grid, then averaged over the jitter distribution.
    """
    fine = np.arange(phases[0], phases[-1] + step / 2, step)
    logs = np.interp(fine, phases, np.log(np.maximum(rates, FLOOR)))
    fine_rates = np.exp(logs)
    if sigma <= 0:
        return fine, fine_rates
    reach = int(np.ceil(JITTER_SPAN * sigma / step))
    offsets = np.arange(-reach, reach + 1) * step
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    kernel /= kernel.sum()
    padded = np.concatenate([np.full(reach, fine_rates[0]), fine_rates, np.full(reach, fine_rates[-1])])
    return fine, np.convolve(padded, kernel, mode="valid")


def with_aperture(phases, rates, aperture):
    """Worst rate over the slicer's aperture centred on each phase, so the window shrinks by the aperture."""
    half = int(np.rint(aperture / 2 / (phases[1] - phases[0])))
    if half <= 0:
        return rates
    padded = np.concatenate([np.full(half, rates[0]), rates, np.full(half, rates[-1])])
    windows = np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1)
    return windows.max(axis=1)


# WINDOWS

def crossing(phases, rates, inside, outside, limit):
    """Phase between two grid points where the rate crosses limit, interpolated in its logarithm."""
    a, b = np.log(max(rates[inside], FLOOR)), np.log(max(rates[outside], FLOOR))
    fraction = (np.log(limit) - a) / (b - a) if b != a else 0.5
    return phases[inside] + fraction * (phases[outside] - phases[inside])


def windows(phases, rates, limit=TARGET_RATE):
    """Every span of phases over which the rate stays at or below limit, as (left, right) pairs."""
    good = np.asarray(rates) <= limit
    spans = []
    index = 0
    while index < len(good):
        if not good[index]:
            index += 1
            continue
        start = index
        while index < len(good) and good[index]:
            index += 1
        stop = index - 1
        left = phases[start] if start == 0 else crossing(phases, rates, start, start - 1, limit)
        right = phases[stop] if stop == len(good) - 1 else crossing(phases, rates, stop, stop + 1, limit)
        spans.append((float(left), float(right)))
    return spans


def window_at(phases, rates, phase=None, limit=TARGET_RATE):
    """The window holding phase (or the nearest one); the widest window when no phase is given; None if shut."""
    spans = windows(phases, rates, limit)
    if not spans:
        return None
    if phase is None:
        return max(spans, key=lambda span: span[1] - span[0])
    for span in spans:
        if span[0] <= phase <= span[1]:
            return span
    return min(spans, key=lambda span: min(abs(phase - span[0]), abs(phase - span[1])))


def centred_margin(window, phase):
    """Twice the smaller distance from the sampling phase to the window's edges (negative outside it)."""
    if window is None:
        return 0.0
    return 2.0 * min(phase - window[0], window[1] - phase)
