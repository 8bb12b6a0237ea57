import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tb import delay, tables
from tb.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = delay.PERIOD
VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"


class Corner:
    vdd = VDD


# ck rises on a rising DRAM edge, and ckb and both ramps fall
SIGNS = {"v(ck)": 1, "v(ckb)": -1, "v(xdly.ramp_even)": -1, "v(xdly.ramp_odd)": -1}


# SYNTHETIC WAVEFORMS

def wave(t, transitions, start_high, ramp):
    """Full-swing waveform whose transitions cross mid-level at the given times, each a linear ramp."""
    v = np.full(t.shape, VDD if start_high else 0.0)
    level_high = start_high
    for at in sorted(transitions):
        step = np.clip((t - at) / ramp + 0.5, 0.0, 1.0) * VDD
        v = v - step if level_high else v + step
        level_high = not level_high
    return v


def answers(delays, edges):
    """Crossing times of a node whose crossings answer DRAM edges 0..edges-1, delays[k] = (rising, falling)."""
    return [delay.launch(k, falling) + delays[k][falling] for k in range(edges) for falling in (False, True)]


def truth(plan, code_delay):
    """The delay that each DRAM edge sees in the plan: rising edge k belongs to the code measured on the first
    plan edge at or after k, falling edge k to the code measured on the first plan edge after k."""
    per_edge = []
    for k in range(plan.edges[-1] + 6):
        rising = next((code for code, edge in zip(plan.codes, plan.edges) if edge >= k), plan.codes[-1])
        falling = next((code for code, edge in zip(plan.codes, plan.edges) if edge > k), plan.codes[-1])
        per_edge.append((code_delay(rising, False), code_delay(falling, True)))
    return per_edge


