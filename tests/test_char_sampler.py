import pathlib
import re

import numpy as np
import pytest

from scripts import char_sampler, trim_lines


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


def test_select_levels_pull_down_the_set_bits_of_one_bank():
    assert char_sampler.select_levels(0) == [1] * 10
    assert char_sampler.select_levels(5) == [0, 1, 0, 1, 1, 1, 1, 1, 1, 1]
    assert char_sampler.select_levels(-5) == [1, 1, 1, 1, 1, 0, 1, 0, 1, 1]
    assert char_sampler.select_levels(-31) == [1] * 5 + [0] * 5
    with pytest.raises(ValueError):
        char_sampler.select_levels(32)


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
        char_sampler.measure_offsets(tmp_path, tmp_path / "h", tmp_path / "n", [(0, 0)] * 16,
                                     curve_codes=[8, 16] * 8)
    with pytest.raises(ValueError):
        char_sampler.measure_offsets(tmp_path, tmp_path / "h", tmp_path / "n", [(0, 0)] * 16,
                                     curve_codes=(0,) + char_sampler.CURVE_CODES[1:])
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


def segments_of_two(code_a, code_b):
    return [[(code_a, -20.0, 10.0), (code_b, 0.0, 30.0)] for _ in range(16)]


def test_run_files_hold_input_trim_and_mismatch_at_each_decision():
    pairs = [(1.0, -2.0)] + [(0.0, 0.0)] * 15
    segments = segments_of_two(-5, 7)
    segments[3] = [(0, -6.0, 6.0), (31, 60.0, 120.0)]
    files, instants, plan = char_sampler.run_files(pairs, segments, warmup=1, count=4, vdd=0.7, common_mode_v=0.52)
    assert instants.size == 8
    edges = instants - 0.75 * char_sampler.PERIOD_PS * 1e-12

    def source(name, text):
        line = next(row for row in text.splitlines() if row.startswith(name + " "))
        values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
        return np.array(values[0::2]), np.array(values[1::2])

    for index in (0, 3):
        times_p, volts_p = source(f"Vinp{index}", files["stimulus.spice"])
        times_n, volts_n = source(f"Vinn{index}", files["stimulus.spice"])
        held = (np.interp(edges, times_p, volts_p) - np.interp(edges, times_n, volts_n)) * 1e3
        assert np.allclose(held, np.concatenate(plan[index]))
        common = (np.interp(edges, times_p, volts_p) + np.interp(edges, times_n, volts_n)) / 2
        assert np.allclose(common, 0.52)
        for place, (code, _, _) in enumerate(segments[index]):
            for name, level in zip(trim_lines.names(index), char_sampler.select_levels(code)):
                times, volts = source(f"V{name}", files["trims.spice"])
                at = np.interp(edges[place * 4:(place + 1) * 4], times, volts)
                assert np.allclose(at, 0.7 * level)
    assert ".param dvtp0=0.001 dvtn0=-0.002" in files["mismatch.spice"]
    assert "max_step=2p" in files["stimulus.spice"]


def test_run_files_need_sixteen_equal_samplers():
    with pytest.raises(ValueError):
        char_sampler.run_files([(0.0, 0.0)] * 15, segments_of_two(1, 2)[:15], 1, 4, 0.7, 0.5)
    segments = segments_of_two(1, 2)
    segments[5] = segments[5][:1]
    with pytest.raises(ValueError):
        char_sampler.run_files([(0.0, 0.0)] * 16, segments, 1, 4, 0.7, 0.5)


def test_deck_reads_every_generated_file():
    deck = char_sampler.DECK.read_text()
    assert deck.startswith("* ")
    for name in ("header.spice", "cells.spice", "mismatch.spice", "stimulus.spice", "trims.spice"):
        assert f".include {name}" in deck
    for index in range(16):
        assert f"dvtp={{dvtp{index}}} dvtn={{dvtn{index}}}" in deck
        assert f"v(q{index}) v(qb{index})" in deck


