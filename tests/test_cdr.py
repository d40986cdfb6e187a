import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "loop_unit.sv", ROOT / "rtl" / "picker.sv", ROOT / "rtl" / "cdr.sv",
           ROOT / "rtl" / "sigma_delta.sv"]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+)$")

# ring of tb/loop_unit.sv: period p0 / ratio^band * (1 + step * fine)
P0_PS, RATIO, STEP = 585.0, 1.08, 0.0012


def figures(text):
    """Every `name = number` line of a bench log; the log must end its run."""
    if "BENCH_DONE" not in text:
        raise ValueError("bench log has no BENCH_DONE")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "lock_words" not in values:
        raise ValueError("bench log has no lock_words")
    return values


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_unit")
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "-CFLAGS", "-O0", "--build-jobs", "2", "--top-module", "loop_unit",
                            "-Mdir", str(folder), *map(str, SOURCES)],
                           capture_output=True, text=True)
    binary = folder / "Vloop_unit"
    assert build.returncode == 0 and binary.exists(), build.stderr[-3000:]
    return binary


def run(binary, **args):
    command = [str(binary)] + [f"+{key}={value}" for key, value in args.items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return figures(result.stdout)


def ideal_code(band, period_ps=500.0, p0_ps=P0_PS):
    return (period_ps / (p0_ps / RATIO ** band) - 1) / STEP


def test_figures_reject_a_cut_log():
    good = "lock_words = 12\nbit_errors = 0\nBENCH_DONE\n"
    assert figures(good) == {"lock_words": 12.0, "bit_errors": 0.0}
    with pytest.raises(ValueError):
        figures("lock_words = 12\n")
    with pytest.raises(ValueError):
        figures("lock_word = 12\nBENCH_DONE\n")


# cold training

@pytest.mark.parametrize("half", [0, 1])
def test_cold_lock(bench, half):
    result = run(bench, scenario="cold", half=half, track_words=1000)
    assert result["failed"] == 0 and result["lock_words"] > 0
    assert result["band"] == 3
    assert abs(result["search_result"] - ideal_code(3)) <= 2
    # GAIN x128 = b 2^(15 - alpha_shift) / (COUNT_MID - COUNT_MAX), b = 4 or 2 bits a ring period
    bits_per_period = 2 if half else 4
    expected = bits_per_period * 2 ** 9 / (result["count_mid"] - result["count_max"])
    assert abs(result["gain"] - expected) <= 1
    # about alpha (s / Delta) / 4 = 1/64 x 52 / 4 = 0.20 codes at either rate
    assert 22 <= result["gain"] <= 31
    # matching codes of the move codes 16 and 111 of band 3, and of the way back from band 4
    # and band 2, each found to a sixteenth of a code and within 0.1 code with the bench's jitter
    landing_up = (RATIO * (1 + STEP * 16) - 1) / STEP
    landing_down = ((1 + STEP * 111) / RATIO - 1) / STEP
    for name, code in (("match_up", landing_up), ("match_down", landing_down),
                       ("return_up", landing_down), ("return_down", landing_up)):
        assert result[name] >= 128 and abs(result[name] - 128 - code) <= 0.5 + 1 / 16, name
    for name, code in (("up_inner", landing_up), ("up_inner_back", landing_down),
                       ("down_inner", landing_down), ("down_inner_back", landing_up)):
        assert abs(result[f"{name}_x16"] / 16 - code) <= 0.1, name
    assert result["fail_landing"] == 0
    assert result["checked_bits"] >= 1000 * (8 if half else 16) - 16
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("case, p0, ratio, band", [
    ("fast end of the bank", 500 * 1.08 ** 7 / 1.0096, 1.08, 7),
    ("slow end of the bank", 500 / 1.138, 1.08, 0),
])
def test_lock_near_the_ends(bench, case, p0, ratio, band):
    result = run(bench, scenario="cold", p0_ps=p0, band_ratio=ratio, track_words=500)
    assert result["failed"] == 0 and result["lock_words"] > 0, case
    if band is not None:
        assert result["band"] == band, case
    period = p0 / ratio ** result["band"] * (1 + STEP * result["search_result"])
    assert abs(period - 500) <= 2 * 0.6, case
    assert result["bit_errors"] == 0, case


# a 25% overlap: code 16 of band 3 lands near code 120 of band 4, which is not 16 codes
# clear of code 111, so the calibration fails on its first match
def test_landing_not_clear_fails(bench):
    result = run(bench, scenario="cold", p0_ps=500 * 1.1229 ** 3 / 1.0768, band_ratio=1.1229)
    assert result["failed"] == 1 and result["fail_landing"] == 1 and result["lock_words"] < 0
    assert result["fail_no_band"] == 0 and result["fail_gain"] == 0 and result["fail_no_signal"] == 0
    assert result["band"] == 3 and result["up_inner_x16"] == -1
    assert result["match_up"] % 128 > 95


def test_no_signal(bench):
    result = run(bench, scenario="cold", dead=1)
    assert result["failed"] == 1 and result["fail_no_signal"] == 1
    assert result["fail_no_band"] == 0 and result["lock_words"] < 0


def test_gain_failure(bench):
    # fine 0 runs as slowly as fine 127, so R_max is not above R_mid
    result = run(bench, scenario="cold", broken_zero=1)
    assert result["failed"] == 1 and result["fail_gain"] == 1
    assert result["count_max"] >= result["count_mid"]


def test_ring_out_of_reach(bench):
    result = run(bench, scenario="cold", p0_ps=300.0)
    assert result["failed"] == 1 and result["fail_no_band"] == 1 and result["fail_no_signal"] == 0


# tracking

@pytest.mark.parametrize("ppm", [300, -300])
def test_tracking_holds_offset(bench, ppm):
    result = run(bench, scenario="track", ppm=ppm, track_words=6000)
    assert result["checked_bits"] >= 95000
    assert result["bit_errors"] == 0
    assert result["phase_peak_ps"] < 40


@pytest.mark.parametrize("start, end, p0, band", [(-40, 105, 589.2, 4), (105, -40, 563.8, 2)])
def test_band_move_in_temperature_ramp(bench, start, end, p0, band):
    result = run(bench, scenario="ramp", temperature=start, ramp_to=end, ramp_words=20000, p0_ps=p0)
    assert result["moves"] == 1 and result["final_band"] == band
    assert result["bit_errors"] == 0 and result["checked_bits"] >= 300000
    assert result["move_step_ps"] <= 6
    assert result["move_peak_ps"] < 40


def bent_period(band, fine, p0=700.0, ratio=1.10, bend=0.01, step=0.0017):
    """Period of the loop bench's ring with ratio_bend, ps."""
    value = p0
    for j in range(band):
        value /= ratio - bend * (j - 3)
    return value * (1 + step * fine)


def test_matches_of_two_pairs_each_way(bench):
    result = run(bench, scenario="cold", p0_ps=700.0, band_ratio=1.10, ratio_bend=0.01, fine_step=0.0017,
                 track_words=200)
    lock = int(result["band"])
    assert result["failed"] == 0 and 2 <= lock <= 5
    pairs = {"up_inner": (lock, 16, lock + 1), "up_inner_back": (lock + 1, 111, lock),
             "up_outer": (lock + 1, 16, lock + 2), "up_outer_back": (lock + 2, 111, lock + 1),
             "down_inner": (lock, 111, lock - 1), "down_inner_back": (lock - 1, 16, lock),
             "down_outer": (lock - 1, 111, lock - 2), "down_outer_back": (lock - 2, 16, lock - 1)}
    for name, (reference_band, reference_code, band) in pairs.items():
        code = result[f"{name}_x16"]
        assert code >= 0, name
        ratio = bent_period(band, code / 16) / bent_period(reference_band, reference_code)
        # a sixteenth of a code is 0.011% at a 0.17% step
        assert abs(ratio - 1) <= 1.2e-4, name


# Two moves at 1.5e-3 per C on a ring whose band steps narrow towards the fast bands
# (about 1% a band, as in the transistor ring) and whose fine step is 0.17% a code.
# One delta reused for both moves would land the second about 1% off.
@pytest.mark.parametrize("start, end, p0, band", [(-40, 105, 700.0, 5), (105, -40, 600.0, 2)])
def test_two_band_moves_on_unequal_bands(bench, start, end, p0, band):
    result = run(bench, scenario="ramp", temperature=start, ramp_to=end, ramp_words=20000, p0_ps=p0,
                 drift_per_c=0.0015, band_ratio=1.10, ratio_bend=0.01, fine_step=0.0017)
    assert result["moves"] == 2 and result["final_band"] == band
    assert result["bit_errors"] == 0 and result["checked_bits"] >= 300000
    assert abs(result["move_1_step_ps"]) <= 6 and abs(result["move_2_step_ps"]) <= 6
    assert result["move_peak_ps"] < 40


# wake from idle: +-2% ring error, two starting phases each

WAKES = ["fast_a", "slow_b", "slow_a", "fast_b"]


@pytest.mark.parametrize("half", [0, 1])
def test_wake(bench, half):
    result = run(bench, scenario="wake", half=half)
    for label in WAKES:
        # tracking within the 32-word preamble, checked from word 38 (76 ns) on
        assert result[f"{label}_tracking_words"] <= 32, label
        assert abs(result[f"{label}_retrim_error_codes"]) <= 2, label
        assert result[f"{label}_bit_errors"] == 0, label
        assert result[f"{label}_checked_bits"] >= 300 * (8 if half else 16) - 16, label
    # the re-trim follows the 2% step: about 17 codes either way from the lock code
    assert result["fast_a_average_code"] < result["average_code"] - 14 * 16
    assert result["slow_a_average_code"] > result["average_code"] + 14 * 16


@pytest.fixture(scope="module")
def code9(bench):
    """A wake 2% slower from code 9, which needs about code -8, so the re-trim moves one band up."""
    return run(bench, scenario="code9")


def test_wake_from_code_9_moves_the_band_without_errors(code9):
    assert code9["start_average_code"] == 9 * 16
    assert code9["code9_band"] == 4
    assert code9["code9_bit_errors"] == 0
    assert code9["code9_checked_bits"] >= 300 * 16 - 16


def test_wake_from_code_9_retrims_within_3_codes(code9):
    assert abs(code9["code9_retrim_error_codes"]) <= 3
