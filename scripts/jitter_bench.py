#!/usr/bin/env python3
"""Ring period jitter from the devices' own noise, at the lock code of each corner.

benches/ring_noise.sp runs .noise on one ring stage whose inputs are tied to its outputs, so
that both sides sit at the trip point, with a test current into one output as the input.
The input-referred noise is then the white noise current that the devices put into a ring
node. benches/ring_jitter.sp runs the ring with its phase buffers and samplers and a seeded
current source of that density on each of the 16 nodes, and again with the sources at zero,
whose jitter is the floor of the integration itself.
"""
import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import ring_bench, spice_env, waves  # noqa: E402

NOISE_DECK = ROOT / "benches" / "ring_noise.sp"
JITTER_DECK = ROOT / "benches" / "ring_jitter.sp"
CORNERS = ("tt", "ss", "ff")
PHASES = 16
LEGS = 7
FINE_BITS = 7
FINE_TOP = 2 ** FINE_BITS - 1

# the density is read at the ring frequency; from 0.1 to 10 GHz, above the flicker corner,
# the spectra stayed within 7% of it at every corner
DENSITY_HZ = 2e9
FLAT_BAND_HZ = (1e8, 1e10)

# each breakpoint of the noise restarts the step at a tenth of the interval, so the cost
# follows the number of noise steps. A value held for TS has a density of
# 2 sigma^2 TS sinc^2(f TS), which at 4 ps is still 98% of its low-frequency value at 20 GHz,
# twice the node's own pole
NOISE_STEP_PS = 4.0
# with the step equal to the noise step (tt, 1 ps) the sources stopped drawing new values
# after 120 ps and held one value to the end, so the step is at most half the noise step
STEP_PS = 2.0
SOURCE_TOLERANCE = 0.2
SETTLE_PERIODS = 10
PERIODS = 100
PERIOD_BOUND_PS = 525.0
SEED = 1
WORKERS = 3
ORDER_TOLERANCE = 1.0 / 64
BLOCKS = 5
LOG_ERRORS = ring_bench.LOG_ERRORS
ANALYSIS_TIME = ring_bench.ANALYSIS_TIME


# lock code

def lock_code(folder):
    """Band and whole fine code that training found at a corner.

    training.json gives the band and the average code in sixteenths. Without it the lock
    point is computed from blocks.json, as the loop budget does.
    """
    folder = pathlib.Path(folder)
    training = folder / "training.json"
    if training.is_file():
        values = json.loads(training.read_text())
        band, fine = int(values["band"]), int(round(values["avg_code_x16"] / 16))
    elif (folder / "blocks.json").is_file():
        from model import budget
        band, _, code = budget.lock_point(json.loads((folder / "blocks.json").read_text()))
        fine = int(round(code))
    else:
        raise FileNotFoundError(f"no training.json or blocks.json in {folder}")
    if not 0 <= band < 2 ** ring_bench.BAND_BITS or not 0 <= fine <= FINE_TOP:
        raise ValueError(f"lock code band {band} fine {fine} is outside the ring's codes")
    return band, fine


def code_levels(band, fine, vdd):
    """DC levels of the leg lines and fine bits that the stage sees at a code.

    rx_ring decodes the band to a thermometer: leg k is high once the band exceeds k.
    """
    lines = []
    for leg in range(LEGS):
        on = band > leg
        lines.append(f"vleg{leg} leg{leg} 0 {vdd if on else 0:g}")
        lines.append(f"vlegb{leg} legb{leg} 0 {0 if on else vdd:g}")
    for bit, level in enumerate(ring_bench.code_bits(fine, FINE_BITS)):
        lines.append(f"vfine{bit} fine{bit} 0 {level * vdd:g}")
    return "\n".join(lines) + "\n"


# noise density

def read_noise(path):
    """Frequency, input-referred noise current (A/rtHz) and output noise (V/rtHz) of a noise run."""
    frequency, (current, output) = waves.read_wrdata(path, 2)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequency axis does not rise")
    if np.any(current <= 0) or np.any(output <= 0) or not np.all(np.isfinite([current, output])):
        raise ValueError(f"{path}: noise densities must be positive and finite")
    return frequency, current, output


