import copy

import numpy as np
import pytest

from model import budget, make_params

UI = 125.0
FLAT = np.full(128, 4 * UI)
LINEAR = 4 * UI * (1.0 + 0.0012 * (np.arange(128) - 64))
MATCH = {"up": 0.01, "down": -0.01}


def trapezoid_blocks(amplitude=200.0, rise=40.0):
    """Blocks whose pulse is one UI of NRZ with linear edges, so the eye is known exactly."""
    blocks = make_params.synthetic_blocks()
    t = np.arange(1000.0)
    ramp = lambda start: np.clip((t - start) / rise, 0.0, 1.0)  # noqa: E731
    blocks["pulse"] = {"dt_ps": 1.0, "v_zero_mv": -amplitude / 2,
                       "p_mv": list(amplitude * (ramp(100.0) - ramp(100.0 + UI)))}
    blocks["ring"]["drift_per_c"] = 5e-4
    return blocks


def test_no_jitter_no_offset_gives_no_wander():
    _, phases = budget.track(FLAT, 40, 3.3125, 2000)
    assert np.abs(phases).max() < 1e-6


def test_open_loop_phase_follows_the_ppm_with_its_sign():
    for ppm in (300.0, -300.0):
        _, phases = budget.track(FLAT, 0, 3.3125, 1001, ppm=ppm)
        assert phases[1000, 0] == pytest.approx(1000 * 16 * UI * ppm * 1e-6, rel=1e-9)


def test_loop_moves_the_code_towards_the_far_end_rate():
    start = 64.0
    expected = 1000e-6 / 0.0012
    for ppm in (1000.0, -1000.0):
        codes, phases = budget.track(LINEAR, 40, 3.3125, 6000, ppm=ppm, start_code=start)
        mean = codes[2000:].mean() / 16 - start
        assert mean == pytest.approx(np.sign(ppm) * expected, abs=0.25)
        assert np.abs(phases[2000:]).max() < UI / 2


def test_longer_latency_gives_more_wander():
    peaks = []
    for latency in (2.3125, 4.3125):
        _, phases = budget.track(LINEAR, 40, latency, 12000, 300.0, 2.0, 1.0, seed=3)
        peaks.append(np.abs(phases[2000:]).max())
    assert peaks[1] > peaks[0] + 5.0


def test_latency_is_counted_as_built():
    assert budget.latency_words() == pytest.approx(53 / 16)
    terms = budget.latency_terms()
    assert terms["latency_retime_collect_ui"] == 7
    assert terms["latency_other_cycles_ui"] == 12
    assert terms["latency_word_register_ui"] == 2
    assert sum(terms.values()) == 38


def test_edge_error_matches_the_logic_table():
    assert budget.edge_error_x16(0, 8) == (0, False)
    assert budget.edge_error_x16(8, 16) == (4, False)
    assert budget.edge_error_x16(-48, 16) == (24, True)
    assert budget.edge_error_x16(3, 0) == (0, False)


def test_eye_of_a_known_pulse():
    eye = budget.prbs_eye(trapezoid_blocks())
    assert eye["height_mv"] == pytest.approx(200.0, abs=1.0)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert eye["width_band_ui"] * UI == pytest.approx(UI - 2 * 40.0 * 20.0 / 200.0, abs=1.0)
    narrow = budget.prbs_eye(trapezoid_blocks(amplitude=100.0))
    assert narrow["height_mv"] == pytest.approx(100.0, abs=1.0)
    assert narrow["width_band_ui"] < eye["width_band_ui"] - 0.05


def test_residual_offset_keeps_the_worst_sampler_in_either_order():
    for worst_first in (True, False):
        blocks = make_params.synthetic_blocks(offsets_mv=[4.0] + [5.5] * 15)
        if not worst_first:
            blocks["sampler"]["offset_mv"] = [5.5] * 15 + [4.0]
        assert budget.residual_offset_mv(blocks) == pytest.approx(1.0)


def test_gain_follows_alpha_and_the_step():
    assert budget.gain_x128(LINEAR, 5) == round(31.25 / (0.0012 * 500.0) / 4 / 32 * 128)
    assert budget.gain_x128(LINEAR, 4) == pytest.approx(2 * budget.gain_x128(LINEAR, 5), abs=1)
    with pytest.raises(ValueError):
        budget.gain_x128(FLAT, 5)


def test_missing_drift_fails_after_the_other_figures():
    blocks = trapezoid_blocks()
    del blocks["ring"]["drift_per_c"]
    seen = {}
    with pytest.raises(budget.MissingKey, match="ring.drift_per_c"):
        for name, value in budget.budgets(blocks, words=200, match_errors=MATCH):
            seen[name] = value
    assert "timing_margin_ps" in seen and "latency_ui" in seen


