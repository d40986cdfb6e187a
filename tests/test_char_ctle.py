import numpy as np
import pytest

from scripts import char_ctle, prbs

UI = 125.0
BITS = prbs.prbs7(127)


def nrz(bits=BITS, amplitude=100.0, edge=30.0, delay=200.0, offset=0.0, rise_skew=0.0,
        post_cursor=0.0):
    """Piecewise-linear NRZ in mV against ps, bit k centred on k * UI + delay."""
    sign = 2.0 * np.asarray(bits) - 1.0
    level = amplitude * (sign + post_cursor * np.concatenate(([sign[0]], sign[:-1]))) + offset
    corners_t, corners_v = [0.0], [level[0]]
    for k in range(1, len(bits)):
        boundary = (k - 0.5) * UI + delay
        if level[k] > level[k - 1]:
            boundary += rise_skew
        corners_t += [boundary - edge / 2, boundary + edge / 2]
        corners_v += [level[k - 1], level[k]]
    corners_t.append(len(bits) * UI + delay + UI)
    corners_v.append(level[-1])
    time = np.arange(0.0, corners_t[-1], 0.25)
    return time, np.interp(time, corners_t, corners_v)


def test_clean_nrz_gives_full_height_and_width():
    time, value = nrz()
    eye = char_ctle.eye_opening(time, value, BITS)
    assert eye["height_mv"] == pytest.approx(200.0, abs=1.0)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.02)
    assert eye["polarity"] == 1
    assert abs((eye["delay_ps"] - 200.0 + UI / 2) % UI - UI / 2) <= UI / 2 - 14.0


def test_twice_the_swing_gives_twice_the_height():
    time, value = nrz(amplitude=200.0)
    assert char_ctle.eye_opening(time, value, BITS)["height_mv"] == pytest.approx(400.0, abs=1.0)
    time, value = nrz(amplitude=50.0)
    assert char_ctle.eye_opening(time, value, BITS)["height_mv"] == pytest.approx(100.0, abs=1.0)


@pytest.mark.parametrize("offset", [40.0, -40.0])
def test_offset_moves_the_zero_crossings(offset):
    # 40 mV on a 100 mV swing with 50 ps edges spreads the crossings by 20 ps
    time, value = nrz(edge=50.0, offset=offset)
    eye = char_ctle.eye_opening(time, value, BITS)
    assert eye["width_ui"] == pytest.approx(1.0 - 20.0 / UI, abs=0.02)
    assert eye["height_mv"] == pytest.approx(200.0, abs=1.0)


def test_late_rising_edges_narrow_the_eye():
    time, value = nrz(rise_skew=25.0)
    assert char_ctle.eye_opening(time, value, BITS)["width_ui"] == pytest.approx(0.8, abs=0.02)


def test_post_cursor_closes_the_height():
    time, value = nrz(post_cursor=0.25)
    assert char_ctle.eye_opening(time, value, BITS)["height_mv"] == pytest.approx(150.0, abs=1.0)


def test_swapped_polarity_is_found():
    time, value = nrz(offset=20.0, edge=50.0)
    plain = char_ctle.eye_opening(time, value, BITS)
    swapped = char_ctle.eye_opening(time, -value, BITS)
    assert swapped["polarity"] == -1
    assert swapped["height_mv"] == pytest.approx(plain["height_mv"], abs=0.1)
    assert swapped["width_ui"] == pytest.approx(plain["width_ui"], abs=0.01)


def dent(time, value, bit, change, delay=200.0):
    inside = np.abs(time - (bit * UI + delay)) < 55.0
    value = value.copy()
    value[inside] += change
    return value


@pytest.mark.parametrize("first, second", [(30.0, 45.0), (45.0, 30.0)])
@pytest.mark.parametrize("level", [1, 0])
def test_the_worst_sample_sets_the_height(first, second, level):
    chosen = np.flatnonzero(BITS == level)
    chosen = chosen[(chosen > 20) & (chosen < 110)]
    toward_zero = -1.0 if level else 1.0
    time, value = nrz()
    value = dent(time, value, chosen[0], toward_zero * first)
    value = dent(time, value, chosen[-1], toward_zero * second)
    eye = char_ctle.eye_opening(time, value, BITS)
    assert eye["height_mv"] == pytest.approx(200.0 - max(first, second), abs=1.0)


def test_closed_eye_has_no_width():
    time, _ = nrz()
    eye = char_ctle.eye_opening(time, np.zeros_like(time), BITS)
    assert eye["width_ui"] == 0.0
    assert eye["height_mv"] <= 0.0


