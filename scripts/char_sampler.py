#!/usr/bin/env python3
"""Sampler offsets and trim steps on stepped inputs, with benches/sampler.sp."""
import argparse
import json
import pathlib
import re

import numpy as np

from scripts import spice_env, trim_lines, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sampler.sp"
COMMON_MODE_DECK = ROOT / "benches" / "common_mode.sp"
CELLS = ("rx_term", "rx_ctle", "sampler", "trim_dac")
SAMPLERS = 16
PERIOD_PS = 500.0
MAX_STEP_PS = 2.0
CODES = tuple(range(-31, 32))
NOMINAL_LSB_MV = 3.5
PAIR_SIGMA_MV = 15.0
DECISION_GHZ = 2.1
DECISION_SMALL_MV = 10.0
DECISION_LARGE_MV = 200.0
DECISION_CYCLES = 8
DECISION_SKIP = 2

# one trim code a sampler besides code 0; the carries 7-8 and 15-16 are taken on both sides
CURVE_CODES = (31, -31, 24, -24, 16, -16, 15, -15, 8, -8, 7, -7, 4, -4, 2, -2)

FAILED_RUN = re.compile(r"^\s*(Error|error:)|simulation aborted|Timestep too small|"
                        r"doAnalyses|no such vector|can't find|could not find|no convergence",
                        re.M | re.I)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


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


def trim_curve(codes, offsets_mv, thresholds_mv):
    """Shift from code 0 against signed code, one point a sampler, 0 at code 0.

    Every sampler gives the shift of its own threshold from its own offset, so the
    mismatch drops out and the points of all samplers form one curve.
    """
    codes = [int(code) for code in codes]
    offsets = np.asarray(offsets_mv, dtype=float)
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if not (len(codes) == offsets.size == thresholds.size) or not codes:
        raise ValueError("need one code, offset and threshold a sampler")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(thresholds)):
        raise ValueError("non-finite offset or threshold")
    shifts = {}
    for code, offset, threshold in zip(codes, offsets, thresholds):
        if code == 0:
            raise ValueError("code 0 is the reference of the curve")
        shifts.setdefault(code, []).append(threshold - offset)
    merged = sorted((code, float(np.mean(values))) for code, values in shifts.items())
    if min(code for code, _ in merged) > 0 or max(code for code, _ in merged) < 0:
        raise ValueError("the curve needs codes of both signs")
    points = sorted(merged + [(0, 0.0)])
    return [code for code, _ in points], [shift for _, shift in points]


def trim_range(codes, offsets_mv, thresholds_mv):
    """Smallest reach of the full codes: (worst shift at -31, worst shift at +31)."""
    codes = np.asarray(codes)
    shifts = np.asarray(thresholds_mv, dtype=float) - np.asarray(offsets_mv, dtype=float)
    if codes.shape != shifts.shape or not np.all(np.isfinite(shifts)):
        raise ValueError("need one finite code, offset and threshold a sampler")
    low, high = shifts[codes == -31], shifts[codes == 31]
    if not low.size or not high.size:
        raise ValueError("no sampler ran code -31 and code +31")
    return float(low.max()), float(high.min())


def common_shift(pair):
    """Mean threshold shift (mV) of a pair's two devices."""
    dvtp, dvtn = pair
    return (dvtp + dvtn) / 2


def trim_gain(codes, shifts_mv, common_mv):
    """Relative growth of the trim step per mV of common threshold shift of the input pair.

    A pair whose devices are both slow passes less current, so its trim moves the offset
    further, as at the slow corner. The fit takes log(shift / code) as a slope for each sign
    plus gain times the common shift, weighted by |code| because the small codes carry the
    crossing resolution as a large relative error.
    """
    codes = np.asarray(codes, dtype=float)
    shifts = np.asarray(shifts_mv, dtype=float)
    common = np.asarray(common_mv, dtype=float)
    if not (codes.shape == shifts.shape == common.shape) or np.any(codes == 0):
        raise ValueError("need one nonzero code, shift and common shift a sampler")
    if not np.all(np.isfinite(shifts)) or np.any(shifts / codes <= 0):
        raise ValueError("a trim code moved the offset the wrong way or not at all")
    if not np.any(codes > 0) or not np.any(codes < 0) or np.ptp(common) == 0:
        raise ValueError("the gain fit needs codes of both signs and unequal common shifts")
    terms = np.column_stack([codes > 0, codes < 0, common]).astype(float)
    weight = np.abs(codes)[:, None]
    solution, *_ = np.linalg.lstsq(terms * weight, np.log(shifts / codes) * weight[:, 0], rcond=None)
    return float(solution[2])


