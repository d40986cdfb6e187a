import numpy as np
import pytest

from scripts import ring_bench


def ring_phases(period, stop=4e-9, points=40001, delay=0.0):
    """16 phases of an ideal ring, phase k rising at delay + k*T/16 + n*T."""
    time = np.linspace(0, stop, points)
    phases = [0.35 - 0.35 * np.cos(2 * np.pi * (time - delay) / period - 2 * np.pi * k / 16 + np.pi / 2)
              for k in range(16)]
    return time, phases


def test_period_in_window_of_a_known_ring():
    time, phases = ring_phases(500e-12)
    period = ring_bench.period_in_window(time, phases, 0.35, 1e-9, 2e-9)
    assert period == pytest.approx(500e-12, rel=1e-4)
    time, phases = ring_phases(1000e-12)
    assert ring_bench.period_in_window(time, phases, 0.35, 1e-9, 3e-9) == pytest.approx(1e-9, rel=1e-4)


def test_period_in_window_needs_two_rises_inside():
    time, phases = ring_phases(500e-12)
    with pytest.raises(ValueError):
        ring_bench.period_in_window(time, phases, 0.35, 1e-9, 1.45e-9)
    with pytest.raises(ValueError):
        ring_bench.period_in_window(time, phases[:8], 0.35, 1e-9, 2e-9)
    flat = [np.full_like(time, 0.7)] * 16
    with pytest.raises(ValueError):
        ring_bench.period_in_window(time, flat, 0.35, 1e-9, 2e-9)


def test_period_in_window_ignores_duty_cycle_and_skew():
    # the complements run 50 ps late and every phase is high for 30% only
    time, phases = ring_phases(500e-12)
    _, late = ring_phases(500e-12, delay=50e-12)
    skewed = [np.where(p > 0.35 + 0.35 * np.cos(0.3 * np.pi), 0.7, 0.0) for p in phases[:8] + late[8:]]
    period = ring_bench.period_in_window(time, skewed, 0.35, 1.0e-9, 2e-9)
    assert period == pytest.approx(500e-12, rel=1e-3)


def test_period_in_window_uses_rising_edges_only():
    # a train of 100 ps pulses every 500 ps: rising to rising is 500 ps, rising to falling 100 ps
    time = np.linspace(0, 4e-9, 40001)
    pulse = np.where(np.mod(time, 500e-12) < 100e-12, 0.7, 0.0)
    period = ring_bench.period_in_window(time, [pulse] * 16, 0.35, 0.9e-9, 2e-9)
    assert period == pytest.approx(500e-12, rel=1e-3)


def test_phase_errors_of_known_edges():
    period = 500e-12
    offsets = np.zeros(16)
    offsets[5], offsets[12] = 2.5e-12, -1e-12
    rises = [np.array([k * period / 16 + offsets[k] + n * period for n in range(3)]) for k in range(16)]
    errors = ring_bench.phase_errors(rises, period, period - 1e-12)
    assert errors[5] == pytest.approx(2.5e-12, abs=1e-15)
    assert errors[12] == pytest.approx(-1e-12, abs=1e-15)
    assert max(abs(e) for i, e in enumerate(errors) if i not in (5, 12)) < 1e-15
    with pytest.raises(ValueError):
        ring_bench.phase_errors(rises[:15], period, 0)
    with pytest.raises(ValueError):
        ring_bench.phase_errors(rises, period, 10e-9)


