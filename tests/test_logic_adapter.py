import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import dram  # noqa: E402
from tb.logic import phy_adapter as pa  # noqa: E402
from tb.logic.phy_adapter import AdapterError  # noqa: E402


# GATE WORDS TO RECEIVER TIMES

def test_gate_opens_at_its_bit_after_the_latency():
    changes, level = pa.gate_changes(0, 0b1100, launch_ps=10000.0, latency_ps=500.0)
    assert changes == [(10000.0 + 500.0 + 2 * 156.25, 1)]
    assert level == 1


def test_gate_closes_at_its_first_zero_bit():
    changes, level = pa.gate_changes(1, 0b0001, launch_ps=625.0, latency_ps=100.0)
    assert changes == [(625.0 + 100.0 + 156.25, 0)]
    assert level == 0


def test_bit_zero_is_the_earliest_ui():
    early, _ = pa.gate_changes(0, 0b0001, 0.0, 0.0)
    late, _ = pa.gate_changes(0, 0b1000, 0.0, 0.0)
    assert early[0][0] == 0.0
    assert late[0][0] == 3 * 156.25


def test_a_window_over_several_words():
    changes = []
    level = 0
    for launch, word in ((0.0, 0b1000), (625.0, 0b1111), (1250.0, 0b0011), (1875.0, 0)):
        new, level = pa.gate_changes(level, word, launch, 500.0)
        changes += new
    assert changes == [(500.0 + 3 * 156.25, 1), (1250.0 + 500.0 + 2 * 156.25, 0)]


def test_a_held_word_gives_no_change():
    assert pa.gate_changes(1, 0b1111, 0.0, 500.0) == ([], 1)
    assert pa.gate_changes(0, 0, 0.0, 500.0) == ([], 0)


@pytest.mark.parametrize("word", [16, -1, 2.0, None, True])
def test_garbled_gate_word_fails(word):
    with pytest.raises(AdapterError):
        pa.gate_changes(0, word, 0.0, 500.0)


@pytest.mark.parametrize("level", [2, -1, None])
def test_garbled_gate_level_fails(level):
    with pytest.raises(AdapterError):
        pa.gate_changes(level, 0b0001, 0.0, 500.0)


# SEQUENCING GAP

def test_smallest_gap_in_both_orders():
    windows = [(0.0, 1000.0), (6000.0, 8000.0), (10500.0, 12000.0)]
    assert pa.smallest_gap(windows) == 2500.0
    assert pa.smallest_gap(list(reversed(windows))) == 2500.0
    swapped = [(0.0, 1000.0), (3500.0, 5000.0), (10000.0, 12000.0)]
    assert pa.smallest_gap(swapped) == 2500.0
    assert pa.smallest_gap(list(reversed(swapped))) == 2500.0


def test_one_window_has_no_gap_and_overlap_fails():
    assert pa.smallest_gap([(0.0, 10.0)]) == math.inf
    with pytest.raises(AdapterError):
        pa.smallest_gap([(0.0, 1000.0), (900.0, 2000.0)])


# NIBBLE PACKING

def test_first_decision_is_bit_zero():
    assert pa.pack_nibble([1, 0, 0, 0]) == 0b0001
    assert pa.pack_nibble([0, 0, 0, 1]) == 0b1000
    assert pa.pack_nibble([1, 1, 0, 1]) == 0b1011


def test_byte_field_places_each_lane():
    assert pa.byte_field({0: 0x1, 7: 0xF}, 0) == 0xF000_0001
    assert pa.byte_field({8: 0x3}, 1) == 0x3 << 32
    assert pa.byte_mask(1) == 0xFFFF_FFFF << 32
    with pytest.raises(AdapterError):
        pa.byte_field({3: 0x1}, 1)
    with pytest.raises(AdapterError):
        pa.byte_field({3: 16}, 0)


def test_garbled_decisions_fail():
    lanes = range(8)
    good = {lane: [0, 1, 1, 0] for lane in lanes}
    assert pa.check_decisions(good, lanes)[3] == [0, 1, 1, 0]
    with pytest.raises(AdapterError):
        pa.check_decisions({**good, 2: [0, 1, 2, 0]}, lanes)
    with pytest.raises(AdapterError):
        pa.check_decisions({**good, 2: [0, 1, 1]}, lanes)
    with pytest.raises(AdapterError):
        pa.check_decisions({lane: good[lane] for lane in range(7)}, lanes)
    with pytest.raises(AdapterError):
        pa.pack_nibble([1, 0, 1])


# STROBE EDGES

def test_first_gated_edge():
    assert pa.first_edge(20000.0, 400.0, 20000.0, 76) == 0
    assert pa.first_edge(20000.0, 400.0, 20400.0 + 2 * 156.25, 76) == 2
    assert pa.first_edge(20000.0, 400.0, 20400.0 + 3 * 156.25, 76) == 4
    assert pa.first_edge(20000.0, 400.0, 20400.0 + 2 * 156.25 + 1.0, 76) == 4
    assert pa.first_edge(20000.0, 400.0, 20400.0 + 76 * 156.25, 76) is None


def test_first_edge_skips_the_lost_pulses():
    assert pa.first_edge(20000.0, 400.0, 20000.0, 76, lost_pulses=1) == 2
    assert pa.first_edge(20000.0, 400.0, 20400.0 + 156.25, 76, lost_pulses=1) == 2
    assert pa.first_edge(20000.0, 400.0, 20400.0 + 3 * 156.25, 76, lost_pulses=1) == 4
    assert pa.first_edge(20000.0, 400.0, 20000.0, 4, lost_pulses=2) is None


