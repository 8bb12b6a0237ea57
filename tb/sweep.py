#!/usr/bin/env python3
import argparse
import dataclasses
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/dq.toml"
SWEEP_FOLDER = ROOT / "build" / "sweep"
OUT = "build/signoff"
UI_PS = 156.25


class SweepError(RuntimeError):
    pass


# CORNERS

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vddq: float
    rspread: float
    cspread: float
    wire: float = 1

    def params(self):
        return {"vddq": self.vddq, "rspread": self.rspread, "cspread": self.cspread, "wire": self.wire}

    def with_wire(self, wire, name):
        return dataclasses.replace(self, wire=wire, name=name)


LOCKED = {
    "tt": Corner("tt", "tt", 0.7, 25, 0.5, 1.0, 1.0),
    "ss": Corner("ss", "ss", 0.665, 100, 0.475, 1.15, 1.15),
    "ff": Corner("ff", "ff", 0.735, 0, 0.525, 0.85, 0.85),
}

CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", 0.665, 0, 0.475, 1.15, 1.15),
    "ff_hot_low_supply": Corner("ff_hot_low_supply", "ff", 0.665, 100, 0.475, 0.85, 0.85),
    "ff_passives_high": Corner("ff_passives_high", "ff", 0.735, 0, 0.525, 1.15, 1.15),
    "ss_passives_low": Corner("ss_passives_low", "ss", 0.665, 100, 0.475, 0.85, 0.85),
}

WIRE2 = {name: corner.with_wire(2, f"{name}_wire2") for name, corner in LOCKED.items()}


# BENCHES

BLOCK_BENCHES = ["blk_ser4", "blk_txleg", "blk_txdrv", "blk_odt", "blk_wckdrv", "blk_vref_dac", "blk_slicer",
                 "blk_retimer", "r2_capture", "blk_rdqs_rx", "blk_dly_line"]

# The model bench's ZQ table deck is the shorter ZQ run (one swap state and no bracket runs), so it stands in for
# blk_zq_cal at the crossings. It is added as a bench of the sweep's own configuration.
ZQ_BENCH = "zq_table"
ZQ_BENCH_TOML = f"""
[[bench]]
name = "{ZQ_BENCH}"
command = "python3 tb/sweep.py zq-table"
cell = ["zq_cal", "txleg", "pad"]
minutes = 40
"""

WIRE_BENCHES = ["blk_slicer", "r2_capture", "blk_dly_line", "blk_txdrv", "blk_ser4", "blk_retimer"]


def corner_toml(corner):
    params = ", ".join(f"{key} = {value:g}" for key, value in corner.params().items())
    return "\n".join(["[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                      f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}", f"params = {{{params}}}", ""])


def sweep_config():
    """The project's configuration with the sweep's corners and the ZQ table bench added.

    signoff refuses --at for a parameter that the deck itself never names, and the block decks reach rspread,
    cspread and wire only through their cells, so the crossings are corners of a configuration of their own.
    """
    corners = [*CROSSINGS.values(), *WIRE2.values()]
    text = "\n".join([f'include = "{CONFIG}"', "", *map(corner_toml, corners), ZQ_BENCH_TOML])
    path = SWEEP_FOLDER / "dq.sweep.toml"
    # the same text every time, and written only when it differs, so that sweeps can run side by side
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path.relative_to(ROOT)


# RUNNING

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(config, benches, corner, out, workers, at=()):
    """One signoff sim call; its printout is kept beside the runs as signoff.out."""
    command = ["signoff", "sim", str(config), *benches, "--corner", corner, "-j", str(workers), "--out", out]
    for setting in at:
        command += ["--at", setting]
    print("$ " + " ".join(command), flush=True)
    start = cpu_seconds()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    spent = cpu_seconds() - start
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(result.stdout + result.stderr
                                        + f"\nexit = {result.returncode}\ncpu_s = {spent:.1f}\n")
    print(f"  exit {result.returncode}, {spent:.0f} CPU s", flush=True)
    return result.returncode, spent


# READING RUN FOLDERS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
TROUBLE = ("error", "aborted", "timestep too small", "singular matrix", "no such", "traceback")
MODEL_FILE = re.compile(r"^\.include\s+\S*7nm_(TT|SS|FF)\.pm\s*$", re.M | re.I)
TEMP = re.compile(rf"^\.temp\s+({NUMBER})\s*$", re.M)
PARAM = re.compile(rf"^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", re.M)
ROW = re.compile(r"^row (\w+), (met|missed)\b[^:]*: (.*?) at (\S+(?: \S+=[^\s;]+)*)(?:;.*)?$")


