import numpy as np
import pytest

from tb import spice, tables

UI = spice.UI


@pytest.mark.parametrize("line, ok", [("LEG 12 -1.0418e-03", True), ("LEG 5Note: Starting dynamic gmin", False),
                                      ("LEG 7 0.0013903 extra", False)])
def test_leg_lines_parse_strictly(line, ok):
    assert bool(tables.LEG_LINE.fullmatch(line)) == ok


# STROBE DELAY TABLE

def table_edges(delays, hold, shift=0.0, selection=150e-12):
    """ck edges of the table deck, launched every period from STROBE_START + shift. An edge that passed the
    selected tap (selection ahead of ck) before a code change keeps the old delay, and a later one takes the new."""
    changes = [tables.code_change(k, hold) for k in range(len(delays))]
    edges = []
    launch = tables.STROBE_START + shift
    while launch < changes[-1] + 4 * spice.PERIOD:
        index = 0
        while index + 1 < len(delays) and launch + delays[index] - selection >= changes[index + 1]:
            index += 1
        edges.append(launch + delays[index])
        launch += spice.PERIOD
    return np.sort(np.array(edges))


def last_launch(edges, shift=0.0):
    return tables.STROBE_START + shift + (len(edges) - 1) * spice.PERIOD


@pytest.mark.parametrize("hold, step", [(2, 40e-12), (2, -40e-12), (3, 110e-12)])
def test_delay_table_known_answer_across_a_period(hold, step):
    # the delays cross three periods (937.5 ps), so the table must unwrap them
    rising = 900e-12 + step * np.arange(5) + (200e-12 if step < 0 else 0)
    falling = rising - 7e-12
    rises = table_edges(rising, hold)
    got_rising, got_falling = tables.strobe_delays(rises, table_edges(falling, hold, UI), 5, hold, last_launch(rises))
    assert np.allclose(got_rising, rising, atol=1e-15)
    assert np.allclose(got_falling, falling, atol=1e-15)


def test_delay_table_placed_when_the_first_pulse_is_swallowed():
    # a slow line passes no edge for the receiver's first short pulse, and the table must not come out a period late
    rising = 300e-12 + 3e-12 * np.arange(5)
    rises, falls = table_edges(rising, 2), table_edges(rising - 5e-12, 2, UI)
    end = last_launch(rises)
    got_rising, got_falling = tables.strobe_delays(rises[1:], falls[1:], 5, 2, end)
    assert np.allclose(got_rising, rising, atol=1e-15)
    assert np.allclose(got_falling, rising - 5e-12, atol=1e-15)
    # a last edge a period early places it a period early
    got_rising, _ = tables.strobe_delays(rises[:-1], falls[:-1], 5, 2, end)
    assert np.allclose(got_rising, rising - spice.PERIOD, atol=1e-15)


def test_delay_table_fails_on_a_missing_edge():
    rising = 900e-12 + 3e-12 * np.arange(5)
    rises = table_edges(rising, 2)
    window = tables.code_change(3, 2) - 0.8 * spice.PERIOD
    rises = rises[(rises < window) | (rises >= window + spice.PERIOD)]
    with pytest.raises(spice.DeckError):
        tables.strobe_delays(rises, table_edges(rising, 2, UI), 5, 2, last_launch(rises))


def test_delay_table_fails_on_a_glitch():
    rising = 900e-12 + 3e-12 * np.arange(5)
    window = tables.code_change(2, 2) - 0.8 * spice.PERIOD
    rises = np.sort(np.append(table_edges(rising, 2), window + 0.5e-12))
    with pytest.raises(spice.DeckError):
        tables.strobe_delays(rises, table_edges(rising, 2, UI), 5, 2, last_launch(rises))


def test_delay_table_fails_without_edges():
    with pytest.raises(spice.DeckError):
        tables.strobe_delays(np.array([]), np.array([]), 3, 2, tables.STROBE_START)


@pytest.mark.parametrize("flight", [250e-12, 420e-12])
def test_flight_known_answer(flight):
    rises = tables.STROBE_START + flight + spice.PERIOD * np.arange(12)
    end = tables.STROBE_START + 11 * spice.PERIOD
    assert abs(tables.strobe_flight(rises, end) - flight) < 1e-15
    assert abs(tables.strobe_flight(rises[1:], end) - flight) < 1e-15


