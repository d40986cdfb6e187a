#!/usr/bin/env python3
"""Sampler offsets over fixed mismatch seeds, trims from offset calibration on the model, residuals and
decision times."""
import argparse
import json
import os
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import make_params, run_model  # noqa: E402
from scripts import char_sampler, spice_env  # noqa: E402

SEEDS = (1, 2, 3, 4)
WORKERS = 3
MODEL_WORDS = 400
CELLS = ("rx_term", "rx_ctle", "sampler", "trim_dac")


def corner_files(args):
    run_dir, header, netlist = spice_env.bench_files(args.corner, args.temp, args.out, CELLS)
    corner = os.environ.get("SIGNOFF_CORNER", "?") if "SIGNOFF_DIR" in os.environ else args.corner
    return run_dir, header, netlist, corner


def model_blocks(offsets, corner, temp):
    """Blocks for the model with the measured sampler table.

    Ring and pulse are the synthetic ones, because offset calibration runs with the CTLE
    inputs shorted and reads nothing but the sampler table.
    """
    blocks = make_params.synthetic_blocks()
    blocks.update({"run": f"sampler bench at {corner}", "corner": corner, "temp": float(temp),
                   "sampler": {key: offsets[key] for key in ("offset_mv", "trim_mv", "trim_codes", "dvt_mv")}})
    return blocks


TRIM_AT_END = 1 << 1


def model_trims(blocks, run_dir):
    """Signed trim codes and model residuals that the logic's offset calibration settles on."""
    try:
        result = run_model.run_model(blocks, run_dir, words=MODEL_WORDS, simulator="icarus",
                                     require_lock=False)
    except run_model.ModelError as error:
        # a trim at the end of its range raises fail; its residual is then measured like any other
        if error.result is None or not (error.result.get("fail_cause") or 0) & TRIM_AT_END:
            raise
        result = error.result
        print(f"offset calibration flagged a trim at the end of its range: {result['trim_codes']}", flush=True)
    return result["trim_codes"], result["residual_mv"], result["run_cpu_s"] + result["build_cpu_s"]


def run_seed(run_dir, header, netlist, corner, temp, seed, common_mode_v, curve=None):
    pairs = char_sampler.mismatch_pairs(seed)
    offsets = char_sampler.measure_offsets(run_dir / "offsets", header, netlist, pairs, curve=curve,
                                           common_mode_v=common_mode_v)
    codes, expected, model_cpu = model_trims(model_blocks(offsets, corner, temp), run_dir / "model")
    residual = char_sampler.measure_residual(run_dir / "residual", header, netlist, pairs, codes,
                                             expected_mv=expected, common_mode_v=common_mode_v)
    return {"seed": seed, "offsets": offsets, "trim_codes": codes, "model_residual_mv": expected,
            "residual": residual, "model_cpu_s": model_cpu,
            "cpu_s": offsets["cpu_s"] + residual["cpu_s"]}


def seed_decisions(run_dir, header, netlist, seed, common_mode_v):
    """Decision times of a seed's samplers at their trims, about the thresholds measured there."""
    return char_sampler.measure_decisions(run_dir, header, netlist, seed["offsets"]["dvt_mv"], seed["trim_codes"],
                                          seed["residual"]["residual_mv"], common_mode_v)


def figures(seeds):
    offsets = [value for seed in seeds for value in seed["offsets"]["offset_mv"]]
    residuals = [value for seed in seeds for value in seed["residual"]["residual_mv"]]
    if len(offsets) != len(residuals) or len(offsets) != char_sampler.SAMPLERS * len(seeds):
        raise ValueError("a seed lacks offsets or residuals")
    reach = [seed["offsets"] for seed in seeds if "trim_min_mv" in seed["offsets"]]
    if not reach:
        raise ValueError("no seed ran the trim curve")
    low = max(offsets["trim_min_mv"] for offsets in reach)
    high = min(offsets["trim_max_mv"] for offsets in reach)
    return {"raw_sigma_mv": char_sampler.raw_sigma(offsets),
            "residual_max_mv": char_sampler.worst_offset(residuals),
            "trim_min_mv": low,
            "trim_max_mv": high,
            "trim_reach_mv": min(-low, high),
            "lsb_mv": float(np.mean([np.mean(seed["offsets"]["lsb_mv"]) for seed in seeds])),
            "seeds": len(seeds),
            "cpu_s": sum(seed["cpu_s"] for seed in seeds)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a locked corner or one of " + ", ".join(spice_env.CROSSED))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    args = parser.parse_args()
    run_dir, header, netlist, corner = corner_files(args)
    found = spice_env.check_corner(header)

    common_mode_v, common_cpu = char_sampler.measure_common_mode(run_dir / "common_mode", header, netlist)

    # the first seed runs the trim curve; the others reuse it and run code 0 alone, side by
    # side with the decision run on the first seed's samplers
    first = run_seed(run_dir / f"seed{SEEDS[0]}", header, netlist, corner, found["temp"], SEEDS[0], common_mode_v)
    curve = {key: first["offsets"][key] for key in ("trim_codes", "trim_curve_mv", "trim_gain_per_mv")}
    curve["run"] = f"seed {SEEDS[0]}"
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        later = [pool.submit(run_seed, run_dir / f"seed{seed}", header, netlist, corner, found["temp"], seed,
                             common_mode_v, curve) for seed in SEEDS[1:args.seeds]]
        timing = pool.submit(seed_decisions, run_dir / "decisions", header, netlist, first, common_mode_v)
        seeds = [first] + [future.result() for future in later]
        decisions = timing.result()
    for result in seeds:
        seed = result["seed"]
        for index in range(char_sampler.SAMPLERS):
            print(f"seed {seed} sampler {index:2d}: dvt {result['offsets']['dvt_mv'][index][0]:7.3f} "
                  f"{result['offsets']['dvt_mv'][index][1]:7.3f} mV, offset "
                  f"{result['offsets']['offset_mv'][index]:7.2f} mV, trim {result['trim_codes'][index]:+3d}, "
                  f"model {result['model_residual_mv'][index]:6.2f} mV, residual "
                  f"{result['residual']['residual_mv'][index]:6.2f} mV", flush=True)
        if "curve_from" not in result["offsets"]:
            shifts = ", ".join(f"{code:+d} {shift:.1f}" for code, shift in
                               zip(result["offsets"]["trim_codes"], result["offsets"]["trim_curve_mv"]))
            print(f"seed {seed} trim shift from code 0 (code mV): {shifts}, growth "
                  f"{100 * result['offsets']['trim_gain_per_mv']:.2f}% per mV of common threshold shift", flush=True)
        print(f"seed {seed} ngspice cpu {result['cpu_s']:.1f} s, model cpu {result['model_cpu_s']:.1f} s",
              flush=True)
    print(f"decision time at {char_sampler.DECISION_GHZ:g} GHz, ngspice cpu {decisions['cpu_s']:.1f} s", flush=True)

    values = figures(seeds)
    values.update({key: decisions[key] for key in ("decision_slow_ps", "decision_fast_ps", "q_slow_ps", "q_fast_ps")})
    values.update({"common_mode_v": common_mode_v, "cpu_s": values["cpu_s"] + decisions["cpu_s"] + common_cpu})
    (run_dir / "sampler.json").write_text(json.dumps({"figures": values, "seeds": seeds, "decisions": decisions},
                                                     indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
