#!/usr/bin/env python3
"""Ring period table over band and every fine code for the lane model, its drift with
temperature, and the phase spacing at the sampler clock pins, on the ring bench deck."""
import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import ring_bench, spice_env  # noqa: E402

FINE_BITS = ring_bench.FINE_BITS
FINE_TOP = ring_bench.FINE_TOP
END_CODES = (0, FINE_TOP)
# codes with the lowest bits set, then the MSB alone; each rise of the stair closes one
# more bit, and only the last point opens cells
STAIR_CODES = tuple(2 ** bits - 1 for bits in range(1, FINE_BITS))
MSB_CODE = 2 ** (FINE_BITS - 1)
TARGET_PS = 500.0
COLD_END_C = -40.0
HOT_END_C = 105.0
END_TEMPS_C = (COLD_END_C, HOT_END_C)
# the lane deck's maximum step, so that a trained code gives the lane the frequency of the
# table; a 4 ps step reads the period about 0.3% longer than 2 ps
STEP_PS = 4.0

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
        if fine < FINE_TOP:
            bound /= ring_bench.FINE_RATIO ** ((FINE_TOP - fine) / FINE_TOP)
        result.append(bound)
    return result


def sweep_order(bands, codes):
    """(band, fine) points of one sweep, every band at the lowest code first.

    The codes rise through the sweep, so a code change only closes fine cells; a change
    that opens cells needs about 12 ps a cell for the opened plates to settle (ring bench,
    plan), which in band-major order cost up to 1.5 ns at each band change.
    """
    return [(int(band), int(code)) for code in sorted(codes) for band in bands]


def bank_fit(periods_ps):
    """Capacitance of each fine bit, in ps of period, and the bank's curvature.

    The period is taken as P(0) + C + beta C^2 in the bank's capacitance C, which grows
    a little faster than linearly. The codes 0, 1, 3, ..., 127 give the total capacitance
    at each step of the stair, and the MSB alone (code 64) gives beta, so the bits need
    not be binary for the fit to hold. Returns (capacitances, beta).
    """
    codes = [2 ** bits - 1 for bits in range(FINE_BITS + 1)] + [MSB_CODE]
    missing = [code for code in codes if code not in periods_ps]
    if missing:
        raise ValueError(f"no period at fine codes {missing}")
    base = float(periods_ps[0])
    rises = np.array([periods_ps[2 ** bits - 1] - base for bits in range(1, FINE_BITS + 1)], dtype=float)
    msb = float(periods_ps[MSB_CODE]) - base
    if not np.all(np.isfinite(rises)) or np.any(np.diff(np.concatenate(([0.0], rises))) <= 0) or msb <= 0:
        raise ValueError("every fine bit must slow the ring")

    def capacitances(beta):
        totals = rises if beta == 0 else (np.sqrt(1 + 4 * beta * rises) - 1) / (2 * beta)
        return np.diff(np.concatenate(([0.0], totals)))

    def misfit(beta):
        top = capacitances(beta)[-1]
        return top + beta * top ** 2 - msb

    # the misfit falls with beta; the bracket covers a period four times as curved as linear
    low, high = -0.2 / rises[-1], 0.2 / rises[-1]
    if misfit(low) * misfit(high) > 0:
        raise ValueError("the MSB alone does not fit a smooth bank")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if misfit(low) * misfit(middle) <= 0:
            high = middle
        else:
            low = middle
    beta = 0.5 * (low + high)
    return capacitances(beta).tolist(), float(beta)


def compose_table(ends_ps, capacitances_ps, beta):
    """Period of every band at every fine code from its two end periods and the bank fit.

    Each band's range is shared among the codes as the fitted bank shares it in the band
    where it was measured, so a bit wired to another bit's capacitor shows in every band.
    """
    ends = np.asarray(ends_ps, dtype=float)
    weights = np.asarray(capacitances_ps, dtype=float)
    if ends.ndim != 2 or ends.shape[1] != 2 or not np.all(np.isfinite(ends)):
        raise ValueError("each band needs its periods at fine 0 and fine 127")
    if weights.shape != (FINE_BITS,) or not np.all(np.isfinite(weights)):
        raise ValueError(f"expected {FINE_BITS} finite bit capacitances")
    if np.any(weights <= 0):
        raise ValueError("every fine bit must slow the ring")
    if np.any(ends[:, 1] <= ends[:, 0]):
        raise ValueError("a band does not slow down from fine 0 to fine 127")
    codes = np.arange(FINE_TOP + 1)
    bits = (codes[:, None] >> np.arange(FINE_BITS)) & 1
    total = bits @ weights
    curve = total + beta * total ** 2
    share = curve / curve[-1]
    return ends[:, :1] + (ends[:, 1:] - ends[:, :1]) * share[None, :]