def test_flight_fails_when_the_receiver_is_still():
    with pytest.raises(spice.DeckError):
        tables.strobe_flight(np.array([tables.STROBE_START + 300e-12]), tables.STROBE_START)


@pytest.mark.parametrize("lost", [0, 1, 2])
def test_lost_pulses_known_answer(lost):
    delay = 540e-12
    rises = tables.STROBE_START + delay + spice.PERIOD * np.arange(lost, 12)
    assert tables.lost_pulses(rises, delay) == lost


def test_lost_pulses_takes_the_first_edge_after_the_start():
    delay = 540e-12
    rises = tables.STROBE_START + delay + spice.PERIOD * np.arange(1, 12)
    early = np.concatenate([[tables.STROBE_START - 100e-12], rises])
    assert tables.lost_pulses(early, delay) == 1


@pytest.mark.parametrize("rises", [np.array([]), np.array([tables.STROBE_START + 100e-12]),
                                   tables.STROBE_START + 540e-12 + spice.PERIOD * np.arange(5, 12)])
def test_lost_pulses_refuses_no_edge_or_an_edge_out_of_place(rises):
    with pytest.raises(spice.DeckError):
        tables.lost_pulses(rises, 540e-12)


def test_delay_table_codes_catch_the_coarse_boundaries():
    codes = tables.DELAY_TABLE_CODES
    assert len(codes) == 40 and codes[0] == 0 and codes[-1] == 255
    assert all(code in codes for code in (127, 128, 63, 64))


# ECHOED ROWS

def table_stub(middle):
    codes = tables.DELAY_TABLE_CODES[:len(middle)]
    return {
        "pulse": {"victim": [0.0, 0.1], "high": 0.2, "base": 0.05}, "pulse13": {"victim": [0.0, 0.08]},
        "legs": {"pu_ohm": [300.0, 200.0], "pd_ohm": [310.0, 190.0]}, "vref": {"volts": [0.05, 0.25]},
        "delay": {"codes": codes, "rising": list(np.array(middle) + 2e-12), "falling": list(np.array(middle) - 2e-12)},
        "slicer": {"trim_shift": list(np.linspace(-0.066, 0.093, 64))},
        "rx": {"trim_shift": list(np.linspace(-0.035, 0.033, 32)), "dcd": 0.0,
               "static_levels": [1.0] * 16 + [0.0] * 16},
        "timing": {"late_reset_max": 2.0e-9, "gate_latency": 500e-12, "flight": 300e-12, "lost_pulses": 1},
        "zq": {"offset": 0.2e-3, "resolution": 0.5e-3, "polarity": -1},
    }


@pytest.mark.parametrize("order", [1, -1])
def test_table_figures_pick_the_extreme_steps_in_either_order(order):
    steps = [3e-12, -1e-12, 5e-12][::order]
    middle = np.concatenate(([800e-12], 800e-12 + 8 * np.cumsum(steps)))
    figures = tables.table_figures(table_stub(middle))
    assert abs(figures["delay_least_step_ps"] + 1) < 1e-9
    assert abs(figures["delay_largest_step_ps"] - 5) < 1e-9
    # rising 2 ps late and falling 2 ps early of the middle: 4 ps of duty-cycle error
    assert abs(figures["dcd_ps"] - 4) < 1e-9
    assert abs(figures["zq_offset_mv"] - 0.2) < 1e-9 and abs(figures["zq_resolution_mv"] - 0.5) < 1e-9
    assert figures["zq_polarity"] == -1


def test_pulse_table_takes_every_picosecond():
    grid = np.arange(0, 4e-9, 0.5e-12)
    responses = [np.sin(grid * 1e9), grid * 1e6, -grid * 1e6]
    table = tables.pulse_table((grid, responses, 0.2, 0.05))
    assert table["dt"] == 1e-12 and len(table["victim"]) == len(grid[::2])
    assert table["aggressor1"][3] == pytest.approx(3e-6) and table["aggressor2"][3] == pytest.approx(-3e-6)


# RECORDS AND SEARCHES

