import re
import subprocess

import numpy as np
import pytest

from scripts import deser_bench as bench

CASES = bench.ROOT / "tests" / "cases"
VDD = 0.7
DECISIONS = (30e-12, 70e-12)


def ports(path, name):
    text = path.read_text().replace("\n+", " ")
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    return found.group(1).split()


def test_deck_is_plain_and_reads_its_generated_files():
    text = bench.DECK.read_text()
    first = text.splitlines()[0]
    assert first and not first.startswith(("*", "."))
    for name in ("header.spice", "cells.spice", "stimulus.spice"):
        assert f".include {name}" in text
    assert "rusage" in text
    joined = text.replace("\n+", " ")
    for cell, instance in (("deser", "xdeser"), ("word_divider", "xdivider")):
        line = re.search(rf"^{instance} (.*)$", joined, re.M).group(1).split()
        assert line[-1] == cell
        assert len(line) - 1 == len(ports(bench.ROOT / "circuits" / f"{cell}.sp", cell))
    vectors = re.search(r"^wrdata words.txt (.*)$", joined, re.M).group(1).split()
    assert vectors == ["v(wclk)"] + [f"v(d{i})" for i in range(bench.SAMPLES)]


def test_stimulus_holds_every_source_and_the_stop_time():
    text, pattern, period = bench.stimulus(2.75, 13, VDD, DECISIONS)
    assert period == pytest.approx(1e-9 / 2.75)
    assert pattern.shape == (13, 16)
    sources = re.findall(r"^v(\w+) (\w+) 0 pwl\(", text, re.M)
    assert sorted(node for _, node in sources) == sorted([f"tap{k}" for k in bench.TAPS]
                                                         + [f"latch{j}" for j in range(16)])
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+) uic$", text, re.M)
    assert tran.groups() == ("1p", "4777.3p", f"{bench.MAX_STEP * 1e12:g}p")


def test_stimulus_latch_matches_the_pattern():
    text, pattern, period = bench.stimulus(2.0, 6, VDD, DECISIONS)
    pairs = re.search(r"^vlatch11 latch11 0 pwl\((.*)\)$", text, re.M).group(1).split()
    points = np.array([[float(t[:-1]) * 1e-12, float(v)] for t, v in zip(pairs[::2], pairs[1::2])])
    decisions = np.array([DECISIONS[0], DECISIONS[1]] * 3)
    instants = bench.FIRST_EDGE + 11 * period / 16 + decisions + np.arange(6) * period + 15e-12
    levels = np.interp(instants, points[:, 0], points[:, 1])
    assert np.array_equal(levels > VDD / 2, pattern[:, 11] == 1)


def test_log_figures_known_answer():
    figures = bench.log_figures((CASES / "deser_log_good.txt").read_text())
    assert figures == {"analysis_s": 90.1196, "equations": 3202, "timepoints": 2203}


@pytest.mark.parametrize("line", ["Error: no such vector v(d7)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation aborted"])
def test_log_figures_refuse_a_failed_run(line):
    text = (CASES / "deser_log_good.txt").read_text()
    with pytest.raises(RuntimeError):
        bench.log_figures(line + "\n" + text)


def test_log_figures_refuse_a_stopped_run_that_still_reports():
    text = (CASES / "deser_log_stopped.txt").read_text()
    assert "Total analysis time" in text
    with pytest.raises(RuntimeError):
        bench.log_figures(text)


def test_log_figures_refuse_a_missing_report():
    text = (CASES / "deser_log_good.txt").read_text()
    with pytest.raises(RuntimeError):
        bench.log_figures(re.sub(r"^Total analysis time.*$", "", text, flags=re.M))