def test_bad_eye_inputs_raise():
    time, value = nrz()
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time[:-1], value, BITS)
    with pytest.raises(ValueError):
        char_ctle.eye_opening([], [], BITS)
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time, np.where(time > 5000, np.nan, value), BITS)
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time[::-1], value, BITS)
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time, value, np.ones(127, dtype=int))
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time, value, np.where(BITS == 1, 2, 0))
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time[time < 2500], value[time < 2500], BITS)


def test_pulse_response_against_a_known_pulse():
    time = np.arange(0.0, 3000.0, 0.5)
    peak_at = 600.0
    value = -150.0 + np.interp(time, [0, 500, peak_at, 700, 3000], [0, 0, 300.0, 0, 0])
    pulse = char_ctle.pulse_response(time, value, 500.0, 1.0, 1000.0)
    assert pulse["v_zero_mv"] == pytest.approx(-150.0, abs=1e-6)
    assert len(pulse["p_mv"]) == 1000
    assert pulse["dt_ps"] == 1.0
    assert int(np.argmax(pulse["p_mv"])) == 100
    assert max(pulse["p_mv"]) == pytest.approx(300.0, abs=1e-6)


def test_unsettled_or_missing_pulse_raises(tmp_path):
    time = np.arange(0.0, 3000.0, 0.5)
    with pytest.raises(ValueError):
        char_ctle.pulse_response(time, 0.05 * time, 500.0)
    with pytest.raises(ValueError):
        char_ctle.pulse_response(time, np.zeros_like(time), 1500.0, 1.0, 2000.0)
    with pytest.raises(FileNotFoundError):
        char_ctle.differential_mv(tmp_path, 1000.0)
    (tmp_path / char_ctle.WAVE_FILE).write_text("0 0.5 0 0.5\n1e-10 0.5 1e-10 0.5\n")
    with pytest.raises(RuntimeError):
        char_ctle.differential_mv(tmp_path, 1000.0)


def test_a_failed_run_raises(tmp_path):
    deck = ("* broken\nr1 a 0 1k\n.tran 1p 10p\n.control\nrun\nwrdata x.txt v(nowhere)\n"
            ".endc\n.end\n")
    with pytest.raises(RuntimeError):
        char_ctle.run_deck(tmp_path, "broken.sp", deck)


