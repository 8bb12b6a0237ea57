#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402
from PIL import Image  # noqa: E402

LANES = 16
BYTES = 2
LANES_PER_BYTE = 8
TAPS = 8
SATURATED = 15                 # 4-bit record of each lane and tap
FULL_READ = 18     # nibbles of a whole read, as the sequencer counts them
DFE_CHECKED = 49   # bits a DFE read checks, as the sequencer counts them
PHASES = {         # trace step: legend, marker, colour
    "coarse": ("coarse scan", "s", "tab:grey"),
    "fine_delay": ("fine delay run", "o", "tab:blue"),
    "fine_vref": ("fine VREF run", "D", "tab:purple"),
    "recentre": ("re-centring walk (VREF -3, +3)", "^", "tab:orange"),
}


class PlotError(RuntimeError):
    pass


# RUN FOLDER

def read_training(run):
    """train.json of a run folder, with the trace of every read that the sequencer judged."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    path = run / "train.json"
    try:
        codes = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(codes, dict) or not isinstance(codes.get("trace"), list) or not codes["trace"]:
        raise PlotError(f"{path}: no training trace (trained before the trace was recorded, or ZQ only)")
    try:
        lanes = [[int(count) for count in codes["lanes"][lane]["errors_per_tap"]] for lane in range(LANES)]
        taps = [int(codes["taps"][lane]) for lane in range(LANES)]
        trained = [(int(codes["bytes"][byte]["dly_code"]), int(codes["bytes"][byte]["vref_base"]))
                   for byte in range(BYTES)]
        for read in codes["trace"]:
            for key, count in (("dly_code", BYTES), ("vref_base", BYTES), ("scan_pass", BYTES),
                               ("nibbles", BYTES), ("checked", BYTES), ("taps", LANES), ("errors", LANES)):
                if len(read[key]) != count:
                    raise ValueError(f"{key} holds {len(read[key])} values")
            str(read["step"])
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: garbled field ({error})") from None
    if any(len(row) != TAPS for row in lanes):
        raise PlotError(f"{path}: errors_per_tap needs {TAPS} counts a lane")
    return {"corner": str(codes.get("corner")), "trace": codes["trace"], "errors_per_tap": np.array(lanes),
            "taps": taps, "trained": trained}


# TRACE

def points(trace, step, byte):
    """Delay code, VREF code and the sequencer's verdict for one byte over the reads of one step."""
    reads = [read for read in trace if read["step"] == step]
    return (np.array([read["dly_code"][byte] for read in reads], dtype=int),
            np.array([read["vref_base"][byte] for read in reads], dtype=int),
            np.array([read["scan_pass"][byte] for read in reads], dtype=bool))


def dfe_sums(trace):
    """Errors per lane and tap over the DFE reads, summed as the sequencer sums them into DFE_ERRORS.

    A read that missed a nibble or a checked bit counts as saturated, and every sum saturates.
    """
    sums = np.zeros((LANES, TAPS), dtype=int)
    for read in trace:
        if read["step"] != "dfe":
            continue
        for lane in range(LANES):
            byte = lane // LANES_PER_BYTE
            whole = read["nibbles"][byte] == FULL_READ and read["checked"][byte] == DFE_CHECKED
            tap = read["taps"][lane]
            sums[lane, tap] = min(SATURATED, sums[lane, tap] + (read["errors"][lane] if whole else SATURATED))
    return sums


# FIGURE

def save(figure, path):
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.quantize(colors=256).save(path, optimize=True)
    plt.close(figure)


def draw_scan(axis, training, byte):
    for step, (label, marker, colour) in PHASES.items():
        delay, vref, passed = points(training["trace"], step, byte)
        if not delay.size:
            continue
        axis.scatter(delay[passed], vref[passed], marker=marker, s=26, color=colour, label=f"{label}, passed")
        axis.scatter(delay[~passed], vref[~passed], marker=marker, s=26, facecolors="none", edgecolors=colour,
                     linewidths=0.8, label=f"{label}, failed")
    delay, vref = training["trained"][byte]
    axis.scatter([delay], [vref], marker="*", s=160, color="black", zorder=5, label="trained")
    axis.set_ylim(-1, 64)
    axis.set_xlabel("delay code")
    axis.set_ylabel("VREF code")
    axis.set_title(f"byte {byte}: delay {delay}, VREF {vref}", fontsize=9)
    axis.grid(alpha=0.3)


def draw_dfe(axis, training, byte):
    lanes = range(byte * LANES_PER_BYTE, (byte + 1) * LANES_PER_BYTE)
    counts = training["errors_per_tap"][list(lanes)]
    axis.imshow(np.log1p(counts), cmap="Reds", vmin=0, vmax=np.log1p(SATURATED), aspect="auto")
    for row, lane in enumerate(lanes):
        for tap in range(TAPS):
            axis.text(tap, row, str(counts[row, tap]), ha="center", va="center", fontsize=7)
        axis.add_patch(Rectangle((training["taps"][lane] - 0.5, row - 0.5), 1, 1, fill=False, linewidth=1.6))
    axis.set_xticks(range(TAPS))
    axis.set_yticks(range(LANES_PER_BYTE), [f"lane {lane}" for lane in lanes], fontsize=7)
    axis.set_xlabel("DFE tap setting")
    axis.set_title(f"byte {byte}: errors per tap over 3 VREF trials x 4 reads (boxed: chosen)", fontsize=9)


def draw(training, out):
    figure, axes = plt.subplots(2, 2, figsize=(10.0, 7.6), dpi=100, gridspec_kw={"height_ratios": [3, 2]})
    for byte in range(BYTES):
        draw_scan(axes[0, byte], training, byte)
        draw_dfe(axes[1, byte], training, byte)
    axes[0, 1].legend(fontsize=6, loc="upper right", ncol=2)
    figure.suptitle(f"Read training as the RTL ran it, delay and VREF scan and DFE sweep, {training['corner']}, "
                    "model", fontsize=10)
    figure.tight_layout()
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Training trace of a run folder's train.json.")
    parser.add_argument("run", help="run folder holding train.json with its trace")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        training = read_training(args.run)
        sums = dfe_sums(training["trace"])
        if not np.array_equal(sums, training["errors_per_tap"]):
            raise PlotError("the trace's DFE reads do not add up to the DFE_ERRORS records")
        draw(training, args.out)
    except PlotError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    for step in PHASES:
        print(f"{step}_reads = {sum(1 for read in training['trace'] if read['step'] == step)}")
    print(f"dfe_reads = {sum(1 for read in training['trace'] if read['step'] == 'dfe')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
