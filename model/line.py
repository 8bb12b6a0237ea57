import dataclasses

import numpy as np

from model.tables import DELAY_CODES, TableError

BYTES = 2
SPAN_CODES = 8  # interpolator steps between two coarse taps
TAPS = DELAY_CODES // SPAN_CODES + 1
LINE_SEED = 5

# Placeholders until the mismatch bench's sampled line at ss gives its own spreads, which replace these with
# the run that measured them. Design review P1 found about 2 ps at a boundary on the old line, whose path
# hand-off the redesign removes, and a draw that wide breaks the rows below at every corner. The boundary figure
# is a quarter of the least room that the rows leave around the mean step of the model's tables (1.31 ps under
# 6 ps at ss with doubled wires, mean step 4.69 ps, model bench in the .ci/run of 04dab43), as the slicer
# residuals sit at a quarter of their limit, and the span figure keeps P1's ratio of four.
BOUNDARY_STEP_SIGMA = 0.3e-12
SPAN_STEP_SIGMA = 0.075e-12
# Rise against fall, a placeholder in the same way, after design review Q4: two single-fin inverters of about
# 0.6 ps each a coarse stage, and the ramps, blend and output taper about 2 ps, so about 5.3 ps at code 255. The
# strobe receiver's duty-cycle trim is to take it out at the trained code, and the model has no such trim yet.
STAGE_RISE_FALL_SIGMA = 0.85e-12
FIXED_RISE_FALL_SIGMA = 2e-12

# rdqs rows of the sampled line
STEP_LARGEST = 6e-12
STEP_LEAST = 0.0


class LineError(RuntimeError):
    pass


def boundary_steps():
    """True for the steps from code 8k-1 to 8k, indexed by the lower code."""
    return (np.arange(DELAY_CODES - 1) + 1) % SPAN_CODES == 0


@dataclasses.dataclass(frozen=True, eq=False)
class Line:
    """Each byte's own strobe delay line: the nominal table plus that line's drawn errors at every code."""
    rising: np.ndarray  # (byte, code) DRAM strobe edge to ck at the slicers, seconds
    falling: np.ndarray
    delay_error: np.ndarray  # (byte, code) on both edges
    rise_fall: np.ndarray  # (byte, code) on the falling edge only
    mean_step: float  # of the nominal table
    boundary_sigma: float
    span_sigma: float

    def at(self, byte, code):
        if not 0 <= byte < BYTES:
            raise LineError(f"byte {byte} is not 0 to {BYTES - 1}")
        if code != int(code) or not 0 <= code < DELAY_CODES:
            raise TableError(f"delay code {code} is not a whole code from 0 to {DELAY_CODES - 1}")
        return float(self.rising[byte, int(code)]), float(self.falling[byte, int(code)])

    def drawn_steps(self):
        """Steps of the drawn errors on a line of the table's mean step, both edges, (byte, edge, code).

        The short table's own code-to-code shape is left out, because the delay bench's rows judge the nominal
        line at every code.
        """
        errors = np.stack([self.delay_error, self.delay_error + self.rise_fall], axis=1)
        return self.mean_step + np.diff(errors, axis=2)


def draw(delay, seed=LINE_SEED, boundary_sigma=BOUNDARY_STEP_SIGMA, span_sigma=SPAN_STEP_SIGMA,
         stage_sigma=STAGE_RISE_FALL_SIGMA, fixed_sigma=FIXED_RISE_FALL_SIGMA):
    """Both bytes' lines on the nominal delay table, with errors drawn with a fixed seed.

    A step across a coarse boundary hands the output to a newly selected tap, so the tap path's own offsets
    appear whole in it. Within a span only one blend unit's share of the tap spacing moves, so those steps err
    less. The delay error at a code is the sum of the steps below it. Rise against fall adds up over the coarse
    stages passed, blended between the two taps of the span like the delay, plus a fixed part for the ramps,
    blend and taper.
    """
    draws = np.random.default_rng(seed)
    sigma = np.where(boundary_steps(), boundary_sigma, span_sigma)
    step_error = draws.normal(0.0, 1.0, (BYTES, DELAY_CODES - 1)) * sigma
    stage = draws.normal(0.0, stage_sigma, (BYTES, TAPS))
    fixed = draws.normal(0.0, fixed_sigma, (BYTES, 1))

    delay_error = np.concatenate([np.zeros((BYTES, 1)), np.cumsum(step_error, axis=1)], axis=1)
    taps = np.cumsum(stage, axis=1)
    codes = np.arange(DELAY_CODES)
    weight = (codes % SPAN_CODES) / SPAN_CODES
    rise_fall = fixed + (1 - weight) * taps[:, codes // SPAN_CODES] + weight * taps[:, codes // SPAN_CODES + 1]

    line = on_table(delay, delay_error, rise_fall, boundary_sigma, span_sigma)
    check(line)
    return line


def on_table(delay, delay_error, rise_fall, boundary_sigma=0.0, span_sigma=0.0):
    codes = np.arange(DELAY_CODES)
    rising = np.interp(codes, delay.codes, delay.rising) + delay_error
    falling = np.interp(codes, delay.codes, delay.falling) + delay_error + rise_fall
    ends = (delay.rising + delay.falling) / 2
    mean_step = (ends[-1] - ends[0]) / (delay.codes[-1] - delay.codes[0])
    return Line(rising, falling, delay_error, rise_fall, float(mean_step), float(boundary_sigma), float(span_sigma))


def nominal(delay):
    """The table alone, with no errors to check."""
    zero = np.zeros((BYTES, DELAY_CODES))
    return on_table(delay, zero, zero)


def check(line, largest=STEP_LARGEST, least=STEP_LEAST):
    """The drawn line stands in for the sampled one, so its worst step must stay within the rdqs rows."""
    steps = line.drawn_steps()
    byte, edge, code = np.unravel_index(np.argmax(steps), steps.shape)
    if steps.max() > largest:
        raise LineError(f"byte {byte}: drawn step of {steps.max() * 1e12:.2f} ps from code {code} exceeds "
                        f"{largest * 1e12:.1f} ps")
    byte, edge, code = np.unravel_index(np.argmin(steps), steps.shape)
    if steps.min() < least:
        raise LineError(f"byte {byte}: drawn step of {steps.min() * 1e12:.2f} ps from code {code} is below "
                        f"{least * 1e12:.1f} ps")
