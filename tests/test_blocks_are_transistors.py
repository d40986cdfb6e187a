import pathlib
import re
import tomllib

import pytest

from scripts import junctions

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rx.toml"
LEVELS = ["rx_ring", "rx_lane"]
ALLOWED = {"n": "transistor", "r": "resistor", "c": "capacitor", "x": "instance"}
SUPPLIES = {"vdd_a", "vdd_d", "vss", "0"}


def listed_cells():
    config = tomllib.loads(CONFIG.read_text())
    own = {cell["name"]: ROOT / cell["netlist"] for cell in config.get("cell", [])}
    kit = [name for name in config["library"]["cells"] if name not in own]
    return own, kit


statements = junctions.statements


def check_block(name, path, known):
    body = list(statements(path.read_text()))
    heads = [line for line in body if line.lower().startswith(".subckt")]
    assert len(heads) == 1, f"{path.name}: one subcircuit a file"
    assert heads[0].split()[1] == name, f"{path.name}: defines {heads[0].split()[1]}"
    for line in body:
        if line.startswith("."):
            assert line.lower().split()[0] in (".subckt", ".ends"), f"{path.name}: {line}"
            continue
        kind = line[0].lower()
        assert kind in ALLOWED, f"{path.name}: {line.split()[0]} is no kit device, R, C or instance"
        if kind == "x":
            words = [word for word in line.split() if "=" not in word and word != "params:"]
            assert words[-1] in known, f"{path.name}: {words[-1]} is not a listed block or kit cell"
        if kind == "n":
            assert re.search(r"\b[np]mos_(lvt|rvt|slvt)\b", line), f"{path.name}: {line}"
            lengths = re.findall(r"\bl=(\S+)", line, re.I)
            assert lengths == ["20n"], f"{path.name}: {line.split()[0]} is not drawn at the kit's 20 nm gate"
    check_wire_estimates(path.name, heads[0], body)
    faults = junctions.check(path)
    assert not faults, f"{path.name}: junction areas off the rule: {'; '.join(faults[:4])}"


def nets_of(line):
    """Nodes of a device or instance line, in the order they are written."""
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    kind = words[0][0].lower()
    if kind == "n":
        return words[1:5]
    if kind in "rc":
        return words[1:3]
    return words[1:-1]


def check_wire_estimates(name, head, body):
    """Every net inside a block, ports and supplies aside, carries a wire capacitor to vss."""
    ports = {word for word in head.split()[2:] if "=" not in word and word != "params:"}
    nets, loaded = set(), set()
    for line in body:
        if line.startswith("."):
            continue
        nodes = nets_of(line)
        nets.update(nodes)
        if line[0].lower() == "c" and "wire_scale" in line and nodes[1] in ("vss", "0"):
            loaded.add(nodes[0])
    missing = sorted(nets - ports - SUPPLIES - loaded)
    assert not missing, f"{name}: nets without a wire estimate: {' '.join(missing[:8])}"


def test_every_listed_block_is_transistors():
    own, kit = listed_cells()
    assert own, "no own block is listed"
    known = set(own) | set(kit) | set(LEVELS)
    for name, path in own.items():
        check_block(name, path, known)


@pytest.mark.parametrize("level", LEVELS)
def test_levels_above_are_instances_and_loads(level):
    own, kit = listed_cells()
    check_block(level, ROOT / "circuits" / f"{level}.sp", set(own) | set(kit) | set(LEVELS))


def test_a_behavioural_source_is_refused(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text("* bad\n.subckt bad a b vss\nBamp b vss v=2*v(a)\n.ends\n")
    with pytest.raises(AssertionError):
        check_block("bad", bad, set())
    switch = tmp_path / "sw.sp"
    switch.write_text("* sw\n.subckt sw a b c vss\nS1 a b c vss swmod\n.ends\n")
    with pytest.raises(AssertionError):
        check_block("sw", switch, set())


def test_a_gate_length_the_kit_cannot_draw_is_refused(tmp_path):
    long_gate = tmp_path / "long.sp"
    long_gate.write_text("* long\n.subckt long a b vdd_a vss\n"
                         "Ninv b a vss vss nmos_lvt l=400n nfin=2\n.ends\n")
    with pytest.raises(AssertionError, match="20 nm"):
        check_block("long", long_gate, set())
    drawn = tmp_path / "drawn.sp"
    drawn.write_text("* drawn\n.subckt drawn a b vdd_a vss\n"
                     "Ninv b a vss vss nmos_lvt l=20n nfin=2\n.ends\n")
    junctions.annotate(drawn)
    check_block("drawn", drawn, set())


def test_a_net_without_its_wire_estimate_is_refused(tmp_path):
    bare = tmp_path / "bare.sp"
    bare.write_text("* bare\n.subckt bare a b vdd_a vss\n"
                    "Ntop b a plate vss nmos_lvt l=20n nfin=2\n"
                    "Cplate plate vss {14a*cap_scale}\n.ends\n")
    with pytest.raises(AssertionError, match="plate"):
        check_block("bare", bare, set())
    loaded = tmp_path / "loaded.sp"
    loaded.write_text(bare.read_text().replace("bare", "loaded").replace(
        ".ends", "Cwplate plate vss {0.15f*wire_scale}\n.ends"))
    junctions.annotate(loaded)
    check_block("loaded", loaded, set())


def test_a_device_without_junction_areas_is_refused(tmp_path):
    bare = tmp_path / "bare.sp"
    bare.write_text("* bare\n.subckt bare a b vdd_a vss\n"
                    "Ninv b a vss vss nmos_lvt l=20n nfin=2\n.ends\n")
    with pytest.raises(AssertionError, match="junction"):
        check_block("bare", bare, set())
    junctions.annotate(bare)
    check_block("bare", bare, set())
    assert "adej=1.836e-15" in bare.read_text() and "pdej=1.22e-07" in bare.read_text()


def test_junction_values_off_the_rule_are_refused(tmp_path):
    doubled = tmp_path / "doubled.sp"
    doubled.write_text("* doubled\n.subckt doubled a b vdd_a vss\n"
                       "Ninv b a vss vss nmos_lvt l=20n nfin=2 asej=3.672e-15 adej=1.836e-15 "
                       "psej=1.22e-07 pdej=1.22e-07\n.ends\n")
    with pytest.raises(AssertionError, match="asej"):
        check_block("doubled", doubled, set())


def test_a_stack_diffusion_is_counted_once(tmp_path):
    stack = tmp_path / "stack.sp"
    stack.write_text("* stack\n.subckt stack a b y vdd_a vss\n"
                     "Ntop y a mid vss nmos_lvt l=20n nfin=4\n"
                     "Nbottom mid b vss vss nmos_lvt l=20n nfin=2\n"
                     "Cwmid mid vss {0.15f*wire_scale}\n.ends\n")
    rule = junctions.expected(stack.read_text())
    assert rule["Ntop"]["asej"] == pytest.approx(4 * 27e-9 * 34e-9 / 2)
    assert rule["Nbottom"]["adej"] == pytest.approx(4 * 27e-9 * 34e-9 / 2)
    assert rule["Ntop"]["adej"] == pytest.approx(4 * 27e-9 * 34e-9)
    assert rule["Nbottom"]["asej"] == pytest.approx(2 * 27e-9 * 34e-9)
    assert rule["Nbottom"]["psej"] == pytest.approx(2 * 27e-9 + 68e-9)
    assert rule["Ntop"]["psej"] == pytest.approx((4 * 27e-9 + 68e-9) / 2)
