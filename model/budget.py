#!/usr/bin/env python3
"""Voltage, timing, frequency, energy and latency budgets of the lane from one blocks.json."""
import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import make_params  # noqa: E402
from scripts import char_ctle, prbs  # noqa: E402

# error rate and jitter
Q = 5.6
DATA_JITTER_PS = 2.0
RING_JITTER_PS = 1.0
PPM = 300.0
BAND_MV = 20.0

# allowances, not measured here
KICKBACK_MV = 5.0
SENSITIVITY_MV = 5.0
ANALOG_UI = 1.0
ENERGY_ALLOWANCE_MW = {"ctle": 1.5, "termination_bias": 0.1, "ring": 1.0,
                       "phase_buffers": 1.5, "samplers": 1.5}

# ring and logic as built
PHASES = 16
BITS_PER_RING_PERIOD = 4
BITS_PER_WORD = 16
RETIME_COLLECT_PHASE = 12
WCLK_PHASE = 4
REGISTERS_AFTER_WORD = 2
AVERAGE_SHIFT = 6
CODE_SPAN_X16 = 8 * 16
FINE_MAX = 127

# band pairs as the cdr matches them: band and code left, relative to the lock band, and
# the band landed on
MATCH_PAIRS = {"up_inner": (0, 16, 1), "up_inner_back": (1, 111, 0),
               "up_outer": (1, 16, 2), "up_outer_back": (2, 111, 1),
               "down_inner": (0, 111, -1), "down_inner_back": (-1, 16, 0),
               "down_outer": (-1, 111, -2), "down_outer_back": (-2, 16, -1)}

# iteration
WORDS = 100_000
SETTLE_WORDS = 2000
SEED = 1
MOVE_WORDS = 4000
EYE_PERIODS = 3

# alpha study
STUDY_SHIFTS = (4, 5, 6, 7)
STUDY_RING_JITTER_PS = (1.0, 1.5, 2.0)

REGS = ROOT / "rtl" / "regs.sv"
RESET_ALPHA = re.compile(r"^\s*alpha_shift\s*<=\s*3'd([0-7])\s*;", re.M)


def logic_alpha_shift(path=REGS):
    """alpha_shift that the register block resets to, so the budget runs at the logic's own alpha."""
    found = RESET_ALPHA.findall(pathlib.Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} reset values of alpha_shift, not one")
    return int(found[0])


class MissingKey(KeyError):
    def __str__(self):
        return self.args[0]


def need(blocks, path):
    """blocks[a][b]... for path 'a.b', failing with the dotted name when it is absent."""
    value = blocks
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise MissingKey(f"blocks.json has no {path}")
        value = value[key]
    return value


# eye from the pulse response

def superpose(p_mv, dt_ps, v_zero_mv, bits, ui_ps):
    """Differential waveform of a bit sequence from the pulse response, bit k launched at k ui.

    Returns time (ps) from the launch of bit 0 and the waveform (mV) on the pulse's grid.
    """
    p_mv = np.asarray(p_mv, dtype=float)
    bits = np.asarray(bits)
    per_ui = round(ui_ps / dt_ps)
    if abs(per_ui * dt_ps - ui_ps) > 1e-6 * ui_ps:
        raise ValueError("the unit interval must be a whole number of pulse steps")
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a flat sequence of 0 and 1")
    wave = np.full(bits.size * per_ui + p_mv.size, float(v_zero_mv))
    for k in np.flatnonzero(bits):
        wave[k * per_ui:k * per_ui + p_mv.size] += p_mv
    return dt_ps * np.arange(wave.size), wave


def prbs_eye(blocks):
    """Eye of PRBS7 through the pulse response, the first period left out so the tails settle."""
    ui_ps = float(need(blocks, "ui_ps"))
    pattern = np.tile(prbs.prbs7(prbs.PERIOD), EYE_PERIODS)
    time, wave = superpose(need(blocks, "pulse.p_mv"), need(blocks, "pulse.dt_ps"),
                           need(blocks, "pulse.v_zero_mv"), pattern, ui_ps)
    return char_ctle.eye_opening(time, wave, pattern, ui_ps=ui_ps, skip_ps=prbs.PERIOD * ui_ps,
                                 band_mv=BAND_MV)


