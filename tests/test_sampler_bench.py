import pytest

from model import make_params
from scripts import char_sampler, sampler_bench


def seed(offsets, residuals, low=-90.0, high=85.0, lsb=3.0, cpu=100.0):
    return {"offsets": {"offset_mv": list(offsets), "trim_min_mv": low, "trim_max_mv": high,
                        "lsb_mv": [lsb] * 16},
            "residual": {"residual_mv": list(residuals)}, "cpu_s": cpu}


def test_figures_of_known_seeds():
    first = seed([10.0, -10.0] * 8, [1.0] * 15 + [-6.5], low=-95.0, high=88.0, cpu=120.0)
    second = seed([20.0, -20.0] * 8, [2.0] * 16, low=-80.0, high=92.0, cpu=130.0)
    values = sampler_bench.figures([first, second])
    assert values["residual_max_mv"] == 6.5
    assert values["raw_sigma_mv"] == pytest.approx(char_sampler.raw_sigma([10.0, -10.0] * 8 + [20.0, -20.0] * 8))
    assert values["trim_min_mv"] == -80.0
    assert values["trim_max_mv"] == 88.0
    assert values["trim_reach_mv"] == 80.0
    assert values["seeds"] == 2
    assert values["cpu_s"] == 250.0


def test_worst_seed_is_found_in_both_orders():
    small = seed([5.0, -5.0] * 8, [0.5] * 16, low=-100.0, high=70.0)
    large = seed([5.0, -5.0] * 8, [0.5] * 8 + [9.0] + [0.5] * 7, low=-76.0, high=99.0)
    for order in ([small, large], [large, small]):
        values = sampler_bench.figures(order)
        assert values["residual_max_mv"] == 9.0
        assert values["trim_min_mv"] == -76.0
        assert values["trim_max_mv"] == 70.0
        assert values["trim_reach_mv"] == 70.0


def test_missing_residuals_fail():
    broken = seed([1.0, -1.0] * 8, [0.5] * 15)
    with pytest.raises(ValueError):
        sampler_bench.figures([seed([1.0, -1.0] * 8, [0.5] * 16), broken])


def test_model_gets_the_measured_table_and_synthetic_ring():
    offsets = {"offset_mv": [float(k) for k in range(16)],
               "trim_mv": [[k + 3.0 * code for code in char_sampler.CODES] for k in range(16)],
               "trim_codes": [-31, 0, 31], "dvt_mv": [[0.0, 0.0]] * 16, "cpu_s": 5.0}
    blocks = sampler_bench.model_blocks(offsets, "ss", 105.0)
    table = make_params.sampler_table(blocks)
    assert table[7][31] == 7.0
    assert table[7][31 + 10] == pytest.approx(37.0)
    assert table[2][0] == pytest.approx(2.0 - 93.0)
    assert blocks["corner"] == "ss" and blocks["temp"] == 105.0
    assert blocks["ring"] == make_params.synthetic_blocks()["ring"]
    assert "cpu_s" not in blocks["sampler"]


def test_range_comes_from_the_seeds_that_ran_the_curve():
    first = seed([3.0, -3.0] * 8, [1.0] * 16, low=-84.0, high=81.0)
    second = seed([4.0, -4.0] * 8, [1.0] * 16)
    del second["offsets"]["trim_min_mv"], second["offsets"]["trim_max_mv"]
    values = sampler_bench.figures([first, second])
    assert (values["trim_min_mv"], values["trim_max_mv"]) == (-84.0, 81.0)
    with pytest.raises(ValueError):
        sampler_bench.figures([second])


def test_decisions_run_at_the_seed_trims_about_its_residual_thresholds(monkeypatch):
    first = seed([1.0, -1.0] * 8, [float(k) / 4 for k in range(16)])
    first["offsets"]["dvt_mv"] = [[0.5, -0.5]] * 16
    first["trim_codes"] = list(range(-8, 8))
    seen = {}

    def measure(run_dir, header, netlist, dvt_mv, codes, centers_mv, common_mode_v):
        seen.update(dvt_mv=dvt_mv, codes=codes, centers=centers_mv, common=common_mode_v)
        return {"decision_slow_ps": 60.0}

    monkeypatch.setattr(char_sampler, "measure_decisions", measure)
    assert sampler_bench.seed_decisions("d", "h", "n", first, 0.512) == {"decision_slow_ps": 60.0}
    assert seen == {"dvt_mv": [[0.5, -0.5]] * 16, "codes": list(range(-8, 8)),
                    "centers": [float(k) / 4 for k in range(16)], "common": 0.512}
