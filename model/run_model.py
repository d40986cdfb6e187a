#!/usr/bin/env python3
"""Build and run the real-number lane model around rx_logic."""
import argparse
import hashlib
import json
import math
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from model import make_params  # noqa: E402
from scripts import prbs  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "rx_model.sv"]
PARAMS_NAME = "model_params.svh"

# scenario settings and their types
SCENARIO = {
    "lock_limit": int,
    "reset_words": int,
    "preamble_words": int,
    "wake_preamble_words": int,
    "idle_word": int,
    "wake_word": int,
    "delimiter_bits": int,
    "delimiter": int,
    "half_rate": int,
    "prbs31": int,
    "bit_ps": float,
    "ppm": float,
    "data_jitter_ps": float,
    "ring_jitter_ps": float,
    "sampler_noise_mv": float,
    "drift_c": float,
    "source_phase_ps": float,
    "offset_sampler": int,
    "offset_add_mv": float,
    "dead_far_end": int,
    "ring_scale": float,
    "drift_per_c": float,
    "temp_start_c": float,
    "temp_end_c": float,
    "ramp_word": int,
    "ramp_words": int,
    "return_word": int,
    "reset_pulse_word": int,
    "reset_pulse_words": int,
    "wake_ring_error": float,
    "quiet_word": int,
    "quiet_words": int,
    "idle_again_word": int,
    "idle_again_words": int,
    "late_write_word": int,
    "late_write_address": int,
    "late_write_value": int,
    "jump_word": int,
    "jump_ring_error": float,
    "poll_cause": int,
}

# far end's fixed cold preamble: the sum of the default time-outs of the training steps
# (offset 512, band 256, fine 1536, gain 10240, acquire 64) and the power-up wait, rounded up
PREAMBLE_WORDS = 12800

# writable registers
REG_CTRL = 0x00
REG_LOOP = 0x01
REG_WAKE_SETTLE = 0x02
TIMEOUTS = {"offset": 0x03, "band": 0x04, "fine": 0x05, "gain": 0x06, "acquire": 0x07,
            "delimiter": 0x08, "wake": 0x09}
CTRL_HALF_RATE = 1 << 0
CTRL_PRBS_ENABLE = 1 << 1
CTRL_PRBS31 = 1 << 2

FAIL_CAUSES = {0: "time-out", 1: "trim at end of range", 2: "no band", 3: "R_max <= R_mid",
               4: "no signal", 5: "loss of signal", 6: "loss of lock",
               7: "band-move landing not clear"}

# band pairs that the cdr matches, in its order; the match codes of pairs it left out or
# refused are None
MATCH_PAIRS = ("up_inner", "up_inner_back", "up_outer", "up_outer_back",
               "down_inner", "down_inner_back", "down_outer", "down_outer_back")
STATES = {0: "RESET", 1: "POWER_UP", 2: "OFFSET", 3: "BAND", 4: "FINE", 5: "GAIN", 6: "ACQUIRE",
          7: "DELIMITER", 8: "DATA", 9: "IDLE", 10: "WAKE", 11: "LOST", 15: "FAILED"}

# source spans as the model writes them
SPAN_IDLE, SPAN_PREAMBLE, SPAN_DELIMITER, SPAN_PRBS = 0, 1, 2, 3
PRBS_TAPS = {False: (7, 6), True: (31, 28)}
CDR_MODULE = re.compile(r"^module cdr\b", re.M)
MAX_STATE_CHANGES = 256
LATENCY_SEARCH_BITS = 256
ALIGN_BITS = 512
SLIP_CHUNK_WORDS = 256