def ideal_gates(cycles, period, order=(0, 1, 2, 3), vdd=VDD, resolution=1e-12):
    """Phase-12 clock and four bank clocks that pulse in turn, one pulse a cycle."""
    time = np.arange(0.0, bench.FIRST_EDGE + cycles * period, resolution)
    rise = bench.FIRST_EDGE + 12 * period / 16
    phase = np.mod(time - rise, period)
    clock = np.where(phase < period / 2, vdd, 0.0)
    clock[time < rise] = 0.0
    cycle = np.floor((time - rise) / period).astype(int)
    gates = np.zeros((4, time.size))
    for k in range(4):
        gates[k] = np.where((clock > 0) & (np.take(order, cycle % 4) == k), vdd, 0.0)
    return time, clock, gates


def table_text(time, columns):
    table = np.column_stack([value for column in columns for value in (time, column)])
    return "\n".join(" ".join(f"{value:.6g}" for value in row) for row in table) + "\n"


RETIME_DELAY = 40e-12


def stimulus_points(text, node):
    pairs = re.search(rf"^v{node} {node} 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return np.array([float(t[:-1]) * 1e-12 for t in pairs[::2]]), np.array([float(v) for v in pairs[1::2]])


def ideal_hold(text, delay=RETIME_DELAY, resolution=1e-12):
    """hold.txt of retime clocks that follow their taps by delay and flop inputs that follow their latches."""
    stop = float(re.search(r"^\.tran 1p (\S+)p", text, re.M).group(1)) * 1e-12
    time = np.arange(0.0, stop, resolution)
    columns = []
    for node, shift in (("tap14", delay), ("tap6", delay), ("latch0", 0.0), ("latch8", 0.0)):
        corners, levels = stimulus_points(text, node)
        columns.append(np.interp(time - shift, corners, levels))
    return table_text(time, columns + [np.zeros(time.size), np.zeros(time.size)])


def fake_ngspice(log, words=None, code=0, gates=None):
    def run(command, cwd, stdout, **_):
        stdout.write(log)
        if words is not None:
            (cwd / "words.txt").write_text(words)
            (cwd / "hold.txt").write_text(ideal_hold((cwd / "stimulus.spice").read_text()))
        if gates is not None:
            (cwd / "gates.txt").write_text(gates)
        return subprocess.CompletedProcess(command, code)
    return run


def run_faked(tmp_path, monkeypatch, log, words=None, code=0, gates=None):
    tmp_path.mkdir(exist_ok=True)
    if gates is None:
        time, clock, banks = ideal_gates(13, 0.5e-9, resolution=2e-12)
        gates = table_text(time, [clock, *banks])
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /models/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(log, words, code, gates))
    monkeypatch.setattr(bench.spice_env, "spiceinit", lambda folder: None)
    return bench.run_rate(tmp_path / "run", header, netlist, 2.0, DECISIONS, cycles=13)


def ideal_words(pattern, period, vdd=VDD):
    """wrdata text of perfect banks that load cycle c at phase 12 of cycle c + 1."""
    time = np.arange(0.0, bench.FIRST_EDGE + len(pattern) * period, 1e-12)
    data = np.zeros((64, time.size))
    wclk = np.zeros(time.size)
    for cycle in range(len(pattern)):
        load = bench.FIRST_EDGE + (cycle + 1) * period + 12 * period / 16 + 30e-12
        bank = cycle % 4
        data[16 * bank:16 * bank + 16, time >= load] = vdd * pattern[cycle][:, None]
        if bank == 3:
            rise = load + period / 2
            wclk[(time >= rise) & (time < rise + 2 * period)] = vdd
    return table_text(time, [wclk, *data])


def test_run_rate_counts_a_perfect_deser(tmp_path, monkeypatch):
    good = (CASES / "deser_log_good.txt").read_text()
    _, pattern, period = bench.stimulus(2.0, 13, VDD, DECISIONS)
    result = run_faked(tmp_path, monkeypatch, good, ideal_words(pattern, period))
    assert result["errors"] == 0 and result["words"] >= 2 and result["gate_errors"] == 0
    assert result["analysis_s"] == 90.1196 and 0 <= result["cpu_s"] < 5


