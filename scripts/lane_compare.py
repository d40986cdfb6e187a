#!/usr/bin/env python3
"""Model against transistors in a finished lane run: eye width and sampling margin at the CTLE output."""
import argparse
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402
from scripts import char_ctle, deser_bench, picker_replay, prbs, sigma_delta, transmitter, waves  # noqa: E402

PHASES = 16
SAMPLES_PER_BIT = 4
WORD_SAMPLES = 64
CLEAR_MV = 20.0
MIN_AGREEMENT = 0.97
DECISION_DELAY_PS = 30
DELAY_STEP_PS = 5
MIN_CLEAR_SAMPLES = 256


def pulse_lead_ps():
    """Time from the pulse record's start to the edge of the pulse bit, as the pulse bench drives it."""
    bits = [0] * char_ctle.PULSE_LEAD_BITS + [1, 0]
    points = char_ctle.line_points(bits)
    rise = next(index for index, (_, value) in enumerate(points) if index > 1 and value > 0)
    return points[rise - 1][0] - char_ctle.PULSE_LEAD_BITS * transmitter.UI_PS


# sampling instants

def sampling_grid(time_ps, clocks, vdd):
    """Rising edges of the 16 sampler clocks at vdd/2, one row per ring cycle from phase 0.

    Cycles before the clocks run in order (the ring's start) are left out; the rows kept are
    the longest run of whole, ordered cycles.
    """
    clocks = np.asarray(clocks, dtype=float)
    if clocks.shape[0] != PHASES:
        raise ValueError(f"expected {PHASES} sampler clocks, got {clocks.shape[0]}")
    edges = [waves.crossings(time_ps, clock, vdd / 2, "rise") for clock in clocks]
    starts = edges[0]
    rows, good = [], []
    for cycle in range(len(starts) - 1):
        row = [starts[cycle]]
        for phase in range(1, PHASES):
            inside = edges[phase][(edges[phase] > starts[cycle]) & (edges[phase] < starts[cycle + 1])]
            row.append(inside[0] if inside.size == 1 else np.nan)
        row = np.array(row)
        rows.append(row)
        good.append(bool(np.all(np.isfinite(row)) and np.all(np.diff(row) > 0)))
    if not any(good):
        raise ValueError("the sampler clocks never run through a whole ordered cycle")
    flags = np.concatenate(([0], np.array(good, dtype=np.int8), [0]))
    bounds = np.flatnonzero(np.diff(flags))
    first, stop = max(zip(bounds[0::2], bounds[1::2]), key=lambda pair: pair[1] - pair[0])
    return first, np.array(rows[first:stop])


def align_words(words, instants, time_ps, diff_mv):
    """Sample index of the first grid instant that word 0's sample 0 was taken at.

    Every offset of whole ring cycles is tried; the one whose sample bits agree best with the
    sign of the CTLE output at the instants, counting clear levels only, is kept. A sampler
    decides a few ps after its clock crosses vdd/2, later with slow clock edges (every wire
    load doubled), so the agreement is taken at the best of delays up to DECISION_DELAY_PS;
    the margin itself is still read at the crossings.
    """
    bits = np.array([[(word >> i) & 1 for i in range(WORD_SAMPLES)] for word in words]).ravel()
    scores = []
    for delay in range(0, DECISION_DELAY_PS + 1, DELAY_STEP_PS):
        level = np.interp(instants + delay, time_ps, diff_mv)
        for shift in range(-bits.size + PHASES, instants.size, PHASES):
            low, high = max(0, shift), min(instants.size, shift + bits.size)
            if high <= low:
                continue
            sign = level[low:high] > 0
            clear = np.abs(level[low:high]) > CLEAR_MV
            count = int(clear.sum())
            if count < MIN_CLEAR_SAMPLES:
                continue
            agree = np.count_nonzero(sign[clear] == bits[low - shift:high - shift][clear].astype(bool))
            scores.append((agree / count, -delay, shift))
    if not scores:
        raise ValueError("too few clear samples to place the words on the sampler clocks")
    scores.sort(reverse=True)
    if scores[0][0] < MIN_AGREEMENT:
        raise ValueError(f"the sample words agree with the CTLE output at best {scores[0][0]:.3f}")
    return scores[0][2]


