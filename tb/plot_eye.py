"""Eye at the slicer input from a lane run's read deck, folded on the strobe edges that reach the slicers."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import superposition  # noqa: E402
from tb import lane, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the lane's run folder, holding read0.dat")
    parser.add_argument("--first-data", type=int, required=True, help="first_data printed by that run")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", required=True)
    parser.add_argument("--deck", type=int, default=0, help="which read deck")
    parser.add_argument("--bursts", type=int, nargs="*", default=list(range(lane.BURSTS)))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    data = measure.read_wrdata(Path(args.run) / f"read{args.deck}.dat", ["v(near_v)", "v(ck)", "v(gate)", "v(ref_lo)", "v(ref_hi)"])
    t, pad = data["time"], data["v(near_v)"]
    victim, _ = superposition.pattern_bits(lane.READ_DECKS * lane.BURSTS * lane.BURST_BITS)
    offset = args.first_data
    rises = measure.crossings(t, data["v(gate)"], args.vdd / 2, "rise")
    falls = measure.crossings(t, data["v(gate)"], args.vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    low, high = np.median(data["v(ref_lo)"]), np.median(data["v(ref_hi)"])

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    span = np.linspace(-lane.UI, lane.UI, 201)
    for burst in args.bursts:
        sent = lane.burst_bits(victim, args.deck, burst)
        edges = measure.crossings(t, data["v(ck)"], args.vdd / 2, "both")
        edges = edges[(edges > rises[burst]) & (edges < falls[burst] + lane.TAIL)]
        for index in range(1, len(sent)):
            decision = index + offset
            if decision >= len(edges):
                break
            trace = measure.sample(t, pad, edges[decision] + span)
            colour = "tab:red" if sent[index - 1] else "tab:blue"
            axes.plot(span * 1e12, trace * 1e3, color=colour, linewidth=0.4, alpha=0.5)
    axes.axhline(high * 1e3, color="tab:red", linestyle="--", linewidth=1, label="threshold after a 1")
    axes.axhline(low * 1e3, color="tab:blue", linestyle="--", linewidth=1, label="threshold after a 0")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the strobe edge at the slicer (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=32).save(args.out, optimize=True)


if __name__ == "__main__":
    main()
