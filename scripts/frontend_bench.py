#!/usr/bin/env python3
"""Line leak at the sampler inputs under cal_short, from benches/frontend.sp."""
import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import char_ctle, eye_bench, spice_env, transmitter, waves  # noqa: E402

DECK = ROOT / "benches" / "frontend.sp"
BLOCKS = ["rx_term", "rx_ctle", "sampler", "trim_dac"]
UI_PS = transmitter.UI_PS
WAVE_FILE = "frontend.txt"
RESULT_FILE = "result.json"
TX_START_PS = 100.0
SETTLED_PS = 2000.0


def preamble(stop_ps):
    """1010 from the first bit until past the end of the run."""
    return [index % 2 for index in range(int(stop_ps // UI_PS) + 2)]


def stimulus_lines(stop_ps):
    points = transmitter.pwl_points(preamble(stop_ps), start_ps=TX_START_PS)
    return ["* far end, 1010 preamble at 8 Gb/s", *transmitter.far_end(points)]


def line_swing_mv(time_ps, rxp_v, rxn_v, start_ps, stop_ps):
    """Peak-to-peak differential swing at the pads over the same window."""
    grid = np.arange(start_ps, stop_ps, 0.5)
    diff = np.interp(grid, np.asarray(time_ps, dtype=float),
                     np.asarray(rxp_v, dtype=float) - np.asarray(rxn_v, dtype=float)) * 1e3
    return float(np.ptp(diff))


def check_log(text):
    if char_ctle.FAILED_RUN.search(text):
        raise RuntimeError("ngspice reported an error or stopped early")
    if not re.search(r"^Total analysis time \(seconds\) = [0-9.eE+-]+", text, re.M):
        raise RuntimeError("the log holds no rusage report")


def corner_files(args):
    temp = "" if args.temp is None else f"_{args.temp:g}c".replace("-", "m")
    out = args.out or ROOT / "build" / "frontend" / f"{args.corner}{temp}"
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, out, BLOCKS)
    for name, path in (("header.spice", header), ("cells.spice", netlist)):
        if path != run_dir / name:
            (run_dir / name).write_text(f'.include "{path}"\n')
    return run_dir, header


def run(run_dir):
    stop_ps = eye_bench.tran_stop_ps(DECK.read_text())
    if stop_ps < SETTLED_PS + 4 * eye_bench.CLOCK_PERIOD_PS:
        raise ValueError(f"the deck stops at {stop_ps:g} ps, too short for a settled window")
    (run_dir / "stimulus.spice").write_text("\n".join(stimulus_lines(stop_ps)) + "\n")
    (run_dir / "clocks.spice").write_text("\n".join(eye_bench.clock_lines()) + "\n")
    for stale in (WAVE_FILE, RESULT_FILE):
        (run_dir / stale).unlink(missing_ok=True)

    spice_env.spiceinit(run_dir)
    log = run_dir / "frontend.log"
    code, cpu_s = spice_env.run_counted(["ngspice", "-b", str(DECK)], run_dir, log)
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}: see {log}")
    check_log(log.read_text(errors="replace"))

    time, (outp, outn, rxp, rxn) = waves.read_wrdata(run_dir / WAVE_FILE, 4)
    time_ps = time * 1e12
    if time_ps[-1] < stop_ps - 0.5:
        raise RuntimeError(f"the run stopped at {time_ps[-1]:.1f} ps of {stop_ps:.1f} ps")
    result = char_ctle.cal_leak(time_ps, outp, outn, SETTLED_PS, stop_ps)
    result["line_mv"] = line_swing_mv(time_ps, rxp, rxn, SETTLED_PS, stop_ps)
    result["cpu_s"] = cpu_s
    (run_dir / RESULT_FILE).write_text(json.dumps(result, indent=1))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt",
                        help="a locked corner or one of " + ", ".join(spice_env.CROSSED))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args()

    try:
        run_dir, header = corner_files(args)
        spice_env.check_corner(header)
        result = run(run_dir)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"frontend bench failed: {error}")

    print(f"* frontend bench in {run_dir}: cal_short high, 1010 preamble, "
          f"{result['line_mv']:.1f} mVpp at the pads")
    print(f"leak_mv = {result['leak_mv']:.3f}")
    print(f"offset_mv = {result['offset_mv']:.3f}")
    print(f"common_mode_mv = {result['common_mode_mv']:.1f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
