import types

import numpy as np
import pytest

from model import phy
from tb import sweep

UI = 156.25e-12

HEADER = """* run at ss_cold, 0.665 V, 0 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 0
.param vdd=0.665
.param vddq=0.475
.param rspread=1.15
.param cspread=1.15
.param wire=1
.include cells.spice
Vdd vdd 0 {vdd}
"""

LOG = """Circuit: blk_slicer
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
tcq_rise            =  4.119200e-11 targ=  1.141192e-10 trig=  7.300000e-11
tcq_ps = 4.1192000000e+01
tcq_rise_ps = 4.1192000000e+01
tcq_fall_ps = 3.9875000000e+01
cal_ok = 1.0000000000e+00
bit_errors = 0.0000000000e+00
Note: Simulation executed from .control section
"""

PRINTOUT = """blk_slicer ss_cold: tcq_ps=41.192, cal_ok=1
row slicer_clock_to_q, missed on the schematic: 61.5 ps (at most 60) at ss_cold
row slicer_cal, met on the schematic: 1 (at least 1) at ss_cold
row slicer_cal, met on the schematic: 1 (at least 1) at ss wire=2
row leg_pu_step, met on the schematic: 0.9823 % (at most 2) at tt vddq=0.49; 2 values from 0.97805 to 0.98233
"""

CROSSING = sweep.CROSSINGS["ss_cold"]