def density_at(frequency, current, at_hz=DENSITY_HZ):
    """One-sided current noise density in A^2/Hz at a frequency, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=float)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ValueError(f"{at_hz:g} Hz lies outside the noise run")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(current ** 2))))


def flatness(frequency, current, at_hz=DENSITY_HZ, band=FLAT_BAND_HZ):
    """Largest departure of the density from its value at at_hz within band, as a ratio less 1."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise ValueError("no point of the noise run lies in the flat band")
    reference = density_at(frequency, current, at_hz)
    return float(np.max(np.abs(np.asarray(current)[inside] ** 2 / reference - 1)))


def source_sigma(density, step_s):
    """rms of a gaussian current held for step_s whose one-sided low-frequency density is density.

    A value held for TS and drawn afresh each step has a two-sided density of sigma^2 TS
    near zero frequency, so the one-sided density S gives sigma = sqrt(S / (2 TS)).
    """
    if not density > 0 or not step_s > 0:
        raise ValueError("density and step must be positive")
    return float(np.sqrt(density / (2.0 * step_s)))


# period jitter

def read_phases(path):
    time_s, values = waves.read_wrdata(path, PHASES)
    return time_s, values


def period_jitter(time_s, phases, level, begin, periods):
    """Period jitter from the rising crossings of the 16 phases after begin.

    Each phase gives periods successive periods. The rms is taken of every period's deviation
    from its own phase's mean, pooled over the phases. Its standard error comes from the
    spread of the rms over BLOCKS equal runs of periods. Phase k must rise k/16 of a period
    after phase 0, so that a swapped or misread column fails instead of passing.
    """
    if len(phases) != PHASES:
        raise ValueError(f"{len(phases)} phases given, {PHASES} expected")
    if int(periods) != periods or periods < 2 * BLOCKS:
        raise ValueError(f"at least {2 * BLOCKS} periods are needed")
    edges = []
    for index, phase in enumerate(phases):
        rises = waves.crossings(time_s, phase, level, "rise")
        rises = rises[rises >= begin]
        if rises.size < periods + 1:
            raise ValueError(f"phase {index} rises {rises.size} times after the settling time, "
                             f"{periods + 1} needed")
        edges.append(rises[:periods + 1])
    edges = np.array(edges)
    spans = np.diff(edges, axis=1)
    period = float(spans.mean())
    if not period > 0:
        raise ValueError("the period must be positive")

    fractions = np.mod(edges[:, 0] - edges[0, 0], period) / period
    misplaced = np.abs(np.mod(fractions - np.arange(PHASES) / PHASES + 0.5, 1.0) - 0.5)
    if misplaced.max() > ORDER_TOLERANCE:
        worst = int(np.argmax(misplaced))
        raise ValueError(f"phase {worst} rises {fractions[worst]:.4f} of a period after phase 0, "
                         f"not {worst}/{PHASES}")

    deviations = spans - spans.mean(axis=1, keepdims=True)
    blocks = [np.sqrt(np.mean(part ** 2)) for part in np.array_split(deviations, BLOCKS, axis=1)]
    return {"period_s": period, "rms_s": float(np.sqrt(np.mean(deviations ** 2))),
            "error_s": float(np.std(blocks, ddof=1) / np.sqrt(BLOCKS)),
            "phase_rms_s": np.sqrt(np.mean(deviations ** 2, axis=1)).tolist(),
            "periods": int(periods)}


SOURCE_STATISTICS = re.compile(r"^source(\d+)_(mean|rms)\s*=\s*([0-9.eE+-]+)", re.M)


def source_spread(log, sigma):
    """Standard deviation of each source that the deck reports, checked against sigma.

    A source with sigma 0 must stay at 0, and one with sigma above 0 must spread within
    SOURCE_TOLERANCE of it; a source stuck at one value has no spread at all.
    """
    found = {}
    for number, name, value in SOURCE_STATISTICS.findall(log):
        found.setdefault(int(number), {})[name] = float(value)
    if not found or any(set(values) != {"mean", "rms"} for values in found.values()):
        raise ValueError("the log does not give the mean and rms of the noise sources")
    spread = {}
    for number, values in sorted(found.items()):
        spread[number] = float(np.sqrt(max(values["rms"] ** 2 - values["mean"] ** 2, 0.0)))
        if sigma == 0:
            if values["rms"] > 0:
                raise ValueError(f"source {number} carries {values['rms']:.3g} A with sigma 0")
        elif abs(spread[number] / sigma - 1) > SOURCE_TOLERANCE:
            raise ValueError(f"source {number} spreads {spread[number]:.3g} A, not {sigma:.3g} A")
    return spread