def test_curve_removes_each_offset_and_keeps_sign():
    codes = [31, -31, 8, -8]
    offsets = [5.0, -12.0, 0.5, 20.0]
    thresholds = [5.0 + 93.0, -12.0 - 96.0, 0.5 + 24.0, 20.0 - 25.0]
    at, shift = char_sampler.trim_curve(codes, offsets, thresholds)
    assert at == [-31, -8, 0, 8, 31]
    assert shift == pytest.approx([-96.0, -25.0, 0.0, 24.0, 93.0])


def test_curve_averages_repeated_codes_and_rejects_bad_input():
    at, shift = char_sampler.trim_curve([31, 31, -31], [0.0, 2.0, 0.0], [90.0, 96.0, -90.0])
    assert shift[at.index(31)] == pytest.approx(92.0)
    with pytest.raises(ValueError):
        char_sampler.trim_curve([31, 8], [0.0, 0.0], [90.0, 24.0])
    with pytest.raises(ValueError):
        char_sampler.trim_curve([0, -8], [0.0, 0.0], [1.0, -24.0])
    with pytest.raises(ValueError):
        char_sampler.trim_curve([31, -8], [0.0, np.nan], [90.0, -24.0])
    with pytest.raises(ValueError):
        char_sampler.trim_curve([31, -8], [0.0], [90.0, -24.0])


def test_range_is_the_least_reach_in_both_orders():
    codes = [31, -31, 31, -31]
    offsets = [0.0, 0.0, 10.0, -10.0]
    thresholds = [88.0, -95.0, 90.0, -88.0]
    assert char_sampler.trim_range(codes, offsets, thresholds) == (-78.0, 80.0)
    assert char_sampler.trim_range(codes[::-1], offsets[::-1], thresholds[::-1]) == (-78.0, 80.0)
    with pytest.raises(ValueError):
        char_sampler.trim_range([31, 8], [0.0, 0.0], [90.0, 24.0])


def test_log_gives_analysis_time(tmp_path):
    log = tmp_path / "sampler.log"
    log.write_text("Circuit: * sampler\nTotal analysis time (seconds) = 71.36\nTotal elapsed time (seconds) = 80\n")
    assert char_sampler.read_log(log) == pytest.approx(71.36)


@pytest.mark.parametrize("text", [
    "Total elapsed time (seconds) = 3\n",
    "doAnalyses: TRAN:  Timestep too small; time = 2.75e-10\nTotal analysis time (seconds) = 0.7\n",
    "Error: Could not find include file header.spice\n",
    "",
])
def test_failed_or_cut_log_raises(tmp_path, text):
    log = tmp_path / "sampler.log"
    log.write_text(text)
    with pytest.raises(RuntimeError):
        char_sampler.read_log(log)
    with pytest.raises(FileNotFoundError):
        char_sampler.read_log(tmp_path / "none.log")


def test_predicted_offset_follows_the_threshold_difference():
    assert char_sampler.predicted_offset((3.0, -4.0)) == -7.0
    assert char_sampler.predicted_offset((-4.0, 3.0)) == 7.0


def test_curve_without_code_zero_raises(tmp_path):
    with pytest.raises(ValueError):
        char_sampler.measure_offsets(tmp_path, tmp_path / "h", tmp_path / "n", [(0, 0)] * 16,
                                     curve={"trim_codes": [-31, 31], "trim_curve_mv": [-90.0, 90.0]})


def fake_search(tmp_path, monkeypatch, first_error):
    calls = []

    def find(run_dir, header, netlist, pairs, windows, **options):
        calls.append((pathlib.Path(run_dir), windows, options))
        if len(calls) == 1:
            coarse = pathlib.Path(run_dir) / "coarse"
            coarse.mkdir(parents=True)
            (coarse / "cpu_s.txt").write_text("10.0\n")
            raise ValueError(first_error)
        return [[1.5]] * 16, {"cpu_s": 20.0}

    monkeypatch.setattr(char_sampler, "find_thresholds", find)
    return calls


