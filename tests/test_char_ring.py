import pytest

from scripts import char_ring, ring_bench


def header(tmp_path, model="7nm_TT.pm"):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.include /kit/{model}\n.temp 25\n.param vdd=0.7\n.param res_scale=1\n"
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


def test_bad_codes_fail_before_any_run(tmp_path):
    path = header(tmp_path)
    with pytest.raises(ValueError):
        char_ring.measure_ring(tmp_path / "run", path, tmp_path / "cells.spice", fine_codes=(64, 0))
    with pytest.raises(ValueError):
        char_ring.measure_ring(tmp_path / "run", path, tmp_path / "cells.spice", fine_codes=(0, 128))
    with pytest.raises(ValueError):
        char_ring.measure_ring(tmp_path / "run", path, tmp_path / "cells.spice", bands=[8])
    with pytest.raises(ValueError):
        char_ring.measure_ring(tmp_path / "run", path, tmp_path / "cells.spice", bands=[])
    assert not (tmp_path / "run").exists()


def test_unknown_model_fails(tmp_path):
    path = header(tmp_path, "nokit.pm")
    with pytest.raises(KeyError):
        char_ring.measure_ring(tmp_path / "run", path, tmp_path / "cells.spice")


def test_default_codes_span_the_bank():
    codes = list(char_ring.FINE_CODES)
    assert codes[0] == 0 and codes[-1] == ring_bench.FINE_TOP
    assert codes == sorted(set(codes))


def test_sweep_order_raises_the_code_through_the_sweep():
    points = char_ring.sweep_order([4, 5], [127, 0, 64])
    assert points == [(4, 0), (5, 0), (4, 64), (5, 64), (4, 127), (5, 127)]
    assert all(ring_bench.cells_off(a[1], b[1]) == 0 for a, b in zip(points, points[1:]))


def test_table_rows_are_bands_whatever_the_sweep_order(tmp_path, monkeypatch):
    # each swept point returns a period that names it, so a row or column mix-up shows
    def fake_parallel(jobs):
        return [{"periods_ps": [1000.0 + 10 * band - code / 10 for band, code in job[5]], "started": True,
                 "cpu_s": 1.0} for job in jobs]

    def fake_spacing(folder, header, netlist, vdd, band, fine, period_ps):
        return {"period_ps": period_ps, "errors_ps": [0.0] * 16, "cpu_s": 1.0}

    monkeypatch.setattr(ring_bench, "parallel", fake_parallel)
    monkeypatch.setattr(ring_bench, "spacing", fake_spacing)
    result = char_ring.measure_ring(tmp_path / "run", header(tmp_path), tmp_path / "cells.spice")
    table = result["period_ps"]
    assert len(table) == 8 and all(len(row) == 3 for row in table)
    assert table[6][2] == pytest.approx(1000.0 + 60 - 12.7)
    assert table[1][0] == pytest.approx(1010.0)
    assert result["cpu_s"] == pytest.approx(3.0)
