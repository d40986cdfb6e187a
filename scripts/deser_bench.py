#!/usr/bin/env python3
"""Deserialiser bench: a known sample pattern through deser and word_divider, checked at wclk.

The sampler outputs switch at the fastest and slowest decision times of the corner, measured
first on the sampler deck, in alternate ring cycles.
"""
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

from scripts import char_sampler, prbs, spice_env, waves  # noqa: E402

DECK = ROOT / "benches" / "deser.sp"
CELLS = ("retime_flop", "clock_gate", "deser", "word_divider", "sampler", "trim_dac", "rx_term", "rx_ctle")
RATES_GHZ = {"": 2.0, "fast_": 2.75}
CYCLES = 13
# a 10 ps maximum step stopped with a time step too small at tt, while the flops settled
# after the supply ramp
MAX_STEP = 5e-12
TAPS = (4, 6, 12, 14)
PHASES = 16
SAMPLES = 64
EDGE = 20e-12
FIRST_EDGE = 50e-12
DECISION_CYCLES = 4
HOLD_TAP = {0: 14, 8: 6}
# retime clock edge to the change of samples 0 and 8 in the hold sweep, one cycle each after
# two cycles for the start
SWEEP_OFFSETS = tuple(value * 1e-12 for value in (30, 16, 8, 4, 0, -4, -8, -12, -20))
SWEEP_START = 2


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


def decision_schedule(cycles, fast, slow):
    """Decision time of every ring cycle: fast in even cycles and slow in odd ones."""
    if not 0 < fast <= slow:
        raise ValueError("decision times must be positive with the fast one first")
    return np.where(np.arange(cycles) % 2 == 0, fast, slow)


def latch_pwl(sampler, pattern, period, vdd, decision):
    """PWL points of one sampler output: low until its first decision, then one decision a cycle.

    decision is one time for every cycle or a time for each cycle.
    """
    decision = np.broadcast_to(np.asarray(decision, dtype=float), (len(pattern),))
    start = FIRST_EDGE + sampler * period / PHASES
    edges = [(0.0, 0.0)] + [(start + n * period + decision[n], vdd * bit)
                            for n, bit in enumerate(pattern[:, sampler])]
    return _pwl(edges, start + len(pattern) * period + decision[-1])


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


def stimulus(ring_ghz, cycles, vdd, decisions, max_step=MAX_STEP, pattern=None, first_edges=None):
    """Text of stimulus.spice (clock taps, latch outputs, transient card) and the pattern it carries.

    decisions holds the (fast, slow) decision times. first_edges, for the hold sweep, gives the
    latch crossings of samples 0 and 8 in place of their decisions.
    """
    period = 1e-9 / ring_ghz
    stop = FIRST_EDGE + cycles * period
    pattern = sample_pattern(cycles) if pattern is None else np.asarray(pattern)
    schedule = decision_schedule(cycles, *decisions)
    lines = [f"* ring at {ring_ghz:g} GHz, {cycles} cycles, decisions {decisions[0] * 1e12:.1f} ps after each "
             f"phase in even cycles and {decisions[1] * 1e12:.1f} ps in odd ones"]
    for k in TAPS:
        lines.append(_pwl_text(f"tap{k}", f"tap{k}", clock_pwl(k, period, stop, vdd)))
    for j in range(PHASES):
        if first_edges is not None and j in first_edges:
            edges = [(0.0, 0.0)] + [(instant, vdd * bit) for instant, bit in zip(first_edges[j], pattern[:, j])]
            points = _pwl(edges, stop)
        else:
            points = latch_pwl(j, pattern, period, vdd, schedule)
        lines.append(_pwl_text(f"latch{j}", f"latch{j}", points))
    lines.append(f".tran 1p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p uic")
    return "\n".join(lines) + "\n", pattern, period


def first_changes(time, retime, sample, vdd, period):
    """Signed time from each rising retime crossing to the first change of the sample after it.

    A change up to a quarter period before the edge counts as a negative time, so a sample
    that moves just ahead of its retime edge cannot hide behind the change after it. Edges
    without a change in their cycle are left out.
    """
    time = np.asarray(time, dtype=float)
    for wave in (retime, sample):
        if np.shape(wave) != time.shape or not np.all(np.isfinite(wave)):
            raise ValueError("retime clock and sample must be finite and share the time axis")
    edges = waves.crossings(time, retime, vdd / 2, "rise")
    changes = waves.crossings(time, sample, vdd / 2, "both")
    found = []
    for edge in edges:
        inside = changes[(changes >= edge - period / 4) & (changes < edge + 0.75 * period)]
        if inside.size:
            found.append((edge, inside[0] - edge))
    return found


def least_change(time, retime, sample, vdd, period):
    """Least time from a retime edge to the next change of its sample (first_changes)."""
    found = first_changes(time, retime, sample, vdd, period)
    if not found:
        raise ValueError("the sample never changes after its retime edge")
    return min(delay for _, delay in found)