def record(path, t, columns):
    names = ["time", *columns]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                 for row in zip(t, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def linear_expected(outputs=650e-12, interpolator=520e-12, per_code=3.4e-12):
    delays = {}
    for node in delay.OUTPUTS:
        delays[(node, False)] = outputs
        delays[(node, True)] = outputs + 10e-12
    for index, node in enumerate(delay.INTERPOLATOR):
        delays[(node, False)] = interpolator + index * 8 * per_code
        delays[(node, True)] = interpolator + index * 8 * per_code + 8e-12
    chain = {falling: 8 * per_code * np.arange(len(delay.TAPS)) for falling in (False, True)}
    return delay.Expected(delays, chain, SIGNS)


def code_delay(code, falling):
    """A line with 3.4 ps steps, a coarse boundary 1.5 ps long, and falling edges 12 ps behind."""
    return 650e-12 + 3.4e-12 * code + 1.5e-12 * (code // 8) + (12e-12 if falling else 0.0)


def deck_record(tmp_path, plan, name="deck", drop=None, extra=None, ck_inverted=False):
    per_edge = truth(plan, code_delay)
    edges = len(per_edge)
    t = np.arange(0.0, delay.launch(edges) + 2e-9, 0.5e-12)
    ck = answers(per_edge, edges)
    ckb = answers([(rising + 1e-12, falling - 2e-12) for rising, falling in per_edge], edges)
    ramp_even = answers([(rising - 130e-12, falling - 130e-12) for rising, falling in per_edge], edges)
    ramp_odd = answers([(rising - 105e-12, falling - 105e-12) for rising, falling in per_edge], edges)
    if drop is not None:
        ck = [at for index, at in enumerate(ck) if index not in drop]
    if extra is not None:
        ck = sorted(ck + list(extra))
    columns = {
        "v(ck)": wave(t, ck, ck_inverted, 12e-12),
        "v(ckb)": wave(t, ckb, True, 12e-12),
        "v(xdly.ramp_even)": wave(t, ramp_even, True, 50e-12),
        "v(xdly.ramp_odd)": wave(t, ramp_odd, True, 40e-12),
    }
    return record(tmp_path / f"{name}.dat", t, columns)


# MEASUREMENT DECKS

def test_deck_known_answer(tmp_path):
    plan = delay.Plan(range(5, 18), linear_expected())
    rows = delay.measure_deck(Corner(), deck_record(tmp_path, plan), plan, linear_expected())
    assert sorted(rows) == list(range(5, 18))
    for code, row in rows.items():
        assert row[("v(ck)", False)] == pytest.approx(code_delay(code, False), abs=1e-15)
        assert row[("v(ck)", True)] == pytest.approx(code_delay(code, True), abs=1e-15)
        assert row[("v(ckb)", False)] == pytest.approx(code_delay(code, False) + 1e-12, abs=1e-15)
        assert row[("v(ckb)", True)] == pytest.approx(code_delay(code, True) - 2e-12, abs=1e-15)
        # a linear ramp spends 60 % of its length between 20 % and 80 %
        assert row[(delay.INTERPOLATOR[0], False)] == pytest.approx(30e-12, abs=1e-14)
        assert row[(delay.INTERPOLATOR[1], True)] == pytest.approx(24e-12, abs=1e-14)


def test_a_step_to_another_tap_is_held_longer():
    plan = delay.Plan([62, 63, 64, 65, 71, 72, 73], linear_expected())
    assert np.diff(plan.edges).tolist() == [2, 4, 2, 2, 3, 2]
    expected = linear_expected()
    for change, code, edge in zip(plan.changes, plan.codes, plan.edges):
        assert change == pytest.approx(delay.launch(edge) + expected.crossing(code) + delay.CHANGE_AFTER)
    assert plan.stop > delay.launch(plan.edges[-1]) + expected.latest(plan.codes[-1])


def test_deck_fails_on_a_missing_edge(tmp_path):
    plan = delay.Plan(range(5, 12), linear_expected())
    # the rising ck crossing of the measured edge of the fourth code
    path = deck_record(tmp_path, plan, drop={2 * plan.edges[3], 2 * plan.edges[3] + 1})
    with pytest.raises(delay.DelayError):
        delay.measure_deck(Corner(), path, plan, linear_expected())


def test_deck_fails_on_a_runt_near_a_measured_edge(tmp_path):
    plan = delay.Plan(range(5, 12), linear_expected())
    near = delay.launch(plan.edges[2]) + code_delay(7, False) + 90e-12
    path = deck_record(tmp_path, plan, extra=[near, near + 20e-12])
    with pytest.raises(delay.DelayError):
        delay.measure_deck(Corner(), path, plan, linear_expected())


def test_deck_fails_when_ck_is_inverted(tmp_path):
    plan = delay.Plan(range(5, 9), linear_expected())
    with pytest.raises(delay.DelayError):
        delay.measure_deck(Corner(), deck_record(tmp_path, plan, ck_inverted=True), plan, linear_expected())


def test_deck_takes_the_answering_signs_from_the_path_deck(tmp_path):
    # the strobe runs from the start, so ck's first crossing may answer a falling edge
    plan = delay.Plan(range(5, 9), linear_expected())
    rows = delay.measure_deck(Corner(), deck_record(tmp_path, plan, drop={0}, ck_inverted=True), plan,
                              linear_expected())
    assert rows[8][("v(ck)", True)] == pytest.approx(code_delay(8, True), abs=1e-15)


def test_deck_fails_on_a_garbled_or_missing_record(tmp_path):
    plan = delay.Plan(range(5, 9), linear_expected())
    path = deck_record(tmp_path, plan)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        delay.measure_deck(Corner(), garbled, plan, linear_expected())
    with pytest.raises(MeasureError):
        delay.measure_deck(Corner(), tmp_path / "absent.dat", plan, linear_expected())
    header = lines[0].replace("v(ckb)", "v(other)")
    renamed = tmp_path / "renamed.dat"
    renamed.write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        delay.measure_deck(Corner(), renamed, plan, linear_expected())


def test_fixture_record_known_answer():
    # two codes: 680 ps rising and 694 ps falling, then 684 and 698 ps, the first on rising edge 7
    plan = delay.Plan([3, 4], linear_expected(), first=7)
    rows = delay.measure_deck(Corner(), CASES / "delay_two_codes.dat", plan, linear_expected())
    assert rows[3][("v(ck)", False)] == pytest.approx(680e-12, abs=0.01e-12)
    assert rows[3][("v(ck)", True)] == pytest.approx(694e-12, abs=0.01e-12)
    assert rows[4][("v(ck)", False)] == pytest.approx(684e-12, abs=0.01e-12)
    assert rows[4][("v(ck)", True)] == pytest.approx(698e-12, abs=0.01e-12)


# EDGES

def test_train_refuses_a_node_that_moves_before_the_strobe():
    t = np.arange(0.0, 2e-9, 1e-12)
    v = wave(t, [0.1e-9, 0.15e-9, delay.launch(0) + 0.5e-9], False, 10e-12)
    with pytest.raises(delay.DelayError):
        delay.Train("v(ck)", t, v, VDD / 2)


def test_counted_back_known_answer_even_when_the_first_pulse_is_lost():
    t = np.arange(0.0, 6e-9, 0.5e-12)
    delays = [(700e-12, 712e-12)] * 8
    crossings = answers(delays, 8)[2:]  # the line swallowed the first pulse
    train = delay.Train("v(ck)", t, wave(t, crossings, False, 10e-12), VDD / 2)
    stop = t[-1]
    assert train.counted_back(7, False, 7, stop) == pytest.approx(delay.launch(7) + 700e-12, abs=1e-15)
    assert train.counted_back(7, True, 7, stop) == pytest.approx(delay.launch(7, True) + 712e-12, abs=1e-15)
    assert train.counted_back(6, True, 7, stop) == pytest.approx(delay.launch(6, True) + 712e-12, abs=1e-15)


def test_counted_back_fails_before_the_line_has_emptied():
    t = np.arange(0.0, 3.2e-9, 0.5e-12)
    crossings = answers([(700e-12, 712e-12)] * 8, 8)
    train = delay.Train("v(ck)", t, wave(t, crossings, False, 10e-12), VDD / 2)
    with pytest.raises(delay.DelayError):
        train.counted_back(7, False, 7, t[-1])


def test_a_measurement_deck_may_move_from_the_start():
    t = np.arange(0.0, 2e-9, 1e-12)
    v = wave(t, [0.1e-9, delay.launch(0) + 0.5e-9], False, 10e-12)
    assert delay.Train("v(ck)", t, v, VDD / 2, still_until=None).times.size == 2


@pytest.mark.parametrize("sign, ramp", [(1, 40e-12), (-1, 40e-12), (1, 80e-12)])
def test_transition_time_known_answer(sign, ramp):
    t = np.arange(0.0, 1e-9, 0.25e-12)
    v = wave(t, [0.4e-9, 0.7e-9], sign < 0, ramp)
    got = delay.transition_time(t, v, 0.4e-9, sign, 0.2 * VDD, 0.8 * VDD)
    assert got == pytest.approx(0.6 * ramp, abs=1e-14)


def test_transition_time_fails_on_the_wrong_direction():
    t = np.arange(0.0, 1e-9, 0.25e-12)
    v = wave(t, [0.4e-9, 0.7e-9], False, 40e-12)
    with pytest.raises(delay.DelayError):
        delay.transition_time(t, v, 0.4e-9, -1, 0.2 * VDD, 0.8 * VDD)


def test_expected_follows_the_taps_at_the_interpolator():
    expected = linear_expected(interpolator=500e-12, per_code=3e-12)
    even, odd = delay.INTERPOLATOR
    # codes 8 to 15 take taps 1 (odd) and 2 (even), codes 16 to 23 taps 2 and 3
    for code in (8, 15):
        assert expected.at(even, False, code) == pytest.approx(500e-12 + 48e-12)
        assert expected.at(odd, False, code) == pytest.approx(524e-12)
    assert expected.at(even, False, 16) == pytest.approx(500e-12 + 48e-12)
    assert expected.at(odd, False, 16) == pytest.approx(524e-12 + 48e-12)
    assert expected.at(even, False, 0) == pytest.approx(500e-12)
    assert expected.at("v(ck)", False, 15) == pytest.approx(650e-12 + 45e-12)


# PATH DECK

def pad_wave(t, mean=0.12, first=0.05, third=0.007, shift=40e-12):
    angle = 2 * np.pi * (t - shift) / PERIOD
    return mean + first * np.sin(angle) + third * np.sin(3 * angle + 0.4)


def test_replica_known_answer():
    t = np.arange(0.0, 4e-9, 1e-12)
    replica = delay.Replica(t, pad_wave(t), delay.launch(3))
    assert replica.mean == pytest.approx(0.12, abs=1e-6)
    assert replica.amplitudes[0] == pytest.approx(0.05, abs=1e-5)
    assert replica.amplitudes[1] == pytest.approx(0.0, abs=1e-5)
    assert replica.amplitudes[2] == pytest.approx(0.007, abs=1e-5)
    # ngspice's sin(VO VA FREQ 0 0 PHASE) is VO + VA sin(2 pi FREQ t + PHASE), PHASE in degrees
    assert replica.phases[0] == pytest.approx(np.degrees(-2 * np.pi * 40e-12 / PERIOD) % 360, abs=1e-3)
    assert replica.error < 1e-5
    assert np.allclose(replica.value(t[:500]), pad_wave(t[:500]), atol=1e-5)


def test_replica_text_is_a_series_of_harmonics_behind_the_pad_impedance():
    t = np.arange(0.0, 4e-9, 1e-12)
    lines = delay.Replica(t, pad_wave(t), delay.launch(3)).text("t", "near_t")
    assert len(lines) == delay.HARMONICS + 1
    assert lines[0].startswith("Vpad_t1 pad_t1 0 sin(0.12")
    assert f" {2 / PERIOD:.9g} " in lines[1] and lines[1].split()[1:3] == ["pad_t2", "pad_t1"]
    assert lines[-1] == f"Rpad_t pad_t{delay.HARMONICS} near_t 20"


def test_replica_of_a_waveform_that_is_not_steady_misses():
    t = np.arange(0.0, 4e-9, 1e-12)
    drifting = pad_wave(t) + 0.01 * t / 1e-9
    assert delay.Replica(t, drifting, delay.launch(3)).error > delay.REPLICA_ERROR


def test_replica_needs_two_periods_of_record():
    t = np.arange(0.0, delay.launch(3) + 1.5 * PERIOD, 1e-12)
    with pytest.raises(delay.DelayError):
        delay.Replica(t, pad_wave(t), delay.launch(3))


def chain_record(stage=(20e-12, 21e-12), flip=None, lose=None):
    """Taps of a chain whose stages alternate between two delays, each tap a square wave from rx_clk at 0.5 ns."""
    t = np.arange(0.0, 3e-9, 0.5e-12)
    data = {"time": t}
    at = 0.0
    for index, node in enumerate(delay.TAPS):
        at += stage[index % 2] if index else 0.0
        edges = [0.5e-9 + at + half * delay.UI for half in range(10)]
        if index == lose:
            edges = edges[:3]
        data[node] = wave(t, edges, index == flip, 8e-12)
    return data


def test_chain_delays_known_answer():
    data = chain_record()
    # the even mux's ramp answers tap 0's fourth edge 60 ps later
    shift = delay.chain_delays(data, VDD / 2, 0.5e-9 + 3 * delay.UI + 60e-12)
    assert shift[0] == 0.0
    assert shift[1] == pytest.approx(21e-12, abs=1e-14)
    assert shift[2] == pytest.approx(41e-12, abs=1e-14)
    assert shift[-1] == pytest.approx(16 * 41e-12, abs=1e-14)


@pytest.mark.parametrize("damage", ["flip", "lose"])
def test_chain_delays_fail_on_an_inverted_or_silent_tap(damage):
    data = chain_record(flip=5 if damage == "flip" else None, lose=7 if damage == "lose" else None)
    with pytest.raises(delay.DelayError):
        delay.chain_delays(data, VDD / 2, 0.5e-9 + 3 * delay.UI + 60e-12)


def test_expected_moves_the_path_deck_delays_along_the_chain():
    delays = {(node, falling): 600e-12 + (5e-12 if falling else 0.0)
              for node in delay.OUTPUTS + delay.INTERPOLATOR for falling in (False, True)}
    stages = np.full(len(delay.TAPS) - 1, 20e-12)
    stages[9] = 30e-12  # tap 9 to tap 10
    chain = {falling: np.concatenate(([0.0], np.cumsum(stages))) for falling in (False, True)}
    expected = delay.Expected(delays, chain, SIGNS)
    assert expected.at("v(ck)", True, 0) == pytest.approx(605e-12)
    assert expected.at("v(ck)", False, 76) == pytest.approx(600e-12 + 180e-12 + 0.5 * 30e-12)
    # code 79 takes tap 9 through the odd mux and tap 10 through the even mux
    assert expected.at(delay.INTERPOLATOR[0], False, 79) == pytest.approx(600e-12 + 210e-12)
    assert expected.at(delay.INTERPOLATOR[1], False, 79) == pytest.approx(600e-12 + 160e-12)
    assert list(expected.settled()) == [delay.PATH_CODE]
    with pytest.raises(delay.DelayError):
        delay.Expected(delays, {False: chain[False][:-1], True: chain[True]}, SIGNS)


# DECK TEXT

def pwl_points(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    values = []
    for line in lines[start + 1:]:
        if line.strip() == "+ )":
            break
        values += line.lstrip("+ ").split()
    return [(float(values[k][:-1]) * 1e-12, float(values[k + 1])) for k in range(0, len(values), 2)]


def level_at(points, at):
    return float(np.interp(at, [p[0] for p in points], [p[1] for p in points]))


def test_code_sources_set_each_bit():
    text = "\n".join(delay.code_sources(Corner(), [0b00000111, 0b00001000, 0b10000001], [1e-9, 2e-9]))
    expected = {1.5e-9: 0b00001000, 2.5e-9: 0b10000001, 0.5e-9: 0b00000111}
    for at, code in expected.items():
        for bit in range(8):
            assert level_at(pwl_points(text, f"Vcode{bit}"), at) == pytest.approx(VDD * ((code >> bit) & 1))
    assert f"Rcode7 code7_src code7 {delay.CODE_OHM}" in text


def test_line_takes_its_code_most_significant_bit_first():
    line = delay.LINE.format(code=" ".join(f"code{bit}" for bit in reversed(range(8))))
    assert line.split()[2:10] == [f"code{bit}" for bit in reversed(range(8))]


def test_measurement_deck_drives_the_receiver_from_the_pads_replica():
    class Strobe:
        vdd, vddq = VDD, 0.5
        header, netlist = Path("header.spice"), Path("cells.spice")

    t = np.arange(0.0, 4e-9, 1e-12)
    replicas = [delay.Replica(t, pad_wave(t), delay.launch(3)), delay.Replica(t, pad_wave(t, shift=196e-12),
                                                                               delay.launch(3))]
    text = delay.step_deck(Strobe(), "delay0", replicas, [0, 1], [1e-9], 2e-9, "capacitance")
    lines = text.splitlines()
    assert sum(line.startswith("Xrx near_t near_c ") for line in lines) == 1
    assert sum(line.startswith("Xdly rx_clk ") for line in lines) == 1
    assert "Rpad_t pad_t12 near_t 20" in lines and "Rpad_c pad_c12 near_c 20" in lines
    assert not any(line.split()[-1] in ("pad", "odt") or "chan10" in line for line in lines)
    assert ".tran 3p 2e-09 0 3p" in lines
    # the DRAM's strobe corners set ngspice's steps, on a node that nothing else touches
    grid = pwl_points(text, "Vgrid")
    assert grid[1] == (pytest.approx(delay.START), 0.0) and grid[2][0] == pytest.approx(delay.START + 25e-12)
    assert [line for line in lines if " grid " in f" {line} "] == ["Vgrid grid 0 pwl(", "Rgrid grid 0 1k"]


def test_front_needs_exactly_one_receiver(monkeypatch):
    class Strobe:
        vdd, vddq = VDD, 0.5

    lines = delay.front(Strobe(), 32)
    assert sum(line.startswith("Xrx ") for line in lines) == 1
    monkeypatch.setattr(tables, "strobe_front", lambda corner, codes: ["Xrt_pad near_t vddq_io 0 pad"])
    with pytest.raises(delay.DelayError):
        delay.front(Strobe(), 32)


# FIGURES

def rows_from(rising, falling, ckb_rising=None, ckb_falling=None, edge=None):
    ckb_rising = rising if ckb_rising is None else ckb_rising
    ckb_falling = falling if ckb_falling is None else ckb_falling
    rows = {}
    for code in range(len(rising)):
        rows[code] = {("v(ck)", False): rising[code], ("v(ck)", True): falling[code],
                      ("v(ckb)", False): ckb_rising[code], ("v(ckb)", True): ckb_falling[code]}
        for node in delay.INTERPOLATOR:
            for polarity in (False, True):
                rows[code][(node, polarity)] = 40e-12 if edge is None else edge(code, node, polarity)
    return rows


def ramp_delays(step=3.5e-12, start=600e-12):
    return start + step * np.arange(256)


def test_figures_known_answer():
    rising = ramp_delays()
    falling = ramp_delays(start=610e-12)
    ckb_rising = rising + 1.0e-12
    ckb_falling = rising.copy()
    ckb_falling[100] += 2.0e-12
    result, got_rising, got_falling = delay.figures(rows_from(rising, falling, ckb_rising, ckb_falling))
    assert result["step_ps"] == pytest.approx(3.5)
    assert result["min_step_ps"] == pytest.approx(3.5)
    assert result["range_ps"] == pytest.approx(892.5)
    assert result["dcd_ps"] == pytest.approx(2.0)
    # ck falling against ckb rising is 10 ps apart everywhere but code 100
    assert result["skew_ps"] == pytest.approx(10.0)
    assert result["edge_ps"] == pytest.approx(40.0)
    assert result["edge_taps"] == pytest.approx(40.0 / 28.0)
    assert np.allclose(got_rising, rising) and np.allclose(got_falling, falling)


@pytest.mark.parametrize("swap", [False, True])
def test_figures_pick_the_worst_step_from_either_edge(swap):
    rising, falling = ramp_delays(), ramp_delays(start=610e-12)
    rising[51:] += 1.5e-12  # a 5 ps step at code 51
    falling[61:] += 2.0e-12  # a 5.5 ps step at code 61
    rising[71:] -= 4.0e-12  # a -0.5 ps step at code 71
    falling[81:] -= 3.8e-12  # a -0.3 ps step at code 81
    if swap:
        rising, falling = falling - 10e-12, rising + 10e-12
    result, _, _ = delay.figures(rows_from(rising, falling, ckb_falling=rising))
    assert result["step_ps"] == pytest.approx(5.5)
    assert result["min_step_ps"] == pytest.approx(-0.5)


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_smaller_range(swap):
    rising, falling = ramp_delays(), ramp_delays(step=3.0e-12)
    if swap:
        rising, falling = falling, rising
    result, _, _ = delay.figures(rows_from(rising, falling, ckb_falling=rising))
    assert result["range_ps"] == pytest.approx(765.0)


@pytest.mark.parametrize("signs", [(1, -1), (-1, 1)])
def test_figures_take_the_worst_duty_cycle_error_of_either_sign(signs):
    rising = ramp_delays()
    ckb_falling = rising.copy()
    ckb_falling[10] += signs[0] * 2.0e-12
    ckb_falling[20] += signs[1] * 3.0e-12
    result, _, _ = delay.figures(rows_from(rising, rising, ckb_falling=ckb_falling))
    assert result["dcd_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("which", ["rising", "falling"])
def test_figures_take_the_worst_skew_of_either_pair(which):
    rising, falling = ramp_delays(), ramp_delays(start=610e-12)
    ckb_rising, ckb_falling = rising.copy(), falling.copy()
    ckb_rising[30] += 1.0e-12
    ckb_falling[40] -= 1.0e-12
    if which == "rising":
        ckb_rising[200] -= 4.0e-12
    else:
        ckb_falling[200] += 4.0e-12
    result, _, _ = delay.figures(rows_from(rising, falling, ckb_rising, ckb_falling))
    assert result["skew_ps"] == pytest.approx(4.0)


@pytest.mark.parametrize("where", [(5, 0, False), (250, 1, True)])
def test_figures_take_the_shortest_interpolator_edge(where):
    code, node, polarity = where

    def edge(at, name, falling):
        return 25e-12 if (at, name, falling) == (code, delay.INTERPOLATOR[node], polarity) else 40e-12

    rising = ramp_delays()
    result, _, _ = delay.figures(rows_from(rising, rising, edge=edge))
    assert result["edge_ps"] == pytest.approx(25.0)


def test_figures_need_every_code():
    rows = rows_from(ramp_delays(), ramp_delays())
    del rows[17]
    with pytest.raises(delay.DelayError):
        delay.figures(rows)


# DECKS TOGETHER

def test_decks_that_share_a_code_must_agree():
    rising = ramp_delays()
    rows = rows_from(rising, rising)
    first = {code: rows[code] for code in range(0, 65)}
    second = {code: dict(rows[code]) for code in range(64, 256)}
    combined, worst = delay.combine([first, second], {})
    assert sorted(combined) == list(range(256)) and worst == 0.0
    second[64][("v(ck)", True)] += 0.8 * delay.SETTLED
    _, worst = delay.combine([first, second], {})
    assert worst == pytest.approx(0.8 * delay.SETTLED)
    second[64][("v(ck)", True)] += 0.4 * delay.SETTLED
    with pytest.raises(delay.DelayError):
        delay.combine([first, second], {})


def test_decks_must_agree_with_the_calibration_codes():
    rising = ramp_delays()
    rows = rows_from(rising, rising)
    settled = {255: {key: value for key, value in rows[255].items() if key[0] in delay.OUTPUTS}}
    _, worst = delay.combine([rows], settled)
    assert worst == 0.0
    settled[255][("v(ckb)", False)] -= 1.2 * delay.SETTLED
    with pytest.raises(delay.DelayError):
        delay.combine([rows], settled)
    # the interpolator's edge times are not delays and take no part
    settled[255][("v(ckb)", False)] += 1.2 * delay.SETTLED
    settled[255][(delay.INTERPOLATOR[0], False)] = 1e-9
    delay.combine([rows], settled)


def test_decks_must_cover_every_code():
    rising = ramp_delays()
    rows = rows_from(rising, rising)
    with pytest.raises(delay.DelayError):
        delay.combine([{code: rows[code] for code in range(0, 200)}], {})


def test_every_deck_ends_on_the_next_decks_first_code():
    parts = [delay.deck_codes(part) for part in range(delay.DECKS)]
    assert parts[0][0] == 0 and parts[-1][-1] == 255
    assert sorted(set(code for part in parts for code in part)) == list(range(256))
    for early, late in zip(parts, parts[1:]):
        assert early[-1] == late[0]


def test_the_bench_fails_outside_signoff(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "delay.py")], cwd=tmp_path, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