def test_toggle_stops_at_a_whole_cycle():
    assert pa.edge_count(0.0, 10 * 312.5 + 100.0) == 20
    assert pa.edge_count(0.0, None) is None


# DRAM PATTERNS

def test_prbs_matches_the_dram_bench():
    bits, _ = pa.prbs_bits(15, pa.prbs15_seed(3), 100)
    assert bits == list(dram.prbs(15, 100, pa.prbs15_seed(3)))
    bits, _ = pa.prbs_bits(7, pa.prbs7_seed(0), 40)
    assert bits == list(dram.prbs(7, 40, 1))


def test_prbs_state_continues():
    first, state = pa.prbs_bits(15, pa.prbs15_seed(0), 64)
    second, _ = pa.prbs_bits(15, state, 64)
    assert first + second == list(dram.prbs(15, 128, pa.prbs15_seed(0)))


def test_seeds():
    assert pa.prbs15_seed(0) == 0x1D2B
    assert pa.prbs15_seed(15) == (0x1D2B + 0x0F0F) & 0x7FFF
    with pytest.raises(AdapterError):
        pa.prbs_bits(7, 0, 4)


# EXPECTED CODES

def test_nearest_code_in_both_orders():
    rising = [300.0, 260.0, 245.0, 236.0, 220.0]
    assert pa.nearest_code(rising, 240.0) == 3
    assert pa.nearest_code(list(reversed(rising)), 240.0) == 1
    with pytest.raises(AdapterError):
        pa.nearest_code([], 240.0)


def test_passing_range_keeps_the_longest_run():
    assert pa.passing_range([5, 0, 0, 0, 2, 0, 0, 9]) == (1, 3)
    assert pa.passing_range([9, 0, 0, 2, 0, 0, 0, 5]) == (4, 6)
    assert pa.passing_range([1, 1, 1]) is None
    with pytest.raises(AdapterError):
        pa.passing_range([0, -1])


# BENCH CHANNELS

def test_closed_eye_adds_the_main_cursor_two_ui_later():
    import numpy as np
    from model import tables as model_tables
    from tb.logic import bench

    dt = 1e-12
    samples = 2000
    peak = 400
    victim = np.clip(0.1 * (1 - np.abs(np.arange(samples) - peak) / 60), 0.0, None)   # 100 mV triangle
    flat = np.zeros(samples)
    pulse = model_tables.Pulse(dt, victim, flat, flat, 0.0, 0.2)
    tables = model_tables.Tables(corner="tt", vdd=0.7, vddq=0.5, ui=156.25e-12, pulse=pulse, pulse13=pulse,
                                 legs=None, zq=None, vref=None, delay=None, slicer=None, rx=None, timing=None,
                                 generated_by="test")
    closed = bench.closed_eye(tables).pulse.victim
    assert closed[peak] == pytest.approx(0.1)
    assert closed[peak + 156] == pytest.approx(0.0)
    assert closed[peak + 312] == pytest.approx(0.1)
    assert closed[peak + 312 + 30] == pytest.approx(0.05)
    assert closed[peak + 468] == pytest.approx(0.0)


def test_one_ui_late_moves_byte_one_only():
    import numpy as np
    from tb.logic import bench

    skew = np.linspace(-8e-12, 8e-12, 16)
    late = bench.one_ui_late(skew)
    assert np.allclose(late[:8], skew[:8])
    assert np.allclose(late[8:] - skew[8:], 156.25e-12)


def test_all_late_moves_every_lane_by_the_same_time():
    import numpy as np
    from model import phy
    from tb.logic import bench

    skew = np.linspace(-8e-12, 8e-12, 16)
    late = bench.all_late(27e-12, skew)
    assert np.allclose(late - skew, 27e-12)
    assert np.allclose(skew, np.linspace(-8e-12, 8e-12, 16))
    assert np.allclose(bench.all_late(-5e-12) - phy.default_skews(), -5e-12)


# CENTRING CHECK

def triangle_result(byte0, byte1):
    return {"dly_code": [byte0, byte1], "vref_hi": [16] * 16, "vref_lo": [16] * 16}


def test_centring_check_on_the_triangle():
    from model import tables as model_tables
    from tb.logic import bench

    # 64 codes a UI, the best code is 0, and each code off costs about 0.03 UI
    tables = model_tables.load(ROOT / "tests" / "cases" / "model_triangle_tables.json")
    failures, figures = bench.centring_failures(tables, triangle_result(0, 0), phase_step=2e-12)
    assert failures == [] and figures["centring_ui"] == pytest.approx(0.0, abs=1e-6)
    failures, figures = bench.centring_failures(tables, triangle_result(2, 2), phase_step=2e-12)
    assert failures == [] and 0.03 < figures["centring_ui"] < 0.06
    for codes in ((0, 4), (4, 0)):
        failures, figures = bench.centring_failures(tables, triangle_result(*codes), phase_step=2e-12)
        assert len(failures) == 1 and "to centring" in failures[0]
        assert figures["centring_ui"] == pytest.approx(0.109, abs=0.01)


def test_centring_check_without_codes_fails():
    from model import margin
    from model import tables as model_tables
    from tb.logic import bench

    tables = model_tables.load(ROOT / "tests" / "cases" / "model_triangle_tables.json")
    result = triangle_result(0, 0)
    del result["vref_lo"]
    with pytest.raises(margin.MarginError):
        bench.centring_failures(tables, result, phase_step=2e-12)
    with pytest.raises(margin.MarginError):
        bench.centring_failures(tables, {**triangle_result(0, 0), "dly_code": [0, None]}, phase_step=2e-12)
