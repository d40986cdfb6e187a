#!/usr/bin/env python3
"""Logic bench: rx_logic trained and run on the lane model in Verilator, every case checked
against its own expected outcome."""
import argparse
import json
import os
import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from model import make_params, run_model  # noqa: E402

PARAMS = ROOT / "model" / "params" / "tt_blocks.json"
SEED = 1
WORKERS = 3

PREAMBLE = run_model.PREAMBLE_WORDS
COLD = PREAMBLE + 1024
DATA_BITS = 20_000
WAKE_NS = 100.0
EDGE_MARGIN = 16
RING_BITS = 4

# a period error of 2% at wake, and the temperature ramp of S1 and its steeper twin
WAKE_ERROR = 0.02
IDLE_DRIFT_C = 20.0
WAKE_PHASES = 4
IDLE_WORDS = 300
WORDS_AFTER_WAKE = 600
RAMP_WORDS = 20_000
RAMP_FROM_C, RAMP_TO_C = -40.0, 105.0
# 2% per 20 C as S1 assumes, about 33 times the measured drift, so that tracking moves the band
STEEP_DRIFT_PER_C = -1.0e-3
COOL_TO_C = -35.0
COOL_CODE = 20
COOL_WORDS = 10_000
COOL_IDLE_WORD = COLD + COOL_WORDS + 500

# a far end that stops in DATA and in the cold delimiter search, a ring jump, LOOP written after lock
QUIET_WORDS = 300
# the cold delimiter search runs from the lock, about 9,600 words in, to the end of the preamble
COLD_DELIMITER_WORD = PREAMBLE - 1200
# eight quiet words, the channel tail, the picker's registers and the poll of FAIL_CAUSE every fourth word
LOST_DELAY_WORDS = 18
JUMP_ERROR = 0.03
JUMP_WORDS = 1000
LATE_LOOP_WORD = COLD + 200
LATE_LOOPS = (4, 7)
ALARM_WORDS = 20_000
TRAINING = ("OFFSET", "BAND", "FINE", "GAIN", "ACQUIRE")

CAUSE_BITS = {"time-out": 0, "trim": 1, "no band": 2, "gain": 3, "no signal": 4,
              "loss of signal": 5, "loss of lock": 6, "landing": 7}
STATE_CODES = {name: code for code, name in run_model.STATES.items()}


class BenchError(RuntimeError):
    """The bench cannot judge a case: a build or run broke, or a result is missing."""


def load_blocks(path=PARAMS):
    blocks = json.loads(pathlib.Path(path).read_text())
    if not isinstance(blocks, dict):
        raise BenchError(f"{path} holds no parameter object")
    blocks.pop("generated_by", None)
    make_params.render(blocks)
    return blocks


def need(result, key):
    if not isinstance(result, dict) or key not in result or result[key] is None:
        raise BenchError(f"result lacks {key}")
    return result[key]


def error_reason(error):
    """The line of a run's error that says what went wrong."""
    lines = error.splitlines()
    return lines[1].strip() if len(lines) > 1 and lines[0].endswith(":") else lines[0]


# checks on one run, each returning the reasons for a miss

def data_reasons(run, min_bits=DATA_BITS, prbs=True, alarms=True):
    result, error = run["result"], run["error"]
    if error:
        return [error_reason(error)]
    reasons = alarm_reasons(run) if alarms else []
    if not need(result, "locked"):
        reasons.append("not locked")
    if need(result, "fail"):
        reasons.append("fail asserted")
    if not need(result, "delimiter_register") & 0x10:
        reasons.append("delimiter not found")
    if need(result, "errors"):
        reasons.append(f"{result['errors']} bit errors")
    if need(result, "slips"):
        reasons.append(f"{result['slips']} slips")
    if need(result, "bits") < min_bits:
        reasons.append(f"only {result['bits']} bits checked")
    if prbs:
        if not need(result, "prbs_checker_locked"):
            reasons.append("pattern checker not locked")
        if need(result, "prbs_checker_errors"):
            reasons.append(f"pattern checker counted {result['prbs_checker_errors']} errors")
    return reasons


