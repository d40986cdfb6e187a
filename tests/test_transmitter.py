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
