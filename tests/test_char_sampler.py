import numpy as np
import pytest

from scripts import char_sampler


def ramp(threshold_mv, low=-20.0, high=20.0, count=81):
    inputs = np.linspace(low, high, count)
    return inputs, (inputs > threshold_mv).astype(int)


def test_known_crossing():
    inputs, decisions = ramp(3.3)
    assert char_sampler.decision_crossing(inputs, decisions) == pytest.approx(3.3, abs=0.5)


def test_negative_offset_keeps_its_sign():
    inputs, decisions = ramp(-7.2)
    assert char_sampler.decision_crossing(inputs, decisions) == pytest.approx(-7.2, abs=0.5)


def test_factor_of_two_is_seen():
    inputs, decisions = ramp(12.0, low=-40, high=40, count=161)
    assert abs(char_sampler.decision_crossing(inputs, decisions) - 6.0) > 5.0


def test_order_of_decisions_does_not_matter():
    inputs, decisions = ramp(4.1)
    order = np.random.default_rng(3).permutation(inputs.size)
    assert char_sampler.decision_crossing(inputs[order], decisions[order]) == pytest.approx(4.1, abs=0.5)


def test_chatter_is_averaged():
    inputs = np.arange(10.0)
    decisions = [0, 0, 0, 1, 0, 1, 1, 1, 1, 1]
    assert char_sampler.decision_crossing(inputs, decisions) == pytest.approx(3.5, abs=0.5)


def test_swapped_outputs_raise():
    inputs, decisions = ramp(2.0)
    with pytest.raises(ValueError, match="swapped"):
        char_sampler.decision_crossing(inputs, 1 - decisions)


@pytest.mark.parametrize("decisions", [np.zeros(81), np.ones(81)])
def test_crossing_outside_ramp_raises(decisions):
    with pytest.raises(ValueError, match="no 50%"):
        char_sampler.decision_crossing(np.linspace(-20, 20, 81), decisions)


@pytest.mark.parametrize("inputs, decisions", [
    ([], []),
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0, 1.0, 2.0, np.nan], [0, 0, 1, 1]),
    ([0.0, 1.0, 2.0, 3.0], [0, 0.4, 1, 1]),
])
def test_garbled_decisions_raise(inputs, decisions):
    with pytest.raises(ValueError):
        char_sampler.decision_crossing(inputs, decisions)


def test_bracket_straddles_the_crossing():
    inputs, decisions = ramp(3.3, low=-50, high=50, count=11)
    assert char_sampler.crossing_bracket(inputs, decisions) == (0.0, 10.0)


def test_worst_offset_in_both_orders():
    assert char_sampler.worst_offset([3.0, -7.5, 2.0]) == 7.5
    assert char_sampler.worst_offset([2.0, -7.5, 3.0][::-1]) == 7.5
    assert char_sampler.worst_offset([-1.0, 6.0]) == char_sampler.worst_offset([6.0, -1.0]) == 6.0


def test_worst_offset_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        char_sampler.worst_offset([])
    with pytest.raises(ValueError):
        char_sampler.worst_offset([1.0, np.nan])


def test_lsb_and_factor_of_two():
    codes = [-31, -16, -8, 0, 8, 16, 31]
    offsets = [2.0 + 3.1 * code for code in codes]
    assert char_sampler.trim_lsb(codes, offsets) == pytest.approx(3.1)
    assert char_sampler.trim_lsb(codes, [2 * value for value in offsets]) == pytest.approx(6.2)
    with pytest.raises(ValueError):
        char_sampler.trim_lsb([0, 0], [1.0, 2.0])


def test_expand_trim_hits_measured_codes():
    codes = [-31, -16, 0, 16, 31]
    offsets = [-90.0, -47.0, 1.0, 49.0, 95.0]
    full = char_sampler.expand_trim(codes, offsets)
    assert len(full) == 63
    for code, value in zip(codes, offsets):
        assert full[code + 31] == pytest.approx(value)
    assert full[31 + 8] == pytest.approx(25.0)


def test_expand_trim_extrapolates_beyond_end_codes():
    full = char_sampler.expand_trim([-8, 0, 8], [-24.0, 0.0, 24.0])
    assert full[0] == pytest.approx(-93.0)
    assert full[-1] == pytest.approx(93.0)