def fail_reasons(run, causes, state):
    """A fail with exactly the listed causes, in the named state."""
    result = run["result"]
    if result is None:
        raise BenchError(f"no result: {run['error']}")
    if not need(result, "fail"):
        return [f"no fail (locked {int(bool(result.get('locked')))})"]
    if run["error"] and not run["error"].startswith("the logic asserted fail"):
        return [error_reason(run["error"])]
    cause = int(need(result, "fail_cause"))
    wanted = sum(1 << CAUSE_BITS[name] for name in causes)
    reasons = []
    if cause & sum(1 << bit for bit in CAUSE_BITS.values()) != wanted:
        found = [name for name, bit in CAUSE_BITS.items() if cause >> bit & 1]
        reasons.append(f"cause {', '.join(found) or 'none'} instead of {', '.join(causes)}")
    if cause >> 8 & 15 != STATE_CODES[state]:
        reasons.append(f"failed in {run_model.STATES.get(cause >> 8 & 15, cause >> 8 & 15)} instead of {state}")
    return reasons


def alarm_reasons(run):
    """Loss of signal or lock flagged in FAIL_CAUSE."""
    cause = int(need(run["result"], "fail_cause"))
    return [f"{name} flagged" for name in ("loss of signal", "loss of lock") if cause >> CAUSE_BITS[name] & 1]


def changes_after(run, word):
    """States entered after a word, in order."""
    return [state for entered, state in need(run["result"], "state_changes") if entered > word]


def state_at(run, word):
    """The state the lane was in at a word, from the polled state changes."""
    states = [state for entered, state in need(run["result"], "state_changes") if entered <= word]
    return states[-1] if states else None


def sequence_reasons(run, word, expected):
    """The states entered after a word must be exactly the expected ones."""
    found = changes_after(run, word)
    if found != list(expected):
        return [f"states {' '.join(found) or 'none'} after word {word} instead of {' '.join(expected)}"]
    return []


def cause_reasons(run, name, after, within, forbidden=()):
    """A cause bit that rose within a number of words after a word, and none of the forbidden ones."""
    result = run["result"]
    words = need(result, "cause_words")
    cause = int(need(result, "fail_cause"))
    reasons = []
    if not cause >> CAUSE_BITS[name] & 1:
        reasons.append(f"FAIL_CAUSE lacks {name} ({cause:#06x})")
    rose = words.get(name)
    if rose is None or not after < rose <= after + within:
        reasons.append(f"{name} rose at word {rose}, not within {within} words of word {after}")
    others = [other for other in forbidden if other in words]
    if others:
        reasons.append(f"also flagged {', '.join(others)}")
    return reasons


def code_reasons(run):
    code = need(run["result"], "avg_code")
    if not EDGE_MARGIN <= code <= 127 - EDGE_MARGIN:
        return [f"kept code {code:.2f} within {EDGE_MARGIN} codes of an end"]
    return []


def wake_reasons(run, alarms=True):
    reasons = data_reasons(run, min_bits=0, alarms=alarms)
    if reasons:
        return reasons
    wake_ns = run["result"].get("wake_ns")
    if wake_ns is None:
        return ["no error-free data after wake"]
    if wake_ns > WAKE_NS:
        return [f"first error-free word {wake_ns:.1f} ns after wake"]
    return []


# cases

def ring_scales(blocks):
    """Ring scales that put the target period in the middle of the overlap of bands 3 and 4,
    between their fine-64 periods, at code 33 of band 7 and at code 94 of band 0."""
    periods = blocks["ring"]["period_ps"]
    target = RING_BITS * blocks["ui_ps"]
    return {
        "overlap_middle": target / (0.5 * (periods[3][0] + periods[4][127])),
        "overlap_tie": target / (0.5 * (periods[3][64] + periods[4][64])),
        "fast_end": target / periods[7][33],
        "slow_end": target / periods[0][94],
    }


def wake_scenario(half_rate, error, phase, **extra):
    bit_ps = 125.0 * (2 if half_rate else 1)
    idle_word = COLD + 500
    return {"half_rate": half_rate, "bit_ps": bit_ps, "idle_word": idle_word,
            "wake_word": idle_word + IDLE_WORDS, "wake_ring_error": error,
            "source_phase_ps": phase * bit_ps / WAKE_PHASES, **extra}


def wake_words():
    return COLD + 500 + IDLE_WORDS + WORDS_AFTER_WAKE


def timeout_case(state, register_value, words, **scenario):
    address = run_model.TIMEOUTS[state.lower()]
    registers = {address: register_value} if register_value is not None else {}
    return (f"timeout_{state.lower()}", "V9 V11", [(state.lower(), words, scenario, registers)],
            lambda runs: fail_reasons(runs[0], ["time-out"], state))


