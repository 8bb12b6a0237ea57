import dataclasses
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import line, margin, nominal
from model import tables as model_tables
from model.superposition import pattern_bits
from tb import lane, plot_delay, plot_eye, plot_margin, plot_training
from tb.logic import train_case
from tb.logic.phy_adapter import AdapterError

CASES = Path(__file__).resolve().parent / "cases"
UI = 156.25e-12


# READ EYE: OPENINGS

def cosine_eye(span, low_swing, high_swing, threshold, shift=0.0, copies=5):
    """Ones and zeros whose nearest levels follow a cosine about the threshold, open for one UI about shift."""
    shape = np.cos(np.pi * (span - shift) / UI)
    ones = [threshold + high_swing * shape + 0.01 * n for n in range(copies)]
    zeros = [threshold - low_swing * shape - 0.01 * n for n in range(copies)]
    return np.array(ones + zeros), np.array([1] * copies + [0] * copies)


def test_opening_of_a_known_eye():
    span = plot_eye.offsets()
    traces, bits = cosine_eye(span, 0.050, 0.030, 0.100)
    item = plot_eye.opening(span, traces, bits, 0.100)
    assert item["height"] == pytest.approx(0.060, abs=1e-6)
    assert item["left"] == pytest.approx(-UI / 2, abs=0.25e-12)
    assert item["right"] == pytest.approx(UI / 2, abs=0.25e-12)


def test_opening_of_a_late_eye_keeps_its_edges_in_order():
    span = plot_eye.offsets()
    traces, bits = cosine_eye(span, 0.030, 0.050, 0.100, shift=20e-12)
    item = plot_eye.opening(span, traces, bits, 0.100)
    assert item["height"] == pytest.approx(2 * 0.030 * np.cos(np.pi * 20e-12 / UI), abs=1e-6)
    assert item["left"] == pytest.approx(20e-12 - UI / 2, abs=0.25e-12)
    assert item["right"] == pytest.approx(20e-12 + UI / 2, abs=0.25e-12)


def test_a_shut_eye_has_no_width_and_a_negative_height():
    span = plot_eye.offsets()
    traces, bits = cosine_eye(span, 0.050, 0.030, 0.100)
    item = plot_eye.opening(span, traces, bits, 0.140)
    assert item["height"] == pytest.approx(-0.020, abs=1e-6)
    assert item["right"] - item["left"] == 0.0


def test_an_eye_open_across_the_whole_span_is_an_error():
    span = plot_eye.offsets()
    traces = np.array([np.full(span.shape, 0.2), np.zeros(span.shape)])
    with pytest.raises(plot_eye.PlotError):
        plot_eye.opening(span, traces, np.array([1, 0]), 0.1)


def test_each_condition_meets_its_own_threshold():
    span = plot_eye.offsets()
    after_zero, bits_zero = cosine_eye(span, 0.040, 0.040, 0.080)
    after_one, bits_one = cosine_eye(span, 0.020, 0.020, 0.160)
    traces = np.concatenate([after_zero, after_one])
    bits = np.concatenate([bits_zero, bits_one])
    previous = np.array([0] * len(bits_zero) + [1] * len(bits_one))
    low, high = plot_eye.conditioned_openings(span, traces, bits, previous, (0.080, 0.160))
    assert low["height"] == pytest.approx(0.080, abs=1e-6)
    assert high["height"] == pytest.approx(0.040, abs=1e-6)
    swapped = plot_eye.conditioned_openings(span, traces, bits, previous, (0.160, 0.080))
    assert all(item["height"] < 0 for item in swapped)


def test_worst_opening_in_either_order():
    small, large = {"height": 0.03}, {"height": 0.05}
    assert plot_eye.worst([small, large]) is small
    assert plot_eye.worst([large, small]) is small


# READ EYE: RUN FOLDER

FIRST_DATA = 3
LEVEL_ONE, LEVEL_ISI = 0.20, 0.05  # a one adds 200 mV, and the bit before adds 50 mV
REF_LO, REF_HI = 0.08, 0.16


