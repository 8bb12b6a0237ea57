import numpy as np
import pytest

from model import superposition as sp
from model.superposition import UI, ModelError
from tb import dram


def triangle(grid, peak_at, width, height):
    return np.clip(height * (1 - np.abs(grid - peak_at) / width), 0, None)


def test_cursor_superposition_known_answer():
    grid = np.arange(0, 3e-9, 0.5e-12)
    response = triangle(grid, 400e-12, UI, 0.1)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    wave = sp.cursor_wave(grid, response, bits, 400e-12)
    # at the peak only the main cursor is non-zero, so each sample is its own bit times the peak
    assert np.allclose(wave, 0.1 * bits, atol=2e-4)
    # half a UI past the peak, a bit and the bit after it each add half the peak
    shifted = sp.cursor_wave(grid, response, bits, 400e-12 + UI / 2)
    assert np.allclose(shifted, 0.05 * bits + 0.05 * np.concatenate((bits[1:], [0])), atol=2e-4)


def test_cursor_wave_carries_the_previous_bit_on_the_first_post_cursor():
    grid = np.arange(0, 3e-9, 0.5e-12)
    response = triangle(grid, 400e-12, UI, 0.1) + triangle(grid, 400e-12 + UI, UI, 0.03)
    bits = np.array([0, 1, 0, 0, 1, 1, 0])
    wave = sp.cursor_wave(grid, response, bits, 400e-12)
    assert np.allclose(wave, 0.1 * bits + 0.03 * np.roll(bits, 1) * (np.arange(len(bits)) > 0), atol=2e-4)


def test_superposition_at_arbitrary_times_matches_the_cursors():
    grid = np.arange(0, 3e-9, 0.5e-12)
    response = triangle(grid, 500e-12, 1.5 * UI, 0.12)
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 1, 1, 0])
    times = 1e-9 + np.arange(len(bits)) * UI + 430e-12
    assert np.allclose(sp.superpose_at(grid, response, bits, 1e-9, times),
                       sp.cursor_wave(grid, response, bits, 430e-12), atol=1e-9)


def test_superposition_is_zero_before_launch_and_after_the_record():
    grid = np.arange(0, 1e-9, 0.5e-12)
    response = triangle(grid, 300e-12, UI, 0.1)
    times = np.array([0.5e-9, 3e-9])
    assert np.allclose(sp.superpose_at(grid, response, [1, 1], 1e-9, times), 0.0)


def test_prbs_matches_the_bench_generator():
    for order, seed in ((7, 1), (7, 0x5A), (15, 0x1D2B)):
        assert np.array_equal(sp.prbs(order, 300, seed), dram.prbs(order, 300, seed))
    assert sp.prbs_state(7, 127, 5) == 5
    state = sp.prbs_state(15, 64, 0x1D2B)
    assert np.array_equal(sp.prbs(15, 10, state), dram.prbs(15, 74, 0x1D2B)[64:])


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_conditioned_height_takes_the_worst_condition_in_either_order(first, second):
    # ones after a 0 sit first above the low threshold, ones after a 1 sit second above the high one
    low, high = 0.10, 0.14
    values = [low + first, high + second, low - 0.2, high - 0.2]
    bits, previous = [1, 1, 0, 0], [0, 1, 0, 1]
    height = sp.conditioned_height(values, bits, previous, (low, high), [0, 0, 0, 0])
    assert height == pytest.approx(2 * min(first, second))


def test_conditioned_height_uses_the_threshold_the_previous_bit_selects():
    # a one at 0.12 clears the low threshold but not the high one
    values, bits, groups = [0.12, 0.0], [1, 0], [0, 0]
    assert sp.conditioned_height(values, bits, [0, 0], (0.10, 0.14), groups) == pytest.approx(0.04)
    assert sp.conditioned_height(values, bits, [1, 0], (0.10, 0.14), groups) == pytest.approx(-0.04)


def test_conditioned_height_needs_both_bit_values():
    with pytest.raises(ModelError):
        sp.conditioned_height([0.1, 0.2], [1, 1], [0, 1], (0.1, 0.1), [0, 0])


def test_strobe_code_takes_the_smallest_slip_clear_of_the_table_ends():
    axis = np.array(sp.STROBE_CODES, dtype=float)
    rising = 800e-12 + axis * 2.4e-12
    falling = rising + 4e-12
    code, slip = sp.choose_strobe_code(rising, falling, 380e-12)
    target = 380e-12 + slip * UI
    # slip 3 lands at 849 ps, inside the table's first segment (802 to 879 ps), which is kept as margin
    assert slip == 4
    assert abs(np.interp(code, axis, (rising + falling) / 2) - target) < 3e-12


def test_strobe_code_refuses_a_table_that_is_not_monotonic():
    rising = 800e-12 + np.array(sp.STROBE_CODES, dtype=float) * 2.4e-12
    rising[4] = rising[2]
    with pytest.raises(ModelError):
        sp.choose_strobe_code(rising, rising, 380e-12)


def test_strobe_code_fails_when_no_slip_reaches():
    rising = 3e-9 + np.array(sp.STROBE_CODES, dtype=float) * 1e-12
    with pytest.raises(ModelError):
        sp.choose_strobe_code(rising, rising, 100e-12)


def test_vref_codes_round_trip():
    class Supply:
        vddq = 0.5

    for code in (0, 17, 63):
        assert sp.vref_code(Supply, sp.vref_volts(Supply, code)) == code
    assert sp.vref_code(Supply, 0.0) == 0 and sp.vref_code(Supply, 1.0) == 63
