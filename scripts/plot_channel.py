#!/usr/bin/env python3
"""Plot |S21| of a finished channel bench run."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from scripts import channel, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent


def plot(run_dir, out, label):
    freq, (real, imag) = waves.read_wrdata(pathlib.Path(run_dir) / channel.AC_FILE, 2)
    s21 = real + 1j * imag
    loss = channel.insertion_loss_db(freq, s21)
    shown = freq <= 16e9

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(freq[shown] / 1e9, 20 * np.log10(np.abs(s21[shown])), color="tab:blue")
    axes.plot([channel.LOSS_FREQUENCY / 1e9], [-loss], "o", color="tab:red")
    axes.annotate(f"{-loss:.2f} dB at 4 GHz", (channel.LOSS_FREQUENCY / 1e9, -loss),
                  xytext=(10, 8), textcoords="offset points")
    axes.set_xlim(0, 16)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(label, fontsize=10)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of scripts/channel.py (its run/ subfolder)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "channel_loss.png"))
    args = parser.parse_args()
    label = f"channel bench, ngspice AC run at {args.corner}, 100 ohm ports, pads excluded"
    plot(args.run, args.out, label)


if __name__ == "__main__":
    main()
