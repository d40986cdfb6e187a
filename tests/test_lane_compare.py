import shutil

import numpy as np
import pytest

from scripts import lane_compare, picker_replay, prbs
from tests.test_budget import trapezoid_blocks

UI = 125.0
VDD = 0.7
TX_START = 400.0
PREAMBLE = 48
TRAINING = {"band": 3, "avg_code_x16": 64 * 16}


def sent_bits():
    return np.concatenate([np.tile([1, 0], PREAMBLE // 2), prbs.prbs7(136),
                           np.tile([1, 0], 12)]).astype(np.int8)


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


@pytest.fixture
def lane_folder(tmp_path):
    """A lane folder whose transistors behave exactly as the model does."""
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    blocks, bits = trapezoid_blocks(), sent_bits()
    model_time, wave = lane_compare.model_wave(blocks, bits, TX_START, UI)
    grid = lane_compare.model_instants(blocks, TRAINING, 300.0, 4 * 12, 16 * UI)
    time = np.arange(0.0, 25000.0, 1.0)
    diff = np.interp(time, model_time, wave)
    write_wrdata(tmp_path / "eye.txt", time, [diff * 5e-4 + 0.45, -diff * 5e-4 + 0.45])
    write_wrdata(tmp_path / "clocks.txt", time, square_clocks(grid, time))
    words = lane_compare.model_words(grid, model_time, wave)
    word_file(tmp_path / "words.txt", words, 500.0)
    picker_replay.replay(words[1:], 2, tmp_path / "picker")
    return tmp_path, blocks, bits


def compare(folder, blocks, bits):
    return lane_compare.compare_lane(folder, blocks, TRAINING, bits, VDD, 1, 2, PREAMBLE, 127,
                                     TX_START, UI)


def test_model_equal_to_transistors_gives_no_difference(lane_folder):
    figures = compare(*lane_folder)
    assert figures["eye_width_delta_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["margin_delta_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["eye_width_ui_transistor"] == pytest.approx(1.0, abs=0.02)
    assert figures["errors_model"] == 0
    assert figures["ring_period_ps_transistor"] == pytest.approx(500.0, abs=0.01)


def test_a_weaker_model_pulse_shows_in_both_figures(lane_folder):
    folder, blocks, bits = lane_folder
    weaker = trapezoid_blocks(amplitude=100.0, rise=80.0)
    figures = compare(folder, weaker, bits)
    # half the amplitude halves the margin (100 mV against 50 mV), and the slower edges leave
    # the zero crossings and so the eye width alone
    assert figures["margin_mv_model"] == pytest.approx(50.0, abs=0.5)
    assert figures["margin_delta_pct"] == pytest.approx(50.0, abs=0.5)
    assert figures["eye_width_delta_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["eye_width_20mv_ui_model"] == pytest.approx(0.744, abs=0.01)
    assert figures["eye_width_20mv_ui_transistor"] == pytest.approx(0.936, abs=0.01)


def test_missing_or_garbled_files_fail(lane_folder):
    folder, blocks, bits = lane_folder
    (folder / "clocks.txt").rename(folder / "clocks.bak")
    with pytest.raises(FileNotFoundError):
        compare(folder, blocks, bits)
    (folder / "clocks.bak").rename(folder / "clocks.txt")
    picked = folder / "picker" / "picked.txt"
    picked.write_text(picked.read_text().replace(" 1 ", " x ", 1))
    with pytest.raises(ValueError):
        compare(folder, blocks, bits)


def test_picked_rows_out_of_order_fail(tmp_path):
    path = tmp_path / "picked.txt"
    path.write_text("0 0 aaaa 1 0 0 0 0 -1\n2 1 aaaa 1 0 0 0 0 -1\n")
    with pytest.raises(ValueError):
        picker_replay.read_picked(path)
    with pytest.raises(FileNotFoundError):
        picker_replay.read_picked(tmp_path / "none.txt")


def test_margin_at_known_instants_and_a_shifted_instant():
    time = np.arange(0.0, 4000.0, 1.0)
    diff = 100.0 * np.sin(2 * np.pi * time / 1000.0)
    instants = np.array([250.0, 750.0, 1250.0, 1700.0])
    places = [(0, 0), (0, 1), (0, 2), (0, 3)]
    margin, at = lane_compare.picked_margin(places, range(4), 0, instants, time, diff)
    assert margin == pytest.approx(100.0 * np.sin(2 * np.pi * 0.3), rel=1e-4)
    assert list(at) == list(instants)
    shifted, _ = lane_compare.picked_margin(places, range(4), 0, instants + 40.0, time, diff)
    assert shifted == pytest.approx(100.0 * np.sin(2 * np.pi * 0.29), rel=1e-3)
    later, _ = lane_compare.picked_margin(places, range(1, 4), 0, instants, time, diff)
    swapped, _ = lane_compare.picked_margin(places[::-1], range(1, 4), 0, instants, time, diff)
    assert later == pytest.approx(margin, rel=1e-6)
    assert swapped == pytest.approx(100.0, rel=1e-4)
    with pytest.raises(ValueError):
        lane_compare.picked_margin(places, range(4), 1, instants, time, diff)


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
    blocks, bits = trapezoid_blocks(), sent_bits()
    model_time, wave = lane_compare.model_wave(blocks, bits, TX_START, UI)
    grid = lane_compare.model_instants(blocks, TRAINING, 1300.0, 40, 16 * UI).ravel()
    words = lane_compare.model_words(grid[128:128 + 64 * 6].reshape(-1, 16), model_time, wave)
    assert lane_compare.align_words(words, grid, model_time, wave) == 128
    late = lane_compare.model_words(grid[128 + 16:128 + 16 + 64 * 6].reshape(-1, 16) + 12.0, model_time, wave)
    assert lane_compare.align_words(late, grid, model_time, wave) == 144
    rng = np.random.default_rng(2)
    noise = [int(value) for value in rng.integers(0, 2 ** 63, 6)]
    with pytest.raises(ValueError):
        lane_compare.align_words(noise, grid, model_time, wave)


def test_model_wave_puts_each_bit_where_the_lane_sends_it():
    blocks = trapezoid_blocks()
    assert lane_compare.pulse_lead_ps() == pytest.approx(100.0)
    bits = np.zeros(20, dtype=np.int8)
    bits[7] = 1
    time, wave = lane_compare.model_wave(blocks, bits, TX_START, UI)
    rising = time[np.argmax(wave > 0)]
    assert rising == pytest.approx(TX_START + 7 * UI + 20.0, abs=1.0)


def test_model_ring_runs_at_its_table_period_on_both_sides_of_the_anchor():
    blocks = trapezoid_blocks()
    blocks["ring"]["phase_error_ps"] = [0.0, 1.0] + [0.0] * 14
    grid = lane_compare.model_instants(blocks, TRAINING, 2000.0, 6, 16 * UI, cycles_before=2)
    assert grid.shape == (6, 16)
    assert grid[:, 0] == pytest.approx(1000.0 + 500.0 * np.arange(6))
    assert grid[3, 1] == pytest.approx(2500.0 + 31.25 + 1.0)
    slower = dict(TRAINING, avg_code_x16=96 * 16)
    grid = lane_compare.model_instants(blocks, slower, 2000.0, 3, 16 * UI)
    assert np.diff(grid[:, 0]) == pytest.approx(np.full(2, 500.0 * (1 + 0.0012 * 32)))


def test_delta_needs_a_positive_base():
    assert lane_compare.delta_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane_compare.delta_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        lane_compare.delta_pct(1.0, 0.0)