def test_run_rate_finds_the_first_change_after_the_retime_edge(tmp_path, monkeypatch):
    good = (CASES / "deser_log_good.txt").read_text()
    _, pattern, period = bench.stimulus(2.0, 13, VDD, DECISIONS)
    result = run_faked(tmp_path, monkeypatch, good, ideal_words(pattern, period))
    # sample 0 follows phase 14 by two steps and the fast decision, sample 8 follows phase 6 alike
    expected = 2 * period / 16 + DECISIONS[0] - RETIME_DELAY
    assert result["first_change_ps"] == pytest.approx(expected * 1e12, abs=1.0)
    assert result["retime_delay_ps"] == {0: pytest.approx(40.0, abs=1.0), 8: pytest.approx(40.0, abs=1.0)}


def test_run_rate_catches_a_wrong_bit(tmp_path, monkeypatch):
    good = (CASES / "deser_log_good.txt").read_text()
    _, pattern, period = bench.stimulus(2.0, 13, VDD, DECISIONS)
    wrong = pattern.copy()
    wrong[5, 3] ^= 1
    result = run_faked(tmp_path, monkeypatch, good, ideal_words(wrong, period))
    assert result["errors"] == 1


def test_run_rate_fails_without_results(tmp_path, monkeypatch):
    good = (CASES / "deser_log_good.txt").read_text()
    with pytest.raises(FileNotFoundError):
        run_faked(tmp_path / "a", monkeypatch, good)
    with pytest.raises(RuntimeError):
        run_faked(tmp_path / "b", monkeypatch, "Error: unknown subckt: retime_flop\n" + good, "")
    with pytest.raises(RuntimeError):
        run_faked(tmp_path / "c", monkeypatch, good, "", code=1)
    with pytest.raises(ValueError):
        run_faked(tmp_path / "d", monkeypatch, good, "0 0.1\n1e-12 garbage\n")


def test_too_few_words_fail(tmp_path, monkeypatch):
    good = (CASES / "deser_log_good.txt").read_text()
    _, pattern, period = bench.stimulus(2.0, 13, VDD, DECISIONS)
    text = ideal_words(pattern[:6], period)
    with pytest.raises(RuntimeError, match="only 1 words"):
        run_faked(tmp_path, monkeypatch, good, text)


def test_gate_errors_known_answer():
    time, clock, gates = ideal_gates(12, 0.5e-9)
    assert bench.gate_errors(time, clock, gates, VDD) == (0, 9)


def test_gate_errors_catch_a_wrong_order_in_either_direction():
    for order in ((0, 2, 1, 3), (3, 2, 1, 0)):
        time, clock, gates = ideal_gates(12, 0.5e-9, order)
        errors, judged = bench.gate_errors(time, clock, gates, VDD)
        assert errors >= judged // 4 and errors > 0


def test_gate_errors_catch_a_runt_and_a_double_pulse():
    time, clock, gates = ideal_gates(12, 0.5e-9)
    runt = gates.copy()
    runt[2, np.argmin(np.abs(time - 3.0e-9))] = VDD / 2
    assert bench.gate_errors(time, clock, runt, VDD)[0] == 1
    double = gates.copy()
    double[1] = np.maximum(gates[1], gates[0])
    assert bench.gate_errors(time, clock, double, VDD)[0] > 0


def test_gate_errors_refuse_garbled_input():
    time, clock, gates = ideal_gates(12, 0.5e-9)
    with pytest.raises(ValueError):
        bench.gate_errors(time, clock, gates[:3], VDD)
    with pytest.raises(ValueError):
        bench.gate_errors(time[:-1], clock[:-1], gates, VDD)
    bad = gates.copy()
    bad[0, 10] = np.nan
    with pytest.raises(ValueError):
        bench.gate_errors(time, clock, bad, VDD)
    with pytest.raises(ValueError):
        bench.gate_errors(time, np.zeros_like(clock), gates, VDD)