def write_deck(path, deck, step=2e-12, ramp=10e-12):
    """A read deck's vectors with a known eye: flat levels at each strobe edge, strobes one UI apart."""
    victim, _ = pattern_bits(lane.READ_DECKS * lane.BURSTS * lane.BURST_BITS)
    t = np.arange(0, 34e-9, step)
    gate = np.zeros_like(t)
    clock_knots, clock_levels = [0.0], [0.0]
    knots, levels = [0.0], [0.0]
    for burst in range(lane.BURSTS):
        start = 1e-9 + burst * 17e-9
        sent = lane.burst_bits(victim, deck, burst)
        gate[(t > start - 0.1e-9) & (t < start + 70 * UI)] = 0.7
        edges = start + np.arange(FIRST_DATA + len(sent) + 3) * UI
        for k, edge in enumerate(edges):
            clock_knots += [edge - ramp / 2, edge + ramp / 2]
            clock_levels += [0.0, 0.7] if k % 2 == 0 else [0.7, 0.0]
            index = k - FIRST_DATA
            bit = sent[index] if 0 <= index < len(sent) else 0
            before = sent[index - 1] if 1 <= index <= len(sent) else 0
            knots += [edge - UI / 2 + ramp, edge + UI / 2 - ramp]
            levels += [LEVEL_ONE * bit + LEVEL_ISI * before] * 2
        knots.append(edges[-1] + UI)
        levels.append(0.0)
    columns = [t, np.interp(t, knots, levels), np.interp(t, clock_knots, clock_levels), gate,
               np.full_like(t, REF_LO), np.full_like(t, REF_HI)]
    header = "time v(near_v) v(ck) v(gate) v(ref_lo) v(ref_hi)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


@pytest.fixture(scope="module")
def lane_run(tmp_path_factory):
    run = tmp_path_factory.mktemp("lane") / "tt"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.param vdd=0.7\n.param vddq=0.5\n")
    (run / "command.log").write_text(f"lane = 0\nfirst_data = {FIRST_DATA}\neye_mv = 160\nzq_plus_codes = 32/32\n")
    for deck in range(lane.READ_DECKS):
        write_deck(run / f"read{deck}.dat", deck)
    return run


def test_lane_folder_gives_the_eye_that_was_drawn_into_it(lane_run):
    eye = plot_eye.read_eye(lane_run)
    assert eye["corner"] == "tt" and eye["thresholds"] == pytest.approx((REF_LO, REF_HI))
    assert len(eye["bits"]) == lane.READ_DECKS * lane.BURSTS * (lane.BURST_BITS - 1)
    low, high = plot_eye.conditioned_openings(eye["span"], eye["traces"], eye["bits"], eye["previous"],
                                              eye["thresholds"])
    # after a 0: ones at 200 mV and zeros at 0 against 80 mV; after a 1 both levels are 50 mV higher
    assert low["height"] == pytest.approx(2 * min(LEVEL_ONE - REF_LO, REF_LO), abs=1e-6)
    assert high["height"] == pytest.approx(2 * min(LEVEL_ONE + LEVEL_ISI - REF_HI, REF_HI - LEVEL_ISI), abs=1e-6)