def net_jitter(noisy, floor):
    """Jitter with the floor taken out in quadrature, or 0 where the floor is the larger."""
    return float(np.sqrt(max(noisy ** 2 - floor ** 2, 0.0)))


# ngspice

def check_log(folder, log_name, code):
    log = (folder / log_name).read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]
    if code != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: " + "; ".join(bad[:5]))
    return log


def prepare(folder, header, blocks, ring=False):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f".include {pathlib.Path(header).resolve()}\n")
    includes = [ROOT / "circuits" / f"{name}.sp" for name in blocks] + ([ring_bench.RING] if ring else [])
    (folder / "cells.spice").write_text("".join(f'.include "{path}"\n' for path in includes))
    spice_env.spiceinit(folder)
    return folder


def noise_run(folder, header, band, fine, vdd):
    """White current noise density at a ring node, with the spectrum's flatness and CPU seconds."""
    folder = prepare(folder, header, ["ring_stage", "phase_buffer"])
    (folder / "case.spice").write_text(code_levels(band, fine, vdd))
    code, cpu = spice_env.run_counted(["ngspice", "-b", str(NOISE_DECK)], folder, folder / "noise.log")
    check_log(folder, "noise.log", code)
    frequency, current, _ = read_noise(folder / "noise.txt")
    return {"density_a2_hz": density_at(frequency, current), "flatness": flatness(frequency, current),
            "cpu_s": cpu}


def jitter_case(band, fine, vdd, seed, sigma, periods, noise_step_ps=NOISE_STEP_PS, step_ps=STEP_PS):
    """Seed, noise sources and transient of one run of the jitter deck, and where counting begins."""
    if int(seed) != seed or seed < 1:
        raise ValueError("the seed must be a positive integer")
    if step_ps > noise_step_ps / 2:
        raise ValueError("the step must be at most half the noise step")
    begin_ps = ring_bench.RELEASE_PS + ring_bench.CODE_EDGE_PS + SETTLE_PERIODS * PERIOD_BOUND_PS
    stop_ps = begin_ps + (periods + 2) * PERIOD_BOUND_PS
    # a .option seed in the case file would lose to the header's, so the seed is set here
    lines = [".control", f"set rndseed={int(seed)}", ".endc",
             f".param noise_step={noise_step_ps * 1e-12:.6e} noise_sigma={sigma:.6e}"]
    text = "\n".join(lines) + "\n"
    text += ring_bench.case_text([(0.0, band, fine)], vdd, "differential", True, stop_ps, step_ps)
    return text, begin_ps * 1e-12


def jitter_run(folder, header, band, fine, vdd, seed, sigma, periods, **options):
    folder = prepare(folder, header, ["ring_stage", "phase_buffer", "sampler", "trim_dac"], ring=True)
    text, begin = jitter_case(band, fine, vdd, seed, sigma, periods, **options)
    (folder / "case.spice").write_text(text)
    code, cpu = spice_env.run_counted(["ngspice", "-b", str(JITTER_DECK)], folder, folder / "jitter.log")
    log = check_log(folder, "jitter.log", code)
    if not ANALYSIS_TIME.search(log):
        raise RuntimeError(f"ngspice did not finish its analysis in {folder}")
    spread = source_spread(log, sigma)
    time_s, phases = read_phases(folder / "jitter.txt")
    result = period_jitter(time_s, phases, vdd / 2, begin, periods)
    result.update({"cpu_s": cpu, "source_spread_a": spread, "time_points": int(time_s.size)})
    return result


