import numpy as np
import pytest

from scripts import transmitter


def test_edges_sit_on_bit_boundaries():
    points = transmitter.pwl_points([0, 1, 1, 0], start_ps=100.0)
    assert points[:3] == [(0.0, 0.0), (100.0, 0.0), (120.0, -0.2)]
    assert points[3] == (225.0, -0.2)
    assert points[4] == (245.0, 0.2)
    assert points[5] == (475.0, 0.2)
    assert points[6] == (495.0, -0.2)


def test_swing_and_polarity():
    points = transmitter.pwl_points([1, 0], swing_v=0.1)
    assert points[2][1] == pytest.approx(0.1)
    assert points[-1][1] == pytest.approx(-0.1)


def test_bad_bits_raise():
    with pytest.raises(ValueError):
        transmitter.pwl_points([0, 2, 1])
    with pytest.raises(ValueError):
        transmitter.pwl_points([])
    with pytest.raises(ValueError):
        transmitter.pwl_points([0, 1], edge_ps=200.0)
    with pytest.raises(ValueError):
        transmitter.pwl_points([0, 1], start_ps=0.0)


def test_every_bit_marks_boundaries_without_moving_the_wave():
    bits = [0, 1, 1, 1, 0]
    plain = transmitter.pwl_points(bits, start_ps=100.0)
    marked = transmitter.pwl_points(bits, start_ps=100.0, every_bit=True)
    assert (350.0, 0.2) in marked and (475.0, 0.2) in marked
    assert len(marked) == len(plain) + 2
    times = np.arange(0.0, 800.0, 0.5)
    wave = lambda points: np.interp(times, *zip(*points))
    assert np.allclose(wave(plain), wave(marked))
    assert all(b > a for (a, _), (b, _) in zip(marked, marked[1:]))
