#!/usr/bin/env python3
"""Eye at the CTLE output at one corner, from benches/eye.sp."""
import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import char_ctle, prbs, spice_env, transmitter, waves  # noqa: E402

DECK = ROOT / "benches" / "eye.sp"
BLOCKS = ["rx_term", "rx_ctle", "sampler", "trim_dac"]
UI_PS = transmitter.UI_PS
WAVE_FILE = "eye.txt"
RESULT_FILE = "result.json"

LEAD_BITS = 16
JUDGED_BITS = prbs.PERIOD
TAIL_BITS = 8
BAND_MV = 20.0

TX_START_PS = 100.0
SAMPLERS = 16
CLOCK_PERIOD_PS = 4 * UI_PS
PHASE_STEP_PS = CLOCK_PERIOD_PS / SAMPLERS
CLOCK_EDGE_PS = 20.0
CLOCK_DRIVE_OHM = 100
# phase 0 starts 32.5 ps after the first launch, which puts a clock's mid-supply crossing
# 5 ps after the eye centre at ss 105 C, so that a decision kicks back where the eye is judged
CLOCK_START_PS = 32.5


def pattern():
    """PRBS7 from a lead-in through one whole period and the tail that the delay search reaches."""
    return prbs.prbs7(LEAD_BITS + JUDGED_BITS + TAIL_BITS)


def stimulus_lines(bits):
    points = transmitter.pwl_points(bits, start_ps=TX_START_PS)
    return ["* far end, prbs7 at 8 Gb/s", *transmitter.far_end(points)]


def clock_lines(samplers=SAMPLERS, start_ps=CLOCK_START_PS):
    """Sampler clocks at 2 GHz, phase k delayed k steps, each through its driver's resistance."""
    high_ps = CLOCK_PERIOD_PS / 2 - CLOCK_EDGE_PS
    lines = ["* sampler clocks, 2 GHz, 31.25 ps apart"]
    for phase in range(samplers):
        delay = TX_START_PS + start_ps + phase * PHASE_STEP_PS
        lines.append(f"vclk{phase} clk{phase}_src 0 pulse(0 {{vdd}} {delay:.3f}p {CLOCK_EDGE_PS}p "
                     f"{CLOCK_EDGE_PS}p {high_ps:.3f}p {CLOCK_PERIOD_PS:.3f}p)")
        lines.append(f"rclk{phase} clk{phase}_src clk{phase} {CLOCK_DRIVE_OHM}")
    return lines


def tran_stop_ps(deck_text):
    found = re.search(r"^\.tran\s+\S+\s+([0-9.]+)p\b", deck_text, re.M | re.I)
    if not found:
        raise ValueError("the deck has no .tran line with a stop time in ps")
    return float(found.group(1))


def needed_stop_ps(delay_span_ps=char_ctle.DELAY_SPAN_PS):
    """Record length that puts every bit of one PRBS7 period inside the eye."""
    return (LEAD_BITS + JUDGED_BITS - 1) * UI_PS + delay_span_ps


def read_waveform(run_dir, stop_ps):
    time, (outp, outn) = waves.read_wrdata(pathlib.Path(run_dir) / WAVE_FILE, 2)
    time_ps = time * 1e12
    if time_ps[-1] < stop_ps - 0.5:
        raise RuntimeError(f"the run stopped at {time_ps[-1]:.1f} ps of {stop_ps:.1f} ps")
    return time_ps, (outp - outn) * 1e3


def judge(time_ps, diff_mv, bits):
    """Eye over exactly one PRBS7 period, skipping the settling bits before it."""
    judged = np.asarray(bits)[:LEAD_BITS + JUDGED_BITS]
    eye = char_ctle.eye_opening(time_ps, diff_mv, judged, skip_ps=LEAD_BITS * UI_PS,
                                band_mv=BAND_MV)
    if eye["bits"] != JUDGED_BITS:
        raise ValueError(f"the eye holds {eye['bits']} bits, not the {JUDGED_BITS} of one period")
    return eye


def log_figures(text):
    """ngspice's own analysis time and the clock edge from the log; a failed run raises."""
    if char_ctle.FAILED_RUN.search(text):
        raise RuntimeError("ngspice reported an error or stopped early")
    analysis = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", text, re.M)
    rise = re.search(r"^clock_rise_s\s*=\s*([0-9.eE+-]+)", text, re.M)
    if not analysis:
        raise RuntimeError("the log holds no rusage report")
    if not rise:
        raise RuntimeError("the clock edge was not measured")
    return {"analysis_s": float(analysis.group(1)), "clock_rise_ps": float(rise.group(1)) * 1e12}


def corner_files(args):
    """Run folder, corner header and cell netlist, from signoff's environment or made here."""
    temp = "" if args.temp is None else f"_{args.temp:g}c".replace("-", "m")
    out = args.out or ROOT / "build" / "eye_dev" / f"{args.corner}{temp}"
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, out, BLOCKS)
    for name, path in (("header.spice", header), ("cells.spice", netlist)):
        if path != run_dir / name:
            (run_dir / name).write_text(f'.include "{path}"\n')
    return run_dir, header


def run(run_dir):
    deck_text = DECK.read_text()
    stop_ps = tran_stop_ps(deck_text)
    if stop_ps < needed_stop_ps():
        raise ValueError(f"the deck stops at {stop_ps:g} ps, short of {needed_stop_ps():g} ps")
    bits = pattern()
    (run_dir / "stimulus.spice").write_text("\n".join(stimulus_lines(bits)) + "\n")
    (run_dir / "clocks.spice").write_text("\n".join(clock_lines()) + "\n")
    for stale in (WAVE_FILE, RESULT_FILE):
        (run_dir / stale).unlink(missing_ok=True)

    spice_env.spiceinit(run_dir)
    log = run_dir / "eye.log"
    code, cpu_s = spice_env.run_counted(["ngspice", "-b", str(DECK)], run_dir, log)
    text = log.read_text(errors="replace")
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}: see {log}")
    figures = log_figures(text)

    time_ps, diff_mv = read_waveform(run_dir, stop_ps)
    eye = judge(time_ps, diff_mv, bits)
    result = {"height_mv": eye["height_mv"], "width_ui": eye["width_ui"],
              "width_20mv_ui": eye["width_band_ui"], "centre_ps": eye["delay_ps"],
              "bits": eye["bits"], "skip_ps": LEAD_BITS * UI_PS, "cpu_s": cpu_s, **figures}
    (run_dir / RESULT_FILE).write_text(json.dumps(result, indent=1))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss",
                        help="a locked corner or one of " + ", ".join(spice_env.CROSSED))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", help="run folder outside signoff")
    args = parser.parse_args()

    try:
        run_dir, header = corner_files(args)
        spice_env.check_corner(header)
        result = run(run_dir)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"eye bench failed: {error}")

    print(f"* eye bench in {run_dir}: {result['bits']} bits, centre {result['centre_ps']:.1f} ps")
    print(f"height_mv = {result['height_mv']:.2f}")
    print(f"width_ui = {result['width_ui']:.4f}")
    print(f"width_20mv_ui = {result['width_20mv_ui']:.4f}")
    print(f"clock_rise_ps = {result['clock_rise_ps']:.2f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    print(f"analysis_s = {result['analysis_s']:.1f}")


if __name__ == "__main__":
    main()
