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
    assert ".tran 3p 3.000000e-09 0 3p uic" in text
    other = ring_bench.case_text(segments[:1], 0.7, "differential", True, 500.0, step_ps=4.0)
    assert ".param samplers=1" in other
    assert ".tran 4p 5.000000e-10 0 4p uic" in other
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
    assert all(end - begin == pytest.approx(700.0 * (1 - ring_bench.SETTLE / ring_bench.HOLD)) for begin, end in plain)


def test_plan_waits_for_the_band_decoder():
    holds = [700.0] * 3
    _, same, _ = ring_bench.plan([(2, 64), (2, 65), (2, 66)], holds, 800.0)
    _, moved, _ = ring_bench.plan([(2, 64), (3, 65), (3, 66)], holds, 800.0)
    # the first point leaves the reset band 0 in both, the second changes band only in moved
    assert moved[0][0] - same[0][0] == pytest.approx(0.0)
    assert (moved[1][0] - moved[0][1]) - (same[1][0] - same[0][1]) == pytest.approx(ring_bench.BAND_SETTLE_PS)
    assert (moved[2][0] - moved[1][1]) == pytest.approx(same[2][0] - same[1][1])


def test_extension_runs_on_while_the_edge_is_inside_the_window():
    # 500 ps is 2 GHz, 540 ps 1.85 GHz, 470 ps 2.13 GHz
    assert ring_bench.extension({40: 500.0, 41: 501.0}) == list(range(24, 40)) + list(range(42, 58))
    assert ring_bench.extension({40: 470.0, 41: 540.0}) == []
    assert ring_bench.extension({0: 500.0, 1: 540.0}) == []
    assert ring_bench.extension({120: 470.0, 127: 500.0}) == []
    assert ring_bench.extension({118: 470.0, 120: 500.0}) == list(range(121, 128))
    with pytest.raises(ValueError):
        ring_bench.extension({})



def linear_bands(fastest, ratios, span):
    """(fine 0, fine 127) periods, slowest band first, each band spanning span of its period.

    ratios are the steps from each band to the next faster one.
    """
    periods = [fastest]
    for ratio in reversed(ratios):
        periods.insert(0, periods[0] * ratio)
    return [(period, period * (1 + span)) for period in periods]


def moves_by_start(moves):
    return {(band, direction): (landing, clearance) for band, direction, landing, clearance in moves}


def test_landing_clearance_of_linear_bands():
    # three bands 10% apart and 20% wide, from 1.64 to 2.38 GHz
    moves = moves_by_start(ring_bench.landing_clearances(linear_bands(420.0, [1.1, 1.1], 0.2)))
    assert set(moves) == {(0, "up"), (1, "down"), (1, "up"), (2, "down")}
    # up: 1.1 (1 + 0.2 * 16 / 127) = 1 + 0.2 c / 127 at c = 81.10
    # down: (1 + 0.2 * 111 / 127) / 1.1 = 1 + 0.2 c / 127 at c = 43.18
    for key in ((0, "up"), (1, "up")):
        assert moves[key][0] == pytest.approx(81.10, abs=0.01)
        assert moves[key][1] == pytest.approx(29.90, abs=0.01)
    for key in ((1, "down"), (2, "down")):
        assert moves[key][0] == pytest.approx(43.18, abs=0.01)
        assert moves[key][1] == pytest.approx(27.18, abs=0.01)


def test_landing_clearance_picks_the_worst_move_in_both_orders():
    # a 14% step leaves 3.39 codes after the move down, a 5% step far more
    wide_first = ring_bench.landing_clearances(linear_bands(430.0, [1.14, 1.05], 0.2))
    wide_last = ring_bench.landing_clearances(linear_bands(430.0, [1.05, 1.14], 0.2))
    for moves, band in ((wide_first, 1), (wide_last, 2)):
        worst = min(moves, key=lambda move: move[3])
        assert worst[:2] == (band, "down")
        assert worst[3] == pytest.approx(3.39, abs=0.01)
        assert moves_by_start(moves)[(band - 1, "up")][1] == pytest.approx(3.86, abs=0.01)


def test_landing_clearance_leaves_out_bands_outside_the_window():
    # a band from 1.0 to 1.2 GHz joins no move
    table = [(1e3 / 1.2, 1e3 / 1.0)] + linear_bands(420.0, [1.1, 1.1], 0.2)
    assert {move[0] for move in ring_bench.landing_clearances(table)} == {1, 2, 3}


def test_landing_clearance_uses_measured_codes():
    table = linear_bands(420.0, [1.1, 1.1], 0.2)
    slow = table[1][0]
    # band 1 measured 1% slow at code 16: the move up lands further up band 2
    moves = moves_by_start(ring_bench.landing_clearances(table, {1: {16: slow * (1 + 0.2 * 16 / 127) * 1.01}}))
    assert moves[(1, "up")][0] == pytest.approx(127 / 0.2 * (1.1 * 1.01 * (1 + 0.2 * 16 / 127) - 1), abs=0.01)
    # and the move up from band 0 meets band 1's raised line below its straight one
    assert moves[(0, "up")][0] < 81.0
    # band 1 measured 0.5% slow at codes 40 and 50: the move down from band 2 lands between
    # fine 0 and the measured code 40, on the straight line joining them
    shifted = slow * (1 + 0.2 * 40 / 127) * 1.005
    target = slow / 1.1 * (1 + 0.2 * 111 / 127)
    measured = {1: {40: shifted, 50: slow * (1 + 0.2 * 50 / 127) * 1.005}}
    moves = moves_by_start(ring_bench.landing_clearances(table, measured))
    assert moves[(2, "down")][0] == pytest.approx(40 * (target - slow) / (shifted - slow), abs=0.01)
    assert moves[(2, "down")][0] == pytest.approx(39.82, abs=0.01)


def test_landing_outside_the_bank_runs_past_its_ends():
    # bands 30% apart: the move up from band 0 lands beyond fine 127 of band 1
    moves = moves_by_start(ring_bench.landing_clearances([(650.0, 780.0), (500.0, 600.0)], low_ghz=1.5))
    assert moves[(0, "up")][0] == pytest.approx(127 / 0.2 * (1.3 * (1 + 0.2 * 16 / 127) - 1), abs=0.01)
    assert moves[(0, "up")][0] > 127 and moves[(0, "up")][1] < 0
    assert moves[(1, "down")][0] < 0


def test_landing_clearance_refuses_bad_input():
    table = linear_bands(420.0, [1.1, 1.1], 0.2)
    with pytest.raises(ValueError):
        ring_bench.landing_clearances(table[:1])
    with pytest.raises(ValueError):
        ring_bench.landing_clearances([table[0], (462.0, float("nan")), table[2]])
    with pytest.raises(ValueError):
        ring_bench.landing_clearances([table[0], (554.0, 462.0), table[2]])
    with pytest.raises(ValueError):
        ring_bench.landing_clearances([table[0], (462.0,), table[2]])
    with pytest.raises(ValueError):
        ring_bench.landing_clearances(table, {1: {128: 500.0}})
    with pytest.raises(ValueError):
        ring_bench.landing_clearances(table, {1: {40: -500.0}})
    with pytest.raises(ValueError):
        ring_bench.landing_clearances(table, {5: {40: 500.0}})
    # no two neighbouring bands reach the window
    with pytest.raises(ValueError):
        ring_bench.landing_clearances([(800.0, 960.0), (520.0, 624.0), (300.0, 360.0)])
