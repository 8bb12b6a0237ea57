import numpy as np
import pytest

from tb import lane

UI = lane.UI


def triangle(grid, peak_at, width, height):
    return np.clip(height * (1 - np.abs(grid - peak_at) / width), 0, None)


def test_cursor_superposition_known_answer():
    grid = np.arange(0, 3e-9, 0.5e-12)
    response = triangle(grid, 400e-12, UI, 0.1)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    wave = lane.cursor_wave(grid, response, bits, 400e-12)
    # only the main cursor is non-zero at the peak phase, so the samples are the bits times the peak
    assert np.allclose(wave, 0.1 * bits, atol=2e-4)
    # half a UI past the peak, a bit and the bit after it each contribute half the peak
    shifted = lane.cursor_wave(grid, response, bits, 400e-12 + UI / 2)
    assert np.allclose(shifted, 0.05 * bits + 0.05 * np.concatenate((bits[1:], [0])), atol=2e-4)


def test_superposition_at_arbitrary_times_matches_the_cursors():
    grid = np.arange(0, 3e-9, 0.5e-12)
    response = triangle(grid, 500e-12, 1.5 * UI, 0.12)
    bits = np.array([1, 1, 0, 1, 0, 0, 1, 1, 1, 0])
    times = 1e-9 + np.arange(len(bits)) * UI + 430e-12
    assert np.allclose(lane.superpose_at(grid, response, bits, 1e-9, times),
                       lane.cursor_wave(grid, response, bits, 430e-12), atol=1e-9)


def test_strobe_code_takes_the_smallest_slip_clear_of_the_table_ends():
    axis = np.array(lane.STROBE_CODES, dtype=float)
    rising = 800e-12 + axis * 2.4e-12
    falling = rising + 4e-12
    code, slip = lane.choose_strobe_code(rising, falling, 380e-12)
    target = 380e-12 + slip * UI
    # slip 3 lands at 849 ps, inside the table's first segment (802 to 879 ps), which is kept as margin
    assert slip == 4
    assert abs(np.interp(code, axis, (rising + falling) / 2) - target) < 3e-12


def test_strobe_code_refuses_a_table_that_is_not_monotonic():
    rising = 800e-12 + np.array(lane.STROBE_CODES, dtype=float) * 2.4e-12
    rising[4] = rising[2]
    with pytest.raises(lane.LaneError):
        lane.choose_strobe_code(rising, rising, 380e-12)


def test_strobe_code_fails_when_no_slip_reaches():
    rising = 3e-9 + np.array(lane.STROBE_CODES, dtype=float) * 1e-12
    with pytest.raises(lane.LaneError):
        lane.choose_strobe_code(rising, rising, 100e-12)


def test_gate_transitions_fall_mid_way_in_the_low_phase():
    starts, _ = lane.read_timeline()
    flight, latency = 290e-12, 505e-12
    origin, slots = lane.gate_slots(starts, flight, latency)
    edges = [origin + latency + index * UI for index in range(1, len(slots)) if slots[index] != slots[index - 1]]
    assert len(edges) == 2 * lane.BURSTS
    for edge in edges:
        # the strobe arrives on the UI grid offset by the flight time; a gate edge sits half a UI from it
        assert abs(((edge - flight) / UI) % 1 - 0.5) < 1e-6


@pytest.mark.parametrize("line, ok", [("LEG 12 -1.0418e-03", True), ("LEG 5Note: Starting dynamic gmin", False),
                                      ("LEG 7 0.0013903 extra", False)])
def test_leg_lines_parse_strictly(line, ok):
    assert bool(lane.LEG_LINE.fullmatch(line)) == ok
