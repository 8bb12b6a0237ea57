import types
from pathlib import Path

import numpy as np
import pytest

from tb import mismatch, spice
from tb.spice import DeckError

CELLS = (Path(__file__).parent / "cases" / "mismatch_cells.spice").read_text()


# OFFSET DRAW

def test_offsets_have_the_stated_sigma_and_repeat_for_a_seed():
    drawn = mismatch.device_offsets(7, 40000)
    assert abs(np.std(drawn) - 10e-3) < 0.2e-3
    assert abs(np.mean(drawn)) < 0.2e-3
    assert np.array_equal(drawn, mismatch.device_offsets(7, 40000))
    assert not np.array_equal(drawn[:10], mismatch.device_offsets(8, 10))


def test_offsets_need_a_device():
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_offsets(1, 0)


# SAMPLED CELLS

FLAT = (Path(__file__).parent / "cases" / "flatten_cells.spice").read_text()


def test_every_device_gets_its_own_draw_own_devices_first():
    text, offsets, instances = mismatch.sampled_cell(CELLS, "buffer", "buffer_s3", 1003)
    lines = text.splitlines()
    assert instances == 1
    assert lines[0] == ".subckt buffer_s3 in out vdd vss"
    assert lines[-1] == ".ends buffer_s3"
    assert np.array_equal(offsets, mismatch.device_offsets(1003, 4))
    devices = [line for line in lines if line.startswith("N")]
    assert devices[0] == f"Nsecond_n out mid vss vss nmos_rvt nfin=4 l=20n delvtrand={offsets[0]:.6g}"
    assert devices[2] == f"Nxfirst.Npull_down mid in vss vss nmos_rvt nfin=2 l=20n delvtrand={offsets[2]:.6g}"
    assert devices[3].endswith(f"delvtrand={offsets[3]:.6g}")
    assert not any(line.startswith("X") for line in lines)
    assert "Rseries mid vss {10k*rspread}" in lines


def test_flattening_two_levels_names_nets_and_parameters():
    lines, instances = mismatch.flattened_cell(FLAT, "chain")
    assert instances == 6  # two buffers, four inverters
    assert lines[0] == ".subckt chain in out vdd vss"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 9
    assert devices[0] == "Nkeep in out vss vss nmos_rvt nfin=1 l=20n"
    assert "Nxone.xfirst.Npull_down xone.mid in vss vss nmos_rvt nfin={(1)} l=20n" in lines
    assert "Cxone.xfirst.Cw_out xone.mid vss {0.15f*wire*cspread}" in lines
    assert "Rxone.Rseries xone.mid 0 {10k*rspread}" in lines
    assert "Nxtwo.xsecond.Npull_down out xtwo.mid vss vss nmos_rvt nfin={(2*(3))} l=20n" in lines
    # the parameters reach the inner devices: default drive 2 in Xone, drive 3 in Xtwo
    sizes = {line.split()[0]: eval(line.split("nfin=")[1].split()[0].strip("{}")) for line in devices}
    assert sizes["Nxone.xsecond.Npull_down"] == 4
    assert sizes["Nxone.xsecond.Npull_up"] == 5
    assert sizes["Nxtwo.xsecond.Npull_up"] == 7
    assert sizes["Nxtwo.xfirst.Npull_up"] == 2
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert len(names) == len(set(names))


def test_a_cell_without_instances_keeps_its_lines_and_parameters():
    lines, instances = mismatch.flattened_cell(FLAT, "inverter")
    assert instances == 0
    assert lines == [".subckt inverter in out vdd vss size=1", "Npull_down out in vss vss nmos_rvt nfin={size} l=20n",
                     "Npull_up out in vdd vdd pmos_rvt nfin={size+1} l=20n", "Cw_out out vss {0.15f*wire*cspread}",
                     ".ends inverter"]


def test_a_repeated_identical_child_is_read_once():
    lines, _ = mismatch.flattened_cell(FLAT + FLAT.split(".ends inverter")[0] + ".ends inverter\n", "chain")
    assert len([line for line in lines if line.startswith("N")]) == 9


