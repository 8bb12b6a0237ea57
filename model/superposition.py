import numpy as np

UI = 156.25e-12
VREF_CODES = 64
TAP_SETTINGS = range(8)
TAP_ZERO = 2
VREF_GUARD_CODES = 2
WARM_UP_BITS = 12
READ_BITS = 2 * 2 * 64
STROBE_CODES = list(range(0, 256, 32)) + [255]
MAX_SLIP = 8


class ModelError(RuntimeError):
    pass


# PRBS

PRBS_TAPS = {7: (7, 6), 15: (15, 14)}


def prbs(order, count, seed=1):
    """Fibonacci LFSR, output taken from the last stage."""
    if order not in PRBS_TAPS:
        raise ModelError(f"no PRBS-{order} polynomial")
    if not 0 < seed < (1 << order):
        raise ModelError("seed must be a non-zero state")
    first, second = PRBS_TAPS[order]
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits[index] = state & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
    return bits


def prbs_state(order, count, seed):
    """LFSR state after count bits from seed."""
    first, second = PRBS_TAPS[order]
    state = seed
    for _ in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
    return state


# SUPERPOSITION

def cursor_wave(grid, response, bits, phase, ui=UI):
    """Pad voltage sampled phase after each bit's launch, by superposing the pulse response's cursors."""
    before = int(phase // ui)
    index = np.arange(-before, int((grid[-1] - phase) // ui) + 1)
    cursors = np.interp(phase + index * ui, grid, response)
    return np.convolve(bits, cursors)[before:before + len(bits)]


def superpose_at(grid, response, bits, launch, times, ui=UI):
    """Pad voltage at arbitrary times for bits launched every UI from launch."""
    delay = np.asarray(times)[:, None] - (launch + np.arange(len(bits)) * ui)[None, :]
    inside = (delay >= 0) & (delay <= grid[-1])
    shifted = np.where(inside, np.interp(np.clip(delay, 0, grid[-1]), grid, response), 0.0)
    return shifted @ np.asarray(bits, dtype=float)


def conditioned_height(values, bits, previous, thresholds, groups):
    """Twice the smaller distance of the ones and zeros from the threshold that the previous bit selects.

    thresholds is (low, high) per sample or one pair; groups labels each sample's strobe edge. The worst over
    both previous-bit conditions and every group is returned, in the unit of values.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits).astype(bool)
    previous = np.asarray(previous).astype(bool)
    groups = np.asarray(groups)
    low = np.broadcast_to(np.asarray(thresholds[0], dtype=float), values.shape)
    high = np.broadcast_to(np.asarray(thresholds[1], dtype=float), values.shape)
    if not (values.shape == bits.shape == previous.shape == groups.shape):
        raise ModelError("samples, bits, previous bits and groups differ in length")
    if bits.all() or not bits.any():
        raise ModelError("the pattern has no ones or no zeros")
    threshold = np.where(previous, high, low)
    margin = np.where(bits, values - threshold, threshold - values)
    worst = None
    for group in np.unique(groups):
        for condition in (False, True):
            chosen = (groups == group) & (previous == condition)
            if not chosen.any():
                continue
            distance = margin[chosen].min()
            worst = distance if worst is None else min(worst, distance)
    return 2.0 * worst


def pattern_bits(count=READ_BITS):
    victim = prbs(7, count, seed=0x5A)
    aggressors = [prbs(15, count, seed=seed) for seed in (0x1D2B, 0x3A41)]
    return victim, aggressors


def model_height(grid, responses, base, victim, aggressors, phase, thresholds):
    """Conditioned eye height of the victim by superposition, sampled at phase after each bit's launch."""
    v = base + cursor_wave(grid, responses[0], victim, phase)
    for response, bits in zip(responses[1:], aggressors):
        v += cursor_wave(grid, response, bits, phase)
    keep = slice(WARM_UP_BITS, None)
    return conditioned_height(v[keep], victim[keep], np.roll(victim, 1)[keep], thresholds,
                              np.arange(len(victim))[keep] % 2)


# THRESHOLDS AND CODES

def vref_volts(corner, code):
    return corner.vddq * (0.1 + 0.4 * code / (VREF_CODES - 1))


def vref_code(corner, volts):
    return int(np.clip(np.rint((volts / corner.vddq - 0.1) / 0.4 * (VREF_CODES - 1)), 0, VREF_CODES - 1))


def choose_read_codes(corner, grid, responses, high, base, window=4e-9):
    victim, aggressors = pattern_bits()
    centre = vref_code(corner, base + high / 2)
    step = vref_volts(corner, 1) - vref_volts(corner, 0)

    # sampling phase
    phases = np.arange(0, window - 2 * UI, 1e-12)
    peak = phases[np.argmax(np.interp(phases, grid, responses[0]))]
    candidates = phases[(phases > peak - UI) & (phases < peak + UI)]
    heights = []
    for phase in candidates:
        h1 = np.interp(phase + UI, grid, responses[0])
        level = base + high / 2
        heights.append(model_height(grid, responses, base, victim, aggressors, phase,
                                    (level - h1 / 2, level + h1 / 2)))
    heights = np.array(heights)
    open_phases = candidates[heights > 0.5 * heights.max()]
    phase = float(open_phases.mean()) if heights.max() > 0 else float(candidates[np.argmax(heights)])
    h1 = np.interp(phase + UI, grid, responses[0])

    # tap scale and sweep
    def passes(k, tap):
        for shift in (-VREF_GUARD_CODES, 0, VREF_GUARD_CODES):
            low = vref_volts(corner, centre + shift - k * (tap - TAP_ZERO))
            top = vref_volts(corner, centre + shift + k * (tap - TAP_ZERO))
            if model_height(grid, responses, base, victim, aggressors, phase, (low, top)) <= 0:
                return False
        return True

    chosen = None
    for k in range(1, 7):
        passing = [tap for tap in TAP_SETTINGS if passes(k, tap)]
        if passing and passing[0] > 0 and passing[-1] < 7 and passing == list(range(passing[0], passing[-1] + 1)):
            chosen = (k, passing)
            break
    if chosen is None:
        k = max(1, int(round(h1 / 2 / step / 2.5)))
        chosen = (k, [tap for tap in TAP_SETTINGS if passes(k, tap)])
    k, passing = chosen
    if not passing:
        raise ModelError("no tap setting passes on the pulse response")
    tap = int(round((passing[0] + passing[-1]) / 2))
    return {"vref": centre, "k": k, "tap": tap, "tap_low": passing[0], "tap_high": passing[-1],
            "hi": centre + k * (tap - TAP_ZERO), "lo": centre - k * (tap - TAP_ZERO), "phase": phase, "h1": h1,
            "victim": victim, "aggressors": aggressors}


def choose_strobe_code(rising, falling, phase, codes=STROBE_CODES):
    """Delay code that puts the strobe at the sampling phase plus a whole number of UI (the bit slip)."""
    delay = (np.asarray(rising) + np.asarray(falling)) / 2
    if np.any(np.diff(delay) < 0):
        raise ModelError("strobe delay table is not monotonic")
    axis = np.array(codes)
    for slip in range(0, MAX_SLIP + 1):
        target = phase + slip * UI
        if delay[1] <= target <= delay[-2]:
            return int(np.rint(np.interp(target, delay, axis))), slip
    raise ModelError(f"no delay code reaches the sampling phase {phase * 1e12:.1f} ps plus a whole UI")