def select_levels(code):
    """Ten select line levels of a signed code, 1 for high (off)."""
    return trim_lines.levels(trim_lines.field(code))


def mismatch_pairs(seed, count=SAMPLERS, sigma_mv=PAIR_SIGMA_MV):
    """Fixed-seed delvtrand pairs (mV) whose difference has the stated sigma."""
    rng = np.random.default_rng(seed)
    return (rng.normal(0.0, sigma_mv / np.sqrt(2.0), size=(count, 2))).round(3).tolist()


def staircase(levels, period_ps=PERIOD_PS):
    """Decision instants and PWL corners of a stepped waveform, one level per decision."""
    period = period_ps * 1e-12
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


def run_files(pairs, segments, warmup, count, vdd, common_mode_v, max_step_ps=MAX_STEP_PS):
    """Text of mismatch.spice, stimulus.spice and trims.spice for the sampler deck.

    segments holds, per sampler, a list of (code, low_mv, high_mv); every sampler runs its
    segments in turn, each a trim code and a stepped input from low to high.
    """
    if len(pairs) != SAMPLERS or len(segments) != SAMPLERS:
        raise ValueError(f"the deck holds {SAMPLERS} samplers")
    if len({len(runs) for runs in segments}) != 1:
        raise ValueError("every sampler must run the same number of segments")
    mismatch = [f".param dvtp{index}={dvtp * 1e-3:.6g} dvtn{index}={dvtn * 1e-3:.6g}"
                for index, (dvtp, dvtn) in enumerate(pairs)]
    stimulus, trims, plan = [], [], []
    for index, runs in enumerate(segments):
        levels, bits, keep, inputs = [], [], [], []
        for code, low, high in runs:
            values = np.linspace(low, high, count)
            levels += [values[0]] * warmup + list(values)
            bits += [select_levels(code)] * (warmup + count)
            keep += [False] * warmup + [True] * count
            inputs.append(values)
        levels = np.array(levels) * 1e-3
        edges, times, points, stop = staircase(list(levels))
        stimulus += [f"Vinp{index} sourcep{index} 0 {pwl(times, [common_mode_v + v / 2 for v in points])}",
                     f"Vinn{index} sourcen{index} 0 {pwl(times, [common_mode_v - v / 2 for v in points])}"]
        for line, name in enumerate(trim_lines.names(index)):
            column = [vdd * row[line] for row in bits]
            _, line_times, line_points, _ = staircase(column)
            trims.append(f"V{name} {name} 0 {pwl(line_times, line_points)}")
        plan.append(inputs)
    instants = (edges + 0.75 * PERIOD_PS * 1e-12)[np.array(keep)]
    stimulus.insert(0, f".param period={PERIOD_PS:g}p stop={stop:.6e} max_step={max_step_ps:g}p")
    files = {"mismatch.spice": "\n".join(mismatch) + "\n",
             "stimulus.spice": "\n".join(stimulus) + "\n",
             "trims.spice": "\n".join(trims) + "\n"}
    return files, instants, plan


def read_log(path):
    """Analysis seconds that ngspice reports, which count the wall clock; a failed run raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice log {path}")
    text = path.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if FAILED_RUN.search(line)]
    if bad:
        raise RuntimeError(f"ngspice failed ({path}): " + "; ".join(bad[:5]))
    found = ANALYSIS_TIME.findall(text)
    if not found:
        raise RuntimeError(f"{path} holds no analysis time, so the run did not finish")
    return float(found[-1])


def run_deck(run_dir, header, netlist, files):
    """Write the run's small files into run_dir and run the plain deck there."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "header.spice").write_text(f'.include "{pathlib.Path(header).resolve()}"\n')
    (run_dir / "cells.spice").write_text(f'.include "{pathlib.Path(netlist).resolve()}"\n')
    for name, text in files.items():
        (run_dir / name).write_text(text)
    spice_env.spiceinit(run_dir)
    code, cpu = spice_env.run_counted(["ngspice", "-b", str(DECK)], run_dir, run_dir / "sampler.log")
    (run_dir / "cpu_s.txt").write_text(f"{cpu:.3f}\n")
    read_log(run_dir / "sampler.log")
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code} in {run_dir}")
    return cpu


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


