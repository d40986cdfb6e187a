#!/usr/bin/env python3
"""Deserialiser bench: a known sample pattern through deser and word_divider, checked at wclk."""
import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from scripts import prbs, spice_env, waves  # noqa: E402

DECK = ROOT / "benches" / "deser.sp"
CELLS = ("retime_flop", "clock_gate", "deser", "word_divider")
RATES_GHZ = {"": 2.0, "fast_": 2.75}
CYCLES = 13
# a 10 ps maximum step stopped with a time step too small at tt, while the flops settled
# after the supply ramp
MAX_STEP = 5e-12
TAPS = (4, 6, 12, 14)
PHASES = 16
SAMPLES = 64
EDGE = 20e-12
DECISION = 150e-12
FIRST_EDGE = 50e-12


def sample_pattern(cycles):
    """Sampler decisions, one row of 16 per ring cycle, from one PRBS7 run over every sample."""
    if cycles < 1:
        raise ValueError("at least one ring cycle is needed")
    return prbs.prbs7(PHASES * cycles).reshape(cycles, PHASES)


def clock_pwl(phase, period, stop, vdd):
    """PWL points of phase `phase`, which crosses vdd/2 rising at FIRST_EDGE + (phase/16 + n) period."""
    rise = FIRST_EDGE + phase * period / PHASES
    edges = []
    for n in range(math.floor(-rise / period) - 1, math.ceil((stop - rise) / period) + 1):
        edges.append((rise + n * period, vdd))
        edges.append((rise + (n + 0.5) * period, 0.0))
    return _pwl(edges, stop)


def latch_pwl(sampler, pattern, period, vdd, decision=DECISION):
    """PWL points of one sampler output: low until its first decision, then one decision a cycle."""
    first = FIRST_EDGE + sampler * period / PHASES + decision
    edges = [(0.0, 0.0)] + [(first + n * period, vdd * bit) for n, bit in enumerate(pattern[:, sampler])]
    return _pwl(edges, first + len(pattern) * period)


def _pwl(edges, stop):
    """PWL corners for (crossing time, new level) pairs, with ramps EDGE long centred on the crossings.

    A ramp that would start before zero sets the initial level instead.
    """
    edges = sorted(edges)
    level = edges[0][1]
    points = []
    for instant, target in edges:
        begin = instant - EDGE / 2
        if begin > stop:
            break
        if begin < 0.0:
            level = target
            continue
        if not points:
            points.append((0.0, level))
        if target == level:
            continue
        if begin <= points[-1][0]:
            raise ValueError("edges closer than their ramps")
        points += [(begin, level), (instant + EDGE / 2, target)]
        level = target
    return points or [(0.0, level)]


def _pwl_text(name, node, points):
    pairs = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"v{name} {node} 0 pwl({pairs})"


def sample_banks(time, wclk, data, vdd):
    """Rising wclk crossings of vdd/2 and the 64 bank outputs there (edges x 64, in volts)."""
    time = np.asarray(time, dtype=float)
    wclk = np.asarray(wclk, dtype=float)
    data = np.asarray(data, dtype=float)
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if time.ndim != 1 or wclk.shape != time.shape:
        raise ValueError("wclk must share the time axis")
    if data.shape != (SAMPLES, time.size):
        raise ValueError(f"expected {SAMPLES} bank outputs on the time axis, got {data.shape}")
    if not (np.isfinite(time).all() and np.isfinite(wclk).all() and np.isfinite(data).all()):
        raise ValueError("waveforms hold non-finite values")
    edges = waves.crossings(time, wclk, vdd / 2, "rise")
    if edges.size == 0:
        raise ValueError("wclk never rises")
    levels = np.array([waves.sample_at(time, line, edges) for line in data]).T
    return edges, levels


def decide(levels, vdd):
    """0 or 1 for each sampled level, and -1 where it lies between 20% and 80% of vdd."""
    levels = np.asarray(levels, dtype=float)
    words = np.full(levels.shape, -1, dtype=int)
    words[levels <= 0.2 * vdd] = 0
    words[levels >= 0.8 * vdd] = 1
    return words


def read_words(time, wclk, data, vdd):
    """Sample words as the first register of the logic takes them, one int per rising wclk edge.

    Bit i is d[i] against vdd/2, so sample i of a word is bit i.
    """
    _, levels = sample_banks(time, wclk, data, vdd)
    weights = [1 << i for i in range(SAMPLES)]
    return [sum(weight for weight, level in zip(weights, row) if level > vdd / 2) for row in levels]


