#!/usr/bin/env python3
"""Ring period over band and fine code, and phase spacing at the sampler clock pins."""
import argparse
import json
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import spice_env, waves  # noqa: E402

PHASES = 16
FINE_BITS = 7
BAND_BITS = 3
MAX_STEP_PS = 2.0
CODE_OHM = 200
CODE_EDGE_PS = 20.0
SAMPLER_OHM = 100
SAMPLER_VCM = 0.5
SAMPLER_SPLIT = 0.02
START_PS = 400.0
SETTLE_PS = 250.0
FIRST_BOUND_PS = 1000.0
BOUND_MARGIN = 1.15
TARGET_PS = 500.0
AGREEMENT = 1e-3
LOG_ERRORS = re.compile(r"^\s*error|abort|timestep too small|no convergence|source stepping failed|op failed",
                        re.I | re.M)


def _check_wave(time_s, *values):
    time_s = np.asarray(time_s, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time_s.ndim != 1 or time_s.size < 3 or any(a.shape != time_s.shape for a in arrays):
        raise ValueError("time and values must be equal vectors of three points or more")
    if not all(np.all(np.isfinite(a)) for a in [time_s, *arrays]):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time_s) <= 0):
        raise ValueError("time is not increasing")
    return time_s, arrays


def period_from_crossings(time_s, value, level, start, periods=1):
    """Mean period over full cycles of rising crossings after start; returns (period, first rise)."""
    time_s, (value,) = _check_wave(time_s, value)
    if periods < 1:
        raise ValueError("at least one period is needed")
    rise = waves.crossings(time_s, value, level, "rise")
    rise = rise[rise >= start]
    if rise.size < periods + 1:
        raise ValueError(f"{rise.size} rising crossings after {start:.4g} s, {periods + 1} needed")
    return (rise[periods] - rise[0]) / periods, rise[0]


def period_from_halves(time_s, true, complement, level, start):
    """Twice the delay from a rising edge of one side to the next rising edge of the other.

    Exact for a ring whose two sides are mirror images, and half as long to simulate as a
    full period; returns (period, rise of the true side).
    """
    time_s, (true, complement) = _check_wave(time_s, true, complement)
    rise_true = waves.crossings(time_s, true, level, "rise")
    rise_true = rise_true[rise_true >= start]
    if rise_true.size == 0:
        raise ValueError(f"no rising edge of the true side after {start:.4g} s")
    rise_complement = waves.crossings(time_s, complement, level, "rise")
    rise_complement = rise_complement[rise_complement > rise_true[0]]
    if rise_complement.size == 0:
        raise ValueError("no rising edge of the complement after that of the true side")
    return 2 * (rise_complement[0] - rise_true[0]), rise_true[0]