def test_started_sees_a_full_swing_only():
    time, phases = ring_phases(500e-12)
    assert ring_bench.started(time, phases, 0.7, 0.5e-9, 2e-9)
    stuck = phases[:3] + [np.full_like(time, 0.7)] + phases[4:]
    assert not ring_bench.started(time, stuck, 0.7, 0.5e-9, 2e-9)
    small = phases[:3] + [0.35 + 0.2 * (phases[3] - 0.35)] + phases[4:]
    assert not ring_bench.started(time, small, 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        ring_bench.started(time, phases, 0.7, 5e-9, 6e-9)


def test_coverage_joins_bands_to_the_target():
    bands = [(1.7, 1.95), (1.9, 2.05), (2.0, 2.2), (2.3, 2.5)]
    assert ring_bench.coverage(bands) == (1.7, 2.2)
    assert ring_bench.coverage(bands[::-1]) == (1.7, 2.2)
    # fine 127 first in each pair, as the bench hands them over
    assert ring_bench.coverage([(b, a) for a, b in bands]) == (1.7, 2.2)


def test_coverage_stops_at_a_gap_and_misses_an_uncovered_target():
    assert ring_bench.coverage([(1.7, 1.85), (1.95, 2.15)]) == (1.95, 2.15)
    assert ring_bench.coverage([(1.95, 2.15), (1.7, 1.85)]) == (1.95, 2.15)
    assert ring_bench.coverage([(1.7, 1.95), (2.05, 2.3)]) == (2.0, 2.0)
    with pytest.raises(ValueError):
        ring_bench.coverage([(1.7, float("nan"))])
    with pytest.raises(ValueError):
        ring_bench.coverage([(1.7,)])


def test_overlaps_in_both_orders():
    bands = [(1.0, 1.2), (1.15, 1.35)]
    assert ring_bench.overlaps_pct(bands) == [pytest.approx(25.0)]
    assert ring_bench.overlaps_pct(bands[::-1]) == [pytest.approx(25.0)]
    assert ring_bench.overlaps_pct([(1.0, 1.2), (1.3, 1.5)]) == [pytest.approx(-50.0)]


def test_fine_steps_of_known_periods():
    periods = {10: 476.0, 11: 476.952, 12: 477.5, 13: 477.4}
    steps = ring_bench.fine_steps_pct(periods)
    assert steps[0] == pytest.approx(0.2, abs=1e-4)
    assert steps[1] == pytest.approx(100 * 0.548 / 476.952)
    assert steps[2] < 0
    shuffled = {13: 477.4, 11: 476.952, 12: 477.5, 10: 476.0}
    assert ring_bench.fine_steps_pct(shuffled) == steps


def test_fine_steps_outside_the_window_are_left_out():
    # 540 ps is 1.85 GHz and 450 ps is 2.22 GHz
    periods = {0: 450.0, 1: 451.0, 2: 540.0, 3: 541.0, 4: 499.0, 5: 500.0}
    steps = ring_bench.fine_steps_pct(periods)
    assert len(steps) == 2
    assert steps[1] == pytest.approx(100 / 499.0)
    with pytest.raises(ValueError):
        ring_bench.fine_steps_pct({0: 500.0, 1: -1.0})


def test_window_codes_from_band_ends():
    # 0.4 ps a code from 450 ps; 476.19 ps (2.1 GHz) is code 65.5, 526.3 ps (1.9 GHz) code 190
    codes = ring_bench.window_codes(450.0, 450.0 + 0.4 * 127)
    assert codes.start == 62 and codes.stop == 128
    assert len(ring_bench.window_codes(300.0, 330.0)) == 0
    assert len(ring_bench.window_codes(600.0, 700.0)) == 0
    with pytest.raises(ValueError):
        ring_bench.window_codes(500.0, 480.0)


def test_case_sets_codes_start_and_state():
    segments = [(0.0, 0, 64), (1000.0, 5, 3), (2000.0, 5, 4)]
    text = ring_bench.case_text(segments, 0.7, "equal", False, 3000.0)
    assert ".param samplers=0" in text
    assert "vband0 bandsource0 0 pwl(0.000000e+00 0 1.000000e-09 0 1.020000e-09 0.7)" in text
    assert "vband1 bandsource1 0 pwl(0.000000e+00 0)" in text
    assert "vfine6 finesource6 0 pwl(0.000000e+00 0.7 1.000000e-09 0.7 1.020000e-09 0)" in text
    assert "vfine2 finesource2 0 pwl(0.000000e+00 0 2.000000e-09 0 2.020000e-09 0.7)" in text
    assert "vstart startsource 0 pwl(0.000000e+00 0.7 1.000000e-10 0.7 1.200000e-10 0)" in text
    assert ".ic v(ph0)=0 v(ph1)=0.7 v(ph2)=0" in text
    other = ring_bench.case_text(segments[:1], 0.7, "differential", True, 500.0)
    assert ".param samplers=1" in other
    assert "v(ph7)=0.7 v(ph8)=0 " in other


def test_case_refuses_bad_segments():
    with pytest.raises(ValueError):
        ring_bench.case_text([(10.0, 0, 64)], 0.7, "equal", False, 500.0)
    with pytest.raises(ValueError):
        ring_bench.case_text([(0.0, 0, 64), (10.0, 0, 1)], 0.7, "equal", False, 500.0)
    with pytest.raises(ValueError):
        ring_bench.case_text([(0.0, 0, 128)], 0.7, "equal", False, 500.0)
    with pytest.raises(ValueError):
        ring_bench.case_text([(0.0, 8, 0)], 0.7, "equal", False, 500.0)
    with pytest.raises(KeyError):
        ring_bench.case_text([(0.0, 0, 0)], 0.7, "running", False, 500.0)


def test_equal_node_state_holds_both_outputs_of_each_stage_alike():
    state = ring_bench.STATES["equal"]
    # stage k drives ph(k) and ph(k+8) for even k, ph(k+8) and ph(k) for odd k
    assert all(state[k] == state[k + 8] for k in range(8))
    differential = ring_bench.STATES["differential"]
    assert all(differential[k] != differential[k + 8] for k in range(8))


def test_cells_opened_by_a_code_change():
    assert ring_bench.cells_off(31, 32) == 31
    assert ring_bench.cells_off(32, 31) == 32
    assert ring_bench.cells_off(32, 33) == 0
    assert ring_bench.cells_off(64, 0) == 64
    assert ring_bench.cells_off(127, 0) == 127
    assert ring_bench.cells_off(5, 6) == 1


def test_plan_settles_longer_after_a_carry():
    holds = [700.0] * 3
    _, plain, _ = ring_bench.plan([(2, 64), (2, 65), (2, 66)], holds, 800.0)
    _, carry, _ = ring_bench.plan([(2, 64), (2, 63), (2, 64)], holds, 800.0)
    settle = [begin - end for (begin, _), (_, end) in zip(plain[1:], plain[:-1])]
    after = [begin - end for (begin, _), (_, end) in zip(carry[1:], carry[:-1])]
    # 64 to 65 opens nothing and 65 to 66 one cell; 64 to 63 opens 64 cells and 63 to 64 63
    assert after[0] - settle[0] == pytest.approx(64 * ring_bench.SETTLE_PER_CELL_PS)
    assert after[1] - settle[1] == pytest.approx(62 * ring_bench.SETTLE_PER_CELL_PS)
    assert all(end - begin == pytest.approx(700.0 * (1 - 0.25 / ring_bench.HOLD)) for begin, end in plain)


def test_extension_runs_on_while_the_edge_is_inside_the_window():
    # 500 ps is 2 GHz, 540 ps 1.85 GHz, 470 ps 2.13 GHz
    assert ring_bench.extension({40: 500.0, 41: 501.0}) == list(range(24, 40)) + list(range(42, 58))
    assert ring_bench.extension({40: 470.0, 41: 540.0}) == []
    assert ring_bench.extension({0: 500.0, 1: 540.0}) == []
    assert ring_bench.extension({120: 470.0, 127: 500.0}) == []
    assert ring_bench.extension({118: 470.0, 120: 500.0}) == list(range(121, 128))
    with pytest.raises(ValueError):
        ring_bench.extension({})