@pytest.mark.parametrize("netlist, cell", [
    (CELLS, "slicer"),
    (FLAT.replace("Xtwo link out vdd vss buffer", "Xtwo link out vdd vss bufer"), "chain"),
    (FLAT.replace("Xtwo link out vdd vss buffer", "Xtwo link vdd vss buffer"), "chain"),
    (FLAT.replace("drive=3", "strength=3"), "chain"),
    (FLAT.replace("drive=3", "drive=3 m=2"), "chain"),
    (FLAT.replace("Xsecond mid out vdd vss inverter", "Xsecond mid out vdd vss buffer"), "chain"),
    (FLAT.replace("nfin={size} l=20n", "nfin={size}\n+ l=20n"), "chain"),
    (FLAT.replace("nfin=1 l=20n", "nfin=1 l=20n $ keeper"), "chain"),
    (FLAT.replace("Cw_out out", "Eout out"), "chain"),
    (FLAT + FLAT.replace("nfin={size} l=20n", "nfin=2 l=20n"), "chain"),
    (CELLS.replace(".ends buffer", ""), "buffer"),
    (CELLS.replace("nfin=2 l=20n", "nfin=2 l=20n delvtrand=0.01"), "buffer"),
])
def test_unreadable_cells_fail(netlist, cell):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sampled_cell(netlist, cell, "copy", 1)


def test_sample_file_holds_each_copy(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    monkeypatch.setitem(mismatch.SEEDS, "inverter", 500)
    corner = types.SimpleNamespace(netlist=netlist, folder=tmp_path)
    sampled, offsets = mismatch.write_samples(corner, {"inverter": 3})
    text = sampled.netlist.read_text()
    assert corner.netlist == netlist
    assert text.startswith(f".include {netlist}")
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == [
        "inverter_s0", "inverter_s1", "inverter_s2"]
    assert np.array_equal(offsets["inverter_s2"], mismatch.device_offsets(502, 2))


def test_samples_beside_another_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    beside = tmp_path / "merged.spice"
    monkeypatch.setitem(mismatch.SEEDS, "inverter", 500)
    corner = types.SimpleNamespace(netlist=netlist, folder=tmp_path)
    sampled, offsets = mismatch.write_samples(corner, {"inverter": 2}, beside, "other.spice")
    assert sampled.netlist == tmp_path / "other.spice"
    assert sampled.netlist.read_text().startswith(f".include {beside}\n.subckt inverter_s0 ")
    assert np.array_equal(offsets["inverter_s1"], mismatch.device_offsets(501, 2))


ODT_CELLS = """\
.subckt leg pad gate vss
Nswitch pad gate vss vss nmos_lvt nfin=36 l=20n
Rbase pad vss {270*rspread}
.ends leg
.subckt odt pad gate vss
Xleg1 pad gate vss leg
Xleg2 pad gate vss leg
Xleg3 pad gate vss leg
.ends odt
.subckt pair a b vss
Nfirst1 a b vss vss nmos_rvt nfin=2 l=20n
Nfirst2 a b vss vss nmos_rvt nfin=2 l=20n
.ends pair
"""


def test_merged_odt_solves_the_legs_as_one_and_nothing_else(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ODT_CELLS)
    corner = types.SimpleNamespace(netlist=netlist, folder=tmp_path)
    merged = mismatch.merged_odt(corner)
    lines = merged.netlist.read_text().splitlines()
    assert corner.netlist == netlist
    assert "Xleg1 pad gate vss leg__x3" in lines
    assert not any(line.startswith(("Xleg2", "Xleg3")) for line in lines)
    assert "Nswitch pad gate vss vss nmos_lvt nfin=36 l=20n m=3" in lines
    assert "Rbase pad vss {270*rspread} m=3" in lines
    assert "Nfirst2 a b vss vss nmos_rvt nfin=2 l=20n" in lines


def test_merged_odt_needs_an_odt(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    with pytest.raises(DeckError):
        mismatch.merged_odt(types.SimpleNamespace(netlist=netlist, folder=tmp_path))


# BISECTION RESULTS

@pytest.mark.parametrize("bounds, centre, window", [((0.0123, 0.0125), 0.01, 0.02), ((-0.0301, -0.0299), 0.0, 0.2)])
def test_bisection_inside_its_window(bounds, centre, window):
    assert mismatch.inside(bounds, centre, window)


@pytest.mark.parametrize("bounds", [(0.0298, 0.03), (-0.01, -0.0098), (0.02, 0.01)])
def test_bisection_at_its_window_end_has_no_answer(bounds):
    assert not mismatch.inside(bounds, 0.01, 0.02)


OPERATING_POINT = ["inp0 = 1.350000000e-01", "q0 = 3.474917260e-01", "qb0 = 3.474917286e-01",
                   "x0.tail = 2.321861729e-02", "n.x0.nck_n#di = 2.052350414e-10", "vlane#branch = -1.433e-05",
                   "q1 = 3.48e-01", "x1.tail = 3.7e-02"]


def echoed(tmp_path, name, lines):
    if name.endswith("_op"):
        lines = OPERATING_POINT
    (tmp_path / f"{name}.log").write_text("\n".join(["Note: Simulation executed", *lines, ""]))


def fake_run(tmp_path, lines):
    def run(corner, name, text):
        echoed(tmp_path, name, lines)
    return run


def test_slicer_trips_read_each_instance(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(name="ss", folder=tmp_path, vdd=0.7, vddq=0.5, header=Path("h"), netlist=Path("n"))
    monkeypatch.setattr(mismatch, "run", fake_run(tmp_path, ["TRIP 0 0.011 0.0112", "TRIP 1 -0.0402 -0.04"]))
    trips = mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8)
    assert trips == pytest.approx([0.0111, -0.0401])


def test_slicer_outside_its_window_is_measured_again_wider(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(name="ss", folder=tmp_path, vdd=0.7, vddq=0.5, header=Path("h"), netlist=Path("n"))
    answers = {"deck": ["TRIP 0 0.011 0.0112", "TRIP 1 -0.0102 -0.01"], "deckw": ["TRIP 0 -0.0702 -0.07"]}
    windows = {}

    def run(corner, name, text):
        windows[name] = [line for line in text.splitlines() if line.startswith("set high0")]
        echoed(tmp_path, name, answers.get(name, []))
    monkeypatch.setattr(mismatch, "run", run)
    trips = mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8)
    assert trips == pytest.approx([0.0111, -0.0701])
    assert windows["deckw"][0] == "set high0 = 0.03"
    answers["deckw"] = ["TRIP 0 -0.09 -0.0898"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8)
    trips = mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8,
                                  clamp=True)
    assert trips == pytest.approx([0.0111, -0.09])
    answers["deck"][1] = "TRIP 1 -0.05 -0.0498"
    answers["deckw"] = ["TRIP 0 0.0298 0.03"]
    trips = mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8,
                                  clamp=True)
    assert trips == pytest.approx([0.0111, 0.03])


