import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import phy, superposition, tables

CASE = Path(__file__).resolve().parent / "cases" / "model_triangle_tables.json"
UI_PS = 156.25
VREF_MID = 16  # 0.1008 V, half the triangle's peak


@pytest.fixture(scope="module")
def triangle():
    return tables.load(CASE)


def state(dly=0, trims=32, cal=0, cal_sel=0, hi=VREF_MID, lo=VREF_MID, rx_cal=0):
    return {"slc_trim": [[trims] * 4 for _ in range(16)], "slc_cal": [cal] * 16, "vref_hi": [hi] * 16,
            "vref_lo": [lo] * 16, "cal_sel": [cal_sel] * 2, "dly_code": [dly] * 2, "rx_trim": [16] * 2,
            "rx_cal": [rx_cal] * 2}


def sar(compare):
    """Six-bit search keeping a bit while the zq node stays above VDDQ/2."""
    code = 0
    for bit in reversed(range(6)):
        if compare(code | 1 << bit):
            code |= 1 << bit
    return code


# ZQ

def test_zq_flips_at_the_code_nearest_240_ohm_with_no_offset(triangle):
    part = phy.Phy(triangle)
    nearest = int(np.argmin(abs(triangle.legs.pd_ohm - 240.0)))
    answers = [part.zq_cmp(0, 0, code, 0) for code in range(64)]
    assert nearest == 25
    assert answers == [1] * 26 + [0] * 38
    assert sar(lambda code: part.zq_cmp(0, 0, code, 0)) == nearest


def test_zq_pull_up_phase_balances_against_the_pull_down_code(triangle):
    part = phy.Phy(triangle)
    answers = [part.zq_cmp(1, code, 25, 0) for code in range(64)]
    # a stronger pull-up raises the node, so the compare turns on once the pull-up falls below the pull-down
    first_on = answers.index(1)
    assert answers == [0] * first_on + [1] * (64 - first_on)
    assert triangle.legs.pu_ohm[first_on] < triangle.legs.pd_ohm[25] < triangle.legs.pu_ohm[first_on - 1]


@pytest.mark.parametrize("offset", [6e-3, -6e-3])
def test_swap_reverses_the_sign_of_the_offset(triangle, offset):
    part = phy.Phy(triangle)
    part.zq_extra_offset = offset
    half = triangle.vddq / 2
    nodes = np.array([part.zq_node(0, 0, code) for code in range(64)])
    for code, node in enumerate(nodes):
        plain, swapped = part.zq_cmp(0, 0, code, 0), part.zq_cmp(0, 0, code, 1)
        assert plain == int(node > half + offset)
        assert swapped == int(node < half - offset)
    # inside the offset band both swap states give the same answer, which the averaged SAR cancels
    inside = [code for code, node in enumerate(nodes) if abs(node - half) < abs(offset)]
    assert inside
    assert all(part.zq_cmp(0, 0, code, 0) == part.zq_cmp(0, 0, code, 1) for code in inside)
    plain = sar(lambda code: part.zq_cmp(0, 0, code, 0))
    swapped = sar(lambda code: 1 - part.zq_cmp(0, 0, code, 1))
    assert abs((plain + swapped) / 2 - 25.3) < 1.0
    assert abs(plain - swapped) >= 2


@pytest.mark.parametrize("swap", [0, 1])
def test_inverted_comparator_answers_the_other_way_and_runs_the_search_to_the_end(triangle, swap):
    inverted = dataclasses.replace(triangle, zq=dataclasses.replace(triangle.zq, polarity=-1))
    plain, crossed = phy.Phy(triangle), phy.Phy(inverted)
    for code in range(64):
        assert crossed.zq_cmp(0, 0, code, swap) == 1 - plain.zq_cmp(0, 0, code, swap)
        assert crossed.zq_cmp(1, code, 25, swap) == 1 - plain.zq_cmp(1, code, 25, swap)
    assert crossed.zq_cmp(0, 0, 10, 0) == 0 and crossed.zq_cmp(0, 0, 40, 0) == 1
    if swap == 0:
        assert sar(lambda code: crossed.zq_cmp(0, 0, code, 0)) == 63
    else:
        assert sar(lambda code: 1 - crossed.zq_cmp(0, 0, code, 1)) == 63