class ModelError(RuntimeError):
    """A failed build or run, a failed assertion, or fail asserted by the logic."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def logic_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "rx_logic.sv" for path in sources):
        raise ModelError("rtl/rx_logic.sv is missing")
    return sources


def build(run_dir, params_text, sources, simulator="verilator"):
    """Compile the model, once for each simulator, source set and parameter set.

    Runs that share run_dir share the build folder of each such set.
    """
    if simulator not in ("verilator", "icarus"):
        raise ValueError(f"unknown simulator {simulator}")
    digest = hashlib.sha1((simulator + params_text).encode())
    for path in MODEL_SOURCES + list(sources):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    folder = run_dir / f"build_{simulator}_{digest.hexdigest()[:12]}"
    if simulator == "verilator":
        binary = folder / "obj" / "Vrx_model"
        command = ["verilator", "--binary", "-j", "1", "--timing", "-Wno-fatal",
                   "--no-sched-zero-delay", "--top-module", "rx_model",
                   f"-I{folder}", "-Mdir", str(folder / "obj")]
        runner = [str(binary)]
    else:
        binary = folder / "rx_model.vvp"
        command = ["iverilog", "-g2012", "-s", "rx_model", f"-I{folder}", "-o", str(binary)]
        runner = ["vvp", "-n", str(binary)]
    if binary.is_file():
        return runner, 0.0

    # the match codes are read from inside the cdr, which a stand-in for the logic may lack
    if any(CDR_MODULE.search(path.read_text()) for path in sources):
        command.append("-DLOGIC_HAS_CDR")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / PARAMS_NAME).write_text(params_text)
    command += [str(path) for path in MODEL_SOURCES + list(sources)]
    start = _children_cpu()
    with open(folder / "build.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0 or not binary.is_file():
        tail = (folder / "build.log").read_text()[-3000:]
        raise ModelError(f"{simulator} build failed in {folder}:\n{tail}")
    return runner, _children_cpu() - start


def register_writes(blocks, scenario, registers=None):
    """Register values written during the power-up wait, as {address: value}.

    WAKE_SETTLE comes from the measured CTLE settling and CTRL from the rate and the PRBS
    of the scenario; registers adds or overrides any writable register.
    """
    ctrl = CTRL_PRBS_ENABLE
    if scenario.get("half_rate"):
        ctrl |= CTRL_HALF_RATE
    if scenario.get("prbs31"):
        ctrl |= CTRL_PRBS31
    writes = {REG_CTRL: ctrl, REG_WAKE_SETTLE: make_params.wake_settle_words(blocks)}
    for address, value in (registers or {}).items():
        if not 0 <= int(address) <= 0x0F or not 0 <= int(value) < 1 << 16:
            raise ValueError(f"register {address:#x} = {value} is not a writable register value")
        writes[int(address)] = int(value)
    if bool(writes[REG_CTRL] & CTRL_HALF_RATE) != bool(scenario.get("half_rate")):
        raise ValueError("CTRL.half_rate must agree with the scenario's rate")
    return writes


def parse_result(path):
    if not path.is_file():
        raise ModelError(f"the model wrote no result file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise ModelError(f"result file {path} is incomplete")
    values = {}
    trims = {}
    margins = {}
    spans = []
    state_words = {}
    matches = {}
    state_changes = []
    cause_words = {}
    for line in lines[:-1]:
        fields = line.split()
        if fields[0] == "trim":
            sampler, field, code, residual = fields[1:]
            trims[int(sampler)] = (int(field), int(code), float(residual))
        elif fields[0] == "margin_mv":
            margins[int(fields[1])] = (float(fields[2]), float(fields[3]))
        elif fields[0] == "span":
            spans.append(tuple(int(field) for field in fields[1:5]))
        elif fields[0] == "state_words":
            state_words[int(fields[1])] = int(fields[2])
        elif fields[0] == "match":
            pair, code, valid = (int(field) for field in fields[1:4])
            matches[MATCH_PAIRS[pair]] = code / 16.0 if valid else None
        elif fields[0] == "state_change":
            state_changes.append((int(fields[1]), int(fields[2])))
        elif fields[0] == "cause_word":
            cause_words[int(fields[1])] = int(fields[2])
        elif fields[0] == "stop":
            values["stop"] = fields[1]
        else:
            number = float(fields[1])
            values[fields[0]] = int(number) if number.is_integer() else number
    if sorted(trims) != list(range(16)):
        raise ModelError(f"result file {path} lacks trims")
    needed = ["words", "band", "fine", "avg_code_x16", "e", "locked", "fail", "lock_word",
              "valid_word", "assertion_failures", "tx_ui_ps", "bit_ps", "source_phase_ps",
              "idle_release_ps", "delimiter_done_bit", "half_rate", "prbs31"]
    missing = [key for key in needed if key not in values]
    if missing:
        raise ModelError(f"result file {path} lacks {', '.join(missing)}")
    if sorted(margins) != list(range(4)):
        raise ModelError(f"result file {path} lacks the slot margins")
    values["slot_margin_mv"] = [margins[j][0] if margins[j][0] < 1e8 else None for j in range(4)]
    values["slot_margin_at_ps"] = [margins[j][1] for j in range(4)]
    if "state_changes" in values and len(state_changes) != min(values["state_changes"], MAX_STATE_CHANGES):
        raise ModelError(f"result file {path} lacks state changes")
    if cause_words and sorted(cause_words) != list(range(16)):
        raise ModelError(f"result file {path} lacks cause words")
    values["spans"] = spans
    values["match_codes"] = matches if len(matches) == len(MATCH_PAIRS) else None
    values["state_words"] = state_words
    values["state_change_list"] = state_changes
    values["cause_words"] = cause_words
    values["trims"] = [trims[k][0] for k in range(16)]
    values["trim_codes"] = [trims[k][1] for k in range(16)]
    values["residual_mv"] = [trims[k][2] for k in range(16)]
    return values


def read_words(path):
    """Valid data words: (word index, wclk edge in ps, 16-bit data)."""
    if not path.is_file():
        raise ModelError(f"the model wrote no data file {path}")
    words = []
    for line in path.read_text().splitlines():
        index, edge, value = line.split()
        words.append((int(index), float(edge), int(value, 16)))
    return words


def prbs_sequence(count, prbs31=False, state=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from an all-ones state.

    Bit n is bit n - length xor bit n - tap, as the far end's shift register makes it.
    """
    length, tap = PRBS_TAPS[bool(prbs31)]
    history = np.ones(length, dtype=np.int8) if state is None else np.asarray(state, dtype=np.int8)
    if history.shape != (length,) or not history.any():
        raise ValueError(f"the PRBS state must be {length} bits, not all zero")
    bits = np.empty(length + int(count), dtype=np.int8)
    bits[:length] = history
    step = tap
    for start in range(length, length + int(count), step):
        stop = min(start + step, length + int(count))
        bits[start:stop] = bits[start - length:stop - length] ^ bits[start - tap:stop - tap]
    return bits[length:]