def expected_words(edges, pattern, period, collect_phase=12):
    """Samples the banks must hold at each wclk edge, or None where the pattern does not cover them.

    The last collection (phase 12) before an edge stored the newest ring cycle, which was the
    previous one, so d[16k + j] is sample j of cycle m - 4 + k with m the cycle of that collection.
    """
    if period <= 0:
        raise ValueError("period must be positive")
    pattern = np.asarray(pattern)
    if pattern.ndim != 2 or pattern.shape[1] != PHASES:
        raise ValueError("pattern must hold 16 samples a ring cycle")
    first = FIRST_EDGE + collect_phase * period / PHASES
    expected = []
    for edge in np.asarray(edges, dtype=float):
        m = math.floor((edge - first) / period)
        if m - 4 < 0 or m > len(pattern):
            expected.append(None)
        else:
            expected.append(pattern[m - 4:m].reshape(SAMPLES))
    return expected


def count_errors(words, expected):
    """Wrong or undecided samples and samples checked, over the words that have an expectation."""
    if len(words) != len(expected):
        raise ValueError("one expectation per word is needed")
    errors = checked = 0
    for word, want in zip(words, expected):
        if want is None:
            continue
        errors += int(np.count_nonzero(np.asarray(word) != want))
        checked += SAMPLES
    return errors, checked


def gate_errors(time, clock, gates, vdd, skip=2):
    """Phase-12 cycles whose bank clocks are wrong, and the cycles judged.

    In each cycle, from one rising clock crossing to the next, exactly one bank clock must
    pass 80% of vdd, every other one must stay below 20%, and the bank must follow the one
    of the cycle before. The first `skip` cycles are left out while the supply comes up.
    """
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    gates = np.asarray(gates, dtype=float)
    if gates.ndim != 2 or gates.shape[0] != 4 or gates.shape[1] != time.size or clock.shape != time.shape:
        raise ValueError("expected four bank clocks and the phase-12 clock on one time axis")
    if not (np.isfinite(gates).all() and np.isfinite(clock).all()):
        raise ValueError("waveforms hold non-finite values")
    edges = waves.crossings(time, clock, vdd / 2, "rise")
    if edges.size < skip + 3:
        raise ValueError("too few phase-12 cycles to judge the bank clocks")
    errors = judged = 0
    previous = None
    for begin, end in zip(edges[skip:-1], edges[skip + 1:]):
        inside = (time >= begin) & (time < end)
        peaks = gates[:, inside].max(axis=1)
        full = np.flatnonzero(peaks >= 0.8 * vdd)
        runts = np.count_nonzero((peaks > 0.2 * vdd) & (peaks < 0.8 * vdd))
        wrong = full.size != 1 or runts > 0
        if not wrong and previous is not None and full[0] != (previous + 1) % 4:
            wrong = True
        previous = full[0] if full.size == 1 else None
        errors += int(wrong)
        judged += 1
    return errors, judged


def bank_margins(time, data, edges, vdd):
    """Least time from a bank transition to a following edge (setup), and from an edge to the next one (hold)."""
    if len(edges) == 0:
        raise ValueError("no edges to judge")
    crossings = np.sort(np.concatenate([waves.crossings(time, line, vdd / 2, "both") for line in data]))
    setup = hold = math.inf
    for edge in edges:
        earlier = crossings[crossings < edge]
        later = crossings[crossings >= edge]
        if earlier.size:
            setup = min(setup, edge - earlier[-1])
        if later.size:
            hold = min(hold, later[0] - edge)
    return setup, hold


def stimulus(ring_ghz, cycles, vdd, max_step=MAX_STEP, decision=DECISION):
    """Text of stimulus.spice (clock taps, latch outputs, transient card) and the pattern it carries."""
    period = 1e-9 / ring_ghz
    stop = FIRST_EDGE + cycles * period
    pattern = sample_pattern(cycles)
    lines = [f"* ring at {ring_ghz:g} GHz, {cycles} cycles, decisions {decision * 1e12:g} ps after each phase"]
    for k in TAPS:
        lines.append(_pwl_text(f"tap{k}", f"tap{k}", clock_pwl(k, period, stop, vdd)))
    for j in range(PHASES):
        lines.append(_pwl_text(f"latch{j}", f"latch{j}", latch_pwl(j, pattern, period, vdd, decision)))
    lines.append(f".tran 1p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p uic")
    return "\n".join(lines) + "\n", pattern, period


