import random

import pytest

from scripts.picker_replay import replay, run_picker


# sample words from a bit stream

def sample_words(bits, boundaries, samples_per_bit=4):
    """Bit n starts at sample S n + boundaries[n], so its edge lies before slot boundaries[n] mod S."""
    samples = [1 - bits[0]] * boundaries[0]
    for n, bit in enumerate(bits[:-1]):
        samples += [bit] * (samples_per_bit + boundaries[n + 1] - boundaries[n])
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


# full rate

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


def test_bit_edges_ignore_a_glitch(tmp_path):
    # 1010 with every edge before sample 2 of its bit, then one sample flipped just after an edge
    bits = [n & 1 for n in range(16 * 8)]
    words = sample_words(bits, [6] * (len(bits) + 1))
    glitched = words[5] ^ (1 << 35)
    rows = replay(words[:5] + [glitched] + words[6:], 2, tmp_path)
    # bit edges are reported one sample late, after the median of three
    clean = rows[4]
    assert clean["bit_edges"] == 16 and clean["edge_count"] == 16
    assert clean["last_edge"] == 63
    noisy = rows[5]
    assert noisy["edge_count"] == 18
    assert noisy["bit_edges"] == 16
    assert noisy["last_edge"] == 63


def test_bit_edges_follow_a_drifting_edge(tmp_path):
    # the edge moves one sample later every word; the last bit edge moves with it
    bits = [n & 1 for n in range(16 * 6)]
    boundaries = [n // 16 for n in range(len(bits) + 1)]
    rows = replay(sample_words(bits, boundaries), 1, tmp_path)
    assert [row["last_edge"] for row in rows[0:3]] == [61, 62, 63]


def test_replay_rejects_garbled_words(tmp_path):
    with pytest.raises(ValueError):
        replay([1 << 64], 0, tmp_path)
    with pytest.raises(ValueError):
        replay([-1], 0, tmp_path)
    with pytest.raises(ValueError):
        replay([0, 1], 3, tmp_path)
    with pytest.raises(ValueError):
        replay([], 0, tmp_path)
    with pytest.raises(TypeError):
        replay([0], 0, tmp_path, half_rate=1)


# half rate, eight samples a bit

@pytest.mark.parametrize("edge_slot", [0, 3, 5, 7])
def test_half_rate_finds_edge_and_bits(edge_slot, tmp_path):
    rng = random.Random(10 + edge_slot)
    preamble = [n & 1 for n in range(8 * 24)]
    payload = [rng.getrandbits(1) for _ in range(8 * 40)]
    bits = preamble + payload
    boundaries = [8 + edge_slot + (n & 1) for n in range(len(bits) + 1)]
    words = sample_words(bits, boundaries, 8)
    rows = replay(words, 16, tmp_path, half_rate=True)
    assert rows[-1]["e"] == edge_slot
    # a 16-bit word is completed on every other input word
    strobes = [row["strobe"] for row in rows[16:]]
    assert all(strobes[n] != strobes[n + 1] for n in range(len(strobes) - 1))
    received = stream(run_picker(words, 16, tmp_path, half_rate=True))
    assert len(received) >= 8 * (len(words) - 18)
    assert contains(bits, received)


def test_half_rate_edge_error_wraps_at_seven_halves(tmp_path):
    bits = [n & 1 for n in range(8 * 40)]
    acquire = [10 + (n & 1) for n in range(8 * 20)]
    late = [14] * (8 * 10)
    early = [7] * (8 * 10)
    rows = replay(sample_words(bits, acquire + late + early + [7], 8), 20, tmp_path, half_rate=True)
    assert rows[-1]["e"] == 2
    # four samples after e is +7/2, five samples before e wraps to the same boundary pair at -7/2
    assert all(row["edge_sum"] == 7 * row["edge_count"] for row in rows[22:28])
    assert all(row["edge_sum"] == -7 * row["edge_count"] for row in rows[32:38])
    assert all(row["edge_count"] == 8 and row["bit_edges"] == 8 for row in rows[22:28] + rows[32:38])
