from tb import lane, spice

UI = spice.UI


def test_gate_transitions_fall_mid_way_in_the_low_phase():
    starts, _ = lane.read_timeline()
    flight, latency = 290e-12, 505e-12
    origin, slots = lane.gate_slots(starts, flight, latency)
    edges = [origin + latency + index * UI for index in range(1, len(slots)) if slots[index] != slots[index - 1]]
    assert len(edges) == 2 * lane.BURSTS
    for edge in edges:
        # the strobe arrives on the UI grid offset by the flight time; a gate edge sits half a UI from it
        assert abs(((edge - flight) / UI) % 1 - 0.5) < 1e-6