def ramp_output(threshold, delay, polarity=1):
    """Receiver output against time for the trim ramp: it switches delay after the input crosses threshold."""
    t = np.arange(0, tables.RX_RAMP_START + 2 * tables.RX_RAMP_TIME + tables.RX_RAMP_TAIL, 1e-12)
    up = -tables.RX_RAMP_VOLTS + 2 * tables.RX_RAMP_VOLTS * (t - delay - tables.RX_RAMP_START) / tables.RX_RAMP_TIME
    late = t - delay - tables.RX_RAMP_START - tables.RX_RAMP_TIME
    down = tables.RX_RAMP_VOLTS - 2 * tables.RX_RAMP_VOLTS * late / tables.RX_RAMP_TIME
    level = np.where(t - delay < tables.RX_RAMP_START + tables.RX_RAMP_TIME, up, down)
    high = (level > threshold) & (t - delay > tables.RX_RAMP_START)
    return t, 0.7 * (high if polarity > 0 else ~high)


@pytest.mark.parametrize("threshold", [-0.0335, 0.0303])
@pytest.mark.parametrize("polarity", [1, -1])
def test_ramp_threshold_cancels_the_delay(threshold, polarity):
    t, v = ramp_output(threshold, 40e-12, polarity)
    assert tables.ramp_threshold(t, v, 0.35) == pytest.approx(threshold, abs=0.1e-3)


def test_ramp_threshold_fails_when_the_receiver_never_switches():
    t, v = ramp_output(0.09, 40e-12)
    with pytest.raises(spice.DeckError):
        tables.ramp_threshold(t, v, 0.35)


# RECEIVER STATIC LEVEL

def settling(final, start=0.0, tau=50e-12, stop=tables.RX_STATIC_STOP):
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    return t, final + (start - final) * np.exp(-t / tau)


@pytest.mark.parametrize("final, start", [(0.7, 0.0), (0.0, 0.7), (0.21, 0.7)])
def test_static_level_reads_the_settled_fraction(final, start):
    t, v = settling(final, start)
    assert tables.static_level(t, v, 0.7, "case") == pytest.approx(final / 0.7, abs=1e-6)


def test_static_level_fails_while_the_level_still_moves():
    t, v = settling(0.7, tau=2e-9)
    with pytest.raises(spice.DeckError, match="moves"):
        tables.static_level(t, v, 0.7, "case")


@pytest.mark.parametrize("t, v", [([], []), ([0.0, 1e-12], [0.7, 0.7]), ([0.0, 2e-9, 3e-9], [0.7, np.nan, 0.7]),
                                  ([0.0, 1e-9], [0.7])])
def test_static_level_fails_on_a_short_empty_or_garbled_run(t, v):
    with pytest.raises(spice.DeckError):
        tables.static_level(t, v, 0.7, "case")


@pytest.mark.parametrize("final, start", [(0.7, 0.0), (0.0, 0.7)])
def test_static_settle_known_answer(final, start):
    # within 10 % of vdd once exp(-t / 50 ps) < 0.1, at 115.1 ps
    t, v = settling(final, start)
    assert tables.static_settle(t, v, 0.7, final / 0.7) == pytest.approx(115.1e-12, abs=1.5e-12)


def test_static_settle_is_zero_for_a_port_that_never_moves():
    t = np.arange(0.0, 2e-9, 1e-12)
    assert tables.static_settle(t, np.zeros_like(t), 0.7, 0.0) == 0.0


def test_static_settle_fails_on_a_port_away_at_the_end():
    t, v = settling(0.7)
    with pytest.raises(spice.DeckError):
        tables.static_settle(t, v, 0.7, 0.0)


def test_rx_settle_budget_takes_the_sequencers_cycles_less_one(tmp_path):
    assert tables.rx_settle_budget() == pytest.approx(5 * 2.5e-9)
    source = tmp_path / "dq_train.sv"
    source.write_text("module x #(\n    parameter int RX_SETTLE_CYCLES   = 9,      // note\n) ();\n")
    assert tables.rx_settle_budget(source) == pytest.approx(8 * 2.5e-9)


@pytest.mark.parametrize("text", ["", "parameter int RX_SETTLE_CYCLES = 4,\nparameter int RX_SETTLE_CYCLES = 4,\n",
                                  "parameter int RX_SETTLE_CYCLES = four,\n"])