def coarse_window(code, center_mv=0.0):
    """Coarse search span for a signed code: 4 sigma of mismatch and a 30% error of the LSB."""
    center = center_mv + code * NOMINAL_LSB_MV
    half = 4 * PAIR_SIGMA_MV + abs(code) * 1.1
    return center - half, center + half


def ramp_run(run_dir, header, netlist, pairs, segments, warmup, count, vdd, max_step_ps, common_mode_v):
    files, instants, plan = run_files(pairs, segments, warmup, count, vdd, common_mode_v, max_step_ps)
    cpu = run_deck(run_dir, header, netlist, files)
    bits = read_decisions(pathlib.Path(run_dir) / "decisions.txt", len(pairs), instants, vdd)
    found = [[(inputs, decided[place * count:(place + 1) * count]) for place, inputs in enumerate(ramps)]
             for ramps, decided in zip(plan, bits)]
    return found, cpu


def find_thresholds(run_dir, header, netlist, pairs, windows, common_mode_v, coarse_count=10, fine_count=10,
                    margin_mv=2.0, warmup=1, max_step_ps=MAX_STEP_PS):
    """Coarse stepped ramp over each window, then a fine one across the coarse bracket.

    windows holds, per sampler, a list of (code, low_mv, high_mv); every sampler runs its codes in
    turn. Both inputs sit on common_mode_v (volts), the CTLE output common mode of the corner.
    """
    run_dir = pathlib.Path(run_dir)
    vdd = spice_env.header_vdd(header)
    coarse, coarse_cpu = ramp_run(run_dir / "coarse", header, netlist, pairs, windows, warmup,
                                  coarse_count, vdd, max_step_ps, common_mode_v)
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

    fine, fine_cpu = ramp_run(run_dir / "fine", header, netlist, pairs, fine_windows, warmup,
                              fine_count, vdd, max_step_ps, common_mode_v)
    thresholds = []
    for sampler, (runs, found) in enumerate(zip(fine_windows, fine)):
        row = []
        for (code, _, _), (inputs, decided) in zip(runs, found):
            try:
                row.append(decision_crossing(inputs, decided))
            except ValueError as error:
                raise ValueError(f"fine ramp, sampler {sampler}, code {code}: {error}") from error
        thresholds.append(row)

    resolution = max((high - low) / (fine_count - 1) for row in fine_windows for _, low, high in row)
    slots = len(windows[0]) * (coarse_count + fine_count + 2 * warmup)
    return thresholds, {"cpu_s": round(coarse_cpu + fine_cpu, 1), "max_step_ps": max_step_ps,
                        "resolution_mv": round(resolution, 3), "decisions": slots,
                        "common_mode_v": common_mode_v}


COMMON_MODE_LINE = re.compile(r"^v\((outp|outn)\)\s*=\s*(\S+)\s*$", re.M)


