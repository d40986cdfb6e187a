#!/usr/bin/env python3
"""Sampler offset and trim characterisation on slow input ramps."""
import argparse
import json
import pathlib
import re
import resource
import subprocess

import numpy as np

from scripts import spice_env, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD_PS = 500.0
VCM = 0.5
SOURCE_OHM = 200
CLOCK_OHM = 100
CODES = tuple(range(-31, 32))
NOMINAL_LSB_MV = 3.1
LOG_ERRORS = re.compile(r"error|abort|timestep too small|no convergence", re.I)


def decision_crossing(inputs_mv, decisions, window=2):
    """Input where the ones density crosses 50%, interpolated between decisions."""
    inputs = np.asarray(inputs_mv, dtype=float)
    bits = np.asarray(decisions, dtype=float)
    if inputs.ndim != 1 or inputs.shape != bits.shape:
        raise ValueError("inputs and decisions must be vectors of equal length")
    if inputs.size < 2 * window or not np.all(np.isfinite(inputs)):
        raise ValueError("too few or non-finite inputs")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(inputs, kind="stable")
    inputs, bits = inputs[order], bits[order]
    kernel = np.ones(window) / window
    density = np.convolve(bits, kernel, mode="valid") - 0.5
    place = np.convolve(inputs, kernel, mode="valid")
    if density[0] >= 0 and density[-1] <= 0 and density[0] > density[-1]:
        raise ValueError("ones density falls with input: q and qb swapped")
    if density[0] > 0 or density[-1] < 0 or density[0] == density[-1]:
        raise ValueError("no 50% crossing inside the ramp")

    # first and last crossing, averaged where the decisions chatter
    found = []
    for index in range(density.size):
        if density[index] == 0:
            found.append(place[index])
        elif index + 1 < density.size and density[index] * density[index + 1] < 0:
            d0, d1 = density[index], density[index + 1]
            x0, x1 = place[index], place[index + 1]
            found.append(x0 - d0 * (x1 - x0) / (d1 - d0))
    found = [found[0], found[-1]]
    return float(np.mean(found))


def crossing_bracket(inputs_mv, decisions):
    """Last input decided 0 and first decided 1 around the crossing."""
    inputs = np.asarray(inputs_mv, dtype=float)
    bits = np.asarray(decisions)
    center = decision_crossing(inputs, bits)
    below = inputs[(inputs <= center) & (bits == 0)]
    above = inputs[(inputs >= center) & (bits == 1)]
    low = below.max() if below.size else inputs.min()
    high = above.min() if above.size else inputs.max()
    return float(low), float(high)


def worst_offset(values_mv):
    """Largest magnitude among the offsets."""
    values = np.asarray(values_mv, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite offsets")
    return float(np.max(np.abs(values)))


def raw_sigma(values_mv):
    values = np.asarray(values_mv, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite offsets")
    return float(np.std(values, ddof=1))


def trim_lsb(codes, offsets_mv):
    """Least-squares slope of offset against signed code, mV per code."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets_mv, dtype=float)
    if codes.shape != offsets.shape or np.unique(codes).size < 2:
        raise ValueError("need offsets at two or more distinct codes")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("non-finite offset")
    slope, _ = np.polyfit(codes, offsets, 1)
    return float(slope)


def expand_trim(codes, offsets_mv):
    """Offsets at every signed code -31..31, linear between measured codes and beyond the end ones."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets_mv, dtype=float)
    order = np.argsort(codes)
    codes, offsets = codes[order], offsets[order]
    if codes.size < 2 or np.any(np.diff(codes) == 0):
        raise ValueError("need two or more distinct codes")
    full = np.array(CODES, dtype=float)
    values = np.interp(full, codes, offsets)
    low, high = full < codes[0], full > codes[-1]
    values[low] = offsets[0] + (full[low] - codes[0]) * (offsets[1] - offsets[0]) / (codes[1] - codes[0])
    values[high] = offsets[-1] + (full[high] - codes[-1]) * (offsets[-1] - offsets[-2]) / (codes[-1] - codes[-2])
    return values.tolist()


def trim_bits(code):
    """Six trim levels (trim0..trim5) of a signed code, 1 for high."""
    code = int(code)
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} outside -31..31")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(5)] + [int(code < 0)]


def mismatch_pairs(seed, count=16, sigma_mv=15.0):
    """Fixed-seed delvtrand pairs (mV) whose difference has the stated sigma."""
    rng = np.random.default_rng(seed)
    return (rng.normal(0.0, sigma_mv / np.sqrt(2.0), size=(count, 2))).round(3).tolist()


def staircase(levels):
    """Decision instants and PWL corners of a stepped waveform, one level per decision."""
    period = PERIOD_PS * 1e-12
    edges = period / 2 + period * np.arange(len(levels))
    times, points = [0.0], [levels[0]]

    # steps fall in the precharge phase, so every decision sees a still input and trim
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            step = edges[index - 1] + 0.6 * period
            times += [step, step + 20e-12]
            points += [levels[index - 1], levels[index]]
    stop = edges[-1] + 0.85 * period
    times.append(stop)
    points.append(levels[-1])
    return edges, times, points, stop


def pwl(times, points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, points)) + ")"