def figures(text):
    """Every value printed as 'name = number', in order, under its name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def single(found, name):
    values = found.get(name)
    if not values:
        raise SweepError(f"{name} was not printed")
    if any(value != values[0] for value in values):
        raise SweepError(f"{name} printed with different values {values}")
    return values[0]


def trouble(text):
    """Log lines that report a failed simulation, figure lines aside."""
    return [line.strip() for line in text.splitlines()
            if not FIGURE.match(line.strip()) and "warning" not in line.lower()
            and any(key in line.lower() for key in TROUBLE)]


def deck_header(text):
    """Process, temperature and parameters set by signoff at the top of a run's deck or header."""
    process = MODEL_FILE.findall(text)
    temp = TEMP.findall(text)
    if len(process) != 1 or len(temp) != 1:
        raise SweepError(f"the header names {len(process)} model files and {len(temp)} temperatures")
    params = {}
    for name, value in PARAM.findall(text):
        # signoff sets the parameters again ahead of the deck's .control, with the same values
        if name in params and params[name] != float(value):
            raise SweepError(f"the header sets {name} to {params[name]:g} and to {float(value):g}")
        params[name] = float(value)
    return {"process": process[0].lower(), "temp": float(temp[0]), **params}


def header_mismatch(header, corner):
    wanted = {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd, **corner.params()}
    wrong = []
    for key, value in wanted.items():
        if key not in header:
            wrong.append(f"{key} missing")
        elif key == "process":
            if header[key] != value:
                wrong.append(f"process {header[key]} for {value}")
        elif abs(header[key] - value) > 1e-9:
            wrong.append(f"{key} {header[key]:g} for {value:g}")
    return wrong


def run_files(folder):
    """The log and the header of one run folder: a deck's run.log and run.sp, or a command's logs and header."""
    for log, header in (("run.log", "run.sp"), ("command.log", "header.spice")):
        if (folder / log).is_file():
            if not (folder / header).is_file():
                raise SweepError(f"{folder}: {log} without {header}")
            return (folder / log).read_text(errors="replace"), (folder / header).read_text(errors="replace")
    raise SweepError(f"{folder}: no run.log or command.log")


def row_verdicts(text):
    """signoff's own verdicts on the project's rows, from its printout: {(row, where): (met, figure)}."""
    verdicts = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            verdicts[(match[1], match[4])] = (match[2] == "met", match[3])
    return verdicts


@dataclasses.dataclass
class Run:
    bench: str
    corner: Corner
    folder: Path
    figures: dict
    problems: list
    rows: dict


def read_run(out, bench, corner, folder_name=None):
    """One bench at one corner from a signoff sim folder, with what went wrong in it."""
    folder = ROOT / out / "spec" / bench / (folder_name or corner.name)
    problems, found, rows = [], {}, {}
    try:
        log, header = run_files(folder)
        found = figures(log)
        problems += trouble(log)[:3]
        problems += [f"header: {wrong}" for wrong in header_mismatch(deck_header(header), corner)]
        if not found:
            problems.append("no figure printed")
    except SweepError as error:
        problems.append(str(error))
    printout = ROOT / out / "signoff.out"
    if printout.is_file():
        rows = {row: verdict for (row, where), verdict in row_verdicts(printout.read_text()).items()
                if where == corner.name or where.split()[0] == corner.name}
    return Run(bench, corner, folder, found, problems, rows)


# BUDGETS
# Each entry: figure, lowest, highest, and what it stands for. None leaves a side open.

