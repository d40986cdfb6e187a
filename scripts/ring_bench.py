#!/usr/bin/env python3
"""Ring bench: band coverage, every fine step near 2 GHz, the clearance of band move
landings, start from both latched states and clock spacing at the sampler pins, on
benches/ring.sp."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import spice_env, waves  # noqa: E402

DECK = ROOT / "benches" / "ring.sp"
RING = ROOT / "circuits" / "rx_ring.sp"
PHASES = 16
BANDS = 8
BAND_BITS = 3
FINE_BITS = 7
FINE_TOP = 2 ** FINE_BITS - 1
COLUMNS = 2 * PHASES + 1
# a 3 ps step read every period 0.15% longer than 2 ps and every fine step within 0.003
# points, for a quarter less CPU; 4 ps scattered the steps by 0.009 points (doc/failures.rst)
STEP_PS = 3.0
CODE_EDGE_PS = 20.0
RELEASE_PS = 100.0
RESET_BAND = 0
RESET_FINE = 64
LOW_GHZ = 1.9
HIGH_GHZ = 2.1
TARGET_GHZ = 2.0
AGREEMENT = 1e-3
WORKERS = 3
LOG_ERRORS = re.compile(r"^\s*error|abort|timestep too small|no convergence|source stepping failed|op failed", re.I | re.M)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)

# latched states the start must leave: every true output high, and the equal-node state
# of the single-ended loop (odd phases high), in which both outputs of every stage agree
STATES = {
    "differential": [1] * (PHASES // 2) + [0] * (PHASES // 2),
    "equal": [k % 2 for k in range(PHASES)],
}


# codes and stimulus

def code_bits(code, width):
    if int(code) != code or not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} outside {width} bits")
    return [(int(code) >> bit) & 1 for bit in range(width)]


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e-12:.6e} {v:.6g}" for t, v in points) + ")"


def code_source(name, width, segments, index, vdd):
    """PWL of one code bit over (start_ps, band, fine) segments; index picks band or fine."""
    lines = []
    for bit in range(width):
        levels = [code_bits(segment[index], width)[bit] * vdd for segment in segments]
        points = [(0.0, levels[0])]
        for number in range(1, len(segments)):
            if levels[number] != levels[number - 1]:
                start = segments[number][0]
                points += [(start, levels[number - 1]), (start + CODE_EDGE_PS, levels[number])]
        lines.append(f"v{name}{bit} {name}source{bit} 0 {pwl(points)}")
    return lines


def case_text(segments, vdd, state, samplers, stop_ps, step_ps=STEP_PS):
    """Sources, initial state and transient of one run of the ring deck."""
    if not segments or segments[0][0] != 0:
        raise ValueError("the first segment must start at 0")
    if any(b[0] <= a[0] + CODE_EDGE_PS for a, b in zip(segments, segments[1:])):
        raise ValueError("segments must start in order and longer than a code edge apart")
    if stop_ps <= segments[-1][0]:
        raise ValueError("the run stops before its last segment")
    levels = STATES[state]
    lines = [f"* {state} start, {len(segments)} segments",
             f".param samplers={1 if samplers else 0}"]
    lines += code_source("band", BAND_BITS, segments, 1, vdd)
    lines += code_source("fine", FINE_BITS, segments, 2, vdd)
    lines.append(f"vstart startsource 0 {pwl([(0, vdd), (RELEASE_PS, vdd), (RELEASE_PS + CODE_EDGE_PS, 0)])}")
    lines.append(".ic " + " ".join(f"v(ph{k})={vdd * level:g}" for k, level in enumerate(levels)))
    # the run starts from these levels without an operating point, as the lane does: the
    # band decoder's operating point failed at ss -40 C under gmin and source stepping
    lines.append(f".tran {step_ps:g}p {stop_ps * 1e-12:.6e} 0 {step_ps:g}p uic")
    return "\n".join(lines) + "\n"


# ngspice

def run_case(folder, header, netlist, text):
    """Run the ring deck in its own folder; returns time, the 33 columns and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
    (folder / "header.spice").write_text(f".include {pathlib.Path(header).resolve()}\n")
    (folder / "cells.spice").write_text(f".include {pathlib.Path(netlist).resolve()}\n.include {RING}\n")
    (folder / "case.spice").write_text(text)
    spice_env.spiceinit(folder)
    code, cpu = spice_env.run_counted(["ngspice", "-b", str(DECK)], folder, folder / "ring.log")
    log = (folder / "ring.log").read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: " + "; ".join(bad[:5]))
    if not ANALYSIS_TIME.search(log):
        raise RuntimeError(f"ngspice did not finish its analysis in {folder}")
    time_s, values = waves.read_wrdata(folder / "ring.txt", COLUMNS)
    return time_s, values, cpu