def cases(blocks):
    """Every case: name, review ids, runs (name, words, scenario, registers) and its check."""
    scales = ring_scales(blocks)
    table = [
        ("cold_full", "V9", [("cold", COLD + 1000, {}, {})],
         lambda runs: data_reasons(runs[0])),
        ("offset_out_of_range", "V11", [("offset", 2000, {"offset_sampler": 5, "offset_add_mv": 300.0}, {})],
         lambda runs: fail_reasons(runs[0], ["trim"], "OFFSET")),
        ("dead_far_end", "V11", [("dead", 2000, {"dead_far_end": 1}, {})],
         lambda runs: fail_reasons(runs[0], ["no signal"], "BAND")),
        timeout_case("OFFSET", 16, 2000),
        timeout_case("BAND", 16, 2000),
        timeout_case("FINE", 64, 3000),
        timeout_case("GAIN", 256, 4000),
        timeout_case("ACQUIRE", 4, PREAMBLE),
        timeout_case("DELIMITER", None, COLD + 16384 + 500, preamble_words=4 * PREAMBLE),
        timeout_case("WAKE", 8, wake_words(), **wake_scenario(0, 0.0, 0)),
        ("band_overlap", "S5", [(name, COLD + 1000, {"ring_scale": scales[name]}, {})
                                for name in ("overlap_middle", "overlap_tie")],
         each(lambda run: data_reasons(run) + code_reasons(run))),
        ("bank_ends", "R8", [(name, COLD + 1000, {"ring_scale": scales[name]}, {})
                             for name in ("fast_end", "slow_end")],
         each(lambda run: data_reasons(run) + code_reasons(run) + end_band_reasons(run))),
        ("cold_half", "R5", [("half", COLD + 3000, {"half_rate": 1, "bit_ps": 250.0}, {})],
         lambda runs: data_reasons(runs[0])),
    ]
    for half_rate in (0, 1):
        runs = [(f"{'slow' if error > 0 else 'fast'}_{phase}", wake_words(),
                 wake_scenario(half_rate, error, phase), {})
                for error in (WAKE_ERROR, -WAKE_ERROR) for phase in range(WAKE_PHASES)]
        table.append((f"wake_{'half' if half_rate else 'full'}", "R6 S4", runs, each(wake_reasons)))
    table += [
        ("wake_band_move", "W4", [("cooled", COOL_IDLE_WORD + IDLE_WORDS + WORDS_AFTER_WAKE, cooled_wake(blocks), {})],
         lambda runs: wake_reasons(runs[0]) + band_up_reasons(runs[0])),
        ("wake_settle", "S3", [("settle", wake_words(), wake_scenario(1, 0.0, 1, drift_c=IDLE_DRIFT_C), {})],
         lambda runs: wake_reasons(runs[0]) + settle_reasons(runs[0], blocks)),
        ("ramp_measured", "S1 W3", [("ramp", COLD + RAMP_WORDS + 1000, ramp_scenario(), {})],
         lambda runs: data_reasons(runs[0], min_bits=16 * RAMP_WORDS) + ramp_reasons(runs[0], 0)),
        ("ramp_steep", "S1 W3", [("steep", COLD + RAMP_WORDS + 1000,
                                  ramp_scenario(drift_per_c=STEEP_DRIFT_PER_C), {})],
         lambda runs: data_reasons(runs[0], min_bits=16 * RAMP_WORDS) + ramp_reasons(runs[0], 1)),
        ("ramp_return", "X5 Y3", [("return", COLD + 2 * RAMP_WORDS + 2000,
                                    ramp_scenario(drift_per_c=STEEP_DRIFT_PER_C,
                                                  return_word=COLD + RAMP_WORDS + 1000), {})],
         lambda runs: data_reasons(runs[0], min_bits=16 * 2 * RAMP_WORDS) + return_reasons(runs[0])),
        ("prbs31", "V9", [("prbs31", COLD + 1000, {"prbs31": 1}, {})],
         lambda runs: data_reasons(runs[0])),
        ("reset_in_training", "V9", [("reset", COLD + 1000, {"reset_pulse_word": 1500}, {})],
         lambda runs: data_reasons(runs[0]) + reset_reasons(runs[0], 1500)),
        ("signal_lost_data", "X6 Y4", [(f"quiet_{rate}", quiet_words(), quiet_scenario(half_rate), {})
                                       for rate, half_rate in (("full", 0), ("half", 1))],
         each(lambda run: quiet_reasons(run, "DATA"))),
        ("signal_lost_delimiter", "X6 Y4", [("quiet", COLD_DELIMITER_WORD + QUIET_WORDS + 2000,
                                             quiet_scenario(0, COLD_DELIMITER_WORD), {})],
         each(lambda run: quiet_reasons(run, "DELIMITER"))),
        ("lock_lost", "X6", [(f"jump_{name}", COLD + 500 + JUMP_WORDS, jump_scenario(error), {})
                             for name, error in (("slow", JUMP_ERROR), ("fast", -JUMP_ERROR))],
         each(jump_reasons)),
        # a full-rate wake re-trims to about word 19, acquires to word 28 and searches to word 36
        ("idle_in_wake", "X7", [(name, wake_words() + 300, idle_again_scenario(delay), {})
                                for name, delay in (("retrim", 6), ("acquire", 23))],
         each(lambda run: idle_again_reasons(run, held=True))),
        ("idle_in_delimiter", "X7",
         [("cold", COLD + 1400, {"idle_word": COLD_DELIMITER_WORD, "wake_word": COLD_DELIMITER_WORD + IDLE_WORDS,
                                 "poll_cause": 1}, {}),
          ("after_wake", wake_words() + 300, idle_again_scenario(29), {})],
         each(lambda run: idle_again_reasons(run, held=False))),
        ("loop_write", "X8", [(f"loop_{value}", wake_words(), wake_scenario(0, WAKE_ERROR, 0, **late_loop(value)), {})
                              for value in LATE_LOOPS],
         each(wake_reasons)),
        ("no_false_alarm", "X6 Y4", [(f"prbs31_{rate}", COLD + ALARM_WORDS, alarm_scenario(half_rate), {})
                                     for rate, half_rate in (("full", 0), ("half", 1))],
         each(alarm_free_reasons)),
    ]
    return table