def test_search_widens_once_and_counts_both_runs(tmp_path, monkeypatch):
    calls = fake_search(tmp_path, monkeypatch, "coarse ramp, sampler 3, code 0: no 50% crossing inside the ramp")
    thresholds, run = char_sampler.search(tmp_path, "h", "n", [(0, 0)] * 16, [["narrow"]] * 16,
                                          [["wide"]] * 16, {"coarse_count": 6}, {})
    assert thresholds[0] == [1.5]
    assert run["cpu_s"] == 30.0 and run["widened"]
    assert calls[1][0] == tmp_path / "wide"
    assert calls[1][1][0] == ["wide"] and calls[1][2] == {}


def test_search_does_not_hide_a_fine_failure(tmp_path, monkeypatch):
    fake_search(tmp_path, monkeypatch, "fine ramp, sampler 3, code 0: no 50% crossing inside the ramp")
    with pytest.raises(ValueError, match="fine ramp"):
        char_sampler.search(tmp_path, "h", "n", [(0, 0)] * 16, [["narrow"]] * 16, [["wide"]] * 16, {}, {})


def gain_case(gain=0.006, plus=3.8, minus=4.2):
    codes = np.array(char_sampler.CURVE_CODES)
    common = np.linspace(-12.0, 12.0, codes.size)[::-1]
    slopes = np.where(codes > 0, plus, minus)
    return codes, codes * slopes * np.exp(gain * common), common


def test_gain_of_known_curve():
    codes, shifts, common = gain_case()
    assert char_sampler.trim_gain(codes, shifts, common) == pytest.approx(0.006, abs=1e-9)
    codes, shifts, common = gain_case(gain=0.012)
    assert char_sampler.trim_gain(codes, shifts, common) == pytest.approx(0.012, abs=1e-9)


def test_gain_sign_follows_the_common_shift():
    codes, shifts, common = gain_case()
    assert char_sampler.trim_gain(codes, shifts, -common) == pytest.approx(-0.006, abs=1e-9)
    order = np.arange(codes.size)[::-1]
    assert char_sampler.trim_gain(codes[order], shifts[order], common[order]) == pytest.approx(0.006, abs=1e-9)


def test_gain_rejects_a_wrong_way_trim_and_one_sign():
    codes, shifts, common = gain_case()
    shifts[3] = -shifts[3]
    with pytest.raises(ValueError, match="wrong way"):
        char_sampler.trim_gain(codes, shifts, common)
    codes, shifts, common = gain_case()
    with pytest.raises(ValueError):
        char_sampler.trim_gain(codes[codes > 0], shifts[codes > 0], common[codes > 0])
    with pytest.raises(ValueError):
        char_sampler.trim_gain(codes, shifts, np.zeros(codes.size))


def test_table_scales_the_curve_by_each_common_shift():
    pairs = [(10.0, 10.0), (-10.0, -10.0)] + [(0.0, 0.0)] * 14
    offsets = [2.0, -3.0] + [0.0] * 14
    result = char_sampler.offset_result(pairs, offsets, [-31, 0, 31], [-124.0, 0.0, 120.0], 0.01)
    assert result["trim_mv"][0][62] == pytest.approx(2.0 + 120.0 * np.exp(0.1))
    assert result["trim_mv"][1][0] == pytest.approx(-3.0 - 124.0 * np.exp(-0.1))
    assert result["trim_mv"][2][31] == 0.0
    assert result["lsb_mv"][0] > result["lsb_mv"][2] > result["lsb_mv"][1]


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_common_mode_of_a_real_log():
    text = (CASES / "common_mode_log.txt").read_text()
    assert char_sampler.read_common_mode(text, 0.7) == pytest.approx(0.516821, abs=1e-6)


def test_common_mode_is_the_mean_in_both_orders():
    for text in ("v(outp) = 5.30e-01\nv(outn) = 5.00e-01\n", "v(outn) = 5.00e-01\nv(outp) = 5.30e-01\n"):
        assert char_sampler.read_common_mode(text, 0.7) == pytest.approx(0.515)


@pytest.mark.parametrize("text", ["v(outp) = 5.2e-01\n", "", "v(outp) = 5.2e-01\nv(outn) = nan\n",
                                  "v(outp) = 5.2e-01\nv(outn) = 8.1e-01\n",
                                  "v(outp) = 5.2e-01\nv(outn) = 5.1e-01\nv(outn) = 5.1e-01\n",
                                  "v(outp) = 5.2e-01\nv(outn) = 5.1e-01x\n"])
