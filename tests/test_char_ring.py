import numpy as np
import pytest

from scripts import char_ring


def sine(frequency, stop=6e-9, points=24001, phase=0.0):
    time = np.linspace(0, stop, points)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time + phase)


def square(period, duty, delay, stop=6e-9, points=60001, edge=20e-12):
    """Trapezoid clock rising at delay + n*period and falling duty*period later."""
    time = np.linspace(0, stop, points)
    place = np.mod(time - delay, period)
    rising = np.clip(place / edge, 0, 1)
    falling = np.clip((place - duty * period) / edge, 0, 1)
    return time, 0.7 * (rising - falling)


def test_period_of_a_known_sine():
    time, value = sine(2e9)
    period, _ = char_ring.period_from_crossings(time, value, 0.35, 1e-9)
    assert period == pytest.approx(500e-12, rel=1e-4)


def test_half_frequency_reads_twice_the_period():
    time, value = sine(1e9)
    period, _ = char_ring.period_from_crossings(time, value, 0.35, 1e-9)
    assert period == pytest.approx(1000e-12, rel=1e-4)
    time, value = sine(2e9)
    assert char_ring.period_from_crossings(time, value, 0.35, 1e-9, periods=4)[0] == pytest.approx(500e-12, rel=1e-4)


def test_rising_edge_is_reported_not_the_falling_one():
    time, value = square(500e-12, 0.3, 100e-12)
    period, first = char_ring.period_from_crossings(time, value, 0.35, 1e-9)
    assert period == pytest.approx(500e-12, rel=1e-4)
    assert first == pytest.approx(1.1e-9 + 10e-12, abs=0.5e-12)


def test_halves_of_a_differential_sine():
    time, true = sine(2e9)
    complement = 0.7 - true
    period, first = char_ring.period_from_halves(time, true, complement, 0.35, 1e-9)
    assert period == pytest.approx(500e-12, rel=1e-4)
    assert first == pytest.approx(1e-9, abs=0.5e-12)
    time, true = sine(1e9)
    assert char_ring.period_from_halves(time, true, 0.7 - true, 0.35, 1e-9)[0] == pytest.approx(1e-9, rel=1e-4)


def test_halves_use_rising_edges_of_both_sides():
    # with 30% duty the falling edge of the true side is 150 ps after its rise, not 250 ps
    time, true = square(500e-12, 0.3, 100e-12)
    _, complement = square(500e-12, 0.3, 350e-12)
    period, _ = char_ring.period_from_halves(time, true, complement, 0.35, 1e-9)
    assert period == pytest.approx(500e-12, rel=1e-4)
    _, skewed = square(500e-12, 0.3, 250e-12)
    period, _ = char_ring.period_from_halves(time, true, skewed, 0.35, 1e-9)
    assert period == pytest.approx(300e-12, rel=1e-4)


def test_missing_or_garbled_waves_raise():
    time, value = sine(2e9)
    with pytest.raises(ValueError):
        char_ring.period_from_crossings(time, value[:-1], 0.35, 0)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        char_ring.period_from_crossings(time, broken, 0.35, 0)
    with pytest.raises(ValueError):
        char_ring.period_from_crossings(time, np.full_like(time, 0.7), 0.35, 0)
    with pytest.raises(ValueError):
        char_ring.period_from_crossings(time, value, 0.35, 5.8e-9)
    with pytest.raises(ValueError):
        char_ring.period_from_crossings(time[::-1], value, 0.35, 0)
    with pytest.raises(ValueError):
        char_ring.period_from_halves(time, value, np.zeros_like(value), 0.35, 0)
    with pytest.raises(ValueError):
        char_ring.period_from_halves(time, value, value, 0.35, 5.9e-9)


def test_phase_errors_of_known_edges():
    period = 500e-12
    offsets = np.zeros(16)
    offsets[3], offsets[10] = 1.5e-12, -2e-12
    rises = [np.array([k * period / 16 + offsets[k] + n * period for n in range(3)]) for k in range(16)]
    errors = char_ring.phase_errors(rises, period, period - 1e-12)
    assert errors[3] == pytest.approx(1.5e-12, abs=1e-15)
    assert errors[10] == pytest.approx(-2e-12, abs=1e-15)
    assert max(abs(e) for i, e in enumerate(errors) if i not in (3, 10)) < 1e-15


def test_phase_errors_reject_missing_phases():
    rises = [np.array([k * 31.25e-12]) for k in range(16)]
    with pytest.raises(ValueError):
        char_ring.phase_errors(rises[:15], 500e-12, 0)
    with pytest.raises(ValueError):
        char_ring.phase_errors(rises, 500e-12, 100e-12)
    with pytest.raises(ValueError):
        char_ring.phase_errors(rises, float("nan"), 0)


def test_nearest_point_in_both_orders():
    table = [[520.0, 540.0], [498.0, 530.0]]
    assert char_ring.nearest_point(table, 500.0) == (1, 0)
    assert char_ring.nearest_point([row[::-1] for row in table[::-1]], 500.0) == (0, 1)
    with pytest.raises(ValueError):
        char_ring.nearest_point([[500.0, float("nan")]], 500.0)
    with pytest.raises(ValueError):
        char_ring.nearest_point([], 500.0)


def test_codes_outside_their_width_raise():
    assert char_ring.code_bits(5, 3) == [1, 0, 1]
    for code in (-1, 128, 2.5):
        with pytest.raises(ValueError):
            char_ring.code_bits(code, 7)


def test_deck_loads_every_phase():
    deck = char_ring.ring_deck("h.spice", "n.spice", 3, [0, 127], [0.0, 1000.0], 2000.0, 0.7, True)
    assert deck.startswith("* ring at band 3")
    assert sum(line.endswith("phase_buffer") for line in deck.splitlines()) == 16
    assert sum(" sampler" in line for line in deck.splitlines() if line.startswith("xsampler")) == 16
    assert "vfine6 finesource6 0 pwl(0.000000e+00 0 1.000000e-09 0 1.020000e-09 0.7)" in deck
    assert "vband1 bandsource1 0 pwl(0.000000e+00 0.7)" in deck
    plain = char_ring.ring_deck("h.spice", "n.spice", 3, [64], [0.0], 2000.0, 0.7, False)
    assert "xsampler" not in plain


def test_period_from_the_earliest_phase_pair():
    time = np.linspace(0, 3e-9, 30001)
    phases = [0.35 - 0.35 * np.cos(2 * np.pi * 2e9 * time - 2 * np.pi * k / 16) for k in range(16)]
    period, first = char_ring.period_from_phases(time, phases, 0.35, 1.01e-9)
    assert period == pytest.approx(500e-12, rel=1e-4)
    # phase k rises at 125 ps + k * 31.25 ps, so phase 13 is the first after 1.01 ns
    assert first == pytest.approx(1.03125e-9, abs=1e-12)
    with pytest.raises(ValueError):
        char_ring.period_from_phases(time, phases[:8], 0.35, 1e-9)
