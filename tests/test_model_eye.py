import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from model import eye, line, margin, tables
from model.tables import Pulse

CASE = Path(__file__).resolve().parent / "cases" / "model_triangle_tables.json"
UI = 156.25e-12
VREF_MID = 16  # 0.1008 V, the triangle's mid level


@pytest.fixture(scope="module")
def triangle():
    return tables.load(CASE)


def codes(dly=0, hi=VREF_MID, lo=VREF_MID):
    return {"dly_code": [dly, dly], "vref_hi": [hi] * 16, "vref_lo": [lo] * 16}


def cursor_pulse(main, h1, h2, phase=300e-12, dt=0.25e-12):
    """A response that is piecewise linear through the given cursors at phase + n UI, zero elsewhere."""
    time = np.arange(0, 2e-9, dt)
    points = phase + np.arange(-1, 4) * UI
    victim = np.interp(time, points, [0.0, main, h1, h2, 0.0], left=0.0, right=0.0)
    zero = np.zeros_like(victim)
    return Pulse(dt, victim, zero, zero.copy(), 0.0, main + h1 + h2)


# DISTRIBUTIONS AND HEIGHT

def test_bit_sum_of_two_cursors():
    values, pmf = eye.bit_sum([0.010, -0.004])
    support = values[pmf > 0]
    assert np.allclose(support, [-0.004, 0.0, 0.006, 0.010], atol=1e-9)
    assert np.allclose(pmf[pmf > 0], 0.25) and pmf.sum() == pytest.approx(1.0)


def test_stat_eye_height_by_hand():
    # main 100 mV, h1 30 mV, h2 10 mV, DFE thresholds 55 and 85 mV. After either bit the nearest ones and zeros
    # sit 45 mV from the threshold, and each has half the odds, so the 1e-12 contour comes in by Q^-1(2e-12) sigma.
    pulse = cursor_pulse(0.100, 0.030, 0.010)
    n, cursors = eye.cursor_set(pulse.victim, pulse.dt, 300e-12, UI)
    assert np.allclose(cursors[np.isin(n, (0, 1, 2))], [0.100, 0.030, 0.010], atol=1e-9)
    values, pmf = eye.bit_sum(cursors[(n != 0) & (n != 1)])
    height = eye.stat_height(values, pmf, pulse.base, 0.100, 0.030, (0.055, 0.085))
    assert height == pytest.approx(2 * (0.045 + 1e-3 * ndtri(2e-12)), abs=0.05e-3)
    assert height == pytest.approx(0.07613, abs=0.05e-3)


def test_error_rate_by_hand_with_a_wide_noise():
    pulse = cursor_pulse(0.100, 0.030, 0.010)
    rate = eye.lane_rates(pulse, UI, [300e-12], [(0.055, 0.085)], noise=10e-3)[0, 0]
    assert rate == pytest.approx(0.5 * (ndtr(-4.5) + ndtr(-5.5)), rel=1e-3)
    # the previous bit selects the threshold: swapped thresholds put every bit 15 mV closer
    swapped = eye.lane_rates(pulse, UI, [300e-12], [(0.085, 0.055)], noise=10e-3)[0, 0]
    assert swapped > 100 * rate


# JITTER AND APERTURE