def measure(out, corners, codes, seed, periods):
    """Density, noisy and floor jitter of every corner; three ngspice runs at a time.

    A corner whose run fails keeps its error in place of the figures, so that the others are
    still recorded.
    """
    out = pathlib.Path(out).resolve()
    setups = {}
    for corner in corners:
        run_dir, header, _ = spice_env.write_corner_files(out / corner, corner, None, [])
        spice_env.check_corner(header)
        band, fine = lock_code(ROOT / codes.format(corner=corner))
        setups[corner] = (run_dir, header, spice_env.header_vdd(header), band, fine)

    results = {}
    for corner, (run_dir, header, vdd, band, fine) in setups.items():
        noise = noise_run(run_dir / "noise", header, band, fine, vdd)
        sigma = source_sigma(noise["density_a2_hz"], NOISE_STEP_PS * 1e-12)
        results[corner] = {"band": band, "fine": fine, "seed": seed, "sigma_a": sigma, "noise": noise}
        print(f"{corner} noise: band {band} fine {fine}, {noise['density_a2_hz']:.4g} A^2/Hz at "
              f"{DENSITY_HZ / 1e9:g} GHz, within {100 * noise['flatness']:.1f}% of it from "
              f"{FLAT_BAND_HZ[0] / 1e9:g} to {FLAT_BAND_HZ[1] / 1e9:g} GHz, "
              f"source sigma {sigma * 1e6:.4g} uA, ngspice {noise['cpu_s']:.1f} CPU s", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for corner, (run_dir, header, vdd, band, fine) in setups.items():
            for name, sigma in (("noisy", results[corner]["sigma_a"]), ("floor", 0.0)):
                jobs[pool.submit(jitter_run, run_dir / name, header, band, fine, vdd, seed, sigma,
                                 periods)] = (corner, name)
        for job in concurrent.futures.as_completed(jobs):
            corner, name = jobs[job]
            try:
                found = results[corner][name] = job.result()
            except (OSError, RuntimeError, ValueError) as error:
                results[corner][name] = {"error": str(error)}
                print(f"{corner} {name} failed: {error}", flush=True)
                continue
            spread = ", ".join(f"{value * 1e6:.4g}" for value in found["source_spread_a"].values())
            print(f"{corner} {name}: {1e3 / (found['period_s'] * 1e12):.4f} GHz, "
                  f"{found['rms_s'] * 1e12:.4f} +- {found['error_s'] * 1e12:.4f} ps rms over "
                  f"{found['periods']} periods of each phase, sources {spread} uA rms, "
                  f"{found['time_points']} time points, ngspice {found['cpu_s']:.1f} CPU s", flush=True)
    for found in results.values():
        if "rms_s" in found["noisy"] and "rms_s" in found["floor"]:
            found["net_s"] = net_jitter(found["noisy"]["rms_s"], found["floor"]["rms_s"])
    return results


def figure(found, key, scale=1e12, digits=4):
    return f"{found[key] * scale:.{digits}f}" if key in found else "failed"


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--codes", default="build/model_{corner}",
                        help="folder of each corner's training.json, {corner} replaced (default %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "build" / "jitter"))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--periods", type=int, default=PERIODS)
    args = parser.parse_args()
    try:
        results = measure(args.out, args.corners, args.codes, args.seed, args.periods)
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out, "jitter.json").write_text(json.dumps(results, indent=1))

    print(f"\nschematic ring with phase buffers and samplers, seed {args.seed}, "
          f"noise step {NOISE_STEP_PS:g} ps, maximum step {STEP_PS:g} ps, "
          f"{args.periods} periods of each phase after {SETTLE_PERIODS} to settle")
    print("| corner | band/fine | density (A^2/Hz) | jitter (ps rms) | standard error (ps) | floor (ps rms) "
          "| floor removed (ps rms) | ngspice CPU s |")
    print("|---|---|---|---|---|---|---|---|")
    failed = False
    for corner, found in results.items():
        runs = [found["noise"], found["noisy"], found["floor"]]
        failed = failed or any("error" in run for run in runs)
        cpu = sum(run.get("cpu_s", 0.0) for run in runs)
        print(f"| {corner} | {found['band']}/{found['fine']} | {found['noise']['density_a2_hz']:.3g} | "
              f"{figure(found['noisy'], 'rms_s')} | {figure(found['noisy'], 'error_s')} | "
              f"{figure(found['floor'], 'rms_s')} | {figure(found, 'net_s')} | {cpu:.0f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
