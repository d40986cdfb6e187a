#!/usr/bin/env python3
"""Block measurements, training on the model and the transistor lane, at one corner."""
import argparse
import json
import os
import pathlib
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import char_ring, lane_stimulus, prbs, spice_env, transmitter, trim_lines, waves  # noqa: E402
from scripts.lane_stimulus import (ACQUIRE_WORDS, COMPARED_BITS, FINE_DRIVE_OHM, FINE_EDGE_PS,  # noqa: E402,F401
                                   FLUSH_PS, PREAMBLE_BITS, SETTLE_WORDS, TX_START_PS, UI_PS, WORD_PS,
                                   sent_bits)

PAIR_SIGMA_MV = 15.0
LANE_SEED = 1
TERM_CM_FRACTION = 0.75


def threshold_mismatch(seed):
    """delvtrand pairs (mV) of the 16 samplers' input devices, 15 mV sigma across the pair."""
    rng = np.random.default_rng(seed)
    device_sigma = PAIR_SIGMA_MV / np.sqrt(2.0)
    return [[float(value) for value in rng.normal(0.0, device_sigma, 2)] for _ in range(16)]


def corner_files(args):
    """Run folder, header and netlist (signoff's, or written here), with the corner they hold."""
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, args.out, own_blocks())
    found = spice_env.header_corner(header)
    corner = os.environ.get("SIGNOFF_CORNER", "?") if "SIGNOFF_DIR" in os.environ else args.corner
    return {"run_dir": run_dir, "header": header, "netlist": netlist,
            "corner": corner, "temp": found["temp"], "vdd": found["vdd"]}


def own_blocks():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "rx.toml").read_text())
    return [cell["name"] for cell in config.get("cell", [])]


def _measure(job):
    name, function, run_dir, header, netlist, options = job
    from scripts import char_ctle, char_ring, char_sampler
    module = {"ring": char_ring, "pulse": char_ctle, "settle": char_ctle, "sampler": char_sampler}[name]
    folder = pathlib.Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=False)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = getattr(module, function)(folder, pathlib.Path(header), pathlib.Path(netlist), **options)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return name, result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def characterise(files, dvt_mv, drift=True, sampler_step_ps=None):
    """Block runs at the corner, at most three ngspice runs at once.

    The ring takes two at a time and the samplers one; the pulse and the settling runs
    start when the ring is done. The lane trains by a cold lock at one temperature, so it
    passes drift=False and skips the ring run 20 C away. It also runs its samplers at its
    own maximum step, because a 4 ps step moves the thresholds by a few mV against 2 ps.
    """
    sampler = {"dvt_mv": dvt_mv}
    if sampler_step_ps is not None:
        sampler["max_step_ps"] = sampler_step_ps
    jobs = {"ring": ("measure_ring", {"drift": drift}),
            "sampler": ("measure_offsets", sampler),
            "pulse": ("measure_pulse", {}),
            "settle": ("measure_settle", {})}
    blocks = {"corner": files["corner"], "temp": files["temp"], "vdd": files["vdd"], "ui_ps": UI_PS}

    def work(name):
        function, options = jobs[name]
        return (name, function, str(files["run_dir"]), str(files["header"]), str(files["netlist"]), options)

    def record(future):
        name, result, seconds = future.result()
        blocks[name] = result
        blocks.setdefault("cpu_s", {})[name] = round(seconds, 1)
        print(f"* {name} measured, ngspice {seconds:.0f} CPU s", flush=True)

    with ProcessPoolExecutor(max_workers=3) as pool:
        ring = pool.submit(_measure, work("ring"))
        sampler = pool.submit(_measure, work("sampler"))
        record(ring)
        later = [pool.submit(_measure, work(name)) for name in ("pulse", "settle")]
        for future in [sampler] + later:
            record(future)
    blocks["sampler"]["dvt_mv"] = dvt_mv
    (files["run_dir"] / "blocks.json").write_text(json.dumps(blocks, indent=1))
    return blocks