def period_from_phases(time_s, phases, level, start):
    """Period from the first phase that rises after start and its complement eight phases on."""
    if len(phases) != PHASES:
        raise ValueError(f"{len(phases)} phases given, {PHASES} expected")
    time_s, phases = _check_wave(time_s, *phases)
    first = []
    for phase in phases:
        rise = waves.crossings(time_s, phase, level, "rise")
        rise = rise[rise >= start]
        first.append(rise[0] if rise.size else np.inf)
    k = int(np.argmin(first))
    if not np.isfinite(first[k]):
        raise ValueError(f"no phase rises after {start:.4g} s")
    return period_from_halves(time_s, phases[k], phases[(k + PHASES // 2) % PHASES], level, start)


def phase_errors(rises, period, reference):
    """Edge k minus k*T/16 relative to edge 0, for the first edge of each phase at or after reference."""
    if len(rises) != PHASES:
        raise ValueError(f"{len(rises)} phases given, {PHASES} expected")
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    edges = []
    for index, times in enumerate(rises):
        times = np.asarray(times, dtype=float)
        later = times[times >= reference]
        if later.size == 0:
            raise ValueError(f"phase {index} has no rising edge after the reference")
        edges.append(later[0])
    edges = np.array(edges)
    return (edges - edges[0] - np.arange(PHASES) * period / PHASES).tolist()


def nearest_point(table, target_ps):
    """Row and column of the period closest to the target."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.size == 0 or not np.all(np.isfinite(table)):
        raise ValueError("the period table must be a full two-dimensional table")
    row, column = np.unravel_index(np.argmin(np.abs(table - target_ps)), table.shape)
    return int(row), int(column)


def code_bits(code, width):
    if int(code) != code or not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} outside {width} bits")
    return [(int(code) >> bit) & 1 for bit in range(width)]


def pwl_text(points):
    return " ".join(f"{t * 1e-12:.6e} {v:.6g}" for t, v in points)


def code_sources(name, width, codes, starts_ps, vdd):
    lines = []
    for bit in range(width):
        levels = [code_bits(code, width)[bit] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points += [(starts_ps[index], levels[index - 1]),
                           (starts_ps[index] + CODE_EDGE_PS, levels[index])]
        lines += [f"v{name}{bit} {name}source{bit} 0 pwl({pwl_text(points)})",
                  f"r{name}{bit} {name}source{bit} {name}{bit} {{{CODE_OHM}*res_scale}}"]
    return lines


def ring_deck(header, netlist, band, codes, starts_ps, stop_ps, vdd, samplers):
    """Ring with its 16 phase buffers and lines, and the 16 samplers if asked; fine codes stepped."""
    lines = [f"* ring at band {band}, fine codes {' '.join(str(code) for code in codes)}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'rx_ring.sp'}",
             "",
             "vring vdd_ring 0 {vdd}",
             "vbuffers vdd_a 0 {vdd}",
             ""]
    lines += code_sources("band", BAND_BITS, [band] * len(codes), starts_ps, vdd)
    lines += code_sources("fine", FINE_BITS, codes, starts_ps, vdd)
    lines += ["vsampen sampensource 0 {vdd}",
              f"rsampen sampensource samp_en {{{CODE_OHM}*res_scale}}",
              "",
              "xring " + " ".join(f"ph{k}" for k in range(PHASES)) + " band0 band1 band2 "
              + " ".join(f"fine{bit}" for bit in range(FINE_BITS)) + " vdd_ring 0 rx_ring"]
    for k in range(PHASES):
        lines += [f"xbuffer{k} ph{k} clk{k} tap{k} samp_en vdd_a 0 phase_buffer",
                  f"cwph{k} ph{k} 0 {{0.15f*wire_scale}}",
                  f"cwclk{k} clk{k} 0 {{2f*wire_scale}}",
                  f"cwtap{k} tap{k} 0 {{0.15f*wire_scale}}"]
    if samplers:
        lines += ["",
                  f"vinp inputsourcep 0 {SAMPLER_VCM + SAMPLER_SPLIT / 2}",
                  f"vinn inputsourcen 0 {SAMPLER_VCM - SAMPLER_SPLIT / 2}",
                  f"rinp inputsourcep inp {{{SAMPLER_OHM}*res_scale}}",
                  f"rinn inputsourcen inn {{{SAMPLER_OHM}*res_scale}}",
                  "cwinp inp 0 {2f*wire_scale}",
                  "cwinn inn 0 {2f*wire_scale}"]
        for k in range(PHASES):
            lines += [f"xsampler{k} inp inn clk{k} q{k} qb{k} 0 0 0 0 0 0 vdd_a 0 sampler",
                      f"cwq{k} q{k} 0 {{0.15f*wire_scale}}",
                      f"cwqb{k} qb{k} 0 {{0.15f*wire_scale}}"]
    probes = " ".join([f"v(ph{k})" for k in range(PHASES)] + [f"v(clk{k})" for k in range(PHASES)]
                      + ["i(vring)", "i(vbuffers)"])
    lines += ["",
              ".ic " + " ".join(f"v(ph{k})={vdd if k < PHASES // 2 else 0}" for k in range(PHASES)),
              # same integration as the lane, so the trained code sets the same frequency there
              ".options klu method=gear maxord=2",
              f".tran {MAX_STEP_PS}p {stop_ps:.1f}p 0 {MAX_STEP_PS}p",
              ".control",
              "run",
              f"wrdata ring.txt {probes}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    folder = pathlib.Path(folder)
    (folder / name).write_text(text)
    spice_env.spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (pathlib.Path(name).stem + ".log")).write_text(log)
    # gmin stepping may fail on the samplers' latches before source stepping succeeds
    bad = [line for line in log.splitlines() if LOG_ERRORS.search(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: " + "; ".join(bad[:5]))
    return pathlib.Path(folder) / "ring.txt"


def sweep_band(folder, header, netlist, band, codes, bound_ps, vdd, samplers=False):
    """One transient through every fine code of a band; returns the periods in ps."""
    hold = SETTLE_PS + BOUND_MARGIN * bound_ps * (0.5 + 1 / PHASES)
    starts = [0.0] + [START_PS + index * hold for index in range(1, len(codes))]
    stop = START_PS + len(codes) * hold
    data = run_deck(folder, "ring.sp", ring_deck(header, netlist, band, codes, starts, stop, vdd, samplers))
    time_s, values = waves.read_wrdata(data, 2 * PHASES + 2)
    if time_s[-1] < 0.999 * stop * 1e-12:
        raise ValueError(f"band {band}: the transient stopped at {time_s[-1]:.4g} s")

    periods = []
    for index in range(len(codes)):
        begin = START_PS if index == 0 else starts[index] + SETTLE_PS
        end = starts[index + 1] if index + 1 < len(codes) else stop
        period, first = period_from_phases(time_s, values[:PHASES], vdd / 2, begin * 1e-12)
        if first + period / 2 > end * 1e-12:
            raise ValueError(f"band {band} code {codes[index]}: the edge pair ran past its window")
        periods.append(period * 1e12)
    return periods


def spacing_run(folder, header, netlist, band, code, bound_ps, vdd):
    """Full period and the 16 clock edges at the sampler pins, with every sampler in place."""
    stop = START_PS + 2.5 * bound_ps
    data = run_deck(folder, "ring.sp", ring_deck(header, netlist, band, [code], [0.0], stop, vdd, True))
    time_s, values = waves.read_wrdata(data, 2 * PHASES + 2)
    if time_s[-1] < 0.999 * stop * 1e-12:
        raise ValueError(f"the spacing run stopped at {time_s[-1]:.4g} s")
    clocks = values[PHASES:2 * PHASES]
    period, first = period_from_crossings(time_s, clocks[0], vdd / 2, START_PS * 1e-12)
    rises = [waves.crossings(time_s, clock, vdd / 2, "rise") for clock in clocks]
    return period * 1e12, [error * 1e12 for error in phase_errors(rises, period, first)]


def measure_ring(run_dir, header, netlist, bands=range(8),
                 fine_codes=(0, 16, 32, 48, 64, 80, 96, 112, 127), sampler_sweep=False):
    """Period table over bands and fine codes and the phase errors nearest 2 GHz.

    The sweep carries every phase buffer and clock line; the samplers sit behind the buffers
    and are simulated in the spacing run, which also checks the sweep's period at its code.
    """
    run_dir = pathlib.Path(run_dir)
    vdd = spice_env.header_vdd(header)
    bands = [int(band) for band in bands]
    codes = [int(code) for code in fine_codes]
    if not bands or not codes:
        raise ValueError("no band or no fine code to measure")
    for band in bands:
        code_bits(band, BAND_BITS)
    for code in codes:
        code_bits(code, FINE_BITS)

    # a higher band is faster, so the band below bounds the period of the next
    table = []
    for index, band in enumerate(bands):
        bound = FIRST_BOUND_PS
        if index and bands[index - 1] < band:
            bound = max(table[-1])
        folder = run_dir / f"band{band}"
        folder.mkdir()
        table.append(sweep_band(folder, header, netlist, band, codes, bound, vdd, sampler_sweep))

    row, column = nearest_point(table, TARGET_PS)
    folder = run_dir / "spacing"
    folder.mkdir()
    period, errors = spacing_run(folder, header, netlist, bands[row], codes[column], table[row][column], vdd)
    if abs(period / table[row][column] - 1) > AGREEMENT:
        raise ValueError(f"spacing run period {period:.2f} ps against {table[row][column]:.2f} ps in the sweep")
    return {"fine_codes": codes, "period_ps": table, "phase_error_ps": errors}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bands", type=int, nargs="*", default=list(range(8)))
    parser.add_argument("--codes", type=int, nargs="*", default=[0, 16, 32, 48, 64, 80, 96, 112, 127])
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    setup = out / "corner"
    command = [sys.executable, str(ROOT / "scripts" / "spice_env.py"), "--corner", args.corner,
               "--out", str(setup), "--blocks", "ring_stage", "phase_buffer", "sampler", "trim_dac"]
    if args.temp is not None:
        command += ["--temp", str(args.temp)]
    subprocess.run(command, check=True)
    run_dir = out / "run"
    run_dir.mkdir(parents=True)
    started = time.time()
    result = measure_ring(run_dir, setup / "header.spice", setup / "cells.spice", args.bands, args.codes)
    (out / "ring.json").write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))
    print(f"{time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