@pytest.mark.parametrize("lines", [["TRIP 0 0.011 0.0112"], ["TRIP 0 0.011 0.0112", "TRIP 1 -0.04 garbled"],
                                   ["TRIP 0 0.011 0.0112", "TRIP 0 0.011 0.0112", "TRIP 1 -0.0402 -0.04"]])
def test_slicer_trips_refuse_missing_or_garbled_lines(tmp_path, monkeypatch, lines):
    corner = types.SimpleNamespace(name="ss", folder=tmp_path, vdd=0.7, vddq=0.5, header=Path("h"), netlist=Path("n"))
    monkeypatch.setattr(mismatch, "run", fake_run(tmp_path, lines))
    with pytest.raises(DeckError):
        mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8)


def test_operating_point_keeps_node_voltages_only():
    values = mismatch.operating_point("\n".join(["Circuit: sampled slicer thresholds", *OPERATING_POINT,
                                                 "Total analysis time (seconds) = 0.93"]))
    assert values == {"inp0": 0.135, "q0": 0.347491726, "qb0": 0.3474917286, "x0.tail": 0.02321861729,
                      "q1": 0.348, "x1.tail": 0.037}


def test_each_search_starts_from_its_own_operating_point(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(name="ss", folder=tmp_path, vdd=0.7, vddq=0.5, header=Path("h"), netlist=Path("n"))
    texts = {}

    def run(corner, name, text):
        texts[name] = text
        echoed(tmp_path, name, ["TRIP 0 0.011 0.0112", "TRIP 1 -0.0402 -0.04"])
    monkeypatch.setattr(mismatch, "run", run)
    mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8)
    assert "alterparam dv0 = 0.01" in texts["deck_op"] and "alterparam dv1 = -0.03" in texts["deck_op"]
    assert "\nop\n" in texts["deck_op"] and ".nodeset" not in texts["deck_op"]
    nodeset = [line for line in texts["deck"].splitlines() if line.startswith(".nodeset")]
    assert len(nodeset) == 1
    assert "v(q0)=0.347491726" in nodeset[0] and "v(x1.tail)=0.037" in nodeset[0]
    assert "#" not in nodeset[0]
    assert "tran 1p 160p" in texts["deck"]


