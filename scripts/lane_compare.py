#!/usr/bin/env python3
"""Model against transistors in a finished lane run: eye width, sampling margin and sample words."""
import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import run_model  # noqa: E402
from scripts import char_ctle, deser_bench, lane_stimulus, picker_replay, prbs, transmitter, waves  # noqa: E402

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


def compared_bits(places, rows, bits, first, length):
    valid = [row for row in rows if row["valid"]]
    received = np.array([(row["data"] >> bit) & 1 for row in valid for bit in range(16)])
    found = prbs.compare(received, bits, first, length, len(received))
    return found, range(found["lag"], found["lag"] + length)


def picked_index(places, compared, offset):
    """Sample index, on a record whose word 0 starts at offset, of each compared picked bit."""
    return np.array([offset + WORD_SAMPLES * places[j][0] + places[j][1] for j in compared])


def picked_margin(levels_mv, sent):
    """Smallest CTLE output (mV) at the compared picked bits, counted towards the bit that was
    sent, so a level on the wrong side of zero gives a negative margin."""
    levels_mv = np.asarray(levels_mv, dtype=float)
    sent = np.asarray(sent)
    if levels_mv.shape != sent.shape or levels_mv.size == 0:
        raise ValueError("each compared bit needs one level")
    if not np.all(np.isfinite(levels_mv)):
        raise ValueError("a compared level is not finite")
    return float(np.min(np.where(sent == 1, levels_mv, -levels_mv)))


def sent_of(compared, found, bits, first):
    return np.asarray(bits)[[first + j - found["lag"] for j in compared]]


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


def sample_bits(words):
    """Samples of 64-bit words in the order taken, sample 0 of word 0 first."""
    return np.array([[(word >> i) & 1 for i in range(WORD_SAMPLES)] for word in words], dtype=np.int8).ravel()


def compare_lane(folder, blocks, training, vdd, model_dir, build_dir=None, simulator="verilator"):
    """Figures of the model against the transistor lane in folder (eye.txt, clocks.txt,
    words.txt and picker/picked.txt).

    The model runs open loop on the lane's bits, ring codes and trims, from the ring phase
    of the transistors' first sample of the words the picker saw (model/run_model.py replay),
    and its own words pass through the same picker.
    """
    folder, model_dir = pathlib.Path(folder), pathlib.Path(model_dir)
    stimulus = lane_stimulus
    bits = stimulus.sent_bits()
    first, length, ui_ps = stimulus.PREAMBLE_BITS, stimulus.COMPARED_BITS, stimulus.UI_PS

    # transistors
    time, (outp, outn) = waves.read_wrdata(folder / "eye.txt", 2)
    time_ps, diff_mv = time * 1e12, (outp - outn) * 1e3
    clock_time, clocks = waves.read_wrdata(folder / "clocks.txt", PHASES)
    _, grid = sampling_grid(clock_time * 1e12, clocks, vdd)
    instants = grid.ravel()
    word_time, vectors = waves.read_wrdata(folder / "words.txt", 65)
    words = deser_bench.read_words(word_time, vectors[0], vectors[1:], vdd)
    fed = words[stimulus.SETTLE_WORDS:]
    rows = picker_replay.read_picked(folder / "picker" / "picked.txt")
    if len(rows) != len(fed):
        raise ValueError(f"{len(rows)} picker rows for {len(fed)} sample words")
    offset = align_words(words, instants, time_ps, diff_mv) + WORD_SAMPLES * stimulus.SETTLE_WORDS
    places = picked_samples(rows, fed)
    found, compared = compared_bits(places, rows, bits, first, length)
    index = picked_index(places, compared, offset)
    if index.min() < 0 or index.max() >= instants.size:
        raise ValueError("a compared bit was sampled outside the recorded sampler clocks")
    margin = picked_margin(waves.sample_at(time_ps, diff_mv, instants[index]),
                           sent_of(compared, found, bits, first))
    eye = eye_width(time_ps, diff_mv, bits, first, length, stimulus.TX_START_PS, ui_ps)

    # model, from the transistors' ring phase at the first sample the picker saw, or from
    # their first whole ring cycle with whole cycles ahead of it where the ring was still starting
    before = max(0, -offset) // PHASES
    replay = run_model.replay(blocks, model_dir, bits,
                              stimulus.code_switches(training, stimulus.fine_codes(training)),
                              training["trims"], instants[max(0, offset)],
                              stimulus.TX_START_PS - pulse_lead_ps(), len(fed), before,
                              build_dir=build_dir, simulator=simulator)
    sampled = replay["words"]
    model_rows = picker_replay.replay(sampled, stimulus.ACQUIRE_WORDS, model_dir / "picker")
    model_places = picked_samples(model_rows, sampled)
    model_found, model_compared = compared_bits(model_places, model_rows, bits, first, length)
    model_index = picked_index(model_places, model_compared, 0)
    if model_index.max() >= replay["input_mv"].size:
        raise ValueError("a compared bit of the model lies past its replay")
    model_margin = picked_margin(replay["input_mv"][model_index],
                                 sent_of(model_compared, model_found, bits, first))
    model_eye = eye_width(replay["wave_ps"], replay["wave_mv"], bits, first, length,
                          stimulus.TX_START_PS, ui_ps)

    # the same samples on both sides, where the transistors' ring runs whole cycles
    lane_span = np.arange(max(0, offset), min(instants.size, offset + WORD_SAMPLES * len(fed)))
    instant_delta = replay["instants_ps"][lane_span - offset] - instants[lane_span]
    differing = sample_bits(fed)[lane_span - offset] != sample_bits(sampled)[lane_span - offset]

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
        "sample_bits_differing": int(np.count_nonzero(differing)),
        "sample_bits_compared": int(lane_span.size),
        "instant_delta_ps_max": float(np.max(np.abs(instant_delta))),
        "ring_period_ps_transistor": float(np.mean(np.diff(instants[lane_span][::PHASES]))),
        "ring_period_ps_model": float(np.mean(np.diff(replay["instants_ps"][lane_span - offset][::PHASES]))),
        "picked_first_ps": float(instants[index[0]]),
        "replay_cpu_s": replay["build_cpu_s"] + replay["run_cpu_s"],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="lane run folder with blocks.json, "
                        "training.json and lane/")
    parser.add_argument("--model", type=pathlib.Path, help="replay folder, lane/model when omitted")
    args = parser.parse_args()
    # the blocks as the cold lock took them, so that the replay runs the training's own build
    blocks = dict(json.loads((args.run / "blocks.json").read_text()), preamble_words=run_model.PREAMBLE_WORDS)
    training = json.loads((args.run / "training.json").read_text())
    figures = compare_lane(args.run / "lane", blocks, training, blocks["vdd"],
                           args.model or args.run / "lane" / "model", build_dir=args.run / "model" / "build")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