def picked_samples(rows, words):
    """(word, sample) of every received bit, found by the data the picker returned.

    The replay's data may come from its own input word or the one before, and its slot
    from the edge slot after that word or before it; the lag that explains every valid
    word is kept, and none fails.
    """
    valid = [row for row in rows if row["valid"]]
    if not valid:
        raise ValueError("the picker returned no valid word")
    for lag in (0, 1):
        places = []
        for row in valid:
            word = row["index"] - lag
            if word < 0:
                break
            data = [(row["data"] >> bit) & 1 for bit in range(16)]
            slots = {(rows[index]["e"] + 2) % SAMPLES_PER_BIT for index in (word, word - 1)
                     if index >= 0}
            slot = next((slot for slot in sorted(slots)
                         if [(words[word] >> (SAMPLES_PER_BIT * bit + slot)) & 1
                             for bit in range(16)] == data), None)
            if slot is None:
                break
            places += [(word, SAMPLES_PER_BIT * bit + slot) for bit in range(16)]
        else:
            return places
    raise ValueError("the picked data match no slot of the sample words")


def picked_margin(places, compared, offset, instants, time_ps, diff_mv):
    """Smallest |CTLE output| (mV) at the instants of the compared picked bits, and those instants."""
    index = np.array([offset + WORD_SAMPLES * places[j][0] + places[j][1] for j in compared])
    if index.min() < 0 or index.max() >= instants.size:
        raise ValueError("a compared bit was sampled outside the recorded sampler clocks")
    at = instants[index]
    return float(np.abs(waves.sample_at(time_ps, diff_mv, at)).min()), at


def compared_bits(places, rows, bits, first, length):
    valid = [row for row in rows if row["valid"]]
    received = np.array([(row["data"] >> bit) & 1 for row in valid for bit in range(16)])
    found = prbs.compare(received, bits, first, length, len(received))
    return found, range(found["lag"], found["lag"] + length)


# model side

def model_wave(blocks, bits, tx_start_ps, ui_ps):
    """CTLE output of the model for the lane's bits, by superposition of the measured pulse."""
    time, wave = budget.superpose(budget.need(blocks, "pulse.p_mv"), budget.need(blocks, "pulse.dt_ps"),
                                  budget.need(blocks, "pulse.v_zero_mv"), bits, ui_ps)
    return time + tx_start_ps - pulse_lead_ps(), wave


