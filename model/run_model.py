#!/usr/bin/env python3
"""Build and run the real-number lane model around rx_logic."""
import argparse
import hashlib
import json
import pathlib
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
    "prbs_word": int,
    "idle_word": int,
    "wake_word": int,
    "wake_preamble_bits": int,
    "delimiter_bits": int,
    "delimiter": int,
    "bit_ps": float,
    "ppm": float,
    "data_jitter_ps": float,
    "ring_jitter_ps": float,
    "sampler_noise_mv": float,
    "drift_c": float,
    "source_phase_ps": float,
}


FAIL_CAUSES = {0: "offset calibration", 1: "ring out of range", 2: "gain calibration"}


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
    """Compile the model, once for each simulator, source set and parameter set."""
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
    for line in lines[:-1]:
        fields = line.split()
        if fields[0] == "trim":
            sampler, field, code, residual = fields[1:]
            trims[int(sampler)] = (int(field), int(code), float(residual))
        elif fields[0] == "margin_mv":
            margins[int(fields[1])] = (float(fields[2]), float(fields[3]))
        elif fields[0] == "prbs_span":
            spans.append((int(fields[1]), int(fields[2])))
        elif fields[0] == "stop":
            values["stop"] = fields[1]
        else:
            number = float(fields[1])
            values[fields[0]] = int(number) if number.is_integer() else number
    if sorted(trims) != list(range(16)):
        raise ModelError(f"result file {path} lacks trims")
    needed = ["words", "band", "fine", "avg_code_x16", "e", "locked", "fail", "lock_word",
              "assertion_failures", "tx_ui_ps", "source_phase_ps", "prbs_first_bit"]
    missing = [key for key in needed if key not in values]
    if missing:
        raise ModelError(f"result file {path} lacks {', '.join(missing)}")
    if sorted(margins) != list(range(4)):
        raise ModelError(f"result file {path} lacks the slot margins")
    values["slot_margin_mv"] = [margins[j][0] if margins[j][0] < 1e8 else None for j in range(4)]
    values["slot_margin_at_ps"] = [margins[j][1] for j in range(4)]
    values["prbs_spans"] = spans
    values["trims"] = [trims[k][0] for k in range(16)]
    values["trim_codes"] = [trims[k][1] for k in range(16)]
    values["residual_mv"] = [trims[k][2] for k in range(16)]
    return values


def read_words(path):
    """Data words captured after lock: (word index, wclk edge in ps, 16-bit data)."""
    if not path.is_file():
        raise ModelError(f"the model wrote no data file {path}")
    words = []
    for line in path.read_text().splitlines():
        index, edge, value = line.split()
        words.append((int(index), float(edge), int(value, 16)))
    return words