def test_missing_240_ohm_gives_the_end_code(triangle):
    part = phy.Phy(triangle)
    part.zq_reference_ohm = None
    # the pull-down holds the node at 0 whatever its code, so both swap states run to the bottom code
    assert sar(lambda code: part.zq_cmp(0, 0, code, 0)) == 0
    assert sar(lambda code: 1 - part.zq_cmp(0, 0, code, 1)) == 0
    # the pull-up phase does not use the reference
    assert [part.zq_cmp(1, code, 25, 0) for code in range(64)] == [
        phy.Phy(triangle).zq_cmp(1, code, 25, 0) for code in range(64)]


# RECEIVER AND SLICER OFFSETS

def test_rx_static_turns_off_once_the_trim_passes_the_offset(triangle):
    part = phy.Phy(triangle, seed=3)
    for byte in range(2):
        answers = [part.rx_static(byte, code) for code in range(32)]
        turn = answers.index(0) if 0 in answers else 32
        assert answers == [1] * turn + [0] * (32 - turn)
        assert part.rx_residual(byte, max(turn - 1, 0)) >= 0 or turn == 0


def test_rx_static_follows_the_port_level_between_codes(triangle):
    # codes 14 to 17 leave residuals of 4.4, 2.2, 0 and -2.2 mV at zero offset; a port that is high to code 14 and
    # low from 15 on turns over half way between 4.4 and 2.2 mV
    levels = np.where(np.arange(32) <= 14, 1.0, 0.0)
    rx = dataclasses.replace(triangle.rx, static_levels=levels)
    assert rx.static_level(4.4e-3) == pytest.approx(1.0)
    assert rx.static_level(3.3e-3) == pytest.approx(0.5)
    assert rx.static_level(2.2e-3) == pytest.approx(0.0)
    assert rx.static_level(1.0) == 1.0 and rx.static_level(-1.0) == 0.0
    part = phy.Phy(dataclasses.replace(triangle, rx=rx), rx_sigma=0.0)
    assert [part.rx_static(0, code) for code in (13, 14, 15, 16)] == [1, 1, 0, 0]


def test_rx_static_stays_low_when_the_port_never_rises(triangle):
    rx = dataclasses.replace(triangle.rx, static_levels=np.zeros(32))
    part = phy.Phy(dataclasses.replace(triangle, rx=rx), seed=3)
    assert [part.rx_static(byte, code) for byte in range(2) for code in range(32)] == [0] * 64


def test_calibration_reads_the_sign_of_the_forced_slicer_offset(triangle):
    part = phy.Phy(triangle, seed=5)
    lane, slicer = 3, 0  # e_hi, forced by cal_sel = 2'b11
    raw = part.slicer_offset[lane, slicer]
    above = int(np.searchsorted(triangle.slicer.trim_shift, raw + 6e-3))
    below = int(np.searchsorted(triangle.slicer.trim_shift, raw - 6e-3)) - 1
    for trim, expected in ((below, 1), (above, 0)):
        settings = state(cal=1, cal_sel=3)
        settings["slc_trim"][lane][slicer] = trim
        decided = part.gated_decisions(0, settings, 0, 40 * UI_PS, {"kind": "toggle", "cycles": 20})
        even = decided[lane][0::2]
        # edges reach the receiver 300 ps late, so 39 of the 40 pass before the gate shuts at 40 UI
        assert len(decided[lane]) == 39
        assert all(bit == expected for bit in even)


# GATED DECISIONS

def test_read_decisions_follow_prbs7_and_move_one_ui_a_ui_of_delay(triangle):
    # edge k samples the bit launched k UI after the first edge at code 0 and (k + 1) UI at code 64, so data bit j
    # (launched at 8 + j UI) is decision 8 + j, then decision 7 + j
    part = phy.Phy(triangle, skew=np.zeros(16))
    for code, first in ((0, 8), (64, 7)):
        decided = part.gated_decisions(0, state(dly=code), 0, 200 * UI_PS, "read7")
        for lane in (0, 5):
            sent = superposition.prbs(7, 64, lane + 1)
            assert decided[lane][first:first + 64] == list(sent)
            assert decided[lane][:first] == [0] * first