# measurements

def first_rises(time_s, phases, level, begin):
    rises = []
    for phase in phases:
        found = waves.crossings(time_s, phase, level, "rise")
        rises.append(found[found >= begin])
    return rises


def period_in_window(time_s, phases, level, begin, end):
    """Mean full period of every phase whose first two rises after begin lie before end.

    A full period of one phase is used rather than the delay to the complement, because a
    code change leaves the duty cycle off 50% for a while, and half a period then misreads
    the frequency.
    """
    if len(phases) != PHASES:
        raise ValueError(f"{len(phases)} phases given, {PHASES} expected")
    periods = []
    for rises in first_rises(time_s, phases, level, begin):
        if rises.size >= 2 and rises[1] <= end:
            periods.append(rises[1] - rises[0])
    if not periods:
        raise ValueError(f"no phase rises twice between {begin:.4g} s and {end:.4g} s")
    return float(np.mean(periods))


def phase_errors(rises, period, reference):
    """Edge k minus k*T/16 relative to edge 0, for the first edge of each phase after reference."""
    if len(rises) != PHASES:
        raise ValueError(f"{len(rises)} phases given, {PHASES} expected")
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    edges = []
    for index, times in enumerate(rises):
        later = np.asarray(times, dtype=float)
        later = later[later >= reference]
        if later.size == 0:
            raise ValueError(f"phase {index} has no rising edge after the reference")
        edges.append(later[0])
    edges = np.array(edges)
    return (edges - edges[0] - np.arange(PHASES) * period / PHASES).tolist()


def started(time_s, phases, vdd, begin, end):
    """True when every phase swings rail to rail, rising and falling, inside the window."""
    inside = (time_s >= begin) & (time_s <= end)
    if inside.sum() < 3:
        raise ValueError("the start window holds no samples")
    for phase in phases:
        part = phase[inside]
        if part.min() > 0.1 * vdd or part.max() < 0.9 * vdd:
            return False
        for edge in ("rise", "fall"):
            if waves.crossings(time_s[inside], part, vdd / 2, edge).size == 0:
                return False
    return True


def coverage(ends_ghz, target=TARGET_GHZ):
    """Lowest and highest frequency joined to the target without a gap by the band ranges.

    ends_ghz holds (fine 127, fine 0) frequencies of each band; returns (target, target)
    when no band reaches the target.
    """
    spans = []
    for pair in ends_ghz:
        if len(pair) != 2 or not all(np.isfinite(pair)):
            raise ValueError("each band needs two finite end frequencies")
        spans.append((min(pair), max(pair)))
    low = high = target
    if not any(a <= target <= b for a, b in spans):
        return low, high
    grown = True
    while grown:
        grown = False
        for a, b in spans:
            if a <= high and b >= low and (a < low or b > high):
                low, high = min(low, a), max(high, b)
                grown = True
    return low, high


def overlaps_pct(ends_ghz):
    """Overlap of each pair of adjacent bands, in % of the narrower band's range."""
    spans = sorted((min(p), max(p)) for p in ends_ghz)
    result = []
    for (a0, b0), (a1, b1) in zip(spans, spans[1:]):
        result.append(100 * (min(b0, b1) - max(a0, a1)) / min(b0 - a0, b1 - a1))
    return result


