import pathlib
import shutil
import subprocess

import pytest

from scripts import trim_lines

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECODE = ROOT / "rtl" / "trim_decode.sv"

OFF = [1] * 5

# setb bank bits 0 to 4, then resetb bank bits 0 to 4, low for on
KNOWN = {
    0b000001: [0, 1, 1, 1, 1] + OFF,
    0b100001: OFF + [0, 1, 1, 1, 1],
    0b010000: [1, 1, 1, 1, 0] + OFF,
    0b110000: OFF + [1, 1, 1, 1, 0],
    0b011111: [0] * 5 + OFF,
    0b111111: OFF + [0] * 5,
    0b000000: OFF + OFF,
    0b100000: OFF + OFF,
}


@pytest.mark.parametrize("field", KNOWN, ids=lambda field: f"{trim_lines.signed(field):+d}{'n' if field == 32 else ''}")
def test_levels_of_known_codes(field):
    assert trim_lines.levels(field) == KNOWN[field]


def test_fields_of_signed_codes():
    assert [trim_lines.field(code) for code in (1, -1, 16, -16, 31, -31, 0)] == \
        [0b000001, 0b100001, 0b010000, 0b110000, 0b011111, 0b111111, 0]
    assert [trim_lines.signed(field) for field in (0b000001, 0b100001, 0b100000, 0b111111)] == [1, -1, 0, -31]


@pytest.mark.parametrize("bad", [32, -32, 1.5])
def test_codes_out_of_range_are_refused(bad):
    with pytest.raises(ValueError):
        trim_lines.field(bad)


def test_levels_refuse_a_garbled_field():
    for bad in (64, -1, "x3", None):
        with pytest.raises((ValueError, TypeError)):
            trim_lines.levels(bad)


def test_names_follow_the_levels():
    assert trim_lines.names(7)[0] == "select7_setb0"
    assert trim_lines.names(7)[4] == "select7_setb4"
    assert trim_lines.names(7)[5] == "select7_resetb0"
    assert trim_lines.sources(7, 0b100010, 0.7)[6] == "Vselect7_resetb1 select7_resetb1 0 0"


TESTBENCH = """
module trim_decode_test;
  logic [5:0] code;
  logic [9:0] select_n;
  trim_decode dut (.code(code), .select_n(select_n));
  initial begin
    for (int value = 0; value < 64; value++) begin
      code = 6'(value);
      #1 $display("%0d %b", value, select_n);
    end
    $finish;
  end
endmodule
"""


def test_logic_decode_matches_the_script(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    bench = tmp_path / "trim_decode_test.sv"
    bench.write_text(TESTBENCH)
    binary = tmp_path / "trim_decode_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trim_decode_test", "-o", str(binary),
                            str(bench), str(DECODE)], capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
    assert [int(value) for value, _ in rows] == list(range(64))
    for value, bits in rows:
        # %b prints select_n[9] first
        assert [int(bit) for bit in reversed(bits)] == trim_lines.levels(int(value)), value


def instance_nodes(text, cell):
    """Node lists of every instance of cell in a deck, continuation lines joined."""
    joined = text.replace("\n+", " ")
    found = []
    for line in joined.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word and word != "params:"]
        if words and words[0][0] in "xX" and words[-1] == cell:
            found.append(words[1:-1])
    return found


def test_every_sampler_instance_carries_the_ten_selects():
    head = (ROOT / "circuits" / "sampler.sp").read_text().replace("\n+", " ")
    ports = next(line for line in head.splitlines() if line.startswith(".subckt")).split()[2:]
    ports = [port for port in ports if "=" not in port and port != "params:"]
    assert ports[5:15] == [f"select_{side}{bit}" for side in trim_lines.SIDES for bit in range(5)]
    from scripts import char_ctle
    decks = {path.name: path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))}
    decks["rx_lane.sp"] = (ROOT / "circuits" / "rx_lane.sp").read_text()
    decks["front_end_deck"] = "\n".join(char_ctle.front_end_deck("header.spice", "cells.spice", [1, 0] * 8, 1000.0))
    counted = 0
    for name, text in decks.items():
        for nodes in instance_nodes(text, "sampler"):
            assert len(nodes) == len(ports), (name, nodes[:5])
            counted += 1
    assert counted >= 16 * 9


def test_lane_ports_hold_the_selects_in_sampler_order():
    text = (ROOT / "circuits" / "rx_lane.sp").read_text().replace("\n+", " ")
    head = next(line for line in text.splitlines() if line.startswith(".subckt")).split()
    selects = [word for word in head if word.startswith("select")]
    assert selects == [name for sampler in range(16) for name in trim_lines.names(sampler)]
    for sampler, nodes in enumerate(instance_nodes(text, "sampler")):
        assert nodes[5:15] == trim_lines.names(sampler)
    lane = instance_nodes((ROOT / "benches" / "lane.sp").read_text(), "rx_lane")
    ports = [word for word in head[2:] if "=" not in word and word != "params:"]
    assert len(lane) == 1 and lane[0] == ports[:-1] + ["0"]