def test_common_mode_refuses_a_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        char_sampler.read_common_mode(text, 0.7)


def test_common_mode_refuses_a_failed_run():
    text = "doAnalyses: op failed\nv(outp) = 5.2e-01\nv(outn) = 5.1e-01\n"
    with pytest.raises(RuntimeError):
        char_sampler.read_common_mode(text, 0.7)


def subckt_ports(name):
    text = (char_sampler.ROOT / "circuits" / f"{name}.sp").read_text().replace("\n+", " ")
    return re.search(rf"^\.subckt {name} (.*?)(?: params:.*)?$", text, re.M).group(1).split()


def test_common_mode_deck_is_plain_and_wires_every_port():
    text = char_sampler.COMMON_MODE_DECK.read_text()
    first = text.splitlines()[0]
    assert first and not first.startswith(("*", "."))
    for name in ("header.spice", "cells.spice"):
        assert f".include {name}" in text
    assert "print v(outp) v(outn)" in text
    instances = re.findall(r"^(x\w+) (.*)$", text.replace("\n+", " "), re.M)
    assert len([name for name, _ in instances if name.startswith("xs")]) == 16
    for name, line in instances:
        words = line.split()
        assert len(words) - 1 == len(subckt_ports(words[-1])), name
    assert {line.split()[-1] for _, line in instances} == {"rx_term", "rx_ctle", "sampler"}


def test_offsets_run_at_the_measured_common_mode(tmp_path, monkeypatch):
    seen = []

    def find(run_dir, header, netlist, pairs, windows, **options):
        seen.append(options["common_mode_v"])
        return [[0.0, 100.0 if windows[index][1][0] > 0 else -100.0] for index in range(16)], {"cpu_s": 10.0}

    monkeypatch.setattr(char_sampler, "find_thresholds", find)
    monkeypatch.setattr(char_sampler, "measure_common_mode", lambda *args: (0.531, 2.0))
    pairs = char_sampler.mismatch_pairs(1)
    result = char_sampler.measure_offsets(tmp_path / "a", "h", "n", pairs)
    assert seen == [0.531] and result["cpu_s"] == 12.0
    char_sampler.measure_offsets(tmp_path / "b", "h", "n", pairs, common_mode_v=0.49)
    assert seen == [0.531, 0.49]


def clock_and_latch(delays, period=476e-12, skew=0.0, vdd=0.7, resolution=0.2e-12):
    """Clock with rising crossings at period/2 + k period and a latch that flips after each by delays[k].

    q rises at the delay for a positive decision (even k) and falls `skew` after qb rises otherwise.
    """
    count = len(delays)
    time = np.arange(0.0, (count + 0.9) * period, resolution)
    clock = np.where(np.mod(time - period / 2, period) < period / 2, vdd, 0.0)
    clock[time < period / 2] = 0.0
    ramp = 4e-12
    q = np.zeros(time.size)
    qb = np.full(time.size, vdd)
    for index, delay in enumerate(delays):
        edge = period / 2 + index * period
        high = index % 2 == 0
        q_cross = edge + delay + (0.0 if high else skew)
        qb_cross = edge + delay + (skew if high else 0.0)
        after_q = np.clip((time - q_cross) / ramp + 0.5, 0.0, 1.0)
        after_qb = np.clip((time - qb_cross) / ramp + 0.5, 0.0, 1.0)
        inside = time >= edge
        q[inside] = (vdd * after_q if high else vdd * (1 - after_q))[inside]
        qb[inside] = (vdd * (1 - after_qb) if high else vdd * after_qb)[inside]
    return time, clock, q, qb


def test_decision_delays_known_answer():
    amplitudes, signs = char_sampler.decision_plan(4)
    delays = [60e-12, 55e-12, 52e-12, 50e-12, 30e-12, 31e-12, 29e-12, 30e-12]
    time, clock, q, qb = clock_and_latch(delays, skew=6e-12)
    either, q_only = char_sampler.decision_delays(time, clock, q, qb, signs, 0.7)
    assert either == pytest.approx(delays, abs=0.2e-12)
    assert q_only == pytest.approx([d + (0 if k % 2 == 0 else 6e-12) for k, d in enumerate(delays)], abs=0.2e-12)


