import pathlib
import re

import numpy as np
import pytest

from scripts import char_ring, ring_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent


def header(tmp_path, model="7nm_TT.pm", temp=25):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.include /kit/{model}\n.temp {temp}\n.param vdd=0.7\n.param res_scale=1\n"
                    ".param cap_scale=1\n.param wire_scale=1\n")
    return path


def test_nearest_point_in_both_orders():
    table = [[520.0, 540.0], [498.0, 530.0]]
    assert char_ring.nearest_point(table, 500.0) == (1, 0)
    assert char_ring.nearest_point([row[::-1] for row in table[::-1]], 500.0) == (0, 1)
    with pytest.raises(ValueError):
        char_ring.nearest_point([[500.0, float("nan")]], 500.0)
    with pytest.raises(ValueError):
        char_ring.nearest_point([], 500.0)


def test_bounds_shrink_with_band_and_lower_fine_code():
    slowest = 1000.0
    bound = char_ring.bounds(slowest, [(0, 127), (0, 0), (3, 127), (7, 0)])
    assert bound[0] == pytest.approx(ring_bench.MARGIN * slowest)
    assert bound[1] == pytest.approx(bound[0] / ring_bench.FINE_RATIO)
    assert bound[2] == pytest.approx(ring_bench.band_bound(slowest, 3))
    assert bound[3] < bound[2] < bound[0]


def test_bounds_stay_above_the_measured_ring():
    # band ends of the ring at tt 25 C from the lane characterisation, and at ff -40 C
    # from the ring bench
    measured = {(0, 127): 786.0, (0, 0): 640.6, (7, 127): 401.1, (7, 0): 332.3}
    bound = char_ring.bounds(char_ring.SLOWEST_PS["7nm_TT.pm"], list(measured))
    assert all(b > p for b, p in zip(bound, measured.values()))
    measured = {(0, 127): 546.06, (0, 0): 454.20, (7, 127): 278.09, (7, 0): 234.78}
    bound = char_ring.bounds(char_ring.SLOWEST_PS["7nm_FF.pm"], list(measured))
    assert all(b > p for b, p in zip(bound, measured.values()))


def test_unknown_model_fails(tmp_path):
    path = header(tmp_path, "nokit.pm")
    with pytest.raises(KeyError):
        char_ring.measure_ring(tmp_path / "run", path, tmp_path / "cells.spice")


def test_a_partial_band_list_fails_before_any_run(tmp_path):
    with pytest.raises(ValueError):
        char_ring.measure_ring(tmp_path / "run", header(tmp_path), tmp_path / "cells.spice", bands=[0, 1])
    assert not (tmp_path / "run").exists()


def test_stair_codes_only_close_cells_until_the_msb():
    codes = [0, *char_ring.STAIR_CODES, 127]
    assert codes == [0, 1, 3, 7, 15, 31, 63, 127]
    assert all(ring_bench.cells_off(a, b) == 0 for a, b in zip(codes, codes[1:]))
    assert char_ring.MSB_CODE == 64


# a binary bank of 0.75 ps steps whose period grows as C + beta C^2, as the ring's does at ss
CAPACITANCES = [0.75 * 2 ** bit for bit in range(7)]
BETA = 5e-4
MEASURED = [0, 1, 3, 7, 15, 31, 63, 127, 64]


def period(code, capacitances=CAPACITANCES, beta=BETA, base=467.8):
    total = sum(c for bit, c in enumerate(capacitances) if code >> bit & 1)
    return base + total + beta * total ** 2


def test_bank_fit_recovers_capacitances_and_curvature():
    capacitances, beta = char_ring.bank_fit({code: period(code) for code in MEASURED})
    assert capacitances == pytest.approx(CAPACITANCES, rel=1e-9)
    assert beta == pytest.approx(BETA, rel=1e-6)
    capacitances, beta = char_ring.bank_fit({code: period(code, beta=-2e-4) for code in MEASURED})
    assert beta == pytest.approx(-2e-4, rel=1e-6)
    with pytest.raises(ValueError):
        char_ring.bank_fit({code: period(code) for code in MEASURED[:-1]})


def test_composed_table_matches_a_curved_bank_code_by_code():
    ends = [[period(0), period(127)]]
    table = char_ring.compose_table(ends, *char_ring.bank_fit({code: period(code) for code in MEASURED}))
    assert table.shape == (1, 128)
    assert table[0] == pytest.approx([period(code) for code in range(128)], abs=1e-9)
    # without the curvature code 39 comes out about 0.5 ps slow
    linear = char_ring.compose_table(ends, CAPACITANCES, 0.0)
    assert linear[0, 39] - period(39) > 0.4