# ring

def ring_row(blocks, band):
    """Period (ps) of one band at every fine code, linear between the measured codes."""
    codes = need(blocks, "ring.fine_codes")
    periods = need(blocks, "ring.period_ps")
    if not 0 <= band < len(periods):
        raise ValueError(f"band {band} is not in ring.period_ps")
    return np.array(make_params.interpolate(list(codes), list(periods[band]), range(FINE_MAX + 1)))


def lock_point(blocks):
    """Band whose fine-64 period is nearest a ring period of data, and the code that matches it."""
    target = BITS_PER_RING_PERIOD * float(need(blocks, "ui_ps"))
    rows = [ring_row(blocks, band) for band in range(len(need(blocks, "ring.period_ps")))]
    band = int(np.argmin([abs(row[64] - target) for row in rows]))
    row = rows[band]
    if not row.min() <= target <= row.max():
        raise ValueError(f"no fine code of band {band} gives a {target:.1f} ps period")
    code = float(np.interp(target, row, np.arange(row.size)))
    return band, row, code


def period_at(row, code):
    """Ring period (ps) at a code with a fraction, linear between codes as the sigma-delta averages."""
    if not 0.0 <= code <= len(row) - 1:
        raise ValueError(f"code {code} is outside the fine bank")
    return float(np.interp(code, np.arange(len(row)), row))


def match_errors_pct(blocks, lock_band, codes):
    """Period error (%) of the move over each matched pair, from the ring table at the corner.

    codes maps a pair of MATCH_PAIRS to the code x16 / 16 the logic found, or None where it
    refused or skipped the pair. A positive error leaves the ring slower after the move.
    """
    if lock_band is None or not codes:
        raise ValueError("the run reports no lock band or match codes")
    errors = {}
    for name, code in codes.items():
        if name not in MATCH_PAIRS:
            raise ValueError(f"unknown band pair {name}")
        if code is None:
            continue
        left, left_code, landed = MATCH_PAIRS[name]
        before = period_at(ring_row(blocks, int(lock_band) + left), left_code)
        after = period_at(ring_row(blocks, int(lock_band) + landed), float(code))
        errors[name] = 100.0 * (after / before - 1.0)
    return errors


class NoMatchedMove(ValueError):
    """The logic matched no band move one way, so no band-move hit can be taken that way."""


def worst_match_errors(blocks, runs):
    """Largest match error (%) by magnitude, with its sign, of the up moves and of the down
    moves over the runs given (each with lock_band and match_codes)."""
    worst = {}
    for run in runs:
        for name, error in match_errors_pct(blocks, run.get("lock_band"), run.get("match_codes")).items():
            left, _, landed = MATCH_PAIRS[name]
            direction = "up" if landed > left else "down"
            if direction not in worst or abs(error) > abs(worst[direction]):
                worst[direction] = error
    for direction in ("up", "down"):
        if direction not in worst:
            raise NoMatchedMove(f"no {direction} move was matched")
    return worst


def ring_figures(blocks):
    codes = np.array(need(blocks, "ring.fine_codes"), dtype=float)
    periods = np.array(need(blocks, "ring.period_ps"), dtype=float)
    low = [1e3 / row.max() for row in periods]
    high = [1e3 / row.min() for row in periods]
    overlap = [100.0 * (high[band] - low[band + 1]) / (high[band + 1] - low[band + 1])
               for band in range(len(periods) - 1)]

    # per-code step between measured codes; exact where every code is measured
    steps = np.abs(np.diff(periods, axis=1)) / np.diff(codes) / periods[:, :-1]
    return {"ring_low_ghz": min(low), "ring_high_ghz": max(high),
            "band_overlap_min_pct": min(overlap), "ring_step_max_pct": 100.0 * steps.max(),
            "ring_codes_measured": len(codes)}


