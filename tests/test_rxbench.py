import pathlib

import pytest

from scripts import rxbench

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_code_file_sets_band_and_trim_selects():
    training = {"band": 5, "trims": [0b100011, 0b000100] + [0] * 14}
    lines = rxbench.code_sources(training, [64, 64], 0.7)
    assert "vband0 band0 0 0.7" in lines and "vband1 band1 0 0.0" in lines
    assert "vband2 band2 0 0.7" in lines

    # code -3 on sampler 0 pulls down bits 0 and 1 on resetb, code +4 on sampler 1 bit 2 on setb
    low = {line.split()[1] for line in lines if line.startswith("vselect") and line.endswith(" 0")}
    assert low == {"select0_resetb0", "select0_resetb1", "select1_setb2"}
    assert "vselect0_setb0 select0_setb0 0 0.7" in lines
    assert "vselect15_resetb4 select15_resetb4 0 0.7" in lines
    assert sum(line.startswith("vselect") for line in lines) == 160


def test_fine_sources_step_between_words():
    lines = rxbench.fine_sources([64, 65], 0.7)
    bit0 = next(line for line in lines if line.startswith("vfine0 "))
    assert "2000.000p 0.0000 2020.000p 0.7000" in bit0
    bit6 = next(line for line in lines if line.startswith("vfine6 "))
    assert bit6.endswith("pwl(0.000p 0.7000)")


def test_mismatch_file_keeps_the_pair_order():
    pairs = [[3.0, -1.5]] + [[0.0, 0.0]] * 15
    lines = rxbench.mismatch_params(pairs)
    assert lines[0] == ".param mismatch_p0=0.003000 mismatch_n0=-0.001500"


def test_the_committed_deck_matches_the_compared_bits():
    deck = (ROOT / "benches" / "lane.sp").read_text()
    stop = rxbench.TX_START_PS + len(rxbench.sent_bits()) * rxbench.UI_PS + rxbench.FLUSH_PS
    rxbench.check_deck_times(deck, stop, rxbench.prbs_window_ps())


@pytest.mark.parametrize("old, new", [(".tran 5p 26900p", ".tran 5p 20000p"),
                                      ("from=7400p", "from=7500p"),
                                      ("meas tran charge_a", "meas tran charge_b"),
                                      ("meas tran charge_d", "meas tran charge_e"),
                                      ("i(vddd) from=7400p to=23275p", "i(vddd) from=7400p to=23150p")])
def test_a_deck_that_disagrees_is_refused(old, new):
    deck = (ROOT / "benches" / "lane.sp").read_text().replace(old, new)
    stop = rxbench.TX_START_PS + len(rxbench.sent_bits()) * rxbench.UI_PS + rxbench.FLUSH_PS
    with pytest.raises(ValueError):
        rxbench.check_deck_times(deck, stop, rxbench.prbs_window_ps())


# supply charge to energy per bit

CHARGES = (ROOT / "tests" / "cases" / "lane_log_charges.txt").read_text()
WINDOW = (7400.0, 23275.0)


def test_energy_of_a_known_charge():
    # 127 bits: 40 pC x 0.7 V / 127 = 0.22047 pJ, 12.7 pC x 0.7 V / 127 = 0.07 pJ
    assert rxbench.energy_pj(CHARGES, "charge_a", 0.7, WINDOW) == pytest.approx(0.28 / 1.27, rel=1e-6)
    assert rxbench.energy_pj(CHARGES, "charge_d", 0.7, WINDOW) == pytest.approx(0.07, rel=1e-6)
    assert rxbench.energy_pj(CHARGES, "charge_a", 0.7, WINDOW, ui_ps=250.0) == pytest.approx(0.56 / 1.27,
                                                                                           rel=1e-6)


def test_energy_follows_the_sign_of_the_charge():
    absorbed = CHARGES.replace("-4.00000e-11", "4.00000e-11")
    assert rxbench.energy_pj(absorbed, "charge_a", 0.7, WINDOW) == pytest.approx(-0.28 / 1.27, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("charge_a            =  -4.00000e-11", ""),
    ("-4.00000e-11", "-4.0000Xe-11"),
    ("-4.00000e-11", "nan"),
    ("-4.00000e-11 from=  7.40000e-09 to=  2.32750e-08", "-4.00000e-11"),
    ("to=  2.32750e-08\ncharge_d", "to=  2.00000e-08\ncharge_d"),
    ("from=  7.40000e-09 to=  2.32750e-08\ncharge_d", "from=  7.50000e-09 to=  2.32750e-08\ncharge_d"),
    ("charge_d ", "charge_a "),
])
def test_a_missing_garbled_or_cut_charge_fails(old, new):
    text = CHARGES.replace(old, new, 1)
    assert text != CHARGES
    with pytest.raises(ValueError):
        rxbench.energy_pj(text, "charge_a", 0.7, WINDOW)


