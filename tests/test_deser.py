import numpy as np
import pytest

from scripts import deser_bench as bench
from scripts import waves

VDD = 0.7
PERIOD = 500e-12
STEP = PERIOD / 16
DELAY = 30e-12


def ideal_deser(pattern, alignment=0, resolution=1e-12):
    """Bank outputs and wclk of a perfect deser: cycle c lands in bank (c + alignment) mod 4."""
    cycles = len(pattern)
    time = np.arange(0.0, bench.FIRST_EDGE + (cycles + 2) * PERIOD, resolution)
    data = np.zeros((64, time.size))
    wclk = np.zeros(time.size)
    for cycle in range(cycles):
        load = bench.FIRST_EDGE + (cycle + 1) * PERIOD + 12 * STEP + DELAY
        bank = (cycle + alignment) % 4
        after = time >= load
        data[16 * bank:16 * bank + 16, after] = VDD * pattern[cycle][:, None]
        if bank == 3:
            rise = load - 12 * STEP + PERIOD + 4 * STEP
            wclk[(time >= rise) & (time < rise + 2 * PERIOD)] = VDD
    return time, wclk, data


def check(time, wclk, data, pattern):
    edges, levels = bench.sample_banks(time, wclk, data, VDD)
    words = bench.decide(levels, VDD)
    expected = bench.expected_words(edges, pattern, PERIOD)
    return bench.count_errors(words, expected)


@pytest.mark.parametrize("alignment", [0, 1, 2, 3])
def test_known_words(alignment):
    pattern = bench.sample_pattern(14)
    time, wclk, data = ideal_deser(pattern, alignment)
    edges, levels = bench.sample_banks(time, wclk, data, VDD)
    words = bench.decide(levels, VDD)
    expected = bench.expected_words(edges, pattern, PERIOD)
    values = bench.read_words(time, wclk, data, VDD)
    newest = [int(np.floor((edge - bench.FIRST_EDGE - 12 * STEP) / PERIOD)) - 1 for edge in edges]
    for word, value, last in zip(words, values, newest):
        if last >= 3:
            known = pattern[last - 3:last + 1].reshape(64)
            assert np.array_equal(word, known)
            assert value == sum(int(bit) << i for i, bit in enumerate(known))
    assert bench.count_errors(words, expected) == (0, 64 * sum(last >= 3 for last in newest))
    assert sum(want is not None for want in expected) >= 2


def test_swapped_wclk_edge_is_caught():
    pattern = bench.sample_pattern(14)
    time, wclk, data = ideal_deser(pattern)
    errors, checked = check(time, VDD - wclk, data, pattern)
    assert checked >= 128
    assert errors > checked // 4


def test_bank_order_is_checked():
    pattern = bench.sample_pattern(14)
    time, wclk, data = ideal_deser(pattern)
    swapped = np.concatenate([data[48:], data[16:48], data[:16]])
    errors, checked = check(time, wclk, swapped, pattern)
    assert errors > checked // 8


def test_sample_order_is_checked():
    pattern = bench.sample_pattern(14)
    time, wclk, data = ideal_deser(pattern)
    swapped = data.copy()
    swapped[[7, 8]] = data[[8, 7]]
    errors, _ = check(time, wclk, swapped, pattern)
    assert 0 < errors


def test_undecided_level_counts_as_error():
    pattern = bench.sample_pattern(14)
    time, wclk, data = ideal_deser(pattern)
    data[5] = VDD / 2
    _, levels = bench.sample_banks(time, wclk, data, VDD)
    assert (bench.decide(levels, VDD)[:, 5] == -1).all()
    errors, checked = check(time, wclk, data, pattern)
    assert errors == checked // 64