BUDGETS = {
    "blk_ser4": [("bits_ok", 1, None, "bits"), ("window_err_ps", None, 5, "window edges"),
                 ("latency_ps", None, None, ""), ("energy_pj", None, None, "")],
    "blk_txleg": [("pu_step_pct", None, 2, "row leg_pu_step"), ("pd_step_pct", None, 2, "row leg_pd_step"),
                  ("pu_code", 2, 61, "target two codes inside"), ("pd_code", 2, 61, "target two codes inside")],
    "blk_txdrv": [("drv_pu_ohm", 36, 44, "40 ohm"), ("drv_pd_ohm", 36, 44, "40 ohm"),
                  ("edge_rise_ps", None, 35, "20-80% edge"), ("edge_fall_ps", None, 35, "20-80% edge"),
                  ("energy_pj", None, None, "")],
    "blk_odt": [("odt_ohm", 36, 44, "40 ohm +-10%"), ("odt_code", 2, 61, "code inside")],
    "blk_wckdrv": [("duty_pct", 48, 52, "duty 50 +-2%"), ("swing_mv", None, None, "")],
    "blk_vref_dac": [("settle_ns", None, 20, "settling"), ("ref_err_mv", None, None, ""),
                     ("kick_mv", None, None, ""), ("lsb_mv", None, None, "")],
    "blk_slicer": [("tcq_ps", None, 60, "row slicer_clock_to_q"), ("cal_ok", 1, None, "row slicer_cal"),
                   ("trip_lo_mv", None, -60, "trim range"), ("trip_hi_mv", 60, None, "trim range"),
                   ("lsb_mv", None, None, "")],
    "blk_retimer": [("nibbles_ok", 1, None, "row burst_nibbles"), ("setup_ps", None, None, ""),
                    ("hold_ps", None, None, ""), ("mux_delay_ps", None, None, ""),
                    ("reset_assert_ns", None, None, "")],
    "r2_capture": [("bits_ok", 1, None, "row r2_bits"), ("setup_ps", 20, None, "row r2_setup"),
                   ("hold_ps", 20, None, "row r2_hold"), ("decide_ps", None, 0.7 * UI_PS, "clock to q plus mux")],
    "blk_rdqs_rx": [("runt", None, 0, "no runt"), ("pulses", None, None, ""), ("delay_ps", None, None, ""),
                    ("dcd_ps", None, None, "")],
    "blk_dly_line": [("step_max_ps", None, 4, "step"), ("range_ps", 380, None, "range"),
                     ("step_min_ps", 0, None, "monotonic"), ("rise_fall_ps", -3, 3, "rise against fall")],
    ZQ_BENCH: [("zq_offset_mv", -5, 5, "raw offset"), ("zq_resolution_mv", None, None, "")],
}


# Bounds that the block bench cannot judge as it stands, printed as notes when they are crossed.
NOTES = {
    "blk_rdqs_rx": [("dcd_ps", -3, 3, "after-trim budget with dly_line; this bench runs at the reset trim")],
}


def outside(name, value, low, high, label):
    if low is not None and value < low:
        return f"{name} {value:.4g} below {low:g} ({label})"
    if high is not None and value > high:
        return f"{name} {value:.4g} above {high:g} ({label})"
    return None


def judge(run):
    """Figures of the run's budget, every reason it fails or misses, and notes on bounds it cannot judge."""
    shown, misses, notes = [], list(run.problems), []
    for name, low, high, label in BUDGETS[run.bench]:
        try:
            value = single(run.figures, name)
        except SweepError as error:
            misses.append(str(error))
            continue
        shown.append((name, value))
        misses.append(outside(name, value, low, high, label))
    for name, low, high, label in NOTES.get(run.bench, []):
        if name in run.figures:
            notes.append(outside(name, single(run.figures, name), low, high, label))
    for row, (met, figure) in sorted(run.rows.items()):
        if not met:
            misses.append(f"row {row} missed: {figure}")
    return shown, [miss for miss in misses if miss], [note for note in notes if note]


# MODEL EYE

def lane_eye(tables, victim, aggressors, phases, thresholds, skew, neighbours):
    """Conditioned eye height of one lane by superposition, even bits at the rising phase and odd bits at the
    falling one, and the span of phase shifts around the trained phases over which it stays open."""
    from model import superposition
    pulse = tables.pulse
    grid = pulse.time
    responses = (pulse.victim, pulse.aggressor1, pulse.aggressor2)
    delays = (skew, *neighbours)
    keep = np.arange(len(victim)) >= superposition.WARM_UP_BITS
    parity = np.arange(len(victim)) % 2

    def height(shift):
        waves = []
        for phase in phases:
            v = pulse.base + sum(superposition.cursor_wave(grid, response, bits, phase + shift - delay,
                                                             tables.ui)
                                 for response, bits, delay in zip(responses, (victim, *aggressors), delays))
            waves.append(v)
        values = np.where(parity == 0, waves[0], waves[1])
        return superposition.conditioned_height(values[keep], victim[keep], np.roll(victim, 1)[keep],
                                                thresholds, parity[keep])

    centre = height(0.0)
    step = 0.5e-12
    edges = []
    for sign in (-1, 1):
        shift = 0.0
        while centre > 0 and abs(shift) < tables.ui and height(shift + sign * step) > 0:
            shift += sign * step
        edges.append(shift)
    return centre, (edges[1] - edges[0] + step) / tables.ui if centre > 0 else 0.0