def test_crossed_corners_are_accepted_and_unknown_ones_refused():
    for name in ("tt", "ss", "ff", "slow_cold", "fast_hot_low", "slow_fast_passives", "fast_slow_passives"):
        assert bench.arguments(["--corner", name, "--out", "x"]).corner == name
    with pytest.raises(SystemExit):
        bench.arguments(["--corner", "nokit", "--out", "x"])


def fake_rate(folder, header, netlist, ring_ghz, decisions, *_):
    assert decisions == (25e-12, 60e-12)
    return {"errors": 0, "words": 2, "gate_errors": 0, "setup_ps": 200.0, "hold_ps": 150.0 if ring_ghz < 2.5 else None,
            "first_change_ps": 41.5, "retime_delay_ps": {0: 35.0, 8: 36.0},
            "cpu_s": 50.0, "equations": 3162, "timepoints": 2000, "simulated_ns": 6.55}


def fake_sweep(folder, header, netlist, ring_ghz, decisions, delays_ps, *_):
    assert delays_ps == {0: 35.0, 8: 36.0}
    return {"cpu_s": 40.0, "points": {0: [(10.0, True), (-6.0, False)], 8: [(10.0, True), (-6.0, True)]},
            "hold_requirement_ps": 7.5}


def run_main(monkeypatch, capsys, tmp_path, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setattr(bench, "run_rate", fake_rate)
    monkeypatch.setattr(bench, "run_hold_sweep", fake_sweep)
    monkeypatch.setattr(bench, "sampler_decisions", lambda *args: (25e-12, 60e-12, 30.0))
    monkeypatch.setattr(bench.sys, "argv", ["deser_bench.py", "--out", str(tmp_path / "out")] + argv)
    bench.main()
    return dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


def test_one_rate_prints_unprefixed_figures(monkeypatch, capsys, tmp_path):
    figures = run_main(monkeypatch, capsys, tmp_path, ["--rate", "2.0"])
    assert figures == {"errors": "0", "words": "2", "gate_errors": "0", "setup_ps": "200", "hold_ps": "150",
                       "first_change_ps": "41.5", "hold_requirement_ps": "7.5", "hold_first_ps": "34",
                       "decision_fast_ps": "25.0", "decision_slow_ps": "60.0", "cpu_s": "120.0"}


def test_both_rates_and_a_missing_figure_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(RuntimeError, match="no hold_ps at 2.75 GHz"):
        run_main(monkeypatch, capsys, tmp_path, [])
    assert "fast_errors = 0" in capsys.readouterr().out


def retime_and_sample(changes, period=400e-12, cycles=6, delay=30e-12, vdd=VDD, resolution=0.5e-12):
    """Retime clock rising at FIRST_EDGE + delay + k period, high for half a period, and a sample
    that toggles at edge k + changes[k] (no change where changes[k] is None)."""
    time = np.arange(0.0, bench.FIRST_EDGE + (cycles + 1) * period, resolution)
    first = bench.FIRST_EDGE + delay
    clock = np.where(np.mod(time - first, period) < period / 2, vdd, 0.0)
    clock[time < first] = 0.0
    level, sample = 0.0, np.zeros(time.size)
    for index, change in enumerate(changes):
        if change is None:
            continue
        level = vdd - level
        sample[time >= first + index * period + change] = level
    return time, clock, sample


def test_least_change_known_answer_in_both_orders():
    for changes in ([60e-12, 25e-12, None, 60e-12], [None, 60e-12, 60e-12, 25e-12]):
        time, clock, sample = retime_and_sample(changes)
        assert bench.least_change(time, clock, sample, VDD, 400e-12) == pytest.approx(25e-12, abs=1e-12)


def test_least_change_counts_from_the_rising_edge_and_keeps_a_negative_sign():
    time, clock, sample = retime_and_sample([60e-12, -8e-12, 60e-12])
    assert bench.least_change(time, clock, sample, VDD, 400e-12) == pytest.approx(-8e-12, abs=1e-12)
    # the same sample against the inverted clock is measured from the other edge
    changed = bench.least_change(time, VDD - clock, sample, VDD, 400e-12)
    assert abs(changed - (-8e-12)) > 100e-12


def test_least_change_refuses_missing_or_garbled_waves():
    time, clock, sample = retime_and_sample([None] * 5)
    with pytest.raises(ValueError, match="never changes"):
        bench.least_change(time, clock, sample, VDD, 400e-12)
    time, clock, sample = retime_and_sample([30e-12] * 5)
    with pytest.raises(ValueError):
        bench.least_change(time, clock[:-1], sample, VDD, 400e-12)
    sample[50] = np.nan
    with pytest.raises(ValueError):
        bench.least_change(time, clock, sample, VDD, 400e-12)


def test_retime_delay_known_answer():
    period = 400e-12
    edges = bench.FIRST_EDGE + (14 / 16 + np.arange(5)) * period + 37e-12
    assert bench.retime_delay(edges, 14, period) == pytest.approx(37e-12)
    assert bench.retime_delay(edges, 6, period) == pytest.approx(37e-12 + period / 2)
    with pytest.raises(ValueError):
        bench.retime_delay([], 14, period)


def test_hold_requirement_is_the_last_kept_time_in_any_order():
    offsets = [30e-12, 20e-12, 10e-12, 0.0, -10e-12]
    kept = [True, True, True, False, False]
    assert bench.hold_requirement(offsets, kept) == (10e-12, True)
    assert bench.hold_requirement(offsets[::-1], kept[::-1]) == (10e-12, True)
    assert bench.hold_requirement([30e-12, 20e-12, 10e-12, 0.0], [True, True, False, True]) == (20e-12, True)
    assert bench.hold_requirement(offsets, [True] * 5) == (-10e-12, False)


def test_hold_requirement_refuses_a_failing_start_and_garbled_input():
    with pytest.raises(ValueError, match="fails even"):
        bench.hold_requirement([30e-12, 20e-12], [False, True])
    with pytest.raises(ValueError):
        bench.hold_requirement([], [])
    with pytest.raises(ValueError):
        bench.hold_requirement([30e-12, np.nan], [True, True])
    with pytest.raises(ValueError):
        bench.hold_requirement([30e-12, 20e-12], [True])


def test_sweep_places_each_change_after_its_retime_edge():
    period = 1e-9 / 2.75
    delays = {0: 35e-12, 8: 41e-12}
    placed = bench.sweep_edges(2.75, 20, delays)
    offsets = np.array([bench.SWEEP_OFFSETS[0]] * bench.SWEEP_START + list(bench.SWEEP_OFFSETS))
    for sample, tap in bench.HOLD_TAP.items():
        instants, levels = placed[sample]
        edges = bench.FIRST_EDGE + (tap / 16 + np.arange(offsets.size)) * period + delays[sample]
        assert instants == pytest.approx(edges + offsets)
        assert list(levels[:4]) == [1, 0, 1, 0]
    with pytest.raises(ValueError):
        bench.sweep_edges(2.75, 5, delays)


def test_deck_records_the_first_samples_and_their_retime_clocks():
    joined = bench.DECK.read_text().replace("\n+", " ")
    vectors = re.search(r"^wrdata hold.txt (.*)$", joined, re.M).group(1).split()
    assert vectors == ["v(xdeser.retime14)", "v(xdeser.retime6)", "v(s0)", "v(s8)", "v(xdeser.r0)", "v(xdeser.r8)"]


def test_first_samples_change_in_a_fast_cycle():
    pattern = bench.sample_pattern(bench.CYCLES)
    fast = bench.decision_schedule(bench.CYCLES, 1.0, 2.0) == 1.0
    for sample in bench.HOLD_TAP:
        changed = np.flatnonzero(np.diff(pattern[:, sample])) + 1
        assert np.any(fast[changed]), sample
