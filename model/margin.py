import argparse
import dataclasses
import json
import sys

import numpy as np

from model import eye, phy, superposition
from model import line as model_line
from model import tables as model_tables
from model.tables import VREF_CODES

RESIDUAL_SIGMA = 3e-3
RESIDUAL_LIMIT = 12e-3
OFFSET_SEED = 7
PHASE_STEP = 0.5e-12
BYTES = phy.BYTES
LANES_PER_BYTE = phy.LANES_PER_BYTE
LANES = phy.LANES
EDGES = ("rising", "falling")
READ_13DB_BITS = 2048
DELAY_CODES = 256


class MarginError(RuntimeError):
    pass


# SLICER OFFSETS AND THRESHOLDS

def slicer_offsets(seed=OFFSET_SEED, sigma=RESIDUAL_SIGMA, limit=RESIDUAL_LIMIT):
    """Residual offsets after trim of the 64 slicers (lane, e_hi e_lo o_hi o_lo), drawn with a fixed seed.

    The spread stands in for the mismatch bench, so its worst sample must stay within the specification's
    offset_residual limit.
    """
    offsets = np.random.default_rng(seed).normal(0.0, sigma, (LANES, len(phy.SLICERS)))
    if np.abs(offsets).max() > limit:
        raise MarginError(f"worst drawn offset {np.abs(offsets).max() * 1e3:.2f} mV exceeds "
                          f"{limit * 1e3:.1f} mV")
    return offsets


def peak_phase(pulse):
    return float(np.argmax(pulse.victim) * pulse.dt)


def ideal_thresholds(pulse, ui, phase):
    """DFE thresholds half-way between the levels after a 0 and after a 1: base + (high -+ h1) / 2."""
    h1 = float(np.interp(phase + ui, pulse.time, pulse.victim))
    low = pulse.base + (pulse.high - h1) / 2
    return low, low + h1


def slicer_thresholds(tables, codes, offsets, lane):
    """Effective (low, high) thresholds of the even and the odd slicer pair of a lane.

    A slicer with residual offset r decides 1 when v + r exceeds its reference, so its threshold is vref - r.
    """
    volts = tables.vref.volts
    high, low = volts[codes["vref_hi"][lane]], volts[codes["vref_lo"][lane]]
    e_hi, e_lo, o_hi, o_lo = offsets[lane]
    return [(low - e_lo, high - e_hi), (low - o_lo, high - o_hi)]


def neighbour_skews(skews, lane):
    """Skews of the two aggressors; a bit at a byte's edge takes its outer neighbour with no skew."""
    byte = lane // LANES_PER_BYTE
    inside = range(byte * LANES_PER_BYTE, (byte + 1) * LANES_PER_BYTE)
    return tuple(skews[other] if other in inside else 0.0 for other in (lane - 1, lane + 1))


def check_codes(codes):
    for name, count, top in (("dly_code", BYTES, DELAY_CODES), ("vref_hi", LANES, VREF_CODES),
                             ("vref_lo", LANES, VREF_CODES)):
        if name not in codes:
            raise MarginError(f"codes: missing {name}")
        try:
            values = [int(codes[name][index]) for index in range(count)]
        except (IndexError, KeyError, TypeError, ValueError):
            raise MarginError(f"codes: {name} needs {count} whole codes") from None
        if any(not 0 <= value < top for value in values):
            raise MarginError(f"codes: {name} outside 0 to {top - 1}")


# STROBE PHASES

def strobe_phases(tables, code, centre, line=None, byte=0):
    """Sampling phase of the even (rising) and odd (falling) bits from a delay code on a byte's line (the nominal
    table when none is given), with a whole number of UI (the bit slip) taken off so that they sit nearest
    centre."""
    rising, falling = tables.delay.at(code) if line is None else line.at(byte, code)
    falling += tables.rx.dcd
    slip = np.rint(((rising + falling) / 2 - centre) / tables.ui)
    return rising - slip * tables.ui, falling - slip * tables.ui


# STAT EYES

@dataclasses.dataclass
class Eyes:
    phases: np.ndarray
    one_bit: np.ndarray  # (phase) one bit without skew, ideal thresholds
    skewed: np.ndarray  # (byte, phase) worst bit with its skew, ideal thresholds
    trained: np.ndarray  # (byte, edge, phase) worst bit with its skew and its own slicers