def check_prbs(words, spans, tx_ui_ps, source_phase_ps, bit_ps):
    """Bit errors of PRBS7 data after alignment, and the worst transmitter-to-word latency.

    spans lists the (first, end) transmitter bits of each stretch of PRBS, whose generator
    runs on across the gaps.
    """
    if not words or not spans:
        return {"errors": 0, "bits": 0, "latency_ui": None}
    index = np.array([word[0] for word in words])
    if np.any(np.diff(index) != 1):
        raise ModelError("captured data words are not consecutive")
    starts = np.array([first for first, _ in spans])
    ends = np.array([end for _, end in spans])
    if np.any(ends < starts) or np.any(starts[1:] < ends[:-1]):
        raise ModelError("PRBS spans overlap or run backwards")
    earlier = np.concatenate(([0], np.cumsum(ends - starts)[:-1]))
    edges = np.array([word[1] for word in words])
    values = np.array([word[2] for word in words])
    stream = ((values[:, None] >> np.arange(16)) & 1).ravel()
    period = prbs.PERIOD
    reference = prbs.prbs7(period)

    # align on the last bits, which are PRBS for sure
    tail = min(len(stream), 2 * period)
    start = len(stream) - tail
    positions = start + np.arange(tail)
    mismatches = [np.count_nonzero(stream[start:] != reference[(positions + offset) % period])
                  for offset in range(period)]
    offset = int(np.argmin(mismatches))
    aligned = mismatches[offset] <= tail // 10

    # the last word's oldest bit is the latest one launched before its edge with that position
    last_index = len(stream) - 16
    position = (last_index + offset) % period
    anchor = starts[-1] - earlier[-1]
    launched = int((edges[-1] - source_phase_ps - 0.5 * tx_ui_ps) // tx_ui_ps)
    last_sent = launched - ((launched - anchor - position) % period)

    sent = last_sent - last_index + np.arange(len(stream))
    span = np.clip(np.searchsorted(starts, sent, side="right") - 1, 0, None)
    inside = (sent >= starts[span]) & (sent < ends[span])
    expected = reference[(sent - starts[span] + earlier[span])[inside] % period]
    errors = int(np.count_nonzero(stream[inside] != expected))
    centre = source_phase_ps + (sent[::16] + 0.5) * tx_ui_ps
    latency = (edges - centre)[inside[::16]]
    return {"errors": errors, "bits": int(np.count_nonzero(inside)),
            "latency_ui": float(latency.max() / bit_ps) if aligned and latency.size else None}


def run_model(blocks, run_dir, words=3000, seed=1, sources=None, simulator="verilator",
              require_lock=True, **scenario):
    """Train and run the lane model, and return what the logic found and the PRBS7 check."""
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    unknown = sorted(set(scenario) - set(SCENARIO))
    if unknown:
        raise TypeError(f"unknown scenario settings: {', '.join(unknown)}")
    if int(words) <= 0 or int(seed) < 0:
        raise ValueError("words must be positive and seed non-negative")
    params_text = make_params.render(blocks)
    make_params.write_params(blocks, run_dir / PARAMS_NAME)
    sources = list(sources) if sources is not None else logic_sources()
    sources = [pathlib.Path(path).resolve() for path in sources]
    runner, build_cpu = build(run_dir, params_text, sources, simulator)

    result_path = run_dir / "result.txt"
    data_path = run_dir / "data.txt"
    for path in (result_path, data_path):
        path.unlink(missing_ok=True)
    command = runner + [f"+words={int(words)}", f"+seed={int(seed)}", f"+result={result_path}",
                        f"+data={data_path}", f"+trace={run_dir / 'trace.txt'}"]
    for key, value in scenario.items():
        kind = SCENARIO[key]
        if key == "delimiter":
            command.append(f"+delimiter={int(value):x}")
        elif kind is int:
            command.append(f"+{key}={int(value)}")
        else:
            command.append(f"+{key}={float(value):.9g}")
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
        "words": values["words"],
        "band": values["band"],
        "fine": values["fine"],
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
        "lock_words": values["lock_word"] if values["lock_word"] >= 0 else None,
        "margin_mv": values["slot_margin_mv"][(values["e"] + 2) % 4],
        "slot_margin_mv": values["slot_margin_mv"],
        "slot_margin_at_ps": values["slot_margin_at_ps"],
        "prbs_first_bit": values["prbs_first_bit"],
        "prbs_spans": values["prbs_spans"],
        "tx_ui_ps": values["tx_ui_ps"],
        "source_phase_ps": values["source_phase_ps"],
        "pulse_ripple_mv": values.get("pulse_ripple_mv"),
        "data_jitter_ps": values.get("data_jitter_ps"),
        "ring_jitter_ps": values.get("ring_jitter_ps"),
        "ppm_measured": values.get("ppm_measured"),
        "build_cpu_s": round(build_cpu, 2),
        "run_cpu_s": round(run_cpu, 2),
    }
    bit_ps = float(scenario.get("bit_ps", blocks["ui_ps"]))
    result.update(check_prbs(read_words(data_path), values["prbs_spans"],
                             values["tx_ui_ps"], values["source_phase_ps"], bit_ps))

    if values["assertion_failures"]:
        failed = [line for line in log_text.splitlines() if "model assertion failed" in line]
        raise ModelError("model assertions failed:\n" + "\n".join(failed[:20]), result)
    if result["fail"]:
        causes = [text for bit, text in FAIL_CAUSES.items() if (result["fail_cause"] or 0) >> bit & 1]
        raise ModelError(f"the logic asserted fail: {', '.join(causes) or 'no cause given'}", result)
    if values["stop"] != "words":
        raise ModelError(f"the model stopped early ({values['stop']})", result)
    if require_lock and not result["locked"]:
        raise ModelError(f"no lock within {result['words']} words", result)
    return result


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
    try:
        result = run_model(blocks, args.out, words=args.words, seed=args.seed,
                           sources=args.rtl, simulator=args.simulator, **scenario)
    except ModelError as error:
        if error.result:
            print(json.dumps(error.result, indent=1))
        sys.exit(f"error: {error}")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
