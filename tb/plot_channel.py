#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot channel loss and crosstalk.")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)

    f_hz = np.linspace(10e6, 10e9, 400)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"chan10": "tab:blue", "chan13": "tab:red"}

    for index, (name, model) in enumerate(channel.build().items()):
        loss = 20 * np.log10(abs(model.victim_s21(f_hz)))
        first, third = model.fext(f_hz)
        fext = 20 * np.log10(np.maximum(abs(first), abs(third)))
        colour = colours.get(name)
        axis.plot(f_hz / 1e9, loss, color=colour, label=f"{name} |S21|")
        axis.plot(f_hz / 1e9, fext, color=colour, linestyle="--", label=f"{name} FEXT")

        # nyquist markers
        at_nyquist = [-model.loss_db(), model.fext_db()]
        axis.plot([channel.NYQUIST_HZ / 1e9] * 2, at_nyquist, "o", color=colour, markersize=4)
        axis.annotate(f"{at_nyquist[0]:.1f} dB", (channel.NYQUIST_HZ / 1e9, at_nyquist[0]),
                      textcoords="offset points", xytext=(6, 5 if index == 0 else -12), fontsize=8, color=colour)

    axis.axvline(channel.NYQUIST_HZ / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, 10)
    axis.set_ylim(-60, 2)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("Channel victim loss and far-end crosstalk, 40 ohm ports with 150 fF pads", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