def test_other_bands_share_their_range_as_the_fitted_bank():
    fit = char_ring.bank_fit({code: period(code) for code in MEASURED})
    table = char_ring.compose_table([[400.0, 480.0], [period(0), period(127)]], *fit)
    share = (table[0] - 400.0) / 80.0
    assert share == pytest.approx((table[1] - period(0)) / (period(127) - period(0)))
    assert table[0, 0] == 400.0 and table[0, 127] == 480.0


def test_a_swapped_bit_shows_in_every_band():
    swapped = list(CAPACITANCES)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    fit = char_ring.bank_fit({code: period(code, swapped) for code in MEASURED})
    assert fit[0] == pytest.approx(swapped, rel=1e-6)
    table = char_ring.compose_table([[500.0, 600.0], [450.0, 540.0]], *fit)
    # code 8 (bit 3 alone) is now slower than code 16 (bit 4 alone)
    assert table[0, 8] > table[0, 16] and table[1, 8] > table[1, 16]


def test_a_bit_that_does_not_slow_the_ring_is_refused():
    measured = {code: period(code) for code in MEASURED}
    measured[7] = measured[3] - 0.1
    with pytest.raises(ValueError):
        char_ring.bank_fit(measured)
    with pytest.raises(ValueError):
        char_ring.compose_table([[500.0, 600.0]], [1.0, -0.1, 4.0, 8.0, 16.0, 32.0, 64.0], 0.0)
    with pytest.raises(ValueError):
        char_ring.compose_table([[600.0, 500.0]], CAPACITANCES, 0.0)


def test_drift_from_two_known_tables_in_both_orders():
    cold = [500.0, 600.0]
    warm = [505.0, 606.0]
    assert char_ring.drift_per_c(cold, warm, 25.0, 45.0) == pytest.approx(0.01 / 20)
    assert char_ring.drift_per_c(warm, cold, 45.0, 25.0) == pytest.approx((1 - 1 / 1.01) / 20)
    assert char_ring.drift_per_c(warm, cold, 105.0, 85.0) == pytest.approx((1 / 1.01 - 1) / -20)
    with pytest.raises(ValueError):
        char_ring.drift_per_c(cold, warm, 25.0, 25.0)
    with pytest.raises(ValueError):
        char_ring.drift_per_c(cold, warm[:1], 25.0, 45.0)


def test_drift_ends_from_known_runs_at_both_ends():
    # 0.26% slower at -40 C and 0.4% faster at 105 C than at 25 C; the hot slope is the steeper
    table = [500.0, 600.0]
    runs = {-40.0: [501.3, 601.56], 105.0: [498.0, 597.6]}
    ends, slope, end_c = char_ring.drift_ends(table, 25.0, runs)
    assert [end["temp_c"] for end in ends] == [-40.0, 105.0]
    assert ends[0]["ratio"] == pytest.approx(1.0026) and ends[1]["ratio"] == pytest.approx(0.996)
    assert ends[0]["measured"] and ends[1]["measured"]
    assert slope == pytest.approx(-0.004 / 80) and end_c == 105.0

    # the runs swapped between the ends give other ratios and the cold slope as the steeper
    ends, slope, end_c = char_ring.drift_ends(table, 25.0, {-40.0: runs[105.0], 105.0: runs[-40.0]})
    assert ends[0]["ratio"] == pytest.approx(0.996) and ends[1]["ratio"] == pytest.approx(1.0026)
    assert slope == pytest.approx(0.004 / 65) and end_c == -40.0


@pytest.mark.parametrize("temp, other", [(105.0, -40.0), (-40.0, 105.0)])
def test_the_corner_at_an_end_is_its_own_table(temp, other):
    table = [500.0, 600.0]
    ends, slope, end_c = char_ring.drift_ends(table, temp, {other: [510.0, 612.0]})
    own = next(end for end in ends if end["temp_c"] == temp)
    assert own["ratio"] == 1.0 and not own["measured"] and own["periods_ps"] == table
    assert slope == pytest.approx(0.02 / (other - temp)) and end_c == other


def test_a_missing_end_run_fails():
    with pytest.raises(ValueError, match="no ring run at 105"):
        char_ring.drift_ends([500.0, 600.0], 25.0, {-40.0: [501.0, 601.0]})
    with pytest.raises(ValueError):
        char_ring.drift_ends([500.0, 600.0], 25.0, {-40.0: [501.0, 601.0], 105.0: [498.0]})