def ramp_deck(header, netlist, pairs, segments, warmup, count, vdd, max_step_ps, common_mode_v):
    """One sampler per pair, each running its segments in turn: a trim code and a stepped ramp."""
    lines = ["* sampler offset ramps",
             f".include {header}",
             f".include {netlist}",
             "",
             "Vdda vdd_a 0 {vdd}",
             ""]
    probes, plan = [], []
    for index, ((dvtp, dvtn), runs) in enumerate(zip(pairs, segments)):
        levels, bits, keep, inputs = [], [], [], []
        for code, low, high in runs:
            values = np.linspace(low, high, count)
            levels += [values[0]] * warmup + list(values)
            bits += [trim_bits(code)] * (warmup + count)
            keep += [False] * warmup + [True] * count
            inputs.append(values)
        levels = np.array(levels) * 1e-3
        edges, times, points, stop = staircase(list(levels))
        lines += [f"Vclock{index} clocks{index} 0 pulse(0 {{vdd}} {PERIOD_PS / 2 - 10}p 20p 20p {PERIOD_PS / 2 - 20}p {PERIOD_PS}p)",
                  f"Rclock{index} clocks{index} clock{index} {CLOCK_OHM}",
                  f"Cclock{index} clock{index} 0 {{2f*wire_scale}}",
                  f"Vinp{index} sourcep{index} 0 {pwl(times, [common_mode_v + v / 2 for v in points])}",
                  f"Vinn{index} sourcen{index} 0 {pwl(times, [common_mode_v - v / 2 for v in points])}",
                  f"Rinp{index} sourcep{index} inp{index} {SOURCE_OHM}",
                  f"Rinn{index} sourcen{index} inn{index} {SOURCE_OHM}",
                  f"Cinp{index} inp{index} 0 {{2f*wire_scale}}",
                  f"Cinn{index} inn{index} 0 {{2f*wire_scale}}"]
        for bit in range(6):
            column = [vdd * row[bit] for row in bits]
            _, bit_times, bit_points, _ = staircase(column)
            lines.append(f"Vtrim{index}_{bit} trim{index}_{bit} 0 {pwl(bit_times, bit_points)}")
        trims = " ".join(f"trim{index}_{bit}" for bit in range(6))
        lines += [f"X{index} inp{index} inn{index} clock{index} q{index} qb{index} {trims} vdd_a 0 sampler"
                  f" dvtp={dvtp * 1e-3:.6g} dvtn={dvtn * 1e-3:.6g}",
                  ""]
        probes += [f"v(q{index})", f"v(qb{index})"]
        plan.append(inputs)
    instants = (edges + 0.75 * PERIOD_PS * 1e-12)[np.array(keep)]

    # hold the latches in the operating point: left at their metastable point they
    # regenerate at t=0, and at ff -40 C the step then collapsed
    held = " ".join(f"v(q{index})=0 v(qb{index})={{vdd}}" for index in range(len(pairs)))
    lines += [f".ic {held}",
              ".options method=gear maxord=2 klu",
              f".tran 10p {stop:.6e} 0 {max_step_ps}p",
              ".control",
              "run",
              "wrdata decisions.txt " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", instants, plan


def run_deck(run_dir, text):
    run_dir = pathlib.Path(run_dir)
    (run_dir / "ramp.sp").write_text(text)
    spice_env.spiceinit(run_dir)
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=run_dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_dir / "ramp.log").write_text(log)
    bad = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {run_dir}: " + "; ".join(bad[:5]))


def read_decisions(path, count, instants, vdd):
    time, values = waves.read_wrdata(path, 2 * count)
    if time[-1] < instants[-1]:
        raise ValueError(f"{path} ends before the last decision")
    bits = []
    for index in range(count):
        q = waves.sample_at(time, values[2 * index], instants)
        qb = waves.sample_at(time, values[2 * index + 1], instants)
        if np.any(np.abs(q - qb) < vdd / 4):
            raise ValueError(f"sampler {index} left q and qb unresolved")
        bits.append((q > qb).astype(int))
    return bits


def coarse_window(code):
    """Coarse search span for a signed code: 4 sigma of mismatch and a 30% error of the LSB."""
    center = code * NOMINAL_LSB_MV
    half = 60.0 + abs(code) * 1.0
    return center - half, center + half


def ramp_run(run_dir, header, netlist, pairs, segments, warmup, count, vdd, max_step_ps, common_mode_v):
    run_dir.mkdir()
    text, instants, plan = ramp_deck(header, netlist, pairs, segments, warmup, count, vdd,
                                     max_step_ps, common_mode_v)
    run_deck(run_dir, text)
    bits = read_decisions(run_dir / "decisions.txt", len(pairs), instants, vdd)
    return [[(inputs, decided[place * count:(place + 1) * count]) for place, inputs in enumerate(ramps)]
            for ramps, decided in zip(plan, bits)]


