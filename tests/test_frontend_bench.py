import numpy as np
import pytest

from scripts import char_ctle, eye_bench, frontend_bench, spice_env

LOG = "Total analysis time (seconds) = 80.1\n"


def cal_inputs(leak_mv=1.0, offset_mv=3.0, common_v=0.5, stop_ps=4000.0, step_ps=0.25):
    """Sampler inputs in V against ps: a 4 GHz leak of leak_mv about a static offset."""
    time = np.arange(0.0, stop_ps + step_ps, step_ps)
    diff = 1e-3 * (offset_mv + leak_mv * np.sin(2 * np.pi * time / 250.0))
    return time, common_v + diff / 2, common_v - diff / 2


def test_leak_is_the_excursion_about_the_offset():
    result = char_ctle.cal_leak(*cal_inputs(), 2000.0, 4000.0)
    assert result["leak_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert result["common_mode_mv"] == pytest.approx(500.0, abs=0.01)
    twice = char_ctle.cal_leak(*cal_inputs(leak_mv=2.0), 2000.0, 4000.0)
    assert twice["leak_mv"] == pytest.approx(2.0, abs=0.01)


def test_swapped_inputs_swap_the_offset_only():
    time, outp, outn = cal_inputs()
    result = char_ctle.cal_leak(time, outn, outp, 2000.0, 4000.0)
    assert result["offset_mv"] == pytest.approx(-3.0, abs=0.01)
    assert result["leak_mv"] == pytest.approx(1.0, abs=0.01)


def test_a_one_sided_excursion_counts_from_the_mean():
    time, outp, outn = cal_inputs(leak_mv=0.0, offset_mv=0.0)
    outp = outp + np.where(np.abs(time - 3000.0) < 10.0, 4e-3, 0.0)
    result = char_ctle.cal_leak(time, outp, outn, 2000.0, 4000.0)
    assert result["leak_mv"] == pytest.approx(4.0 * (1 - 20.0 / 2000.0), abs=0.05)


def test_only_the_window_counts():
    time, outp, outn = cal_inputs()
    outp = np.where(time < 1500.0, outp + 0.05, outp)
    assert char_ctle.cal_leak(time, outp, outn, 2000.0, 4000.0)["leak_mv"] == pytest.approx(1.0, abs=0.01)
    assert char_ctle.cal_leak(time, outp, outn, 1000.0, 4000.0)["leak_mv"] > 20.0


def test_bad_inputs_raise():
    time, outp, outn = cal_inputs()
    with pytest.raises(ValueError):
        char_ctle.cal_leak(time, outp, outn[:-1], 2000.0, 4000.0)
    with pytest.raises(ValueError):
        char_ctle.cal_leak(time, outp, outn, 2000.0, 5000.0)
    with pytest.raises(ValueError):
        char_ctle.cal_leak(time, outp, outn, 2000.0, 2100.0)
    broken = outp.copy()
    broken[9000] = np.nan
    with pytest.raises(ValueError):
        char_ctle.cal_leak(time, broken, outn, 2000.0, 4000.0)


def fake_run(monkeypatch, tmp_path, wave_text, log_text=LOG, code=0):
    def run_counted(command, cwd, log_path):
        if wave_text is not None:
            (cwd / frontend_bench.WAVE_FILE).write_text(wave_text)
        log_path.write_text(log_text)
        return code, 12.5
    monkeypatch.setattr(spice_env, "run_counted", run_counted)
    monkeypatch.setattr(spice_env, "spiceinit", lambda folder: None)
    return frontend_bench.run(tmp_path)


def wave_text(stop_ps=4000.0, leak_mv=1.0):
    time, outp, outn = cal_inputs(leak_mv=leak_mv, stop_ps=stop_ps, step_ps=1.0)
    line = np.sin(2 * np.pi * time / 250.0) * 0.1
    rows = [f"{t * 1e-12:.6e} {p:.9e} {t * 1e-12:.6e} {n:.9e} {t * 1e-12:.6e} {0.5 + x / 2:.6e} "
            f"{t * 1e-12:.6e} {0.5 - x / 2:.6e}" for t, p, n, x in zip(time, outp, outn, line)]
    return "\n".join(rows) + "\n"


def test_a_run_gives_the_leak_and_writes_the_stimulus(monkeypatch, tmp_path):
    result = fake_run(monkeypatch, tmp_path, wave_text())
    assert result["leak_mv"] == pytest.approx(1.0, abs=0.01)
    assert result["line_mv"] == pytest.approx(200.0, abs=0.5)
    assert result["cpu_s"] == 12.5
    assert "vtxp txp_src 0 pwl(" in (tmp_path / "stimulus.spice").read_text()
    assert (tmp_path / "clocks.spice").read_text().count("vclk") == 16


def test_a_missing_or_garbled_or_short_output_raises(monkeypatch, tmp_path):
    with pytest.raises(FileNotFoundError):
        fake_run(monkeypatch, tmp_path, None)
    with pytest.raises(ValueError):
        fake_run(monkeypatch, tmp_path, "0.0 0.5 garbled\n1e-12 0.5\n")
    with pytest.raises(RuntimeError, match="stopped"):
        fake_run(monkeypatch, tmp_path, wave_text(stop_ps=3000.0))


def test_a_failed_log_raises(monkeypatch, tmp_path):
    with pytest.raises(RuntimeError):
        fake_run(monkeypatch, tmp_path, wave_text(), log_text="doAnalyses: TRAN:  Timestep too small\n" + LOG)
    with pytest.raises(RuntimeError, match="rusage"):
        fake_run(monkeypatch, tmp_path, wave_text(), log_text="")
    with pytest.raises(RuntimeError, match="exited"):
        fake_run(monkeypatch, tmp_path, wave_text(), code=1)


def test_the_deck_holds_the_settled_window():
    deck = frontend_bench.DECK.read_text()
    assert deck.splitlines()[0].startswith("* ")
    assert eye_bench.tran_stop_ps(deck) >= frontend_bench.SETTLED_PS + 2000.0
    for name in ("header.spice", "cells.spice", "channel_model.sp", "stimulus.spice", "clocks.spice"):
        assert f".include {name}" in deck
    assert "rx_ctle" in deck and "outp outn vdd_a vdd_a vdd_a 0 rx_ctle" in deck