def drift_per_c(first_ps, second_ps, first_c, second_c):
    """Mean relative period change per C between two runs at the same codes."""
    first = np.asarray(first_ps, dtype=float)
    second = np.asarray(second_ps, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ValueError("the two runs must hold the same points")
    if not (np.all(first > 0) and np.all(second > 0)):
        raise ValueError("periods must be positive")
    if second_c == first_c:
        raise ValueError("the two temperatures must differ")
    return float(np.mean(second / first - 1.0) / (second_c - first_c))


def drift_ends(table_ps, temp_c, runs_ps):
    """Period ratio at each end of the temperature range to the corner's own table.

    runs_ps maps each end temperature to the periods measured there at the codes of
    table_ps. The end at the corner's own temperature is the table itself, with ratio 1.
    Also returns the steeper of the slopes from the corner's temperature to an end, with
    that end, as the linear drift that older readers take.
    """
    table = np.asarray(table_ps, dtype=float)
    if table.size == 0 or not np.all(table > 0):
        raise ValueError("the corner's periods must be positive")
    ends, slopes = [], []
    for end_c in END_TEMPS_C:
        if end_c == temp_c:
            ends.append({"temp_c": end_c, "ratio": 1.0, "periods_ps": table.tolist(), "measured": False})
            continue
        if end_c not in runs_ps:
            raise ValueError(f"no ring run at {end_c:g} C")
        periods = np.asarray(runs_ps[end_c], dtype=float)
        slope = drift_per_c(table, periods, temp_c, end_c)
        ends.append({"temp_c": end_c, "ratio": 1.0 + slope * (end_c - temp_c),
                     "periods_ps": periods.tolist(), "measured": True})
        slopes.append((abs(slope), slope, end_c))
    _, steepest, steepest_c = max(slopes)
    return ends, steepest, steepest_c


def header_at(header, temp_c, path):
    """Copy of a corner header with another .temp line."""
    text = pathlib.Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp_c:g}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"{header} must hold exactly one .temp line")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def lock_band(ends_ps):
    """Band whose mid code sits nearest 2 GHz, from the band ends."""
    ends = np.asarray(ends_ps, dtype=float)
    return int(np.argmin(np.abs(ends.mean(axis=1) - TARGET_PS)))


def _sweep_job(folder, header, netlist, vdd, points, slowest, state):
    return (ring_bench.sweep, folder, header, netlist, vdd, points, bounds(slowest, points),
            slowest, state, STEP_PS)


