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
    decisions = bench.decision_schedule(8, 30e-12, 90e-12)
    points = np.array(bench.latch_pwl(sampler, pattern, PERIOD, VDD, decisions))
    instants = bench.FIRST_EDGE + sampler * STEP + decisions + np.arange(8) * PERIOD
    crossings = waves.crossings(points[:, 0], points[:, 1], VDD / 2, "both")
    changed = np.flatnonzero(np.diff(np.concatenate([[0], pattern[:, sampler]])))
    assert crossings == pytest.approx(instants[changed], abs=0.1e-12)
    levels = np.interp(instants + 15e-12, points[:, 0], points[:, 1])
    assert np.array_equal(levels > VDD / 2, pattern[:, sampler] == 1)
    early = np.interp(instants - 15e-12, points[:, 0], points[:, 1])
    assert np.array_equal(early[1:] > VDD / 2, pattern[:-1, sampler] == 1)


def test_decision_schedule_alternates_fast_and_slow():
    assert list(bench.decision_schedule(5, 20e-12, 60e-12)) == [20e-12, 60e-12, 20e-12, 60e-12, 20e-12]
    with pytest.raises(ValueError):
        bench.decision_schedule(5, 60e-12, 20e-12)
    with pytest.raises(ValueError):
        bench.decision_schedule(5, 0.0, 20e-12)


def test_pattern_differs_every_cycle():
    pattern = bench.sample_pattern(24)
    rows = {tuple(row) for row in pattern}
    assert len(rows) == 24
    assert 0 < pattern.mean() < 1
    with pytest.raises(ValueError):
        bench.sample_pattern(0)


PINS = {"retime_flop": ("d", "clk", "clkb", "q", "vdd", "vss"),
        "clock_gate": ("en", "clk", "gclk", "gclkb", "vdd", "vss")}
SUPPLY = {"vdd_d": 1, "vss": 0}


def netlist(name):
    """Cell instances {name: (cell, {pin: net})}, transistors [(drain, gate, source, kind)] and the
    nets that leave the transistors (ports and cell pins) of a block."""
    text = (bench.ROOT / "circuits" / f"{name}.sp").read_text()
    text = text.replace("\n+", " ")
    cells, devices, pins = {}, [], set()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            pins.update(words[2:])
        elif words[0].startswith("x"):
            assert words[-1] in PINS, f"{words[0]} is an unknown cell"
            cells[words[0]] = (words[-1], dict(zip(PINS[words[-1]], words[1:-1])))
        elif words[0].startswith("N"):
            kind = "n" if words[5].startswith("nmos") else "p"
            devices.append((words[1], words[2], words[3], kind))
    for _, connections in cells.values():
        pins.update(connections.values())
    return cells, devices, pins


def settle(devices, pins, nets):
    """Static CMOS levels of every net that a transistor drives, from the nets already known.

    A net is 1 through a chain of conducting pmos to vdd_d and 0 through conducting nmos to
    vss. The chain may pass only stack nodes, which no gate and no pin uses.
    """
    nets = {**nets, **SUPPLY}
    gates = {gate for _, gate, _, _ in devices}
    channels = {net for drain, _, source, _ in devices for net in (drain, source)} - set(SUPPLY)
    stacks = channels - gates - set(pins)
    outputs = channels - stacks - set(nets)
    for _ in range(len(devices)):
        changed = False
        for net in outputs:
            level = None
            for rail, kind in (("vdd_d", "p"), ("vss", "n")):
                if _conducts(devices, nets, net, rail, kind, stacks):
                    assert level is None, f"{net} is driven both ways"
                    level = SUPPLY[rail]
            if nets.get(net) != level:
                nets[net] = level
                changed = True
        if not changed:
            return nets
    raise AssertionError("the gates do not settle")


