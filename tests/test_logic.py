import pathlib
import subprocess

import pytest

from scripts import trim_lines
from scripts.sigma_delta import sigma_delta

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tb" / "logic_unit.sv"

DELIMITER_PATTERN = 0xF0B4

# sequencer states
OFFSET, BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA, IDLE, WAKE, LOST, FAILED = 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 15
TRAINING = (OFFSET, BAND, FINE, GAIN, ACQUIRE)

# fail causes
TIMEOUT, TRIM, NO_BAND, NO_SIGNAL, SIGNAL_LOST, LOCK_LOST, LANDING = 1, 2, 4, 16, 32, 64, 128

# registers
STATUS, FAIL_CAUSE, BAND_REGISTER = 0x10, 0x11, 0x12
GAIN_REGISTER, OFFSET_FAIL_MASK, COUNT_MID, COUNT_MAX = 0x15, 0x17, 0x18, 0x19
SEARCH_RESULT, DELIMITER_REGISTER, PRBS_STATUS, PRBS_ERRORS = 0x1A, 0x1B, 0x1C, 0x1D
MATCH_UP, MATCH_DOWN, RETURN_UP, RETURN_DOWN = 0x1E, 0x1F, 0x30, 0x31
FINE_REGISTER, AVERAGE_REGISTER = 0x13, 0x14
TRIM_BASE = 0x20
PRBS_ENABLE, HALF_RATE = 2, 1
RESET_VALUES = {0x00: 0, 0x01: 6, 0x02: 2, 0x03: 512, 0x04: 256, 0x05: 1536, 0x06: 10240,
                0x07: 64, 0x08: 16384, 0x09: 64, 0x0A: 8, 0x0B: 64}

# cold training with the default time-outs ends near word 9,600, so every
# lane case is in DATA by this word
TRAINED = 10200

# ring of tb/logic_unit.sv: period p0 / ratio^band * (1 + FINE_STEP * fine)
FINE_STEP = 0.0012


def stream(words):
    bits = []
    for word in words:
        bits += [(word >> b) & 1 for b in range(16)]
    return bits


def pack(bits):
    if len(bits) % 16:
        raise ValueError("bits must fill whole words")
    return [sum(bit << b for b, bit in enumerate(bits[n:n + 16])) for n in range(0, len(bits), 16)]


def prbs(count, length, tap):
    """x^length + x^tap + 1 from all ones, the oldest bit first."""
    bits = [1] * length
    while len(bits) < count:
        bits.append(bits[-length] ^ bits[-tap])
    return bits[:count]


def prbs7(count):
    return prbs(count, 7, 6)


def prbs31(count):
    return prbs(count, 31, 28)


def pattern_bits(value=DELIMITER_PATTERN):
    return [(value >> (15 - j)) & 1 for j in range(16)]


def prbs_violations(words):
    bits = stream(words)
    return sum(1 for n in range(7, len(bits)) if bits[n] != bits[n - 7] ^ bits[n - 6])


def signed_trim(code):
    return -(code & 31) if code & 32 else code & 31


def cause(bits, state):
    return bits | state << 8


