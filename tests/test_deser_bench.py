import re
import subprocess

import numpy as np
import pytest

from scripts import deser_bench as bench

CASES = bench.ROOT / "tests" / "cases"
VDD = 0.7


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
    text, pattern, period = bench.stimulus(2.75, 13, VDD)
    assert period == pytest.approx(1e-9 / 2.75)
    assert pattern.shape == (13, 16)
    sources = re.findall(r"^v(\w+) (\w+) 0 pwl\(", text, re.M)
    assert sorted(node for _, node in sources) == sorted([f"tap{k}" for k in bench.TAPS]
                                                         + [f"latch{j}" for j in range(16)])
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+) uic$", text, re.M)
    assert tran.groups() == ("1p", "4777.3p", f"{bench.MAX_STEP * 1e12:g}p")


def test_stimulus_latch_matches_the_pattern():
    text, pattern, period = bench.stimulus(2.0, 6, VDD)
    pairs = re.search(r"^vlatch11 latch11 0 pwl\((.*)\)$", text, re.M).group(1).split()
    points = np.array([[float(t[:-1]) * 1e-12, float(v)] for t, v in zip(pairs[::2], pairs[1::2])])
    instants = bench.FIRST_EDGE + 11 * period / 16 + bench.DECISION + np.arange(6) * period + 15e-12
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


def fake_ngspice(log, words=None, code=0, gates=None):
    def run(command, cwd, stdout, **_):
        stdout.write(log)
        if words is not None:
            (cwd / "words.txt").write_text(words)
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
    return bench.run_rate(tmp_path / "run", header, netlist, 2.0, cycles=13)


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
    _, pattern, period = bench.stimulus(2.0, 13, VDD)
    result = run_faked(tmp_path, monkeypatch, good, ideal_words(pattern, period))
    assert result["errors"] == 0 and result["words"] >= 2 and result["gate_errors"] == 0
    assert result["analysis_s"] == 90.1196 and 0 <= result["cpu_s"] < 5


def test_run_rate_catches_a_wrong_bit(tmp_path, monkeypatch):
    good = (CASES / "deser_log_good.txt").read_text()
    _, pattern, period = bench.stimulus(2.0, 13, VDD)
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
    _, pattern, period = bench.stimulus(2.0, 13, VDD)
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


def fake_rate(folder, header, netlist, ring_ghz, *_):
    return {"errors": 0, "words": 2, "gate_errors": 0, "setup_ps": 200.0, "hold_ps": 150.0 if ring_ghz < 2.5 else None,
            "cpu_s": 50.0, "equations": 3162, "timepoints": 2000, "simulated_ns": 6.55}


def run_main(monkeypatch, capsys, tmp_path, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    monkeypatch.setattr(bench, "run_rate", fake_rate)
    monkeypatch.setattr(bench.sys, "argv", ["deser_bench.py", "--out", str(tmp_path / "out")] + argv)
    bench.main()
    return dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


def test_one_rate_prints_unprefixed_figures(monkeypatch, capsys, tmp_path):
    figures = run_main(monkeypatch, capsys, tmp_path, ["--rate", "2.0"])
    assert figures == {"errors": "0", "words": "2", "gate_errors": "0", "setup_ps": "200", "hold_ps": "150",
                       "cpu_s": "50.0"}


def test_both_rates_and_a_missing_figure_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(RuntimeError, match="no hold_ps at 2.75 GHz"):
        run_main(monkeypatch, capsys, tmp_path, [])
    assert "fast_errors = 0" in capsys.readouterr().out