def _conducts(devices, nets, start, rail, kind, stacks):
    on = 1 if kind == "n" else 0
    seen, todo = {start}, [start]
    while todo:
        net = todo.pop()
        for drain, gate, source, device in devices:
            if device != kind or nets.get(gate) != on or net not in (drain, source):
                continue
            other = source if net == drain else drain
            if other == rail:
                return True
            if other in stacks and other not in seen:
                seen.add(other)
                todo.append(other)
    return False


def test_settle_knows_a_nor_and_an_inverter():
    devices = [("y", "a", "mid", "p"), ("mid", "b", "vdd_d", "p"), ("y", "a", "vss", "n"), ("y", "b", "vss", "n"),
               ("z", "y", "vss", "n"), ("z", "y", "vdd_d", "p")]
    for a in (0, 1):
        for b in (0, 1):
            nets = settle(devices, {"a", "b", "y", "z"}, {"a": a, "b": b})
            assert nets["y"] == int(not (a or b))
            assert nets["z"] == 1 - nets["y"]
    with pytest.raises(AssertionError):
        settle([("y", "a", "vss", "n"), ("y", "b", "vdd_d", "p")], {"a", "b", "y"}, {"a": 1, "b": 0})


def test_deser_wiring():
    cells, devices, pins = netlist("deser")
    flops = {name: pins for name, (cell, pins) in cells.items() if cell == "retime_flop"}
    gates = {name: pins for name, (cell, pins) in cells.items() if cell == "clock_gate"}
    assert len(flops) == 80 and len(gates) == 4
    for clock in (0, 1):
        nets = settle(devices, pins, {"clk14": clock, "clk6": clock, "clk12": clock})
        for j in range(16):
            flop = flops[f"xretime{j}"]
            assert (flop["d"], flop["q"]) == (f"s{j}", f"r{j}")
            assert nets[flop["clk"]] == clock and nets[flop["clkb"]] == 1 - clock
            phase = "clk14" if j < 8 else "clk6"
            assert flop["clk"] in _follows(devices, phase)
        for k in range(4):
            gate = gates[f"xgate{k}"]
            assert gate["en"] == f"sel{k}" and nets[gate["clk"]] == clock
            assert gate["clk"] in _follows(devices, "clk12")
            for j in range(16):
                assert flops[f"xbank{k}_{j}"] == {"d": f"r{j}", "clk": gate["gclk"], "clkb": gate["gclkb"],
                                "q": f"d{16 * k + j}", "vdd": "vdd_d", "vss": "vss"}


def _follows(devices, source):
    """Nets that a chain of inverters drives from `source`."""
    found, todo = set(), [source]
    while todo:
        net = todo.pop()
        for drain, gate, _, _ in devices:
            if gate == net and drain not in found:
                found.add(drain)
                todo.append(drain)
    return found


def test_word_divider_counts_in_bank_order():
    cells, devices, pins = netlist("word_divider")
    flops = [connections for cell, connections in cells.values() if cell == "retime_flop"]
    assert len(flops) == 3
    state = {flop["q"]: 0 for flop in flops}

    def clock(phase):
        before = settle(devices, pins, {**state, "clk12": 0, "clk4": 0, phase: 0})
        after = settle(devices, pins, {**state, "clk12": 0, "clk4": 0, phase: 1})
        for flop in flops:
            assert after[flop["clkb"]] == 1 - after[flop["clk"]]
        rising = [flop for flop in flops if before[flop["clk"]] == 0 and after[flop["clk"]] == 1]
        state.update({flop["q"]: before[flop["d"]] for flop in rising})
        return len(rising)

    loaded, rises = [], []
    for _ in range(12):
        nets = settle(devices, pins, {**state, "clk12": 0, "clk4": 0})
        selected = [k for k in range(4) if nets[f"sel{k}"]]
        assert len(selected) == 1
        assert clock("clk12") == 2
        loaded.append(selected[0])
        before = state["wclk"]
        assert clock("clk4") == 1
        if state["wclk"] and not before:
            rises.append(len(loaded))
    assert all((b - a) % 4 == 1 for a, b in zip(loaded, loaded[1:]))
    assert rises and all(loaded[rise - 1] == 3 for rise in rises)
