import pytest

from tb import lane, spice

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
