import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import line, margin, phy, tables
from model.tables import Delay

CASE = Path(__file__).resolve().parent / "cases" / "model_triangle_tables.json"
UI = 156.25e-12
STEP = UI / 64  # the triangle's line, 64 codes a UI


@pytest.fixture(scope="module")
def triangle():
    return tables.load(CASE)


def codes(dly=(3, 4), hi=16, lo=16):
    return {"dly_code": list(dly), "vref_hi": [hi] * 16, "vref_lo": [lo] * 16}


def even_table(step):
    codes = np.array([0, 255])
    delays = 100e-12 + codes * step
    return Delay(codes, delays, delays.copy())


def shifted(delay, byte, rise_fall):
    """Nominal lines with a pure rise against fall shift on one byte."""
    difference = np.zeros((line.BYTES, tables.DELAY_CODES))
    difference[byte] = rise_fall
    return line.on_table(delay, np.zeros_like(difference), difference)


# DRAWS

def test_draws_repeat_for_a_seed_and_differ_between_seeds(triangle):
    first, again, other = line.draw(triangle.delay), line.draw(triangle.delay), line.draw(triangle.delay, seed=6)
    for name in ("rising", "falling", "delay_error", "rise_fall"):
        assert np.array_equal(getattr(first, name), getattr(again, name))
    assert not np.array_equal(first.delay_error, other.delay_error)
    assert not np.array_equal(first.rise_fall[0], first.rise_fall[1])


def test_steps_err_at_the_coarse_boundaries_only_when_the_span_spread_is_zero(triangle):
    drawn = line.draw(triangle.delay, boundary_sigma=0.5e-12, span_sigma=0.0, stage_sigma=0.0, fixed_sigma=0.0)
    errors = np.diff(drawn.delay_error, axis=1)
    boundary = line.boundary_steps()
    assert boundary.sum() == 31 and boundary[7] and boundary[247] and not boundary[8]
    assert np.all(errors[:, ~boundary] == 0.0)
    assert 0.3e-12 < errors[:, boundary].std() < 0.7e-12
    assert np.all(drawn.rise_fall == 0.0)


def test_rise_fall_spread_grows_with_code_to_about_5_ps():
    delay = even_table(3e-12)
    spread = np.array([line.draw(delay, seed=seed, boundary_sigma=0.0, span_sigma=0.0).rise_fall
                       for seed in range(300)]).reshape(-1, tables.DELAY_CODES).std(axis=0)
    assert spread[255] == pytest.approx(5.3e-12, rel=0.1)
    assert spread[0] == pytest.approx(2.2e-12, rel=0.15)
    assert spread[128] == pytest.approx(np.sqrt(4 + 17 * 0.85 ** 2) * 1e-12, rel=0.1)


def test_a_step_above_6_ps_is_refused():
    with pytest.raises(line.LineError, match="exceeds 6.0 ps"):
        line.draw(even_table(5.5e-12), boundary_sigma=1e-12, span_sigma=0.0, stage_sigma=0.0, fixed_sigma=0.0)
    line.draw(even_table(5.5e-12), boundary_sigma=0.0, span_sigma=0.0, stage_sigma=0.0, fixed_sigma=0.0)


def test_a_falling_step_is_refused():
    with pytest.raises(line.LineError, match="below 0.0 ps"):
        line.draw(even_table(0.5e-12), boundary_sigma=1e-12, span_sigma=0.0, stage_sigma=0.0, fixed_sigma=0.0)


@pytest.mark.parametrize("byte, code", [(0, 40), (1, 200)])
def test_the_refusal_names_the_worst_step_in_either_byte(byte, code):
    errors = np.zeros((line.BYTES, tables.DELAY_CODES))
    errors[byte, code + 1:] += 4e-12
    errors[1 - byte, code + 1:] += 3.5e-12
    drawn = line.on_table(even_table(2e-12), errors, np.zeros_like(errors))
    with pytest.raises(line.LineError, match=f"byte {byte}: drawn step of 6.00 ps from code {code} "):
        line.check(drawn, largest=5.9e-12)
    with pytest.raises(line.LineError, match=f"byte {byte}: drawn step of -2.00 ps from code {code} "):
        line.check(line.on_table(even_table(2e-12), -errors, np.zeros_like(errors)))


def test_the_model_spreads_keep_the_triangle_within_the_rows(triangle):
    steps = line.draw(triangle.delay).drawn_steps()
    assert steps.shape == (2, 2, 255)
    assert 0.0 <= steps.min() and steps.max() <= 6e-12
    assert np.median(steps) == pytest.approx(STEP, abs=0.1e-12)


def test_the_table_shape_is_kept_but_not_judged():
    # a short table that sits 10 ps early at code 16, as the two-period table can with doubled wires
    codes = np.array([0, 8, 16, 24, 255])
    delays = 100e-12 + codes * 3e-12 - np.where(codes == 16, 10e-12, 0.0)
    delay = Delay(codes, delays, delays.copy())
    drawn = line.draw(delay)
    assert drawn.at(0, 16)[0] - drawn.delay_error[0, 16] == pytest.approx(138e-12, abs=1e-18)
    assert drawn.mean_step == pytest.approx(3e-12)


