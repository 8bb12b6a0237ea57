import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb.logic import tx_streams as ts  # noqa: E402
from tb.logic.tx_streams import StreamError  # noqa: E402

PRBS7_LANE0 = [int(bit) for bit in "1000001100001010"]   # seed 1, first bit first
PRBS7_LANE1 = [int(bit) for bit in "0000011000010100"]   # seed 2


def port_text(lanes):
    """Printed port value from each lane's nibble, lane 0 in the low bits."""
    return "".join(format(nibble, "04b") for nibble in reversed(lanes))


# PORT SAMPLES

def test_bit_zero_of_a_nibble_leaves_first():
    assert ts.lane_streams([port_text([0b0001, 0b1000])], lanes=2) == [[1, 0, 0, 0], [0, 0, 0, 1]]


def test_samples_join_in_time_order():
    streams = ts.lane_streams([port_text([0x3]), port_text([0xC])], lanes=1)
    assert streams == [[1, 1, 0, 0, 0, 0, 1, 1]]


def test_unknown_bits_are_kept_as_none():
    assert ts.port_bits("x01z", 4) == [None, 1, 0, None]


@pytest.mark.parametrize("text", ["0101", "010", "01020", None, 5])
def test_a_garbled_sample_fails(text):
    with pytest.raises(StreamError):
        ts.port_bits(text, 5)


# WRITE REFERENCE

def test_register_writes_reach_the_sources_one_edge_later():
    schedule = ts.source_cycles([(1, ts.ENABLE | ts.RESTART), (4, 0)], 7)
    assert [cycle.enable for cycle in schedule] == [False, False, True, True, True, False, False]
    assert [cycle.restart for cycle in schedule] == [False, False, True, False, False, False, False]


@pytest.mark.parametrize("writes", [[(1, 0), (1, ts.ENABLE)], [(9, ts.ENABLE)]])
def test_writes_that_cannot_be_scheduled_fail(writes):
    with pytest.raises(StreamError):
        ts.source_cycles(writes, 5)


def test_a_restart_sends_zeros_then_the_seeds():
    schedule = ts.source_cycles([(0, ts.ENABLE | ts.RESTART)], 3)
    bits, from_prbs, counts = ts.write_reference(schedule, lanes=2)
    assert bits[0] == [0] * 32 + PRBS7_LANE0
    assert bits[1] == [0] * 32 + PRBS7_LANE1
    assert from_prbs == [False] * 32 + [True] * 16
    assert (counts[7], counts["zeros"], counts["restarts"]) == (16, 32, 1)


def test_a_pause_sends_zeros_and_the_pattern_resumes():
    paused = ts.source_cycles([(0, ts.ENABLE | ts.RESTART), (3, 0), (5, ts.ENABLE)], 9)
    straight = ts.source_cycles([(0, ts.ENABLE | ts.RESTART)], 7)
    bits, from_prbs, _ = ts.write_reference(paused, lanes=1)
    unbroken, _, _ = ts.write_reference(straight, lanes=1)
    assert from_prbs[64:96] == [False] * 32
    assert bits[0][64:96] == [0] * 32
    assert [bit for bit, sent in zip(bits[0], from_prbs) if sent] == unbroken[0][32:]


def test_prbs7_repeats_after_127_bits():
    bits, _, _ = ts.write_reference(ts.source_cycles([(0, ts.ENABLE | ts.RESTART)], 20), lanes=1)
    run = bits[0][32:]
    assert run[127:254] == run[:127]
    assert sum(run[:127]) == 64


def test_prbs15_starts_from_its_own_seeds():
    schedule = ts.source_cycles([(0, ts.ENABLE | ts.ORDER15 | ts.RESTART)], 3)
    bits, _, counts = ts.write_reference(schedule, lanes=2)
    assert bits[0][32] == ts.prbs15_seed(0) & 1
    assert bits[1][32] == ts.prbs15_seed(1) & 1
    assert bits[0][32:48] != bits[1][32:48]
    assert counts[15] == 16 and counts[7] == 0


def test_an_order_change_without_a_restart_fails():
    schedule = ts.source_cycles([(0, ts.ENABLE | ts.RESTART), (3, ts.ENABLE | ts.ORDER15)], 6)
    with pytest.raises(StreamError):
        ts.write_reference(schedule, lanes=1)


# COMPARISON

def rotated(bits):
    """Nibbles 1, 2, 3, 0 of every word."""
    out = []
    for start in range(0, len(bits), 16):
        word = bits[start:start + 16]
        out += word[4:] + word[:4]
    return out


def test_matching_streams_count_every_bit():
    bits, from_prbs, _ = ts.write_reference(ts.source_cycles([(0, ts.ENABLE | ts.RESTART)], 5), lanes=2)
    result = ts.compare_streams(bits, [list(lane) for lane in bits], from_prbs)
    assert (result["bits"], result["prbs_bits"], result["zero_bits"], result["mismatches"]) == (160, 96, 64, 0)


def test_a_rotated_nibble_order_mismatches():
    bits, from_prbs, _ = ts.write_reference(ts.source_cycles([(0, ts.ENABLE | ts.RESTART)], 5), lanes=1)
    result = ts.compare_streams(bits, [rotated(bits[0])], from_prbs)
    assert result["mismatches"] > 0
    assert result["first"][1] >= 32


def test_an_unknown_bit_is_a_mismatch():
    bits, from_prbs, _ = ts.write_reference(ts.source_cycles([], 2), lanes=1)
    seen = list(bits[0])
    seen[5] = None
    result = ts.compare_streams(bits, [seen], from_prbs)
    assert (result["mismatches"], result["unknown"], result["first"]) == (1, 1, (0, 5, 0, None))


@pytest.mark.parametrize("observed", [[[0] * 31], [[0] * 32, [0] * 32]])
def test_a_short_or_extra_lane_fails(observed):
    bits, from_prbs, _ = ts.write_reference(ts.source_cycles([], 2), lanes=1)
    with pytest.raises(StreamError):
        ts.compare_streams(bits, observed, from_prbs)


# GATE

def test_gate_word_opens_and_closes_at_its_ui():
    assert ts.gate_word(130, 212, 32) == 0b1100
    assert ts.gate_word(130, 212, 52) == 0b1111
    assert ts.gate_word(130, 212, 53) == 0
    assert ts.gate_word(130, 131, 32) == 0b0100
    assert ts.gate_word(5, 5, 1) == 0


def test_gate_reference_of_both_bytes():
    words = ts.gate_reference([(10, (5, 9, 4, 6))], 8, 13)
    assert words == [0, 0, 0, 0b0011_1110, 0b0000_0001, 0]


def test_a_later_request_takes_over_and_a_window_ends():
    words = ts.gate_reference([(0, (0, 1023, 0, 0)), (3, (4, 8, 0, 0))], 0, 5)
    assert words == [0xF, 0xF, 0xF, 0, 0xF, 0]
    long = ts.gate_reference([(0, (0, 1023, 0, 0))], 0, 257)
    assert (long[254], long[255], long[256]) == (0xF, 0b0111, 0)


def test_held_words_from_changes():
    words = ts.held_words([(2, "00000011"), (4, "0000000x"), (5, "00000000")], 1, 6)
    assert words == [0, 3, 3, None, 0, 0]


def test_gate_mismatch_is_counted():
    result = ts.compare_gate([0, 3, 3, 0], [0, 3, 1, 0])
    assert (result["words"], result["open_ui"], result["mismatches"], result["first"]) == (4, 4, 1, (2, 3, 1))
    with pytest.raises(StreamError):
        ts.compare_gate([0, 3], [0])