def quiet_scenario(half_rate, word=COLD + 500):
    bit_ps = 125.0 * (2 if half_rate else 1)
    return {"half_rate": half_rate, "bit_ps": bit_ps, "quiet_word": word, "quiet_words": QUIET_WORDS,
            "poll_cause": 1}


def quiet_words():
    return COLD + 500 + QUIET_WORDS + 1400


def quiet_reasons(run, state):
    """A far end quiet in a state and back: loss of signal, the lost-signal wait, a wake with no
    training, and clean data within the wake time from the return of the edges."""
    result = run["result"]
    if result is None:
        return [error_reason(run["error"])]
    word = need(result, "scenario")["quiet_word"]
    reasons = []
    if state_at(run, word) != state:
        reasons.append(f"in {state_at(run, word)} and not {state} when the far end stopped")
    reasons += wake_reasons(run, alarms=False)
    reasons += cause_reasons(run, "loss of signal", word, LOST_DELAY_WORDS,
                             forbidden=[other for other in CAUSE_BITS if other != "loss of signal"])
    reasons += sequence_reasons(run, word, ["LOST", "WAKE", "DELIMITER", "DATA"])
    return reasons


def jump_scenario(error):
    return {"jump_word": COLD + 500, "jump_ring_error": error, "poll_cause": 1}


def jump_reasons(run):
    """A ring jump that tracking cannot follow: loss of lock, locked dropped, training again."""
    result = run["result"]
    if result is None:
        return [error_reason(run["error"])]
    word = need(result, "scenario")["jump_word"]
    reasons = []
    if state_at(run, word) != "DATA":
        reasons.append(f"in {state_at(run, word)} and not DATA at the jump")
    reasons += cause_reasons(run, "loss of lock", word, JUMP_WORDS, forbidden=["loss of signal"])
    after = changes_after(run, word)
    if after[:1] != ["BAND"]:
        reasons.append(f"states {' '.join(after) or 'none'} after the jump instead of training from BAND")
    return reasons