MODEL_SEED = 1
OFFSET_BITS = 1_000_000
HALF_RATE_BITS = 100_000
# a little above the 300 ppm, 2 ps and 1 ps that the rows require, because the rows take
# the figures measured from the seeded edges and periods, which scatter about the setting
PPM = 300.5
DATA_JITTER_PS = 2.02
RING_JITTER_PS = 1.01
# jitter tolerance: the offset runs again on PRBS31 with the ring jitter raised
TOLERANCE_RING_JITTER_PS = {"jtol": 1.51, "jtol2": 2.01}
DRIFT_C = 20.0
WAKE_PHASES = 4
DATA_WORDS_BEFORE_IDLE = 1000
IDLE_WORDS = 500
WORDS_AFTER_WAKE = 1500
SETTLED_WORDS = 1024
MODEL_WORKERS = 3

# out and back over the whole range from a cold lock at the cold end. The measured drift
# (0.1 to 2.4% over the range, 1 to 17 fine codes) cannot move the band both ways,
# because a move back needs at least the landing clearance (20 codes or more), so the
# same ramp runs again at the 2% per 20 C of the plan's budget. The ring is made slower
# when hot, because with the opposite sign ss at -40 C and ff at 105 C lie outside every
# band.
RETURN_COLD_C = char_ring.COLD_END_C
RETURN_HOT_C = char_ring.HOT_END_C
RETURN_RAMP_WORDS = 30_000
RETURN_HOLD_WORDS = 1_000
RETURN_TAIL_WORDS = 2_000
RETURN_BITS = 1_000_000
STEEP_DRIFT_PER_C = 1.0e-3
RETURN_CASES = {"return_measured": {}, "return_steep": {"drift_per_c": STEEP_DRIFT_PER_C}}