def retime_delay(edges, tap, period):
    """Median delay of the retime clock edges after the crossings of their phase tap."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("the retime clock never rises")
    return float(np.median(np.mod(edges - FIRST_EDGE - tap * period / PHASES, period)))


def hold_requirement(offsets, captured):
    """Least retime-edge-to-change time at which the flop keeps the old value, with every larger one kept too.

    Returns the requirement and whether a failure was seen below it; without one the requirement
    is only an upper bound, the smallest time tried.
    """
    offsets = np.asarray(offsets, dtype=float)
    captured = np.asarray(captured, dtype=bool)
    if offsets.size == 0 or offsets.shape != captured.shape or not np.all(np.isfinite(offsets)):
        raise ValueError("need one finite time and one capture result for every sweep point")
    order = np.argsort(-offsets, kind="stable")
    if not captured[order[0]]:
        raise ValueError(f"the flop fails even with the change {offsets[order[0]] * 1e12:.1f} ps after its edge")
    requirement = offsets[order[0]]
    for index in order[1:]:
        if not captured[index]:
            return float(requirement), True
        requirement = offsets[index]
    return float(requirement), False


def sweep_edges(ring_ghz, cycles, delays):
    """Latch crossings and levels of samples 0 and 8 in the hold sweep.

    Each sample toggles every cycle, and its change follows retime edge k by SWEEP_OFFSETS after
    SWEEP_START cycles at the first offset. delays holds the measured retime delay of each group.
    """
    period = 1e-9 / ring_ghz
    offsets = [SWEEP_OFFSETS[0]] * SWEEP_START + list(SWEEP_OFFSETS)
    if cycles < len(offsets) + 1:
        raise ValueError(f"the sweep needs {len(offsets) + 1} cycles")
    placed = {}
    for sample, tap in HOLD_TAP.items():
        edges = FIRST_EDGE + (tap / PHASES + np.arange(len(offsets))) * period + delays[sample]
        instants = edges + np.array(offsets)
        levels = (np.arange(len(offsets)) + 1) % 2
        placed[sample] = (instants, levels)
    return placed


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


def run_deck(folder, header, netlist, text):
    """Write the run's small files, run the plain deck there and return its CPU seconds and figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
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
    return cpu, log_figures(log.read_text(errors="replace"))


def run_rate(folder, header, netlist, ring_ghz, decisions, cycles=CYCLES, max_step=MAX_STEP):
    """One bench run in its own folder: errors, checked words, bank margins, the change of samples 0
    and 8 after their retime edges, and ngspice's figures."""
    folder = pathlib.Path(folder)
    vdd = spice_env.header_vdd(header)
    text, pattern, period = stimulus(ring_ghz, cycles, vdd, decisions, max_step)
    cpu, figures = run_deck(folder, header, netlist, text)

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
    time, (retime14, retime6, s0, s8, _, _) = waves.read_wrdata(folder / "hold.txt", 6)
    change = min(least_change(time, retime14, s0, vdd, period), least_change(time, retime6, s8, vdd, period))
    delays = {0: retime_delay(waves.crossings(time, retime14, vdd / 2, "rise"), 14, period),
              8: retime_delay(waves.crossings(time, retime6, vdd / 2, "rise"), 6, period)}
    return {"errors": errors, "words": checked // SAMPLES, "gate_errors": glitches,
            "setup_ps": _ps(setup), "hold_ps": _ps(hold), "first_change_ps": _ps(change),
            "retime_delay_ps": {sample: _ps(delay) for sample, delay in delays.items()},
            "cpu_s": round(cpu, 1), "analysis_s": figures["analysis_s"], "equations": int(figures["equations"]),
            "timepoints": int(figures["timepoints"]), "simulated_ns": (FIRST_EDGE + cycles * period) * 1e9}