def test_trim_bits_are_sign_and_magnitude():
    assert char_sampler.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert char_sampler.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert char_sampler.trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert char_sampler.trim_bits(-31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        char_sampler.trim_bits(32)


def test_raw_sigma():
    values = np.random.default_rng(7).normal(0.0, 15.0, 4000)
    assert char_sampler.raw_sigma(values) == pytest.approx(15.0, rel=0.05)
    with pytest.raises(ValueError):
        char_sampler.raw_sigma([1.0])


def test_mismatch_pairs_are_fixed_and_scaled():
    first = char_sampler.mismatch_pairs(4, count=2000)
    assert first == char_sampler.mismatch_pairs(4, count=2000)
    difference = np.diff(np.array(first), axis=1)
    assert np.std(difference) == pytest.approx(15.0, rel=0.05)


def test_staircase_holds_each_level_through_its_decision():
    edges, times, points, stop = char_sampler.staircase([1.0, 2.0, 2.0, 3.0])
    held = np.interp(edges, times, points)
    assert list(held) == [1.0, 2.0, 2.0, 3.0]
    assert np.allclose(np.interp(edges + 100e-12, times, points), held)
    assert stop > edges[-1]


def test_bad_pairs_and_codes_raise(tmp_path):
    with pytest.raises(ValueError):
        char_sampler.measure_offsets(tmp_path, tmp_path / "h", tmp_path / "n", [(0, 0)] * 15)
    with pytest.raises(ValueError):
        char_sampler.measure_offsets(tmp_path, tmp_path / "h", tmp_path / "n", [(0, 0)] * 16, trim_codes=(8, 16))
    with pytest.raises(ValueError):
        char_sampler.measure_residual(tmp_path, tmp_path / "h", tmp_path / "n", [(0, 0)] * 16, [40] * 16)


def test_missing_or_garbled_decision_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        char_sampler.read_decisions(tmp_path / "none.txt", 1, np.array([1e-10]), 0.7)
    garbled = tmp_path / "decisions.txt"
    garbled.write_text("0 0.7 0 0\n1e-10 x 1e-10 0\n")
    with pytest.raises(ValueError):
        char_sampler.read_decisions(garbled, 1, np.array([5e-11]), 0.7)


def test_unresolved_latch_raises(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("0 0.7 0 0\n1e-9 0.36 1e-9 0.34\n")
    with pytest.raises(ValueError, match="unresolved"):
        char_sampler.read_decisions(path, 1, np.array([0.9e-9]), 0.7)
    bits = char_sampler.read_decisions(path, 1, np.array([0.1e-9]), 0.7)
    assert list(bits[0]) == [1]


def test_deck_holds_input_and_trim_at_each_decision(tmp_path):
    pairs = [(1.0, -2.0), (0.0, 0.0)]
    segments = [[(-5, -20.0, 10.0), (7, 0.0, 30.0)], [(0, -6.0, 6.0), (31, 60.0, 120.0)]]
    text, instants, plan = char_sampler.ramp_deck(tmp_path / "h", tmp_path / "n", pairs, segments,
                                                  warmup=1, count=4, vdd=0.7, max_step_ps=2.0,
                                                  common_mode_v=0.5)
    assert instants.size == 8
    edges = instants - 0.75 * char_sampler.PERIOD_PS * 1e-12

    def source(name):
        line = next(row for row in text.splitlines() if row.startswith(name + " "))
        values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
        return np.array(values[0::2]), np.array(values[1::2])

    for index, runs in enumerate(segments):
        times_p, volts_p = source(f"Vinp{index}")
        times_n, volts_n = source(f"Vinn{index}")
        held = (np.interp(edges, times_p, volts_p) - np.interp(edges, times_n, volts_n)) * 1e3
        assert np.allclose(held, np.concatenate(plan[index]))
        for place, (code, _, _) in enumerate(runs):
            for bit, level in enumerate(char_sampler.trim_bits(code)):
                times, volts = source(f"Vtrim{index}_{bit}")
                at = np.interp(edges[place * 4:(place + 1) * 4], times, volts)
                assert np.allclose(at, 0.7 * level)
    assert "dvtp=0.001 dvtn=-0.002" in text
