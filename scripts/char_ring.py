#!/usr/bin/env python3
"""Ring period table over band and fine code for the lane model, and the phase spacing at
the sampler clock pins, on the ring bench deck."""
import argparse
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import ring_bench, spice_env  # noqa: E402

FINE_CODES = (0, 64, 127)
TARGET_PS = 500.0

# band 0 at fine 127 is the slowest point; its period at each process with some margin,
# at both ends of the temperature range
SLOWEST_PS = {"7nm_SS.pm": 1250.0, "7nm_TT.pm": 900.0, "7nm_FF.pm": 650.0}


def nearest_point(table, target_ps):
    """Row and column of the period closest to the target."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.size == 0 or not np.all(np.isfinite(table)):
        raise ValueError("the period table must be a full two-dimensional table")
    row, column = np.unravel_index(np.argmin(np.abs(table - target_ps)), table.shape)
    return int(row), int(column)


def bounds(slowest_ps, points):
    """Upper bound of the period at each (band, fine) point, from the slowest one."""
    result = []
    for band, fine in points:
        bound = ring_bench.band_bound(slowest_ps, band)
        if fine < ring_bench.FINE_TOP:
            bound /= ring_bench.FINE_RATIO ** ((ring_bench.FINE_TOP - fine) / ring_bench.FINE_TOP)
        result.append(bound)
    return result


def sweep_order(bands, codes):
    """(band, fine) points of one sweep, every band at the lowest code first.

    The codes rise through the sweep, so a code change only closes fine cells; a change
    that opens cells needs about 12 ps a cell for the opened plates to settle (ring bench,
    plan), which in band-major order cost up to 1.5 ns at each band change.
    """
    return [(int(band), int(code)) for code in sorted(codes) for band in bands]


def measure_ring(run_dir, header, netlist, bands=range(8), fine_codes=FINE_CODES):
    """Period table over bands and fine codes and the phase errors nearest 2 GHz.

    The bands are split over two transients, each started by the start pulse from one of
    the two latched states; the spacing run adds the samplers and checks the sweep's period
    at its code.
    """
    run_dir = pathlib.Path(run_dir)
    vdd = spice_env.header_vdd(header)
    bands = [int(band) for band in bands]
    codes = [int(code) for code in fine_codes]
    if not bands or not codes:
        raise ValueError("no band or no fine code to measure")
    if codes != sorted(set(codes)):
        raise ValueError("fine codes must increase")
    for band in bands:
        ring_bench.code_bits(band, ring_bench.BAND_BITS)
    for code in codes:
        ring_bench.code_bits(code, ring_bench.FINE_BITS)
    model = spice_env.header_corner(header)["model"]
    slowest = SLOWEST_PS[model]

    halves = [bands[:len(bands) // 2], bands[len(bands) // 2:]]
    jobs, swept = [], []
    for index, (group, state) in enumerate(zip(halves, ring_bench.STATES)):
        if not group:
            continue
        points = sweep_order(group, codes)
        swept.append(points)
        jobs.append((ring_bench.sweep, run_dir / f"sweep{index}", header, netlist, vdd, points,
                     bounds(slowest, points), slowest, state))
    results = ring_bench.parallel(jobs)
    if not all(result["started"] for result in results):
        raise ValueError("the ring did not start from a latched state")
    measured = {point: period for points, result in zip(swept, results)
                for point, period in zip(points, result["periods_ps"])}
    table = np.array([[measured[(band, code)] for code in codes] for band in bands])

    row, column = nearest_point(table, TARGET_PS)
    clocks = ring_bench.spacing(run_dir / "spacing", header, netlist, vdd, bands[row], codes[column],
                                table[row, column])
    if abs(clocks["period_ps"] / table[row, column] - 1) > ring_bench.AGREEMENT:
        raise ValueError(f"spacing run period {clocks['period_ps']:.2f} ps against "
                         f"{table[row, column]:.2f} ps in the sweep")
    cpu = sum(result["cpu_s"] for result in results) + clocks["cpu_s"]
    print(f"* ring characterisation, ngspice {cpu:.1f} CPU s", flush=True)
    return {"fine_codes": codes, "period_ps": table.tolist(), "phase_error_ps": clocks["errors_ps"],
            "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--bands", type=int, nargs="*", default=list(range(8)))
    parser.add_argument("--codes", type=int, nargs="*", default=list(FINE_CODES))
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    setup = out / "corner"
    command = [sys.executable, str(ROOT / "scripts" / "spice_env.py"), "--corner", args.corner,
               "--out", str(setup), "--blocks", "ring_stage", "phase_buffer", "sampler", "trim_dac"]
    if args.temp is not None:
        command += ["--temp", str(args.temp)]
    subprocess.run(command, check=True)
    result = measure_ring(out / "run", setup / "header.spice", setup / "cells.spice", args.bands, args.codes)
    (out / "ring.json").write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