def run_hold_sweep(folder, header, netlist, ring_ghz, decisions, delays_ps, max_step=MAX_STEP):
    """Hold requirement of the retime flops: samples 0 and 8 change at swept times after their edges.

    Each flop output, read just before its clock falls, must hold the value its input had a
    quarter period before the edge. The requirement is the worse of the two groups.
    """
    folder = pathlib.Path(folder)
    vdd = spice_env.header_vdd(header)
    period = 1e-9 / ring_ghz
    cycles = SWEEP_START + len(SWEEP_OFFSETS) + 1
    delays = {sample: delay * 1e-12 for sample, delay in delays_ps.items()}
    placed = sweep_edges(ring_ghz, cycles, delays)
    pattern = sample_pattern(cycles)
    for sample, (_, levels) in placed.items():
        pattern[:len(levels), sample] = levels
    text, _, _ = stimulus(ring_ghz, cycles, vdd, decisions, max_step, pattern,
                          {sample: instants for sample, (instants, _) in placed.items()})
    cpu, _ = run_deck(folder, header, netlist, text)
    time, (retime14, retime6, s0, s8, r0, r8) = waves.read_wrdata(folder / "hold.txt", 6)
    result = {"cpu_s": round(cpu, 1), "points": {}}
    worst = -math.inf
    for sample, retime, line, output in ((0, retime14, s0, r0), (8, retime6, s8, r8)):
        found = first_changes(time, retime, line, vdd, period)[SWEEP_START:]
        found = [(edge, delay) for edge, delay in found if edge + 0.4 * period <= time[-1]]
        if len(found) < len(SWEEP_OFFSETS) // 2:
            raise RuntimeError(f"only {len(found)} sweep points of sample {sample} in {folder}")
        offsets = [delay for _, delay in found]
        before = waves.sample_at(time, line, [edge - period / 4 for edge, _ in found]) > vdd / 2
        kept = waves.sample_at(time, output, [edge + 0.4 * period for edge, _ in found]) > vdd / 2
        requirement, seen = hold_requirement(offsets, before == kept)
        result["points"][sample] = [(_ps(offset), bool(ok)) for offset, ok in zip(offsets, before == kept)]
        result.setdefault("failure_seen", {})[sample] = seen
        worst = max(worst, requirement)
    result["hold_requirement_ps"] = _ps(worst)
    return result


def _ps(value):
    return round(float(value) * 1e12, 1) if math.isfinite(value) else None


def arguments(argv=None):
    corners = list(spice_env.corners()) + list(spice_env.CROSSED)
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=corners)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="ps")
    parser.add_argument("--rate", type=float, help="GHz, one run in place of 2.0 and 2.75, figures unprefixed")
    parser.add_argument("--out")
    return parser.parse_args(argv)


def sampler_decisions(run_dir, header, netlist):
    """Fastest and slowest crossing of q (s) after the clock, untrimmed samplers without mismatch at the
    corner's common mode."""
    common_mode_v, common_cpu = char_sampler.measure_common_mode(run_dir / "common_mode", header, netlist)
    zero = [(0.0, 0.0)] * char_sampler.SAMPLERS
    found = char_sampler.measure_decisions(run_dir / "decisions", header, netlist, zero, [0] * char_sampler.SAMPLERS,
                                           [0.0] * char_sampler.SAMPLERS, common_mode_v, cycles=DECISION_CYCLES)
    return found["q_fast_ps"] * 1e-12, found["q_slow_ps"] * 1e-12, common_cpu + found["cpu_s"]


def main():
    args = arguments()
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, args.out, CELLS)
    spice_env.check_corner(header)

    fast, slow, cpu = sampler_decisions(run_dir, header, netlist)
    print(f"* sampler decisions at {char_sampler.DECISION_GHZ:g} GHz: {fast * 1e12:.1f} ps at "
          f"{char_sampler.DECISION_LARGE_MV:g} mV, {slow * 1e12:.1f} ps at {char_sampler.DECISION_SMALL_MV:g} mV, "
          f"{cpu:.1f} CPU s", flush=True)

    rates = RATES_GHZ if args.rate is None else {"": args.rate}
    for prefix, ring_ghz in rates.items():
        result = run_rate(run_dir / f"ring_{ring_ghz:g}ghz", header, netlist, ring_ghz, (fast, slow), args.cycles,
                          args.max_step * 1e-12)
        cpu += result["cpu_s"]
        print(f"* ring {ring_ghz:g} GHz: {result['simulated_ns']:.2f} ns simulated, {result['equations']} "
              f"equations, {result['timepoints']} time points, {result['cpu_s']:.1f} CPU s", flush=True)
        sweep = run_hold_sweep(run_dir / f"hold_sweep_{ring_ghz:g}ghz", header, netlist, ring_ghz, (fast, slow),
                               result["retime_delay_ps"], args.max_step * 1e-12)
        cpu += sweep["cpu_s"]
        for sample, points in sweep["points"].items():
            print(f"* hold sweep, sample {sample}: " + ", ".join(f"{offset:g} ps {'kept' if ok else 'lost'}"
                                                                for offset, ok in points), flush=True)
        print(f"* ring {ring_ghz:g} GHz: retime delay {result['retime_delay_ps'][0]:g} ps (phase 14), "
              f"{result['retime_delay_ps'][8]:g} ps (phase 6), hold sweep {sweep['cpu_s']:.1f} CPU s", flush=True)
        result["hold_requirement_ps"] = sweep["hold_requirement_ps"]
        result["hold_first_ps"] = round(result["first_change_ps"] - sweep["hold_requirement_ps"], 1)
        for key in ("errors", "words", "gate_errors", "setup_ps", "hold_ps", "first_change_ps",
                    "hold_requirement_ps", "hold_first_ps"):
            if result[key] is None:
                raise RuntimeError(f"no {key} at {ring_ghz:g} GHz")
            print(f"{prefix}{key} = {result[key]:g}")
    print(f"decision_fast_ps = {fast * 1e12:.1f}")
    print(f"decision_slow_ps = {slow * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