def test_an_empty_window_fails():
    with pytest.raises(ValueError):
        rxbench.energy_pj(CHARGES.replace("2.32750e-08", "7.40000e-09"), "charge_a", 0.7, (7400.0, 7400.0))


# model bench figures

def _run(**values):
    base = {"latency_ui": 40.0, "errors": 0, "bits": 1_000_000, "ppm_measured": 300.0,
            "data_jitter_ps": 2.0, "ring_jitter_ps": 1.0, "prbs_checker_errors": 0,
            "prbs_checker_locked": True, "wake_ns": None, "drift_applied_c": 0.0, "slips": 0}
    base.update(values)
    return base


def known_results():
    return {
        "cold": _run(latency_ui=38.5, bits=20_000),
        "ppm_plus": _run(latency_ui=41.0, errors=2, slips=1, bits=1_000_400, ppm_measured=299.9,
                         data_jitter_ps=2.01, ring_jitter_ps=0.99, prbs_checker_errors=3),
        "ppm_minus": _run(latency_ui=39.0, errors=0, bits=1_000_200, ppm_measured=-300.2,
                          data_jitter_ps=1.98, ring_jitter_ps=1.02),
        "half_rate": _run(errors=1, bits=100_016, latency_ui=None),
        "jtol_plus": _run(errors=0, bits=1_000_300, ppm_measured=300.1, ring_jitter_ps=1.49),
        "jtol_minus": _run(errors=5, slips=2, bits=1_000_100, ppm_measured=-299.8, ring_jitter_ps=1.52),
        "jtol2_plus": _run(errors=7, bits=1_000_050, ring_jitter_ps=2.03),
        "jtol2_minus": _run(errors=0, bits=1_000_500, ring_jitter_ps=1.99),
        "wake_full_warm_0": _run(wake_ns=61.5, drift_applied_c=20.0),
        "wake_half_cool_3": _run(wake_ns=88.25, drift_applied_c=-20.0),
    }


def test_model_figures_take_the_worst_of_each_kind():
    figures = rxbench.model_figures(known_results(), {})
    assert figures == {
        "latency_ui": 41.0, "wake_ns": 88.25, "drift_c": 20.0, "ppm_errors": 2, "ppm_slips": 1,
        "ppm_bits": 1_000_200, "ppm_abs": pytest.approx(299.9), "data_jitter_ps": 1.98,
        "ring_jitter_ps": 0.99, "ppm_checker_errors": 3, "ppm_checker_locked": 1,
        "halfrate_errors": 1, "halfrate_bits": 100_016,
        "jtol_errors": 5, "jtol_slips": 2, "jtol_bits": 1_000_100, "jtol_ppm_abs": pytest.approx(299.8),
        "jtol_data_jitter_ps": 2.0, "jtol_ring_jitter_ps": 1.49,
        "jtol2_errors": 7, "jtol2_slips": 0, "jtol2_bits": 1_000_050, "jtol2_ppm_abs": 300.0,
        "jtol2_data_jitter_ps": 2.0, "jtol2_ring_jitter_ps": 1.99}


def test_jitter_tolerance_figures_in_the_other_order():
    results = known_results()
    for prefix in ("jtol", "jtol2"):
        results[f"{prefix}_plus"], results[f"{prefix}_minus"] = (results[f"{prefix}_minus"],
                                                                 results[f"{prefix}_plus"])
    figures = rxbench.model_figures(results, {})
    assert figures["jtol_errors"] == 5 and figures["jtol_bits"] == 1_000_100
    assert figures["jtol_ring_jitter_ps"] == 1.49 and figures["jtol2_ring_jitter_ps"] == 1.99
    assert figures["jtol2_errors"] == 7