def measure_ring(run_dir, header, netlist, bands=range(8), drift=True):
    """Period of every code, drift near the lock band and phase errors nearest 2 GHz.

    The band ends are split over two transients, each started from one of the two
    latched states. Then the bank is fitted at the band nearest 2 GHz while that band's
    ends are measured again at -40 and 105 C (the corner's own temperature is its table),
    and the spacing run adds the samplers and checks the composed table at its code. At
    most two ngspice runs go at once. Without drift the end runs are skipped and the
    drift is left unmeasured (None).
    """
    run_dir = pathlib.Path(run_dir)
    vdd = spice_env.header_vdd(header)
    corner = spice_env.header_corner(header)
    bands = [int(band) for band in bands]
    if bands != list(range(ring_bench.BANDS)):
        raise ValueError("every band must be measured for a full table")
    slowest = SLOWEST_PS[corner["model"]]

    # band ends
    halves = [bands[:len(bands) // 2], bands[len(bands) // 2:]]
    jobs, swept = [], []
    for index, (group, state) in enumerate(zip(halves, ring_bench.STATES)):
        points = sweep_order(group, END_CODES)
        swept.append(points)
        jobs.append(_sweep_job(run_dir / f"ends{index}", header, netlist, vdd, points, slowest, state))
    results = ring_bench.parallel(jobs)
    measured = {point: period for points, result in zip(swept, results)
                for point, period in zip(points, result["periods_ps"])}
    ends = np.array([[measured[(band, code)] for code in END_CODES] for band in bands])
    band = lock_band(ends)

    # bank fit, drift at both ends of the range and spacing near the lock band; the
    # spacing run goes with the last pair so that at most two ngspice runs go at once
    stair = [(band, code) for code in STAIR_CODES + (MSB_CODE,)]
    drift_points = [(band, code) for code in END_CODES]
    predicted = ends[band, 0] + (ends[band, 1] - ends[band, 0]) * np.arange(FINE_TOP + 1) / FINE_TOP
    code = int(np.argmin(np.abs(predicted - TARGET_PS)))
    other_temps = [end_c for end_c in END_TEMPS_C if end_c != corner["temp"]] if drift else []
    jobs = [_sweep_job(run_dir / "bits", header, netlist, vdd, stair, slowest, "differential")]
    for end_c in other_temps:
        end_header = header_at(header, end_c, run_dir / f"drift_header_{end_c:g}" / "header.spice")
        jobs.append(_sweep_job(run_dir / f"drift_{end_c:g}", end_header, netlist, vdd, drift_points, slowest,
                               "differential"))
    jobs.append((ring_bench.spacing, run_dir / "spacing", header, netlist, vdd, band, code, float(predicted[code]),
                 STEP_PS))
    runs = []
    for first in range(0, len(jobs), 2):
        runs += ring_bench.parallel(jobs[first:first + 2])
    clocks = runs.pop()
    stair_run, drift_runs = runs[0], runs[1:]
    results += runs
    if not all(result["started"] for result in results):
        raise ValueError("the ring did not start from a latched state")

    stair_ps = {0: ends[band, 0], FINE_TOP: ends[band, 1]}
    stair_ps.update({code: period for (_, code), period in zip(stair, stair_run["periods_ps"])})
    capacitances, beta = bank_fit(stair_ps)
    table = compose_table(ends, capacitances, beta)
    if abs(clocks["period_ps"] / table[band, code] - 1) > ring_bench.AGREEMENT:
        raise ValueError(f"spacing run period {clocks['period_ps']:.2f} ps at band {band} fine {code} "
                         f"against {table[band, code]:.2f} ps in the composed table")
    drift_record, drift_value, drift_c = None, None, None
    if drift:
        measured_ends = {end_c: run["periods_ps"] for end_c, run in zip(other_temps, drift_runs)}
        drift_record, drift_value, drift_c = drift_ends(ends[band], corner["temp"], measured_ends)

    cpu = sum(result["cpu_s"] for result in results) + clocks["cpu_s"]
    print(f"* ring characterisation, ngspice {cpu:.1f} CPU s", flush=True)
    return {"fine_codes": list(range(FINE_TOP + 1)), "period_ps": table.tolist(),
            "end_periods_ps": ends.tolist(), "weight_band": band, "bit_capacitance_ps": capacitances,
            "bank_beta_per_ps": beta, "stair_periods_ps": {str(code): stair_ps[code] for code in sorted(stair_ps)},
            "phase_error_ps": clocks["errors_ps"], "spacing_code": [band, code],
            "spacing_period_ps": clocks["period_ps"],
            "drift_ends": drift_record, "drift_per_c": drift_value, "drift_band": band, "drift_temp": drift_c,
            "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    setup = out / "corner"
    command = [sys.executable, str(ROOT / "scripts" / "spice_env.py"), "--corner", args.corner,
               "--out", str(setup), "--blocks", "ring_stage", "phase_buffer", "sampler", "trim_dac"]
    if args.temp is not None:
        command += ["--temp", str(args.temp)]
    subprocess.run(command, check=True)
    result = measure_ring(out / "run", setup / "header.spice", setup / "cells.spice")
    (out / "ring.json").write_text(json.dumps(result, indent=1) + "\n")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