def read_common_mode(text, vdd):
    """Mean of v(outp) and v(outn) that the operating-point deck prints, in volts."""
    bad = [line.strip() for line in text.splitlines() if FAILED_RUN.search(line)]
    if bad:
        raise RuntimeError("ngspice failed: " + "; ".join(bad[:5]))
    found = {}
    for name, value in COMMON_MODE_LINE.findall(text):
        if name in found:
            raise ValueError(f"v({name}) printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise ValueError(f"v({name}) = {value} is not a number") from error
    if set(found) != {"outp", "outn"}:
        raise ValueError("the log must hold v(outp) and v(outn)")
    if not all(np.isfinite(value) and 0.0 < value < vdd for value in found.values()):
        raise ValueError(f"ctle outputs {found} lie outside the supply")
    return (found["outp"] + found["outn"]) / 2


def measure_common_mode(run_dir, header, netlist):
    """CTLE output common mode (volts) at the corner and the CPU seconds of its run."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "header.spice").write_text(f'.include "{pathlib.Path(header).resolve()}"\n')
    (run_dir / "cells.spice").write_text(f'.include "{pathlib.Path(netlist).resolve()}"\n')
    spice_env.spiceinit(run_dir)
    code, cpu = spice_env.run_counted(["ngspice", "-b", str(COMMON_MODE_DECK)], run_dir, run_dir / "common_mode.log")
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code} in {run_dir}")
    value = read_common_mode((run_dir / "common_mode.log").read_text(errors="replace"),
                             spice_env.header_vdd(header))
    (run_dir / "common_mode_v.txt").write_text(f"{value:.6f}\n")
    print(f"ctle output common mode {value:.4f} V", flush=True)
    return value, cpu


def decision_plan(cycles=DECISION_CYCLES, small_mv=DECISION_SMALL_MV, large_mv=DECISION_LARGE_MV):
    """Input amplitude and sign of every decision: cycles at the small input, then cycles at the large.

    The sign alternates, so every decision flips the latch and shows its delay.
    """
    if cycles < DECISION_SKIP + 2:
        raise ValueError(f"need at least {DECISION_SKIP + 2} decisions at each input")
    amplitudes = np.array([small_mv] * cycles + [large_mv] * cycles, dtype=float)
    signs = np.where(np.arange(2 * cycles) % 2 == 0, 1.0, -1.0)
    return amplitudes, signs


def decision_files(pairs, codes, centers_mv, amplitudes_mv, signs, vdd, common_mode_v,
                   ghz=DECISION_GHZ, max_step_ps=MAX_STEP_PS):
    """Text of mismatch.spice, stimulus.spice and trims.spice for a decision-time run.

    Each sampler holds its trim code and sees its own threshold (centers_mv) plus or minus
    the planned amplitude, one level a decision.
    """
    if not (len(pairs) == len(codes) == len(centers_mv) == SAMPLERS):
        raise ValueError(f"the deck holds {SAMPLERS} samplers")
    period_ps = 1e3 / ghz
    mismatch = [f".param dvtp{index}={dvtp * 1e-3:.6g} dvtn{index}={dvtn * 1e-3:.6g}"
                for index, (dvtp, dvtn) in enumerate(pairs)]
    stimulus, trims = [], []
    for index, (code, center) in enumerate(zip(codes, centers_mv)):
        levels = (float(center) + np.asarray(signs) * np.asarray(amplitudes_mv)) * 1e-3
        _, times, points, stop = staircase(list(levels), period_ps)
        stimulus += [f"Vinp{index} sourcep{index} 0 {pwl(times, [common_mode_v + v / 2 for v in points])}",
                     f"Vinn{index} sourcen{index} 0 {pwl(times, [common_mode_v - v / 2 for v in points])}"]
        trims += trim_lines.sources(index, trim_lines.field(code), vdd)
    stimulus.insert(0, f".param period={period_ps:.4f}p stop={stop:.6e} max_step={max_step_ps:g}p")
    return {"mismatch.spice": "\n".join(mismatch) + "\n",
            "stimulus.spice": "\n".join(stimulus) + "\n",
            "trims.spice": "\n".join(trims) + "\n"}


def decision_delays(time, clock, q, qb, signs, vdd):
    """Delays (s) from each rising clock crossing of vdd/2 to the first vdd/2 crossing of q or qb,
    and to the crossing of q alone, which is what the retime flop sees.

    Every decision must flip the latch to the side of its input sign (q high for a positive
    input) before the next clock edge.
    """
    time = np.asarray(time, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if not all(np.all(np.isfinite(np.asarray(wave, dtype=float))) for wave in (time, clock, q, qb)):
        raise ValueError("waveforms hold non-finite values")
    edges = waves.crossings(time, clock, vdd / 2, "rise")
    if edges.size < signs.size:
        raise ValueError(f"{edges.size} clock edges for {signs.size} decisions")
    edges = edges[:signs.size]
    ends = np.append(edges[1:], time[-1])
    q_flips = waves.crossings(time, q, vdd / 2, "both")
    flips = np.sort(np.concatenate([q_flips, waves.crossings(time, qb, vdd / 2, "both")]))
    delays, q_delays = [], []
    for index, (edge, end, sign) in enumerate(zip(edges, ends, signs)):
        inside = flips[(flips > edge) & (flips < end)]
        q_inside = q_flips[(q_flips > edge) & (q_flips < end)]
        if inside.size == 0 or q_inside.size == 0:
            raise ValueError(f"no decision after clock edge {index}")
        settled = waves.sample_at(time, np.asarray(q) - np.asarray(qb), [end])[0]
        if settled * sign <= 0:
            raise ValueError(f"decision {index} went against its input: q and qb swapped or the input too small")
        delays.append(inside[0] - edge)
        q_delays.append(q_inside[0] - edge)
    return np.array(delays), np.array(q_delays)


def decision_extremes(delays_ps, amplitudes_mv, small_mv=DECISION_SMALL_MV, large_mv=DECISION_LARGE_MV,
                      skip=DECISION_SKIP):
    """Slowest decision at the small input and fastest at the large one over every sampler.

    The first `skip` decisions at each input are left out, because they carry the history of
    the run's start or of the other input.
    """
    delays = np.asarray(delays_ps, dtype=float)
    amplitudes = np.asarray(amplitudes_mv, dtype=float)
    if delays.ndim != 2 or delays.shape[1] != amplitudes.size or not np.all(np.isfinite(delays)):
        raise ValueError("need one finite delay for every sampler and decision")
    picked = {}
    for name, amplitude in (("small", small_mv), ("large", large_mv)):
        columns = np.flatnonzero(amplitudes == amplitude)[skip:]
        if columns.size == 0:
            raise ValueError(f"no decisions at {amplitude:g} mV after the first {skip}")
        picked[name] = delays[:, columns]
    return float(picked["small"].max()), float(picked["large"].min())


def measure_decisions(run_dir, header, netlist, dvt_mv, codes, centers_mv, common_mode_v,
                      cycles=DECISION_CYCLES, max_step_ps=MAX_STEP_PS):
    """Decision delays at 2.1 GHz of 16 samplers at their trims, 10 mV and 200 mV about their thresholds."""
    pairs = check_pairs(dvt_mv)
    codes = [int(code) for code in codes]
    amplitudes, signs = decision_plan(cycles)
    vdd = spice_env.header_vdd(header)
    files = decision_files(pairs, codes, centers_mv, amplitudes, signs, vdd, common_mode_v,
                           max_step_ps=max_step_ps)
    run_dir = pathlib.Path(run_dir)
    cpu = run_deck(run_dir, header, netlist, files)
    time, clocks = waves.read_wrdata(run_dir / "clocks.txt", SAMPLERS)
    decided_time, outputs = waves.read_wrdata(run_dir / "decisions.txt", 2 * SAMPLERS)
    if decided_time.shape != time.shape or not np.allclose(decided_time, time):
        raise ValueError("clock and decision records do not share a time axis")
    delays, q_delays = [], []
    for index in range(SAMPLERS):
        try:
            either, q_only = decision_delays(time, clocks[index], outputs[2 * index], outputs[2 * index + 1],
                                             signs, vdd)
        except ValueError as error:
            raise ValueError(f"sampler {index}: {error}") from error
        delays.append(either * 1e12)
        q_delays.append(q_only * 1e12)
    slow, fast = decision_extremes(delays, amplitudes)
    q_slow, q_fast = decision_extremes(q_delays, amplitudes)
    return {"decision_slow_ps": slow, "decision_fast_ps": fast, "q_slow_ps": q_slow, "q_fast_ps": q_fast,
            "decision_ps": [row.tolist() for row in delays], "q_ps": [row.tolist() for row in q_delays],
            "decision_ghz": DECISION_GHZ, "amplitudes_mv": amplitudes.tolist(), "codes": codes,
            "centers_mv": [float(value) for value in centers_mv], "common_mode_v": common_mode_v,
            "cpu_s": round(cpu, 1)}


def check_pairs(dvt_mv):
    pairs = [tuple(float(value) for value in pair) for pair in dvt_mv]
    if len(pairs) != SAMPLERS or any(len(pair) != 2 for pair in pairs):
        raise ValueError(f"dvt_mv must hold {SAMPLERS} (dvtp, dvtn) pairs")
    return pairs


def predicted_offset(pair):
    """Input offset (mV) that a delvtrand pair gives to first order: the threshold difference."""
    dvtp, dvtn = pair
    return dvtn - dvtp


def search(run_dir, header, netlist, pairs, windows, wide_windows, options, wide_options):
    """Threshold search in narrow windows, repeated over wide ones when a crossing lies outside."""
    try:
        return find_thresholds(run_dir, header, netlist, pairs, windows, **options)
    except ValueError as error:
        if "coarse ramp" not in str(error):
            raise
        print(f"search widened: {error}", flush=True)
    narrow_cpu = float((pathlib.Path(run_dir) / "coarse" / "cpu_s.txt").read_text())
    thresholds, run = find_thresholds(pathlib.Path(run_dir) / "wide", header, netlist, pairs,
                                      wide_windows, **wide_options)
    return thresholds, {**run, "cpu_s": round(run["cpu_s"] + narrow_cpu, 1), "widened": True}


def measure_offsets(run_dir, header, netlist, dvt_mv, curve_codes=CURVE_CODES, curve=None, common_mode_v=None,
                    **options):
    """Offset of each sampler at code 0 and the trim table the model reads.

    Each sampler runs code 0 and one code of curve_codes. The shifts from code 0 form one
    trim curve, scaled for each sampler by the common shift of its pair and added to its own
    offset. With curve, the trim curve and gain of an earlier result at the same corner, only
    code 0 is run. Without common_mode_v the CTLE output common mode is measured first at
    the same corner, so the netlist must hold rx_term and rx_ctle.
    """
    pairs = check_pairs(dvt_mv)
    common_cpu = 0.0
    if curve is not None:
        read_curve(curve)
        if common_mode_v is None:
            common_mode_v, common_cpu = measure_common_mode(pathlib.Path(run_dir) / "common_mode", header, netlist)
        result = offsets_on_curve(run_dir, header, netlist, pairs, curve, common_mode_v=common_mode_v, **options)
        return {**result, "cpu_s": round(result["cpu_s"] + common_cpu, 1)}
    codes = [int(code) for code in curve_codes]
    if len(codes) != SAMPLERS:
        raise ValueError(f"curve_codes must hold {SAMPLERS} codes")
    for code in codes:
        trim_lines.field(code)
    if 31 not in codes or -31 not in codes or 0 in codes:
        raise ValueError("curve codes must hold -31 and +31 and leave out 0")
    run_dir = pathlib.Path(run_dir)
    if common_mode_v is None:
        common_mode_v, common_cpu = measure_common_mode(run_dir / "common_mode", header, netlist)
    windows = [[(0, *coarse_window(0)), (code, *coarse_window(code))] for code in codes]
    thresholds, run = find_thresholds(run_dir, header, netlist, pairs, windows, common_mode_v=common_mode_v,
                                      **options)
    run["cpu_s"] = round(run["cpu_s"] + common_cpu, 1)
    offsets = [row[0] for row in thresholds]
    reached = [row[1] for row in thresholds]
    common = [common_shift(pair) for pair in pairs]
    gain = trim_gain(codes, np.subtract(reached, offsets), common)

    # the curve is taken back to a pair with no common shift
    scaled = [offset + (threshold - offset) / np.exp(gain * shift)
              for offset, threshold, shift in zip(offsets, reached, common)]
    curve_at, curve_mv = trim_curve(codes, offsets, scaled)
    low, high = trim_range(codes, offsets, reached)
    return {**offset_result(pairs, offsets, curve_at, curve_mv, gain),
            "curve_code": codes,
            "curve_threshold_mv": reached,
            "trim_min_mv": low,
            "trim_max_mv": high,
            **run}


def read_curve(curve):
    """Codes, shifts and gain of an earlier trim curve."""
    if any(key not in curve for key in ("trim_codes", "trim_curve_mv", "trim_gain_per_mv")):
        raise ValueError("a trim curve needs trim_codes, trim_curve_mv and trim_gain_per_mv")
    curve_at = [int(code) for code in curve["trim_codes"]]
    curve_mv = [float(value) for value in curve["trim_curve_mv"]]
    if len(curve_at) != len(curve_mv) or 0 not in curve_at or curve_mv[curve_at.index(0)] != 0.0:
        raise ValueError("a trim curve needs codes and shifts, with 0 at code 0")
    return curve_at, curve_mv, float(curve["trim_gain_per_mv"])


def offsets_on_curve(run_dir, header, netlist, pairs, curve, common_mode_v, half_mv=20.0, **options):
    curve_at, curve_mv, gain = read_curve(curve)
    windows = [[(0, predicted_offset(pair) - half_mv, predicted_offset(pair) + half_mv)] for pair in pairs]
    wide = [[(0, *coarse_window(0))] for _ in pairs]
    options = {**options, "common_mode_v": common_mode_v}
    thresholds, run = search(run_dir, header, netlist, pairs, windows, wide,
                             {"coarse_count": 6, "fine_count": 8, **options}, options)
    offsets = [row[0] for row in thresholds]
    return {**offset_result(pairs, offsets, curve_at, curve_mv, gain), "curve_from": curve.get("run", "given"),
            **run}


def offset_result(pairs, offsets, curve_at, curve_mv, gain):
    shifts = np.array(expand_trim(curve_at, curve_mv))
    scales = [float(np.exp(gain * common_shift(pair))) for pair in pairs]
    return {"offset_mv": offsets,
            "trim_mv": [(offset + scale * shifts).tolist() for offset, scale in zip(offsets, scales)],
            "lsb_mv": [scale * trim_lsb(curve_at, curve_mv) for scale in scales],
            "trim_codes": curve_at,
            "trim_curve_mv": curve_mv,
            "trim_gain_per_mv": gain,
            "dvt_mv": [list(pair) for pair in pairs],
            "raw_sigma_mv": raw_sigma(offsets)}


def measure_residual(run_dir, header, netlist, dvt_mv, trims, expected_mv=None, half_mv=12.0, common_mode_v=None,
                     **options):
    """Input offset of each sampler at its signed trim code, searched around expected_mv.

    Without common_mode_v the CTLE output common mode is measured first, as in measure_offsets.
    """
    pairs = check_pairs(dvt_mv)
    trims = [int(code) for code in trims]
    if len(trims) != SAMPLERS:
        raise ValueError(f"trims must hold {SAMPLERS} signed codes")
    for code in trims:
        trim_lines.field(code)
    expected = [0.0] * SAMPLERS if expected_mv is None else [float(value) for value in expected_mv]
    if len(expected) != SAMPLERS:
        raise ValueError(f"expected_mv must hold {SAMPLERS} values")
    common_cpu = 0.0
    if common_mode_v is None:
        common_mode_v, common_cpu = measure_common_mode(pathlib.Path(run_dir) / "common_mode", header, netlist)
    windows = [[(code, center - half_mv, center + half_mv)] for code, center in zip(trims, expected)]
    wide = [[(code, -4 * PAIR_SIGMA_MV, 4 * PAIR_SIGMA_MV)] for code in trims]
    options = {**options, "common_mode_v": common_mode_v}
    thresholds, run = search(run_dir, header, netlist, pairs, windows, wide,
                             {"coarse_count": 7, "fine_count": 8, **options}, options)
    residuals = [row[0] for row in thresholds]
    return {"residual_mv": residuals, "residual_max_mv": worst_offset(residuals),
            "trims": trims, "dvt_mv": [list(pair) for pair in pairs], **run,
            "cpu_s": round(run["cpu_s"] + common_cpu, 1)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trims", help="16 signed codes: measure the residual offsets instead")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    netlist = out / "cells.spice"
    header.write_text(spice_env.header(args.corner, args.temp))
    netlist.write_text("".join(f'.include "{ROOT / "circuits" / name}.sp"\n' for name in CELLS))
    pairs = mismatch_pairs(args.seed)
    if args.trims:
        result = measure_residual(out / "run", header, netlist, pairs, [int(c) for c in args.trims.split(",")])
    else:
        result = measure_offsets(out / "run", header, netlist, pairs)
    (out / "sampler.json").write_text(json.dumps(result, indent=1))
    print(json.dumps({key: value for key, value in result.items() if key != "trim_mv"}, indent=1))


if __name__ == "__main__":
    main()