@pytest.mark.parametrize("sigma", [1e-12, 2e-12])
def test_gaussian_jitter_tail_crosses_1e12_at_7_sigma(sigma):
    steps = np.arange(-80, 81)
    phases = steps * 0.5e-12
    certain_errors_outside = np.where(np.abs(steps) >= 60, 1.0, 0.0)
    fine, rates = eye.jittered(phases, certain_errors_outside, sigma)
    left, right = eye.window_at(fine, rates, 0.0)
    reach = -ndtri(1e-12) * sigma
    assert -ndtri(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert left == pytest.approx(-30e-12 + reach, abs=0.05 * sigma)
    assert right == pytest.approx(30e-12 - reach, abs=0.05 * sigma)


def test_aperture_shrinks_the_window_by_its_width():
    phases = np.arange(-40e-12, 40e-12, 0.1e-12)
    rates = np.where(np.abs(phases) > 20e-12, 1e-3, 1e-15)
    left, right = eye.window_at(phases, eye.with_aperture(phases, rates, 6e-12), 0.0)
    assert right - left == pytest.approx(34e-12, abs=0.2e-12)


def test_window_holding_a_phase_and_the_widest_window():
    phases = np.arange(0, 100) * 1e-12
    rates = np.full(100, 1e-3)
    rates[10:20] = 1e-14
    rates[40:70] = 1e-14
    assert eye.window_at(phases, rates, 15e-12)[0] < 15e-12 < eye.window_at(phases, rates, 15e-12)[1]
    wide = eye.window_at(phases, rates)
    assert 39e-12 < wide[0] < 40e-12 and 69e-12 < wide[1] < 70e-12
    assert eye.window_at(phases, np.full(100, 1e-3)) is None
    assert eye.centred_margin((10e-12, 30e-12), 25e-12) == pytest.approx(10e-12)
    assert eye.centred_margin((10e-12, 30e-12), 35e-12) == pytest.approx(-10e-12)


# OFFSETS

def test_slicer_offsets_are_bounded_by_the_residual_limit():
    offsets = margin.slicer_offsets()
    assert offsets.shape == (16, 4)
    assert np.abs(offsets).max() <= 12e-3
    assert 2e-3 < offsets.std() < 4e-3
    assert np.array_equal(offsets, margin.slicer_offsets())
    with pytest.raises(margin.MarginError):
        margin.slicer_offsets(sigma=6e-3)


# MARGIN

def skews_on(byte, spread):
    skews = np.zeros(16)
    skews[byte * 8:(byte + 1) * 8] = np.linspace(-spread, spread, 8)
    return skews


def test_margin_terms_add_up_and_the_worst_byte_is_picked_in_either_order(triangle):
    # no slicer offsets and both lines nominal, so that the two bytes differ only in their skew
    flat = line.nominal(triangle.delay)
    first = margin.margin(triangle, codes(), sigma=0.0, skews=skews_on(0, 8e-12), phase_step=2e-12, line=flat)
    second = margin.margin(triangle, codes(), sigma=0.0, skews=skews_on(1, 8e-12), phase_step=2e-12, line=flat)
    for result in (first, second):
        terms = sum(result[name] for name in ("skew_ui", "aperture_ui", "threshold_offset_ui", "dcd_ui",
                                              "centring_ui"))
        assert result["one_bit_ui"] - terms == pytest.approx(result["margin_ui"], abs=1e-9)
        assert result["margin_ui"] == pytest.approx(min(result["byte_margin_ui"]))
    assert first["byte_margin_ui"][0] < first["byte_margin_ui"][1] - 0.05
    assert second["byte_margin_ui"][1] < second["byte_margin_ui"][0] - 0.05
    assert first["margin_ui"] == pytest.approx(second["margin_ui"], abs=1e-6)
    # 16 ps of skew across a byte costs about 16 ps of window
    assert first["skew_ui"] == pytest.approx(16e-12 / UI, abs=0.02)
    assert first["aperture_ui"] == pytest.approx(5e-12 / UI, abs=0.01)


def test_duty_cycle_error_costs_its_full_size_on_one_code(triangle):
    late = dataclasses.replace(triangle.delay, falling=triangle.delay.falling + 20e-12)
    result = margin.margin(dataclasses.replace(triangle, delay=late), codes(), skews=np.zeros(16),
                           phase_step=2e-12, line=line.nominal(late))
    assert result["dcd_ui"] == pytest.approx(20e-12 / UI, abs=0.015)
    assert result["trained_phase_ps"][0][1] - result["trained_phase_ps"][0][0] == pytest.approx(20.0)


def test_off_centre_code_shows_as_centring(triangle):
    flat = line.nominal(triangle.delay)
    centred = margin.margin(triangle, codes(0), skews=np.zeros(16), phase_step=2e-12, line=flat)
    late = margin.margin(triangle, codes(4), skews=np.zeros(16), phase_step=2e-12, line=flat)
    # four codes are 9.8 ps, which takes twice that from the margin
    assert late["centring_ui"] - centred["centring_ui"] == pytest.approx(2 * 4 * UI / 64 / UI, abs=0.02)


def test_thresholds_away_from_the_eye_centre_cost_margin(triangle):
    result = margin.margin(triangle, codes(hi=VREF_MID + 8, lo=VREF_MID + 8), skews=np.zeros(16),
                           phase_step=2e-12)
    centred = margin.margin(triangle, codes(), skews=np.zeros(16), phase_step=2e-12)
    assert result["threshold_offset_ui"] > centred["threshold_offset_ui"] + 0.1


def test_missing_codes_fail(triangle):
    with pytest.raises(margin.MarginError):
        margin.margin(triangle, {"dly_code": [0, 0], "vref_hi": [16] * 16})
    with pytest.raises(margin.MarginError):
        margin.margin(triangle, codes(dly=300))


def test_errors_over_13db_on_an_open_and_a_shut_eye(triangle):
    # the 13 dB triangle has h1 = 50 mV, so the thresholds sit at 100 and 150 mV
    good = margin.errors_13db(triangle, codes(hi=32, lo=16), count=256, phase_step=2e-12)
    assert good["errors_13db"] == 0 and good["bits"] == 16 * 256
    # a threshold above most one levels reads most ones wrong
    bad = margin.errors_13db(triangle, codes(hi=60, lo=60), count=256, phase_step=2e-12)
    assert bad["superposition_errors"] > 0.3 * bad["bits"]
    assert bad["errors_13db"] >= bad["superposition_errors"]


@pytest.mark.parametrize("offset", [0.0, 20e-12, 60e-12])
def test_trained_rates_are_those_of_the_whole_eye(triangle, offset):
    step = 2e-12
    pulse = triangle.pulse13
    chosen = codes(hi=40, lo=24)
    skews = margin.phy.default_skews()
    offsets = margin.slicer_offsets()
    eyes = margin.stat_eyes(triangle, pulse, chosen, offsets, skews, step)
    peak = margin.peak_phase(pulse)
    phases = np.arange(peak - UI, peak + UI, step)
    at = (peak + offset - 30e-12, peak + offset + 10e-12)
    got = margin.trained_rates(triangle, pulse, chosen, offsets, skews, phases, 1, at)
    whole = [np.interp(at[edge], eyes.phases, eye.with_aperture(eyes.phases, eyes.trained[1, edge],
                                                                triangle.slicer.aperture)) for edge in range(2)]
    assert got == whole
    assert max(got) > 0