def test_a_failed_jitter_run_shows_its_errors_and_nothing_else():
    results = known_results()
    figures = rxbench.model_figures(results, {"jtol_minus": "no lock within 70000 words"})
    assert figures["jtol_errors"] == 5 and figures["jtol_bits"] is None
    assert figures["jtol_ring_jitter_ps"] is None and figures["ppm_errors"] == 2


def test_model_figures_in_the_other_order():
    results = known_results()
    results["ppm_plus"], results["ppm_minus"] = results["ppm_minus"], results["ppm_plus"]
    results["wake_full_warm_0"]["wake_ns"], results["wake_half_cool_3"]["wake_ns"] = 88.25, 61.5
    figures = rxbench.model_figures(results, {})
    assert figures["latency_ui"] == 41.0 and figures["wake_ns"] == 88.25
    assert figures["ppm_errors"] == 2 and figures["ppm_bits"] == 1_000_200


def test_a_failed_or_missing_run_leaves_its_figures_out():
    results = known_results()
    figures = rxbench.model_figures(results, {"ppm_minus": "model assertions failed"})
    assert figures["ppm_errors"] is None and figures["ppm_bits"] is None and figures["latency_ui"] is None

    # a failed run's bit errors still show the failure, in either order of the two runs
    figures = rxbench.model_figures(results, {"ppm_plus": "model assertions failed"})
    assert figures["ppm_errors"] == 2 and figures["ppm_bits"] is None
    results["ppm_plus"], results["ppm_minus"] = results["ppm_minus"], results["ppm_plus"]
    assert rxbench.model_figures(results, {"ppm_minus": "model assertions failed"})["ppm_errors"] == 2
    results["ppm_plus"], results["ppm_minus"] = results["ppm_minus"], results["ppm_plus"]
    results["wake_half_cool_3"]["wake_ns"] = None
    assert rxbench.model_figures(results, {})["wake_ns"] is None
    del results["half_rate"]
    assert rxbench.model_figures(results, {})["halfrate_bits"] is None


def test_timing_figures_need_the_cold_lock_gain(monkeypatch):
    from model import budget
    seen = {}

    def fake_timing(blocks, gain=None, match_errors=None, **options):
        seen["gain"], seen["errors"] = gain, match_errors
        return {name: 1.0 for name in rxbench.TIMING_FIGURES}

    def fake_worst(blocks, runs):
        seen["runs"] = runs
        return {"up": 0.01, "down": -0.02}

    monkeypatch.setattr(budget, "timing", fake_timing)
    monkeypatch.setattr(budget, "worst_match_errors", fake_worst)
    cold = {"gain": 0.203125, "lock_band": 3, "match_codes": {"up_inner": 73.5}}
    assert rxbench.timing_figures({}, {"cold": cold, "dead": None})["timing_margin_ps"] == 1.0
    assert seen["gain"] == 26 and seen["errors"] == {"up": 0.01, "down": -0.02}
    assert seen["runs"] == [cold]
    assert rxbench.timing_figures({}, {"cold": None})["timing_margin_ps"] is None
    assert rxbench.timing_figures({}, {})["wander_peak_ps"] is None
    assert rxbench.timing_figures({}, {"cold": {"gain": 0.2}})["match_error_up_pct"] is None


def test_timing_figures_without_a_move_one_way_have_no_value_and_garbled_codes_fail(capsys):
    from model import make_params
    blocks = make_params.synthetic_blocks()
    up_only = {"gain": 0.2, "lock_band": 3, "match_codes": {"up_inner": 80.0, "up_inner_back": None}}
    figures = rxbench.timing_figures(blocks, {"cold": up_only})
    assert set(figures) == set(rxbench.TIMING_FIGURES) and all(value is None for value in figures.values())
    assert "no down move was matched" in capsys.readouterr().out
    with pytest.raises(ValueError):
        rxbench.timing_figures(blocks, {"cold": {"gain": 0.2, "lock_band": 3, "match_codes": {"sideways": 80.0}}})


def test_figure_lines(capsys):
    missing = rxbench.print_figures({"latency_ui": 41.0, "ppm_errors": 2, "wake_ns": None})
    assert capsys.readouterr().out == "latency_ui = 41.0000\nppm_errors = 2\n"
    assert missing == ["wake_ns"]


