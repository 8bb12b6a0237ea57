#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import superposition  # noqa: E402
from tb import lane, measure, spice  # noqa: E402

SPAN_POINTS = 313  # samples each side of the strobe edge, about 0.5 ps apart
HEIGHT_AGREEMENT = 0.1e-3  # the worst panel against the eye_mv that the run printed
THRESHOLD_AGREEMENT = 1e-3
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class PlotError(RuntimeError):
    pass


# RUN FOLDER

def run_figures(path):
    """The name = value lines that a bench printed; any other line means the run did not finish cleanly."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise PlotError(f"{path}:{number}: not a 'name = value' line: {line.strip()[:80]}")
        name, value = match.groups()
        figures[name] = float(value) if re.fullmatch(NUMBER, value) else value
    return figures


def run_corner(path):
    """Corner name and core supply from the deck header that signoff wrote."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text().splitlines()
    corner = re.fullmatch(r"\*\s*(\S+)\s*", lines[0]) if lines else None
    vdd = [re.fullmatch(rf"\.param\s+vdd\s*=\s*({NUMBER})\s*", line) for line in lines]
    vdd = [match.group(1) for match in vdd if match]
    if corner is None or len(vdd) != 1:
        raise PlotError(f"{path}: no corner title line or no single '.param vdd'")
    return corner.group(1), float(vdd[0])


# SAMPLES

def offsets():
    return np.arange(-SPAN_POINTS, SPAN_POINTS + 1) * (spice.UI / SPAN_POINTS)


