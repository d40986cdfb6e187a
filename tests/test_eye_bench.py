import json
import re

import numpy as np
import pytest

from scripts import eye_bench, plot_eye, prbs

UI = 125.0


def nrz(bits, amplitude=100.0, edge=50.0, delay=300.0):
    """Piecewise-linear NRZ in mV against ps, bit k centred on k * UI + delay."""
    level = amplitude * (2.0 * np.asarray(bits) - 1.0)
    corners_t, corners_v = [0.0], [level[0]]
    for k in range(1, len(bits)):
        boundary = (k - 0.5) * UI + delay
        corners_t += [boundary - edge / 2, boundary + edge / 2]
        corners_v += [level[k - 1], level[k]]
    corners_t.append(eye_bench.needed_stop_ps() + 100.0)
    corners_v.append(level[-1])
    time = np.arange(0.0, corners_t[-1], 0.5)
    return time, np.interp(time, corners_t, corners_v)


CLOCK = re.compile(r"vclk(\d+) clk\1_src 0 pulse\(0 \{vdd\} ([0-9.]+)p 20\.0p 20\.0p "
                   r"([0-9.]+)p ([0-9.]+)p\)$")


def clock_delays(lines):
    found = [CLOCK.match(line) for line in lines if line.startswith("vclk")]
    assert found and all(found)
    return [int(m.group(1)) for m in found], [float(m.group(2)) for m in found], found


def test_sixteen_clocks_a_phase_step_apart():
    lines = eye_bench.clock_lines()
    phases, delays, found = clock_delays(lines)
    assert phases == list(range(16))
    assert np.allclose(np.diff(delays), 31.25)
    assert all(float(m.group(4)) == 500.0 for m in found)
    assert all(float(m.group(3)) == 230.0 for m in found)
    resistors = [line for line in lines if line.startswith("rclk")]
    assert resistors == [f"rclk{k} clk{k}_src clk{k} 100" for k in range(16)]


def test_clock_start_moves_every_phase():
    _, early, _ = clock_delays(eye_bench.clock_lines(start_ps=0.0))
    _, late, _ = clock_delays(eye_bench.clock_lines(start_ps=40.0))
    assert np.allclose(np.array(late) - np.array(early), 40.0)


def test_pattern_judges_one_whole_period():
    bits = eye_bench.pattern()
    judged = bits[eye_bench.LEAD_BITS:eye_bench.LEAD_BITS + 127]
    assert judged.sum() == 64
    assert np.array_equal(bits[:len(bits) - 127], bits[127:])
    assert np.array_equal(bits[:127], prbs.prbs7(127))


def test_stop_time_of_the_deck():
    assert eye_bench.tran_stop_ps(".tran 1p 18600p 0 2p\n") == 18600.0
    assert eye_bench.tran_stop_ps(eye_bench.DECK.read_text()) >= eye_bench.needed_stop_ps()
    assert eye_bench.needed_stop_ps() == pytest.approx((16 + 126) * UI + 6 * UI)
    with pytest.raises(ValueError):
        eye_bench.tran_stop_ps("* no analysis\n.op\n")


def test_deck_runs_its_analysis_once():
    # with a .meas line and no quit at the end of .control, ngspice -b runs the analysis again
    deck = eye_bench.DECK.read_text()
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert control.split()[-1] == "quit"
    assert control.split().count("run") == 1


def test_judge_counts_one_period_and_the_band():
    bits = eye_bench.pattern()
    time, value = nrz(bits)
    eye = eye_bench.judge(time, value, bits)
    assert eye["bits"] == 127
    assert eye["height_mv"] == pytest.approx(200.0, abs=1.0)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.02)
    # 50 ps edges over 200 mV cross +-20 mV 5 ps either side of zero
    assert eye["width_band_ui"] == pytest.approx(1.0 - 10.0 / UI, abs=0.01)


def test_judge_refuses_a_short_record():
    bits = eye_bench.pattern()
    time, value = nrz(bits)
    keep = time < eye_bench.needed_stop_ps() - 2 * UI
    with pytest.raises(ValueError):
        eye_bench.judge(time[keep], value[keep], bits)


def test_log_figures():
    text = "clock_rise_s = 1.5e-11\nTotal analysis time (seconds) = 12.5\n"
    figures = eye_bench.log_figures(text)
    assert figures["clock_rise_ps"] == pytest.approx(15.0)
    assert figures["analysis_s"] == pytest.approx(12.5)


@pytest.mark.parametrize("text", [
    "clock_rise_s = 1.5e-11\n",
    "Total analysis time (seconds) = 12.5\n",
    "clock_rise_s = 1.5e-11\nTotal analysis time (seconds) = 12.5\nTimestep too small\n",
    "Error: no such vector v(outp)\nclock_rise_s = 1.5e-11\nTotal analysis time (seconds) = 1\n",
])
def test_log_figures_refuses_a_bad_log(text):
    with pytest.raises(RuntimeError):
        eye_bench.log_figures(text)


def test_waveform_missing_short_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        eye_bench.read_waveform(tmp_path, 1000.0)
    wave = tmp_path / eye_bench.WAVE_FILE
    wave.write_text("0 0.55 0 0.45\n5e-10 0.45 5e-10 0.55\n")
    with pytest.raises(RuntimeError):
        eye_bench.read_waveform(tmp_path, 1000.0)
    time_ps, diff_mv = eye_bench.read_waveform(tmp_path, 500.0)
    assert np.allclose(diff_mv, [100.0, -100.0])
    assert np.allclose(time_ps, [0.0, 500.0])
    wave.write_text("0 0.55 0 0.45\n5e-10 0.45 garbled\n")
    with pytest.raises(ValueError):
        eye_bench.read_waveform(tmp_path, 500.0)


def write_run(folder, time, value, result):
    folder.mkdir(parents=True, exist_ok=True)
    half = value * 0.5e-3
    table = np.column_stack([time * 1e-12, 0.5 + half, time * 1e-12, 0.5 - half])
    np.savetxt(folder / "eye.txt", table)
    (folder / "result.json").write_text(json.dumps(result))


def test_plot_folds_the_bench_eye_about_its_centre(tmp_path):
    bits = eye_bench.pattern()
    time, value = nrz(bits, edge=100.0, delay=300.0)
    eye = eye_bench.judge(time, value, bits)
    result = {"height_mv": eye["height_mv"], "width_ui": eye["width_ui"],
              "width_20mv_ui": eye["width_band_ui"], "centre_ps": eye["delay_ps"],
              "bits": eye["bits"], "skip_ps": eye_bench.LEAD_BITS * UI}
    write_run(tmp_path, time, value, result)
    grid, traces, note = plot_eye.bench_eye(tmp_path)
    assert traces.shape == (127, grid.size)
    assert np.allclose(np.abs(traces[:, 125]), 100.0, atol=1.0)
    closed = np.flatnonzero(np.abs(traces).min(axis=0) < 1.0)
    assert closed.size and np.all(np.abs(closed - 125) > 30)
    assert "127 PRBS7 bits" in note


def test_plot_reads_a_lane_run(tmp_path):
    time, value = nrz(eye_bench.pattern())
    write_run(tmp_path / "lane", time, value, {"bits": 127, "errors": 3})
    _, traces, note = plot_eye.lane_eye(tmp_path)
    assert traces.shape[0] > 100
    assert note == "127 PRBS7 bits compared, 3 errors"
    with pytest.raises(FileNotFoundError):
        plot_eye.bench_eye(tmp_path)
