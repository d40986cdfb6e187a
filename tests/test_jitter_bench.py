import pathlib

import numpy as np
import pytest

from scripts import jitter_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7


def ramps(grid, rises, falls, edge=15e-12):
    points = [(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, VDD) for t in rises]
    points += [(t - edge / 2, VDD) for t in falls] + [(t + edge / 2, 0.0) for t in falls]
    points.sort()
    times, levels = zip(*points)
    return np.interp(grid, times, levels)


def clock(period=500e-12, sigma=1e-12, periods=300, seed=1, jitter_falls=True):
    """16 phases with independent gaussian period jitter, phase k rising k/16 of a period late.

    Returns the time grid, the phases, the first rise that counts and every phase's periods.
    With jitter_falls False only the rising edges move and the falls stay on the ideal grid.
    """
    rng = np.random.default_rng(seed)
    count = periods + 4
    grid = np.arange(0, (count + 2) * period, 1e-12)
    phases, spans = [], []
    for k in range(16):
        span = period + sigma * rng.standard_normal(count)
        rises = period + k * period / 16 + np.concatenate([[0.0], np.cumsum(span)])
        ideal = period + k * period / 16 + period * np.arange(count + 1)
        falls = (rises if jitter_falls else ideal) + period / 2
        phases.append(ramps(grid, rises, falls))
        spans.append(span[:periods])
    return grid, phases, period, np.array(spans)


def pooled(spans):
    return np.sqrt(np.mean((spans - spans.mean(axis=1, keepdims=True)) ** 2))


def test_known_period_jitter_comes_back():
    grid, phases, period, spans = clock(sigma=1e-12)
    found = jitter_bench.period_jitter(grid, phases, VDD / 2, period / 2, 300)
    assert found["rms_s"] == pytest.approx(pooled(spans), rel=1e-3)
    assert found["rms_s"] == pytest.approx(1e-12, rel=0.05)
    assert found["period_s"] == pytest.approx(period, rel=1e-3)
    assert len(found["phase_rms_s"]) == 16
    assert found["periods"] == 300
    assert 0.005e-12 < found["error_s"] < 0.05e-12
    for k, rms in enumerate(found["phase_rms_s"]):
        assert rms == pytest.approx(pooled(spans[k:k + 1]), rel=1e-3)


def test_clean_clock_gives_no_jitter():
    grid, phases, period, _ = clock(sigma=0.0, periods=100)
    found = jitter_bench.period_jitter(grid, phases, VDD / 2, period / 2, 100)
    assert found["rms_s"] < 1e-16 and found["error_s"] < 1e-16
    assert found["period_s"] == pytest.approx(period, rel=1e-9)


def test_doubled_period_is_not_the_same_clock():
    grid, phases, period, spans = clock(period=1000e-12, sigma=1e-12, periods=100)
    found = jitter_bench.period_jitter(grid, phases, VDD / 2, 500e-12, 100)
    assert found["period_s"] == pytest.approx(1000e-12, rel=1e-3)
    assert found["rms_s"] == pytest.approx(pooled(spans), rel=1e-3)


def test_rising_edges_are_counted_not_falling_ones():
    grid, phases, period, spans = clock(sigma=2e-12, periods=100, jitter_falls=False)
    found = jitter_bench.period_jitter(grid, phases, VDD / 2, period / 2, 100)
    assert found["rms_s"] == pytest.approx(pooled(spans), rel=1e-3)
    swapped = [VDD - phase for phase in phases]
    assert jitter_bench.period_jitter(grid, swapped, VDD / 2, period / 2, 100)["rms_s"] < 1e-16


def test_phases_out_of_order_fail():
    grid, phases, period, _ = clock(sigma=0.0, periods=20)
    swapped = phases[:3] + [phases[4], phases[3]] + phases[5:]
    with pytest.raises(ValueError, match="phase 3"):
        jitter_bench.period_jitter(grid, swapped, VDD / 2, period / 2, 20)
    with pytest.raises(ValueError):
        jitter_bench.period_jitter(grid, phases[:15], VDD / 2, period / 2, 20)


def test_too_few_periods_fail():
    grid, phases, period, _ = clock(sigma=0.0, periods=20)
    with pytest.raises(ValueError, match="rises"):
        jitter_bench.period_jitter(grid, phases, VDD / 2, period / 2, 40)
    flat = [np.full_like(grid, VDD)] * 16
    with pytest.raises(ValueError):
        jitter_bench.period_jitter(grid, flat, VDD / 2, 0.0, 20)
    with pytest.raises(ValueError):
        jitter_bench.period_jitter(grid, phases, VDD / 2, period / 2, 9)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter_bench.read_phases(tmp_path / "jitter.txt")
    with pytest.raises(ValueError):
        jitter_bench.read_phases(CASES / "jitter_garbled.txt")


def test_density_of_a_known_spectrum():
    frequency, current, output = jitter_bench.read_noise(CASES / "ring_noise_flat.txt")
    # 5 pA/rtHz with a flicker term of 1e7/f in power
    assert jitter_bench.density_at(frequency, current, 2e9) == pytest.approx(25e-24 * 1.005, rel=1e-3)
    assert jitter_bench.density_at(frequency, current, 1e6) == pytest.approx(25e-24 * 11, rel=1e-3)
    assert jitter_bench.flatness(frequency, current) < 0.11
    assert jitter_bench.flatness(frequency, current, band=(1e6, 1e10)) > 5
    with pytest.raises(ValueError):
        jitter_bench.density_at(frequency, current, 1e12)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter_bench.read_noise(tmp_path / "noise.txt")
    good = (CASES / "ring_noise_flat.txt").read_text().splitlines()
    three = tmp_path / "three.txt"
    three.write_text("\n".join(" ".join(line.split()[:3]) for line in good) + "\n")
    with pytest.raises(ValueError):
        jitter_bench.read_noise(three)
    negative = tmp_path / "negative.txt"
    row = good[10].split()
    flipped = " ".join([row[0], "-" + row[1]] + row[2:])
    negative.write_text("\n".join(good[:10] + [flipped] + good[11:]) + "\n")
    with pytest.raises(ValueError):
        jitter_bench.read_noise(negative)
    text = tmp_path / "text.txt"
    text.write_text("Error: no such vector inoise_spectrum\n")
    with pytest.raises(ValueError):
        jitter_bench.read_noise(text)


