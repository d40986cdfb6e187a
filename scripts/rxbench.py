#!/usr/bin/env python3
"""Block measurements, training on the model and the transistor lane, at one corner."""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import prbs, sigma_delta, spice_env, transmitter, waves  # noqa: E402

UI_PS = 125.0
WORD_PS = 16 * UI_PS
PAIR_SIGMA_MV = 15.0
LANE_SEED = 1
PREAMBLE_BITS = 48
PRBS_BITS = 136
TAIL_BITS = 24
ACQUIRE_WORDS = 2
SETTLE_WORDS = 1
COMPARED_BITS = 127
MAX_STEP_PS = 2.0
FINE_DRIVE_OHM = 1000
FINE_EDGE_PS = 20.0
SAMPLE_STEP_PS = 5.0
TERM_CM_FRACTION = 0.75
TX_START_PS = 400.0
FLUSH_PS = 500.0


def threshold_mismatch(seed):
    """delvtrand pairs (mV) of the 16 samplers' input devices, 15 mV sigma across the pair."""
    rng = np.random.default_rng(seed)
    device_sigma = PAIR_SIGMA_MV / np.sqrt(2.0)
    return [[float(value) for value in rng.normal(0.0, device_sigma, 2)] for _ in range(16)]


def corner_files(args):
    if "SIGNOFF_DIR" in os.environ:
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        run_dir = pathlib.Path(args.out).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        setup = run_dir / "corner"
        command = [sys.executable, str(ROOT / "scripts" / "spice_env.py"), "--corner", args.corner,
                   "--out", str(setup), "--blocks", *own_blocks(), "--kit", *kit_cells()]
        if args.temp is not None:
            command += ["--temp", str(args.temp)]
        subprocess.run(command, check=True)
        header, netlist = setup / "header.spice", setup / "cells.spice"
        table = spice_env.corners()[args.corner]
        corner = args.corner
        temp = table["temp"] if args.temp is None else args.temp
        vdd = table["vdd"]
    return {"run_dir": run_dir, "header": header, "netlist": netlist,
            "corner": corner, "temp": temp, "vdd": vdd}


def _config():
    import tomllib
    return tomllib.loads((ROOT / "signoff" / "rx.toml").read_text())


def own_blocks():
    return [cell["name"] for cell in _config().get("cell", [])]


def kit_cells():
    own = set(own_blocks())
    return [name for name in _config()["library"]["cells"] if name not in own]


def _measure(job):
    name, function, run_dir, header, netlist, options = job
    from scripts import char_ctle, char_ring, char_sampler
    module = {"ring": char_ring, "pulse": char_ctle, "sampler": char_sampler}[name]
    folder = pathlib.Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=False)
    started = time.time()
    result = getattr(module, function)(folder, pathlib.Path(header), pathlib.Path(netlist), **options)
    return name, result, time.time() - started


def characterise(files, dvt_mv):
    jobs = [("ring", "measure_ring", {}),
            ("pulse", "measure_pulse", {}),
            ("sampler", "measure_offsets", {"dvt_mv": dvt_mv})]
    blocks = {"corner": files["corner"], "temp": files["temp"], "vdd": files["vdd"], "ui_ps": UI_PS}
    with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        work = [(name, function, str(files["run_dir"]), str(files["header"]),
                 str(files["netlist"]), options) for name, function, options in jobs]
        for name, result, seconds in pool.map(_measure, work):
            blocks[name] = result
            print(f"* {name} measured in {seconds:.0f} s", flush=True)
    blocks["sampler"]["dvt_mv"] = dvt_mv
    (files["run_dir"] / "blocks.json").write_text(json.dumps(blocks, indent=1))
    return blocks


def train(files, blocks):
    from model import run_model
    result = run_model.run_model(blocks, files["run_dir"] / "model")
    (files["run_dir"] / "training.json").write_text(json.dumps(result, indent=1))
    return result