def test_lane_folder_plot_and_its_check_against_the_run(lane_run, tmp_path):
    out = tmp_path / "eye.png"
    assert plot_eye.main([str(lane_run), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    other = tmp_path / "other"
    shutil.copytree(lane_run, other)
    (other / "command.log").write_text(f"lane = 0\nfirst_data = {FIRST_DATA}\neye_mv = 80\n")
    assert plot_eye.main([str(other), "--out", str(tmp_path / "wrong.png")]) == 1


@pytest.mark.parametrize("damage", ["no_folder", "no_log", "unfinished_log", "garbled_log", "no_deck",
                                    "garbled_deck", "garbled_header"])
def test_broken_lane_folder_fails(lane_run, tmp_path, damage):
    run = tmp_path / "tt"
    if damage != "no_folder":
        shutil.copytree(lane_run, run)
    if damage == "no_log":
        (run / "command.log").unlink()
    elif damage == "unfinished_log":
        (run / "command.log").write_text("lane = 0\neye_mv = 160\n")
    elif damage == "garbled_log":
        (run / "command.log").write_text("lane: zq: ngspice failed\nfirst_data = 3\n")
    elif damage == "no_deck":
        (run / "read1.dat").unlink()
    elif damage == "garbled_deck":
        (run / "read0.dat").write_text("time v(near_v) v(ck)\n0 0.1\n")
    elif damage == "garbled_header":
        (run / "header.spice").write_text(".param vddq=0.5\n")
    with pytest.raises(plot_eye.PlotError):
        plot_eye.read_eye(run)


# BATHTUB

@pytest.fixture(scope="module")
def triangle():
    return model_tables.load(CASES / "model_triangle_tables.json")


def triangle_codes():
    return {"dly_code": [0, 0], "vref_hi": [16] * 16, "vref_lo": [16] * 16}


@pytest.mark.parametrize("late_byte", [0, 1])
def test_bathtubs_agree_with_the_model_margin_and_pick_the_skewed_byte(triangle, late_byte):
    skews = np.zeros(16)
    skews[late_byte * 8:(late_byte + 1) * 8] = np.linspace(-8e-12, 8e-12, 8)
    _, curves = plot_margin.bathtubs(triangle, triangle_codes(), skews=skews, phase_step=2e-12)
    figures = margin.margin(triangle, triangle_codes(), skews=skews, phase_step=2e-12)
    assert plot_margin.worst(curves)["margin"] / triangle.ui == pytest.approx(figures["margin_ui"], abs=1e-9)
    assert plot_margin.worst(curves)["byte"] == late_byte
    for curve in curves:
        window = figures["windows_ps"][curve["byte"]][margin.EDGES.index(curve["edge"])]
        assert np.array(curve["window"]) * 1e12 == pytest.approx(window, abs=1e-6)


def test_bathtub_falling_phase_carries_the_duty_cycle_error(triangle):
    late = dataclasses.replace(triangle.delay, falling=triangle.delay.falling + 20e-12)
    _, curves = plot_margin.bathtubs(dataclasses.replace(triangle, delay=late), triangle_codes(),
                                     skews=np.zeros(16), phase_step=2e-12, line=line.nominal(late))
    phases = {(curve["byte"], curve["edge"]): curve["phase"] for curve in curves}
    assert phases[(0, "falling")] - phases[(0, "rising")] == pytest.approx(20e-12, abs=1e-15)


def test_worst_curve_in_either_order():
    wide, narrow = {"margin": 30e-12}, {"margin": 12e-12}
    assert plot_margin.worst([wide, narrow]) is narrow
    assert plot_margin.worst([narrow, wide]) is narrow


@pytest.mark.parametrize("damage", ["no_folder", "no_train", "no_tables", "garbled_train"])
def test_broken_model_folder_fails(tmp_path, damage):
    run = tmp_path / "ss"
    if damage != "no_folder":
        run.mkdir()
        if damage != "no_tables":
            shutil.copy(CASES / "model_triangle_tables.json", run / "tables.json")
        if damage != "no_train":
            codes = triangle_codes()
            if damage == "garbled_train":
                codes["vref_hi"] = [16] * 3
            (run / "train.json").write_text(json.dumps(codes))
    with pytest.raises(plot_margin.PlotError):
        plot_margin.read_run(run)


# DELAY

def write_delay(run, corner, slope, unit="s"):
    run.mkdir(parents=True, exist_ok=True)
    codes = np.arange(256)
    rising = 1e-9 + slope * codes
    (run / "delay.json").write_text(json.dumps({
        "corner": corner, "codes": codes.tolist(), "rising": rising.tolist(),
        "falling": (rising + 3e-12).tolist(), "unit": unit}))


def test_delay_bench_table_is_read_in_seconds(tmp_path):
    write_delay(tmp_path / "tt", "tt", 2e-12)
    curve = plot_delay.read_delay(tmp_path / "tt")
    figures = plot_delay.summary(curve)
    assert curve["source"] == plot_delay.BENCH
    assert figures["least"] == pytest.approx(1e-9)
    assert figures["range"] == pytest.approx(510e-12)
    assert figures["step"] == pytest.approx(2e-12)


def test_delay_falls_back_to_the_model_table(tmp_path):
    run = tmp_path / "ss"
    run.mkdir()
    tables = nominal.build("ss")
    model_tables.save(tables, run / "tables.json")
    curve = plot_delay.read_delay(run)
    assert curve["source"] == plot_delay.TABLE and curve["corner"] == "ss"
    assert np.array_equal(curve["codes"], tables.delay.codes)
    assert np.allclose(curve["falling"], tables.delay.falling)
    assert "ss from the model's 40-code table" in plot_delay.caption([curve])


@pytest.mark.parametrize("swap", [False, True])
def test_largest_step_is_found_on_either_edge(swap):
    codes = np.array([0, 1, 2, 3])
    smooth, jumpy = np.array([0.0, 2.0, 4.0, 6.0]) * 1e-12, np.array([0.0, 2.0, 7.0, 9.0]) * 1e-12
    rising, falling = (jumpy, smooth) if swap else (smooth, jumpy)
    figures = plot_delay.summary({"codes": codes, "rising": rising, "falling": falling})
    assert figures["step"] == pytest.approx(5e-12)
    assert figures["range"] == pytest.approx(6e-12)


def test_steps_are_per_code_against_the_upper_code():
    # a table every 8th code: 16 ps over 8 codes is 2 ps a code
    curve = {"codes": np.array([0, 8, 16]), "rising": np.array([0.0, 16.0, 40.0]) * 1e-12,
             "falling": np.array([1.0, 17.0, 33.0]) * 1e-12}
    upper, (rising, falling) = plot_delay.steps(curve)
    assert upper.tolist() == [8, 16]
    assert np.allclose(rising, [2e-12, 3e-12]) and np.allclose(falling, [2e-12, 2e-12])


@pytest.mark.parametrize("swap", [False, True])
def test_least_step_is_found_on_either_edge(swap):
    codes = np.array([0, 1, 2, 3])
    smooth, dip = np.array([0.0, 2.0, 4.0, 6.0]) * 1e-12, np.array([0.0, 2.0, 1.5, 3.5]) * 1e-12
    rising, falling = (dip, smooth) if swap else (smooth, dip)
    figures = plot_delay.summary({"codes": codes, "rising": rising, "falling": falling})
    assert figures["least_step"] == pytest.approx(-0.5e-12)
    assert figures["step"] == pytest.approx(2e-12)


def test_delay_plot_draws_both_panels(tmp_path):
    write_delay(tmp_path / "tt", "tt", 2e-12)
    out = tmp_path / "delay.png"
    assert plot_delay.main([str(tmp_path / "tt"), "--out", str(out)]) == 0
    from PIL import Image
    assert Image.open(out).size == (700, 660)


@pytest.mark.parametrize("damage", ["no_folder", "empty_folder", "garbled_json", "wrong_unit", "short_falling",
                                    "codes_backwards"])
def test_broken_delay_folder_fails(tmp_path, damage):
    run = tmp_path / "ff"
    if damage != "no_folder":
        run.mkdir()
    if damage in ("garbled_json", "wrong_unit", "short_falling", "codes_backwards"):
        write_delay(run, "ff", 1.5e-12, unit="ps" if damage == "wrong_unit" else "s")
        data = json.loads((run / "delay.json").read_text())
        if damage == "garbled_json":
            (run / "delay.json").write_text(json.dumps(data)[:-20])
        elif damage == "short_falling":
            data["falling"] = data["falling"][:-1]
            (run / "delay.json").write_text(json.dumps(data))
        elif damage == "codes_backwards":
            data["codes"] = data["codes"][::-1]
            (run / "delay.json").write_text(json.dumps(data))
    with pytest.raises(plot_delay.PlotError):
        plot_delay.read_delay(run)


def test_delay_plot_needs_one_folder_a_corner(tmp_path):
    write_delay(tmp_path / "a", "tt", 2e-12)
    write_delay(tmp_path / "b", "tt", 2.5e-12)
    assert plot_delay.main([str(tmp_path / "a"), str(tmp_path / "b"), "--out", str(tmp_path / "d.png")]) == 1
    write_delay(tmp_path / "c", "ss", 3e-12)
    assert plot_delay.main([str(tmp_path / "a"), str(tmp_path / "c"), "--out", str(tmp_path / "d.png")]) == 0


# TRAINING

def read(step, dly, vref, passed, taps=2, errors=0, nibbles=18, checked=41):
    return {"step": step, "dly_code": list(dly), "vref_base": list(vref), "scan_pass": list(passed),
            "nibbles": [nibbles] * 2, "checked": [checked] * 2, "taps": [taps] * 16,
            "errors": errors if isinstance(errors, list) else [errors] * 16}


def training(trace, errors_per_tap=None, taps=None):
    return {
        "corner": "ss", "trace": trace, "taps": taps or [3] * 16,
        "lanes": [{"lane": lane, "errors_per_tap": (errors_per_tap or [[0] * 8] * 16)[lane]} for lane in range(16)],
        "bytes": [{"byte": byte, "dly_code": 40 + byte, "vref_base": 20 + byte} for byte in range(2)],
    }


def test_scan_points_keep_each_byte_to_its_own_codes():
    trace = [read("coarse", (0, 8), (4, 12), (0, 1)), read("coarse", (8, 16), (4, 12), (1, 0)),
             read("fine_delay", (9, 10), (20, 21), (1, 1))]
    delay, vref, passed = plot_training.points(trace, "coarse", 1)
    assert delay.tolist() == [8, 16] and vref.tolist() == [12, 12] and passed.tolist() == [True, False]
    delay, vref, passed = plot_training.points(trace, "coarse", 0)
    assert delay.tolist() == [0, 8] and passed.tolist() == [False, True]


def test_dfe_sums_follow_the_sequencer():
    lane_errors = list(range(16))
    trace = [read("dfe", (9, 9), (20, 20), (0, 0), taps=1, errors=lane_errors, checked=49),
             read("dfe", (9, 9), (20, 20), (0, 0), taps=1, errors=lane_errors, checked=49),
             read("dfe", (9, 9), (20, 20), (0, 0), taps=6, errors=0, checked=48),
             read("coarse", (9, 9), (20, 20), (0, 0), taps=1, errors=100)]
    sums = plot_training.dfe_sums(trace)
    assert sums[:, 1].tolist() == [min(2 * lane, 15) for lane in range(16)]
    assert sums[:, 6].tolist() == [15] * 16
    assert sums[:, [0, 2, 3, 4, 5, 7]].sum() == 0
    many = [read("dfe", (9, 9), (20, 20), (0, 0), taps=0, errors=100, checked=49)] * 3
    assert plot_training.dfe_sums(many)[:, 0].tolist() == [15] * 16


def test_training_plot_checks_the_trace_against_the_records(tmp_path):
    trace = [read("coarse", (8, 8), (20, 20), (1, 1)), read("recentre", (40, 41), (17, 18), (1, 0)),
             read("dfe", (9, 9), (20, 20), (0, 0), taps=5, errors=2, checked=49)]
    counts = [[0, 0, 0, 0, 0, 2, 0, 0] for _ in range(16)]
    run = tmp_path / "ss"
    run.mkdir()
    (run / "train.json").write_text(json.dumps(training(trace, counts)))
    assert plot_training.main([str(run), "--out", str(tmp_path / "t.png")]) == 0
    counts[3][5] = 4
    (run / "train.json").write_text(json.dumps(training(trace, counts)))
    assert plot_training.main([str(run), "--out", str(tmp_path / "t.png")]) == 1


@pytest.mark.parametrize("damage", ["no_folder", "no_file", "no_trace", "garbled_read", "short_lanes"])
def test_broken_training_folder_fails(tmp_path, damage):
    run = tmp_path / "ss"
    data = training([read("coarse", (8, 8), (20, 20), (1, 1))])
    if damage == "no_trace":
        del data["trace"]
    elif damage == "garbled_read":
        data["trace"][0]["vref_base"] = [20]
    elif damage == "short_lanes":
        data["lanes"] = data["lanes"][:8]
    if damage != "no_folder":
        run.mkdir()
        if damage != "no_file":
            (run / "train.json").write_text(json.dumps(data))
    with pytest.raises(plot_training.PlotError):
        plot_training.read_training(run)


def test_trace_step_names_come_from_the_sequencer(tmp_path):
    names = train_case.step_names()
    assert {"coarse", "fine_delay", "fine_vref", "slip", "dfe", "recentre"} <= set(names)
    assert set(plot_training.PHASES) <= set(names)
    source = tmp_path / "seq.sv"
    source.write_text("typedef enum logic [1:0] {S_IDLE, S_RUN = 2'd3} step_t;\n")
    with pytest.raises(AdapterError, match="explicit value"):
        train_case.step_names(source)
    source.write_text("module m; endmodule\n")
    with pytest.raises(AdapterError, match="no step_t"):
        train_case.step_names(source)