@pytest.mark.parametrize("edges, written", [(76, 18), (75, 18), (74, 18), (73, 17), (72, 17), (70, 17), (69, 16),
                                             (8, 1), (6, 1), (5, 0), (0, 0)])
def test_nibbles_written_follow_the_retimer(edges, written):
    # rck rises on edge 4n + 5 with nibble n, and the late reset writes a nibble whose rck has risen
    assert phy.nibbles_written(edges) == written


def test_lost_pulses_never_reach_ck_whatever_the_gate(triangle):
    swallowing = dataclasses.replace(triangle, timing=dataclasses.replace(triangle.timing, lost_pulses=1))
    flight = triangle.timing.flight * 1e12
    whole = phy.Phy(triangle, skew=np.zeros(16))
    part = phy.Phy(swallowing, skew=np.zeros(16))
    read = 2 * (4 + 32 + 2)
    assert whole.strobe_edges(0, state(), "read7", 0, 200 * UI_PS) == list(range(read))
    assert part.strobe_edges(0, state(), "read7", 0, 200 * UI_PS) == list(range(2, read))
    # a gate that opens after the lost pulse passes the same edges
    assert part.strobe_edges(0, state(), "read7", flight + 1.5 * UI_PS, 200 * UI_PS) == list(range(2, read))
    assert part.strobe_edges(0, state(), "read7", flight + 2.5 * UI_PS, 200 * UI_PS) == list(range(4, read))
    assert part.strobe_edges(0, state(), "toggle", 0, 200 * UI_PS, 20) == list(range(2, 40))


def test_gate_passes_only_edges_inside_it_and_starts_on_a_rising_edge(triangle):
    part = phy.Phy(triangle, skew=np.zeros(16))
    flight = triangle.timing.flight * 1e12
    everything = part.gated_decisions(0, state(), 0, 200 * UI_PS, "read7")
    assert len(everything[0]) == 2 * (4 + 32 + 2)
    # opening just after edge 2 reaches the receiver skips the falling edge 3 and starts at edge 4
    window = part.gated_decisions(0, state(), flight + 2.5 * UI_PS, flight + 20.5 * UI_PS, "read7")
    assert len(window[0]) == 20 - 4 + 1
    assert window[0] == everything[0][4:21]
    assert part.gated_decisions(0, state(rx_cal=1), 0, 200 * UI_PS, "read7") == {lane: [] for lane in range(8)}


def test_prbs15_continues_from_burst_to_burst(triangle):
    part = phy.Phy(triangle, skew=np.zeros(16))
    first = part.gated_decisions(1, state(), 0, 200 * UI_PS, "read15")
    second = part.gated_decisions(1, state(), 0, 200 * UI_PS, "read15")
    sent = superposition.prbs(15, 128, phy.read15_seed(9))
    assert first[9][8:72] == list(sent[:64])
    assert second[9][8:72] == list(sent[64:])
    given = part.gated_decisions(1, state(), 0, 200 * UI_PS, {"kind": "read15", "state": {9: phy.read15_seed(9)}})
    assert given[9][8:72] == list(sent[:64])


def test_the_same_seed_gives_the_same_answers(triangle):
    answers = []
    for _ in range(2):
        part = phy.Phy(triangle, seed=11)
        answers.append((part.gated_decisions(0, state(dly=20), 0, 200 * UI_PS, "read7"),
                        part.gated_decisions(0, state(cal=1), 0, 40 * UI_PS, {"kind": "toggle", "cycles": 20})))
    assert answers[0] == answers[1]


def test_strobe_delay_interpolates_the_table(triangle):
    part = phy.Phy(triangle)
    rising, falling = part.strobe_delay(96, 1)
    assert rising == pytest.approx(250e-12 + 1.5 * 156.25e-12)
    with pytest.raises(tables.TableError):
        part.strobe_delay(256, 0)


def test_default_skews_span_8_ps_with_two_bits_of_each_byte_at_the_ends():
    skews = phy.default_skews()
    for byte in range(2):
        own = skews[byte * 8:(byte + 1) * 8]
        assert own.min() == pytest.approx(-8e-12) and own.max() == pytest.approx(8e-12)
        assert len(set(np.round(own * 1e15))) == 8