def model_eye(tables, trained, phases_ps):
    """Worst conditioned eye of the 16 lanes at the trained codes and phases, model, no noise."""
    from model import phy, superposition
    victim, aggressors = superposition.pattern_bits()
    skews = phy.default_skews()
    volts = tables.vref.volts
    heights, widths = [], []
    for lane in range(phy.LANES):
        byte = lane // phy.LANES_PER_BYTE
        inside = range(byte * phy.LANES_PER_BYTE, (byte + 1) * phy.LANES_PER_BYTE)
        neighbours = tuple(skews[other] if other in inside else 0.0 for other in (lane - 1, lane + 1))
        thresholds = (volts[trained["vref_lo"][lane]], volts[trained["vref_hi"][lane]])
        phases = [value * 1e-12 for value in phases_ps[byte]]
        height, width = lane_eye(tables, victim, aggressors, phases, thresholds, skews[lane], neighbours)
        heights.append(height)
        widths.append(width)
    return min(heights), min(widths)


def model_figures(run):
    """The model bench's margin, and its eye recomputed from the run's own tables and trained codes.

    The margin is recomputed too, and must equal the printed one, so that the eye belongs to the same model.
    """
    from model import margin, tables as model_tables
    printed = single(run.figures, "margin_ui")
    tables = model_tables.load(run.folder / "tables.json")
    try:
        trained = json.loads((run.folder / "train.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"{run.folder}: train.json: {error}") from None
    result = margin.margin(tables, trained)
    if abs(result["margin_ui"] - printed) > 1e-4:
        raise SweepError(f"{run.folder}: the model gives {result['margin_ui']:.5f} UI, the bench printed "
                         f"{printed:.5f}")
    height, width = model_eye(tables, trained, result["trained_phase_ps"])
    return {"eye_mv": height * 1e3, "eye_ui": width, "margin_ui": printed,
            "window_ui": float(np.min(result["window_ui"]))}


# TABLES

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


# CROSSED CORNERS

def crossed(options):
    crossings = [{**LOCKED, **CROSSINGS}[name] for name in options.crossings]
    config = sweep_config()
    benches = [*options.benches, ZQ_BENCH] if options.zq else list(options.benches)
    cpu = 0.0
    runs = []
    for corner in crossings:
        out = f"{options.out}.{corner.name}"
        given = {bench: find_run(options.given, bench, corner) for bench in benches}
        missing = [bench for bench in benches if given[bench] is None]
        if missing and not options.report_only:
            cpu += simulate(config, missing, corner.name, out, options.workers)[1]
        runs += [given[bench] or read_run(out, bench, corner) for bench in benches]

    rows, failed = [], 0
    broken = [run for run in runs if run.problems or any(name not in run.figures for name, *_ in BUDGETS[run.bench])]
    for run in runs:
        note = " (line under redesign)" if run.bench == "blk_dly_line" else ""
        shown, misses, notes = judge(run)
        failed += bool(misses)
        result = "miss: " + "; ".join(misses) if misses else "pass"
        if notes:
            result += "; note: " + "; ".join(notes)
        rows.append([run.bench + note, run.corner.name, ", ".join(f"{name} {number(value)}" for name, value in shown),
                     result, relative(run.folder)])
    print()
    print(list_table("Block benches at the crossed corners (schematic)",
                     ["Bench", "Corner", "Figures", "Result", "Run folder"], rows))
    print(f"runs = {len(runs)}")
    print(f"runs_missed = {failed}")
    print(f"runs_failed = {len(broken)}")
    print(f"cpu_s = {cpu:.0f}")
    return 1 if broken else 0


# DOUBLED WIRES

WIRE_FIGURES = [
    ("model", "eye_mv", "eye height, 16 lanes, superposition at the trained codes", "mV"),
    ("model", "eye_ui", "eye width, 16 lanes, superposition at the trained codes", "UI"),
    ("model", "margin_ui", "timing margin at 1e-12", "UI"),
    ("model", "window_ui", "window at 1e-12 after skew, aperture and thresholds", "UI"),
    ("blk_slicer", "tcq_ps", "slicer clock to q", "ps"),
    ("r2_capture", "setup_ps", "R2 setup", "ps"),
    ("r2_capture", "hold_ps", "R2 hold", "ps"),
    ("r2_capture", "decide_ps", "clock to q plus mux", "ps"),
    ("blk_dly_line", "step_max_ps", "delay step, largest", "ps"),
    ("blk_dly_line", "range_ps", "delay range", "ps"),
    ("delay", "step_ps", "strobe path delay step, largest, every code", "ps"),
    ("delay", "min_step_ps", "strobe path delay step, smallest, every code", "ps"),
    ("delay", "range_ps", "strobe path delay range", "ps"),
    ("delay", "dcd_ps", "strobe path duty-cycle error at the slicer clocks", "ps"),
    ("delay", "edge_ps", "interpolator input edge, 20-80 %", "ps"),
    ("blk_txdrv", "energy_pj", "write driver energy, 1010 (stands in for write energy)", "pJ/bit"),
    ("blk_ser4", "energy_pj", "ser4 energy", "pJ/bit"),
    ("blk_retimer", "energy_fj_bit", "dfe_mux and retimer energy (stands in for read logic energy)", "fJ/bit"),
]


def find_run(folders, bench, corner):
    """The first run of bench in the given signoff sim folders whose header matches the corner."""
    for folder in folders:
        for candidate in sorted((ROOT / folder / "spec" / bench).glob("*")):
            try:
                _, header = run_files(candidate)
                if not header_mismatch(deck_header(header), corner):
                    return read_run(folder, bench, corner, candidate.name)
            except SweepError:
                continue
    return None


def wire_runs(options):
    """Every run the table needs, as {(bench, corner, wire): Run}, running those not taken from --wire1."""
    config = sweep_config()
    cpu = 0.0
    runs = {}
    for name in options.corners:
        for wire, corner in ((1, LOCKED[name]), (2, WIRE2[name])):
            out = f"{OUT}/dq.wires2x.{name}.wire{wire}"
            given = {bench: find_run(options.wire1, bench, corner) for bench in WIRE_BENCHES} if wire == 1 else {}
            missing = [bench for bench in WIRE_BENCHES if given.get(bench) is None]
            if missing and not options.report_only:
                cpu += simulate(config, missing, corner.name, out, options.workers)[1]
            for bench in WIRE_BENCHES:
                runs[(bench, name, wire)] = given.get(bench) or read_run(out, bench, corner)
    for name in options.model_corners:
        out = f"{OUT}/dq.wires2x.model.{name}"
        given = find_run(options.wire1, "model", LOCKED[name])
        if not options.report_only:
            # the stretch row timing_margin_wire2x already runs ss at wire = 2 beside wire = 1
            at = [] if name == "ss" else ["wire=2" if given else "wire=1,2"]
            cpu += simulate(CONFIG, ["model"], name, out, options.workers, at)[1]
        for wire, corner in ((1, LOCKED[name]), (2, WIRE2[name])):
            found = (given if wire == 1 else None) or find_run([out], "model", corner)
            runs[("model", name, wire)] = found or Run("model", corner, ROOT / out / "spec" / "model", {},
                                                       [f"no model run at {name} wire={wire}"], {})
    for name in options.delay_corners:
        out = f"{OUT}/dq.wires2x.delay.{name}"
        given = find_run(options.wire1, "delay", LOCKED[name])
        if not options.report_only:
            cpu += simulate(CONFIG, ["delay"], name, out, options.workers, ["wire=2" if given else "wire=1,2"])[1]
        for wire, corner in ((1, LOCKED[name]), (2, WIRE2[name])):
            found = (given if wire == 1 else None) or find_run([out], "delay", corner)
            runs[("delay", name, wire)] = found or Run("delay", corner, ROOT / out / "spec" / "delay", {},
                                                       [f"no delay run at {name} wire={wire}"], {})
    return runs, cpu


def wires2x(options):
    runs, cpu = wire_runs(options)
    values, problems = {}, []
    for key, run in runs.items():
        if run.problems:
            problems.append(f"{run.bench} {key[1]} wire={key[2]}: {'; '.join(run.problems)}")
            continue
        try:
            values[key] = model_figures(run) if run.bench == "model" else run.figures
        except (SweepError, OSError) as error:
            problems.append(f"{run.bench} {key[1]} wire={key[2]}: {error}")

    rows = []
    for bench, name, label, unit in WIRE_FIGURES:
        for corner in options.delay_corners if bench == "delay" else options.corners:
            if bench == "model" and corner not in options.model_corners:
                continue
            cells = []
            for wire in (1, 2):
                found = values.get((bench, corner, wire))
                try:
                    cells.append(None if found is None else
                                 found[name] if bench == "model" else single(found, name))
                except SweepError as error:
                    problems.append(f"{bench} {corner} wire={wire}: {error}")
                    cells.append(None)
            move = (number(cells[1] - cells[0]) if None not in cells else "")
            kind = "model" if bench == "model" else "schematic"
            folders = ", ".join(relative(runs[(bench, corner, wire)].folder) for wire in (1, 2))
            rows.append([f"{label} ({bench}.{name})", corner, unit,
                         *["failed" if cell is None else number(cell) for cell in cells], move, kind, folders])
    print()
    print(list_table("Margins with every wire load doubled",
                     ["Figure", "Corner", "Unit", "wire = 1", "wire = 2", "Move", "Source", "Run folders"], rows))
    for problem in problems:
        print(f"failed: {problem}")
    print(f"failures = {len(problems)}")
    print(f"cpu_s = {cpu:.0f}")
    return 1 if problems else 0


# ZQ TABLE BENCH

def zq_table_figures():
    """The model bench's ZQ table deck at signoff's corner, printed as figures."""
    from tb import zq
    from tb.spice import Corner as BenchCorner
    entry = zq.zq_table(BenchCorner())
    print(f"zq_offset_mv = {entry['offset'] * 1e3:.6g}")
    print(f"zq_resolution_mv = {entry['resolution'] * 1e3:.6g}")
    return 0


# SAMPLED LINES
# 40 sampled delay lines at each locked corner over every code, through the mismatch bench's own line decks, as a
# command bench of a configuration of their own.
LINE_BENCH = "line_samples"
LINE_SAMPLES = 40
LINE_RESULT = ROOT / "build" / "sweep" / "line_samples.txt"
STEP_LIMIT_PS = 6.0


def line_config(samples, workers, codes="all", extra=0, step_ps=3.0, name="dq.line"):
    command = (f"python3 tb/mismatch.py --line-only --line-samples {samples} --line-codes {codes} "
               f"--line-workers {workers}")
    if extra or step_ps != 3.0:
        command += f" --line-extra {extra} --line-step-ps {step_ps:g}"
    text = "\n".join([f'include = "{CONFIG}"', "", "[[bench]]", f'name = "{LINE_BENCH}"', f'command = "{command}"',
                      'cell = ["dly_line"]', "minutes = 900", ""])
    # one configuration for each run's name, so that runs side by side keep their own options
    path = SWEEP_FOLDER / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.relative_to(ROOT)


def line_result(folder):
    """Figures and the failing samples of one line_samples run folder."""
    path = folder / "mismatch_line.json"
    try:
        record = json.loads(path.read_text())["sampled_line"]
    except (OSError, ValueError, KeyError) as error:
        raise SweepError(f"{path}: no sampled line record ({error})") from None
    worst_up, worst_down, failing = [], [], []
    for seed, delays in zip(record["seeds"], record["delays_ps"]):
        codes = sorted(int(code) for code in delays)
        steps = [after - before for code in codes if code + 1 in codes
                 for before, after in zip(delays[str(code)], delays[str(code + 1)])]
        if not steps:
            raise SweepError(f"{path}: sample {seed} has no adjacent codes")
        worst_up.append(max(steps))
        worst_down.append(min(steps))
        if max(steps) > STEP_LIMIT_PS or min(steps) < 0:
            failing.append(seed)
    return worst_up, worst_down, failing


def line_samples(options):
    config = line_config(options.samples, options.workers, options.codes, options.extra, options.step_ps,
                         Path(options.out).name)
    rows, cpu, failed = [], 0.0, 0
    for name in options.corners:
        corner = LOCKED[name]
        out = f"{options.out}.{name}"
        if not options.report_only:
            code, spent = simulate(config, [LINE_BENCH], name, out, 1)
            cpu += spent
            failed += code != 0
        run = read_run(out, LINE_BENCH, corner)
        if run.problems:
            rows.append([name, "", "", "", "", "; ".join(run.problems)])
            failed += 1
            continue
        up, down, failing = line_result(run.folder)
        rows.append([name, str(len(up)), f"{max(up):.2f} (median {np.median(up):.2f})",
                     f"{min(down):.2f} (median {np.median(down):.2f})",
                     number(run.figures.get("line_rise_fall_ps", [float("nan")])[0]),
                     f"{len(failing)} ({', '.join(map(str, failing))})" if failing else "0"])
    which = "every code" if options.codes == "all" else "boundary and mid-span codes"
    table = list_table(f"Sampled delay lines, {which}, 10 mV threshold sigma on every device ({options.out}.*)",
                       ["Corner", "Samples", "Largest step, ps", "Smallest step, ps", "Largest rise - fall, ps",
                        "Samples beyond 6 ps or below 0 (seeds)"], rows)
    LINE_RESULT.parent.mkdir(parents=True, exist_ok=True)
    LINE_RESULT.write_text(table + "\n")
    print(table)
    print(f"cpu_s = {cpu:.0f}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block and model benches at crossed corners and doubled wires.")
    commands = parser.add_subparsers(dest="command", required=True)

    crossed_parser = commands.add_parser("crossed", help="every block bench once at each crossed corner")
    crossed_parser.add_argument("--crossings", nargs="+", default=list(CROSSINGS),
                                choices=[*LOCKED, *CROSSINGS], help="a locked corner can be named for comparison")
    crossed_parser.add_argument("--benches", nargs="+", default=BLOCK_BENCHES, choices=BLOCK_BENCHES)
    crossed_parser.add_argument("--no-zq", dest="zq", action="store_false", help="leave out the ZQ table bench")
    crossed_parser.add_argument("--given", nargs="*", default=[],
                                help="signoff sim folders whose runs are taken in place of new ones")
    # signoff sim empties its folder before it runs, so a run of a few benches needs its own folders to keep
    # the earlier runs of the others
    crossed_parser.add_argument("--out", default=f"{OUT}/dq.crossed",
                                help="run folders are OUT.CROSSING, relative to the project's root")

    wire_parser = commands.add_parser("wires2x", help="margins at wire = 1 and wire = 2")
    wire_parser.add_argument("--corners", nargs="+", default=list(LOCKED), choices=list(LOCKED))
    wire_parser.add_argument("--model-corners", nargs="+", default=list(LOCKED), choices=list(LOCKED))
    # the delay bench runs every code, so only the slow corner takes it
    wire_parser.add_argument("--delay-corners", nargs="*", default=["ss"], choices=list(LOCKED))
    wire_parser.add_argument("--wire1", nargs="*", default=[],
                             help="signoff sim folders whose wire = 1 runs are taken in place of new ones")

    for sub in (crossed_parser, wire_parser):
        sub.add_argument("--workers", type=int, default=2, help="cores for each signoff sim call")
        sub.add_argument("--report-only", action="store_true", help="read the run folders, run nothing")

    line_parser = commands.add_parser("line-samples", help="sampled delay lines over every code at each corner")
    line_parser.add_argument("--corners", nargs="+", default=list(LOCKED), choices=list(LOCKED))
    line_parser.add_argument("--samples", type=int, default=LINE_SAMPLES)
    line_parser.add_argument("--workers", type=int, default=2, help="line decks that run at once")
    line_parser.add_argument("--codes", choices=("all", "mismatch"), default="all")
    line_parser.add_argument("--extra", type=int, default=0, help="periods added to every code's hold, for checks")
    line_parser.add_argument("--step-ps", type=float, default=3.0, help="the decks' step cap, for checks")
    line_parser.add_argument("--out", default=f"{OUT}/dq.line", help="run folders are OUT.CORNER")
    line_parser.add_argument("--report-only", action="store_true", help="read the run folders, run nothing")

    commands.add_parser("zq-table", help="the ZQ table deck as a signoff command bench")
    options = parser.parse_args(argv)
    if options.command == "zq-table":
        return zq_table_figures()
    if options.command == "line-samples":
        return line_samples(options)
    return crossed(options) if options.command == "crossed" else wires2x(options)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