def fine_steps_pct(periods_ps, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ):
    """Steps between adjacent fine codes of one band, where either code lies in the window.

    periods_ps maps code to period; a step is the period increase from code c to c + 1 in
    % of the period at c, so a set fine bit that slows the ring gives a positive step.
    """
    steps = []
    for code in sorted(periods_ps):
        if code + 1 not in periods_ps:
            continue
        here, there = periods_ps[code], periods_ps[code + 1]
        if not (here > 0 and there > 0):
            raise ValueError(f"code {code}: periods must be positive")
        inside = [low_ghz <= 1e3 / p <= high_ghz for p in (here, there)]
        if any(inside):
            steps.append(100 * (there - here) / here)
    return steps


def window_codes(period_low, period_high, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ, margin=3):
    """Fine codes whose period, interpolated between fine 0 and fine 127, may lie in the window.

    Returns the code range with margin codes on each side, or an empty range.
    """
    if not (0 < period_low < period_high):
        raise ValueError("the period must grow from fine 0 to fine 127")
    short, long_ = 1e3 / high_ghz, 1e3 / low_ghz
    slope = (period_high - period_low) / FINE_TOP
    first = (short - period_low) / slope
    last = (long_ - period_low) / slope
    if last < -margin or first > FINE_TOP + margin:
        return range(0)
    return range(max(0, int(np.floor(first)) - margin), min(FINE_TOP, int(np.ceil(last)) + margin) + 1)


# band moves

MOVE_MARGIN = 16
UP_CODE = MOVE_MARGIN
DOWN_CODE = FINE_TOP - MOVE_MARGIN


def band_periods(ends_ps, measured=None):
    """Known periods of one band: its two ends and any codes the sweep measured."""
    if len(ends_ps) != 2 or not all(np.isfinite(ends_ps)) or not 0 < ends_ps[0] < ends_ps[1]:
        raise ValueError("a band needs finite periods at fine 0 and 127, slower at 127")
    known = {0: float(ends_ps[0]), FINE_TOP: float(ends_ps[1])}
    for code, period in (measured or {}).items():
        if int(code) != code or not 0 <= code <= FINE_TOP:
            raise ValueError(f"fine code {code} outside the bank")
        if not (np.isfinite(period) and period > 0):
            raise ValueError(f"fine code {code}: periods must be positive")
        known[int(code)] = float(period)
    return known


def period_at(known, code):
    """Period at a fine code, straight between the nearest known codes on either side."""
    codes = sorted(known)
    return float(np.interp(code, codes, [known[c] for c in codes]))


def code_of(known, period):
    """Fractional fine code of a band at which its period equals the given one.

    The known codes are joined by straight lines and the first crossing from fine 0 up is
    taken. A period beyond the band is carried on with the slope between fine 0 and 127,
    so that a landing outside the bank gives a code below 0 or above 127.
    """
    codes = sorted(known)
    values = [known[c] for c in codes]
    slope = (known[FINE_TOP] - known[0]) / FINE_TOP
    if period <= values[0]:
        return (period - values[0]) / slope
    for (a, pa), (b, pb) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if pa <= period <= pb and pb > pa:
            return a + (b - a) * (period - pa) / (pb - pa)
    return FINE_TOP + (period - values[-1]) / slope


def landing_clearances(table_ps, measured=None, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ):
    """Clearance in codes of every band move between two bands that both reach the window.

    table_ps holds (fine 0, fine 127) periods of each band and measured maps a band to the
    periods of the codes its sweep measured; a code that was not measured is interpolated
    straight between the nearest known codes of its band, ends included. A move up leaves
    band b at fine 16 for the code of band b + 1 with the same period, and is clear by 111
    less that code; a move down leaves band b + 1 at fine 111 for the code of band b with
    the same period, and is clear by that code less 16. Returns (band, direction, landing
    code, clearance) for each move.
    """
    measured = measured or {}
    if len(table_ps) < 2:
        raise ValueError("at least two bands are needed")
    if any(band not in range(len(table_ps)) for band in measured):
        raise ValueError("measured codes of a band that is not in the table")
    known = [band_periods(ends, measured.get(band)) for band, ends in enumerate(table_ps)]
    short, long_ = 1e3 / high_ghz, 1e3 / low_ghz
    reaches = [ends[0] <= long_ and ends[1] >= short for ends in table_ps]
    moves = []
    for band in range(len(table_ps) - 1):
        if not (reaches[band] and reaches[band + 1]):
            continue
        up = code_of(known[band + 1], period_at(known[band], UP_CODE))
        down = code_of(known[band], period_at(known[band + 1], DOWN_CODE))
        moves.append((band, "up", up, DOWN_CODE - up))
        moves.append((band + 1, "down", down, down - UP_CODE))
    if not moves:
        raise ValueError("no two adjacent bands both reach the window")
    return moves