def stat_eyes(tables, pulse, codes, offsets, skews, phase_step=PHASE_STEP):
    """Error rate against sampling phase, after random jitter, at each stage of the margin.

    Phases run from the nominal launch of a bit over a UI each side of the pulse's peak. The ISI and crosstalk
    distribution of a bit at a phase is shared by every threshold pair, so each lane is evaluated once.
    """
    ui = tables.ui
    peak = peak_phase(pulse)
    phases = np.arange(peak - ui, peak + ui, phase_step)
    ideal = ideal_thresholds(pulse, ui, peak)

    single = eye.lane_rates(pulse, ui, phases, [ideal])[0]
    fine, one_bit = eye.jittered(phases, single)
    skewed = np.zeros((BYTES, len(fine)))
    trained = np.zeros((BYTES, len(EDGES), len(fine)))
    for lane in range(LANES):
        byte = lane // LANES_PER_BYTE
        pairs = [ideal] + slicer_thresholds(tables, codes, offsets, lane)
        rates = eye.lane_rates(pulse, ui, phases, pairs, skews[lane], neighbour_skews(skews, lane))
        smeared = [eye.jittered(phases, row)[1] for row in rates]
        skewed[byte] = np.maximum(skewed[byte], smeared[0])
        trained[byte] = np.maximum(trained[byte], smeared[1:])
    return Eyes(fine, one_bit, skewed, trained)


def width(phases, rates, centre):
    span = eye.window_at(phases, rates, centre)
    return 0.0 if span is None else span[1] - span[0]


def code_margin(tables, spans, code, centre, line=None, byte=0):
    phases = strobe_phases(tables, code, centre, line, byte)
    return min(eye.centred_margin(spans[edge], phases[edge]) for edge in range(len(EDGES)))


# MARGIN

def margin(tables, codes, seed=OFFSET_SEED, sigma=RESIDUAL_SIGMA, skews=None, pulse=None,
           phase_step=PHASE_STEP, line=None):
    """Timing margin at 1e-12 over all 16 bits, and the terms that take it from the one-bit window.

    Each stage adds one effect to the one before: per-bit skew, the slicer aperture, trained thresholds with the
    slicers' residual offsets, one delay code for both strobe edges (duty-cycle error), and the trained code
    (centring). Every figure is in UI, and each term is the loss of its stage, worst over both bytes and edges.
    Each byte's strobe takes its own line, drawn with the model's spreads unless one is given.
    """
    check_codes(codes)
    pulse = tables.pulse if pulse is None else pulse
    ui, aperture = tables.ui, tables.slicer.aperture
    skews = phy.default_skews() if skews is None else np.asarray(skews, dtype=float)
    offsets = slicer_offsets(seed, sigma)
    line = model_line.draw(tables.delay) if line is None else line
    eyes = stat_eyes(tables, pulse, codes, offsets, skews, phase_step)
    phases = eyes.phases

    # one bit, then skew, aperture, thresholds and offsets
    one_bit = eye.window_at(phases, eyes.one_bit)
    if one_bit is None:
        raise MarginError("the one-bit eye is shut at 1e-12")
    centre = (one_bit[0] + one_bit[1]) / 2
    one_bit_width = one_bit[1] - one_bit[0]
    skew_width = min(width(phases, eyes.skewed[byte], centre) for byte in range(BYTES))
    aperture_width = min(width(phases, eye.with_aperture(phases, eyes.skewed[byte], aperture), centre)
                         for byte in range(BYTES))
    trained = np.array([[eye.with_aperture(phases, eyes.trained[byte, edge], aperture)
                         for edge in range(len(EDGES))] for byte in range(BYTES)])
    spans = [[eye.window_at(phases, trained[byte, edge], centre) for edge in range(len(EDGES))]
             for byte in range(BYTES)]
    threshold_widths = np.array([[0.0 if span is None else span[1] - span[0] for span in row] for row in spans])
    threshold_width = threshold_widths.min()

    # one code for both edges, then the trained code
    best_codes, best, at_trained = [], [], []
    for byte in range(BYTES):
        scores = [code_margin(tables, spans[byte], code, centre, line, byte) for code in range(DELAY_CODES)]
        best_codes.append(int(np.argmax(scores)))
        best.append(max(scores))
        at_trained.append(code_margin(tables, spans[byte], int(codes["dly_code"][byte]), centre, line, byte))
    best_margin, trained_margin = min(best), min(at_trained)
    trained_codes = [int(codes["dly_code"][byte]) for byte in range(BYTES)]
    trained_phases = [strobe_phases(tables, trained_codes[byte], centre, line, byte) for byte in range(BYTES)]
    steps = line.drawn_steps()

    return {
        "margin_ui": float(trained_margin / ui),
        "one_bit_ui": float(one_bit_width / ui),
        "skew_ui": float((one_bit_width - skew_width) / ui),
        "aperture_ui": float((skew_width - aperture_width) / ui),
        "threshold_offset_ui": float((aperture_width - threshold_width) / ui),
        "dcd_ui": float((threshold_width - best_margin) / ui),
        "centring_ui": float((best_margin - trained_margin) / ui),
        "window_ui": (threshold_widths / ui).tolist(),
        "byte_margin_ui": [float(value / ui) for value in at_trained],
        "best_code": best_codes,
        "trained_phase_ps": [[float(value * 1e12) for value in pair] for pair in trained_phases],
        "windows_ps": [[None if span is None else [span[0] * 1e12, span[1] * 1e12] for span in row]
                       for row in spans],
        "offset_sigma_mv": sigma * 1e3,
        "offset_worst_mv": float(np.abs(offsets).max() * 1e3),
        "line_boundary_sigma_ps": line.boundary_sigma * 1e12,
        "line_span_sigma_ps": line.span_sigma * 1e12,
        "line_largest_step_ps": float(steps.max() * 1e12),
        "line_least_step_ps": float(steps.min() * 1e12),
        "line_delay_error_ps": [float(line.delay_error[byte, trained_codes[byte]] * 1e12) for byte in range(BYTES)],
        "line_dcd_ps": [float(line.rise_fall[byte, trained_codes[byte]] * 1e12) for byte in range(BYTES)],
    }