@pytest.mark.parametrize("name, stop", [("ss", "160p"), ("tt", "150p"), ("ff", "130p"), ("ss_cold", "160p")])
def test_each_corner_reads_the_decision_at_its_own_time(tmp_path, monkeypatch, name, stop):
    corner = types.SimpleNamespace(name=name, folder=tmp_path, vdd=0.7, vddq=0.5, header=Path("h"), netlist=Path("n"))
    texts = {}

    def run(corner, deck, text):
        texts[deck] = text
        echoed(tmp_path, deck, ["TRIP 0 0.011 0.0112"])
    monkeypatch.setattr(mismatch, "run", run)
    mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01)], 0.02, 3)
    assert [line for line in texts["deck"].splitlines() if line.startswith("tran")] == [f"tran 1p {stop}"] * 3


@pytest.mark.parametrize("log", [[], ["q0 = 0.35", "x0.tail = 0.02"], ["q0 = 0.35", "q1 = garbled"]])
def test_a_missing_operating_point_fails(tmp_path, monkeypatch, log):
    corner = types.SimpleNamespace(name="ss", folder=tmp_path, vdd=0.7, vddq=0.5, header=Path("h"), netlist=Path("n"))

    def run(corner, name, text):
        (tmp_path / f"{name}.log").write_text("\n".join(log if name.endswith("_op") else
                                                        ["TRIP 0 0.011 0.0112", "TRIP 1 -0.0402 -0.04"]))
    monkeypatch.setattr(mismatch, "run", run)
    with pytest.raises(DeckError):
        mismatch.slicer_trips(corner, "deck", [("slicer_s0", 40, 0.01), ("slicer_s1", 12, -0.03)], 0.02, 8)


def test_zq_trip_inside_and_at_the_window_end():
    assert mismatch.zq_trip((0.0012, -0.003, -0.0028, -0.0169, 0.0151), "x") == 0.0012
    with pytest.raises(mismatch.MismatchError):
        mismatch.zq_trip((0.0082, 0.0149, 0.0151, -0.0169, 0.0151), "x")


# ZQ DECK

BENCH = """title
Vpd_code pd_level 0 {pd_trial}
Vzq_top zq_top 0 pwl(0 {vddq+shift})
Xzq zq pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 phase swap ck cmp vdd vddq 0 zq_cal
Vck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 25n)
.control
.endc
"""


def test_zq_deck_takes_the_sample_and_the_corner_supply():
    corner = types.SimpleNamespace(header="h.spice", netlist="n.spice", vddq=0.475)
    text = mismatch.zq_deck(corner, BENCH, "zq_cal_s4", (25, 0.000142069), {"zq": 0.2375, "xzq.ref": 0.2374})
    assert "vddq 0 zq_cal_s4\n" in text
    assert "let top = 0.475 + $middle" in text
    assert f"foreach step {' '.join(str(n + 1) for n in range(mismatch.ZQ_STEPS))}" in text
    assert "alter vpd_code dc = 25\n" in text and "set start_level = 0.000142069\n" in text
    assert ".nodeset v(zq)=0.2375 v(xzq.ref)=0.2374\n" in text
    assert not any(key in text for key in ("WINDOW", "VDDQ", "PD_CODE", "START_LEVEL"))
    assert "Vck ck_source 0 pulse(0 {vdd} 100p 20p 20p 2480p 25n)\n" in text and "tran 4p 360p\n" in text
    start = mismatch.zq_start_deck(corner, BENCH, "zq_cal_s4")
    assert "vddq 0 zq_cal_s4\n" in start
    assert "let top = 0.475 - 2*$start_level" in start and "print all" in start and ".nodeset" not in start


def zq_logs(tmp_path, start, search):
    def run(corner, name, text):
        (tmp_path / f"{name}.log").write_text("\n".join(start if name.endswith("_op") else search) + "\n")
    return run