def test_band_width_of_clean_edges():
    # 50 ps edges over 200 mV cross +-20 mV 5 ps either side of zero, +-40 mV 10 ps
    time, value = nrz(edge=50.0)
    assert char_ctle.eye_opening(time, value, BITS)["width_band_ui"] == pytest.approx(
        1.0 - 10.0 / UI, abs=0.01)
    wide = char_ctle.eye_opening(time, value, BITS, band_mv=40.0)
    assert wide["width_band_ui"] == pytest.approx(1.0 - 20.0 / UI, abs=0.01)
    assert wide["width_ui"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("offset", [40.0, -40.0])
def test_band_width_is_set_by_the_nearer_rail(offset):
    # 40 mV of offset leaves 60 mV on one side: that side's edges cross the far edge
    # of the band 15 ps from their midpoints
    time, value = nrz(edge=50.0, offset=offset)
    eye = char_ctle.eye_opening(time, value, BITS)
    assert eye["width_band_ui"] == pytest.approx(1.0 - 30.0 / UI, abs=0.01)


def test_band_wider_than_the_eye_gives_no_width():
    time, value = nrz(amplitude=15.0)
    eye = char_ctle.eye_opening(time, value, BITS)
    assert eye["width_ui"] > 0.9
    assert eye["width_band_ui"] == 0.0
    with pytest.raises(ValueError):
        char_ctle.eye_opening(time, value, BITS, band_mv=-1.0)


# settling after the enable

ENABLE_PS = 1000.0


def enabled_output(cm_tau_ps=0.0, ramp_ps=0.0, swing_mv=300.0, stop_ps=6000.0):
    """CTLE outputs in V against ps on 1010 data: the common mode falls from 0.7 V to 0.5 V with
    cm_tau_ps and the swing grows linearly over ramp_ps, both from ENABLE_PS on."""
    time = np.arange(0.0, stop_ps, 1.0)
    after = np.clip(time - ENABLE_PS, 0.0, None)
    on = time >= ENABLE_PS
    common = np.where(on, 0.5 + 0.2 * (np.exp(-after / cm_tau_ps) if cm_tau_ps else 0.0), 0.7)
    growth = np.where(on, np.clip(after / ramp_ps, 0.0, 1.0) if ramp_ps else 1.0, 0.0)
    sign = np.where((time // UI) % 2 == 0, 1.0, -1.0)
    diff = growth * sign * swing_mv * 1e-3 / 2
    return time, common + diff / 2, common - diff / 2


@pytest.mark.parametrize("tau, expected", [(200.0, 500.0), (400.0, 1250.0)])
def test_common_mode_settling_to_10_mv(tau, expected):
    result = char_ctle.settle_time(*enabled_output(cm_tau_ps=tau), ENABLE_PS)
    assert result["time_ps"] == pytest.approx(expected)
    assert result["common_mode_mv"] == pytest.approx(500.0, abs=0.5)
    assert result["swing_mv"] == pytest.approx(300.0, abs=1.0)


@pytest.mark.parametrize("ramp", [1000.0, 2000.0])
def test_swing_settling_to_5_percent(ramp):
    result = char_ctle.settle_time(*enabled_output(ramp_ps=ramp), ENABLE_PS)
    assert result["time_ps"] == pytest.approx(ramp, abs=250.0)
    assert result["envelope"][0] < 0.25
    assert result["envelope"][-1] >= 0.95
    assert len(result["envelope"]) * result["envelope_dt_ps"] == pytest.approx(result["time_ps"] + 250.0)


def test_settling_needs_a_settled_record():
    with pytest.raises(ValueError, match="not settled"):
        char_ctle.settle_time(*enabled_output(ramp_ps=4500.0), ENABLE_PS)
    time, outp, outn = enabled_output()
    with pytest.raises(ValueError):
        char_ctle.settle_time(time, outp, outn[:-1], ENABLE_PS)
    with pytest.raises(ValueError):
        char_ctle.settle_time(time[:1500], outp[:1500], outn[:1500], ENABLE_PS)
    outp = outp.copy()
    outp[3000] = np.nan
    with pytest.raises(ValueError):
        char_ctle.settle_time(time, outp, outn, ENABLE_PS)


def test_settle_files_hold_the_enable_step_and_1010(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    char_ctle.settle_files(tmp_path, header, tmp_path / "cells.spice")
    enable = (tmp_path / "enable.spice").read_text()
    assert "2000.000p 0.0000 2020.000p 0.7000" in enable
    stimulus = (tmp_path / "stimulus.spice").read_text()
    assert "vtxp txp_src 0 pwl(" in stimulus
    deck = (char_ctle.SETTLE_DECK).read_text()
    assert f".tran 1p {char_ctle.SETTLE_STOP_PS:g}p" in deck
    for name in ("header.spice", "cells.spice", "channel_model.sp", "stimulus.spice", "enable.spice"):
        assert f".include {name}" in deck


# leak under cal_short after the settled swing

def calibrated_output(line_mv=150.0, leak_mv=0.6, stop_ps=char_ctle.SETTLE_STOP_PS):
    """1010 at the CTLE output in V against ps, line_mv from its mean until cal_short rises
    and leak_mv from 100 ps after it."""
    time = np.arange(0.0, stop_ps + 1.0, 1.0)
    sign = np.where((time // UI) % 2 == 0, 1.0, -1.0)
    amplitude = np.where(time <= char_ctle.CAL_PS, line_mv,
                         np.where(time < char_ctle.CAL_PS + 100.0, 50.0, leak_mv))
    diff = 1e-3 * sign * amplitude
    return time, 0.5 + diff / 2, 0.5 - diff / 2


@pytest.mark.parametrize("line, leak", [(150.0, 0.6), (150.0, 1.2), (300.0, 0.6)])
def test_leak_ratio_against_the_settled_swing(line, leak):
    result = char_ctle.leak_ratio(*calibrated_output(line, leak))
    assert result["leak_mv"] == pytest.approx(leak, rel=1e-3)
    assert result["line_excursion_mv"] == pytest.approx(line, rel=1e-3)
    assert result["leak_ratio"] == pytest.approx(leak / line, rel=1e-3)
    assert result["leak_common_mode_mv"] == pytest.approx(500.0, abs=0.01)


def test_leak_ratio_needs_the_calibration_window():
    with pytest.raises(ValueError):
        char_ctle.leak_ratio(*calibrated_output(stop_ps=char_ctle.LEAK_START_PS + 200.0))
    with pytest.raises(ValueError):
        char_ctle.leak_ratio(*calibrated_output(line_mv=0.0))


def test_settle_files_raise_cal_short_after_the_settled_span(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    char_ctle.settle_files(tmp_path, header, tmp_path / "cells.spice")
    enable = (tmp_path / "enable.spice").read_text()
    assert "vcal cal_src 0 pwl(0.000p 0.0000 4500.000p 0.0000 4520.000p 0.7000)" in enable
    assert char_ctle.CAL_PS - char_ctle.SETTLED_SPAN_PS >= char_ctle.ENABLE_PS + char_ctle.SETTLED_SPAN_PS
    deck = char_ctle.SETTLE_DECK.read_text()
    assert "rcal cal_src cal_short" in deck
    assert "ctle_en cal_short vdd_a 0 rx_ctle" in deck
