#!/usr/bin/env python3
"""Pulse response, eye and enable settling of the front end, from the far-end transmitter to
the sampler inputs."""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts import prbs, spice_env, transmitter, trim_lines, waves  # noqa: E402

UI_PS = transmitter.UI_PS
CHANNEL = ROOT / "benches" / "channel_model.sp"
BLOCKS = ["rx_term", "rx_ctle", "sampler", "trim_dac"]
SAMPLERS = 16
MAX_STEP_PS = 2.0
WAVE_FILE = "front_end.txt"

DT_PS = 1.0
PULSE_LEAD_BITS = 16
ZERO_WINDOW_PS = 250.0
PULSE_SPAN_PS = 2000.0
STEADY_MV = 1.0

SKIP_PS = 2000.0
DELAY_SPAN_PS = 6 * UI_PS
DELAY_POINTS_PER_UI = 250
MIN_EYE_BITS = 8

FAILED_RUN = re.compile(r"^\s*(Error|error:)|simulation aborted|Timestep too small|"
                        r"doAnalyses|no such vector", re.M)


def line_points(bits):
    """Transmitter corner points (ps, V) of the positive side, starting from the mid level.

    The channel's coupling capacitors keep the charge of the operating point for microseconds.
    The source therefore starts at 0 V, the mean of a DC-free pattern, and moves to the first
    bit on its first edge.
    """
    points = transmitter.pwl_points(bits)
    return [(0.0, 0.0), (transmitter.EDGE_PS, points[0][1])] + [
        point for point in points[1:] if point[0] > transmitter.EDGE_PS]