def test_decision_delays_refuse_swapped_outputs_and_a_missing_decision():
    _, signs = char_sampler.decision_plan(4)
    time, clock, q, qb = clock_and_latch([40e-12] * 8)
    with pytest.raises(ValueError, match="against its input"):
        char_sampler.decision_delays(time, clock, qb, q, signs, 0.7)
    stuck = q.copy()
    stuck[time > 2.2 * 476e-12] = stuck[np.searchsorted(time, 2.2 * 476e-12)]
    with pytest.raises(ValueError):
        char_sampler.decision_delays(time, clock, stuck, qb, signs, 0.7)
    broken = q.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        char_sampler.decision_delays(time, clock, broken, qb, signs, 0.7)


def test_decision_extremes_skip_the_start_and_pick_in_both_orders():
    amplitudes, _ = char_sampler.decision_plan(4)
    first = [90.0, 80.0, 50.0, 52.0, 20.0, 21.0, 30.0, 31.0]
    second = [99.0, 70.0, 56.0, 51.0, 25.0, 26.0, 28.0, 27.0]
    for rows in ([first, second], [second, first]):
        assert char_sampler.decision_extremes(rows, amplitudes) == (56.0, 27.0)
    with pytest.raises(ValueError):
        char_sampler.decision_extremes([first[:-1]], amplitudes)
    with pytest.raises(ValueError):
        char_sampler.decision_extremes([first], amplitudes, skip=4)


def test_decision_files_hold_each_input_about_its_threshold():
    amplitudes, signs = char_sampler.decision_plan(4)
    pairs = [(0.0, 0.0)] * 16
    centers = [float(index) for index in range(16)]
    codes = [-31] + [0] * 14 + [5]
    files = char_sampler.decision_files(pairs, codes, centers, amplitudes, signs, 0.7, 0.52)
    period = 1e-9 / char_sampler.DECISION_GHZ
    assert f"period={period * 1e12:.4f}p" in files["stimulus.spice"]
    edges = period / 2 + period * np.arange(amplitudes.size) + 0.25 * period

    def source(name):
        line = next(row for row in files["stimulus.spice"].splitlines() if row.startswith(name + " "))
        values = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
        return np.interp(edges, values[0::2], values[1::2])

    for index in (0, 15):
        p, n = source(f"Vinp{index}"), source(f"Vinn{index}")
        assert np.allclose((p - n) * 1e3, centers[index] + signs * amplitudes)
        assert np.allclose((p + n) / 2, 0.52)
    assert "Vselect0_setb4 select0_setb4 0 0.7" in files["trims.spice"]
    assert "Vselect0_resetb4 select0_resetb4 0 0\n" in files["trims.spice"]
    assert "Vselect15_setb0 select15_setb0 0 0\n" in files["trims.spice"]
    assert "Vselect15_setb1 select15_setb1 0 0.7" in files["trims.spice"]
    assert "Vselect15_resetb0 select15_resetb0 0 0.7" in files["trims.spice"]


def test_deck_records_every_clock_and_loads_both_outputs():
    deck = char_sampler.DECK.read_text()
    clocks = re.search(r"^wrdata clocks.txt (.*)$", deck, re.M).group(1).split()
    assert clocks == [f"v(clock{index})" for index in range(16)]
    for index in range(16):
        if index % 2 == 0:
            assert re.search(rf"^Npassqn{index} masterq{index} vdd_a q{index} 0 ", deck, re.M)
            assert re.search(rf"^Ninvqn{index} masterq{index}b masterq{index} 0 0 ", deck, re.M)
        else:
            assert re.search(rf"^Npassqn{index} q{index} 0 0 0 ", deck, re.M)
        assert re.search(rf"^Npassqbn{index} qb{index} 0 0 0 ", deck, re.M)
        assert re.search(rf"^Npassqbp{index} qb{index} vdd_a vdd_a vdd_a ", deck, re.M)
    assert "Cload" not in deck