@pytest.mark.parametrize("path", ["pulse.p_mv", "ring.period_ps", "ring.phase_error_ps",
                                  "sampler.offset_mv", "ui_ps"])
def test_missing_keys_fail_with_their_name(path):
    blocks = copy.deepcopy(trapezoid_blocks())
    section, _, key = path.rpartition(".")
    del (blocks[section] if section else blocks)[key]
    with pytest.raises(budget.MissingKey, match=path.replace(".", r"\.")):
        for _ in budget.budgets(blocks, words=200, match_errors=MATCH):
            pass


def test_lane_energy_is_read_and_a_log_without_it_fails(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("errors = 0\nenergy_pj = 0.2781\n")
    assert budget.lane_energy(log) == pytest.approx(0.2781)
    log.write_text("errors = 0\n")
    with pytest.raises(ValueError):
        budget.lane_energy(log)


# timing margin

def fixed_wander(peak):
    def wander(row, gain, latency, words, ui_ps=125.0, ring_jitter_ps=1.0, **options):
        return 5.0, peak, 0
    return wander


def test_timing_margin_of_a_known_sum(monkeypatch):
    blocks = trapezoid_blocks()
    blocks["ring"]["phase_error_ps"] = [0.0] * 15 + [1.6]
    monkeypatch.setattr(budget, "wander", fixed_wander(30.0))
    monkeypatch.setattr(budget, "band_move_hit", lambda *args, **options: {"up": 6.0, "down": 2.0})
    figures = budget.timing(blocks, gain=26, match_errors=MATCH)
    spacing = 1.6 - 1.6 / 16
    assert figures["timing_sum_ps"] == pytest.approx(5.6 * 2.0 + 30.0 + spacing + 6.0)
    half_width = (UI - 2 * 40.0 * 20.0 / 200.0) / 2
    assert figures["timing_margin_ps"] == pytest.approx(half_width - figures["timing_sum_ps"], abs=0.6)
    assert figures["timing_margin_ps"] == pytest.approx(9.8, abs=0.3)
    assert figures["gain_x128"] == 26


def run_main(monkeypatch, tmp_path, blocks, runs=None):
    import json
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks))
    runs_path = tmp_path / "runs.json"
    cold = {"lock_band": 3, "match_codes": {"up_inner": 103.0, "down_inner_back": 103.0,
                                            "down_inner": 25.0, "up_inner_back": 25.0}}
    runs_path.write_text(json.dumps({"results": {"cold": cold} if runs is None else runs}))
    monkeypatch.setattr("sys.argv", ["budget.py", str(path), "--words", "200", "--runs", str(runs_path)])
    budget.main()