def test_held_source_has_the_density_it_was_sized_for():
    step = 1e-12
    sigma = jitter_bench.source_sigma(2e-23, step)
    assert sigma == pytest.approx(np.sqrt(1e-11), rel=1e-9)

    # one-sided periodogram of the held values, averaged over 64 records
    rng = np.random.default_rng(3)
    values = sigma * rng.standard_normal((64, 4096))
    spectrum = 2 * np.abs(np.fft.rfft(values, axis=1)) ** 2 * step / values.shape[1]
    assert spectrum[:, 1:200].mean() == pytest.approx(2e-23, rel=0.05)
    with pytest.raises(ValueError):
        jitter_bench.source_sigma(0.0, step)


def test_net_jitter_removes_the_floor_in_quadrature():
    assert jitter_bench.net_jitter(5e-13, 3e-13) == pytest.approx(4e-13)
    assert jitter_bench.net_jitter(3e-13, 5e-13) == 0.0


def test_lock_code_from_training(tmp_path):
    (tmp_path / "training.json").write_text((CASES / "jitter_training.json").read_text())
    assert jitter_bench.lock_code(tmp_path) == (4, 84)


def test_lock_code_fails_without_training(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter_bench.lock_code(tmp_path)
    (tmp_path / "training.json").write_text('{"band": 4}')
    with pytest.raises(KeyError):
        jitter_bench.lock_code(tmp_path)
    (tmp_path / "training.json").write_text('{"band": 4, "avg_code_x16": 2100}')
    with pytest.raises(ValueError):
        jitter_bench.lock_code(tmp_path)
    (tmp_path / "training.json").write_text('{"band": 4, "avg_code_x16": ')
    with pytest.raises(ValueError):
        jitter_bench.lock_code(tmp_path)


def test_code_levels_follow_the_band_thermometer():
    lines = jitter_bench.code_levels(4, 84, VDD).splitlines()
    assert "vleg3 leg3 0 0.7" in lines and "vlegb3 legb3 0 0" in lines
    assert "vleg4 leg4 0 0" in lines and "vlegb4 legb4 0 0.7" in lines
    fine = [line for line in lines if line.startswith("vfine")]
    assert [line.split()[-1] for line in fine] == ["0", "0", "0.7", "0", "0.7", "0", "0.7"]
    assert all(line.split()[-1] == "0" for line in jitter_bench.code_levels(0, 0, VDD).splitlines()
               if line.startswith("vleg") and not line.startswith("vlegb"))


def test_jitter_case_counts_periods_and_sets_the_seed():
    text, begin = jitter_bench.jitter_case(4, 84, VDD, 7, 2.5e-6, 100, noise_step_ps=4.0, step_ps=2.0)
    assert "set rndseed=7" in text
    assert "noise_step=4.000000e-12 noise_sigma=2.500000e-06" in text
    assert ".tran 2p" in text
    stop = float(text.split(".tran")[1].split()[1])
    assert stop - begin == pytest.approx(102 * jitter_bench.PERIOD_BOUND_PS * 1e-12)
    with pytest.raises(ValueError):
        jitter_bench.jitter_case(4, 84, VDD, 7, 2.5e-6, 100, noise_step_ps=4.0, step_ps=4.0)
    with pytest.raises(ValueError):
        jitter_bench.jitter_case(4, 84, VDD, 0, 2.5e-6, 100)


def test_source_spread_catches_a_stuck_or_silent_source():
    log = ("source0_mean = 1.0e-08\nsource0_rms = 2.0e-06\n"
           "source15_mean = -3.0e-08\nsource15_rms = 1.9e-06\n")
    spread = jitter_bench.source_spread(log, 2.0e-6)
    assert spread[0] == pytest.approx(2.0e-6, rel=1e-4) and spread[15] == pytest.approx(1.9e-6, rel=1e-3)
    stuck = "source0_mean = 2.0e-06\nsource0_rms = 2.0e-06\n"
    with pytest.raises(ValueError, match="source 0"):
        jitter_bench.source_spread(stuck, 2.0e-6)
    with pytest.raises(ValueError):
        jitter_bench.source_spread(log, 4.0e-6)
    with pytest.raises(ValueError):
        jitter_bench.source_spread(log, 0.0)
    assert jitter_bench.source_spread("source0_mean = 0\nsource0_rms = 0\n", 0.0) == {0: 0.0}
    with pytest.raises(ValueError):
        jitter_bench.source_spread("source0_mean = 0\n", 0.0)
    with pytest.raises(ValueError):
        jitter_bench.source_spread("", 2.0e-6)


def test_lock_code_from_blocks_without_training(tmp_path):
    # band 0 is 510 ps at fine 64 and band 1 478 ps, so band 0 is nearer 500 ps; 500 ps lies
    # 20/60 of the way from fine 0 to fine 127
    (tmp_path / "blocks.json").write_text((CASES / "jitter_blocks.json").read_text())
    assert jitter_bench.lock_code(tmp_path) == (0, 42)
