import numpy as np
import pytest

from tb import lane, measure, spice

UI = spice.UI


def test_gate_transitions_fall_mid_way_in_the_low_phase():
    starts, _ = lane.read_timeline()
    flight, latency = 290e-12, 1130e-12
    origin, slots = lane.gate_slots(starts, flight, latency)
    edges = [origin + latency + index * UI for index in range(1, len(slots)) if slots[index] != slots[index - 1]]
    assert len(edges) == 2 * lane.BURSTS
    for edge in edges:
        # the strobe arrives on the UI grid offset by the flight time; a gate edge sits half a UI from it
        assert abs(((edge - flight) / UI) % 1 - 0.5) < 1e-6


def test_short_lead_in_is_refused():
    starts, _ = lane.read_timeline()
    flight, latency = 290e-12, 1130e-12
    # the same bursts three UI earlier leave the serialiser less than a word of zeros before the gate opens
    early = [start - (lane.LEAD_IN_UI - 3) * UI for start in starts]
    with pytest.raises(spice.DeckError):
        lane.gate_slots(early, flight, latency)


def test_deck_starts_with_the_gate_low_and_the_divider_reset():
    class Corner:
        vdd = 0.665

    line = lane.gate_at_rest(Corner())
    assert line.startswith(".ic ")
    held = dict(item.split("=") for item in line.split()[1:])
    for bit in range(4):
        assert held[f"v(xgate.bit{bit})"] == "0"
        assert held[f"v(xgate.x_flop{bit}.master)"] == "0"
        assert held[f"v(xgate.rank{bit})"] == held[f"v(xgate.x_rank{bit}.master)"] == "0"
    assert held["v(xgate.x_latch2.hold)"] == held["v(xgate.x_latch3.hold)"] == "0"
    assert held["v(xret.hold)"] == "0.665"


# FIFO WRITES OF A READ

def square(t, period, start, stop, vdd=0.7):
    """A clock of the given period, high for half of it, between start and stop, as a sampled waveform."""
    phase = (t - start) % period
    high = (t >= start) & (t < stop) & (phase < period / 2)
    return np.where(high, vdd, 0.0)


def test_fifo_writes_counts_falling_rck_and_rising_ck_edges():
    t = np.arange(0, 20e-9, 1e-12)
    ck = square(t, 2 * UI, 1e-9, 1e-9 + 37 * 2 * UI)
    rck = square(t, 4 * UI, 1.8e-9, 1.8e-9 + 18 * 4 * UI)
    writes, pulses = lane.fifo_writes(t, rck, ck, 0.7, 0.9e-9, 19e-9)
    assert (writes, pulses) == (18, 37)


def test_fifo_writes_keeps_only_the_window():
    t = np.arange(0, 20e-9, 1e-12)
    ck = square(t, 2 * UI, 1e-9, 1e-9 + 37 * 2 * UI)
    rck = square(t, 4 * UI, 1.8e-9, 1.8e-9 + 18 * 4 * UI)
    # the first write falls at 1.8 ns plus two UI; a window opening after it loses exactly that one
    writes, _ = lane.fifo_writes(t, rck, ck, 0.7, 1.8e-9 + 3 * UI, 19e-9)
    assert writes == 17


def test_fifo_writes_refuses_rck_held_high_at_the_end():
    t = np.arange(0, 20e-9, 1e-12)
    ck = square(t, 2 * UI, 1e-9, 1e-9 + 37 * 2 * UI)
    rck = np.where(t > 10e-9, 0.7, 0.0)
    with pytest.raises(measure.MeasureError):
        lane.fifo_writes(t, rck, ck, 0.7, 0.9e-9, 19e-9)


def test_fifo_writes_refuses_a_window_outside_the_record():
    t = np.arange(0, 5e-9, 1e-12)
    flat = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        lane.fifo_writes(t, flat, flat, 0.7, 1e-9, 6e-9)


def test_logic_read_nibbles_reads_the_sequencer(tmp_path):
    source = tmp_path / "dq_train.sv"
    source.write_text("module m;\n  localparam logic [4:0] FULL_READ    = 5'd17;  // comment\nendmodule\n")
    assert lane.logic_read_nibbles(source) == 17
    assert lane.logic_read_nibbles() in range(1, 32)


@pytest.mark.parametrize("text", ["module m;\nendmodule\n",
                                  "  localparam logic [4:0] FULL_READ = 5'd18;\n  localparam logic [4:0] FULL_READ = 5'd19;\n",
                                  "  localparam logic [4:0] FULL_READ = 5'h13;\n"])
def test_logic_read_nibbles_refuses_a_missing_or_garbled_declaration(tmp_path, text):
    source = tmp_path / "dq_train.sv"
    source.write_text(text)
    with pytest.raises(spice.DeckError):
        lane.logic_read_nibbles(source)


def test_logic_read_nibbles_refuses_a_missing_file(tmp_path):
    with pytest.raises(spice.DeckError):
        lane.logic_read_nibbles(tmp_path / "absent.sv")