def test_bad_inputs_raise():
    pattern = bench.sample_pattern(14)
    time, wclk, data = ideal_deser(pattern)
    garbled = data.copy()
    garbled[3, 100] = np.nan
    for reader in (bench.sample_banks, bench.read_words):
        with pytest.raises(ValueError):
            reader(time, wclk, data[:63], VDD)
        with pytest.raises(ValueError):
            reader(time, wclk[:-1], data, VDD)
        with pytest.raises(ValueError):
            reader(time, np.zeros_like(wclk), data, VDD)
        with pytest.raises(ValueError):
            reader(time, wclk, garbled, VDD)
        with pytest.raises(ValueError):
            reader(time, wclk, data, 0.0)
    with pytest.raises(ValueError):
        bench.expected_words([1e-9], pattern[:, :15], PERIOD)
    with pytest.raises(ValueError):
        bench.count_errors([np.zeros(64)], [])


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "words.txt", 65)
    (tmp_path / "words.txt").write_text("0 0.1\n1e-12 garbage\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "words.txt", 65)


def test_bank_margins_pick_the_worst_in_either_order():
    time = np.arange(0.0, 2e-9, 1e-12)
    line = np.where((time >= 0.2e-9) & (time < 1.15e-9), VDD, 0.0)
    data = np.array([line, np.where(time >= 0.9e-9, VDD, 0.0)])
    first, second = 0.3e-9, 1.0e-9
    for edges in ([first, second], [second, first]):
        setup, hold = bench.bank_margins(time, data, edges, VDD)
        assert setup == pytest.approx(0.1e-9, abs=2e-12)
        assert hold == pytest.approx(0.15e-9, abs=2e-12)


def test_clock_edges_land_on_their_phase():
    for phase in (4, 6, 12, 14):
        points = np.array(bench.clock_pwl(phase, PERIOD, 3e-9, VDD))
        rise = waves.crossings(points[:, 0], points[:, 1], VDD / 2, "rise")
        fall = waves.crossings(points[:, 0], points[:, 1], VDD / 2, "fall")
        first = bench.FIRST_EDGE + phase * STEP
        assert rise[0] == pytest.approx(first, abs=0.1e-12)
        assert np.diff(rise) == pytest.approx(PERIOD, abs=0.1e-12)
        assert fall[fall > rise[0]][0] == pytest.approx(first + PERIOD / 2, abs=0.1e-12)


def test_latch_output_follows_its_decision():
    pattern = bench.sample_pattern(8)
    sampler = 9
    points = np.array(bench.latch_pwl(sampler, pattern, PERIOD, VDD))
    instants = bench.FIRST_EDGE + sampler * STEP + bench.DECISION + np.arange(8) * PERIOD
    levels = np.interp(instants + 15e-12, points[:, 0], points[:, 1])
    assert np.array_equal(levels > VDD / 2, pattern[:, sampler] == 1)
    early = np.interp(instants - 15e-12, points[:, 0], points[:, 1])
    assert np.array_equal(early[1:] > VDD / 2, pattern[:-1, sampler] == 1)


def test_pattern_differs_every_cycle():
    pattern = bench.sample_pattern(24)
    rows = {tuple(row) for row in pattern}
    assert len(rows) == 24
    assert 0 < pattern.mean() < 1
    with pytest.raises(ValueError):
        bench.sample_pattern(0)


PINS = {"DFFHQNx1_ASAP7_75t_R": ("CLK", "D", "QN"), "ICGx1_ASAP7_75t_R": ("ENA", "SE", "CLK", "GCLK"),
        "INVx1_ASAP7_75t_R": ("A", "Y"), "NOR2xp33_ASAP7_75t_R": ("A", "B", "Y")}


def instances(name):
    """Kit cell instances of a block file as {instance: (cell, {pin: net})}."""
    text = (bench.ROOT / "circuits" / f"{name}.sp").read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in PINS:
            assert words[1:3] == ["vss", "vdd_d"]
            found[words[0]] = (words[-1], dict(zip(PINS[words[-1]], words[3:-1])))
    return found


def test_deser_wiring():
    cells = instances("deser")
    flops = {name: pins for name, (cell, pins) in cells.items() if cell.startswith("DFF")}
    gates = {name: pins for name, (cell, pins) in cells.items() if cell.startswith("ICG")}
    assert len(flops) == 80 and len(gates) == 4
    for j in range(16):
        assert flops[f"xretime{j}"] == {"CLK": "clk14" if j < 8 else "clk6", "D": f"s{j}", "QN": f"r{j}"}
    for k in range(4):
        assert gates[f"xgate{k}"] == {"ENA": f"sel{k}", "SE": "vss", "CLK": "clk12", "GCLK": f"gclk{k}"}
        for j in range(16):
            assert flops[f"xbank{k}_{j}"] == {"CLK": f"gclk{k}", "D": f"r{j}", "QN": f"d{16 * k + j}"}


def test_word_divider_counts_in_bank_order():
    cells = instances("word_divider")
    nets = {"x": 0, "xn": 1, "y": 0, "yn": 1, "wclk": 0}

    def settle():
        for _ in range(4):
            for cell, pins in cells.values():
                if cell.startswith("INV"):
                    nets[pins["Y"]] = 1 - nets[pins["A"]]
                elif cell.startswith("NOR2"):
                    nets[pins["Y"]] = int(not (nets[pins["A"]] or nets[pins["B"]]))

    def clock(edge):
        captured = {pins["QN"]: 1 - nets[pins["D"]] for cell, pins in cells.values()
                    if cell.startswith("DFF") and pins["CLK"] == edge}
        nets.update(captured)
        settle()

    settle()
    loaded, rises = [], []
    for _ in range(12):
        selected = [k for k in range(4) if nets[f"sel{k}"]]
        assert len(selected) == 1
        clock("clk12")
        loaded.append(selected[0])
        before = nets["wclk"]
        clock("clk4")
        if nets["wclk"] and not before:
            rises.append(len(loaded))
    assert all((b - a) % 4 == 1 for a, b in zip(loaded, loaded[1:]))
    assert rises and all(loaded[rise - 1] == 3 for rise in rises)
