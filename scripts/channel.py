#!/usr/bin/env python3
"""Channel bench: insertion loss at 4 GHz and the single-bit pulse against the FFT of S21."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from scripts import spice_env, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "channel.sp"
MODEL = ROOT / "benches" / "channel_model.sp"
AC_FILE = "channel_ac.txt"
TRAN_FILE = "channel_tran.txt"
LOSS_FREQUENCY = 4e9
STEP = 1e-12
TRAN_STOP = 4e-9
RECORD = 8e-9
LOG_FAULTS = re.compile(r"\berror\b|abort|singular|too small|unable to|could not|unknown", re.I)


def _spectrum(freq, s21):
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size < 2:
        raise ValueError("frequency and S21 must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ValueError("frequency or S21 is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(s21 == 0):
        raise ValueError("S21 has a zero")
    return freq, s21


def _waveform(name, value):
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or value.size < 4 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name} must be a finite vector of four points or more")
    return value


def insertion_loss_db(freq, s21, at=LOSS_FREQUENCY):
    """Loss in dB (positive) at one frequency, interpolated in dB between sweep points."""
    freq, s21 = _spectrum(freq, s21)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(-np.interp(at, freq, 20 * np.log10(np.abs(s21))))


def group_delay(freq, s21, at=LOSS_FREQUENCY):
    """Group delay in seconds at one frequency, from the slope of the unwrapped phase."""
    freq, s21 = _spectrum(freq, s21)
    slope = -np.gradient(np.unwrap(np.angle(s21)), 2 * np.pi * freq)
    return float(np.interp(at, freq, slope))


def predict_pulse(freq, s21, pulse, step):
    """Channel output for a pulse sampled every step, by FFT with S21 applied."""
    freq, s21 = _spectrum(freq, s21)
    pulse = _waveform("pulse", pulse)
    bins = np.fft.rfftfreq(pulse.size, step)
    if freq[0] > bins[1]:
        raise ValueError("the sweep must start below the first FFT bin")

    magnitude = np.interp(bins, freq, np.abs(s21), right=0.0)
    phase = np.interp(bins, freq, np.unwrap(np.angle(s21)))
    response = magnitude * np.exp(1j * phase)

    # the record is far shorter than the coupling time constant, so the DC bin takes
    # the gain at the lowest swept frequency and no phase
    response[bins < freq[0]] = np.abs(s21[0])

    return np.fft.irfft(np.fft.rfft(pulse) * response, pulse.size)


def align(reference, signal):
    """Lag in samples (fractional) by which signal trails reference, from the cross-correlation peak."""
    reference = _waveform("reference", reference)
    signal = _waveform("signal", signal)
    if reference.size != signal.size:
        raise ValueError("reference and signal differ in length")
    size = 2 * reference.size
    correlation = np.fft.irfft(np.fft.rfft(signal, size) * np.conj(np.fft.rfft(reference, size)), size)
    peak = int(np.argmax(correlation))
    before, at, after = correlation[peak - 1], correlation[peak], correlation[(peak + 1) % size]
    curvature = before - 2 * at + after
    fraction = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    lag = peak + fraction
    return lag - size if lag > size / 2 else lag


def pulse_error_pct(measured, predicted):
    """Largest difference after alignment, in percent of the measured pulse peak."""
    measured = _waveform("measured pulse", measured)
    predicted = _waveform("predicted pulse", predicted)
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise ValueError("measured pulse is flat")
    lag = align(measured, predicted)
    index = np.arange(predicted.size)
    aligned = np.interp(index + lag, index, predicted, left=predicted[0], right=predicted[-1])
    return float(100 * np.max(np.abs(measured - aligned)) / peak)


def check_log(text):
    """Raise on any sign of a failed ngspice run."""
    faults = [line for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise RuntimeError("ngspice reported: " + " | ".join(faults[:5]))


def write_deck(run_dir, header, netlist):
    text = BENCH.read_text()
    includes = {"header.spice": header, "cells.spice": netlist, "channel_model.sp": MODEL}
    for name, path in includes.items():
        line = f".include {name}"
        if line not in text.splitlines():
            raise RuntimeError(f"{BENCH} has no line '{line}'")
        text = text.replace(line, f'.include "{pathlib.Path(path).resolve()}"')
    deck = pathlib.Path(run_dir) / "deck.sp"
    deck.write_text(text)
    return deck


def run_bench(run_dir, header, netlist):
    run_dir = pathlib.Path(run_dir)
    deck = write_deck(run_dir, header, netlist)
    spice_env.spiceinit(run_dir)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {run_dir / 'ngspice.log'}")
    check_log(log)


def analyse_run(run_dir):
    """Loss, pulse error and the waveforms behind them, from the files of a finished run."""
    run_dir = pathlib.Path(run_dir)
    freq, (s21_real, s21_imag) = waves.read_wrdata(run_dir / AC_FILE, 2)
    s21 = s21_real + 1j * s21_imag
    time, (source, output) = waves.read_wrdata(run_dir / TRAN_FILE, 2)
    if time[-1] < 0.99 * TRAN_STOP:
        raise RuntimeError(f"the transient stopped at {time[-1] * 1e9:.3f} ns")

    # zeros level removed, matched-load input is half the source voltage
    grid = np.arange(0.0, time[-1] + STEP / 2, STEP)
    if grid[-1] > time[-1]:
        grid = grid[:-1]
    source = waves.sample_at(time, source, grid)
    output = waves.sample_at(time, output, grid)
    measured = output - output[0]
    stimulus = np.zeros(max(int(round(RECORD / STEP)), 2 * grid.size))
    stimulus[:grid.size] = (source - source[0]) / 2
    predicted = predict_pulse(freq, s21, stimulus, STEP)[:grid.size]

    return {
        "frequency": freq,
        "s21": s21,
        "time": grid,
        "measured": measured,
        "predicted": predicted,
        "loss_4ghz_db": insertion_loss_db(freq, s21),
        "pulse_error_pct": pulse_error_pct(measured, predicted),
        "lag_ps": float(align(measured, predicted) * STEP * 1e12),
        "delay_ps": group_delay(freq, s21) * 1e12,
    }


def measure_channel(run_dir, header, netlist, **options):
    run_bench(run_dir, header, netlist)
    result = analyse_run(run_dir)
    return {"loss_4ghz_db": result["loss_4ghz_db"], "pulse_error_pct": result["pulse_error_pct"]}


def main():
    """Under signoff the run folder, header and netlist come from its environment; by hand, --out."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder, when run outside signoff")
    args = parser.parse_args()

    if "SIGNOFF_DIR" in os.environ:
        out = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    else:
        if not args.out:
            parser.error("--out is required outside signoff")
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        header = out / "header.spice"
        netlist = out / "cells.spice"
        header.write_text(spice_env.header(args.corner))
        netlist.write_text("\n")
    run_dir = out / "run"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir()

    result = measure_channel(run_dir, header, netlist)
    print(f"loss_4ghz_db = {result['loss_4ghz_db']:.3f}")
    print(f"pulse_error_pct = {result['pulse_error_pct']:.3f}")


if __name__ == "__main__":
    main()
