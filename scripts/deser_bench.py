#!/usr/bin/env python3
"""Deserialiser bench: a known sample pattern through deser and word_divider, checked at wclk."""
import argparse
import math
import pathlib
import re
import resource
import subprocess

import numpy as np

from scripts import prbs, spice_env, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "deser.sp"
BLOCKS = ("deser", "word_divider")
KIT = ("DFFHQNx1_ASAP7_75t_R", "ICGx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R")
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


def write_deck(run_dir, header, netlist, ring_ghz, cycles, max_step, decision):
    period = 1e-9 / ring_ghz
    stop = FIRST_EDGE + cycles * period
    pattern = sample_pattern(cycles)
    vdd = spice_env.header_vdd(header)
    lines = [f"deser bench, ring at {ring_ghz:g} GHz",
             f".include {pathlib.Path(header).resolve()}",
             f".include {pathlib.Path(netlist).resolve()}",
             f".include {FIXTURE}",
             "",
             f"vdd vdd_d 0 pwl(0 0 {EDGE * 1e12:g}p {vdd:g})"]
    for k in TAPS:
        lines.append(_pwl_text(f"tap{k}", f"tap{k}", clock_pwl(k, period, stop, vdd)))
    for j in range(PHASES):
        lines.append(_pwl_text(f"latch{j}", f"latch{j}", latch_pwl(j, pattern, period, vdd, decision)))
    ports = [f"tap{k}" for k in TAPS] + [f"latch{j}" for j in range(PHASES)] + ["wclk"]
    ports += [f"d{i}" for i in range(SAMPLES)] + ["vdd_d", "0", "deser_bench"]
    lines.append("xbench " + " ".join(ports))
    vectors = " ".join(["v(wclk)"] + [f"v(d{i})" for i in range(SAMPLES)])
    lines += ["",
              ".option klu",
              ".control",
              f"tran {max_step * 1e12:g}p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p uic",
              f"wrdata words.txt {vectors}",
              ".endc",
              ".end"]
    (pathlib.Path(run_dir) / "deck.sp").write_text("\n".join(lines) + "\n")
    return pattern, period, vdd


def _run(run_dir):
    spice_env.spiceinit(run_dir)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    log = result.stdout + result.stderr
    (pathlib.Path(run_dir) / "deck.log").write_text(log)
    if result.returncode != 0 or re.search(r"^error|aborted|too small|failed -", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {run_dir}, see deck.log")
    return cpu


def run_deser(run_dir, header, netlist, ring_ghz=2.0, cycles=17, max_step=2e-12, decision=DECISION):
    """Errors and checked samples of one bench run, with the bank stability around wclk."""
    run_dir = pathlib.Path(run_dir)
    pattern, period, vdd = write_deck(run_dir, header, netlist, ring_ghz, cycles, max_step, decision)
    cpu = _run(run_dir)
    time, vectors = waves.read_wrdata(run_dir / "words.txt", 1 + SAMPLES)
    edges, levels = sample_banks(time, vectors[0], vectors[1:], vdd)
    words = decide(levels, vdd)
    expected = expected_words(edges, pattern, period)
    errors, checked = count_errors(words, expected)
    if checked < 2 * SAMPLES:
        raise RuntimeError(f"only {checked // SAMPLES} words could be checked")
    used = [edge for edge, want in zip(edges, expected) if want is not None]
    setup, hold = bank_margins(time, vectors[1:], used, vdd)
    return {"errors": errors, "checked": checked, "ring_ghz": ring_ghz, "max_step_ps": max_step * 1e12,
            "decision_ps": decision * 1e12, "setup_ps": _ps(setup), "hold_ps": _ps(hold), "cpu_s": round(cpu, 1)}


def _ps(value):
    return round(float(value) * 1e12, 1) if math.isfinite(value) else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--ring-ghz", type=float, default=2.0)
    parser.add_argument("--cycles", type=int, default=17)
    parser.add_argument("--max-step", type=float, default=2.0, help="ps")
    parser.add_argument("--decision", type=float, default=DECISION * 1e12, help="ps")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    run_dir = out / "run"
    run_dir.mkdir(parents=True, exist_ok=False)
    header = out / "header.spice"
    netlist = out / "cells.spice"
    header.write_text(spice_env.header(args.corner, args.temp))
    includes = [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in BLOCKS]
    netlist.write_text("\n".join(includes) + "\n" + spice_env.kit_cells(KIT))
    result = run_deser(run_dir, header, netlist, args.ring_ghz, args.cycles, args.max_step * 1e-12,
                       args.decision * 1e-12)
    for key, value in result.items():
        print(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}")


if __name__ == "__main__":
    main()
