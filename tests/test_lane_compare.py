import shutil

import numpy as np
import pytest

from model import run_model
from scripts import lane_compare, lane_stimulus, picker_replay
from tests.test_budget import trapezoid_blocks

UI = lane_stimulus.UI_PS
VDD = 0.7
TX_START = lane_stimulus.TX_START_PS
TRAINING = {"band": 3, "avg_code_x16": 64 * 16 + 8, "trims": [0] * 16}


def line_mv(bits, at_ps, amplitude=200.0, rise=40.0):
    """CTLE output of the trapezoid pulse train, bit k's pulse 100 ps after the pulse record's start."""
    at_ps = np.asarray(at_ps, dtype=float)
    ramp = lambda start: np.clip((at_ps[:, None] - start) / rise, 0.0, 1.0)  # noqa: E731
    starts = TX_START - lane_compare.pulse_lead_ps() + UI * np.arange(len(bits))[None, :] + 100.0
    return -amplitude / 2 + amplitude * ((ramp(starts) - ramp(starts + UI)) * bits[None, :]).sum(axis=1)


def square_clocks(grid, time):
    """Sampler clocks with 10 ps edges rising at the grid instants, high for half a cycle."""
    clocks = []
    for phase in range(16):
        corners_t, corners_v = [time[0]], [0.0]
        for rise in grid[:, phase]:
            corners_t += [rise - 5, rise + 5, rise + 245, rise + 255]
            corners_v += [0.0, VDD, VDD, 0.0]
        corners_t.append(time[-1])
        corners_v.append(0.0)
        clocks.append(np.interp(time, corners_t, corners_v))
    return np.array(clocks)


def write_wrdata(path, time_ps, vectors):
    columns = []
    for vector in vectors:
        columns += [np.asarray(time_ps) * 1e-12, vector]
    np.savetxt(path, np.array(columns).T, fmt="%.8e")


def word_file(path, words, first_ps):
    """words.txt whose wclk rises once per word with the word's bits on d0..d63."""
    time, wclk, levels = [], [], []
    for index, word in enumerate(words):
        base = first_ps + 2000.0 * index
        bits = [VDD * ((word >> i) & 1) for i in range(64)]
        for offset, clock in ((0.0, 0.0), (900.0, 0.0), (1000.0, VDD), (1900.0, VDD)):
            time.append(base + offset)
            wclk.append(clock)
            levels.append(bits)
    write_wrdata(path, time, [np.array(wclk)] + list(np.array(levels).T))


