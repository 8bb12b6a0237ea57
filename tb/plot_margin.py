#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import eye, margin, phy  # noqa: E402
from model import line as model_line  # noqa: E402
from model import tables as model_tables  # noqa: E402

AGREEMENT_UI = 1e-6  # the plotted margin against model.margin's own
RATE_FLOOR = 1e-18
COLOURS = ("tab:blue", "tab:orange")
STYLES = ("-", "--")


class PlotError(RuntimeError):
    pass


# RUN FOLDER

def read_run(run):
    """Tables and trained codes of a model bench run folder."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    for name in ("tables.json", "train.json"):
        if not (run / name).is_file():
            raise PlotError(f"{run / name}: missing")
    try:
        tables = model_tables.load(run / "tables.json")
        codes = margin.read_codes(run / "train.json")
    except (model_tables.TableError, margin.MarginError) as error:
        raise PlotError(str(error)) from None
    return tables, codes


# BATHTUBS

def bathtubs(tables, codes, skews=None, phase_step=margin.PHASE_STEP, line=None):
    """Error rate against sampling phase of the worst bit of each byte on each strobe edge, as model.margin
    builds it (jitter, aperture, trained thresholds with residual offsets, each byte's own line), with its
    window and trained phase."""
    pulse = tables.pulse
    offsets = margin.slicer_offsets()
    line = model_line.draw(tables.delay) if line is None else line
    skews = phy.default_skews() if skews is None else np.asarray(skews, dtype=float)
    eyes = margin.stat_eyes(tables, pulse, codes, offsets, skews, phase_step)
    phases = eyes.phases
    one_bit = eye.window_at(phases, eyes.one_bit)
    if one_bit is None:
        raise PlotError("the one-bit eye is shut at 1e-12")
    centre = (one_bit[0] + one_bit[1]) / 2
    curves = []
    for byte in range(margin.BYTES):
        trained_phases = margin.strobe_phases(tables, int(codes["dly_code"][byte]), centre, line, byte)
        for edge, name in enumerate(margin.EDGES):
            rates = eye.with_aperture(phases, eyes.trained[byte, edge], tables.slicer.aperture)
            window = eye.window_at(phases, rates, centre)
            curves.append({
                "byte": byte, "edge": name, "rates": rates, "window": window, "phase": trained_phases[edge],
                "margin": eye.centred_margin(window, trained_phases[edge]),
            })
    return phases, curves


def worst(curves):
    return min(curves, key=lambda curve: curve["margin"])


# FIGURE

def save(figure, path):
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.quantize(colors=256).save(path, optimize=True)
    plt.close(figure)


def draw(tables, phases, curves, figures, out):
    ui = tables.ui
    figure, axis = plt.subplots(figsize=(7.0, 4.4), dpi=100)
    for curve in curves:
        colour, style = COLOURS[curve["byte"]], STYLES[margin.EDGES.index(curve["edge"])]
        label = (f"byte {curve['byte']} {curve['edge']}: margin {curve['margin'] / ui:.3f} UI "
                 f"({curve['margin'] * 1e12:.1f} ps)")
        axis.semilogy(phases * 1e12, np.maximum(curve["rates"], RATE_FLOOR), color=colour, linestyle=style,
                      linewidth=1.2, label=label)
        axis.axvline(curve["phase"] * 1e12, color=colour, linestyle=style, linewidth=0.8)
        if curve["window"] is not None:
            axis.plot(np.array(curve["window"]) * 1e12, [eye.TARGET_RATE] * 2, "|", color=colour, markersize=10)
    axis.axhline(eye.TARGET_RATE, color="black", linewidth=0.8)
    axis.text(phases[0] * 1e12, eye.TARGET_RATE * 3, "1e-12", fontsize=7)
    axis.set_ylim(RATE_FLOOR, 1)
    axis.set_xlabel("sampling phase from the launch of the bit (ps); vertical lines: trained phases")
    axis.set_ylabel("estimated error rate")
    axis.set_title(f"Read bathtub at 1e-12, worst bit of each byte, {tables.corner}, model\n"
                   f"timing margin {figures['margin_ui']:.3f} UI, twice the trained phase's distance to the "
                   "nearer edge of its window", fontsize=9)
    axis.legend(fontsize=7, loc="upper center")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub of the model's timing margin for a model run.")
    parser.add_argument("run", help="model run folder (spec/model/CORNER) holding tables.json and train.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        tables, codes = read_run(args.run)
        phases, curves = bathtubs(tables, codes)
        figures = margin.margin(tables, codes)
        if abs(worst(curves)["margin"] / tables.ui - figures["margin_ui"]) > AGREEMENT_UI:
            raise PlotError(f"plotted margin {worst(curves)['margin'] / tables.ui:.4f} UI against "
                            f"model.margin {figures['margin_ui']:.4f} UI")
        draw(tables, phases, curves, figures, args.out)
    except (PlotError, margin.MarginError, model_line.LineError, model_tables.TableError) as error:
        print(f"plot_margin: {error}", file=sys.stderr)
        return 1
    print(f"margin_ui = {figures['margin_ui']:.6g}")
    for curve in curves:
        print(f"margin_ui_byte{curve['byte']}_{curve['edge']} = {curve['margin'] / tables.ui:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
