import pathlib
import random
import subprocess

import pytest

from scripts.picker_replay import replay, run_picker
from scripts.sigma_delta import sigma_delta

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tb" / "logic_unit.sv"


# sample words from a bit stream, four samples a bit

def sample_words(bits, boundaries):
    """Bit n starts at sample 4n + boundaries[n], so its edge lies before slot boundaries[n] mod 4."""
    samples = [1 - bits[0]] * boundaries[0]
    for n, bit in enumerate(bits[:-1]):
        samples += [bit] * (4 + boundaries[n + 1] - boundaries[n])
    return [sum(value << i for i, value in enumerate(samples[64 * w:64 * (w + 1)]))
            for w in range(len(samples) // 64)]


def stream(words):
    bits = []
    for word in words:
        bits += [(word >> b) & 1 for b in range(16)]
    return bits


def contains(haystack, needle):
    text = "".join(map(str, haystack))
    return "".join(map(str, needle)) in text


@pytest.mark.parametrize("edge_slot", [0, 1, 2, 3])
def test_picker_finds_edge_and_bits(edge_slot, tmp_path):
    rng = random.Random(edge_slot)
    preamble = [n & 1 for n in range(16 * 24)]
    payload = [rng.getrandbits(1) for _ in range(16 * 40)]
    bits = preamble + payload
    # edges alternate between the boundaries before and after sample e
    boundaries = [4 + edge_slot + (n & 1) for n in range(len(bits) + 1)]
    words = sample_words(bits, boundaries)
    rows = replay(words, 16, tmp_path)
    assert rows[-1]["e"] == edge_slot
    received = stream([row["data"] for row in rows if row["valid"]])
    assert len(received) == 16 * (len(words) - 16)
    # every bit once and in order, also where the bit straddles two words (e = 2, 3)
    assert contains(bits, received)


def test_run_picker_returns_valid_words_only(tmp_path):
    bits = [n & 1 for n in range(16 * 20)]
    words = sample_words(bits, [5 + (n & 1) for n in range(len(bits) + 1)])
    data = run_picker(words, 8, tmp_path)
    assert len(data) == len(words) - 8
    assert set(data) <= {0x5555, 0xAAAA}


def test_edge_error_sign(tmp_path):
    # acquire on edge slot 2, then move every edge a step early and a step late
    bits = [n & 1 for n in range(16 * 60)]
    acquire = [6 + (n & 1) for n in range(16 * 20)]
    early = [6] * (16 * 20)
    late = [7] * (16 * 20)
    words = sample_words(bits, acquire + early + late + [7])
    rows = replay(words, 20, tmp_path)
    assert rows[-1]["e"] == 2
    early_rows = rows[22:38]
    late_rows = rows[42:58]
    # an edge before sample e is early and gives K = -1/2
    assert all(row["edge_sum"] == -row["edge_count"] for row in early_rows)
    assert all(row["edge_sum"] == row["edge_count"] for row in late_rows)
    assert all(row["edge_count"] == 16 for row in early_rows + late_rows)


def test_edge_error_wraps_at_three_halves(tmp_path):
    bits = [n & 1 for n in range(16 * 40)]
    boundaries = [5 + (n & 1) for n in range(16 * 20)] + [7] * (16 * 10) + [4] * (16 * 10) + [4]
    rows = replay(sample_words(bits, boundaries), 20, tmp_path)
    assert rows[-1]["e"] == 1
    # the boundary after e + 1 gives +3/2, the boundary before e - 1 gives -3/2
    assert all(row["edge_sum"] == 3 * row["edge_count"] for row in rows[22:28])
    assert all(row["edge_sum"] == -3 * row["edge_count"] for row in rows[32:38])


def test_replay_rejects_garbled_words(tmp_path):
    with pytest.raises(ValueError):
        replay([1 << 64], 0, tmp_path)
    with pytest.raises(ValueError):
        replay([-1], 0, tmp_path)
    with pytest.raises(ValueError):
        replay([0, 1], 3, tmp_path)
    with pytest.raises(ValueError):
        replay([], 0, tmp_path)


# rx_logic around the behavioural lane of tb/logic_unit.sv

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_unit")
    binary = folder / "logic_unit.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return binary


def run_bench(binary, **args):
    command = ["vvp", "-n", str(binary)] + [f"+{key}={value}" for key, value in args.items()]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "BENCH_DONE" in run.stdout, run.stdout[-2000:] + run.stderr
    result = {"offsets": {}, "registers": {}, "data": []}
    for line in run.stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "OFFSET":
            result["offsets"][int(fields[1])] = float(fields[2])
        elif fields[0] == "REG":
            result["registers"][int(fields[1])] = int(fields[2])
        elif fields[0] == "DATA":
            result["data"].append(int(fields[2], 16))
        elif fields[0] == "FINE":
            result.setdefault("fine", []).append(int(fields[1]))
        elif fields[0] == "RESULT":
            result.update({key: float(value) for key, value in (item.split("=") for item in fields[1:])})
    return result


def prbs_violations(words, skip_words=8):
    bits = stream(words[skip_words:])
    return sum(1 for n in range(7, len(bits)) if bits[n] != bits[n - 7] ^ bits[n - 6])


def signed_trim(code):
    return -(code & 31) if code & 32 else code & 31


TRIM_BASE = 0x10


@pytest.mark.parametrize("polarity", [1, -1])
def test_offset_search_reaches_one_lsb(bench, polarity):
    result = run_bench(bench, words=400, seed=3, polarity=polarity, lsb_mv=3.0, noise_mv=1.0)
    registers = result["registers"]
    assert registers[0x07] == 0
    for k, offset in result["offsets"].items():
        trim = signed_trim(registers[TRIM_BASE + k])
        residual = offset - polarity * 3.0 * trim
        assert abs(residual) <= 3.0 + 1.0, (k, offset, trim)


def test_offset_out_of_range_fails(bench):
    result = run_bench(bench, words=400, seed=3, bad_sampler=5, bad_offset_mv=120.0)
    assert result["fail"] == 1 and result["locked"] == 0
    assert result["registers"][0x07] == 1 << 5
    assert result["registers"][0x01] & 1


def period_ps(p0, ratio, step, band, fine):
    return p0 / ratio ** band * (1 + step * fine)


@pytest.mark.parametrize("case, p0, ratio, band, fine", [
    ("middle of band 3", 618.0, 1.10, 3, 64),
    ("overlap of bands 3 and 4", 500 * 1.1 ** 3 / 1.0236, 1.10, None, None),
    ("code 16 of a 25% overlap", 500 * 1.1229 ** 3 / 1.0192, 1.1229, None, None),
    ("fast end of the bank", 500 * 1.1 ** 7 / 1.0096, 1.10, 7, 8),
    ("slow end of the bank", 500 / 1.138, 1.10, 0, 115),
    ("band move", 500 * 1.14 ** 3 / 1.0036, 1.14, 4, 120),
])
def test_band_and_fine_search(bench, case, p0, ratio, band, fine):
    result = run_bench(bench, words=2200, p0_ps=p0, band_ratio=ratio, jitter_ps=1)
    assert result["locked"] == 1 and result["fail"] == 0, case
    registers = result["registers"]
    found_band, found_fine = registers[0x02], registers[0x0A]
    if band is not None:
        assert found_band == band, case
        assert abs(found_fine - fine) <= 2, case
    assert abs(period_ps(p0, ratio, 0.0012, found_band, found_fine) - 500) <= 2 * 0.6, case
    assert prbs_violations(result["data"]) == 0, case


def test_ring_out_of_reach_fails(bench):
    result = run_bench(bench, words=2200, p0_ps=300.0)
    assert result["fail"] == 1 and result["locked"] == 0
    assert result["registers"][0x01] & 2


@pytest.mark.parametrize("ppm", [300, -300])
def test_tracking_holds_offset(bench, ppm):
    result = run_bench(bench, words=6000, ppm=ppm, jitter_ps=2)
    assert result["locked"] == 1
    assert len(result["data"]) > 4000
    assert prbs_violations(result["data"]) == 0
    # gain is about 32 / (count_mid - count_max) codes, held with 7 fraction bits
    registers = result["registers"]
    expected = 4096 / (registers[0x08] - registers[0x09])
    assert abs(registers[0x05] - expected) <= 1


@pytest.mark.parametrize("code_x16", [64 * 16 + 5, 21 * 16 + 11])
def test_modulator_matches_python(bench, code_x16):
    result = run_bench(bench, mode="modulator", code=code_x16, words=256)
    assert result["fine"] == sigma_delta(code_x16, 256)
    assert abs(sum(result["fine"]) / 256 - code_x16 / 16) <= 1 / 16
