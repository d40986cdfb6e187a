import os
import shutil

import numpy as np
import pytest

from scripts import channel, spice_env, waves

STEP = 1e-12


def first_order(freq, corner):
    return 1 / (1 + 1j * freq / corner)


def bit(size=4000, start=100, width=125, edge=20):
    """A bit of unit height with linear edges, in samples (125 ps and 20 ps at 1 ps a sample)."""
    time = np.arange(size, dtype=float)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


def test_first_order_rolloff_gives_its_loss():
    freq = np.linspace(13e6, 20e9, 1500)
    assert channel.insertion_loss_db(freq, first_order(freq, 2e9)) == pytest.approx(10 * np.log10(5), abs=0.05)
    assert channel.insertion_loss_db(freq, first_order(freq, 8e9)) == pytest.approx(10 * np.log10(1.25), abs=0.05)


def test_loss_is_positive_and_not_a_voltage_ratio():
    freq = np.linspace(1e9, 8e9, 50)
    assert channel.insertion_loss_db(freq, np.full(freq.size, 0.5 + 0j)) == pytest.approx(6.02, abs=0.01)


def test_loss_outside_the_sweep_raises():
    freq = np.linspace(1e9, 3e9, 50)
    with pytest.raises(ValueError):
        channel.insertion_loss_db(freq, first_order(freq, 2e9))


@pytest.mark.parametrize("freq, s21", [
    (np.linspace(1e9, 8e9, 10), np.ones(9, dtype=complex)),
    (np.linspace(8e9, 1e9, 10), np.ones(10, dtype=complex)),
    (np.linspace(1e9, 8e9, 10), np.full(10, np.nan, dtype=complex)),
    (np.array([]), np.array([], dtype=complex)),
])
def test_garbled_spectrum_raises(freq, s21):
    with pytest.raises(ValueError):
        channel.insertion_loss_db(freq, s21)


def test_pure_delay_moves_the_pulse_later():
    freq = np.linspace(10e6, 60e9, 6000)
    s21 = 0.5 * np.exp(-2j * np.pi * freq * 200e-12)
    pulse = bit()
    output = channel.predict_pulse(freq, s21, pulse, STEP)
    time = np.arange(pulse.size, dtype=float)
    shift = waves.crossings(time, output, 0.25)[0] - waves.crossings(time, pulse, 0.5)[0]
    assert shift == pytest.approx(200, abs=0.5)
    assert output[400] == pytest.approx(0.5, abs=0.01)
    assert channel.group_delay(freq, s21) == pytest.approx(200e-12, rel=1e-6)


def test_flat_channel_keeps_the_level_between_bits():
    freq = np.linspace(10e6, 60e9, 6000)
    pulse = bit(width=2000)
    output = channel.predict_pulse(freq, np.full(freq.size, 0.9 + 0j), pulse, STEP)
    assert output[1500] == pytest.approx(0.9, abs=0.01)
    assert output[50] == pytest.approx(0.0, abs=0.01)


def test_sweep_above_the_first_bin_raises():
    freq = np.linspace(1e9, 60e9, 100)
    with pytest.raises(ValueError):
        channel.predict_pulse(freq, np.ones(freq.size, dtype=complex), bit(), STEP)


def test_align_finds_a_fractional_lag():
    pulse = bit()
    index = np.arange(pulse.size)
    late = np.interp(index - 37.4, index, pulse)
    assert channel.align(pulse, late) == pytest.approx(37.4, abs=0.1)
    assert channel.align(late, pulse) == pytest.approx(-37.4, abs=0.1)


def test_shifted_pulse_has_no_error_after_alignment():
    pulse = bit()
    assert channel.pulse_error_pct(pulse, np.roll(pulse, 115)) < 0.5