# runs

def extension(periods, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ, width=16):
    """Codes to sweep next when the measured range of a band ends inside the window.

    periods maps each measured code to its period; the sweep must run on until it leaves
    the window or meets fine 0 or 127, because a bank that is not linear in its code puts
    the window elsewhere than the band ends foretell.
    """
    if not periods:
        raise ValueError("no measured code")
    first, last = min(periods), max(periods)
    codes = []
    if first > 0 and low_ghz <= 1e3 / periods[first] <= high_ghz:
        codes += range(max(0, first - width), first)
    if last < FINE_TOP and low_ghz <= 1e3 / periods[last] <= high_ghz:
        codes += range(last + 1, min(FINE_TOP, last + width) + 1)
    return codes


def cells_off(before, after):
    """Fine-bank cells that a code change opens."""
    return sum(2 ** bit for bit in range(FINE_BITS) if (before >> bit) & 1 and not (after >> bit) & 1)


def plan(points, holds_ps, reset_ps):
    """Segments for a run: the reset code through the start, then each (band, fine) point.

    Each point is held for its own hold time: a quarter of the period bound to settle, then
    a window in which the first few phases rise twice. A plate opened by the code change
    starts off its held level and pulls the period for about half a nanosecond, so a
    point that opens cells settles longer, in proportion to their number. A band change
    waits for the band decoder as well.
    """
    start = RELEASE_PS + CODE_EDGE_PS + reset_ps
    segments = [(0.0, RESET_BAND, RESET_FINE)]
    windows = []
    for (band, fine), hold in zip(points, holds_ps):
        settle = SETTLE / HOLD * hold + SETTLE_PER_CELL_PS * cells_off(segments[-1][2], fine)
        settle += BAND_SETTLE_PS if band != segments[-1][1] else 0.0
        window = hold - SETTLE / HOLD * hold
        segments.append((start, band, fine))
        windows.append((start + CODE_EDGE_PS + settle, start + CODE_EDGE_PS + settle + window))
        start += CODE_EDGE_PS + settle + window
    return segments, windows, start


# settling and measuring window of each point, in periods of its bound
SETTLE = 0.25
HOLD = SETTLE + 1.05
SETTLE_PER_CELL_PS = 12.0
# the band decoder's leg lines settle within 180 ps at ss 105 C; without this wait a slower
# decoder left band ends up to 0.5% off
BAND_SETTLE_PS = 200.0


def sweep(folder, header, netlist, vdd, points, bounds_ps, reset_ps, state, step_ps=STEP_PS):
    """Period of every (band, fine) point in one transient, and whether the ring started.

    bounds_ps bounds the period of each point; the reset code is held reset_ps after the
    start falls, which must be long enough for one full swing of every phase.
    """
    holds = [HOLD * bound for bound in bounds_ps]
    segments, windows, stop = plan(points, holds, reset_ps)
    text = case_text(segments, vdd, state, False, stop, step_ps)
    time_s, values, cpu = run_case(folder, header, netlist, text)
    if time_s[-1] < 0.999 * stop * 1e-12:
        raise ValueError(f"{folder}: the transient stopped at {time_s[-1]:.4g} s")
    phases = values[:PHASES]
    release = (RELEASE_PS + CODE_EDGE_PS) * 1e-12
    ok = started(time_s, phases, vdd, release, segments[1][0] * 1e-12 if len(segments) > 1 else time_s[-1])
    periods = [period_in_window(time_s, phases, vdd / 2, a * 1e-12, b * 1e-12) * 1e12 for a, b in windows]
    return {"periods_ps": periods, "started": ok, "cpu_s": cpu}


