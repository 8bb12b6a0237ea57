"""The model bench's own steps: driver and ODT at the trained codes, the RTL's training, and the model's figures."""

import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

IMPEDANCE_LINE = re.compile(r"(PU|PD|ODT) ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


class ModelBenchError(RuntimeError):
    pass


def tie(code, high="vtie"):
    if not 0 <= code < 64:
        raise ModelBenchError(f"code {code} does not fit in 6 bits")
    return " ".join(high if (code >> bit) & 1 else "0" for bit in reversed(range(6)))


# DRIVER AND ODT AT THE TRAINED CODES

def impedance_deck(corner, pu, pd):
    """Six-leg driver and ODT at the given codes, pad held at VDDQ/2, one operating point each way."""
    half = corner.vddq / 2
    return "\n".join([
        "driver and odt at the trained codes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option rshunt=1e9",
        f"Vdd vdd 0 {corner.vdd:.6g}",
        f"Vddq vddq 0 {corner.vddq:.6g}",
        f"Vtie vtie 0 {corner.vdd:.6g}",
        # din through 1 kohm, as a predriver would hold it at DC
        f"Vdin din_src 0 {corner.vdd:.6g}",
        "Rdin din_src din 1k",
        f"Xtx din din {tie(pu)} {tie(pd)} {tie(63)} vtie tx_pad vdd vddq 0 txdrv",
        f"Vtx_pad tx_pad 0 {half:.6g}",
        f"Xodt odt_pad vtie {tie(pd)} vdd 0 odt",
        f"Vodt_pad odt_pad 0 {half:.6g}",
        ".control",
        "set num_threads=1",
        "option numdgt=9",
        "op",
        "let current = i(vtx_pad)",
        "echo PU $&current",
        "let current = i(vodt_pad)",
        "echo ODT $&current",
        "alter vdin dc = 0",
        "op",
        "let current = i(vtx_pad)",
        "echo PD $&current",
        ".endc",
        ".end",
        "",
    ])


def parse_impedances(text, vddq):
    """Ohms from the deck's echoed currents. The pull-up drives current into the held pad, the others draw it."""
    currents = {}
    for line in text.splitlines():
        if not line.startswith(("PU", "PD", "ODT")):
            continue
        match = IMPEDANCE_LINE.fullmatch(line.strip())
        if not match:
            raise ModelBenchError(f"unreadable line {line!r}")
        if match[1] in currents:
            raise ModelBenchError(f"{match[1]} printed twice")
        currents[match[1]] = float(match[2])
    missing = {"PU", "PD", "ODT"} - set(currents)
    if missing:
        raise ModelBenchError(f"no {', '.join(sorted(missing))} current")
    # a holding source's current is positive where the circuit pushes current into it, so only the pull-up's is
    if currents["PU"] <= 0 or currents["PD"] >= 0 or currents["ODT"] >= 0:
        raise ModelBenchError(f"currents of the wrong sign: {currents}")
    half = vddq / 2
    return {"pu_ohm": half / currents["PU"], "pd_ohm": half / -currents["PD"], "odt_ohm": half / -currents["ODT"]}


def impedances(corner, run, pu, pd):
    run(corner, "impedance", impedance_deck(corner, pu, pd))
    return parse_impedances((corner.folder / "impedance.log").read_text(errors="replace"), corner.vddq)


# TRAINING BY THE RTL

TRAINER = ROOT / "tb" / "logic" / "train.py"


def compile_logic(corner):
    """One Icarus build of the RTL and its testbench in the corner's folder, for every training of the run."""
    folder = corner.folder / "logic_build"
    log = corner.folder / "logic_build.log"
    with open(log, "w") as stream:
        result = subprocess.run([sys.executable, str(TRAINER), "--compile", str(folder)], cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "sim.vvp").is_file():
        raise ModelBenchError(f"the logic did not build ({result.returncode}); see {log}")
    return folder


def train(corner, built, tables_path, name, *options):
    """One run of the RTL's training in Icarus through cocotb on this corner's tables, in its own folder."""
    out = corner.folder / f"{name}.json"
    log = corner.folder / f"{name}.log"
    command = [sys.executable, str(TRAINER), "--tables", str(tables_path), "--out", str(out), "--built", str(built),
               *options]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not out.is_file():
        raise ModelBenchError(f"{name}: training did not run ({result.returncode}); see {log}")
    try:
        return json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise ModelBenchError(f"{name}: {out} is not JSON: {error}") from None


def trained_codes(corner, tables_path):
    """The whole training alone, for the lane bench, which needs only its codes. The stretch and ZQ offset
    trainings and the margin are the model bench's figures."""
    trained = train(corner, compile_logic(corner), tables_path, "train")
    if not trained.get("finished"):
        raise ModelBenchError("the training did not finish")
    return trained


# THE MODEL AT THE CORNER

MARGIN_TERMS = ("one_bit_ui", "skew_ui", "aperture_ui", "threshold_offset_ui", "dcd_ui", "centring_ui")
STEPS = ("zq", "trim", "gate", "scan", "dfe")
LINE_FIGURES = ("line_boundary_sigma_ps", "line_span_sigma_ps", "line_largest_step_ps", "line_least_step_ps")


def flagged_steps(trained):
    flags = trained["status_flags"]
    return sum(bool(flags["fail"][step]) or bool(flags["timeout"][step]) for step in STEPS)


def trim_flagged(trained):
    """1 where the offset-trim step (the strobe receivers' search, then the slicers') failed or timed out."""
    flags = trained["status_flags"]
    return int(bool(flags["fail"]["trim"]) or bool(flags["timeout"]["trim"]))


def model_figures(corner, run, tables_path):
    """Training by the RTL on this corner's tables, the driver at its codes on transistors, and the model's margin.

    Returns the printed figures and the trained codes.
    """
    from model import margin as model_margin
    from model import tables as model_tables

    tables = model_tables.load(tables_path)
    stretch_path = corner.folder / "tables_13db.json"
    model_tables.save(model_margin.on_13db(tables), stretch_path)
    built = compile_logic(corner)

    # the whole training, ZQ again with the comparator's largest allowed offset of either sign, and the stretch
    # case's training over the 13 dB channel, side by side; the trainings see each byte's drawn strobe line, as
    # the margin does
    zq_runs = {label: ("--zq-only", "--zq-extra-offset", f"{sign * tables.zq.largest - tables.zq.offset:.6g}")
               for sign, label in ((1, "plus"), (-1, "minus"))}
    with ThreadPoolExecutor(4) as pool:
        whole_job = pool.submit(train, corner, built, tables_path, "train", "--line-errors")
        zq_jobs = {label: pool.submit(train, corner, built, tables_path, f"zq_{label}", *options)
                   for label, options in zq_runs.items()}
        stretch_job = pool.submit(train, corner, built, stretch_path, "train_13db", "--line-errors")
        trained = whole_job.result()
        zq_results = {label: job.result() for label, job in zq_jobs.items()}
        trained_13db = stretch_job.result()

    if not trained.get("finished"):
        raise ModelBenchError("the training did not finish")
    figures = {"train_us": trained["train_us"], "train_status": trained["status"],
               "train_flags": flagged_steps(trained), "trim_flagged": trim_flagged(trained),
               "rx_trim_byte0": trained["rx_trim"][0], "rx_trim_byte1": trained["rx_trim"][1],
               "drv_pu_code": trained["drv_pu"],
               "drv_pd_code": trained["drv_pd"]}
    figures.update(impedances(corner, run, trained["drv_pu"], trained["drv_pd"]))

    for label, result in zq_results.items():
        figures[f"zq_{label}_codes"] = f"{result['drv_pu']}/{result['drv_pd']}"
    figures["zq_largest_mv"] = tables.zq.largest * 1e3
    figures["zq_offset_ok"] = int(all(bool(result["zq_accepted"]) for result in zq_results.values()))

    margin = model_margin.margin(tables, trained)
    figures["margin_ui"] = margin["margin_ui"]
    figures.update({name: margin[name] for name in MARGIN_TERMS})
    figures["offset_worst_mv"] = margin["offset_worst_mv"]
    figures.update({name: margin[name] for name in LINE_FIGURES})
    for byte, code in enumerate(trained["dly_code"]):
        figures[f"dly_code_byte{byte}"] = code
        figures[f"line_dcd_ps_byte{byte}"] = margin["line_dcd_ps"][byte]
        figures[f"line_delay_error_ps_byte{byte}"] = margin["line_delay_error_ps"][byte]

    if not trained_13db.get("finished"):
        raise ModelBenchError("the training over 13 dB did not finish")
    stretch = model_margin.errors_13db(model_margin.on_13db(tables), trained_13db)
    figures["errors_13db"] = stretch["errors_13db"]
    figures["bits_13db"] = stretch["bits"]
    return figures, trained