def sent_bits():
    preamble = np.tile([1, 0], PREAMBLE_BITS // 2)
    tail = np.tile([1, 0], TAIL_BITS // 2)
    return np.concatenate([preamble, prbs.prbs7(PRBS_BITS), tail]).astype(np.int8)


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


def rail(bit):
    return "vdd_a" if bit else "0"


def lane_deck(files, training, dvt_mv, bits, codes, stop_ps):
    """The transistor lane deck.

    It integrates with gear, because the trapezoidal rule rang on the code nodes and stopped
    three corner runs with a time step too small; the ring characterisation uses the same
    method, so that the code trained on the model sets the same ring frequency here.
    """
    band = training["band"]
    trims = training["trims"]
    ports = ["rxp", "rxn", "vdd_a", "vdd_a", "0"]
    ports += [rail((band >> bit) & 1) for bit in range(3)]
    ports += [f"fine{bit}" for bit in range(7)]
    ports += [rail((trims[sampler] >> bit) & 1) for sampler in range(16) for bit in range(6)]
    ports += [f"d{index}" for index in range(64)] + ["wclk", "vdd_a", "vdd_d", "0"]
    params = " ".join(f"dvtp{k}={dvt_mv[k][0] * 1e-3:.6f} dvtn{k}={dvt_mv[k][1] * 1e-3:.6f}"
                      for k in range(16))
    points = transmitter.pwl_points(bits, start_ps=TX_START_PS)
    probes = " ".join(["v(wclk)"] + [f"v(d{index})" for index in range(64)])
    window = prbs_window_ps()
    lines = [
        "* rimless-cdr-rx lane, prbs7 from the far end to sample words",
        f".include {files['header']}",
        f".include {files['netlist']}",
        f".include {ROOT / 'circuits' / 'rx_ring.sp'}",
        f".include {ROOT / 'circuits' / 'rx_lane.sp'}",
        f".include {ROOT / 'benches' / 'channel_model.sp'}",
        "",
        "vdda vdd_a 0 {vdd}",
        "vddd vdd_d 0 {vdd}",
        "",
        *transmitter.far_end(points),
        "",
        *fine_sources(codes, files["vdd"]),
        "",
        *wrap(ports, "xlane") ,
        f"+ rx_lane {params}",
        "",
        *initial_conditions(files["vdd"]),
        *wrap(probes.split() + ["v(xlane.outp)", "v(xlane.outn)", "i(vdda)"], ".save"),
        ".options klu method=gear maxord=2",
        f".tran {SAMPLE_STEP_PS}p {stop_ps}p 0 {MAX_STEP_PS}p uic",
        ".control",
        "run",
        f"meas tran charge_a integ i(vdda) from={window[0]}p to={window[1]}p",
        "wrdata eye.txt v(xlane.outp) v(xlane.outn)",
        f"linearize {probes}",
        f"wrdata words.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def initial_conditions(vdd):
    """Start state for a run without an operating point.

    The flip-flops' operating point does not converge, so the run starts from uic. The ring
    gets a differential start, and the receive side of the coupling capacitors and the
    termination's centre tap start at the common mode that they hold in operation.
    """
    common_mode = TERM_CM_FRACTION * vdd
    nodes = [f"v(xlane.ph{k})={vdd if k < 8 else 0}" for k in range(16)]
    nodes += [f"v(xchannel.x{side}.{node})={common_mode:.4f}"
              for side in ("p", "n") for node in (13, 14, 15, 16)]
    nodes += [f"v(rx{side})={common_mode:.4f}" for side in ("p", "n")]
    nodes += [f"v(xlane.xterm.tap)={common_mode:.4f}"]
    return wrap(nodes, ".ic")


def wrap(words, first, width=100):
    lines, current = [], first
    for word in words:
        if len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return lines


def prbs_window_ps():
    start = TX_START_PS + (PREAMBLE_BITS + 8) * UI_PS
    return start, start + COMPARED_BITS * UI_PS


def run_ngspice(folder, deck_name):
    spice_env.spiceinit(folder)
    log = folder / (pathlib.Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(Error|error:)|simulation aborted|"
                                         r"Timestep too small", text, re.M):
        raise RuntimeError(f"ngspice failed in {folder}: see {log}")
    return text


def lane(files, blocks, training, dvt_mv):
    folder = files["run_dir"] / "lane"
    folder.mkdir(exist_ok=False)
    bits = sent_bits()
    stop_ps = TX_START_PS + len(bits) * UI_PS + FLUSH_PS
    codes = sigma_delta.sigma_delta(training["avg_code_x16"], int(np.ceil(stop_ps / WORD_PS)) + 1)
    deck = lane_deck(files, training, dvt_mv, bits, codes, stop_ps)
    (folder / "lane.sp").write_text(deck)
    started = time.time()
    log = run_ngspice(folder, "lane.sp")
    elapsed = time.time() - started
    charge = re.search(r"^charge_a\s*=\s*(\S+)", log, re.M)
    if not charge:
        raise RuntimeError("the supply charge of vdd_a was not measured")

    from scripts import deser_bench, picker_replay
    time_axis, vectors = waves.read_wrdata(folder / "words.txt", 65)
    sample_words = deser_bench.read_words(time_axis, vectors[0], vectors[1:], files["vdd"])
    data = picker_replay.run_picker(sample_words[SETTLE_WORDS:], ACQUIRE_WORDS, folder / "picker")
    received = np.array([(word >> bit) & 1 for word in data for bit in range(16)], dtype=np.int8)
    compared = prbs.compare(received, bits, PREAMBLE_BITS, COMPARED_BITS, len(received))

    window = prbs_window_ps()
    energy_j = -float(charge.group(1)) * files["vdd"]
    energy_pj = energy_j / ((window[1] - window[0]) / UI_PS) * 1e12
    result = {"errors": compared["errors"], "bits": compared["bits"], "lag": compared["lag"],
              "energy_pj": energy_pj, "words": len(sample_words), "seconds": elapsed}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default="build/rxbench")
    args = parser.parse_args()

    files = corner_files(args)
    dvt_mv = threshold_mismatch(LANE_SEED)
    blocks = characterise(files, dvt_mv)
    training = train(files, blocks)
    print(f"* trained: band {training['band']}, fine {training['avg_code_x16'] / 16:.4f}, "
          f"trims {training['trims']}", flush=True)
    if args.bench == "model":
        return

    result = lane(files, blocks, training, dvt_mv)
    print(f"* lane run: {result['words']} words, {result['seconds']:.0f} s")
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"energy_pj = {result['energy_pj']:.4f}")


if __name__ == "__main__":
    main()