def test_header_copy_moves_only_the_temperature(tmp_path):
    copy = char_ring.header_at(header(tmp_path), 45.0, tmp_path / "other" / "header.spice")
    text = copy.read_text()
    assert ".temp 45\n" in text and ".temp 25" not in text
    assert text.replace(".temp 45", ".temp 25") == header(tmp_path).read_text()


def band_period(band, code, scale=1.0):
    return scale * (period(code, base=0.0) + 640.0 - 40 * band)


# periods at -40 C 0.26% longer, at 105 C 0.4% shorter than at the corner's own temperature
END_SCALES = {"drift_-40": 1.0026, "drift_105": 0.996}


def fake_ring(jobs, batches):
    batches.append(len(jobs))
    results = []
    for function, folder, *rest in jobs:
        if function is ring_bench.spacing:
            band, fine = rest[3], rest[4]
            results.append({"period_ps": band_period(band, fine), "errors_ps": [0.0] * 16, "cpu_s": 1.0})
            continue
        scale = END_SCALES.get(pathlib.Path(folder).name, 1.0)
        results.append({"periods_ps": [band_period(band, code, scale) for band, code in rest[3]],
                        "started": True, "cpu_s": 1.0})
    return results


def test_measure_ring_composes_fits_and_drifts_to_both_ends(tmp_path, monkeypatch):
    # band b at fine 0 is 640 - 40 b ps on top of the curved bank; band 5 has its mid code
    # nearest 500 ps
    batches = []
    monkeypatch.setattr(ring_bench, "parallel", lambda jobs: fake_ring(jobs, batches))
    result = char_ring.measure_ring(tmp_path / "run", header(tmp_path), tmp_path / "cells.spice")
    table = np.array(result["period_ps"])
    assert table.shape == (8, 128)
    assert table[5] == pytest.approx([band_period(5, code) for code in range(128)])
    assert table[1, 0] == pytest.approx(600.0)
    assert result["weight_band"] == result["drift_band"] == 5
    assert result["bit_capacitance_ps"] == pytest.approx(CAPACITANCES)
    assert result["bank_beta_per_ps"] == pytest.approx(BETA)
    cold, hot = result["drift_ends"]
    assert (cold["temp_c"], hot["temp_c"]) == (-40.0, 105.0)
    assert cold["ratio"] == pytest.approx(1.0026) and hot["ratio"] == pytest.approx(0.996)
    assert cold["periods_ps"] == pytest.approx([band_period(5, 0, 1.0026), band_period(5, 127, 1.0026)])
    assert result["drift_per_c"] == pytest.approx(-0.004 / 80) and result["drift_temp"] == 105.0
    assert result["cpu_s"] == pytest.approx(6.0)
    assert max(batches) == 2


def test_measure_ring_at_the_hot_end_runs_only_the_cold_one(tmp_path, monkeypatch):
    batches = []
    monkeypatch.setattr(ring_bench, "parallel", lambda jobs: fake_ring(jobs, batches))
    result = char_ring.measure_ring(tmp_path / "run", header(tmp_path, temp=105), tmp_path / "cells.spice")
    cold, hot = result["drift_ends"]
    assert cold["ratio"] == pytest.approx(1.0026) and cold["measured"]
    assert hot["ratio"] == 1.0 and not hot["measured"]
    assert result["drift_per_c"] == pytest.approx(0.0026 / -145) and result["drift_temp"] == -40.0
    assert not (tmp_path / "run" / "drift_105").exists()
    assert result["cpu_s"] == pytest.approx(5.0)


def test_measure_ring_without_drift_skips_the_second_temperature(tmp_path, monkeypatch):
    swept = []

    def fake_parallel(jobs):
        assert all(job[-1] == char_ring.STEP_PS for job in jobs)
        swept.extend(str(job[1]) for job in jobs)
        return fake_ring(jobs, [])

    monkeypatch.setattr(ring_bench, "parallel", fake_parallel)
    result = char_ring.measure_ring(tmp_path / "run", header(tmp_path), tmp_path / "cells.spice", drift=False)
    assert not any("drift" in folder for folder in swept)
    assert result["drift_per_c"] is None and result["drift_temp"] is None and result["drift_ends"] is None
    assert result["cpu_s"] == pytest.approx(4.0)
    assert np.array(result["period_ps"]).shape == (8, 128)


def test_ring_table_runs_at_the_lane_step():
    deck = (ROOT / "benches" / "lane.sp").read_text()
    found = re.search(r"^\.tran\s+\S+\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)p\b", deck, re.M)
    assert found, "the lane deck has no .tran with a maximum step"
    assert float(found.group(1)) == char_ring.STEP_PS
