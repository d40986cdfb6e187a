import numpy as np
import pytest

from scripts import waves


def test_rising_crossings_give_the_frequency():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 2e9 * time)
    rise = waves.crossings(time, value, 0.0, "rise")
    assert np.mean(np.diff(rise)) == pytest.approx(0.5e-9, rel=1e-4)
    assert rise[0] == pytest.approx(0.5e-9, abs=1e-12)


def test_falling_edges_are_not_rising_edges():
    time = np.linspace(0, 2e-9, 4001)
    value = np.sin(2 * np.pi * 1e9 * time)
    fall = waves.crossings(time, value, 0.0, "fall")
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert len(waves.crossings(time, value, 0.0, "both")) == 4


def test_interpolation_between_points():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert waves.crossings(time, value, 0.25)[0] == pytest.approx(1.25)


def test_bad_inputs_raise(tmp_path):
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0], 0.5)
    with pytest.raises(ValueError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-12 x\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(bad, 1)


def test_wrdata_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    time, data = waves.read_wrdata(good, 2)
    assert data.shape == (2, 2) and data[1, 1] == pytest.approx(0.4)
    with pytest.raises(ValueError):
        waves.read_wrdata(good, 1)
    with pytest.raises(ValueError):
        waves.sample_at(time, data[0], [2e-12])