def write_run(root, bench, corner, log=LOG, header=HEADER, printout=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    if header is not None:
        (folder / "run.sp").write_text(header)
    if printout is not None:
        (root / "signoff.out").write_text(printout)
    return folder


# FIGURES AND HEADERS

def test_figures_known_answer():
    found = sweep.figures(LOG)
    assert sweep.single(found, "tcq_ps") == pytest.approx(41.192)
    assert sweep.single(found, "tcq_fall_ps") == pytest.approx(39.875)
    assert sweep.single(found, "tcq_rise") == pytest.approx(41.192e-12)
    assert sweep.single(found, "cal_ok") == 1.0


@pytest.mark.parametrize("text", ["", "tcq_ps = \n", "tcq_ps = 4.1.2\n", "tcq_ps 41.2\n", "tcq_ps = nan\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.single(sweep.figures(text), "tcq_ps")


def test_a_figure_printed_twice_must_agree():
    assert sweep.single(sweep.figures("a = 1\na = 1.0\n"), "a") == 1.0
    with pytest.raises(sweep.SweepError):
        sweep.single(sweep.figures("a = 1\na = 2\n"), "a")


def test_trouble_finds_errors_but_not_figure_names():
    assert sweep.trouble(LOG) == []
    text = LOG + "Error: no such vector v(q)\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(sweep.trouble(text)) == 2
    assert sweep.trouble("Warning: singular matrix check\n") == []


def test_header_known_answer():
    header = sweep.deck_header(HEADER)
    assert header == {"process": "ss", "temp": 0.0, "vdd": 0.665, "vddq": 0.475, "rspread": 1.15,
                      "cspread": 1.15, "wire": 1.0}
    assert sweep.header_mismatch(header, CROSSING) == []


def test_header_mismatch_names_each_wrong_key():
    swapped = HEADER.replace("vdd=0.665", "vdd=0.475").replace("vddq=0.475", "vddq=0.665")
    assert sorted(sweep.header_mismatch(sweep.deck_header(swapped), CROSSING)) == ["vdd 0.475 for 0.665",
                                                                                   "vddq 0.665 for 0.475"]
    hot = sweep.deck_header(HEADER.replace(".temp 0", ".temp 100"))
    assert sweep.header_mismatch(hot, CROSSING) == ["temp 100 for 0"]
    fast = sweep.deck_header(HEADER.replace("7nm_SS", "7nm_FF"))
    assert sweep.header_mismatch(fast, CROSSING) == ["process ff for ss"]
    doubled = sweep.deck_header(HEADER.replace("wire=1", "wire=2"))
    assert sweep.header_mismatch(doubled, CROSSING) == ["wire 2 for 1"]
    assert sweep.header_mismatch(doubled, sweep.WIRE2["ss"]) == ["temp 0 for 100"]
    assert sweep.header_mismatch(sweep.deck_header(HEADER.replace(".param wire=1\n", "")), CROSSING) == \
        ["wire missing"]


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 0\n", ""),
    HEADER.replace("7nm_SS.pm", "other.pm"),
    HEADER + ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n",
    HEADER + ".param wire=2\n",
    "",
])
def test_garbled_header_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.deck_header(text)


def test_header_set_again_with_the_same_values_is_read():
    again = HEADER + ".param vdd=0.665\n.param wire=1\n"
    assert sweep.deck_header(again) == sweep.deck_header(HEADER)


def test_row_verdicts_keep_the_corner():
    verdicts = sweep.row_verdicts(PRINTOUT)
    assert verdicts[("slicer_clock_to_q", "ss_cold")] == (False, "61.5 ps (at most 60)")
    assert verdicts[("slicer_cal", "ss_cold")][0] is True
    assert verdicts[("slicer_cal", "ss wire=2")][0] is True
    assert verdicts[("leg_pu_step", "tt vddq=0.49")] == (True, "0.9823 % (at most 2)")


# RUN FOLDERS AND BUDGETS

def test_read_run_and_judge_pass(tmp_path):
    write_run(tmp_path, "blk_slicer", "ss_cold", log=LOG + "trip_lo_mv = -63\ntrip_hi_mv = 85\nlsb_mv = 2.2\n")
    run = sweep.read_run(tmp_path, "blk_slicer", CROSSING)
    shown, misses, notes = sweep.judge(run)
    assert misses == [] and notes == []
    assert dict(shown)["tcq_ps"] == pytest.approx(41.192)


def test_judge_reports_a_missed_row_and_budgets_on_both_sides(tmp_path):
    log = LOG.replace("cal_ok = 1.0", "cal_ok = 0.0") + "trip_lo_mv = -50\ntrip_hi_mv = 85\nlsb_mv = 2.2\n"
    write_run(tmp_path, "blk_slicer", "ss_cold", log=log, printout=PRINTOUT)
    _, misses, _ = sweep.judge(sweep.read_run(tmp_path, "blk_slicer", CROSSING))
    assert any(miss.startswith("cal_ok 0") for miss in misses)
    assert any(miss.startswith("trip_lo_mv -50") for miss in misses)
    assert any("row slicer_clock_to_q missed" in miss for miss in misses)
    assert not any("slicer_cal missed" in miss for miss in misses)


def test_judge_fails_a_missing_figure_log_or_header(tmp_path):
    write_run(tmp_path / "a", "blk_slicer", "ss_cold", log=LOG.replace("tcq_ps = 4.1192000000e+01\n", ""))
    _, misses, _ = sweep.judge(sweep.read_run(tmp_path / "a", "blk_slicer", CROSSING))
    assert "tcq_ps was not printed" in misses
    write_run(tmp_path / "b", "blk_slicer", "ss_cold", log=None)
    _, misses, _ = sweep.judge(sweep.read_run(tmp_path / "b", "blk_slicer", CROSSING))
    assert any("no run.log" in miss for miss in misses)
    write_run(tmp_path / "c", "blk_slicer", "ss_cold", header=HEADER.replace(".temp 0", ".temp 100"))
    _, misses, _ = sweep.judge(sweep.read_run(tmp_path / "c", "blk_slicer", CROSSING))
    assert "header: temp 100 for 0" in misses
    write_run(tmp_path / "d", "blk_slicer", "ss_cold", log=LOG + "Error: simulation aborted\n")
    _, misses, _ = sweep.judge(sweep.read_run(tmp_path / "d", "blk_slicer", CROSSING))
    assert "Error: simulation aborted" in misses


def test_find_run_takes_the_folder_whose_header_matches(tmp_path):
    ss = HEADER.replace(".temp 0", ".temp 100")
    write_run(tmp_path / "one", "blk_slicer", "ss_wire_2", header=ss.replace("wire=1", "wire=2"))
    write_run(tmp_path / "two", "blk_slicer", "ss", header=ss)
    run = sweep.find_run([tmp_path / "one", tmp_path / "two"], "blk_slicer", sweep.LOCKED["ss"])
    assert run.folder == tmp_path / "two" / "spec" / "blk_slicer" / "ss" and run.problems == []
    assert sweep.find_run([tmp_path / "one"], "blk_slicer", sweep.LOCKED["ss"]) is None
    assert sweep.find_run([tmp_path / "one"], "blk_slicer", sweep.WIRE2["ss"]).folder.name == "ss_wire_2"


# MODEL EYE

def triangle_tables(amplitude=0.1):
    """A pulse that rises linearly to its peak one UI after launch and falls to zero one UI later, so that at
    a threshold of a quarter of the peak the eye is half the peak high and half a UI wide."""
    dt = 0.25e-12
    time = np.arange(int(8 * UI / dt)) * dt
    victim = amplitude * np.clip(1 - np.abs(time - UI) / UI, 0, None)
    pulse = types.SimpleNamespace(time=time, victim=victim, aggressor1=np.zeros_like(time),
                                  aggressor2=np.zeros_like(time), base=0.02)
    return types.SimpleNamespace(pulse=pulse, ui=UI)


def pattern():
    from model import superposition
    return superposition.pattern_bits()


def test_lane_eye_known_answer():
    tables = triangle_tables()
    victim, aggressors = pattern()
    level = 0.02 + 0.025
    height, width = sweep.lane_eye(tables, victim, aggressors, [UI, UI], (level, level), 0.0, (0.0, 0.0))
    assert height == pytest.approx(0.05, abs=1e-6)
    assert width == pytest.approx(0.5, abs=0.01)


def test_lane_eye_follows_the_skew_sign_and_each_edge():
    tables = triangle_tables()
    victim, aggressors = pattern()
    level = 0.045
    late = 0.1 * UI
    height, _ = sweep.lane_eye(tables, victim, aggressors, [UI + late] * 2, (level, level), late, (0.0, 0.0))
    assert height == pytest.approx(0.05, abs=1e-6)
    # the wrong sign samples 0.2 UI late: ones fall to 0.08 and zeros rise to 0.02 above base
    height, _ = sweep.lane_eye(tables, victim, aggressors, [UI + late] * 2, (level, level), -late, (0.0, 0.0))
    assert height == pytest.approx(2 * (0.025 - 0.02), abs=1e-6)
    for phases in ([UI, 1.2 * UI], [1.2 * UI, UI]):
        height, _ = sweep.lane_eye(tables, victim, aggressors, phases, (level, level), 0.0, (0.0, 0.0))
        assert height == pytest.approx(2 * (0.025 - 0.02), abs=1e-6)


def test_lane_eye_uses_the_threshold_the_previous_bit_selects():
    tables = triangle_tables()
    victim, aggressors = pattern()
    # after a 1 the high threshold: ones 0.1 above base, zeros 0; after a 0 the low one
    height, _ = sweep.lane_eye(tables, victim, aggressors, [UI, UI], (0.02 + 0.03, 0.02 + 0.09), 0.0, (0.0, 0.0))
    assert height == pytest.approx(2 * 0.01, abs=1e-6)
    height, _ = sweep.lane_eye(tables, victim, aggressors, [UI, UI], (0.02 + 0.09, 0.02 + 0.03), 0.0, (0.0, 0.0))
    assert height == pytest.approx(2 * 0.01, abs=1e-6)


def eye_tables():
    tables = triangle_tables()
    tables.vref = types.SimpleNamespace(volts=0.02 + 0.0025 * np.arange(64))
    return tables


@pytest.mark.parametrize("bad_lane", [0, 15, 6])
def test_model_eye_takes_the_worst_lane(bad_lane):
    tables = eye_tables()
    codes = {"vref_lo": [10] * 16, "vref_hi": [10] * 16}
    codes["vref_lo"][bad_lane] = codes["vref_hi"][bad_lane] = 4
    phases = [[UI * 1e12, UI * 1e12]] * 2
    height, width = sweep.model_eye(tables, codes, phases)
    # code 4 sits 0.01 above base, and the lane's skew lifts its zeros by 0.1 V a UI of skew
    skew = abs(phy.default_skews()[bad_lane])
    assert height == pytest.approx(2 * (0.01 - 0.1 * skew / UI), abs=1e-6)
    good = dict(codes, vref_lo=[10] * 16, vref_hi=[10] * 16)
    assert sweep.model_eye(tables, good, phases)[0] > 0.03
    assert width < sweep.model_eye(tables, good, phases)[1]


def test_list_table_layout():
    text = sweep.list_table("T", ["a", "b"], [[1, "x"]])
    assert text.splitlines() == [".. list-table:: T", "   :header-rows: 1", "", "   * - a", "     - b",
                                 "   * - 1", "     - x"]


DRIVE = "pu_code = {pu}\npd_code = {pd}\ndrv_pu_ohm = {up}\ndrv_pd_ohm = {down}\nedge_rise_ps = 9\n" \
        "edge_fall_ps = 9\nenergy_pj = 0.28\n"


@pytest.mark.parametrize("up, down, missed", [(40.1, 39.9, []), (28.3, 52.0, ["drv_pu_ohm", "drv_pd_ohm"]),
                                              (52.0, 28.3, ["drv_pu_ohm", "drv_pd_ohm"]),
                                              (44.2, 40.0, ["drv_pu_ohm"]), (40.0, 35.9, ["drv_pd_ohm"])])
def test_txdrv_impedance_is_judged_at_every_crossing(tmp_path, up, down, missed):
    write_run(tmp_path, "blk_txdrv", "ss_cold", log=DRIVE.format(pu=46, pd=46, up=up, down=down))
    _, misses, _ = sweep.judge(sweep.read_run(tmp_path, "blk_txdrv", CROSSING))
    assert [miss.split()[0] for miss in misses] == missed


def test_crossed_reads_its_runs_from_the_given_out_folders(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "sweep_config", lambda: "unused.toml")
    write_run(tmp_path / "drive.ss_cold", "blk_txdrv", "ss_cold",
              log=DRIVE.format(pu=46, pd=46, up=40.1, down=39.9))
    write_run(tmp_path / "drive.ss_passives_low", "blk_txdrv", "ss_passives_low",
              log=DRIVE.format(pu=25, pd=24, up=28.3, down=39.9),
              header=HEADER.replace(".temp 0", ".temp 100").replace("=1.15", "=0.85"))
    options = ["crossed", "--crossings", "ss_cold", "ss_passives_low", "--benches", "blk_txdrv", "--no-zq",
               "--report-only", "--out", str(tmp_path / "drive")]
    assert sweep.main(options) == 0
    printed = capsys.readouterr().out
    assert "runs = 2" in printed and "runs_missed = 1" in printed and "runs_failed = 0" in printed
    assert "drv_pu_ohm 28.3 below 36" in printed
    assert sweep.main([*options[:-1], str(tmp_path / "elsewhere")]) == 1


@pytest.mark.parametrize("dcd, noted", [(88.7, True), (-4.0, True), (2.5, False)])
def test_an_untrimmed_duty_cycle_error_is_a_note_not_a_miss(tmp_path, dcd, noted):
    log = f"runt = 0\npulses = 8\ndelay_ps = 68.9\ndcd_ps = {dcd}\n"
    write_run(tmp_path, "blk_rdqs_rx", "ss_cold", log=log)
    _, misses, notes = sweep.judge(sweep.read_run(tmp_path, "blk_rdqs_rx", CROSSING))
    assert misses == [] and bool(notes) == noted


# DOUBLED WIRES

DELAY_LOG = "step_ps = {step}\nmin_step_ps = 0.41\nrange_ps = 612.5\ndcd_ps = 1.2\nedge_ps = 31.5\ncpu_s = 900\n"


def write_delay_run(root, corner, header, step):
    folder = root / "spec" / "delay" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(DELAY_LOG.format(step=step))
    (folder / "header.spice").write_text(header)


def wire_options(**changes):
    options = dict(corners=[], model_corners=[], delay_corners=["ss"], wire1=[], report_only=False, workers=2)
    options.update(changes)
    return types.SimpleNamespace(**options)


def test_wires2x_runs_the_delay_bench_at_ss_with_both_wire_loads(tmp_path, monkeypatch, capsys):
    calls = []
    ss = HEADER.replace(".temp 0", ".temp 100")

    def simulate(config, benches, corner, out, workers, at=()):
        calls.append((config, benches, corner, at))
        write_delay_run(tmp_path / out, "ss", ss, 3.1)
        write_delay_run(tmp_path / out, "ss_wire_2.0", ss.replace("wire=1", "wire=2.0"), 4.7)
        return 0, 1800.0

    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sweep, "SWEEP_FOLDER", tmp_path / "sweep")
    monkeypatch.setattr(sweep, "simulate", simulate)
    runs, cpu = sweep.wire_runs(wire_options())
    assert calls == [(sweep.CONFIG, ["delay"], "ss", ["wire=1,2"])] and cpu == 1800.0
    assert sweep.single(runs[("delay", "ss", 1)].figures, "step_ps") == 3.1
    assert sweep.single(runs[("delay", "ss", 2)].figures, "step_ps") == 4.7
    assert sweep.wires2x(wire_options(report_only=True)) == 0
    table = capsys.readouterr().out
    assert "strobe path delay step, largest, every code (delay.step_ps)" in table
    assert "     - 3.1\n     - 4.7\n     - 1.6\n" in table