def spacing(folder, header, netlist, vdd, band, fine, period_ps, step_ps=STEP_PS):
    """Clock edges at the sampler pins with every sampler in place, at one code."""
    settle = RELEASE_PS + CODE_EDGE_PS + 2.0 * period_ps
    stop = settle + 2.2 * period_ps
    text = case_text([(0.0, band, fine)], vdd, "differential", True, stop, step_ps)
    time_s, values, cpu = run_case(folder, header, netlist, text)
    if time_s[-1] < 0.999 * stop * 1e-12:
        raise ValueError(f"{folder}: the transient stopped at {time_s[-1]:.4g} s")
    clocks = values[PHASES:2 * PHASES]
    rises = [waves.crossings(time_s, clock, vdd / 2, "rise") for clock in clocks]
    period = period_in_window(time_s, values[:PHASES], vdd / 2, settle * 1e-12, stop * 1e-12)
    first = rises[0][rises[0] >= settle * 1e-12]
    if first.size == 0:
        raise ValueError(f"{folder}: clock 0 does not rise after the settling time")
    errors = phase_errors(rises, period, first[0])
    current = -float(np.mean(values[2 * PHASES][time_s > settle * 1e-12]))
    return {"period_ps": period * 1e12, "errors_ps": [e * 1e12 for e in errors],
            "ring_mw": current * vdd * 1e3, "cpu_s": cpu}


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in jobs]
        return [future.result() for future in futures]


def measure(run_dir, header, netlist, vdd):
    """Every figure of the ring bench at one corner."""
    run_dir = pathlib.Path(run_dir)
    cpu = []

    # slowest point, from the equal-node state
    bound = PROBE_BOUND_PS[spice_env.header_corner(header)["model"]]
    probe = sweep(run_dir / "probe", header, netlist, vdd, [(0, FINE_TOP)], [bound], bound, "equal")
    cpu.append(("probe", probe["cpu_s"]))
    slowest = probe["periods_ps"][0]

    # band ends, from the other latched state
    # every band at fine 0 comes before any at fine 127, so that no step but the first opens
    # fine cells; band by band, each return to fine 0 opened 127 cells and settled 1.5 ns
    points = [(band, 0) for band in range(BANDS)] + [(band, FINE_TOP) for band in range(BANDS)]
    bounds = [band_bound(slowest, band) / FINE_RATIO for band in range(BANDS)]
    bounds += [band_bound(slowest, band) for band in range(BANDS)]
    ends = sweep(run_dir / "ends", header, netlist, vdd, points, bounds, slowest, "differential")
    cpu.append(("ends", ends["cpu_s"]))
    started_all = probe["started"] and ends["started"]
    table = np.array(ends["periods_ps"]).reshape(2, BANDS).T
    if np.any(table[:, 1] <= table[:, 0]):
        raise ValueError("a band does not slow down from fine 0 to fine 127")

    # every fine code near 2 GHz
    bands, pending, runs = {}, {}, 0
    for band in range(BANDS):
        codes = window_codes(table[band, 0], table[band, 1])
        if len(codes):
            bands[band] = {}
            pending[band] = list(codes)
    while pending:
        if runs == MAX_SWEEPS:
            raise ValueError(f"the window codes of bands {sorted(pending)} were not found in {runs} sweeps")
        jobs = []
        for band, codes in pending.items():
            slope = (table[band, 1] - table[band, 0]) / FINE_TOP
            bounds = [SWEEP_MARGIN * (table[band, 0] + slope * code) for code in codes]
            jobs.append((sweep, run_dir / f"band{band}_{runs}", header, netlist, vdd,
                         [(band, code) for code in codes], bounds, slowest, "differential"))
        results = parallel(jobs)
        cpu += [(f"band{band}_{runs}", result["cpu_s"]) for band, result in zip(pending, results)]
        started_all = started_all and all(result["started"] for result in results)
        for band, result in zip(list(pending), results):
            bands[band].update(zip(pending[band], result["periods_ps"]))
        pending = {band: codes for band, codes in
                   ((band, extension(periods)) for band, periods in bands.items()) if codes}
        runs += 1

    steps, nearest = [], None
    for band, periods in bands.items():
        if any(LOW_GHZ <= 1e3 / period <= HIGH_GHZ for period in periods.values()):
            steps += fine_steps_pct(periods)
        for code, period in periods.items():
            if nearest is None or abs(period - 1e3 / TARGET_GHZ) < abs(nearest[2] - 1e3 / TARGET_GHZ):
                nearest = (band, code, period)
    if not steps or nearest is None:
        raise ValueError("no fine code reaches the 1.9 to 2.1 GHz window")

    # clock spacing at the sampler pins
    band, code, period = nearest
    clocks = spacing(run_dir / "spacing", header, netlist, vdd, band, code, period)
    cpu.append(("spacing", clocks["cpu_s"]))
    if abs(clocks["period_ps"] / period - 1) > AGREEMENT:
        raise ValueError(f"spacing run period {clocks['period_ps']:.2f} ps against {period:.2f} ps in the sweep")

    low, high = coverage([(1e3 / a, 1e3 / b) for a, b in table])
    moves = landing_clearances(table.tolist(), bands)
    return {
        "table_ps": table.tolist(), "bands": bands, "nearest": nearest,
        "low_ghz": low, "high_ghz": high,
        "overlap_min_pct": min(overlaps_pct([(1e3 / a, 1e3 / b) for a, b in table])),
        "step_max_pct": max(steps), "step_min_pct": min(steps),
        "phase_error_ps": max(abs(e) for e in clocks["errors_ps"]),
        "start_ok": int(started_all),
        "moves": moves, "landing_clearance_codes": min(move[3] for move in moves),
        "ring_mw": clocks["ring_mw"], "cpu_s": sum(seconds for _, seconds in cpu), "runs": cpu,
    }


