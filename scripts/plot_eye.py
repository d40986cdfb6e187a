#!/usr/bin/env python3
"""Eye of the differential CTLE output from a lane run folder or an eye bench run folder."""
import argparse
import json
import pathlib
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from scripts import waves  # noqa: E402

UI_PS = 125.0
SKIP_PS = 2000.0


def fold(time_ps, value, ui_ps=UI_PS, skip_ps=SKIP_PS, count=None):
    """Traces of two unit intervals each, starting every UI after skip_ps, count of them at most."""
    grid = np.arange(0.0, 2 * ui_ps, 1.0)
    starts = np.arange(skip_ps, time_ps[-1] - 2 * ui_ps, ui_ps)[:count]
    if starts.size == 0:
        raise ValueError("the record is too short for an eye")
    return grid, np.array([np.interp(start + grid, time_ps, value) for start in starts])


def lane_eye(run):
    """Lane run: the whole record after the start, annotated with the bit errors."""
    time, vectors = waves.read_wrdata(run / "lane" / "eye.txt", 2)
    result = json.loads((run / "lane" / "result.json").read_text())
    grid, traces = fold(time * 1e12, (vectors[0] - vectors[1]) * 1e3)
    note = f"{result['bits']} PRBS7 bits compared, {result['errors']} errors"
    return grid, traces, note


def bench_eye(run):
    """Eye bench run: the judged bits only, with the eye centre in the middle of the plot."""
    time, vectors = waves.read_wrdata(run / "eye.txt", 2)
    result = json.loads((run / "result.json").read_text())
    start = result["skip_ps"] + result["centre_ps"] - UI_PS
    grid, traces = fold(time * 1e12, (vectors[0] - vectors[1]) * 1e3, skip_ps=start,
                        count=result["bits"])
    note = (f"{result['bits']} PRBS7 bits: {result['height_mv']:.0f} mV high, "
            f"{result['width_ui']:.2f} UI wide, {result['width_20mv_ui']:.2f} UI at +-20 mV")
    return grid, traces, note


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="lane run folder (holds lane/eye.txt) or eye bench run folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "lane_eye_tt.png"))
    parser.add_argument("--label", required=True, help="names the run in the figure")
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    grid, traces, note = lane_eye(run) if (run / "lane").is_dir() else bench_eye(run)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(grid, traces.T, color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("CTLE output (mV, differential)")
    axes.set_title(textwrap.fill(args.label, 64), fontsize=8)
    low, high = traces.min(), traces.max()
    axes.set_ylim(low - 0.2 * (high - low), high + 0.05 * (high - low))
    axes.text(0.01, 0.02, note, transform=axes.transAxes, fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