def test_model_cases_cover_both_offsets_half_rate_and_every_wake():
    cases = {name: (words, scenario) for name, words, scenario in rxbench.model_cases(12288)}
    assert cases["ppm_plus"][1]["ppm"] == rxbench.PPM and cases["ppm_minus"][1]["ppm"] == -rxbench.PPM
    assert cases["ppm_plus"][1]["prbs31"] == 0 and cases["ppm_minus"][1]["prbs31"] == 1
    for name in ("ppm_plus", "ppm_minus", "half_rate"):
        assert cases[name][1]["data_jitter_ps"] == rxbench.DATA_JITTER_PS, name
        assert cases[name][1]["ring_jitter_ps"] == rxbench.RING_JITTER_PS, name
    # the compared words follow the cold preamble and the settled words, 64 words to spare
    assert cases["ppm_plus"][0] - 12288 - rxbench.SETTLED_WORDS == -(-rxbench.OFFSET_BITS // 16) + 64
    assert cases["half_rate"][1]["bit_ps"] == 250.0
    assert cases["half_rate"][0] - 12288 - rxbench.SETTLED_WORDS == 2 * -(-rxbench.HALF_RATE_BITS // 16) + 64
    for prefix, ring_jitter in (("jtol", 1.51), ("jtol2", 2.01)):
        plus, minus = cases[f"{prefix}_plus"], cases[f"{prefix}_minus"]
        assert plus[1]["ppm"] == rxbench.PPM and minus[1]["ppm"] == -rxbench.PPM
        assert plus[0] == minus[0] == cases["ppm_plus"][0]
        for words, scenario in (plus, minus):
            assert scenario["prbs31"] == 1 and scenario["ring_jitter_ps"] == ring_jitter
            assert scenario["data_jitter_ps"] == rxbench.DATA_JITTER_PS
    wake = [scenario for name, (_, scenario) in cases.items() if name.startswith("wake_")]
    assert len(wake) == 16
    assert {scenario["drift_c"] for scenario in wake} == {20.0, -20.0}
    assert {scenario["half_rate"] for scenario in wake} == {0, 1}
    assert len({(s["half_rate"], s["source_phase_ps"]) for s in wake}) == 8


def test_model_cases_hold_the_out_and_back_runs():
    cold = 12288 + rxbench.SETTLED_WORDS
    cases = {name: (words, scenario) for name, words, scenario in rxbench.model_cases(12288)}
    measured, steep = cases["return_measured"], cases["return_steep"]
    assert "drift_per_c" not in measured[1] and steep[1]["drift_per_c"] == 1.0e-3
    assert {key: value for key, value in steep[1].items() if key != "drift_per_c"} == measured[1]
    words, scenario = measured
    assert words == steep[0]
    assert (scenario["temp_start_c"], scenario["temp_end_c"]) == (-40.0, 105.0)
    assert scenario["ramp_word"] == cold
    assert scenario["return_word"] == cold + scenario["ramp_words"] + rxbench.RETURN_HOLD_WORDS
    assert scenario["return_word"] + scenario["ramp_words"] + rxbench.RETURN_TAIL_WORDS <= words
    assert words - cold >= -(-1_000_000 // 16) + 64
    assert scenario["prbs31"] == 1
    assert scenario["data_jitter_ps"] == rxbench.DATA_JITTER_PS and scenario["ring_jitter_ps"] == rxbench.RING_JITTER_PS


def _return_run(**values):
    base = {"errors": 0, "bits": 1_008_000, "slips": 0, "band_moves_up": 0, "band_moves_down": 0,
            "temp_low_c": -40.0, "temp_high_c": 105.0, "data_jitter_ps": 2.02, "ring_jitter_ps": 1.01}
    base.update(values)
    return base


def return_results():
    return {"return_measured": _return_run(errors=0, bits=1_008_016, band_moves_up=1, temp_low_c=-39.5,
                                           data_jitter_ps=2.01, ring_jitter_ps=1.02),
            "return_steep": _return_run(errors=3, bits=1_007_984, slips=1, band_moves_up=2, band_moves_down=1,
                                        temp_high_c=104.0, data_jitter_ps=2.03, ring_jitter_ps=0.99)}


ENDS_BLOCKS = {"ring": {"drift_ends": [{"temp_c": -40.0, "ratio": 1.0026}, {"temp_c": 105.0, "ratio": 0.996}]}}


def test_return_figures_take_the_worst_of_both_runs_and_the_moves_of_the_steep_one():
    figures = rxbench.return_figures(return_results(), {}, ENDS_BLOCKS)
    assert figures == {
        "return_errors": 3, "return_bits": 1_007_984, "return_moves_up": 2, "return_moves_down": 1,
        "return_temp_low_c": -39.5, "return_temp_high_c": 104.0, "return_data_jitter_ps": 2.01,
        "return_ring_jitter_ps": 0.99,
        "return_measured_errors": 0, "return_measured_bits": 1_008_016, "return_measured_slips": 0,
        "return_measured_moves_up": 1, "return_measured_moves_down": 0,
        "return_steep_errors": 3, "return_steep_bits": 1_007_984, "return_steep_slips": 1,
        "return_steep_moves_up": 2, "return_steep_moves_down": 1,
        "ring_drift_cold_pct": pytest.approx(0.26), "ring_drift_hot_pct": pytest.approx(-0.4)}


def test_return_figures_in_the_other_order():
    results = return_results()
    measured, steep = results["return_measured"], results["return_steep"]
    for key in ("errors", "bits", "temp_low_c", "temp_high_c", "data_jitter_ps", "ring_jitter_ps"):
        measured[key], steep[key] = steep[key], measured[key]
    figures = rxbench.return_figures(results, {}, ENDS_BLOCKS)
    assert figures["return_errors"] == 3 and figures["return_bits"] == 1_007_984
    assert figures["return_temp_low_c"] == -39.5 and figures["return_temp_high_c"] == 104.0
    assert figures["return_data_jitter_ps"] == 2.01 and figures["return_ring_jitter_ps"] == 0.99
    assert figures["return_moves_up"] == 2 and figures["return_moves_down"] == 1


def test_a_failed_or_missing_return_run_leaves_its_figures_out():
    results = return_results()
    figures = rxbench.return_figures(results, {"return_steep": "model assertions failed"}, ENDS_BLOCKS)
    assert figures["return_errors"] == 3 and figures["return_bits"] is None
    assert figures["return_moves_up"] is None and figures["return_moves_down"] is None
    assert figures["return_temp_high_c"] is None and figures["return_measured_bits"] == 1_008_016

    # a failed run without bit errors shows nothing, not zero errors
    results["return_steep"]["errors"] = 0
    figures = rxbench.return_figures(results, {"return_steep": "no lock within 70680 words"}, ENDS_BLOCKS)
    assert figures["return_errors"] is None and figures["return_steep_errors"] is None
    del results["return_measured"]
    figures = rxbench.return_figures(results, {}, ENDS_BLOCKS)
    assert figures["return_errors"] is None and figures["return_bits"] is None
    assert figures["return_moves_up"] == 2
    assert rxbench.return_figures({}, {}, ENDS_BLOCKS)["return_moves_down"] is None


def test_drift_figures_need_both_ends():
    assert rxbench.drift_figures({"ring": {"drift_ends": None}}) == {"ring_drift_cold_pct": None,
                                                                     "ring_drift_hot_pct": None}
    one = {"ring": {"drift_ends": [{"temp_c": 105.0, "ratio": 0.996}]}}
    assert rxbench.drift_figures(one) == {"ring_drift_cold_pct": None, "ring_drift_hot_pct": pytest.approx(-0.4)}
    assert rxbench.drift_figures({})["ring_drift_hot_pct"] is None


class InlinePool:
    """Runs each job at once, in this process, in place of a process pool."""

    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *arguments):
        from concurrent.futures import Future
        future = Future()
        future.set_result(function(*arguments))
        return future


@pytest.mark.parametrize("step, expected", [(None, {}), (4.0, {"max_step_ps": 4.0})])
def test_characterise_passes_the_sampler_step_only_when_given(tmp_path, monkeypatch, step, expected):
    calls = {}

    def fake_measure(job):
        name, function, run_dir, header, netlist, options = job
        calls[name] = dict(options)
        return name, {}, 1.0

    monkeypatch.setattr(rxbench, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(rxbench, "_measure", fake_measure)
    files = {"corner": "tt", "temp": 25.0, "vdd": 0.7, "run_dir": tmp_path, "header": tmp_path / "h",
             "netlist": tmp_path / "n"}
    rxbench.characterise(files, [[0.0, 0.0]] * 16, drift=False, sampler_step_ps=step)
    sampler = {key: value for key, value in calls["sampler"].items() if key != "dvt_mv"}
    assert sampler == expected
    assert calls["ring"] == {"drift": False}
