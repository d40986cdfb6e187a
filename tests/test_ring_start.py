"""Ring start bench: its measurements on signals with known answers, and its deck."""
import re

import numpy as np
import pytest

from scripts import ring_start, waves

WINDOW = (1e-9, 3e-9)


def wave(freq_hz, phase=0.0, points=30001):
    time = np.linspace(0.0, 3.2e-9, points)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * freq_hz * time + phase)


def test_frequency_of_known_rings():
    for freq in (1.0e9, 2.0e9, 2.5e9):
        time, value = wave(freq)
        assert ring_start.frequency_ghz(time, value, 0.35, WINDOW) == pytest.approx(freq / 1e9, rel=0.01)


def test_a_latched_ring_reads_zero():
    time = np.linspace(0.0, 3.2e-9, 1001)
    assert ring_start.frequency_ghz(time, np.full_like(time, 0.62), 0.35, WINDOW) == 0.0
    # one stray edge in the window is no oscillation either
    step = np.where(time > 1.5e-9, 0.62, 0.06)
    assert ring_start.frequency_ghz(time, step, 0.35, WINDOW) == 0.0


def test_opposite_share_of_known_pairs():
    time, true = wave(2e9)
    _, complement = wave(2e9, np.pi)
    _, quadrature = wave(2e9, np.pi / 2)
    assert ring_start.opposite_pct(time, true, complement, 0.35, WINDOW) == pytest.approx(100.0, abs=0.5)
    assert ring_start.opposite_pct(time, complement, true, 0.35, WINDOW) == pytest.approx(100.0, abs=0.5)
    assert ring_start.opposite_pct(time, true, quadrature, 0.35, WINDOW) == pytest.approx(50.0, abs=1.0)
    assert ring_start.opposite_pct(time, true, true, 0.35, WINDOW) == 0.0


def test_equal_outputs_read_zero_in_both_orders():
    time = np.linspace(0.0, 3.2e-9, 1001)
    high, low = np.full_like(time, 0.62), np.full_like(time, 0.06)
    assert ring_start.opposite_pct(time, high, high, 0.35, WINDOW) == 0.0
    assert ring_start.opposite_pct(time, high, low, 0.35, WINDOW) == 100.0
    assert ring_start.opposite_pct(time, low, high, 0.35, WINDOW) == 100.0


def test_garbled_waves_are_refused():
    time, value = wave(2e9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        ring_start.frequency_ghz(time, broken, 0.35, WINDOW)
    with pytest.raises(ValueError):
        ring_start.opposite_pct(time, value, value[:-1], 0.35, WINDOW)
    with pytest.raises(ValueError):
        ring_start.opposite_pct(time, value, value, 0.35, (1e-9, 5e-9))
    with pytest.raises(ValueError):
        ring_start.frequency_ghz(time[::-1], value, 0.35, WINDOW)


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "start.txt", 2)


def test_latched_states_have_equal_stage_outputs():
    for polarity in (0, 1):
        state = ring_start.latched_state(0.7, polarity)
        for k in range(8):
            assert state[f"ph{k}"] == state[f"ph{k + 8}"]
            assert state[f"ph{k}"] != state[f"ph{k + 1}"]
    assert ring_start.latched_state(0.7, 0)["ph0"] == 0.7
    assert ring_start.latched_state(0.7, 1)["ph0"] == 0.0
    with pytest.raises(ValueError):
        ring_start.latched_state(0.7, 2)


def test_the_deck_starts_latched_and_releases_start(tmp_path):
    deck = ring_start.start_deck(tmp_path / "h.spice", tmp_path / "c.spice", 7, 0, 1, 0.7)
    ic = " ".join(line.lstrip("+ ") for line in deck.splitlines() if line.startswith((".ic", "+ v(")))
    values = dict(re.findall(r"v\((ph\d+)\)=([0-9.]+)", ic))
    assert len(values) == 16
    assert values["ph0"] == values["ph8"] == "0.0000" and values["ph1"] == values["ph9"] == "0.7000"
    pulse = re.search(r"^vstart startsource 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert pulse[1] == "0.7000" and pulse[-1] == "0.0000"
    assert float(pulse[-2].rstrip("p")) == pytest.approx(ring_start.RELEASE_PS + ring_start.EDGE_PS)
    assert re.search(r"^xring .* vdd_ring 0 start rx_ring$", deck, re.M)
    assert re.search(r"^\.tran .* uic$", deck, re.M)


def test_the_control_deck_holds_start_low(tmp_path):
    deck = ring_start.start_deck(tmp_path / "h.spice", tmp_path / "c.spice", 7, 0, 0, 0.7, release=False)
    pulse = re.search(r"^vstart startsource 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert pulse == ["0.000p", "0.0000"]