def model_instants(blocks, training, anchor_ps, cycles, word_ps, cycles_before=0):
    """Sampling instants of the model ring, one row of 16 a cycle, cycles_before of them ahead
    of anchor_ps.

    The lane drives the fine bank with the sigma-delta sequence of the trained code, a new
    code every word_ps of absolute time; the model ring takes the period of its table at
    the code in force when a cycle starts, and its measured phase errors. Cycles ahead of
    the anchor take the period at the anchor.
    """
    row = budget.ring_row(blocks, int(training["band"]))
    phase_error = np.array(budget.need(blocks, "ring.phase_error_ps"), dtype=float)
    last_word = int(math.ceil((anchor_ps + cycles * max(row)) / word_ps)) + 1
    codes = sigma_delta.sigma_delta(int(training["avg_code_x16"]), last_word + 1)
    held = row[codes[max(0, int(anchor_ps // word_ps))]]
    starts = list(anchor_ps - held * np.arange(cycles_before, 0, -1))
    periods = [held] * cycles_before
    start = anchor_ps
    for _ in range(cycles - cycles_before):
        period = row[codes[int(start // word_ps)]]
        starts.append(start)
        periods.append(period)
        start += period
    return np.array([begin + period * np.arange(PHASES) / PHASES + phase_error - phase_error[0]
                     for begin, period in zip(starts, periods)])


def model_words(instants, time_ps, wave):
    """Sample words of the model; decisions at zero, as the trims leave a few mV at most.

    Before the far end starts the model line holds its first level.
    """
    decided = np.interp(instants.ravel(), time_ps, wave) > 0
    return [sum(1 << i for i in range(WORD_SAMPLES) if block[i]) for block in
            decided.reshape(-1, WORD_SAMPLES)]


# both

def eye_width(time_ps, diff_mv, bits, first, length, tx_start_ps, ui_ps):
    """Eye width (UI) at 0 mV over sent bits first..first+length-1, and the +-20 mV width."""
    eye = char_ctle.eye_opening(np.asarray(time_ps) - tx_start_ps, diff_mv, bits[:first + length],
                                ui_ps=ui_ps, skip_ps=first * ui_ps)
    if eye["bits"] != length:
        raise ValueError(f"the record holds {eye['bits']} of the {length} compared bits")
    return eye


def delta_pct(model, transistor):
    if not transistor > 0:
        raise ValueError(f"the transistor figure {transistor} leaves no base for a difference")
    return abs(model - transistor) / transistor * 100.0


def compare_lane(folder, blocks, training, bits, vdd, settle_words, acquire_words, first, length,
                 tx_start_ps, ui_ps=transmitter.UI_PS):
    """Figures of the model against the transistor lane in folder (eye.txt, clocks.txt,
    words.txt and picker/picked.txt)."""
    folder = pathlib.Path(folder)
    bits = np.asarray(bits)
    word_ps = 16 * ui_ps

    # transistors
    time, (outp, outn) = waves.read_wrdata(folder / "eye.txt", 2)
    time_ps, diff_mv = time * 1e12, (outp - outn) * 1e3
    clock_time, clocks = waves.read_wrdata(folder / "clocks.txt", PHASES)
    _, grid = sampling_grid(clock_time * 1e12, clocks, vdd)
    instants = grid.ravel()
    word_time, vectors = waves.read_wrdata(folder / "words.txt", 65)
    words = deser_bench.read_words(word_time, vectors[0], vectors[1:], vdd)
    fed = words[settle_words:]
    rows = picker_replay.read_picked(folder / "picker" / "picked.txt")
    if len(rows) != len(fed):
        raise ValueError(f"{len(rows)} picker rows for {len(fed)} sample words")
    offset = align_words(words, instants, time_ps, diff_mv) + WORD_SAMPLES * settle_words
    places = picked_samples(rows, fed)
    found, compared = compared_bits(places, rows, bits, first, length)
    margin, picked_at = picked_margin(places, compared, offset, instants, time_ps, diff_mv)
    eye = eye_width(time_ps, diff_mv, bits, first, length, tx_start_ps, ui_ps)

    # model
    # the model has no ring start, so its ring takes the phase of the transistors' first
    # sample of the words the picker saw, or of their first whole ring cycle where those
    # words start while the ring is still starting; from there on it runs its own period
    # table, its own waveform and the real picker on its own samples, as the lane did
    model_time, wave = model_wave(blocks, bits, tx_start_ps, ui_ps)
    before = max(0, -offset) // PHASES
    grid_model = model_instants(blocks, training, instants[max(0, offset)], 4 * len(fed), word_ps,
                                before)
    sampled = model_words(grid_model, model_time, wave)
    model_rows = picker_replay.replay(sampled, acquire_words, folder / "model_picker")
    model_places = picked_samples(model_rows, sampled)
    model_found, model_compared = compared_bits(model_places, model_rows, bits, first, length)
    model_margin, _ = picked_margin(model_places, model_compared, 0, grid_model.ravel(),
                                    model_time, wave)
    model_eye = eye_width(model_time, wave, bits, first, length, tx_start_ps, ui_ps)

    return {
        "eye_width_ui_transistor": eye["width_ui"],
        "eye_width_ui_model": model_eye["width_ui"],
        "eye_width_delta_pct": delta_pct(model_eye["width_ui"], eye["width_ui"]),
        "eye_width_20mv_ui_transistor": eye["width_band_ui"],
        "eye_width_20mv_ui_model": model_eye["width_band_ui"],
        "margin_mv_transistor": margin,
        "margin_mv_model": model_margin,
        "margin_delta_pct": delta_pct(model_margin, margin),
        "picked_slot_transistor": (rows[-1]["e"] + 2) % SAMPLES_PER_BIT,
        "picked_slot_model": (model_rows[-1]["e"] + 2) % SAMPLES_PER_BIT,
        "errors_model": model_found["errors"],
        "ring_period_ps_transistor": float(np.mean(np.diff(grid[:, 0]))),
        "ring_period_ps_model": float(np.mean(np.diff(grid_model[:, 0]))),
        "picked_first_ps": float(picked_at[0]),
    }


def main():
    from scripts import rxbench
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="lane run folder with blocks.json, "
                        "training.json and lane/")
    args = parser.parse_args()
    blocks = json.loads((args.run / "blocks.json").read_text())
    training = json.loads((args.run / "training.json").read_text())
    figures = compare_lane(args.run / "lane", blocks, training, rxbench.sent_bits(), blocks["vdd"],
                           rxbench.SETTLE_WORDS, rxbench.ACQUIRE_WORDS, rxbench.PREAMBLE_BITS,
                           rxbench.COMPARED_BITS, rxbench.TX_START_PS, rxbench.UI_PS)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