# CODES AS THE LANE CHOOSES THEM

def lane_codes(tables, pulse=None):
    """Codes from the lane's own superposition choice, for a margin before the logic has trained."""
    pulse = tables.pulse if pulse is None else pulse
    responses = [pulse.victim, pulse.aggressor1, pulse.aggressor2]
    read = superposition.choose_read_codes(tables, pulse.time, responses, pulse.high, pulse.base)
    code, slip = superposition.choose_strobe_code(tables.delay.rising, tables.delay.falling, read["phase"],
                                                  tables.delay.codes)
    return {"dly_code": [code] * BYTES, "vref_hi": [read["hi"]] * LANES, "vref_lo": [read["lo"]] * LANES,
            "bit_slip": [slip] * BYTES, "phase": read["phase"]}


# READ ERRORS OVER 13 DB

def on_13db(tables):
    """The same tables with the 13 dB pulse responses in place of the 10 dB ones, for training on that channel."""
    return dataclasses.replace(tables, pulse=tables.pulse13)


def superposed_errors(tables, pulse, codes, offsets, skews, phases_by_byte, count):
    """Wrong decisions of a PRBS-15 read on every lane, by superposition with the DFE and no noise."""
    patterns = [superposition.prbs(15, count, phy.read15_seed(lane)) for lane in range(LANES)]
    wrong = 0
    for lane in range(LANES):
        byte = lane // LANES_PER_BYTE
        inside = range(byte * LANES_PER_BYTE, (byte + 1) * LANES_PER_BYTE)
        pairs = slicer_thresholds(tables, codes, offsets, lane)
        waves = []
        for phase in phases_by_byte[byte]:
            volts = pulse.base + superposition.cursor_wave(pulse.time, pulse.victim, patterns[lane],
                                                           phase - skews[lane], tables.ui)
            for other, response in ((lane - 1, pulse.aggressor1), (lane + 1, pulse.aggressor2)):
                if other in inside:
                    volts += superposition.cursor_wave(pulse.time, response, patterns[other],
                                                       phase - skews[other], tables.ui)
            waves.append(volts)
        previous = 0
        for index, bit in enumerate(patterns[lane]):
            low, high = pairs[index % 2]
            decision = int(waves[index % 2][index] > (high if previous else low))
            wrong += decision != bit
            previous = decision
    return int(wrong)