def deck_samples(path, vdd, first_data, deck, span):
    """Slicer input around every data decision of one read deck, chosen as the lane bench chooses them."""
    data = measure.read_wrdata(path, ["v(near_v)", "v(ck)", "v(gate)", "v(ref_lo)", "v(ref_hi)"])
    t, pad = data["time"], data["v(near_v)"]
    victim, _ = superposition.pattern_bits(lane.READ_DECKS * lane.BURSTS * lane.BURST_BITS)
    rises = measure.crossings(t, data["v(gate)"], vdd / 2, "rise")
    falls = measure.crossings(t, data["v(gate)"], vdd / 2, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    if len(rises) != lane.BURSTS or len(falls) != lane.BURSTS:
        raise PlotError(f"{path}: the gate did not open and close once a burst")
    edges_all = measure.crossings(t, data["v(ck)"], vdd / 2, "both")

    times, bits, previous = [], [], []
    for burst in range(lane.BURSTS):
        sent = lane.burst_bits(victim, deck, burst)
        edges = edges_all[(edges_all > rises[burst]) & (edges_all < falls[burst] + lane.TAIL)]
        if edges.size == 0 or measure.sample(t, data["v(ck)"], [edges[0] + 20e-12])[0] < vdd / 2:
            raise PlotError(f"{path}: the first gated strobe edge at the slicers is not a rising one")
        for index in range(1, len(sent)):
            decision = index + first_data
            if decision >= len(edges):
                break
            times.append(edges[decision])
            bits.append(sent[index])
            previous.append(sent[index - 1])
    if not times:
        raise PlotError(f"{path}: no data decision inside the gate")
    times = np.array(times)
    traces = measure.sample(t, pad, times[:, None] + span[None, :])
    thresholds = (float(np.median(data["v(ref_lo)"])), float(np.median(data["v(ref_hi)"])))
    return {"traces": traces, "bits": np.array(bits), "previous": np.array(previous), "thresholds": thresholds}


def read_eye(run):
    """Samples of every read deck in a lane run folder, with the corner and what the run printed."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    corner, vdd = run_corner(run / "header.spice")
    figures = run_figures(run / "command.log")
    for name in ("first_data", "lane", "eye_mv"):
        if not isinstance(figures.get(name), float):
            raise PlotError(f"{run / 'command.log'}: no numeric {name}; the lane bench did not finish")
    span = offsets()
    try:
        decks = [deck_samples(run / f"read{deck}.dat", vdd, int(figures["first_data"]), deck, span)
                 for deck in range(lane.READ_DECKS)]
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    thresholds = decks[0]["thresholds"]
    if any(abs(a - b) > THRESHOLD_AGREEMENT for deck in decks for a, b in zip(deck["thresholds"], thresholds)):
        raise PlotError(f"{run}: the read decks disagree on the thresholds")
    return {
        "corner": corner, "lane": int(figures["lane"]), "eye_mv": figures["eye_mv"], "span": span,
        "thresholds": thresholds,
        **{key: np.concatenate([deck[key] for deck in decks]) for key in ("traces", "bits", "previous")},
    }


# OPENINGS

def opening(span, traces, bits, threshold):
    """Eye against one threshold: twice the nearer level's distance at the sampling instant, and the span of
    sampling offsets around it over which both levels stay on their own side."""
    bits = np.asarray(bits).astype(bool)
    if bits.all() or not bits.any():
        raise PlotError("an eye needs both ones and zeros")
    margin = np.minimum(traces[bits].min(axis=0) - threshold, threshold - traces[~bits].max(axis=0))
    centre = int(np.argmin(np.abs(span)))
    if span[centre] != 0:
        raise PlotError("the offsets do not hold the sampling instant")
    if margin[centre] <= 0:
        return {"height": 2 * margin[centre], "left": 0.0, "right": 0.0, "threshold": threshold}
    sides = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < len(span) and margin[index + step] > 0:
            index += step
        if not 0 <= index + step < len(span):
            raise PlotError("the eye stays open across the whole span")
        inside, outside = margin[index], margin[index + step]
        sides.append(span[index] + (span[index + step] - span[index]) * inside / (inside - outside))
    return {"height": 2 * margin[centre], "left": sides[0], "right": sides[1], "threshold": threshold}


def conditioned_openings(span, traces, bits, previous, thresholds):
    """The eye after a 0 against the low threshold, and after a 1 against the high one."""
    previous = np.asarray(previous).astype(bool)
    bits = np.asarray(bits)
    low, high = thresholds
    return [opening(span, traces[~previous], bits[~previous], low),
            opening(span, traces[previous], bits[previous], high)]


def worst(openings):
    return min(openings, key=lambda item: item["height"])


# FIGURE

def save(figure, path):
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.quantize(colors=256).save(path, optimize=True)
    plt.close(figure)


def draw(eye, out):
    span_ps = eye["span"] * 1e12
    openings = conditioned_openings(eye["span"], eye["traces"], eye["bits"], eye["previous"], eye["thresholds"])
    if abs(worst(openings)["height"] * 1e3 - eye["eye_mv"]) > HEIGHT_AGREEMENT * 1e3:
        raise PlotError(f"worst eye {worst(openings)['height'] * 1e3:.2f} mV, the run printed "
                        f"eye_mv = {eye['eye_mv']:.2f}: the decisions were not chosen as the bench chose them")

    figure, axes = plt.subplots(1, 2, figsize=(9.0, 4.0), dpi=100, sharey=True)
    previous = eye["previous"].astype(bool)
    for axis, condition, name, item in zip(axes, (False, True), ("ref_lo", "ref_hi"), openings):
        chosen = previous == condition
        for trace, bit in zip(eye["traces"][chosen], eye["bits"][chosen]):
            axis.plot(span_ps, trace * 1e3, color="tab:red" if bit else "tab:blue", linewidth=0.4, alpha=0.35)
        level = item["threshold"] * 1e3
        axis.axhline(level, color="black", linestyle="--", linewidth=1)
        axis.axvline(0, color="grey", linewidth=0.6)

        # opening marks
        half = item["height"] / 2 * 1e3
        axis.annotate("", (0, level - half), (0, level + half),
                      arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1.2})
        axis.annotate("", (item["left"] * 1e12, level), (item["right"] * 1e12, level),
                      arrowprops={"arrowstyle": "<->", "color": "darkgreen", "linewidth": 1.2})
        axis.set_title(f"after a {int(condition)}, against {name} = {level:.1f} mV\n"
                       f"height {item['height'] * 1e3:.1f} mV, width "
                       f"{(item['right'] - item['left']) / spice.UI:.3f} UI", fontsize=9)
        axis.set_xlabel("time from the strobe edge at the slicer (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input (mV)")
    axes[1].legend(handles=[plt.Line2D([], [], color="tab:red", label="bit 1"),
                            plt.Line2D([], [], color="tab:blue", label="bit 0"),
                            plt.Line2D([], [], color="black", linestyle="--", label="threshold")],
                   fontsize=7, loc="lower left")
    figure.suptitle(f"Read eye at the slicer input, {eye['corner']}, lane {eye['lane']}, schematic", fontsize=10)
    figure.tight_layout()
    save(figure, out)
    return openings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read eye of a lane run, after a 0 and after a 1.")
    parser.add_argument("run", help="lane run folder (spec/lane/CORNER) holding read*.dat and command.log")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        eye = read_eye(args.run)
        openings = draw(eye, args.out)
    except PlotError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    for name, item in zip(("after_0", "after_1"), openings):
        print(f"{name}_height_mv = {item['height'] * 1e3:.3f}")
        print(f"{name}_width_ui = {(item['right'] - item['left']) / spice.UI:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