def front_end_deck(header, netlist, bits, stop_ps, channel=CHANNEL, max_step_ps=MAX_STEP_PS):
    points = line_points(bits)
    # trims at zero, every select high
    selects = " ".join(["vdd_a"] * trim_lines.LINES)
    samplers = [f"xs{k} outp outn 0 q{k} qb{k} {selects} vdd_a 0 sampler" for k in range(SAMPLERS)]
    lines = [
        "* front end from the far-end transmitter to the sampler inputs",
        f".include {header}",
        f".include {netlist}",
        f".include {channel}",
        "",
        "vdda vdd_a 0 {vdd}",
        "",
        "* far end",
        *transmitter.far_end(points),
        "",
        "* termination and ctle",
        "xterm rxp rxn tap vdd_a 0 rx_term",
        "xctle rxp rxn tap outp outn vdd_a 0 vdd_a 0 rx_ctle",
        "cwrxp rxp 0 {0.15f*wire_scale}",
        "cwrxn rxn 0 {0.15f*wire_scale}",
        "cwtap tap 0 {0.15f*wire_scale}",
        "cwoutp outp 0 {2f*wire_scale}",
        "cwoutn outn 0 {2f*wire_scale}",
        "",
        "* samplers as input load with their clocks held low, because kickback is budgeted",
        "* apart from the eye",
        *samplers,
        "",
        f".tran {DT_PS}p {stop_ps}p 0 {max_step_ps}p",
        ".control",
        "run",
        f"wrdata {WAVE_FILE} v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(run_dir, name, text):
    run_dir = pathlib.Path(run_dir)
    (run_dir / name).write_text(text)
    spice_env.spiceinit(run_dir)
    log = run_dir / (pathlib.Path(name).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=run_dir, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0 or FAILED_RUN.search(log.read_text(errors="replace")):
        raise RuntimeError(f"ngspice failed in {run_dir}: see {log}")


def differential_mv(run_dir, stop_ps):
    time, (outp, outn) = waves.read_wrdata(pathlib.Path(run_dir) / WAVE_FILE, 2)
    time_ps = time * 1e12
    if time_ps[-1] < stop_ps - 0.5 * DT_PS:
        raise RuntimeError(f"the run stopped at {time_ps[-1]:.1f} ps of {stop_ps:.1f} ps")
    return time_ps, (outp - outn) * 1e3


def pulse_response(time_ps, diff_mv, launch_ps, dt_ps=DT_PS, span_ps=PULSE_SPAN_PS):
    """Settled zero level before launch_ps and the response after it, every dt_ps."""
    time_ps = np.asarray(time_ps, dtype=float)
    diff_mv = np.asarray(diff_mv, dtype=float)
    if time_ps.ndim != 1 or time_ps.shape != diff_mv.shape or time_ps.size < 2:
        raise ValueError("time and voltage must be equal-length vectors")
    if not (np.all(np.isfinite(time_ps)) and np.all(np.isfinite(diff_mv))):
        raise ValueError("the waveform holds a non-finite value")
    window = np.arange(launch_ps - ZERO_WINDOW_PS, launch_ps, dt_ps)
    before = waves.sample_at(time_ps, diff_mv, window)
    if before.size == 0:
        raise ValueError("no zeros were recorded before the pulse")
    if np.ptp(before) > STEADY_MV:
        raise ValueError(f"the zero level moves by {np.ptp(before):.2f} mV before the pulse")
    v_zero = float(np.mean(before))
    instants = launch_ps + dt_ps * np.arange(int(round(span_ps / dt_ps)))
    response = waves.sample_at(time_ps, diff_mv, instants) - v_zero
    return {"dt_ps": dt_ps, "v_zero_mv": v_zero, "p_mv": [float(value) for value in response]}


def measure_pulse(run_dir, header, netlist, channel=CHANNEL, max_step_ps=MAX_STEP_PS):
    tail_bits = math.ceil(PULSE_SPAN_PS / UI_PS) + 1
    bits = [0] * PULSE_LEAD_BITS + [1] + [0] * tail_bits
    launch_ps = PULSE_LEAD_BITS * UI_PS
    stop_ps = launch_ps + PULSE_SPAN_PS + DT_PS
    deck = front_end_deck(header, netlist, bits, stop_ps, channel, max_step_ps)
    run_deck(run_dir, "pulse.sp", deck)
    time_ps, diff_mv = differential_mv(run_dir, stop_ps)
    return pulse_response(time_ps, diff_mv, launch_ps)


def _open_interval(delays, margin):
    """Span of the longest run of positive margin, its ends interpolated to zero."""
    positive = margin > 0
    if not positive.any():
        return 0.0
    edges = np.flatnonzero(np.diff(np.concatenate(([0], positive.astype(np.int8), [0]))))
    starts, stops = edges[0::2], edges[1::2] - 1
    longest = int(np.argmax(stops - starts))
    first, last = starts[longest], stops[longest]
    if first == 0 or last == delays.size - 1:
        raise ValueError("the eye is open at the end of the delay search")

    def zero(i, j):
        return delays[i] + (delays[j] - delays[i]) * margin[i] / (margin[i] - margin[j])

    return zero(last, last + 1) - zero(first, first - 1)


def eye_opening(time_ps, diff_mv, bits, ui_ps=UI_PS, skip_ps=SKIP_PS, delay_span_ps=DELAY_SPAN_PS,
                band_mv=20.0):
    """Eye height at the best instant, and eye width at 0 mV and at +-band_mv, of a differential
    waveform.

    Bit k is launched at k * ui_ps and is looked for at every delay from 0 to delay_span_ps.
    Bits launched before skip_ps are left out, as are bits that some delay would look for
    beyond the record. The polarity with the larger height is kept and reported.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    diff_mv = np.asarray(diff_mv, dtype=float)
    bits = np.asarray(bits)
    if time_ps.ndim != 1 or time_ps.shape != diff_mv.shape or time_ps.size < 2:
        raise ValueError("time and voltage must be equal-length vectors")
    if not (np.all(np.isfinite(time_ps)) and np.all(np.isfinite(diff_mv))):
        raise ValueError("the waveform holds a non-finite value")
    if np.any(np.diff(time_ps) < 0):
        raise ValueError("time is not monotonic")
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a flat sequence of 0 and 1")
    if not (ui_ps > 0 and skip_ps >= 0 and delay_span_ps > ui_ps):
        raise ValueError("the unit interval, skip and delay span must be positive")
    if not band_mv >= 0:
        raise ValueError("the band around zero must not be negative")

    first = math.ceil(max(skip_ps, time_ps[0]) / ui_ps)
    last = min(bits.size - 1, math.floor((time_ps[-1] - delay_span_ps) / ui_ps))
    index = np.arange(first, last + 1)
    used = bits[index] if index.size else bits[:0]
    if used.size < MIN_EYE_BITS or used.min() == used.max():
        raise ValueError(f"{used.size} bits of one value or too few lie inside the record")

    step = ui_ps / DELAY_POINTS_PER_UI
    delays = np.arange(0.0, delay_span_ps + 0.5 * step, step)
    instants = index[:, None] * ui_ps + delays[None, :]
    samples = waves.sample_at(time_ps, diff_mv, instants.ravel()).reshape(instants.shape)
    ones = used == 1

    best = None
    for polarity in (1, -1):
        signed = polarity * samples
        low_one = signed[ones].min(axis=0)
        high_zero = signed[~ones].max(axis=0)
        height = low_one - high_zero
        centre = int(np.argmax(height))
        margin = np.minimum(low_one, -high_zero)
        if best is None or height[centre] > best["height"]:
            best = {"height": float(height[centre]), "delay": float(delays[centre]),
                    "margin": margin, "polarity": polarity}

    return {"height_mv": best["height"],
            "width_ui": float(_open_interval(delays, best["margin"]) / ui_ps),
            "width_band_ui": float(_open_interval(delays, best["margin"] - band_mv) / ui_ps),
            "delay_ps": best["delay"],
            "polarity": best["polarity"],
            "bits": int(used.size)}


def measure_eye(run_dir, header, netlist, bits=127, channel=CHANNEL, max_step_ps=MAX_STEP_PS):
    pattern = prbs.prbs7(bits)
    stop_ps = bits * UI_PS + DELAY_SPAN_PS + DT_PS
    deck = front_end_deck(header, netlist, pattern, stop_ps, channel, max_step_ps)
    run_deck(run_dir, "eye.sp", deck)
    time_ps, diff_mv = differential_mv(run_dir, stop_ps)
    return eye_opening(time_ps, diff_mv, pattern)


SETTLE_DECK = ROOT / "benches" / "settle.sp"
SETTLE_WAVE_FILE = "settle.txt"
ENABLE_PS = 2000.0
ENABLE_EDGE_PS = 20.0
CAL_PS = 4500.0
LEAK_START_PS = 5000.0
SETTLE_STOP_PS = 6000.0
SETTLED_SPAN_PS = 1000.0
SWING_TOLERANCE = 0.05
COMMON_MODE_TOLERANCE_MV = 10.0


def settle_files(run_dir, header, netlist, channel=CHANNEL):
    """The small files that benches/settle.sp includes: corner, cells, channel, 1010 data, and the
    ctle_en and cal_short steps."""
    run_dir = pathlib.Path(run_dir)
    bits = [index % 2 for index in range(int(SETTLE_STOP_PS // UI_PS) + 1)]
    points = transmitter.pwl_points(bits, start_ps=100.0)
    vdd = spice_env.header_vdd(header)
    enable = [(0.0, 0.0), (ENABLE_PS, 0.0), (ENABLE_PS + ENABLE_EDGE_PS, vdd)]
    short = [(0.0, 0.0), (CAL_PS, 0.0), (CAL_PS + ENABLE_EDGE_PS, vdd)]
    files = {
        "header.spice": [f".include {pathlib.Path(header).resolve()}"],
        "cells.spice": [f".include {pathlib.Path(netlist).resolve()}"],
        "channel_model.sp": [f".include {pathlib.Path(channel).resolve()}"],
        "stimulus.spice": ["* far end, 1010 at 8 Gb/s", *transmitter.far_end(points)],
        "enable.spice": ["* ctle_en from 0 to vdd, then cal_short",
                         f"venable enable_src 0 pwl({transmitter.pwl_text(enable)})",
                         f"vcal cal_src 0 pwl({transmitter.pwl_text(short)})"],
    }
    for name, lines in files.items():
        (run_dir / name).write_text("\n".join(lines) + "\n")


def settle_time(time_ps, outp_v, outn_v, enable_ps, ui_ps=UI_PS, settled_span_ps=SETTLED_SPAN_PS,
                swing_tolerance=SWING_TOLERANCE, common_mode_tolerance_mv=COMMON_MODE_TOLERANCE_MV):
    """Settling of the CTLE output after its enable, on 1010 data.

    Swing (peak to peak of the differential output) and common mode are taken over each
    pattern period of two bits from the enable on. The settled values are the means over
    the last settled_span_ps, which must itself be flat. The settling time runs from the
    enable to the end of the last period whose swing or common mode lies outside its
    tolerance. The envelope is each period's swing as a fraction of the settled swing.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    outp = np.asarray(outp_v, dtype=float)
    outn = np.asarray(outn_v, dtype=float)
    if time_ps.ndim != 1 or outp.shape != time_ps.shape or outn.shape != time_ps.shape:
        raise ValueError("time and both outputs must be equal-length vectors")
    if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise ValueError("the waveform holds a non-finite value")
    period = 2.0 * ui_ps
    count = int((time_ps[-1] - enable_ps) // period)
    settled_count = int(round(settled_span_ps / period))
    if enable_ps < time_ps[0] or count < 2 * settled_count:
        raise ValueError("the record must hold the enable and twice the settled span after it")

    grid = np.arange(enable_ps, enable_ps + count * period, 1.0)
    diff = np.interp(grid, time_ps, outp - outn).reshape(count, -1) * 1e3
    common = np.interp(grid, time_ps, (outp + outn) / 2.0).reshape(count, -1) * 1e3
    swing = diff.max(axis=1) - diff.min(axis=1)
    level = common.mean(axis=1)
    final_swing = float(np.mean(swing[-settled_count:]))
    final_level = float(np.mean(level[-settled_count:]))
    if final_swing <= 0:
        raise ValueError("the output carries no swing")
    swing_off = np.abs(swing / final_swing - 1.0) > swing_tolerance
    level_off = np.abs(level - final_level) > common_mode_tolerance_mv
    if swing_off[-settled_count:].any() or level_off[-settled_count:].any():
        raise ValueError("the output has not settled by the end of the record")
    outside = np.flatnonzero(swing_off | level_off)
    settle = 0.0 if outside.size == 0 else float((outside[-1] + 1) * period)
    last = int(outside[-1]) + 2 if outside.size else 1
    return {"time_ps": settle, "swing_mv": final_swing, "common_mode_mv": final_level,
            "swing_tolerance": swing_tolerance, "common_mode_tolerance_mv": common_mode_tolerance_mv,
            "envelope_dt_ps": period, "envelope": [float(value) for value in swing[:last] / final_swing]}


def measure_settle(run_dir, header, netlist, channel=CHANNEL):
    """Settling of the CTLE output at the corner, from benches/settle.sp."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    settle_files(run_dir, header, netlist, channel)
    (run_dir / SETTLE_WAVE_FILE).unlink(missing_ok=True)
    spice_env.spiceinit(run_dir)
    log = run_dir / "settle.log"
    code, cpu_s = spice_env.run_counted(["ngspice", "-b", str(SETTLE_DECK)], run_dir, log)
    if code != 0 or FAILED_RUN.search(log.read_text(errors="replace")):
        raise RuntimeError(f"ngspice failed in {run_dir}: see {log}")
    time, (outp, outn, _, _) = waves.read_wrdata(run_dir / SETTLE_WAVE_FILE, 4)
    time_ps = time * 1e12
    if time_ps[-1] < SETTLE_STOP_PS - 0.5 * DT_PS:
        raise RuntimeError(f"the settle run stopped at {time_ps[-1]:.1f} ps")
    enabled = time_ps <= CAL_PS
    result = settle_time(time_ps[enabled], outp[enabled], outn[enabled],
                         ENABLE_PS + ENABLE_EDGE_PS / 2)
    result.update(leak_ratio(time_ps, outp, outn))
    result["cpu_s"] = cpu_s
    return result


def cal_leak(time_ps, outp_v, outn_v, start_ps, stop_ps):
    """Largest excursion of the differential sampler input from its own mean between start_ps
    and stop_ps, with that mean (the static offset) and the common mode, in mV.

    Under cal_short the excursion is the line's leak; the static offset is the CTLE's own,
    which offset calibration has to see, so it does not count.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    outp = np.asarray(outp_v, dtype=float)
    outn = np.asarray(outn_v, dtype=float)
    if time_ps.ndim != 1 or outp.shape != time_ps.shape or outn.shape != time_ps.shape:
        raise ValueError("time and both inputs must be equal-length vectors")
    if not (np.all(np.isfinite(time_ps)) and np.all(np.isfinite(outp))
            and np.all(np.isfinite(outn))):
        raise ValueError("the waveform holds a non-finite value")
    if np.any(np.diff(time_ps) < 0):
        raise ValueError("time is not monotonic")
    if not time_ps[0] <= start_ps < stop_ps <= time_ps[-1]:
        raise ValueError(f"the window {start_ps:g} to {stop_ps:g} ps lies outside the record")
    if stop_ps - start_ps < 2 * UI_PS:
        raise ValueError("the window is shorter than one period of the preamble")

    # a uniform grid, so that the simulator's steps do not weight the mean
    grid = np.arange(start_ps, stop_ps, 0.5)
    diff_mv = np.interp(grid, time_ps, outp - outn) * 1e3
    common_mv = np.interp(grid, time_ps, outp + outn) * 0.5e3
    offset = float(np.mean(diff_mv))
    return {"leak_mv": float(np.max(np.abs(diff_mv - offset))), "offset_mv": offset,
            "common_mode_mv": float(np.mean(common_mv))}


def leak_ratio(time_ps, outp_v, outn_v):
    """Leak under cal_short against the settled swing just before cal_short rose, both as the
    largest excursion from their own mean on the same 1010 data."""
    line = cal_leak(time_ps, outp_v, outn_v, CAL_PS - SETTLED_SPAN_PS, CAL_PS)
    leak = cal_leak(time_ps, outp_v, outn_v, LEAK_START_PS, SETTLE_STOP_PS)
    if line["leak_mv"] <= 0:
        raise ValueError("the output carries no swing before cal_short")
    return {"leak_mv": leak["leak_mv"], "leak_offset_mv": leak["offset_mv"],
            "leak_common_mode_mv": leak["common_mode_mv"], "line_excursion_mv": line["leak_mv"],
            "leak_ratio": leak["leak_mv"] / line["leak_mv"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bench", choices=["pulse", "eye", "settle", "both"], default="both")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--channel", default=str(CHANNEL))
    parser.add_argument("--max-step", type=float, default=MAX_STEP_PS)
    args = parser.parse_args()

    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = out / "header.spice", out / "cells.spice"
    header.write_text(spice_env.header(args.corner, args.temp))
    includes = [f".include {ROOT / 'circuits' / (name + '.sp')}\n" for name in BLOCKS]
    netlist.write_text("".join(includes))
    channel = pathlib.Path(args.channel).resolve()

    results = {}
    if args.bench in ("pulse", "both"):
        folder = out / "pulse"
        folder.mkdir(exist_ok=True)
        results["pulse"] = measure_pulse(folder, header, netlist, channel, args.max_step)
    if args.bench in ("eye", "both"):
        folder = out / "eye"
        folder.mkdir(exist_ok=True)
        results["eye"] = measure_eye(folder, header, netlist, args.bits, channel, args.max_step)
    if args.bench == "settle":
        folder = out / "settle"
        results["settle"] = measure_settle(folder, header, netlist, channel)
    (out / "front_end.json").write_text(json.dumps(results, indent=1))
    for name, result in results.items():
        shown = {key: value for key, value in result.items() if key != "p_mv"}
        print(name, json.dumps(shown))


if __name__ == "__main__":
    main()