def test_rx_settle_budget_fails_on_a_missing_or_garbled_parameter(tmp_path, text):
    source = tmp_path / "dq_train.sv"
    source.write_text(text)
    with pytest.raises(spice.DeckError):
        tables.rx_settle_budget(source)
    with pytest.raises(spice.DeckError):
        tables.rx_settle_budget(tmp_path / "missing.sv")


@pytest.mark.parametrize("levels, steps", [([1.0] * 16 + [0.0] * 16, 1), ([0.0] * 16 + [1.0] * 16, 1),
                                           ([0.0] * 32, 0), ([1.0, 0.0, 1.0] + [0.0] * 29, 3),
                                           ([0.98] * 10 + [0.5] + [0.02] * 21, 1)])
def test_static_steps_counts_crossings_either_way(levels, steps):
    assert tables.static_steps(levels) == steps


# SLICER OPERATING POINT

OPERATING_POINT_LOG = """\
Note: Starting dynamic gmin stepping
ck_src = 0.000000e+00
q0 = 7.000000e-01
xslicer0.tail = 1.234500e-01
vlane#branch = -2.500000e-05
n.xslicer0.n5#di = 3.300000e-01
q1 = 6.999990e-01
"""


def test_operating_point_keeps_nodes_only():
    values = tables.operating_point(OPERATING_POINT_LOG)
    assert values == {"ck_src": 0.0, "q0": 0.7, "xslicer0.tail": 0.12345, "q1": 0.699999}


class FakeCorner:
    def __init__(self, folder):
        self.folder, self.header, self.netlist = folder, folder / "header.spice", folder / "cells.spice"


@pytest.mark.parametrize("log, ok", [(OPERATING_POINT_LOG, True), (OPERATING_POINT_LOG.replace("q1 =", "q1 :"), False),
                                     ("", False)])
def test_slicer_nodesets_hold_every_node_or_fail(tmp_path, monkeypatch, log, ok):
    monkeypatch.setattr(tables, "run", lambda corner, name, text: (tmp_path / f"{name}.log").write_text(log))
    corner = FakeCorner(tmp_path)
    if not ok:
        with pytest.raises(spice.DeckError):
            tables.slicer_nodesets(corner, "body", ["q0", "q1"])
        return
    lines = tables.slicer_nodesets(corner, "body", ["q0", "q1"], per_line=3)
    assert lines == [".nodeset v(ck_src)=0 v(q0)=0.7 v(xslicer0.tail)=0.12345", ".nodeset v(q1)=0.699999"]


# WORD SOURCES

def pwl_points(text):
    values = [float(item[:-1]) * 1e-12 if item.endswith("p") else float(item)
              for line in text.splitlines() if line.startswith("+ ") for item in line[2:].split() if item != ")"]
    return list(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("vdd, launch", [(0.735, tables.TRANSMIT_LAUNCH_FAST), (0.7, tables.TRANSMIT_LAUNCH_SLOW),
                                         (0.665, tables.TRANSMIT_LAUNCH_SLOW)])
def test_word_bits_change_at_the_corners_launch(vdd, launch):
    class Corner:
        pass

    corner = Corner()
    corner.vdd = vdd
    first_edge = 0.3e-9
    # bit 1 rises in cycle 1 and falls in cycle 3, bit 0 never changes
    slots = [0, 0, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    lines = tables.word_sources(corner, "d", slots, first_edge)
    sources = [line for line in lines if line.startswith("Vd")]
    assert len(sources) == 4
    assert pwl_points(sources[0])[1:] == [(pytest.approx(first_edge), 0.0)]
    changes = pwl_points(sources[1])[1:]
    starts = [t for (t, v), (_, after) in zip(changes[0::2], changes[1::2]) if v != after]
    assert starts == [pytest.approx(first_edge + 4 * UI + launch), pytest.approx(first_edge + 12 * UI + launch)]
    assert changes[1] == (pytest.approx(first_edge + 4 * UI + launch + 20e-12), pytest.approx(vdd))


def test_fast_launch_is_earlier():
    assert 0 < tables.TRANSMIT_LAUNCH_FAST < tables.TRANSMIT_LAUNCH_SLOW < 4 * UI