def test_wires2x_fails_without_the_delay_run_at_wire_2(tmp_path, monkeypatch, capsys):
    ss = HEADER.replace(".temp 0", ".temp 100")
    write_delay_run(tmp_path / "build/signoff/dq.wires2x.delay.ss", "ss", ss, 3.1)
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sweep, "SWEEP_FOLDER", tmp_path / "sweep")
    assert sweep.wires2x(wire_options(report_only=True)) == 1
    assert "failed: delay ss wire=2: no delay run at ss wire=2" in capsys.readouterr().out


# SAMPLED LINES

def line_record(folder, samples):
    folder.mkdir(parents=True, exist_ok=True)
    record = {"seeds": [4000 + index for index in range(len(samples))],
              "delays_ps": [{str(code): list(pair) for code, pair in sample.items()} for sample in samples]}
    (folder / "mismatch_line.json").write_text(__import__("json").dumps({"sampled_line": record}))


def test_line_result_known_answer_and_failing_seeds(tmp_path):
    good = {7: (260.0, 270.0), 8: (264.0, 273.0), 9: (267.0, 277.5)}
    steep = {7: (260.0, 270.0), 8: (267.5, 273.0), 9: (270.0, 276.0)}
    falling = {7: (260.0, 270.0), 8: (259.5, 273.0), 9: (263.0, 276.0)}
    line_record(tmp_path, [good, steep, falling])
    up, down, failing = sweep.line_result(tmp_path)
    assert up == pytest.approx([4.5, 7.5, 3.5])
    assert down == pytest.approx([3.0, 2.5, -0.5])
    assert failing == [4001, 4002]