def test_scaled_pulse_is_measured_against_the_transient_peak():
    pulse = bit()
    assert channel.pulse_error_pct(pulse, 2 * pulse) == pytest.approx(100, abs=0.5)
    assert channel.pulse_error_pct(2 * pulse, pulse) == pytest.approx(50, abs=0.5)


def test_swapped_sign_is_caught():
    pulse = bit()
    assert channel.pulse_error_pct(pulse, -pulse) >= 99


@pytest.mark.parametrize("early, late", [(0.07, 0.03), (0.03, 0.07)])
def test_largest_difference_wins_in_either_order(early, late):
    pulse = bit()
    predicted = pulse.copy()
    predicted[600] += early
    predicted[2500] += late
    assert channel.pulse_error_pct(pulse, predicted) == pytest.approx(7, abs=0.2)


def test_flat_or_garbled_pulse_raises():
    with pytest.raises(ValueError):
        channel.pulse_error_pct(np.zeros(100), np.ones(100))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(bit(), bit()[:-1])
    with pytest.raises(ValueError):
        channel.pulse_error_pct(np.full(100, np.nan), np.ones(100))


def write_run(folder, gain, delay):
    """Run files of an ideal channel of flat gain and pure delay, in wrdata columns."""
    freq = np.linspace(10e6, 60e9, 6000)
    s21 = gain * np.exp(-2j * np.pi * freq * delay)
    np.savetxt(folder / channel.AC_FILE, np.column_stack([freq, s21.real, freq, s21.imag]))
    time = np.arange(0, 4e-9, 0.5e-12)
    # cosine edges, so that the sweep's 60 GHz end leaves no ringing
    source = 0.8 * (1 - np.cos(np.pi * bit(time.size, 200, 250, 80))) / 2 - 0.4
    output = gain * np.interp(time - delay, time, source + 0.4) / 2
    np.savetxt(folder / channel.TRAN_FILE, np.column_stack([time, source, time, output]))


def test_ideal_run_is_matched_by_its_own_s21(tmp_path):
    write_run(tmp_path, 0.8, 100e-12)
    result = channel.analyse_run(tmp_path)
    assert result["loss_4ghz_db"] == pytest.approx(1.94, abs=0.01)
    assert result["delay_ps"] == pytest.approx(100, abs=0.1)
    assert abs(result["lag_ps"]) < 0.5
    assert result["pulse_error_pct"] < 1
    assert result["measured"].max() == pytest.approx(0.32, abs=0.001)


def test_missing_run_files_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.analyse_run(tmp_path)


def test_garbled_run_files_raise(tmp_path):
    (tmp_path / channel.AC_FILE).write_text("1e7 0.9 1e7\n2e7 nonsense\n")
    (tmp_path / channel.TRAN_FILE).write_text("0 0 0 0\n")
    with pytest.raises(ValueError):
        channel.analyse_run(tmp_path)


def test_short_transient_raises(tmp_path):
    write_run(tmp_path, 0.8, 100e-12)
    table = np.loadtxt(tmp_path / channel.TRAN_FILE)
    np.savetxt(tmp_path / channel.TRAN_FILE, table[: table.shape[0] // 2])
    with pytest.raises(RuntimeError):
        channel.analyse_run(tmp_path)


def test_error_in_the_log_raises():
    channel.check_log("Circuit: channel bench\nNo. of Data Rows : 6000\n")
    with pytest.raises(RuntimeError):
        channel.check_log("Error on line 12 :\n")
    with pytest.raises(RuntimeError):
        channel.check_log("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")


def test_channel_deck_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(spice_env.header("tt"))
    netlist.write_text("\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    channel.run_bench(run_dir, header, netlist)
    result = channel.analyse_run(run_dir)

    loss = -20 * np.log10(np.abs(result["s21"][result["frequency"] <= 16e9]))
    assert np.all(np.diff(loss) > 0)
    assert abs(result["lag_ps"]) < 1
    assert 80 < result["delay_ps"] < 200
    assert np.isfinite(result["pulse_error_pct"])