def find_thresholds(run_dir, header, netlist, pairs, windows, coarse_count=11, fine_count=12,
                    margin_mv=2.0, warmup=1, max_step_ps=2.0, common_mode_v=VCM):
    """Coarse stepped ramp over each window, then a fine one across the coarse bracket.

    windows holds, per sampler, a list of (code, low_mv, high_mv); every sampler runs its codes in turn.
    """
    run_dir = pathlib.Path(run_dir)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    vdd = spice_env.header_vdd(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    coarse = ramp_run(run_dir / "coarse", header, netlist, pairs, windows, warmup, coarse_count, vdd,
                      max_step_ps, common_mode_v)
    fine_windows = []
    for sampler, (runs, found) in enumerate(zip(windows, coarse)):
        row = []
        for (code, _, _), (inputs, decided) in zip(runs, found):
            try:
                low, high = crossing_bracket(inputs, decided)
            except ValueError as error:
                raise ValueError(f"coarse ramp, sampler {sampler}, code {code}: {error}") from error
            row.append((code, low - margin_mv, high + margin_mv))
        fine_windows.append(row)

    fine = ramp_run(run_dir / "fine", header, netlist, pairs, fine_windows, warmup, fine_count, vdd,
                    max_step_ps, common_mode_v)
    thresholds = []
    for sampler, (runs, found) in enumerate(zip(fine_windows, fine)):
        row = []
        for (code, _, _), (inputs, decided) in zip(runs, found):
            try:
                row.append(decision_crossing(inputs, decided))
            except ValueError as error:
                raise ValueError(f"fine ramp, sampler {sampler}, code {code}: {error}") from error
        thresholds.append(row)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    resolution = max((high - low) / (fine_count - 1) for row in fine_windows for _, low, high in row)
    return thresholds, {"cpu_s": round(cpu, 1), "max_step_ps": max_step_ps,
                        "resolution_mv": round(resolution, 3),
                        "decisions_per_code": coarse_count + fine_count + 2 * warmup}


def check_pairs(dvt_mv):
    pairs = [tuple(float(value) for value in pair) for pair in dvt_mv]
    if len(pairs) != 16 or any(len(pair) != 2 for pair in pairs):
        raise ValueError("dvt_mv must hold 16 (dvtp, dvtn) pairs")
    return pairs


def measure_offsets(run_dir, header, netlist, dvt_mv, trim_codes=(-31, -16, -8, 0, 8, 16, 31), **options):
    pairs = check_pairs(dvt_mv)
    codes = [int(code) for code in trim_codes]
    if 0 not in codes or len(set(codes)) != len(codes):
        raise ValueError("trim codes must be distinct and include 0")
    for code in codes:
        trim_bits(code)
    windows = [[(code, *coarse_window(code)) for code in codes] for _ in pairs]
    thresholds, run = find_thresholds(run_dir, header, netlist, pairs, windows, **options)
    table = np.array(thresholds)
    offsets = table[:, codes.index(0)].tolist()
    return {"offset_mv": offsets,
            "trim_mv": [expand_trim(codes, row) for row in table],
            "lsb_mv": [trim_lsb(codes, row) for row in table],
            "trim_codes": codes,
            "trim_measured_mv": table.tolist(),
            "dvt_mv": [list(pair) for pair in pairs],
            "raw_sigma_mv": raw_sigma(offsets),
            **run}


def measure_residual(run_dir, header, netlist, dvt_mv, trims, **options):
    pairs = check_pairs(dvt_mv)
    trims = [int(code) for code in trims]
    if len(trims) != 16:
        raise ValueError("trims must hold 16 signed codes")
    for code in trims:
        trim_bits(code)
    options = {"coarse_count": 16, "fine_count": 24, **options}
    windows = [[(code, -60.0, 60.0)] for code in trims]
    thresholds, run = find_thresholds(run_dir, header, netlist, pairs, windows, **options)
    residuals = [row[0] for row in thresholds]
    return {"residual_mv": residuals, "residual_max_mv": worst_offset(residuals),
            "trims": trims, "dvt_mv": [list(pair) for pair in pairs], **run}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--codes", default="-31,-16,-8,0,8,16,31")
    parser.add_argument("--trims", help="16 signed codes: measure the residual offsets instead")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    netlist = out / "cells.spice"
    header.write_text(spice_env.header(args.corner, args.temp))
    netlist.write_text("".join(f'.include "{ROOT / "circuits" / name}.sp"\n' for name in ("sampler", "trim_dac")))
    run_dir = out / "run"
    run_dir.mkdir()
    pairs = mismatch_pairs(args.seed)
    if args.trims:
        result = measure_residual(run_dir, header, netlist, pairs, [int(c) for c in args.trims.split(",")])
    else:
        result = measure_offsets(run_dir, header, netlist, pairs, [int(c) for c in args.codes.split(",")])
    (out / "sampler.json").write_text(json.dumps(result, indent=1))
    print(json.dumps({key: value for key, value in result.items() if key not in ("trim_mv",)}, indent=1))


if __name__ == "__main__":
    main()