def expected_stream(spans, prbs31=False, delimiter_bits=16):
    """Every bit the far end sent, rebuilt from its spans (kind, first, end, start value)."""
    if not spans:
        return np.zeros(0, dtype=np.int8)
    if spans[0][1] != 0 or any(b[1] != a[2] for a, b in zip(spans, spans[1:])):
        raise ModelError("source spans do not join up")
    total = spans[-1][2]
    prbs_total = sum(end - first for kind, first, end, _ in spans if kind == SPAN_PRBS)
    reference = prbs_sequence(prbs_total, prbs31)
    stream = np.zeros(total, dtype=np.int8)
    for kind, first, end, start in spans:
        length = end - first
        if length < 0:
            raise ModelError("a source span runs backwards")
        if kind == SPAN_PREAMBLE:
            stream[first:end] = (np.arange(length) + start) % 2
        elif kind == SPAN_DELIMITER:
            if length > delimiter_bits:
                raise ModelError("a delimiter span is longer than the delimiter")
            stream[first:end] = [(start >> (delimiter_bits - 1 - bit)) & 1 for bit in range(length)]
        elif kind == SPAN_PRBS:
            stream[first:end] = reference[start:start + length]
        elif kind != SPAN_IDLE:
            raise ModelError(f"unknown span kind {kind}")
    return stream