def gain_x128(row, alpha_shift, ui_ps=125.0):
    """GAIN x128 as gain calibration sets it from the counts at fine 64 and fine 0."""
    step_ps = BITS_PER_RING_PERIOD * ui_ps / PHASES
    delta = (row[64] - row[0]) / 64.0
    if delta <= 0:
        raise ValueError("the ring period does not rise with the fine code")
    return round(2.0 ** -alpha_shift * (step_ps / delta) / 4.0 * 128)


# tracking law

def latency_words():
    """Loop latency from the first sample of the judged word to the first sample of the new code.

    The word is collected on phase 12 of the cycle after its last, reaches the word register
    on the next wclk (phase 4), and the picker's edge register and the code register each add
    a word. The new fine code reaches the ring stages as soon as the code register fires.
    """
    collected = (BITS_PER_WORD // BITS_PER_RING_PERIOD) * PHASES + RETIME_COLLECT_PHASE
    registered = collected + (WCLK_PHASE - RETIME_COLLECT_PHASE) % PHASES
    steps = registered + REGISTERS_AFTER_WORD * BITS_PER_WORD * PHASES // BITS_PER_RING_PERIOD
    return steps / (PHASES * BITS_PER_WORD / BITS_PER_RING_PERIOD)


def edge_error_x16(edge_sum, edge_count):
    """|E| in 1/16 step through the logic's reciprocal table, with its sign."""
    if edge_count == 0 or edge_sum == 0:
        return 0, False
    reciprocal = (2048 // edge_count + 1) // 2
    product = abs(edge_sum) * reciprocal
    return min((product >> 7) + ((product >> 6) & 1), 24), edge_sum < 0


def track(row, gain, latency, words, ppm=0.0, data_jitter_ps=0.0, ring_jitter_ps=0.0,
          ui_ps=125.0, seed=SEED, start_code=None, move_word=None, move=0.0):
    """Iterate the tracking law word by word; returns the code x16 and the phase of each bit.

    row is the ring period (ps) at every fine code of the band, gain is GAIN x128 and
    latency is in words. The phase of bit b is its ideal data edge less the instant of the
    edge-slot sample next to it (ps), so a positive phase is a sample taken early. From
    move_word on every ring period is scaled by 1 + move, as a band move to a matching code
    that is off by move would do.
    """
    row = np.asarray(row, dtype=float)
    if words <= 0 or latency < 1:
        raise ValueError("at least one word and a latency of one word or more")
    rng = np.random.default_rng(seed)
    samples = PHASES * BITS_PER_WORD // BITS_PER_RING_PERIOD
    whole = int(math.floor(latency))
    switch = int(round((latency - whole) * samples))
    per_bit = BITS_PER_RING_PERIOD

    # trained state: the fine search result, no fraction yet
    if start_code is None:
        start_code = float(np.interp(BITS_PER_RING_PERIOD * ui_ps, row, np.arange(row.size)))
    fine0 = int(round(start_code))
    code = fine0 << 4
    average = code << AVERAGE_SHIFT
    residue = 0
    have_sign, last_negative = False, False
    table = [(j * gain) >> 7 for j in range(25)]
    largest = table[24]
    fine_history = [fine0] * (whole + 1)

    ui_far = ui_ps * (1.0 + ppm * 1e-6)
    previous_bit = int(rng.integers(0, 2))
    grid_tail = np.array([-2.0, -1.0]) * row[fine0] / PHASES
    start = 0.0
    codes = np.empty(words, dtype=np.int64)
    phases = np.empty((words, BITS_PER_WORD))
    sample_e = per_bit * np.arange(BITS_PER_WORD)

    for word in range(words):
        # ring grid of this word, the new code from switch on
        fine_now, fine_before = fine_history[-whole], fine_history[-1 - whole]
        step = np.where(np.arange(samples) < switch, row[fine_before], row[fine_now]) / PHASES
        if move_word is not None and word >= move_word:
            step = step * (1.0 + move)
        if ring_jitter_ps:
            step = step + np.repeat(rng.normal(0.0, ring_jitter_ps, samples // PHASES) / PHASES,
                                    PHASES)
        grid = start + np.concatenate(([0.0], np.cumsum(step[:-1])))
        after = grid[-1] + step[-1] * np.arange(1, 3)
        extended = np.concatenate((grid_tail, grid, after))

        # far-end edges and their quantised errors
        index = word * BITS_PER_WORD + np.arange(BITS_PER_WORD)
        ideal = index * ui_far
        bits = rng.integers(0, 2, BITS_PER_WORD)
        flips = bits != np.concatenate(([previous_bit], bits[:-1]))
        previous_bit = int(bits[-1])
        edges = ideal + (rng.normal(0.0, data_jitter_ps, BITS_PER_WORD) if data_jitter_ps else 0.0)
        after_edge = np.searchsorted(extended, edges[flips], side="left") - 2
        offset = after_edge - sample_e[flips]
        twice_k = 2 * (np.mod(offset + 1, per_bit) - 1) - 1
        edge_sum, edge_count = int(twice_k.sum()), int(flips.sum())
        phases[word] = ideal - grid[sample_e]

        # code, running average and sigma-delta, as the code register takes them
        average_code = (average >> AVERAGE_SHIFT) + ((average >> (AVERAGE_SHIFT - 1)) & 1)
        base_low = largest + (average_code - CODE_SPAN_X16 if average_code >= CODE_SPAN_X16 else 0)
        base_high = (min(average_code + CODE_SPAN_X16, 2047) - largest)
        error, negative = edge_error_x16(edge_sum, edge_count)
        restart = have_sign and error != 0 and negative != last_negative
        base = min(max(average_code if restart else code, base_low), base_high)
        code_next = base - table[error] if negative else base + table[error]
        average += ((code << AVERAGE_SHIFT) - average + (1 << (AVERAGE_SHIFT - 1))) >> AVERAGE_SHIFT
        if error != 0:
            have_sign, last_negative = True, negative
        code = code_next
        total = residue + (code & 15)
        fine_history.append(min((code >> 4) + (total >> 4), FINE_MAX))
        residue = total & 15
        codes[word] = code

        grid_tail = grid[-2:]
        start = grid[-1] + step[-1]
    return codes, phases


def wander(row, gain, latency, words=WORDS, settle=SETTLE_WORDS, seed=SEED, ui_ps=125.0,
           ring_jitter_ps=RING_JITTER_PS):
    """rms and peak phase (ps) over words after settle, the worse of +PPM and -PPM, and the
    bit slips.

    The phase is taken against the nearest data edge, so a loop that slips reports its
    slips and a peak near half a UI rather than a phase that runs away.
    """
    results = []
    for ppm in (PPM, -PPM):
        _, phases = track(row, gain, latency, words + settle, ppm, DATA_JITTER_PS, ring_jitter_ps,
                          ui_ps, seed)
        kept = np.mod(phases[settle:].ravel() + ui_ps / 2, ui_ps) - ui_ps / 2
        slips = int(np.count_nonzero(np.abs(np.diff(kept)) > ui_ps / 2))
        results.append((float(np.abs(kept).max()), float(np.sqrt(np.mean(kept ** 2))), slips))
    peak, rms, slips = max(results)
    return rms, peak, slips


def checked_match_errors(match_errors):
    """The measured match error (%) of a move up and down; either one missing fails."""
    for direction in ("up", "down"):
        error = (match_errors or {}).get(direction)
        if not isinstance(error, (int, float)) or not math.isfinite(error):
            raise ValueError(f"no measured match error for a move {direction}")
    return match_errors


def band_move_hit(row, gain, latency, match_errors, ui_ps=125.0):
    """Phase hit (ps) of a move up and of a move down, each to a code off by its own
    measured match error (match_errors: {"up": %, "down": %}).

    Jitter and ppm are left out so that the hit stands apart from the wander; the hit is the
    peak phase after the move less the peak of the same run before it.
    """
    checked_match_errors(match_errors)
    hits = {}
    for direction in ("up", "down"):
        error = match_errors[direction]
        _, phases = track(row, gain, latency, 2 * MOVE_WORDS, ui_ps=ui_ps, move_word=MOVE_WORDS,
                          move=error / 100.0)
        before = np.abs(phases[MOVE_WORDS // 2:MOVE_WORDS]).max()
        hits[direction] = float(np.abs(phases[MOVE_WORDS:]).max() - before)
    return hits


# residual offset, energy, latency

def residual_offset_mv(blocks):
    """Largest |offset| left after the best trim of each sampler."""
    for key in ("sampler.offset_mv", "sampler.trim_mv"):
        need(blocks, key)
    table = make_params.sampler_table(blocks)
    return max(min(abs(value) for value in row) for row in table)


def lane_energy(path):
    text = pathlib.Path(path).read_text(errors="replace")
    found = re.findall(r"^energy_pj\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ValueError(f"{path} holds no energy_pj figure")
    return float(found[-1])


def latency_terms():
    steps_per_ui = PHASES / BITS_PER_RING_PERIOD
    cycle_ui = BITS_PER_RING_PERIOD
    return {"latency_analog_ui": ANALOG_UI,
            "latency_retime_collect_ui": (PHASES + RETIME_COLLECT_PHASE) / steps_per_ui,
            "latency_other_cycles_ui": (BITS_PER_WORD / cycle_ui - 1) * cycle_ui,
            "latency_word_register_ui": ((WCLK_PHASE - RETIME_COLLECT_PHASE) % PHASES) / steps_per_ui,
            "latency_picker_ui": float(BITS_PER_WORD)}


# all figures

def timing(blocks, eye=None, gain=None, alpha_shift=None, words=WORDS,
           ring_jitter_ps=RING_JITTER_PS, match_errors=None):
    """Loop wander and the timing sum against the eye width at +-BAND_MV, in print order.

    gain is GAIN x128 as the logic latched it; without it the gain is computed from the
    lock band's periods at alpha_shift, which defaults to the register block's reset value.
    match_errors is the measured match error (%) of a move up and down. Each term of the
    sum takes its share from either side of the eye centre.
    """
    checked_match_errors(match_errors)
    ui_ps = float(need(blocks, "ui_ps"))
    eye = prbs_eye(blocks) if eye is None else eye
    band, row, lock_code = lock_point(blocks)
    latency = latency_words()
    if gain is None:
        alpha_shift = logic_alpha_shift() if alpha_shift is None else alpha_shift
        gain = gain_x128(row, alpha_shift, ui_ps)
    figures = {"lock_band": band, "lock_code": lock_code, "gain_x128": int(gain),
               "loop_latency_words": latency}
    rms, peak, slips = wander(row, gain, latency, words, ui_ps=ui_ps, ring_jitter_ps=ring_jitter_ps)
    figures.update(wander_rms_ps=rms, wander_peak_ps=peak, wander_slips=slips)

    phase_error = np.array(need(blocks, "ring.phase_error_ps"), dtype=float)
    spacing = float(np.abs(phase_error - phase_error.mean()).max())
    hits = band_move_hit(row, gain, latency, match_errors, ui_ps)
    hit = max(hits.values())
    jitter = Q * DATA_JITTER_PS
    total = jitter + peak + spacing + hit
    width_ps = eye["width_band_ui"] * ui_ps
    figures.update(match_error_up_pct=match_errors["up"], match_error_down_pct=match_errors["down"],
                   band_move_hit_up_ps=hits["up"], band_move_hit_down_ps=hits["down"])
    figures.update(data_jitter_ps=jitter, phase_spacing_ps=spacing, band_move_hit_ps=hit,
                   timing_sum_ps=total, eye_width_0mv_ps=eye["width_ui"] * ui_ps,
                   eye_width_20mv_ps=width_ps, timing_margin_ps=width_ps / 2 - total)
    return figures


def short_margins(figures):
    """Messages for every margin below zero; the budget refuses such a lane."""
    return [f"{name} = {figures[name]:.4g} is below 0"
            for name in ("voltage_margin_mv", "timing_margin_ps")
            if name in figures and figures[name] < 0]


def study(blocks, match_errors, shifts=STUDY_SHIFTS, jitters=STUDY_RING_JITTER_PS, words=WORDS):
    """Wander and timing margin at each alpha and ring period jitter, for choosing LOOP."""
    eye = prbs_eye(blocks)
    for shift in shifts:
        for jitter in jitters:
            figures = timing(blocks, eye, alpha_shift=shift, words=words, ring_jitter_ps=jitter,
                             match_errors=match_errors)
            yield {"alpha": f"1/{2 ** shift}", "ring_jitter_ps": jitter,
                   **{key: figures[key] for key in ("gain_x128", "wander_rms_ps", "wander_peak_ps",
                                                    "wander_slips", "timing_margin_ps")}}


def budgets(blocks, lane_log=None, words=WORDS, gain=None, alpha_shift=None, match_errors=None):
    """(name, value) pairs in print order; the drift comes last, so that a blocks.json without
    it still shows every other figure before the script fails."""
    yield "corner", blocks.get("corner", "?")
    yield "temp_c", blocks.get("temp", float("nan"))
    ui_ps = float(need(blocks, "ui_ps"))

    # voltage
    eye = prbs_eye(blocks)
    residual = residual_offset_mv(blocks)
    yield "eye_height_mv", eye["height_mv"]
    yield "residual_offset_mv", residual
    yield "kickback_allowance_mv", KICKBACK_MV
    yield "sensitivity_allowance_mv", SENSITIVITY_MV
    yield "voltage_margin_mv", eye["height_mv"] / 2 - residual - KICKBACK_MV - SENSITIVITY_MV

    # loop and timing, other alphas with --study
    yield from timing(blocks, eye, gain, alpha_shift, words, match_errors=match_errors).items()

    # energy
    if lane_log:
        yield "energy_lane_pj_per_bit", lane_energy(lane_log)
    else:
        for name, value in ENERGY_ALLOWANCE_MW.items():
            yield f"energy_allowance_{name}_mw", value
        total_mw = sum(ENERGY_ALLOWANCE_MW.values())
        yield "energy_allowance_total_mw", total_mw
        yield "energy_allowance_pj_per_bit", total_mw / (1e3 / ui_ps)

    # latency
    terms = latency_terms()
    yield from terms.items()
    yield "latency_ui", sum(terms.values())

    # frequency
    yield from ring_figures(blocks).items()
    yield "drift_20c_pct", 100.0 * 20.0 * abs(float(need(blocks, "ring.drift_per_c")))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", type=pathlib.Path, help="blocks.json of one corner")
    parser.add_argument("--lane-log", type=pathlib.Path, help="lane bench log with energy_pj")
    parser.add_argument("--words", type=int, default=WORDS)
    parser.add_argument("--gain-x128", type=int, help="GAIN x128 as the logic latched it")
    parser.add_argument("--runs", type=pathlib.Path, required=True,
                        help="runs.json of the model bench at the corner, for the match errors")
    parser.add_argument("--study", action="store_true",
                        help="wander and timing margin at each alpha and ring jitter instead")
    args = parser.parse_args()
    blocks = json.loads(args.blocks.read_text())
    figures = {}
    try:
        runs = json.loads(args.runs.read_text()).get("results") or {}
        match_errors = worst_match_errors(blocks, [run for run in runs.values() if run])
        if args.study:
            for row in study(blocks, match_errors, words=args.words):
                print("  ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                for key, value in row.items()), flush=True)
            return
        for name, value in budgets(blocks, args.lane_log, args.words, gain=args.gain_x128,
                                   match_errors=match_errors):
            figures[name] = value
            shown = f"{value:.4g}" if isinstance(value, float) else value
            print(f"{name} = {shown}", flush=True)
    except MissingKey as missing:
        sys.exit(f"budget: {missing}")
    except ValueError as error:
        sys.exit(f"budget: {error}")
    short = short_margins(figures)
    if short:
        sys.exit("budget: " + "; ".join(short))


if __name__ == "__main__":
    main()