def model_cases(preamble_words):
    """Every model run of the bench: name, words and scenario.

    Each run trains from cold on the fixed preamble, so SETTLED_WORDS covers the
    delimiter and the lock before the compared bits start.
    """
    cold = preamble_words + SETTLED_WORDS
    jitter = {"data_jitter_ps": DATA_JITTER_PS, "ring_jitter_ps": RING_JITTER_PS}
    cases = [("cold", cold + 256, {})]
    offset_words = cold + -(-OFFSET_BITS // 16) + 64
    cases.append(("ppm_plus", offset_words, {"ppm": PPM, "prbs31": 0, **jitter}))
    cases.append(("ppm_minus", offset_words, {"ppm": -PPM, "prbs31": 1, **jitter}))
    for prefix, ring_jitter in TOLERANCE_RING_JITTER_PS.items():
        for name, ppm in (("plus", PPM), ("minus", -PPM)):
            cases.append((f"{prefix}_{name}", offset_words,
                          {"ppm": ppm, "prbs31": 1, "data_jitter_ps": DATA_JITTER_PS,
                           "ring_jitter_ps": ring_jitter}))
    cases.append(("half_rate", cold + 2 * -(-HALF_RATE_BITS // 16) + 64,
                  {"half_rate": 1, "bit_ps": 2 * UI_PS, **jitter}))
    idle_word = cold + DATA_WORDS_BEFORE_IDLE
    wake_word = idle_word + IDLE_WORDS
    for half_rate in (0, 1):
        bit_ps = UI_PS * (2 if half_rate else 1)
        for sign in (1, -1):
            for phase in range(WAKE_PHASES):
                name = f"wake_{'half' if half_rate else 'full'}_{'warm' if sign > 0 else 'cool'}_{phase}"
                cases.append((name, wake_word + WORDS_AFTER_WAKE,
                              {"half_rate": half_rate, "bit_ps": bit_ps, "idle_word": idle_word,
                               "wake_word": wake_word, "drift_c": sign * DRIFT_C,
                               "source_phase_ps": phase * bit_ps / WAKE_PHASES, **jitter}))
    return_word = cold + RETURN_RAMP_WORDS + RETURN_HOLD_WORDS
    back_word = return_word + RETURN_RAMP_WORDS
    return_words = max(back_word + RETURN_TAIL_WORDS, cold + -(-RETURN_BITS // 16) + 64)
    for name, extra in RETURN_CASES.items():
        cases.append((name, return_words,
                      {"temp_start_c": RETURN_COLD_C, "temp_end_c": RETURN_HOT_C, "ramp_word": cold,
                       "ramp_words": RETURN_RAMP_WORDS, "return_word": return_word, "prbs31": 1,
                       **jitter, **extra}))
    return cases


def _model_run(job):
    from model import run_model
    name, blocks, folder, build_dir, words, scenario = job
    try:
        result = run_model.run_model(blocks, folder, words=words, seed=MODEL_SEED, build_dir=build_dir,
                                     preamble_words=blocks["preamble_words"], **scenario)
        return name, result, None
    except run_model.ModelError as error:
        return name, error.result, str(error)


def model_runs(files, blocks, preamble_words=None, names=None):
    """The cold lock, both offset runs, the half-rate run and the wake cases on the model,
    or the named ones of them."""
    from model import run_model
    preamble_words = run_model.PREAMBLE_WORDS if preamble_words is None else preamble_words
    folder = files["run_dir"] / "model"
    build_dir = folder / "build"
    blocks = dict(blocks, preamble_words=preamble_words)
    jobs = [(name, blocks, folder / name, build_dir, words, scenario)
            for name, words, scenario in model_cases(preamble_words) if names is None or name in names]

    # the first run builds the model that the others share
    results, errors = {}, {}
    for name, result, error in [_model_run(jobs[0])]:
        results[name], errors[name] = result, error
    with ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        for name, result, error in pool.map(_model_run, jobs[1:]):
            results[name], errors[name] = result, error
    for name, error in errors.items():
        if error:
            print(f"* model run {name} failed: {error}", flush=True)
    (folder / "runs.json").write_text(json.dumps({"results": results, "errors": errors}, indent=1))
    return results, {name: error for name, error in errors.items() if error}


def model_figures(results, errors):
    """The bench's figures from the model runs; a missing one is None.

    A run that failed (an assertion, fail from the logic, no lock) can only show a failure:
    its bit errors are taken when there are some, and none of its other figures are.
    """
    def pick(names, key):
        values = []
        for name in names:
            value = (results.get(name) or {}).get(key)
            if value is None or (name in errors and not (key == "errors" and value > 0)):
                return None
            values.append(value)
        return values

    def offset_figures(names):
        errors_found, slips, bits, ppm = (pick(names, key) for key in ("errors", "slips", "bits",
                                                                        "ppm_measured"))
        data_jitter, ring_jitter = (pick(names, key) for key in ("data_jitter_ps", "ring_jitter_ps"))
        return {"errors": max(errors_found) if errors_found else None,
                "slips": max(slips) if slips else None,
                "bits": min(bits) if bits else None,
                "ppm_abs": min(abs(value) for value in ppm) if ppm else None,
                "data_jitter_ps": min(data_jitter) if data_jitter else None,
                "ring_jitter_ps": min(ring_jitter) if ring_jitter else None}

    offset = ["ppm_plus", "ppm_minus"]
    full = ["cold"] + offset
    wake = [name for name in results if name.startswith("wake_")]
    figures = {}
    latency = pick(full, "latency_ui")
    figures["latency_ui"] = max(latency) if latency else None
    wake_ns = pick(wake, "wake_ns") if wake else None
    figures["wake_ns"] = max(wake_ns) if wake_ns else None
    drift = pick(wake, "drift_applied_c") if wake else None
    figures["drift_c"] = min(abs(value) for value in drift) if drift else None
    spec_offset = offset_figures(offset)
    for key in ("errors", "slips", "bits"):
        figures[f"ppm_{key}"] = spec_offset[key]
    for key in ("ppm_abs", "data_jitter_ps", "ring_jitter_ps"):
        figures[key] = spec_offset[key]
    checker = pick(offset, "prbs_checker_errors")
    checker_locked = pick(offset, "prbs_checker_locked")
    figures["ppm_checker_errors"] = max(checker) if checker else None
    figures["ppm_checker_locked"] = int(all(checker_locked)) if checker_locked else None
    half = pick(["half_rate"], "errors")
    figures["halfrate_errors"] = half[0] if half else None
    half_bits = pick(["half_rate"], "bits")
    figures["halfrate_bits"] = half_bits[0] if half_bits else None
    for prefix in TOLERANCE_RING_JITTER_PS:
        found = offset_figures([f"{prefix}_plus", f"{prefix}_minus"])
        figures.update({f"{prefix}_{key}": value for key, value in found.items()})
    return figures


def return_figures(results, errors, blocks):
    """Figures of the out-and-back runs and the ring's drift to each end of the range.

    Errors, bits, temperatures and jitters are the worst of both runs, the band moves
    those of the steep run, which alone must move the band both ways. A failed run gives
    its bit errors when it has some, and nothing else, as in model_figures.
    """
    def pick(name, key):
        value = (results.get(name) or {}).get(key)
        if value is None or (name in errors and not (key == "errors" and value > 0)):
            return None
        return value

    def worst(key, choose):
        values = [pick(name, key) for name in RETURN_CASES]
        if key == "errors" and any(value for value in values):
            return max(value for value in values if value is not None)
        return None if None in values else choose(values)

    figures = {"return_errors": worst("errors", max), "return_bits": worst("bits", min),
               "return_moves_up": pick("return_steep", "band_moves_up"),
               "return_moves_down": pick("return_steep", "band_moves_down"),
               "return_temp_low_c": worst("temp_low_c", max), "return_temp_high_c": worst("temp_high_c", min),
               "return_data_jitter_ps": worst("data_jitter_ps", min),
               "return_ring_jitter_ps": worst("ring_jitter_ps", min)}
    for name in RETURN_CASES:
        for key, label in (("errors", "errors"), ("bits", "bits"), ("slips", "slips"),
                           ("band_moves_up", "moves_up"), ("band_moves_down", "moves_down")):
            figures[f"{name}_{label}"] = pick(name, key)
    figures.update(drift_figures(blocks))
    return figures


def drift_figures(blocks):
    """Period change in % from the corner's table to each end of the range, None if unmeasured."""
    ends = ((blocks.get("ring") or {}).get("drift_ends")) or []
    ratios = {end.get("temp_c"): end.get("ratio") for end in ends if isinstance(end, dict)}
    figures = {}
    for label, end_c in (("cold", RETURN_COLD_C), ("hot", RETURN_HOT_C)):
        ratio = ratios.get(end_c)
        figures[f"ring_drift_{label}_pct"] = None if ratio is None else 100.0 * (ratio - 1.0)
    return figures


def timing_figures(blocks, results):
    """Timing margin from the budget at the GAIN that the logic latched on the cold lock, with
    the band-move hit from the worst match error each way of the runs that trained."""
    from model import budget
    gain = (results.get("cold") or {}).get("gain")
    trained = [result for result in results.values() if result and result.get("match_codes")]
    if not gain or not trained:
        return {name: None for name in TIMING_FIGURES}
    # a logic that refused every match one way leaves the margin without a value, which fails its row
    try:
        errors = budget.worst_match_errors(blocks, trained)
    except budget.NoMatchedMove as error:
        print(f"* timing margin not computed: {error}", flush=True)
        return {name: None for name in TIMING_FIGURES}
    figures = budget.timing(blocks, gain=round(gain * 128), match_errors=errors)
    return {name: figures[name] for name in TIMING_FIGURES}


TIMING_FIGURES = ("gain_x128", "wander_rms_ps", "wander_peak_ps", "wander_slips", "match_error_up_pct",
                  "match_error_down_pct", "band_move_hit_ps", "timing_sum_ps", "eye_width_20mv_ps",
                  "timing_margin_ps")


def print_figures(figures):
    """One name = value line a figure; returns the names that have no value."""
    missing = []
    for name, value in figures.items():
        if value is None:
            missing.append(name)
        elif isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return missing


def train(files, blocks, results=None):
    """Codes, trims and average code of the cold lock, for the transistor lane."""
    if results is None:
        results, errors = model_runs(files, blocks, names=["cold"])
        if errors.get("cold"):
            raise RuntimeError(f"the cold lock failed on the model: {errors['cold']}")
    result = results["cold"]
    (files["run_dir"] / "training.json").write_text(json.dumps(result, indent=1))
    return result


def fine_sources(codes, vdd):
    lines = []
    for bit in range(7):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for word in range(1, len(codes)):
            old, new = (codes[word - 1] >> bit) & 1, (codes[word] >> bit) & 1
            if old != new:
                edge = word * WORD_PS
                points += [(edge, vdd * old), (edge + FINE_EDGE_PS, vdd * new)]
        lines.append(f"vfine{bit} fine{bit}_src 0 pwl({transmitter.pwl_text(points)})")
        lines.append(f"rfine{bit} fine{bit}_src fine{bit} {FINE_DRIVE_OHM}")
    return lines


def code_sources(training, codes, vdd):
    """Band levels, trim selects and the fine bank's sigma-delta sequence, as the deck's code file."""
    band = training["band"]
    lines = [f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3)]
    for sampler, field in enumerate(training["trims"]):
        lines += trim_lines.sources(sampler, field, vdd, prefix="v")
    return lines + fine_sources(codes, vdd)


def initial_conditions(vdd):
    """Start state of the far end and the line, the ring left at rest under ring_start.

    A whole-lane operating point does not converge, so the run starts from rest with the
    supplies up (uic). The channel's coupling capacitors and the termination's centre tap
    would take tens of ns to charge, so they start at the common mode they hold in use.
    """
    common_mode = TERM_CM_FRACTION * vdd
    nodes = [f"v(xchannel.x{side}.{node})={common_mode:.4f}"
             for side in ("p", "n") for node in (13, 14, 15, 16)]
    nodes += [f"v(rx{side})={common_mode:.4f}" for side in ("p", "n")]
    nodes += [f"v(xlane.xterm.tap)={common_mode:.4f}"]
    return [".ic " + " ".join(nodes)]


def mismatch_params(dvt_mv):
    return [f".param mismatch_p{k}={dvt_mv[k][0] * 1e-3:.6f} mismatch_n{k}={dvt_mv[k][1] * 1e-3:.6f}"
            for k in range(16)]


def write_lane_files(folder, files, training, dvt_mv, bits, codes):
    """The small files that benches/lane.sp includes, and a copy of the deck beside them."""
    vdd = files["vdd"]
    points = transmitter.pwl_points(bits, start_ps=TX_START_PS)
    levels = [ROOT / "circuits" / "rx_ring.sp", ROOT / "circuits" / "rx_lane.sp",
              ROOT / "benches" / "channel_model.sp"]
    contents = {
        "header.spice": [f".include {files['header']}"],
        "cells.spice": [f".include {files['netlist']}"],
        "levels.spice": [f".include {path}" for path in levels],
        "stimulus.spice": transmitter.far_end(points),
        "codes.spice": code_sources(training, codes, vdd),
        "mismatch.spice": mismatch_params(dvt_mv),
        "initial.spice": initial_conditions(vdd),
    }
    for name, lines in contents.items():
        (folder / name).write_text("\n".join(lines) + "\n")
    deck = (ROOT / "benches" / "lane.sp").read_text()
    (folder / "lane.sp").write_text(deck)
    return deck


SUPPLY_CHARGES = {"charge_a": "vdda", "charge_d": "vddd"}


def check_deck_times(deck, stop_ps, window):
    """The deck's stop time and energy windows must be the ones this script compares bits over."""
    tran = re.search(r"^\.tran\s+\S+\s+([0-9.]+)p\b", deck, re.M)
    if not tran:
        raise ValueError("the lane deck has no .tran stop")
    if float(tran.group(1)) < stop_ps:
        raise ValueError(f"the deck stops at {tran.group(1)} ps, before the bits end at {stop_ps} ps")
    for label, source in SUPPLY_CHARGES.items():
        meas = re.search(rf"^meas tran {label} integ i\({source}\) from=([0-9.]+)p to=([0-9.]+)p",
                         deck, re.M)
        if not meas:
            raise ValueError(f"the lane deck has no energy window {label} on {source}")
        if (float(meas.group(1)), float(meas.group(2))) != tuple(window):
            raise ValueError(f"the deck's energy window {label} {meas.groups()} is not the compared bits {window}")


def energy_pj(log_text, label, vdd, window_ps, ui_ps=UI_PS):
    """Energy per bit in pJ from the supply charge that the log's measurement `label` integrated.

    The window printed with the charge must be the one asked for, because ngspice cuts an
    integral short at the end of a run without saying so.
    """
    found = re.findall(rf"^{label}\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} measurements {label}, not one")
    charge, start, stop = (float(value) for value in found[0])
    if not np.isfinite(charge):
        raise ValueError(f"{label} is {charge}")
    if abs(start * 1e12 - window_ps[0]) > 0.01 or abs(stop * 1e12 - window_ps[1]) > 0.01:
        raise ValueError(f"{label} was integrated from {start:g} to {stop:g} s, not over {window_ps} ps")
    bits = (window_ps[1] - window_ps[0]) / ui_ps
    if bits <= 0:
        raise ValueError(f"window {window_ps} ps holds no bits")
    return -charge * vdd / bits * 1e12


def prbs_window_ps():
    start = TX_START_PS + (PREAMBLE_BITS + 8) * UI_PS
    return start, start + COMPARED_BITS * UI_PS


def run_ngspice(folder, deck_name):
    """Run a deck; returns its log and the CPU seconds of that ngspice process."""
    spice_env.spiceinit(folder)
    log = folder / (pathlib.Path(deck_name).stem + ".log")
    code, cpu = spice_env.run_counted(["ngspice", "-b", deck_name], folder, log)
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*(Error|error:)|simulation aborted|"
                              r"Timestep too small", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}: see {log}")
    return text, cpu


def lane(files, blocks, training, dvt_mv):
    folder = files["run_dir"] / "lane"
    folder.mkdir(exist_ok=False)
    bits = sent_bits()
    stop_ps = lane_stimulus.stop_ps()
    codes = lane_stimulus.fine_codes(training)
    deck = write_lane_files(folder, files, training, dvt_mv, bits, codes)
    check_deck_times(deck, stop_ps, prbs_window_ps())
    log, cpu = run_ngspice(folder, "lane.sp")
    window = prbs_window_ps()
    energy = energy_pj(log, "charge_a", files["vdd"], window)
    energy_vddd = energy_pj(log, "charge_d", files["vdd"], window)

    from scripts import deser_bench, picker_replay
    time_axis, vectors = waves.read_wrdata(folder / "words.txt", 65)
    sample_words = deser_bench.read_words(time_axis, vectors[0], vectors[1:], files["vdd"])
    data = picker_replay.run_picker(sample_words[SETTLE_WORDS:], ACQUIRE_WORDS, folder / "picker")
    received = np.array([(word >> bit) & 1 for word in data for bit in range(16)], dtype=np.int8)
    compared = prbs.compare(received, bits, PREAMBLE_BITS, COMPARED_BITS, len(received))

    result = {"errors": compared["errors"], "bits": compared["bits"], "lag": compared["lag"],
              "energy_pj": energy, "energy_vddd_pj": energy_vddd, "words": len(sample_words), "cpu_s": cpu}

    # the blocks as the cold lock took them, so that the replay runs the training's own build
    from model import run_model
    from scripts import lane_compare
    model_blocks = dict(blocks, preamble_words=run_model.PREAMBLE_WORDS)
    result.update(lane_compare.compare_lane(folder, model_blocks, training, files["vdd"], folder / "model",
                                            build_dir=files["run_dir"] / "model" / "build"))
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default="build/rxbench")
    parser.add_argument("--blocks", help="blocks.json of an earlier run instead of the block runs")
    args = parser.parse_args()

    files = corner_files(args)
    spice_env.check_corner(files["header"])
    dvt_mv = threshold_mismatch(LANE_SEED)
    if args.blocks:
        blocks = json.loads(pathlib.Path(args.blocks).read_text())
        print(f"* blocks read from {args.blocks}, measured at {blocks['corner']} {blocks['temp']:g} C")
    else:
        lane_bench = args.bench == "lane"
        blocks = characterise(files, dvt_mv, drift=not lane_bench,
                              sampler_step_ps=char_ring.STEP_PS if lane_bench else None)
    blocks_cpu = sum(blocks.get("cpu_s", {}).values())

    if args.bench == "model":
        results, errors = model_runs(files, blocks)
        model_cpu = sum(result.get("build_cpu_s", 0) + result.get("run_cpu_s", 0)
                        for result in results.values() if result)
        if results.get("cold"):
            train(files, blocks, results)
        for name, seconds in blocks.get("cpu_s", {}).items():
            print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"blocks_cpu_s = {blocks_cpu:.1f}")
        print(f"model_cpu_s = {model_cpu:.1f}")
        print(f"failed_runs = {len(errors)}")
        for name in RETURN_CASES:
            if results.get(name):
                print(f"{name}_cpu_s = {results[name]['run_cpu_s']:.1f}")
        before = resource.getrusage(resource.RUSAGE_SELF)
        timing = timing_figures(blocks, results)
        after = resource.getrusage(resource.RUSAGE_SELF)
        print(f"budget_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
        missing = print_figures({**model_figures(results, errors), **return_figures(results, errors, blocks),
                                 **timing})
        if missing:
            print(f"* figures without a value: {', '.join(missing)}")

        # a run that gave no result at all means the bench itself broke
        if any(results.get(name) is None for name in errors):
            sys.exit(f"model bench broke: runs {sorted(name for name in errors if results.get(name) is None)} "
                     "gave no result")
        return

    training = train(files, blocks)
    print(f"* model: build {training['build_cpu_s']:.0f} CPU s, run {training['run_cpu_s']:.0f} CPU s")
    print(f"* trained: band {training['band']}, fine {training['avg_code_x16'] / 16:.4f}, "
          f"trims {training['trims']}", flush=True)
    result = lane(files, blocks, training, dvt_mv)
    print(f"* lane run: {result['words']} words, ngspice {result['cpu_s']:.0f} CPU s")
    print(f"cpu_s = {result['cpu_s'] + blocks_cpu:.0f}")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"energy_pj = {result['energy_pj']:.4f}")
    print(f"energy_vddd_pj = {result['energy_vddd_pj']:.4f}")
    print(f"margin_mv_transistor = {result['margin_mv_transistor']:.2f}")
    print(f"margin_mv_model = {result['margin_mv_model']:.2f}")
    print(f"eye_width_delta_pct = {result['eye_width_delta_pct']:.3f}")
    print(f"margin_delta_pct = {result['margin_delta_pct']:.3f}")
    print(f"sample_bits_differing = {result['sample_bits_differing']}")
    print(f"sample_bits_compared = {result['sample_bits_compared']}")
    print(f"errors_model = {result['errors_model']}")
    print(f"replay_cpu_s = {result['replay_cpu_s']:.1f}")


if __name__ == "__main__":
    main()
