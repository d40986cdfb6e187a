import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rx.toml"
LEVELS = ["rx_ring", "rx_lane"]
ALLOWED = {"n": "transistor", "r": "resistor", "c": "capacitor", "x": "instance"}


def listed_cells():
    config = tomllib.loads(CONFIG.read_text())
    own = {cell["name"]: ROOT / cell["netlist"] for cell in config.get("cell", [])}
    kit = [name for name in config["library"]["cells"] if name not in own]
    return own, kit


def statements(text):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = re.split(r"\s;|\s\$", line)[0].strip()
        if line and not line.startswith("*"):
            yield line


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
