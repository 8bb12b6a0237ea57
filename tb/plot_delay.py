#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import tables as model_tables  # noqa: E402

CODES = 256
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
BENCH = "delay bench, every code"
TABLE = "model's 40-code table"


class PlotError(RuntimeError):
    pass


# RUN FOLDERS

def bench_delay(path):
    """Corner, codes and delays (seconds) of the delay bench's delay.json."""
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("unit") != "s":
        raise PlotError(f"{path}: no 'unit': 's'")
    try:
        corner = str(data["corner"])
        codes = [int(code) for code in data["codes"]]
        rising = np.array(data["rising"], dtype=float)
        falling = np.array(data["falling"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path}: garbled field ({error})") from None
    return corner, codes, rising, falling


def table_delay(path):
    try:
        tables = model_tables.load(path)
    except model_tables.TableError as error:
        raise PlotError(str(error)) from None
    delay = tables.delay
    return tables.corner, [int(code) for code in delay.codes], np.array(delay.rising), np.array(delay.falling)


def read_delay(run):
    """Delay against code from a run folder: the delay bench's own table, else the model's short table."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    if (run / "delay.json").is_file():
        corner, codes, rising, falling = bench_delay(run / "delay.json")
        source = BENCH
    elif (run / "tables.json").is_file():
        corner, codes, rising, falling = table_delay(run / "tables.json")
        source = TABLE
    else:
        raise PlotError(f"{run}: neither delay.json nor tables.json")
    codes = np.array(codes)
    if not (len(codes) == len(rising) == len(falling)) or len(codes) < 2:
        raise PlotError(f"{run}: codes, rising and falling differ in length")
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= CODES:
        raise PlotError(f"{run}: codes are not increasing inside 0 to {CODES - 1}")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise PlotError(f"{run}: a delay is not finite")
    return {"corner": corner, "codes": codes, "rising": rising, "falling": falling, "source": source}


def steps(curve):
    """Step per code against the upper code of each interval, rising and falling, in seconds."""
    codes = curve["codes"]
    return codes[1:], [np.diff(curve[edge]) / np.diff(codes) for edge in ("rising", "falling")]


def summary(curve):
    """Least delay, range and largest step per code over both edges, in seconds."""
    _, per_code = steps(curve)
    least = min(curve["rising"][0], curve["falling"][0])
    span = min(curve["rising"][-1] - curve["rising"][0], curve["falling"][-1] - curve["falling"][0])
    return {"least": least, "range": span, "step": max(step.max() for step in per_code),
            "least_step": min(step.min() for step in per_code)}


def caption(curves):
    """Which corners came from which source, for the title."""
    parts = []
    for source in (BENCH, TABLE):
        corners = [curve["corner"] for curve in curves if curve["source"] == source]
        if corners:
            parts.append(f"{', '.join(corners)} from the {source}")
    return "; ".join(parts)


# FIGURE

def save(figure, path):
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.quantize(colors=64).save(path, optimize=True)
    plt.close(figure)


def draw(curves, out):
    figure, (axis, step_axis) = plt.subplots(2, 1, figsize=(7.0, 6.6), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    for curve in curves:
        colour = COLOURS.get(curve["corner"])
        figures = summary(curve)
        marker = "." if curve["source"] == TABLE else None
        step = "largest step" if curve["source"] == BENCH else "steepest table interval"
        axis.plot(curve["codes"], curve["rising"] * 1e12, color=colour, marker=marker, markersize=3,
                  label=f"{curve['corner']} rising: {figures['range'] * 1e12:.0f} ps range, {step} "
                        f"{figures['step'] * 1e12:.2f} ps a code")
        axis.plot(curve["codes"], curve["falling"] * 1e12, color=colour, linestyle="--", marker=marker,
                  markersize=3, label=f"{curve['corner']} falling")
        upper, (rising, falling) = steps(curve)
        step_axis.plot(upper, rising * 1e12, color=colour, marker=marker, markersize=3, linewidth=0.8,
                       label=f"{curve['corner']}: {figures['least_step'] * 1e12:.2f} to "
                             f"{figures['step'] * 1e12:.2f} ps")
        step_axis.plot(upper, falling * 1e12, color=colour, linestyle="--", marker=marker, markersize=3,
                       linewidth=0.8)
    axis.set_xlim(0, CODES - 1)
    axis.set_ylabel("DRAM strobe edge to ck at the slicers (ps)")
    corners = " ".join(curve["corner"] for curve in curves)
    axis.set_title(f"Strobe delay against code, {corners}, schematic\n{caption(curves)}", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    # room above the steps for the legend
    highest = max(summary(curve)["step"] for curve in curves) * 1e12
    lowest = min(summary(curve)["least_step"] for curve in curves) * 1e12
    step_axis.set_ylim(min(lowest, 0.0) - 0.5, highest * 1.45)
    step_axis.axhline(0.0, color="black", linewidth=0.6)
    step_axis.set_xlabel("delay code")
    step_axis.set_ylabel("step from the code below (ps)")
    step_axis.legend(fontsize=7, loc="upper center", ncol=3, title="step, rising solid, falling dashed",
                     title_fontsize=7)
    step_axis.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strobe delay against code from delay or model run folders.")
    parser.add_argument("runs", nargs="+", help="run folders (spec/delay/CORNER or spec/model/CORNER), one a corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        curves = [read_delay(run) for run in args.runs]
        corners = [curve["corner"] for curve in curves]
        if len(set(corners)) != len(corners):
            raise PlotError(f"corners {corners}: one run folder a corner")
        draw(curves, args.out)
    except PlotError as error:
        print(f"plot_delay: {error}", file=sys.stderr)
        return 1
    for curve in curves:
        figures = summary(curve)
        print(f"{curve['corner']}_source = {'bench' if curve['source'] == BENCH else 'table'}")
        for name, value in figures.items():
            print(f"{curve['corner']}_{name}_ps = {value * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
