import numpy as np
import pytest

from tb import dram, lane, spice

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


# SOURCES WITHOUT BREAKPOINTS

def corners_of(text):
    values = text.split("pwl(time,")[1].replace("+", " ").replace(")", " ").split(",")
    numbers = [float(value) for value in " ".join(values).split()]
    return np.array(numbers).reshape(-1, 2)


def test_a_pwl_source_keeps_its_corners_and_holds_its_last_level():
    body = "\n".join([dram.pwl_text([(0.0, 0.0), (1e-10, 0.0), (1.25e-10, 0.5), (3e-10, 0.5), (3.25e-10, 0.0)],
                                    "Vdram_v", "dram_v_src"), "Rdram_v dram_v_src far_v 40"])
    text = lane.without_breakpoints(body, 2e-9)
    assert text.startswith("Bdram_v dram_v_src 0 V = pwl(time,")
    assert text.endswith("Rdram_v dram_v_src far_v 40")
    corners = corners_of(text.split("\nR")[0])
    assert corners[:5] == pytest.approx(np.array([(0.0, 0.0), (1e-10, 0.0), (1.25e-10, 0.5), (3e-10, 0.5),
                                                 (3.25e-10, 0.0)]))
    assert corners[-1][0] > 2e-9 and corners[-1][1] == 0.0


def test_a_pulse_source_becomes_its_corners_up_to_the_stop():
    text = lane.without_breakpoints("Vck0 ck0_src 0 pulse(0 0.7 2e-10 20p 20p 2.925e-10 6.25e-10)", 1e-9)
    corners = corners_of(text)
    assert corners[:5] == pytest.approx(np.array([(0.0, 0.0), (2e-10, 0.0), (2.2e-10, 0.7), (5.125e-10, 0.7),
                                                  (5.325e-10, 0.0)]))
    # the second period starts one period later, and nothing rises after the stop
    assert corners[5:9] == pytest.approx(np.array([(8.25e-10, 0.0), (8.45e-10, 0.7), (1.1375e-9, 0.7),
                                                   (1.1575e-9, 0.0)]))
    assert len(corners) == 10 and corners[-1][1] == 0.0


def test_other_lines_pass_unchanged():
    body = "Vlane vdd_lane 0 0.7\nXgate g0 g1 g2 g3 ck0 ck90 ck180 ck270 gate vdd_strobe 0 ser4\n.ic v(xret.hold)=0.7"
    assert lane.without_breakpoints(body, 1e-9) == body


@pytest.mark.parametrize("body", ["Vd d 0 pwl(\n+ 0p 0 10p 0.5\nR1 d 0 40",
                                  "Vd d 0 pwl(0p 0 10p)",
                                  "Vd d 0 pwl(0p 0 10x 0.5)",
                                  "Vd d 0 pwl(20p 0 10p 0.5)",
                                  "Vc c 0 pulse(0 0.7 2e-10 20p 20p 2.925e-10)"])
def test_a_garbled_source_fails(body):
    with pytest.raises(spice.DeckError):
        lane.without_breakpoints(body, 1e-9)