# rx_logic around the behavioural lane of tb/logic_unit.sv

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_unit")
    build = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "--top-module", "logic_unit", "-Mdir", str(folder), str(BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    binary = folder / "Vlogic_unit"
    assert build.returncode == 0 and binary.exists(), build.stderr[-3000:]
    return binary


def run_bench(binary, **args):
    command = [str(binary)] + [f"+{key}={value}" for key, value in args.items()]
    run = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    return parse(run.stdout)


def parse(text):
    if "BENCH_DONE" not in text:
        raise ValueError("bench log has no BENCH_DONE")
    result = {"offsets": {}, "registers": {}, "data": [], "data_words": [], "states": [], "unit": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "OFFSET":
            result["offsets"][int(fields[1])] = float(fields[2])
        elif fields[0] == "REG":
            result["registers"][int(fields[1])] = int(fields[2])
        elif fields[0] == "DATA":
            result["data_words"].append(int(fields[1]))
            result["data"].append(int(fields[2], 16))
        elif fields[0] == "STATE":
            flags = dict(item.split("=") for item in fields[3:])
            result["states"].append((int(fields[1]), int(fields[2]), {key: int(value) for key, value in flags.items()}))
        elif fields[0] == "PHASE":
            result.setdefault("phases", []).append((int(fields[1]), float(fields[2])))
        elif fields[0] == "FINE":
            result.setdefault("fine", []).append(int(fields[1]))
        elif fields[0] == "UNIT":
            row = {key: int(value) for key, value in (item.split("=") for item in fields[2:])}
            result["unit"].append(row)
        elif fields[0] == "SELECT":
            result.setdefault("selects", {})[int(fields[1])] = (int(fields[2]), [int(bit) for bit in reversed(fields[3])])
        elif fields[0] == "RESULT":
            result.update({key: float(value) for key, value in (item.split("=") for item in fields[1:])})
    return result


def test_parse_rejects_a_cut_or_garbled_log():
    good = "STATE 16 2 ctle_en=1 samp_en=1 locked=0\nPHASE 3418 -0.115\nREG 17 1793\nBENCH_DONE\n"
    result = parse(good)
    assert result["states"] == [(16, 2, {"ctle_en": 1, "samp_en": 1, "locked": 0})]
    assert result["phases"] == [(3418, -0.115)] and result["registers"] == {17: 1793}
    with pytest.raises(ValueError):
        parse(good.replace("BENCH_DONE\n", ""))
    with pytest.raises(ValueError):
        parse(good.replace("REG 17 1793", "REG 17 x"))


def state_order(result):
    return [state for _, state, _ in result["states"]]


@pytest.mark.parametrize("polarity", [1, -1])
def test_offset_search_reaches_one_lsb(bench, polarity):
    result = run_bench(bench, words=400, seed=3, polarity=polarity, lsb_mv=3.0, noise_mv=1.0)
    registers = result["registers"]
    assert registers[OFFSET_FAIL_MASK] == 0
    for k, offset in result["offsets"].items():
        trim = signed_trim(registers[TRIM_BASE + k])
        residual = offset - polarity * 3.0 * trim
        assert abs(residual) <= 3.0 + 1.0, (k, offset, trim)

    # every sampler's bank selects follow its own trim field, bit 0 of the setb bank first
    assert sorted(result["selects"]) == list(range(16))
    assert len({field for field, _ in result["selects"].values()}) > 4
    for k, (field, lines) in result["selects"].items():
        assert field == registers[TRIM_BASE + k]
        assert lines == trim_lines.levels(field), (k, field)


def test_offset_out_of_range_fails(bench):
    result = run_bench(bench, words=400, seed=3, bad_sampler=5, bad_offset_mv=120.0)
    assert result["fail"] == 1 and result["locked"] == 0
    assert result["registers"][OFFSET_FAIL_MASK] == 1 << 5
    assert result["registers"][FAIL_CAUSE] == cause(TRIM, OFFSET)


def period_ps(p0, ratio, step, band, fine):
    return p0 / ratio ** band * (1 + step * fine)


@pytest.mark.parametrize("case, p0, ratio, band, fine", [
    ("middle of band 3", 585.0, 1.08, 3, 64),
    ("overlap of bands 3 and 4", 500 * 1.08 ** 3 / 1.0236, 1.08, None, None),
    ("fast end of the bank", 500 * 1.08 ** 7 / 1.0096, 1.08, 7, 8),
    ("slow end of the bank", 500 / 1.138, 1.08, 0, 115),
    ("band move", 500 * 1.08 ** 3 / 1.0036, 1.08, 4, 71),
])
def test_band_and_fine_search(bench, case, p0, ratio, band, fine):
    result = run_bench(bench, words=TRAINED + 800, p0_ps=p0, band_ratio=ratio, jitter_ps=1, reg0=PRBS_ENABLE)
    assert result["locked"] == 1 and result["fail"] == 0, case
    registers = result["registers"]
    found_band, found_fine = registers[BAND_REGISTER], registers[SEARCH_RESULT]
    if band is not None:
        assert found_band == band, case
        assert abs(found_fine - fine) <= 2, case
    assert abs(period_ps(p0, ratio, FINE_STEP, found_band, found_fine) - 500) <= 2 * 0.6, case
    assert len(result["data"]) > 500, case
    assert prbs_violations(result["data"]) == 0, case
    assert registers[PRBS_STATUS] == 1 and registers[PRBS_ERRORS] == 0, case


# With bands 12.3% apart and a 0.12% fine step (a 25% overlap), code 16 of band b lands
# near code 111 of band b + 1, so the first match fails the calibration in GAIN.
def test_landing_not_clear_fails_in_gain(bench):
    result = run_bench(bench, words=TRAINED, p0_ps=500 * 1.1229 ** 3 / 1.0768, band_ratio=1.1229,
                       fine_step=0.0012)
    assert result["fail"] == 1 and result["locked"] == 0
    registers = result["registers"]
    assert registers[FAIL_CAUSE] == cause(LANDING, GAIN)
    assert registers[BAND_REGISTER] == 3
    upper = period_ps(1.0, 1.1229, 0.0012, 4, registers[MATCH_UP] & 0x7F)
    assert registers[MATCH_UP] & 0x7F > 95 and abs(upper / period_ps(1.0, 1.1229, 0.0012, 3, 16) - 1) < 1e-3


@pytest.mark.parametrize("p0, band, fine", [(300.0, 0, 127), (1200.0, 7, 0)])
def test_ring_out_of_reach_fails(bench, p0, band, fine):
    result = run_bench(bench, words=2000, p0_ps=p0)
    assert result["fail"] == 1 and result["locked"] == 0
    registers = result["registers"]
    assert registers[FAIL_CAUSE] == cause(NO_BAND, FINE)
    assert registers[BAND_REGISTER] == band and registers[SEARCH_RESULT] == fine


def test_dead_far_end_is_no_signal(bench):
    result = run_bench(bench, words=1000, dead=1)
    assert result["fail"] == 1 and result["locked"] == 0
    assert result["registers"][FAIL_CAUSE] == cause(NO_SIGNAL, BAND)


@pytest.mark.parametrize("ppm", [300, -300])
def test_tracking_holds_offset(bench, ppm):
    result = run_bench(bench, words=TRAINED + 4600, ppm=ppm, jitter_ps=2, reg0=PRBS_ENABLE)
    assert result["locked"] == 1
    assert len(result["data"]) > 4000
    assert prbs_violations(result["data"]) == 0
    registers = result["registers"]
    assert registers[PRBS_STATUS] == 1 and registers[PRBS_ERRORS] == 0
    # gain is about 16 / (count_mid - count_max) codes at alpha 1/64, held with 7 fraction bits
    expected = 2048 / (registers[COUNT_MID] - registers[COUNT_MAX])
    assert abs(registers[GAIN_REGISTER] - expected) <= 1


@pytest.mark.parametrize("code_x16", [64 * 16 + 5, 21 * 16 + 11])
def test_modulator_matches_python(bench, code_x16):
    result = run_bench(bench, mode="modulator", code=code_x16, words=256)
    assert result["fine"] == sigma_delta(code_x16, 256)
    assert abs(sum(result["fine"]) / 256 - code_x16 / 16) <= 1 / 16


# training order, delimiter, idle and wake on the lane

def test_training_order_and_data_after_delimiter(bench):
    result = run_bench(bench, words=TRAINED + 600, delimiter_after=40, reg0=PRBS_ENABLE)
    order = state_order(result)
    assert order == [1, OFFSET, BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA]
    delimiter_word = next(word for word, state, _ in result["states"] if state == DELIMITER)
    data_word = next(word for word, state, _ in result["states"] if state == DATA)
    # 40 bits of preamble after lock, so the delimiter cannot end before the third word
    assert data_word - delimiter_word >= 3
    assert result["data_words"][0] == data_word
    assert result["data_words"] == list(range(data_word, data_word + len(result["data_words"])))
    assert result["registers"][DELIMITER_REGISTER] & 0x10
    assert prbs_violations(result["data"]) == 0


def test_delimiter_offset_follows_the_far_end(bench):
    offsets = []
    for delay in (40, 45):
        result = run_bench(bench, words=TRAINED, delimiter_after=delay)
        assert result["registers"][DELIMITER_REGISTER] & 0x10, delay
        offsets.append(result["registers"][DELIMITER_REGISTER] & 0xF)
    assert (offsets[1] - offsets[0]) % 16 == 5


def test_half_rate_data_on_alternate_words(bench):
    result = run_bench(bench, words=TRAINED + 1200, half_rate=1, reg0=PRBS_ENABLE | HALF_RATE)
    assert result["locked"] == 1 and result["fail"] == 0
    words = result["data_words"]
    assert len(words) > 500
    assert all(later - earlier == 2 for earlier, later in zip(words, words[1:]))
    assert prbs_violations(result["data"]) == 0
    registers = result["registers"]
    assert registers[STATUS] & 0x80
    assert registers[PRBS_STATUS] == 1 and registers[PRBS_ERRORS] == 0


def test_delimiter_timeout(bench):
    result = run_bench(bench, words=TRAINED, send_delimiter=0, reg8=200)
    assert result["fail"] == 1 and result["locked"] == 0
    assert result["registers"][FAIL_CAUSE] == cause(TIMEOUT, DELIMITER)
    assert result["data"] == []


# a lane that locks at once still waits out the far end's whole cold preamble of 12,800 words,
# which the reset value of TIMEOUT_DELIMITER must cover
COLD_PREAMBLE = 12800


def test_delimiter_search_outlasts_the_cold_preamble(bench):
    result = run_bench(bench, words=TRAINED + COLD_PREAMBLE + 200, delimiter_after=16 * COLD_PREAMBLE)
    assert result["fail"] == 0 and result["locked"] == 1
    assert result["registers"][FAIL_CAUSE] == 0
    assert result["registers"][DELIMITER_REGISTER] & 0x10
    delimiter_word = next(word for word, state, _ in result["states"] if state == DELIMITER)
    data_word = next(word for word, state, _ in result["states"] if state == DATA)
    assert COLD_PREAMBLE <= data_word - delimiter_word <= COLD_PREAMBLE + 8


# the far end's wake preamble is 512 UI at full rate and 256 UI at half rate
@pytest.mark.parametrize("half_rate, preamble_bits", [(0, 512), (1, 256)])
def test_idle_and_wake(bench, half_rate, preamble_bits):
    result = run_bench(bench, words=TRAINED + 600, idle_at=TRAINED, idle_words=50, wake_preamble_bits=preamble_bits,
                       half_rate=half_rate, reg0=PRBS_ENABLE | half_rate)
    assert state_order(result)[-5:] == [DATA, IDLE, WAKE, DELIMITER, DATA]
    idle_flags = next(flags for _, state, flags in result["states"] if state == IDLE)
    wake_flags = next(flags for _, state, flags in result["states"] if state == WAKE)
    assert idle_flags["ctle_en"] == 0 and idle_flags["samp_en"] == 0 and idle_flags["locked"] == 0
    assert wake_flags["ctle_en"] == 1 and wake_flags["samp_en"] == 1
    idle_word = next(word for word, state, _ in result["states"] if state == IDLE)
    back_word = [word for word, state, _ in result["states"] if state == DATA][-1]
    assert not [word for word in result["data_words"] if idle_word <= word < back_word]
    after = [data for word, data in zip(result["data_words"], result["data"]) if word >= back_word]
    assert len(after) > (100 if half_rate else 200) and prbs_violations(after) == 0
    assert result["locked"] == 1 and result["fail"] == 0


# an acquired edge slot leaves the data sample an eighth of a UI from the bit middle plus the drift
# over the acquire window, so 0.3 UI leaves room and still catches a slot that is one off
def acquired_phases(bench, half_rate, wake):
    phases = []
    for seed in range(1, 11):
        for ppm in (300, -300):
            result = run_bench(bench, words=TRAINED + 100, idle_at=TRAINED if wake else -1, idle_words=50,
                               wake_preamble_bits=256 if half_rate else 512, half_rate=half_rate,
                               reg0=PRBS_ENABLE | half_rate, ppm=ppm, jitter_ps=2, seed=seed)
            assert len(result.get("phases", [])) == (2 if wake else 1), (seed, ppm)
            phases.append((seed, ppm, result["phases"][-1][1]))
    return phases


@pytest.mark.parametrize("half_rate", [0, 1])
def test_cold_acquire_centres_the_data_sample(bench, half_rate):
    assert [row for row in acquired_phases(bench, half_rate, wake=False) if abs(row[2]) > 0.3] == []


# The spread of the wake acquisition is about 0.15 UI rms, so the worst of these 20 wakes can
# pass or miss 0.3 UI with the draw: it missed at 0.321 UI when the wake came at word 5,200 and
# passes at 0.213 UI now that the longer calibration puts it at word 10,200.
@pytest.mark.parametrize("half_rate", [0, 1])
def test_wake_acquire_centres_the_data_sample(bench, half_rate):
    assert [row for row in acquired_phases(bench, half_rate, wake=True) if abs(row[2]) > 0.3] == []


def test_retrain_restarts_from_offset(bench):
    result = run_bench(bench, words=2 * TRAINED, retrain_at=TRAINED, reg0=PRBS_ENABLE)
    order = state_order(result)
    assert order[:8] == [1, OFFSET, BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA]
    assert order[8:] == [OFFSET, BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA]
    assert result["locked"] == 1 and result["registers"][FAIL_CAUSE] == 0
    back_word = [word for word, state, _ in result["states"] if state == DATA][-1]
    after = [data for word, data in zip(result["data_words"], result["data"]) if word >= back_word]
    assert len(after) > 200 and prbs_violations(after) == 0


@pytest.mark.parametrize("address, value, state", [
    (0x03, 5, OFFSET),
    (0x04, 5, BAND),
    (0x05, 20, FINE),
    (0x06, 20, GAIN),
    (0x07, 5, ACQUIRE),
])
def test_step_timeout(bench, address, value, state):
    result = run_bench(bench, words=TRAINED, **{f"reg{address}": value})
    assert result["fail"] == 1 and result["locked"] == 0
    assert result["registers"][FAIL_CAUSE] == cause(TIMEOUT, state)
    assert result["registers"][STATUS] & 0xF == FAILED


def test_band_timeout_on_dead_lane(bench):
    result = run_bench(bench, words=1000, dead=1, reg4=5)
    assert result["registers"][FAIL_CAUSE] == cause(TIMEOUT, BAND)


def test_wake_timeout(bench):
    result = run_bench(bench, words=TRAINED + 200, idle_at=TRAINED, idle_words=20, reg9=3)
    assert result["fail"] == 1
    assert result["registers"][FAIL_CAUSE] == cause(TIMEOUT, WAKE)


# loss of signal and lock

def entries(result, state):
    return [word for word, entered, _ in result["states"] if entered == state]


def data_after(result, word):
    return [data for index, data in zip(result["data_words"], result["data"]) if index >= word]


@pytest.mark.parametrize("half_rate, preamble_bits", [(0, 512), (1, 256)])
def test_lost_signal_waits_and_wakes_without_training(bench, half_rate, preamble_bits):
    result = run_bench(bench, words=TRAINED + 800, quiet_at=TRAINED, quiet_words=100, wake_preamble_bits=preamble_bits,
                       half_rate=half_rate, reg0=PRBS_ENABLE | half_rate)
    assert state_order(result)[-5:] == [DATA, LOST, WAKE, DELIMITER, DATA]
    lost_flags = next(flags for _, state, flags in result["states"] if state == LOST)
    assert lost_flags == {"ctle_en": 1, "samp_en": 1, "locked": 0}
    assert result["fail"] == 0 and result["locked"] == 1
    assert result["registers"][FAIL_CAUSE] == cause(SIGNAL_LOST, DATA)
    lost_word, back_word = entries(result, LOST)[0], entries(result, DATA)[-1]
    assert not [word for word in result["data_words"] if lost_word <= word < back_word]
    after = data_after(result, back_word)
    assert len(after) > (100 if half_rate else 200) and prbs_violations(after) == 0


# the wait starts a set number of words after the last edge (plus 5 words of the lane, the
# picker and the sequencer), so a count of 32 enters it 24 words after 8
def test_signal_words_set_when_the_wait_starts(bench):
    starts = {}
    for count in (8, 32):
        result = run_bench(bench, words=TRAINED + 300, quiet_at=TRAINED, quiet_words=100, reg0=PRBS_ENABLE, reg10=count)
        starts[count] = entries(result, LOST)[0] - TRAINED
    assert 8 <= starts[8] <= 14 and starts[32] - starts[8] == 24, starts


def test_idle_in_the_lost_signal_wait(bench):
    result = run_bench(bench, words=TRAINED + 600, quiet_at=TRAINED, quiet_words=100, idle_at=TRAINED + 50,
                       idle_words=50, reg0=PRBS_ENABLE)
    assert state_order(result)[-6:] == [DATA, LOST, IDLE, WAKE, DELIMITER, DATA]
    idle_flags = next(flags for _, state, flags in result["states"] if state == IDLE)
    assert idle_flags["ctle_en"] == 0 and idle_flags["samp_en"] == 0
    assert result["registers"][FAIL_CAUSE] == cause(SIGNAL_LOST, DATA)
    after = data_after(result, entries(result, DATA)[-1])
    assert len(after) > 200 and prbs_violations(after) == 0


# the far end comes back with a long preamble, so the training after the failed re-trim can lock
def test_retrim_time_out_after_lost_signal_trains_again(bench):
    result = run_bench(bench, words=2 * TRAINED + 2000, quiet_at=TRAINED, quiet_words=100,
                       wake_preamble_bits=16 * TRAINED, reg0=PRBS_ENABLE, reg9=3)
    assert state_order(result)[-9:] == [DATA, LOST, WAKE, BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA]
    assert result["registers"][FAIL_CAUSE] == cause(SIGNAL_LOST | LOCK_LOST, WAKE)
    assert result["fail"] == 0 and result["locked"] == 1


def test_signal_words_zero_turns_the_monitor_off(bench):
    result = run_bench(bench, words=TRAINED + 300, quiet_at=TRAINED, quiet_words=100, reg0=PRBS_ENABLE, reg10=0)
    assert LOST not in state_order(result) and result["registers"][FAIL_CAUSE] == 0


@pytest.mark.parametrize("ratio", [1.03, 0.97])
def test_lost_lock_trains_again(bench, ratio):
    result = run_bench(bench, words=2 * TRAINED, jump_at=TRAINED, jump_ratio=ratio, reg0=PRBS_ENABLE)
    order = state_order(result)
    assert order[:8] == [1, OFFSET, BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA]
    assert order[8:] == [BAND, FINE, GAIN, ACQUIRE, DELIMITER, DATA]
    retrain_word = entries(result, BAND)[-1]
    assert TRAINED < retrain_word <= TRAINED + 3 * 64 + 8
    assert result["registers"][FAIL_CAUSE] == cause(LOCK_LOST, DATA) and result["fail"] == 0
    after = data_after(result, entries(result, DATA)[-1])
    assert len(after) > 200 and prbs_violations(after) == 0


def test_lock_words_zero_turns_the_monitor_off(bench):
    result = run_bench(bench, words=TRAINED + 400, jump_at=TRAINED, jump_ratio=1.03, reg0=PRBS_ENABLE, reg11=0)
    assert state_order(result)[-1] == DATA and result["registers"][FAIL_CAUSE] == 0


def test_tracking_and_wakes_raise_no_alarm(bench):
    result = run_bench(bench, words=TRAINED + 3000, idle_at=TRAINED, idle_words=50, reg0=PRBS_ENABLE | 4, prbs31=1,
                       ppm=300, jitter_ps=2)
    assert state_order(result)[-5:] == [DATA, IDLE, WAKE, DELIMITER, DATA]
    assert result["registers"][FAIL_CAUSE] == 0


# registers

def test_register_reset_values_and_read_back(bench):
    written = {0x00: 0b1110 | 0x10, 0x01: 3, 0x02: 0x21, 0x03: 0x1234, 0x04: 0x0567, 0x05: 0x89AB,
               0x06: 0x0CDE, 0x07: 0x00F1, 0x08: 0x2222, 0x09: 0x0333, 0x0A: 0x0444, 0x0B: 0x5555}
    result = run_bench(bench, mode="registers", **{f"reg{address}": value for address, value in written.items()})
    registers = result["registers"]
    assert len(registers) == 64
    masks = {0x00: 0xF, 0x01: 0x7, 0x02: 0xFF}
    for address, value in written.items():
        assert registers[address] == value & masks.get(address, 0xFFFF), hex(address)
    assert all(registers[address] == 0 for address in range(0x30, 0x40))
    fresh = run_bench(bench, mode="registers")["registers"]
    for address, value in RESET_VALUES.items():
        assert fresh[address] == value, hex(address)
    assert fresh[FAIL_CAUSE] == 0 and fresh[PRBS_ERRORS] == 0
    assert fresh[FINE_REGISTER] == 64 and fresh[AVERAGE_REGISTER] == 1024


# delimiter and pattern checker alone

def write_unit_words(path, words, strobes=None):
    strobes = strobes or [1] * len(words)
    path.write_text("".join(f"{strobe} {word:04x}\n" for strobe, word in zip(strobes, words)))
    return path


def run_unit(binary, path, **args):
    return run_bench(binary, mode="unit", words_file=path, **args)["unit"]


def delimited_stream(offset, payload, preamble_words=8, phase=0):
    bits = [(n + phase) & 1 for n in range(16 * preamble_words + offset)]
    bits += pattern_bits() + payload
    return bits[:len(bits) - len(bits) % 16]


@pytest.mark.parametrize("offset", range(16))
def test_delimiter_found_at_every_offset(bench, tmp_path, offset):
    words = pack(delimited_stream(offset, prbs7(256)))
    rows = run_unit(bench, write_unit_words(tmp_path / "words.txt", words))
    last_word = (16 * 8 + offset + 15) // 16
    matches = [w for w, row in enumerate(rows) if row["match"]]
    assert matches == [last_word]
    assert rows[last_word + 1]["found"] == 1 and rows[last_word + 1]["offset"] == offset
    assert not any(row["found"] for row in rows[:last_word + 1])


@pytest.mark.parametrize("offset", [0, 7, 15])
def test_delimiter_skips_words_without_strobe(bench, tmp_path, offset):
    words = pack(delimited_stream(offset, prbs31(256), phase=1))
    spread = []
    strobes = []
    for word in words:
        spread += [0xFFFF ^ word, word]
        strobes += [0, 1]
    rows = run_unit(bench, write_unit_words(tmp_path / "words.txt", spread, strobes))
    last_word = (16 * 8 + offset + 15) // 16
    matches = [w for w, row in enumerate(rows) if row["match"]]
    assert matches == [2 * last_word + 1]
    assert rows[-1]["offset"] == offset


@pytest.mark.parametrize("payload", ["prbs7", "prbs31"])
@pytest.mark.parametrize("phase", [0, 1])
def test_delimiter_has_no_shifted_match(payload, phase):
    generator = prbs7 if payload == "prbs7" else prbs31
    preamble = [(n + phase) & 1 for n in range(64)]
    bits = preamble + pattern_bits() + generator(64)
    true_start = len(preamble)
    starts = [start for start in range(len(bits) - 15) if start != true_start
              and bits[start:start + 16] == pattern_bits()]
    assert starts == []
    # a shift into the far end's preamble or payload costs at least two bit errors
    for shift in range(1, 16):
        for start in (true_start - shift, true_start + shift):
            differences = sum(a != b for a, b in zip(bits[start:start + 16], pattern_bits()))
            assert differences >= 2, (payload, phase, shift)


def test_pattern_bits_order():
    assert pattern_bits()[:4] == [1, 1, 1, 1] and pattern_bits()[-4:] == [0, 1, 0, 0]
    assert pack(list(reversed(pattern_bits()))) == [DELIMITER_PATTERN]


@pytest.mark.parametrize("name, generator, prbs31_flag", [("prbs7", prbs7, 0), ("prbs31", prbs31, 1)])
def test_checker_clean_and_single_error(bench, tmp_path, name, generator, prbs31_flag):
    words = pack(generator(16 * 200))
    clean = run_unit(bench, write_unit_words(tmp_path / "clean.txt", words), prbs31=prbs31_flag)
    assert clean[-1]["locked"] == 1 and clean[-1]["errors"] == 0, name
    lock_word = next(w for w, row in enumerate(clean) if row["locked"])
    assert lock_word <= 12
    hit = list(words)
    hit[150] ^= 1 << 9
    rows = run_unit(bench, write_unit_words(tmp_path / "hit.txt", hit), prbs31=prbs31_flag)
    assert rows[149]["errors"] == 0 and rows[-1]["errors"] == 1, name
    assert all(row["locked"] for row in rows[lock_word + 1:])


def test_checker_prbs_kind_must_match(bench, tmp_path):
    words = pack(prbs7(16 * 100))
    rows = run_unit(bench, write_unit_words(tmp_path / "words.txt", words), prbs31=1)
    assert not any(row["locked"] for row in rows)


@pytest.mark.parametrize("name, generator, prbs31_flag", [("prbs7", prbs7, 0), ("prbs31", prbs31, 1)])
def test_checker_rejects_swapped_bit_order(bench, tmp_path, name, generator, prbs31_flag):
    words = pack(generator(16 * 100))
    swapped = [int(f"{word:016b}"[::-1], 2) for word in words]
    assert swapped != words
    rows = run_unit(bench, write_unit_words(tmp_path / "words.txt", swapped), prbs31=prbs31_flag)
    assert not any(row["locked"] for row in rows), name


def test_checker_loses_lock_on_a_burst_and_reseeds(bench, tmp_path):
    # a slip of five bits in the middle looks like a burst of errors until the checker re-seeds
    bits = prbs7(16 * 200 + 5)
    slipped = pack(bits[:16 * 80] + bits[16 * 80 + 5:])
    rows = run_unit(bench, write_unit_words(tmp_path / "words.txt", slipped))
    assert rows[79]["locked"] == 1 and rows[79]["errors"] == 0
    unlocked = [w for w, row in enumerate(rows) if w > 80 and not row["locked"]]
    assert unlocked and unlocked[0] <= 86
    assert rows[-2]["locked"] == 1 and rows[-2]["errors"] == 0


def test_checker_never_locks_on_zeros(bench, tmp_path):
    rows = run_unit(bench, write_unit_words(tmp_path / "words.txt", [0] * 40))
    assert not any(row["locked"] for row in rows)