def test_a_negative_timing_margin_fails_with_its_name(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(budget, "band_move_hit", lambda *args, **options: {"up": 6.0, "down": 6.0})
    monkeypatch.setattr(budget, "wander", fixed_wander(30.0))
    run_main(monkeypatch, tmp_path, trapezoid_blocks())
    assert "timing_margin_ps = " in capsys.readouterr().out

    # 10 ps more wander than the eye holds
    monkeypatch.setattr(budget, "wander", fixed_wander(48.0))
    with pytest.raises(SystemExit) as stop:
        run_main(monkeypatch, tmp_path, trapezoid_blocks())
    assert "timing_margin_ps" in str(stop.value) and "below 0" in str(stop.value)


def test_short_margins_name_each_negative_margin():
    assert budget.short_margins({"timing_margin_ps": 0.5, "voltage_margin_mv": 20.0}) == []
    both = budget.short_margins({"timing_margin_ps": -0.5, "voltage_margin_mv": -2.0})
    assert len(both) == 2 and any("timing_margin_ps" in text for text in both)
    assert any("voltage_margin_mv" in text for text in both)


def test_alpha_is_read_from_the_register_reset(tmp_path):
    assert budget.logic_alpha_shift() in range(3, 8)
    regs = tmp_path / "regs.sv"
    regs.write_text("always_ff @(posedge wclk) begin\n  alpha_shift <= 3'd6;\nend\n")
    assert budget.logic_alpha_shift(regs) == 6
    regs.write_text("  alpha_shift <= 3'd6;\n  alpha_shift <= 3'd5;\n")
    with pytest.raises(ValueError):
        budget.logic_alpha_shift(regs)
    regs.write_text("  alpha_shift <= wdata[2:0];\n")
    with pytest.raises(ValueError):
        budget.logic_alpha_shift(regs)
    with pytest.raises(FileNotFoundError):
        budget.logic_alpha_shift(tmp_path / "missing.sv")


def test_a_run_without_matches_fails_the_budget(monkeypatch, tmp_path):
    monkeypatch.setattr(budget, "wander", fixed_wander(30.0))
    with pytest.raises(SystemExit) as stop:
        run_main(monkeypatch, tmp_path, trapezoid_blocks(), runs={"cold": {"lock_band": 3, "match_codes": None}})
    assert "match codes" in str(stop.value)


# band-move match errors

STEP, RATIO = 0.0012, 0.925


def exact_up_match():
    """Code of band 4 of the synthetic ring (linear codes) matching code 16 of band 3."""
    return 64 + ((1 - 48 * STEP) / RATIO - 1) / STEP


def test_synthetic_ring_is_the_one_the_match_answers_assume():
    periods = make_params.synthetic_blocks()["ring"]["period_ps"]
    assert periods[3][64] == pytest.approx(500.0) and periods[3][65] == pytest.approx(500.0 * (1 + STEP))
    assert periods[4][64] == pytest.approx(500.0 * RATIO)


def test_match_error_of_a_known_offset_with_its_sign():
    blocks = make_params.synthetic_blocks()
    code = exact_up_match()
    one_code = 100 * RATIO * STEP / (1 - 48 * STEP)
    assert budget.match_errors_pct(blocks, 3, {"up_inner": code})["up_inner"] == pytest.approx(0, abs=1e-9)
    errors = budget.match_errors_pct(blocks, 3, {"up_inner": code + 1, "down_inner_back": code - 2,
                                                 "up_outer": None})
    assert errors["up_inner"] == pytest.approx(one_code, rel=1e-6)
    assert errors["down_inner_back"] == pytest.approx(-2 * one_code, rel=1e-6)
    assert "up_outer" not in errors

    # a sixteenth of a code, linear between codes as the sigma-delta averages
    errors = budget.match_errors_pct(blocks, 3, {"up_inner": code + 1 / 16})
    assert errors["up_inner"] == pytest.approx(one_code / 16, rel=1e-6)


def test_match_errors_fail_on_missing_or_garbled_input():
    blocks = make_params.synthetic_blocks()
    for lock_band, codes in ((None, {"up_inner": 100.0}), (3, None), (3, {})):
        with pytest.raises(ValueError):
            budget.match_errors_pct(blocks, lock_band, codes)
    with pytest.raises(ValueError):
        budget.match_errors_pct(blocks, 3, {"sideways": 100.0})
    with pytest.raises(ValueError):
        budget.match_errors_pct(blocks, 3, {"up_inner": 130.0})
    with pytest.raises(ValueError):
        budget.match_errors_pct(blocks, 6, {"up_outer": 100.0})


def test_worst_match_error_each_way_in_either_order():
    blocks = make_params.synthetic_blocks()
    code = exact_up_match()
    small = {"lock_band": 3, "match_codes": {"up_inner": code + 0.5, "up_inner_back": 30.0}}
    large = {"lock_band": 3, "match_codes": {"up_inner": code - 1, "down_inner_back": code + 0.25}}
    for runs in ([small, large], [large, small]):
        worst = budget.worst_match_errors(blocks, runs)
        assert worst["up"] == pytest.approx(budget.match_errors_pct(blocks, 3, {"up_inner": code - 1})["up_inner"])
        assert worst["up"] < 0
        assert worst["down"] == pytest.approx(
            budget.match_errors_pct(blocks, 3, {"up_inner_back": 30.0})["up_inner_back"])
    with pytest.raises(budget.NoMatchedMove, match="down"):
        budget.worst_match_errors(blocks, [{"lock_band": 3, "match_codes": {"up_inner": code}}])
    with pytest.raises(budget.NoMatchedMove, match="up"):
        budget.worst_match_errors(blocks, [{"lock_band": 3, "match_codes": {"up_inner_back": 30.0}}])


def test_band_move_hit_follows_each_way_its_own_error():
    hits = budget.band_move_hit(LINEAR, 26, budget.latency_words(), {"up": 0.02, "down": 0.0})
    assert hits["down"] == pytest.approx(0.0, abs=0.05) and hits["up"] > 0.2
    # twice the error more than doubles the hit, whose phase the sigma-delta quantises
    double = budget.band_move_hit(LINEAR, 26, budget.latency_words(), {"up": 0.0, "down": -0.04})
    assert double["up"] == pytest.approx(0.0, abs=0.05)
    assert double["down"] > 2 * hits["up"]
    for errors in ({"up": 0.02}, {"down": 0.02}, None, {"up": float("nan"), "down": 0.0}):
        with pytest.raises(ValueError):
            budget.band_move_hit(LINEAR, 26, budget.latency_words(), errors)
    with pytest.raises(ValueError):
        budget.timing(trapezoid_blocks(), gain=26)