def trained_rates(tables, pulse, codes, offsets, skews, phases, byte, at):
    """Worst error rate of a byte's bits with their own slicers at its even and odd sampling phase, as stat_eyes
    and the aperture give it.

    A rate after jitter and aperture depends only on the phases within the jitter kernel and half the aperture
    of it, so only those are evaluated, and the others are set to 1. The rates at the given phases come out
    exactly as from the whole eye.
    """
    reach = eye.JITTER_SPAN * eye.JITTER_RMS + tables.slicer.aperture / 2 + 4 * (phases[1] - phases[0])
    near = np.zeros(len(phases), dtype=bool)
    for phase in at:
        near |= np.abs(phases - phase) <= reach
    worst = None
    for lane in range(byte * LANES_PER_BYTE, (byte + 1) * LANES_PER_BYTE):
        rates = np.ones((len(EDGES), len(phases)))
        rates[:, near] = eye.lane_rates(pulse, tables.ui, phases[near], slicer_thresholds(tables, codes, offsets, lane),
                                        skews[lane], neighbour_skews(skews, lane))
        fine, smeared = zip(*(eye.jittered(phases, row) for row in rates))
        worst = np.array(smeared) if worst is None else np.maximum(worst, smeared)
    return [float(np.interp(at[edge], fine[edge], eye.with_aperture(fine[edge], worst[edge], tables.slicer.aperture)))
            for edge in range(len(EDGES))]


def errors_13db(tables, codes, seed=OFFSET_SEED, sigma=RESIDUAL_SIGMA, skews=None, count=READ_13DB_BITS,
                phase_step=PHASE_STEP, line=None):
    """Estimated errors of a PRBS read over the 13 dB channel with codes trained on it.

    The estimate is the number of wrong bits in a noiseless superposition of a PRBS-15 read of count bits a lane,
    plus, when any bit's estimated error rate at its trained phase exceeds 1e-12, the expected number of errors
    over the same bits (at least one).
    """
    check_codes(codes)
    pulse = tables.pulse13
    skews = phy.default_skews() if skews is None else np.asarray(skews, dtype=float)
    offsets = slicer_offsets(seed, sigma)
    line = model_line.draw(tables.delay) if line is None else line
    ui = tables.ui
    peak = peak_phase(pulse)
    phases = np.arange(peak - ui, peak + ui, phase_step)
    single = eye.lane_rates(pulse, ui, phases, [ideal_thresholds(pulse, ui, peak)])[0]
    one_bit = eye.window_at(*eye.jittered(phases, single))
    if one_bit is None:
        raise MarginError("the one-bit eye over 13 dB is shut at 1e-12")
    centre = (one_bit[0] + one_bit[1]) / 2
    trained_phases = [strobe_phases(tables, int(codes["dly_code"][byte]), centre, line, byte)
                      for byte in range(BYTES)]
    rates = np.array([trained_rates(tables, pulse, codes, offsets, skews, phases, byte, trained_phases[byte])
                      for byte in range(BYTES)])
    worst = float(rates.max())
    bits = count * LANES
    expected = float(rates.mean() * bits)
    wrong = superposed_errors(tables, pulse, codes, offsets, skews, trained_phases, count)
    statistical = 0 if worst <= eye.TARGET_RATE else max(1, int(round(expected)))
    return {"errors_13db": wrong + statistical, "bits": bits, "superposition_errors": wrong,
            "worst_rate": worst, "expected_errors": expected}


# COMMAND LINE

def read_codes(path):
    try:
        codes = json.loads(open(path).read())
    except (OSError, json.JSONDecodeError) as error:
        raise MarginError(f"{path}: {error}") from None
    check_codes(codes)
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Timing margin at 1e-12 and read errors over 13 dB, model.")
    parser.add_argument("--tables", required=True)
    parser.add_argument("--codes", help="trained codes (dly_code, vref_hi, vref_lo); the lane's choice if absent")
    parser.add_argument("--codes-13db", help="codes trained on the 13 dB responses; the lane's choice if absent")
    args = parser.parse_args(argv)
    try:
        tables = model_tables.load(args.tables)
        codes = read_codes(args.codes) if args.codes else lane_codes(tables)
        result = margin(tables, codes)
        stretch = on_13db(tables)
        result.update(errors_13db(stretch, read_codes(args.codes_13db) if args.codes_13db else lane_codes(stretch)))
    except (MarginError, model_line.LineError, model_tables.TableError, superposition.ModelError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
    for byte in range(BYTES):
        for edge, name in enumerate(EDGES):
            print(f"window_ui_byte{byte}_{name} = {result['window_ui'][byte][edge]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