def test_line_result_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.line_result(tmp_path)
    line_record(tmp_path, [{7: (260.0, 270.0), 9: (267.0, 277.0)}])
    with pytest.raises(sweep.SweepError):
        sweep.line_result(tmp_path)
    (tmp_path / "mismatch_line.json").write_text("{")
    with pytest.raises(sweep.SweepError):
        sweep.line_result(tmp_path)


def test_line_config_runs_the_mismatch_bench_for_the_line_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SWEEP_FOLDER", tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path.parent)
    path = sweep.line_config(40, 3)
    text = (tmp_path.parent / path).read_text()
    assert 'include = "signoff/dq.toml"' in text
    assert ('command = "python3 tb/mismatch.py --line-only --line-samples 40 --line-codes all --line-workers 3"'
            in text)
    assert 'cell = ["dly_line"]' in text


def test_line_config_passes_the_checks_on(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SWEEP_FOLDER", tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path.parent)
    text = (tmp_path.parent / sweep.line_config(1, 1, "mismatch", 2, 1.5)).read_text()
    assert "--line-codes mismatch" in text and "--line-extra 2 --line-step-ps 1.5" in text


def test_line_configs_of_two_runs_stay_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SWEEP_FOLDER", tmp_path)
    monkeypatch.setattr(sweep, "ROOT", tmp_path.parent)
    plain = sweep.line_config(1, 1, "mismatch", name="plain")
    longer = sweep.line_config(1, 1, "mismatch", 2, 3.0, name="longer")
    assert plain != longer
    assert "--line-extra" not in (tmp_path.parent / plain).read_text()
    assert "--line-extra 2" in (tmp_path.parent / longer).read_text()