FAILED_RUN = re.compile(r"^\s*(Error|error:)|simulation aborted|Timestep too small|"
                        r"doAnalyses|no such vector|can't find|could not find", re.M | re.I)


def log_figures(text):
    """Analysis seconds, equations and time points from ngspice's rusage report.

    ngspice's analysis time counts the wall clock, so under load it runs above the CPU time
    that the bench reports from the kernel.
    """
    if FAILED_RUN.search(text):
        raise RuntimeError("ngspice reported an error or stopped early")
    figures = {}
    for key, label in (("analysis_s", r"Total analysis time \(seconds\)"), ("equations", "Circuit Equations"),
                       ("timepoints", "Transient timepoints")):
        found = re.search(rf"^{label} = ([0-9.eE+-]+)", text, re.M)
        if not found:
            raise RuntimeError(f"the log holds no '{label}'")
        figures[key] = float(found.group(1))
    return figures


def run_rate(folder, header, netlist, ring_ghz, cycles=CYCLES, max_step=MAX_STEP, decision=DECISION):
    """One bench run in its own folder: errors, checked words, bank margins and ngspice's figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
    vdd = spice_env.header_vdd(header)
    text, pattern, period = stimulus(ring_ghz, cycles, vdd, max_step, decision)
    (folder / "stimulus.spice").write_text(text)
    (folder / "header.spice").write_text(f'.include "{pathlib.Path(header).resolve()}"\n')
    (folder / "cells.spice").write_text(f'.include "{pathlib.Path(netlist).resolve()}"\n')
    spice_env.spiceinit(folder)

    log = folder / "deck.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} in {folder}")
    figures = log_figures(log.read_text(errors="replace"))

    time, vectors = waves.read_wrdata(folder / "words.txt", 1 + SAMPLES)
    edges, levels = sample_banks(time, vectors[0], vectors[1:], vdd)
    expected = expected_words(edges, pattern, period)
    errors, checked = count_errors(decide(levels, vdd), expected)
    if checked < 2 * SAMPLES:
        raise RuntimeError(f"only {checked // SAMPLES} words could be checked in {folder}")
    used = [edge for edge, want in zip(edges, expected) if want is not None]
    setup, hold = bank_margins(time, vectors[1:], used, vdd)
    time, vectors = waves.read_wrdata(folder / "gates.txt", 5)
    glitches, _ = gate_errors(time, vectors[0], vectors[1:], vdd)
    return {"errors": errors, "words": checked // SAMPLES, "gate_errors": glitches,
            "setup_ps": _ps(setup), "hold_ps": _ps(hold),
            "cpu_s": round(cpu, 1), "analysis_s": figures["analysis_s"], "equations": int(figures["equations"]),
            "timepoints": int(figures["timepoints"]), "simulated_ns": (FIRST_EDGE + cycles * period) * 1e9}


def _ps(value):
    return round(float(value) * 1e12, 1) if math.isfinite(value) else None


def arguments(argv=None):
    corners = list(spice_env.corners()) + list(spice_env.CROSSED)
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=corners)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="ps")
    parser.add_argument("--decision", type=float, default=DECISION * 1e12, help="ps")
    parser.add_argument("--rate", type=float, help="GHz, one run in place of 2.0 and 2.75, figures unprefixed")
    parser.add_argument("--out")
    return parser.parse_args(argv)


def main():
    args = arguments()
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, args.out, CELLS)
    spice_env.check_corner(header)

    rates = RATES_GHZ if args.rate is None else {"": args.rate}
    cpu = 0.0
    for prefix, ring_ghz in rates.items():
        result = run_rate(run_dir / f"ring_{ring_ghz:g}ghz", header, netlist, ring_ghz, args.cycles,
                          args.max_step * 1e-12, args.decision * 1e-12)
        cpu += result["cpu_s"]
        print(f"* ring {ring_ghz:g} GHz: {result['simulated_ns']:.2f} ns simulated, {result['equations']} "
              f"equations, {result['timepoints']} time points, {result['cpu_s']:.1f} CPU s", flush=True)
        for key in ("errors", "words", "gate_errors", "setup_ps", "hold_ps"):
            if result[key] is None:
                raise RuntimeError(f"no {key} at {ring_ghz:g} GHz")
            print(f"{prefix}{key} = {result[key]:g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
