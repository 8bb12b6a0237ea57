import numpy as np
import pytest

from tb import lane
from tb.measure import MeasureError

STEP = 0.5e-12
OFFSETS = np.arange(0.0, 156e-12, STEP)


def triangle(peak, slope, centre):
    return peak - slope * np.abs(OFFSETS - centre)


def test_triangle_eye_has_the_known_height_and_width():
    # 60 mV peak falling 2 mV a ps: 45 mV over a 15 ps aperture, and open past 10 mV for 50 ps, so 35 ps wide
    heights = triangle(60e-3, 2e-3 / 1e-12, 80e-12)
    eye = lane.receiver_eye(OFFSETS, heights, 15e-12, 5e-3)
    assert eye["height"] == pytest.approx(45e-3, abs=0.5e-3)
    assert eye["width"] == pytest.approx(35e-12, abs=0.6e-12)
    assert eye["phase"] == pytest.approx(80e-12, abs=STEP)


def test_threshold_error_and_aperture_narrow_the_width():
    heights = triangle(60e-3, 2e-3 / 1e-12, 80e-12)
    ideal = lane.receiver_eye(OFFSETS, heights, STEP, 0.0)
    assert ideal["width"] == pytest.approx(60e-12 - STEP, abs=0.6e-12)
    assert lane.receiver_eye(OFFSETS, heights, 15e-12, 10e-3)["width"] == pytest.approx(25e-12, abs=0.6e-12)


@pytest.mark.parametrize("side", [-1, 1])
def test_a_dip_on_either_side_of_the_aperture_sets_the_height(side):
    heights = np.full(OFFSETS.shape, 50e-3)
    heights[:20] = heights[-20:] = -10e-3
    # a flat 50 mV eye with one 30 mV dip; the aperture cannot avoid it on either side
    dip = int(round((78e-12 + side * 5e-12) / STEP))
    heights[dip] = 30e-3
    flat = lane.receiver_eye(OFFSETS, np.where(np.arange(OFFSETS.size) == dip, 50e-3, heights), 100e-12, 5e-3)
    assert flat["height"] == pytest.approx(50e-3)
    assert lane.receiver_eye(OFFSETS, heights, 100e-12, 5e-3)["height"] == pytest.approx(30e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_phase_is_taken_whichever_eye_comes_first(order):
    two = np.maximum(triangle(40e-3, 2e-3 / 1e-12, 40e-12), triangle(70e-3, 2e-3 / 1e-12, 115e-12))[::order]
    eye = lane.receiver_eye(OFFSETS, two, 10e-12, 5e-3)
    assert eye["height"] == pytest.approx(60e-3, abs=0.5e-3)
    assert eye["width"] == pytest.approx(60e-12 - 10e-12, abs=0.6e-12)


def test_a_closed_eye_has_no_width():
    eye = lane.receiver_eye(OFFSETS, triangle(8e-3, 2e-3 / 1e-12, 80e-12), 15e-12, 5e-3)
    assert eye["height"] < 0
    assert eye["width"] == 0.0


@pytest.mark.parametrize("garble", ["nan", "short", "uneven", "wide", "open"])
def test_garbled_input_fails(garble):
    offsets, heights, aperture = OFFSETS.copy(), triangle(60e-3, 2e-3 / 1e-12, 80e-12), 15e-12
    if garble == "nan":
        heights[40] = np.nan
    elif garble == "short":
        heights = heights[:-1]
    elif garble == "uneven":
        offsets[10] += 0.2e-12
    elif garble == "wide":
        aperture = 200e-12
    elif garble == "open":
        heights = np.full(offsets.shape, 50e-3)
    with pytest.raises(MeasureError):
        lane.receiver_eye(offsets, heights, aperture, 5e-3)


def test_post_stream_is_the_previous_bit_inverted_with_the_tap_on():
    bits = [1, 1, 0, 1, 0, 0]
    assert list(lane.post_bits(bits, True)) == [1, 0, 0, 1, 0, 1]
    assert list(lane.post_bits(bits, False)) == bits