def test_codes_and_bytes_outside_the_line_fail(triangle):
    drawn = line.draw(triangle.delay)
    with pytest.raises(tables.TableError):
        drawn.at(0, 256)
    with pytest.raises(tables.TableError):
        drawn.at(0, 3.5)
    with pytest.raises(line.LineError):
        drawn.at(2, 0)


# STROBE PHASES AND MARGIN

@pytest.mark.parametrize("byte", [0, 1])
def test_rise_fall_moves_only_the_falling_phase_of_its_own_byte(triangle, byte):
    moved = shifted(triangle.delay, byte, 7e-12)
    centre = 300e-12
    for other in range(2):
        rising, falling = margin.strobe_phases(triangle, 40, centre, moved, other)
        plain = margin.strobe_phases(triangle, 40, centre)
        assert rising == plain[0]
        assert falling - plain[1] == pytest.approx(7e-12 if other == byte else 0.0, abs=1e-18)


def test_rise_fall_on_the_line_costs_its_full_size_on_one_code(triangle):
    result = margin.margin(triangle, codes((0, 0)), skews=np.zeros(16), phase_step=2e-12,
                           line=shifted(triangle.delay, 1, 20e-12))
    assert result["dcd_ui"] == pytest.approx(20e-12 / UI, abs=0.015)
    assert result["trained_phase_ps"][1][1] - result["trained_phase_ps"][1][0] == pytest.approx(20.0)
    assert result["trained_phase_ps"][0][1] - result["trained_phase_ps"][0][0] == pytest.approx(0.0)
    assert result["line_dcd_ps"] == pytest.approx([0.0, 20.0])


def test_zero_spreads_give_the_margin_of_the_nominal_table(triangle):
    flat = line.draw(triangle.delay, boundary_sigma=0.0, span_sigma=0.0, stage_sigma=0.0, fixed_sigma=0.0)
    result = margin.margin(triangle, codes(), phase_step=2e-12, line=flat)
    # figures of model.margin on the nominal table before the lines had errors (commit 233d95b)
    before = {"margin_ui": 0.5609556878594598, "one_bit_ui": 0.8168527128201664, "skew_ui": 0.102408489057256,
              "aperture_ui": 0.03200000000000171, "threshold_offset_ui": 0.00467102078419309,
              "dcd_ui": 0.010358539397239509, "centring_ui": 0.10645897572201625}
    for name, value in before.items():
        assert result[name] == pytest.approx(value, abs=1e-15), name
    assert result["best_code"] == [128, 0]
    assert result["trained_phase_ps"] == [[257.32421875, 257.32421875], [259.765625, 259.765625]]
    stretch = margin.errors_13db(triangle, codes(hi=32), count=256, phase_step=2e-12, line=flat)
    assert stretch["worst_rate"] == pytest.approx(1.0845132469734961e-48, rel=1e-12)


def test_drawn_lines_enter_the_margin_and_its_terms_still_add_up(triangle):
    flat = margin.margin(triangle, codes(), phase_step=2e-12, line=line.nominal(triangle.delay))
    drawn = margin.margin(triangle, codes(), phase_step=2e-12)
    terms = ("skew_ui", "aperture_ui", "threshold_offset_ui", "dcd_ui", "centring_ui")
    assert drawn["one_bit_ui"] - sum(drawn[name] for name in terms) == pytest.approx(drawn["margin_ui"], abs=1e-9)
    assert drawn["trained_phase_ps"] != flat["trained_phase_ps"]
    assert drawn["line_boundary_sigma_ps"] == pytest.approx(line.BOUNDARY_STEP_SIGMA * 1e12)
    expected = line.draw(triangle.delay)
    assert drawn["line_dcd_ps"] == pytest.approx([expected.rise_fall[0, 3] * 1e12, expected.rise_fall[1, 4] * 1e12])
    assert flat["line_dcd_ps"] == [0.0, 0.0] and flat["line_delay_error_ps"] == [0.0, 0.0]


# THE PHY

def test_the_phy_answers_on_each_byte_own_line(triangle):
    drawn = line.draw(triangle.delay)
    part = phy.Phy(triangle, line=drawn)
    assert part.strobe_delay(100, 1) == drawn.at(1, 100)
    assert part.strobe_delay(100, 0) != part.strobe_delay(100, 1)
    assert phy.Phy(triangle).strobe_delay(96, 0) == triangle.delay.at(96)


def test_the_phy_takes_a_rise_fall_shift_on_the_falling_edge_of_its_byte(triangle):
    late = dataclasses.replace(triangle.delay, falling=triangle.delay.falling + 9e-12)
    plain = phy.Phy(dataclasses.replace(triangle, delay=late), skew=np.zeros(16))
    moved = phy.Phy(triangle, skew=np.zeros(16), line=shifted(triangle.delay, 0, 9e-12))
    assert moved.strobe_delay(50, 0) == pytest.approx(plain.strobe_delay(50, 0), abs=1e-18)
    assert moved.strobe_delay(50, 1) == pytest.approx(triangle.delay.at(50), abs=1e-18)