def _best_lag(received, expected, newest, tail):
    """(mismatches, lag) of the last tail bits against what was sent, newest - lag the last."""
    best = None
    for lag in range(LATENCY_SEARCH_BITS + 1):
        last = newest - lag
        first = last - tail + 1
        if first < 0 or last >= len(expected):
            continue
        wrong = int(np.count_nonzero(received[-tail:] != expected[first:last + 1]))
        if best is None or wrong < best[0]:
            best = (wrong, lag)
    return best


def _segments(words, stride):
    """Runs of valid words whose indices step by the stride."""
    runs, current = [], []
    for word in words:
        if current and word[0] - current[-1][0] != stride:
            runs.append(current)
            current = []
        current.append(word)
    if current:
        runs.append(current)
    return runs


def _span_at(spans, bit):
    for span in spans:
        if span[1] <= bit < span[2]:
            return span
    return None


def check_data(words, spans, tx_ui_ps, source_phase_ps, bit_ps, prbs31=False, half_rate=False,
               idle_release_ps=-1.0, delimiter_bits=16):
    """Errors of the valid data against what was sent, the worst latency, and the wake time.

    Each run of consecutive valid words is aligned on its own, on its last bits, within
    LATENCY_SEARCH_BITS of the newest bit launched before its last word clock. Every bit of
    a valid word is compared, so delimiter and PRBS alike must be right. The first valid
    word of a run must not end before the delimiter does. The wake time runs from the idle
    release to the word clock of the first word after which no bit is wrong. Slips counts
    the changes of alignment between chunks of a run, which tell a slipped bit from
    scattered errors; the errors of a run are counted against its single alignment.
    """
    expected = expected_stream(spans, prbs31, delimiter_bits)
    result = {"errors": 0, "bits": 0, "latency_ui": None, "wake_ns": None, "early_valid": 0, "slips": 0}
    if not words:
        return result
    latencies, after_release = [], []
    for run in _segments(words, 2 if half_rate else 1):
        edges = np.array([word[1] for word in run])
        values = np.array([word[2] for word in run])
        received = ((values[:, None] >> np.arange(16)) & 1).astype(np.int8).ravel()
        newest = int((edges[-1] - source_phase_ps - 0.5 * tx_ui_ps) // tx_ui_ps)
        best = _best_lag(received, expected, newest, min(len(received), ALIGN_BITS))
        if best is None:
            raise ModelError("a run of valid words lies outside what was sent")
        sent = newest - best[1] - len(received) + 1 + np.arange(len(received))

        # a bit slipped or repeated shows as a change of the bit count from word to word
        chunks = range(SLIP_CHUNK_WORDS, len(run), SLIP_CHUNK_WORDS)
        offsets = []
        for end in list(chunks) + [len(run)]:
            chunk = received[16 * max(0, end - SLIP_CHUNK_WORDS):16 * end]
            found = _best_lag(chunk, expected, int(sent[16 * end - 1]) + 8, len(chunk))
            offsets.append(None if found is None or found[0] > len(chunk) // 10 else found[1])
        known = [offset for offset in offsets if offset is not None]
        result["slips"] += sum(1 for a, b in zip(known, known[1:]) if a != b)
        inside = (sent >= 0) & (sent < len(expected))
        wrong = np.zeros(len(received), dtype=bool)
        wrong[inside] = received[inside] != expected[sent[inside]]
        wrong[~inside] = True
        result["errors"] += int(np.count_nonzero(wrong))
        result["bits"] += len(received)

        # the first valid word must hold the delimiter's end or later bits
        span = _span_at(spans, int(sent[15]))
        if span is None or span[0] in (SPAN_IDLE, SPAN_PREAMBLE) or (
                span[0] == SPAN_DELIMITER and sent[15] != span[2] - 1):
            result["early_valid"] += 1

        if not half_rate:
            centre = source_phase_ps + (sent[::16] + 0.5) * tx_ui_ps
            latencies.append(float(np.max(edges - centre)) / bit_ps)
        if idle_release_ps >= 0:
            for number, edge in enumerate(edges):
                if edge > idle_release_ps:
                    after_release.append((edge, bool(wrong[16 * number:16 * number + 16].any())))
    if latencies:
        result["latency_ui"] = max(latencies)
    if idle_release_ps >= 0 and after_release:
        bad = [number for number, (_, wrong) in enumerate(after_release) if wrong]
        start = bad[-1] + 1 if bad else 0
        if start < len(after_release):
            result["wake_ns"] = (after_release[start][0] - idle_release_ps) / 1000.0
    return result


def run_model(blocks, run_dir, words=3000, seed=1, sources=None, simulator="verilator",
              require_lock=True, registers=None, build_dir=None, **scenario):
    """Train and run the lane model, and return what the logic found and the data check."""
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    unknown = sorted(set(scenario) - set(SCENARIO))
    if unknown:
        raise TypeError(f"unknown scenario settings: {', '.join(unknown)}")
    if int(words) <= 0 or int(seed) < 0:
        raise ValueError("words must be positive and seed non-negative")
    start_c = scenario.get("temp_start_c", blocks.get("temp"))
    changes_temperature = (scenario.get("drift_c", 0.0) != 0.0
                           or start_c != blocks.get("temp")
                           or scenario.get("temp_end_c", start_c) != start_c)
    if changes_temperature and "drift_per_c" not in scenario and not make_params.drift_measured(blocks):
        raise ValueError("the ring drift was not measured, so a run that changes the temperature is refused")
    params_text = make_params.render(blocks)
    make_params.write_params(blocks, run_dir / PARAMS_NAME)
    sources = list(sources) if sources is not None else logic_sources()
    sources = [pathlib.Path(path).resolve() for path in sources]
    build_dir = run_dir if build_dir is None else pathlib.Path(build_dir).resolve()
    runner, build_cpu = build(build_dir, params_text, sources, simulator)

    writes = register_writes(blocks, scenario, registers)
    registers_path = run_dir / "registers.txt"
    registers_path.write_text("".join(f"{address:02x} {value:04x}\n" for address, value in writes.items()))
    result_path = run_dir / "result.txt"
    data_path = run_dir / "data.txt"
    for path in (result_path, data_path):
        path.unlink(missing_ok=True)
    command = runner + [f"+words={int(words)}", f"+seed={int(seed)}", f"+result={result_path}",
                        f"+data={data_path}", f"+trace={run_dir / 'trace.txt'}",
                        f"+registers={registers_path}"]
    for key, value in scenario.items():
        kind = SCENARIO[key]
        if key == "delimiter":
            command.append(f"+delimiter={int(value):x}")
        elif kind is int:
            command.append(f"+{key}={int(value)}")
        else:
            command.append(f"+{key}={float(value):.9g}")
    (run_dir / "command.txt").write_text(" ".join(command) + "\n")
    start = _children_cpu()
    with open(run_dir / "run.log", "w") as log:
        status = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    run_cpu = _children_cpu() - start
    log_text = (run_dir / "run.log").read_text()
    if status.returncode != 0 or any(mark in log_text for mark in ("%Error", "%Fatal", "FATAL")):
        raise ModelError(f"model run failed (exit {status.returncode}):\n{log_text[-3000:]}")

    values = parse_result(result_path)
    result = {
        "corner": blocks.get("corner"),
        "temp": blocks.get("temp"),
        "seed": int(seed),
        "scenario": dict(scenario),
        "registers": {f"{address:#04x}": value for address, value in writes.items()},
        "words": values["words"],
        "band": values["band"],
        "fine": values["fine"],
        "status": values.get("status_register"),
        "avg_code_x16": values["avg_code_x16"],
        "avg_code": values["avg_code_x16"] / 16.0,
        "trims": values["trims"],
        "trim_codes": values["trim_codes"],
        "residual_mv": values["residual_mv"],
        "e": values["e"],
        "gain": values.get("gain_register", 0) / 128.0,
        "locked": bool(values["locked"]),
        "fail": bool(values["fail"]),
        "fail_cause": values.get("fail_cause"),
        "delimiter_register": values.get("delimiter_register"),
        "prbs_checker_locked": bool(values.get("prbs_status", 0) & 1),
        "prbs_checker_errors": values.get("prbs_errors_register"),
        "lock_words": values["lock_word"] if values["lock_word"] >= 0 else None,
        "valid_words": values["valid_word"] if values["valid_word"] >= 0 else None,
        "state_words": {STATES.get(state, str(state)): count
                        for state, count in values["state_words"].items() if count},
        "margin_mv": values["slot_margin_mv"][(values["e"] + 2) % 4],
        "slot_margin_mv": values["slot_margin_mv"],
        "slot_margin_at_ps": values["slot_margin_at_ps"],
        "spans": values["spans"],
        "tx_ui_ps": values["tx_ui_ps"],
        "bit_ps": values["bit_ps"],
        "source_phase_ps": values["source_phase_ps"],
        "idle_release_ps": values["idle_release_ps"],
        "drift_applied_c": values.get("drift_applied_c"),
        "temp_c": values.get("temp_c"),
        "temp_low_c": values.get("temp_low_c"),
        "temp_high_c": values.get("temp_high_c"),
        "period_ratio": values.get("period_ratio"),
        "ring_error": values.get("ring_error"),
        "ring_scale": values.get("ring_scale"),
        "band_moves": values.get("band_moves"),
        "band_moves_up": values.get("band_moves_up"),
        "band_moves_down": values.get("band_moves_down"),
        "idle_band": values.get("idle_band"),
        "idle_average_code": (values["idle_average_x16"] / 16.0
                              if values.get("idle_average_x16", -1) >= 0 else None),
        "idle_again_band": values.get("idle_again_band"),
        "idle_again_average_code": (values["idle_again_average_x16"] / 16.0
                                    if values.get("idle_again_average_x16", -1) >= 0 else None),
        "quiet_release_ps": values.get("quiet_release_ps"),
        "state_changes": [[word, STATES.get(state, str(state))] for word, state in values["state_change_list"]],
        "cause_words": ({FAIL_CAUSES.get(bit, str(bit)): word
                         for bit, word in values["cause_words"].items() if word >= 0 and bit < 8}
                        if values["cause_words"] else None),
        "resets": values.get("resets"),
        "lock_band": values.get("lock_band"),
        "match_codes": values["match_codes"],
        "pulse_ripple_mv": values.get("pulse_ripple_mv"),
        "data_jitter_ps": values.get("data_jitter_ps"),
        "ring_jitter_ps": values.get("ring_jitter_ps"),
        "ppm_measured": values.get("ppm_measured"),
        "build_cpu_s": round(build_cpu, 2),
        "run_cpu_s": round(run_cpu, 2),
    }
    # a run with a quiet far end times its wake from the return of the edges
    release_ps = values["idle_release_ps"]
    if scenario.get("quiet_word", -1) >= 0:
        release_ps = values.get("quiet_release_ps", -1.0)
    result.update(check_data(read_words(data_path), values["spans"], values["tx_ui_ps"],
                             values["source_phase_ps"], values["bit_ps"], bool(values["prbs31"]),
                             bool(values["half_rate"]), release_ps,
                             int(scenario.get("delimiter_bits", 16))))

    if values["assertion_failures"]:
        failed = [line for line in log_text.splitlines() if "model assertion failed" in line]
        raise ModelError("model assertions failed:\n" + "\n".join(failed[:20]), result)
    if result["fail"]:
        cause = result["fail_cause"] or 0
        causes = [text for bit, text in FAIL_CAUSES.items() if cause >> bit & 1]
        state = STATES.get(cause >> 8 & 15, str(cause >> 8 & 15))
        raise ModelError(f"the logic asserted fail in {state}: {', '.join(causes) or 'no cause given'}",
                         result)
    if values["stop"] != "words":
        raise ModelError(f"the model stopped early ({values['stop']})", result)
    if require_lock and not result["locked"]:
        raise ModelError(f"no lock within {result['words']} words", result)
    if result["early_valid"]:
        raise ModelError("data_valid rose on a word that ends before the delimiter", result)
    return result


def replay_lines(bits, codes, trims):
    """Input file of a replay: the far end's bits, the ring codes with the times they switch
    (ps, band, fine) and the 16 trim fields."""
    bits = [int(value) for value in bits]
    if not bits or any(value not in (0, 1) for value in bits):
        raise ValueError("the replay needs bits of 0 and 1")
    codes = [(float(at), int(band), int(fine)) for at, band, fine in codes]
    if not codes or codes[0][0] > 0.0:
        raise ValueError("the first replay code must hold from time 0")
    if any(b[0] <= a[0] for a, b in zip(codes, codes[1:])):
        raise ValueError("replay codes must switch in time order")
    if any(not (0 <= band <= 7 and 0 <= fine <= 127) for _, band, fine in codes):
        raise ValueError("a replay code is out of range")
    trims = [int(field) for field in trims]
    if len(trims) != 16 or any(not 0 <= field <= 63 for field in trims):
        raise ValueError("the replay needs 16 trim fields of 6 bits")
    lines = [f"trim {sampler} {field}" for sampler, field in enumerate(trims)]
    lines += [f"code {at:.4f} {band} {fine}" for at, band, fine in codes]
    lines += [f"bit {value}" for value in bits]
    return "\n".join(lines) + "\n"


def read_replay(path):
    """Sample instants, sampler inputs and decisions, sample words and the line waveform
    that a replay wrote, checked for form and order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no replay output {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "end":
        raise ModelError(f"replay output {path} is incomplete")
    samples, words, wave = [], [], []
    for number, line in enumerate(lines[:-1]):
        fields = line.split()
        try:
            if fields[0] == "sample" and len(fields) == 5:
                if int(fields[1]) != len(samples) or fields[4] not in ("0", "1"):
                    raise ValueError
                samples.append((float(fields[2]), float(fields[3]), int(fields[4])))
            elif fields[0] == "word" and len(fields) == 3:
                if int(fields[1]) != len(words):
                    raise ValueError
                words.append(int(fields[2], 16))
            elif fields[0] == "wave" and len(fields) == 3:
                wave.append((float(fields[1]), float(fields[2])))
            else:
                raise ValueError
        except (ValueError, IndexError) as error:
            raise ModelError(f"{path}:{number + 1}: garbled replay line {line!r}") from error
    if not samples or not words or len(wave) < 2:
        raise ModelError(f"replay output {path} holds no samples, words or waveform")
    samples = np.array(samples)
    wave = np.array(wave)
    if np.any(np.diff(samples[:, 0]) <= 0) or np.any(np.diff(wave[:, 0]) <= 0):
        raise ModelError(f"replay output {path} runs back in time")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(wave))):
        raise ModelError(f"replay output {path} holds a non-finite value")
    return {"instants_ps": samples[:, 0], "input_mv": samples[:, 1],
            "decisions": samples[:, 2].astype(np.int8), "words": words,
            "wave_ps": wave[:, 0], "wave_mv": wave[:, 1]}


def replay(blocks, run_dir, bits, codes, trims, anchor_ps, source_phase_ps, words, cycles_before=0,
           sources=None, simulator="verilator", build_dir=None):
    """Run the model open loop on a transistor lane's own bits, codes, trims and ring phase.

    Bit k leaves the far end at source_phase_ps + k UI. Each code holds from its time on,
    at the first ring phase after it. The ring's cycle cycles_before starts at anchor_ps, the
    earlier ones at the period of the code in force there, and word w is cycles 4w to 4w + 3.
    The logic runs beside the replay but drives neither the ring, the trims nor the CTLE.

    Cycles ahead of the anchor may start before time 0, which a simulator cannot reach, so
    the whole replay then runs later by whole ns and its times are given back unshifted.
    """
    if int(words) <= 0 or int(cycles_before) < 0:
        raise ValueError("words must be positive and cycles_before not negative")
    longest = max(max(row) for row in make_params.ring_table(blocks)[0])
    shift_ps = 1000.0 * math.ceil(int(cycles_before) * longest / 1000.0)
    codes = [(at + shift_ps if index else at, band, fine) for index, (at, band, fine) in enumerate(codes)]
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    params_text = make_params.render(blocks)
    sources = [pathlib.Path(path).resolve() for path in (sources if sources is not None else logic_sources())]
    build_dir = run_dir if build_dir is None else pathlib.Path(build_dir).resolve()
    runner, build_cpu = build(build_dir, params_text, sources, simulator)

    replay_path = run_dir / "replay.txt"
    replay_path.write_text(replay_lines(bits, codes, trims))
    result_path, data_path, out_path = (run_dir / name for name in ("result.txt", "data.txt", "replay_out.txt"))
    for path in (result_path, data_path, out_path):
        path.unlink(missing_ok=True)
    command = runner + [f"+words={int(words)}", f"+result={result_path}", f"+data={data_path}",
                        f"+replay={replay_path}", f"+replay_out={out_path}",
                        f"+replay_anchor_ps={float(anchor_ps) + shift_ps:.6f}",
                        f"+replay_cycles_before={int(cycles_before)}",
                        f"+source_phase_ps={float(source_phase_ps) + shift_ps:.6f}"]
    (run_dir / "command.txt").write_text(" ".join(command) + "\n")
    start = _children_cpu()
    with open(run_dir / "run.log", "w") as log:
        status = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    run_cpu = _children_cpu() - start
    log_text = (run_dir / "run.log").read_text()
    if status.returncode != 0 or any(mark in log_text for mark in ("%Error", "%Fatal", "FATAL")):
        raise ModelError(f"model replay failed (exit {status.returncode}):\n{log_text[-3000:]}")
    values = parse_result(result_path)
    if values["assertion_failures"] or values["stop"] != "words":
        raise ModelError(f"model replay stopped ({values['stop']}) with "
                         f"{values['assertion_failures']} failed assertions")
    found = read_replay(out_path)
    if len(found["words"]) < int(words):
        raise ModelError(f"model replay wrote {len(found['words'])} words, not {int(words)}")
    found["words"] = found["words"][:int(words)]
    found["instants_ps"] = found["instants_ps"] - shift_ps
    found["wave_ps"] = found["wave_ps"] - shift_ps
    found["shift_ps"] = shift_ps
    found["build_cpu_s"] = round(build_cpu, 2)
    found["run_cpu_s"] = round(run_cpu, 2)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", help="characterisation JSON; a synthetic lane when omitted")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--words", type=int, default=3000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--rtl", nargs="*", help="logic sources instead of rtl/*.sv")
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    parser.add_argument("--set", nargs="*", default=[], metavar="KEY=VALUE",
                        help="scenario settings, for example ppm=300 data_jitter_ps=2")
    parser.add_argument("--register", nargs="*", default=[], metavar="ADDRESS=VALUE",
                        help="writable registers, for example 0x08=16384 (TIMEOUT_DELIMITER)")
    args = parser.parse_args()
    if args.blocks:
        blocks = json.loads(pathlib.Path(args.blocks).read_text())
    else:
        blocks = make_params.synthetic_blocks()
    scenario = {}
    for item in args.set:
        key, _, value = item.partition("=")
        if key not in SCENARIO or not value:
            parser.error(f"bad setting {item}")
        scenario[key] = SCENARIO[key](float(value)) if SCENARIO[key] is int else float(value)
    registers = {}
    for item in args.register:
        address, _, value = item.partition("=")
        try:
            registers[int(address, 0)] = int(value, 0)
        except ValueError:
            parser.error(f"bad register {item}")
    try:
        result = run_model(blocks, args.out, words=args.words, seed=args.seed, sources=args.rtl,
                           simulator=args.simulator, registers=registers, **scenario)
    except ModelError as error:
        if error.result:
            print(json.dumps(error.result, indent=1))
        sys.exit(f"error: {error}")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