def replay(folder, blocks, anchor_ps, words, before=0):
    bits = lane_stimulus.sent_bits()
    codes = lane_stimulus.code_switches(TRAINING, lane_stimulus.fine_codes(TRAINING))
    return run_model.replay(blocks, folder, bits, codes, TRAINING["trims"], anchor_ps,
                            TX_START - lane_compare.pulse_lead_ps(), words, before, simulator="icarus")


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """A lane folder whose transistors are the model itself, run from 300 ps."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    folder = tmp_path_factory.mktemp("reference")
    blocks = trapezoid_blocks()
    found = replay(folder / "run", blocks, 300.0, 12)
    time = np.arange(0.0, 25000.0, 1.0)
    diff = np.interp(time, found["wave_ps"], found["wave_mv"])
    write_wrdata(folder / "eye.txt", time, [diff * 5e-4 + 0.45, -diff * 5e-4 + 0.45])
    write_wrdata(folder / "clocks.txt", time, square_clocks(found["instants_ps"][:48 * 16].reshape(-1, 16), time))
    word_file(folder / "words.txt", found["words"], 500.0)
    picker_replay.replay(found["words"][1:], lane_stimulus.ACQUIRE_WORDS, folder / "picker")
    return folder, found


@pytest.fixture
def lane_folder(reference, tmp_path):
    folder = tmp_path / "lane"
    shutil.copytree(reference[0], folder, ignore=shutil.ignore_patterns("run"))
    return folder


def compare(folder, blocks=None):
    return lane_compare.compare_lane(folder, blocks or trapezoid_blocks(), TRAINING, VDD, folder / "model",
                                     simulator="icarus")


def test_model_equal_to_transistors_gives_no_difference(lane_folder, reference):
    figures = compare(lane_folder)
    assert figures["eye_width_delta_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["margin_delta_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["eye_width_ui_transistor"] == pytest.approx(1.0, abs=0.02)
    assert figures["margin_mv_transistor"] == pytest.approx(100.0, abs=0.5)
    assert figures["errors_model"] == 0
    assert figures["sample_bits_differing"] == 0 and figures["sample_bits_compared"] == 43 * 16
    assert figures["instant_delta_ps_max"] < 0.02
    assert figures["ring_period_ps_transistor"] == pytest.approx(500.3, abs=0.05)
    assert figures["picked_slot_model"] == figures["picked_slot_transistor"]

    # the model's first sample is the transistors' first sample of the words the picker saw
    model = run_model.read_replay(lane_folder / "model" / "replay_out.txt")
    assert model["instants_ps"][0] == pytest.approx(reference[1]["instants_ps"][64], abs=0.02)


def test_a_weaker_model_pulse_shows_in_both_figures(lane_folder):
    figures = compare(lane_folder, trapezoid_blocks(amplitude=100.0, rise=80.0))
    # half the amplitude halves the margin (100 mV against 50 mV), and the slower edges leave
    # the zero crossings and so the eye width alone
    assert figures["margin_mv_model"] == pytest.approx(50.0, abs=0.5)
    assert figures["margin_delta_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["eye_width_delta_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["eye_width_20mv_ui_model"] == pytest.approx(0.744, abs=0.01)
    assert figures["eye_width_20mv_ui_transistor"] == pytest.approx(0.936, abs=0.01)


def test_a_doubled_model_pulse_fails_the_margin_row(lane_folder):
    figures = compare(lane_folder, trapezoid_blocks(amplitude=400.0))
    assert figures["margin_mv_model"] == pytest.approx(200.0, abs=0.5)
    assert figures["margin_delta_pct"] == pytest.approx(100.0, abs=0.5)


def test_a_model_with_swapped_edges_fails(lane_folder, tmp_path, monkeypatch):
    text = run_model.MODEL_SOURCES[0].read_text()
    swapped = tmp_path / "rx_model.sv"
    swapped.write_text(text.replace("edge_sign[edge_tail] = value ? 1.0 : -1.0;",
                                    "edge_sign[edge_tail] = value ? -1.0 : 1.0;"))
    assert swapped.read_text() != text
    monkeypatch.setattr(run_model, "MODEL_SOURCES", [swapped])
    figures = compare(lane_folder)
    assert figures["margin_mv_model"] == pytest.approx(-300.0, abs=0.5)
    assert figures["margin_delta_pct"] > 20 and figures["eye_width_delta_pct"] > 20
    assert figures["errors_model"] > 0


def test_a_slower_model_ring_moves_its_instants(lane_folder):
    blocks = trapezoid_blocks()
    blocks["ring"]["period_ps"] = [[1.002 * period for period in row] for row in blocks["ring"]["period_ps"]]
    figures = compare(lane_folder, blocks)
    assert figures["ring_period_ps_model"] == pytest.approx(1.002 * 500.3, abs=0.05)
    # 42 whole cycles and 15 phases after the anchor, 0.2% late
    assert figures["instant_delta_ps_max"] == pytest.approx(0.002 * 500.3 * (42 + 15 / 16), abs=0.1)


def test_missing_or_garbled_files_fail(lane_folder, tmp_path, monkeypatch):
    (lane_folder / "clocks.txt").rename(lane_folder / "clocks.bak")
    with pytest.raises(FileNotFoundError):
        compare(lane_folder)
    (lane_folder / "clocks.bak").rename(lane_folder / "clocks.txt")
    picked = lane_folder / "picker" / "picked.txt"
    kept = picked.read_text()
    picked.write_text(kept.replace(" 1 ", " x ", 1))
    with pytest.raises(ValueError):
        compare(lane_folder)
    picked.write_text(kept)

    # a model whose replay output is cut short
    text = run_model.MODEL_SOURCES[0].read_text()
    cut = tmp_path / "rx_model.sv"
    cut.write_text(text.replace('$fwrite(replay_file, "end\\n");', ""))
    assert cut.read_text() != text
    monkeypatch.setattr(run_model, "MODEL_SOURCES", [cut])
    with pytest.raises(run_model.ModelError, match="incomplete"):
        compare(lane_folder)


def test_model_line_puts_each_bit_where_the_lane_sends_it(tmp_path):
    assert lane_compare.pulse_lead_ps() == pytest.approx(100.0)
    found = replay(tmp_path, trapezoid_blocks(), 1000.0, 4)
    bits = lane_stimulus.sent_bits()
    rising = found["wave_ps"][np.flatnonzero((found["wave_mv"][:-1] <= 0) & (found["wave_mv"][1:] > 0))]
    expected = TX_START + UI * np.flatnonzero(np.diff(bits) == 1) + UI + 20.0
    assert rising[1:6] == pytest.approx(expected[:5], abs=1.0)


def test_picked_rows_out_of_order_fail(tmp_path):
    path = tmp_path / "picked.txt"
    path.write_text("0 0 aaaa 1 0 0 0 0 -1\n2 1 aaaa 1 0 0 0 0 -1\n")
    with pytest.raises(ValueError):
        picker_replay.read_picked(path)
    with pytest.raises(FileNotFoundError):
        picker_replay.read_picked(tmp_path / "none.txt")


def test_margin_counts_towards_the_sent_bit_in_either_order():
    levels, sent = np.array([120.0, -80.0, 95.0, -150.0]), np.array([1, 0, 1, 0])
    assert lane_compare.picked_margin(levels, sent) == pytest.approx(80.0)
    assert lane_compare.picked_margin(levels[::-1], sent[::-1]) == pytest.approx(80.0)
    assert lane_compare.picked_margin(levels, 1 - sent) == pytest.approx(-150.0)
    with pytest.raises(ValueError):
        lane_compare.picked_margin(levels[:3], sent)
    with pytest.raises(ValueError):
        lane_compare.picked_margin([np.nan, 1.0, 1.0, 1.0], sent)


def test_picked_index_places_words_after_the_offset():
    places = [(0, 3), (0, 7), (1, 3), (2, 63)]
    assert list(lane_compare.picked_index(places, range(1, 4), 32)) == [39, 99, 223]


def test_picked_samples_follow_the_slot_and_refuse_a_wrong_one():
    rng = np.random.default_rng(5)
    words = [int(value) for value in rng.integers(0, 2 ** 63, 4)]
    slot = 3
    rows = []
    for index, word in enumerate(words):
        data = sum(((word >> (4 * bit + slot)) & 1) << bit for bit in range(16))
        rows.append({"index": index, "valid": index >= 1, "data": data, "e": 1})
    places = lane_compare.picked_samples(rows, words)
    assert places[:2] == [(1, 3), (1, 7)] and len(places) == 48
    for row in rows:
        row["e"] = 0
    with pytest.raises(ValueError):
        lane_compare.picked_samples(rows, words)


def test_sampling_grid_skips_the_start_and_keeps_order():
    grid = 300.0 + 500.0 * np.arange(6)[:, None] + 31.25 * np.arange(16)[None, :]
    time = np.arange(0.0, 3800.0, 1.0)
    clocks = square_clocks(grid, time)
    clocks[5, :700] = 0.0
    first, kept = lane_compare.sampling_grid(time, clocks, VDD)
    assert first == 1
    assert kept[:, 0] == pytest.approx(grid[1:5, 0], abs=0.01)
    assert np.diff(kept[0]) == pytest.approx(np.full(15, 31.25), abs=0.01)


def test_words_are_placed_on_the_clocks_and_nonsense_fails():
    bits = lane_stimulus.sent_bits()
    time = np.arange(0.0, 28000.0, 1.0)
    wave = line_mv(bits, time)
    grid = 1300.0 + 31.25 * np.arange(40 * 16)

    def words_at(instants):
        decided = np.interp(instants, time, wave) > 0
        return [int(sum(int(bit) << i for i, bit in enumerate(block))) for block in decided.reshape(-1, 64)]

    assert lane_compare.align_words(words_at(grid[128:128 + 64 * 6]), grid, time, wave) == 128
    assert lane_compare.align_words(words_at(grid[144:144 + 64 * 6] + 12.0), grid, time, wave) == 144
    rng = np.random.default_rng(2)
    noise = [int(value) for value in rng.integers(0, 2 ** 63, 6)]
    with pytest.raises(ValueError):
        lane_compare.align_words(noise, grid, time, wave)


def test_sample_bits_keep_the_order_taken():
    bits = lane_compare.sample_bits([0b1011, 1 << 63])
    assert bits.size == 128
    assert list(np.flatnonzero(bits)) == [0, 1, 3, 127]


def test_delta_needs_a_positive_base():
    assert lane_compare.delta_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane_compare.delta_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        lane_compare.delta_pct(1.0, 0.0)