FIGURES = ["low_ghz", "high_ghz", "step_max_pct", "step_min_pct", "phase_error_ps", "start_ok",
           "overlap_min_pct", "landing_clearance_codes", "ring_mw", "cpu_s"]
# bound of the slowest point, band 0 at fine 127, over each process's corners and crossings
PROBE_BOUND_PS = {"7nm_SS.pm": 1400.0, "7nm_TT.pm": 1000.0, "7nm_FF.pm": 800.0}
MARGIN = 1.1
# the period grows a little faster than linearly with the fine code, so between the band
# ends it lies under the straight line that joins them; 0.02% above it was the most seen
# (ss 105 C, band 7)
SWEEP_MARGIN = 1.03
FINE_RATIO = 1.15
MAX_SWEEPS = 8


def band_bound(slowest_ps, band):
    """Upper bound of the period at fine 127 of a band, from band 0's.

    Each band step adds 9 to 11% to the drive of the band below it. The bound takes 11% of
    band 0's drive a step, which stays under the compounded growth, so it lies above the
    period at every corner.
    """
    return MARGIN * slowest_ps / (1 + 0.11 * band)


def setup(args):
    """Run folder, header and netlist from signoff's environment, or made here for a corner."""
    name = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}"
    out = args.out or ROOT / "build" / "ring" / name
    blocks = ["ring_stage", "phase_buffer", "sampler", "trim_dac"]
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, out, blocks)
    return (run_dir if "SIGNOFF_DIR" in os.environ else run_dir / "run"), header, netlist


def main():
    global WORKERS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a locked corner or one of " + ", ".join(spice_env.CROSSED))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", help="folder for a run outside signoff (default build/ring/CORNER)")
    parser.add_argument("--workers", type=int, default=3, help="concurrent ngspice runs")
    args = parser.parse_args()
    WORKERS = max(1, args.workers)
    try:
        run_dir, header, netlist = setup(args)
        spice_env.check_corner(header)
        vdd = spice_env.header_vdd(header)
        result = measure(run_dir, header, netlist, vdd)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    for band, (short, long_) in enumerate(result["table_ps"]):
        print(f"band {band}: {1e3 / short:.4f} GHz at fine 0, {1e3 / long_:.4f} GHz at fine 127")
    band, code, period = result["nearest"]
    print(f"spacing run at band {band} fine {code}, {1e3 / period:.4f} GHz")
    for start, direction, landing, clearance in result["moves"]:
        print(f"band {start} {direction}: lands on fine {landing:.2f}, {clearance:.2f} codes clear")
    print("ngspice cpu: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in result["runs"]))
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