def test_zq_offset_searches_from_the_start_deck(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(folder=tmp_path, header="h.spice", netlist="n.spice", vddq=0.5)
    monkeypatch.setattr(mismatch.zq, "BENCH", types.SimpleNamespace(read_text=lambda: BENCH))
    texts = {}
    run = zq_logs(tmp_path, ["ZQSTART 0 31 -0.0004", "zq = 0.25", "cmp = 0", "xzq.ref = 0.2504"],
                  ["ZQ 0 0.0012 0.0005 0.001 -0.0152 0.0168"])

    def kept(corner, name, text):
        texts[name] = text
        run(corner, name, text)
    monkeypatch.setattr(mismatch, "run", kept)
    assert mismatch.zq_offset(corner, "zq_cal_s1", "zq_offset1") == pytest.approx(0.0012)
    assert "alter vpd_code dc = 31\n" in texts["zq_offset1"]
    assert "v(xzq.ref)=0.2504" in texts["zq_offset1"]


@pytest.mark.parametrize("start, error", [
    (["zq = 0.25", "cmp = 0", "xzq.ref = 0.2504"], DeckError),
    (["ZQSTART 0 64 -0.0004", "zq = 0.25", "cmp = 0", "xzq.ref = 0.2504"], mismatch.MismatchError),
    (["ZQSTART 0 31 -0.0004", "zq = 0.25", "xzq.ref = 0.2504"], DeckError),
])
def test_zq_offset_refuses_a_bad_start(tmp_path, monkeypatch, start, error):
    corner = types.SimpleNamespace(folder=tmp_path, header="h.spice", netlist="n.spice", vddq=0.5)
    monkeypatch.setattr(mismatch.zq, "BENCH", types.SimpleNamespace(read_text=lambda: BENCH))
    monkeypatch.setattr(mismatch, "run", zq_logs(tmp_path, start, ["ZQ 0 0.0012 0.0005 0.001 -0.0152 0.0168"]))
    with pytest.raises(error):
        mismatch.zq_offset(corner, "zq_cal_s1", "zq_offset1")


@pytest.mark.parametrize("bench", [BENCH.replace(".control\n", ""), BENCH.replace("zq_cal\n", "zq_cal_x\n"),
                                   BENCH.replace(".control", BENCH.splitlines()[3] + "\n.control"),
                                   BENCH.replace("Vzq_top", "Vtop")])
def test_zq_deck_refuses_an_odd_bench(bench):
    corner = types.SimpleNamespace(header="h.spice", netlist="n.spice", vddq=0.475)
    with pytest.raises(mismatch.MismatchError):
        mismatch.zq_deck(corner, bench, "zq_cal_s0", (25, 0.0), {"zq": 0.25})
    with pytest.raises(mismatch.MismatchError):
        mismatch.zq_start_deck(corner, bench, "zq_cal_s0")


# RECEIVER THRESHOLD

def ramp_response(threshold, delay, inverted=False, vdd=0.7):
    """A receiver whose output follows the sign of its input less threshold, delay later, with 20 ps edges."""
    t = np.arange(0, mismatch.RX_RAMP_START + 2 * mismatch.RX_RAMP_TIME, 1e-12)
    start, span, volts = mismatch.RX_RAMP_START, mismatch.RX_RAMP_TIME, mismatch.RX_RAMP_VOLTS
    x = np.interp(t - delay, [0, start, start + span, start + 2 * span], [-volts, -volts, volts, -volts])
    high = (x > threshold) != inverted
    smooth = np.convolve(high.astype(float), np.ones(20) / 20, mode="same")
    return t, vdd * smooth


@pytest.mark.parametrize("threshold, delay, inverted", [(0.02, 100e-12, False), (-0.035, 60e-12, True),
                                                        (0.0, 150e-12, False)])
def test_ramp_threshold_known_answer(threshold, delay, inverted):
    t, v = ramp_response(threshold, delay, inverted)
    assert mismatch.ramp_threshold(t, v, 0.35) == pytest.approx(threshold, abs=0.1e-3)


def test_ramp_threshold_needs_both_crossings():
    t, v = ramp_response(0.2, 100e-12)
    with pytest.raises(mismatch.MismatchError):
        mismatch.ramp_threshold(t, v, 0.35)


@pytest.mark.parametrize("name, first", [("tt", "slow"), ("ss", "slow"), ("ff", "ramp")])
def test_receiver_decks_take_the_corner_step_then_3_ps(monkeypatch, name, first):
    tried = []

    def thresholds(corner, deck, instances, kind):
        tried.append((deck, kind))
        if len(tried) == 1:
            raise DeckError("time step too small")
        return [0.01]
    monkeypatch.setattr(mismatch, "rx_thresholds", thresholds)
    assert mismatch.rx_table_deck(types.SimpleNamespace(name=name), "rx", [("rdqs_rx", 0)]) == [0.01]
    assert tried == [("rx", first), ("rxf", "delay")]
    assert spice.MAX_STEP[first] > spice.MAX_STEP["delay"]


# DUTY CYCLE

def clock(high, low, cycles=12, start=0.2e-9, edge=10e-12, vdd=0.7):
    points = [(0.0, 0.0)]
    t = start
    for _ in range(cycles):
        points += [(t, 0.0), (t + edge, vdd), (t + high, vdd), (t + high + edge, 0.0)]
        t += high + low
    times, levels = zip(*points)
    grid = np.arange(0, t + 0.1e-9, 0.5e-12)
    return grid, np.interp(grid, times, levels)


def test_duty_error_known_answer_and_sign():
    t, v = clock(171.875e-12, 140.625e-12)
    assert mismatch.duty_error(t, v, 0.35, 0.5e-9, t[-1]) == pytest.approx(15.625e-12, abs=0.05e-12)
    assert mismatch.duty_error(t, 0.7 - v, 0.35, 0.5e-9, t[-1]) == pytest.approx(-15.625e-12, abs=0.05e-12)


def test_duty_error_needs_whole_cycles():
    t, v = clock(160e-12, 152.5e-12, cycles=3)
    with pytest.raises(mismatch.MismatchError):
        mismatch.duty_error(t, v, 0.35, 0.0, t[-1])


# MODELS AND WORST CASES

@pytest.mark.parametrize("gain, shift", [(1.1, 0.015), (0.9, -0.02)])
def test_own_curve_keeps_the_nominal_shape_through_the_sample(gain, shift):
    codes = np.arange(64)
    nominal = -0.064 + 0.002 * codes + 1e-5 * codes ** 2
    table = (0, 8, 16, 24, 32, 40, 48, 56, 63)
    sample = nominal * gain + shift
    curve = mismatch.own_curve(64, table, nominal[list(table)], (0, 32, 63), sample[[0, 32, 63]])
    assert curve[[0, 32, 63]] == pytest.approx(sample[[0, 32, 63]])
    assert np.max(np.abs(curve - sample)) < 0.5e-3
    # the nominal curve moved by the sample's middle point alone misses the gain by several mV at the ends
    assert np.max(np.abs(nominal + sample[32] - nominal[32] - sample)) > 5e-3


@pytest.mark.parametrize("codes", [(0, 32), (5, 32, 63), (0, 40, 32, 63), (0,)])
def test_own_curve_needs_codes_across_the_range(codes):
    table = (0, 32, 63)
    with pytest.raises(mismatch.MismatchError):
        mismatch.own_curve(64, table, [0.0, 0.0, 0.0], codes, [0.0] * len(codes))


@pytest.mark.parametrize("values, index, value", [([1.0, -3.0, 2.0], 1, -3.0), ([2.0, -3.0, 1.0], 1, -3.0),
                                                  ([-1.0, 4.0, -3.9], 1, 4.0), ([-3.9, 4.0, -1.0], 1, 4.0)])
def test_worst_takes_the_largest_magnitude(values, index, value):
    assert mismatch.worst(values) == (index, value)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_needs_finite_values(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst(values)


def test_path_errors_add_each_line_error_to_each_receiver():
    totals = mismatch.path_errors([1e-12, -2e-12], [0.5e-12, -1.5e-12])
    assert totals == pytest.approx(np.array([[1.5e-12, -0.5e-12], [-1.5e-12, -3.5e-12]]))
    assert mismatch.worst(totals.ravel()) == (3, pytest.approx(-3.5e-12))


@pytest.mark.parametrize("ends, beyond", [((-0.04, 0.03), False), ((0.003, 0.07), True), ((-0.086, -0.009), True),
                                         ((0.0, 0.05), False)])
def test_beyond_trim_needs_zero_inside_the_codes_the_logic_keeps(ends, beyond):
    curve = np.linspace(ends[0] - 0.002, ends[1] + 0.002, 32)
    curve[1], curve[-2] = ends
    assert mismatch.beyond_trim(curve) == beyond
    # a crossing between the end code and its neighbour is beyond the trim as well
    assert mismatch.beyond_trim(np.linspace(-0.001, 0.06, 32))


def test_leg_window_takes_six_legs():
    ohms = np.full(64, 300.0)
    ohms[40], ohms[41] = 240.0, 270.0
    assert mismatch.leg_window(ohms, 40) == (40.0, True)
    assert mismatch.leg_window(ohms, 41) == (45.0, False)
    assert mismatch.leg_window(ohms, 0) == (50.0, False)
    with pytest.raises(mismatch.MismatchError):
        mismatch.leg_window(ohms, 64)


# DECK SPLIT

def test_decks_return_each_key_its_value():
    from concurrent.futures import ThreadPoolExecutor
    keyed = [(f"k{index}", index) for index in range(7)]

    def measure(corner, name, instances):
        return [10 * value for value in instances]
    with ThreadPoolExecutor(2) as pool:
        values = mismatch.in_decks(pool, measure, None, "deck", keyed, 3)()
    assert values == {f"k{index}": 10 * index for index in range(7)}


def test_a_failed_deck_runs_again_in_halves():
    calls = []

    def measure(corner, name, instances):
        calls.append((name, len(instances)))
        if len(instances) > 2:
            raise DeckError(f"{name}: ngspice failed")
        return [value + 1 for value in instances]
    assert mismatch.in_halves(measure, None, "deck", [1, 2, 3, 4, 5]) == [2, 3, 4, 5, 6]
    assert calls == [("deck", 5), ("decka", 2), ("deckb", 3), ("deckba", 1), ("deckbb", 2)]


def test_a_failed_single_instance_fails():
    def measure(corner, name, instances):
        if 7 in instances:
            raise DeckError(f"{name}: ngspice failed")
        return instances
    with pytest.raises(DeckError):
        mismatch.in_halves(measure, None, "deck", [1, 7, 3])


def test_decks_refuse_a_short_answer():
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(1) as pool:
        collect = mismatch.in_decks(pool, lambda corner, name, instances: instances[1:], None, "deck",
                                    [("a", 1), ("b", 2)], 1)
        with pytest.raises(mismatch.MismatchError):
            collect()


# SAMPLED LINE

def line_wave(plan, delays, vdd=0.7, following=True, ramp=10e-12):
    """ck of an ideal line: each clock edge comes out after the delay of the code in force when it passed the mux,
    100 ps before it reaches ck."""
    period = mismatch.LINE_PERIOD
    passing = delays[plan.codes[0]][0] - 100e-12
    edges = []
    for index in range(int(plan.stop / (period / 2)) + 1):
        launch = mismatch.LINE_START + index * period / 2
        rising_clock = index % 2 == 0
        active = plan.codes[sum(1 for change in plan.changes if change <= launch + passing)]
        rising = rising_clock == following
        edges.append((launch + delays[active][0 if rising else 1], rising))
    t = np.arange(0.0, plan.stop, 1e-12)
    v = np.full(t.size, 0.0 if following else vdd)
    for at, rising in sorted(edges):
        share = np.clip((t - at) / ramp + 0.5, 0.0, 1.0)
        after = t >= at - ramp / 2
        v[after] = (share * vdd if rising else (1 - share) * vdd)[after]
    return t, v


DELAYS = {3: (250e-12, 256e-12), 4: (254e-12, 261e-12), 7: (265e-12, 277e-12), 8: (264e-12, 276e-12)}


@pytest.mark.parametrize("following", [True, False])
def test_line_delays_known_answer(following):
    plan = mismatch.LinePlan(list(DELAYS))
    t, v = line_wave(plan, DELAYS, following=following)
    found = mismatch.line_delays(t, v, 0.35, plan)
    assert list(found) == list(DELAYS)
    for code, (rise, fall) in DELAYS.items():
        assert found[code][0] == pytest.approx(rise, abs=0.01e-12)
        assert found[code][1] == pytest.approx(fall, abs=0.01e-12)


def test_line_delays_longer_than_a_period():
    delays = {200: (940e-12, 951e-12), 201: (944e-12, 954e-12), 203: (951e-12, 962e-12)}
    plan = mismatch.LinePlan(list(delays))
    t, v = line_wave(plan, delays)
    found = mismatch.line_delays(t, v, 0.35, plan)
    assert found[201][0] == pytest.approx(944e-12, abs=0.01e-12)
    assert found[203][1] == pytest.approx(962e-12, abs=0.01e-12)


def test_a_tap_code_is_held_longer():
    plan = mismatch.LinePlan([7, 8, 11, 64])
    holds = np.diff(plan.changes + [plan.stop]) / mismatch.LINE_PERIOD
    assert holds == pytest.approx([3, 2, 4])
    assert all(end - start == pytest.approx(mismatch.LINE_PERIOD) for start, end in plan.windows)


def test_line_steps_across_adjacent_codes_only():
    steps, skew = mismatch.line_steps(DELAYS)
    assert sorted(steps) == [3, 7]
    assert steps[3] == pytest.approx((4e-12, 5e-12))
    assert steps[7] == pytest.approx((-1e-12, -1e-12))
    assert skew == pytest.approx(12e-12)


def test_line_figures_pick_the_worst_in_either_order():
    other = {3: (250e-12, 256e-12), 4: (257e-12, 262e-12), 7: (265e-12, 270e-12), 8: (266e-12, 272e-12)}
    for samples, worst in (([DELAYS, other], 1), ([other, DELAYS], 0)):
        figures, where = mismatch.line_figures(samples)
        assert figures["line_step_max_ps"] == pytest.approx(7.0)
        assert where["largest"] == (worst, 3)
        assert figures["line_step_min_ps"] == pytest.approx(-1.0)
        assert where["smallest"] == (1 - worst, 7)
        assert figures["line_rise_fall_ps"] == pytest.approx(12.0)
        assert figures["line_samples"] == 2


@pytest.mark.parametrize("delays", [
    {},
    {3: (250e-12, 256e-12), 5: (256e-12, 262e-12)},
    {3: (250e-12, float("nan")), 4: (254e-12, 261e-12)},
])
def test_line_figures_refuse_garbled_delays(delays):
    with pytest.raises(mismatch.MismatchError):
        mismatch.line_figures([delays])


def test_line_delays_refuse_a_missing_or_early_edge():
    plan = mismatch.LinePlan(list(DELAYS))
    t, v = line_wave(plan, DELAYS)
    with pytest.raises(mismatch.MismatchError):
        mismatch.line_delays(t, np.zeros_like(v), 0.35, plan)
    cut = t < plan.windows[2][0]
    with pytest.raises(mismatch.MismatchError):
        mismatch.line_delays(t, np.where(cut, v, v[cut][-1]), 0.35, plan)
    early = v.copy()
    early[(t > 20e-12) & (t < 40e-12)] = 0.7
    with pytest.raises(mismatch.MismatchError):
        mismatch.line_delays(t, early, 0.35, plan)


def test_line_delays_refuse_an_edge_far_from_its_code():
    jumped = dict(DELAYS)
    jumped[8] = (264e-12 + 120e-12, 276e-12 + 120e-12)
    plan = mismatch.LinePlan(list(jumped))
    t, v = line_wave(plan, jumped)
    with pytest.raises(mismatch.MismatchError):
        mismatch.line_delays(t, v, 0.35, plan)


def test_mismatch_codes_hold_each_boundary_and_span_middle():
    codes = mismatch.mismatch_codes()
    assert len(codes) == 126
    assert all(8 * span - 1 in codes and 8 * span in codes for span in range(1, 32))
    assert all(8 * span + 3 in codes and 8 * span + 4 in codes for span in range(32))
    assert 0 not in codes and 255 not in codes


def test_samples_share_out_every_pair_once():
    dealt = [mismatch.mismatch_codes(index, 10) for index in range(10)]
    assert sorted(code for codes in dealt for code in codes) == mismatch.mismatch_codes()
    assert all(codes == sorted(codes) and len(codes) in (12, 14) for codes in dealt)
    # each sample walks up its own part of the range in moves of at most four codes
    assert dealt[0] == [3, 4, 7, 8, 11, 12, 15, 16, 19, 20, 23, 24]
    assert dealt[9][-2:] == [251, 252]
    assert all(max(np.diff(codes)) <= 3 for codes in dealt)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatch_codes(10, 10)


@pytest.mark.parametrize("corner, line_only, wanted", [
    ("ss", False, True), ("tt", False, False), ("ff", False, False), ("tt", True, True), ("ff", True, True)])
def test_only_ss_spends_the_sampled_line(corner, line_only, wanted):
    assert mismatch.line_wanted(corner, line_only) == wanted


def test_sampled_counts_say_what_was_flattened(capsys):
    counts = mismatch.sampled_counts(FLAT, ["chain", "inverter"])
    assert counts == {"chain": (9, 6), "inverter": (2, 0)}
    mismatch.show_counts(counts)
    printed = capsys.readouterr().out
    assert "chain_devices = 9" in printed and "chain_subinstances = 6" in printed
    assert "inverter: 2 devices a sample, each its own draw; it has no sub-instances" in printed


def test_line_deck_reaches_the_line_through_its_ports_only(tmp_path):
    corner = types.SimpleNamespace(header=tmp_path / "header.spice", vdd=0.665)
    plan = mismatch.LinePlan([7, 8, 11])
    text = mismatch.line_deck(corner, "line3", "dly_line_s3", plan, tmp_path / "samples_line.spice")
    assert "Xline clk code7 code6 code5 code4 code3 code2 code1 code0 ck ckb vdd_line 0 dly_line_s3" in text
    assert "xline." not in text.lower()
    assert ".save v(ck)" in text and "wrdata line3.dat v(ck)" in text
    assert f".tran 3p {plan.stop:.6g} 0 3p" in text
    assert text.count("Vcode") == 8