def idle_again_scenario(delay):
    """A second idle request a number of words after a +2% wake."""
    scenario = wake_scenario(0, WAKE_ERROR, 0, poll_cause=1)
    scenario.update(idle_again_word=scenario["wake_word"] + delay, idle_again_words=IDLE_WORDS // 3)
    return scenario


def idle_again_reasons(run, held):
    """Idle honoured in WAKE or DELIMITER: back to IDLE, a clean wake and data after it; held
    asks for the band and average of before the first wake at the second idle."""
    result = run["result"]
    if result is None:
        return [error_reason(run["error"])]
    scenario = need(result, "scenario")
    again = scenario.get("idle_again_word", -1)
    word = again if again >= 0 else scenario["idle_word"]
    state = state_at(run, word)
    reasons = []
    if state not in ("WAKE", "DELIMITER") or held != (state == "WAKE"):
        reasons.append(f"in {state} when idle was requested")
    reasons += wake_reasons(run)
    reasons += sequence_reasons(run, word, ["IDLE", "WAKE", "DELIMITER", "DATA"])
    if [state for state in changes_after(run, scenario["idle_word"]) if state in TRAINING]:
        reasons.append("training entered after the first idle")
    if held:
        before = (need(result, "idle_band"), need(result, "idle_average_code"))
        after = (need(result, "idle_again_band"), need(result, "idle_again_average_code"))
        if before != after:
            reasons.append(f"band and average {after} in the second idle instead of {before}")
    return reasons


def late_loop(value):
    return {"late_write_word": LATE_LOOP_WORD, "late_write_address": run_model.REG_LOOP, "late_write_value": value}


def alarm_scenario(half_rate):
    bit_ps = 125.0 * (2 if half_rate else 1)
    return {"half_rate": half_rate, "bit_ps": bit_ps, "prbs31": 1, "ppm": 300.0, "data_jitter_ps": 2.0,
            "ring_jitter_ps": 1.0, "poll_cause": 1}


def alarm_free_reasons(run):
    """PRBS31 with jitter and 300 ppm: locked from the delimiter search on, and no cause bit."""
    reasons = data_reasons(run)
    if run["result"] is None:
        return reasons
    if need(run["result"], "cause_words"):
        reasons.append(f"cause bits rose: {need(run['result'], 'cause_words')}")
    lock = need(run["result"], "lock_words")
    after = changes_after(run, lock - 4) if lock else []
    if after != ["DELIMITER", "DATA"]:
        reasons.append(f"states {' '.join(after) or 'none'} from lock on instead of DELIMITER DATA")
    return reasons


def ramp_scenario(**extra):
    return {"temp_start_c": RAMP_FROM_C, "temp_end_c": RAMP_TO_C, "ramp_word": COLD,
            "ramp_words": RAMP_WORDS, **extra}


def cooled_wake(blocks):
    """Cooling in tracking at the steep drift leaves the code near 20, and the ring is 2% slower
    at wake, so the re-trimmed code falls below 16 and the band must move up.

    The cooling alone cannot reach code 20 on the tt ring, which locks high in band 4, so the
    ring is scaled to put code 20 of the lock band on the target at the end of the cooling."""
    return {"ring_scale": cool_scale(blocks), "temp_end_c": COOL_TO_C, "ramp_word": COLD,
            "ramp_words": COOL_WORDS,
            "drift_per_c": STEEP_DRIFT_PER_C, "idle_word": COOL_IDLE_WORD,
            "wake_word": COOL_IDLE_WORD + IDLE_WORDS, "wake_ring_error": WAKE_ERROR}


def cool_scale(blocks):
    """Ring scale at which code COOL_CODE of the lock band meets the target at COOL_TO_C, the lock
    band being the one whose fine-64 period is nearest the target, as the band search finds it."""
    periods = blocks["ring"]["period_ps"]
    target = RING_BITS * blocks["ui_ps"]
    band = min(range(len(periods)), key=lambda index: abs(periods[index][64] - target))
    cooled = 1.0 + STEEP_DRIFT_PER_C * (COOL_TO_C - blocks["temp"])
    return target / (periods[band][COOL_CODE] * cooled)


def end_band_reasons(run):
    band = {"fast_end": 7, "slow_end": 0}[run["name"]]
    if run["result"] and need(run["result"], "band") != band:
        return [f"band {run['result']['band']} instead of {band}"]
    return []


def each(check):
    """A case check that applies one run's check to every run and names the run."""
    return lambda runs: [f"{run['name']}: {reason}" for run in runs for reason in check(run)]


def band_up_reasons(run):
    result = run["result"]
    if result is None:
        return []
    before, after = need(result, "idle_band"), need(result, "band")
    if after != before + 1:
        return [f"band {before} before idle and {after} after wake, not one up"]
    return []


def settle_reasons(run, blocks):
    written = need(run["result"], "registers").get(f"{run_model.REG_WAKE_SETTLE:#04x}")
    measured = make_params.wake_settle_words(blocks)
    if written != measured:
        return [f"WAKE_SETTLE {written} instead of the measured {measured} words"]
    return []


def ramp_reasons(run, min_moves):
    result = run["result"]
    if result is None:
        return []
    reasons = []
    if abs(need(result, "temp_c") - RAMP_TO_C) > 1e-6:
        reasons.append(f"ramp ended at {result['temp_c']} C")
    if need(result, "band_moves") < min_moves:
        reasons.append(f"{result['band_moves']} band moves")
    return reasons


def return_reasons(run):
    """Back at the starting temperature after at least one band move each way."""
    result = run["result"]
    if result is None:
        return []
    reasons = []
    if abs(need(result, "temp_c") - RAMP_FROM_C) > 1e-6:
        reasons.append(f"ramp ended at {result['temp_c']} C")
    for direction in ("up", "down"):
        if need(result, f"band_moves_{direction}") < 1:
            reasons.append(f"no band move {direction}")
    return reasons


def reset_reasons(run, reset_word):
    result = run["result"]
    if result is None:
        return []
    reasons = []
    if need(result, "resets") != 1:
        reasons.append(f"{result['resets']} reset pulses")
    if need(result, "lock_words") <= reset_word:
        reasons.append(f"locked at word {result['lock_words']}, before the reset")
    return reasons


# running

def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _run(job):
    name, blocks, folder, build_dir, words, scenario, registers = job
    try:
        result = run_model.run_model(blocks, folder, words=words, seed=SEED, build_dir=build_dir,
                                     require_lock=False, registers=registers, **scenario)
        return {"name": name, "result": result, "error": None}
    except run_model.ModelError as error:
        return {"name": name, "result": error.result, "error": str(error)}


def run_cases(blocks, out, names=None):
    """Run every case (or the named ones); returns {case: (ids, runs, reasons)}."""
    table = [case for case in cases(blocks) if names is None or case[0] in names]
    build_dir = out / "build"
    jobs, owners = [], []
    for case, _, runs, _ in table:
        for run_name, words, scenario, registers in runs:
            jobs.append((run_name, blocks, out / case / run_name, build_dir, words, scenario, registers))
            owners.append(case)
    if not jobs:
        raise BenchError("no case selected")

    # the first run builds the model that the others share
    outcomes = [_run(jobs[0])]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes += list(pool.map(_run, jobs[1:]))
    for outcome in outcomes:
        if outcome["result"] is None:
            raise BenchError(f"run {outcome['name']} gave no result: {outcome['error']}")

    judged = {}
    for case, ids, _, check in table:
        runs = [outcome for outcome, owner in zip(outcomes, owners) if owner == case]
        judged[case] = (ids, runs, check(runs))
    return judged


def report(judged, cpu_s):
    """Case lines and figures; returns the number of failed cases."""
    failures = 0
    for case, (ids, _, reasons) in judged.items():
        if reasons:
            failures += 1
            print(f"{case} [{ids}] MISS: {'; '.join(reasons)}")
        else:
            print(f"{case} [{ids}] pass")
    print(f"failures = {failures}")
    print(f"cases = {len(judged)}")
    print(f"cpu_s = {cpu_s:.1f}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_bench"),
                        help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--case", nargs="*", help="run only these cases")
    args = parser.parse_args()
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.out).resolve() / "logic"
    out.mkdir(parents=True, exist_ok=True)
    start_cpu, start = _children_cpu() + time.process_time(), time.time()
    try:
        judged = run_cases(load_blocks(args.params), out, args.case)
    except (BenchError, run_model.ModelError, OSError, ValueError) as error:
        sys.exit(f"error: {error}")
    summary = {case: {"ids": ids, "reasons": reasons,
                      "runs": [{key: run[key] for key in ("name", "error")}
                               | {key: value for key, value in run["result"].items() if key != "spans"}
                               for run in runs]}
               for case, (ids, runs, reasons) in judged.items()}
    (out / "cases.json").write_text(json.dumps(summary, indent=1))
    cpu_s = _children_cpu() + time.process_time() - start_cpu
    report(judged, cpu_s)
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    main()
