import copy

import numpy as np
import pytest

from model import make_params, run_model
from scripts import prbs
from tests.test_budget import trapezoid_blocks

LSB_MV = 3.0
DELIMITER = 0xF0B4

# a stand-in logic with the ports of rx_logic: codes held, sequencer shown in DATA, no data
HOLDING_LOGIC = """
module rx_logic (
  input logic wclk, rst_n, input logic [63:0] samples, input logic idle,
  output logic [2:0] band, output logic [6:0] fine, output logic [95:0] trim, output logic [159:0] trim_select_n,
  output logic ctle_en, samp_en, cal_short, output logic [15:0] data, output logic data_valid,
  input logic [5:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we,
  output logic [15:0] reg_rdata, output logic locked, fail);
  assign band = 3'd3;
  assign fine = 7'd64;
  assign trim = '0;
  assign trim_select_n = '1;
  assign {ctle_en, samp_en, cal_short, data_valid, locked, fail} = 6'b110000;
  assign data = '0;
  assign reg_rdata = 16'd8;
endmodule
"""

BROKEN_LOGIC = HOLDING_LOGIC.replace("assign data = '0;",
                                     "always_ff @(posedge wclk) if (samples[0] === 1'bz) data <= samples[15:0];")


# parameters

def _without(path):
    blocks = make_params.synthetic_blocks()
    target = blocks
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    return blocks


REQUIRED = [("ring",), ("ring", "fine_codes"), ("ring", "period_ps"), ("ring", "phase_error_ps"),
            ("ring", "drift_per_c"), ("ring", "drift_temp"), ("pulse",), ("pulse", "dt_ps"),
            ("pulse", "v_zero_mv"), ("pulse", "p_mv"), ("sampler",), ("sampler", "offset_mv"),
            ("sampler", "trim_mv"), ("settle",), ("settle", "time_ps"), ("settle", "envelope_dt_ps"),
            ("settle", "envelope"), ("settle", "leak_ratio"), ("ui_ps",), ("corner",), ("temp",)]


@pytest.mark.parametrize("path", REQUIRED, ids=".".join)
def test_each_missing_parameter_is_refused(path):
    with pytest.raises(ValueError):
        make_params.render(_without(path))


def test_synthetic_blocks_render():
    text = make_params.render(make_params.synthetic_blocks())
    assert "localparam real RING_DRIFT_COLD_PER_C = 0.0001;" in text
    assert "localparam real RING_DRIFT_HOT_PER_C = 0.0001;" in text
    assert "between 25.0 C and 45.0 C" in text
    assert "localparam int WAKE_SETTLE_WORDS = 1;" in text
    assert "localparam real CAL_LEAK_RATIO = 0.003;" in text
    text = make_params.render(make_params.synthetic_blocks(leak_ratio=0.006))
    assert "localparam real CAL_LEAK_RATIO = 0.006;" in text


GARBLED = [
    (("ring", "period_ps"), [[500.0] * 128] * 7),
    (("ring", "period_ps"), [[500.0] * 5] * 8),
    (("ring", "fine_codes"), [0, 32, 64, 96, 127]),
    (("ring", "drift_per_c"), "small"),
    (("ring", "phase_error_ps"), [0.0] * 15),
    (("pulse", "p_mv"), [float("nan")] * 600),
    (("pulse", "dt_ps"), 0.7),
    (("sampler", "offset_mv"), [1.0] * 15),
    (("sampler", "trim_mv"), 3.0),
    (("settle", "time_ps"), -1.0),
    (("settle", "envelope"), []),
    (("settle", "leak_ratio"), -0.01),
    (("settle", "leak_ratio"), "small"),
    (("corner",), None),
]


@pytest.mark.parametrize("path, value", GARBLED)
def test_garbled_blocks_raise(path, value):
    blocks = make_params.synthetic_blocks()
    target = blocks
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    with pytest.raises(ValueError):
        make_params.render(blocks)


# drift from the ring runs at both ends of the range

def _ends(temp=25.0, cold=1.0026, hot=0.996):
    blocks = make_params.synthetic_blocks(end_ratios=(cold, hot))
    blocks["temp"] = temp
    return blocks


def test_end_drift_slopes_from_known_ratios():
    # 0.26% slower 65 C below and 0.4% faster 80 C above the corner
    cold, hot, text = make_params.ring_table(_ends())[2]
    assert cold == pytest.approx(-0.0026 / 65) and hot == pytest.approx(-0.004 / 80)
    assert "-40.0 C (period ratio 1.002600)" in text and "105.0 C (0.996000)" in text
    rendered = make_params.render(_ends())
    assert "localparam real RING_DRIFT_COLD_PER_C = -4e-05;" in rendered
    assert "localparam real RING_DRIFT_HOT_PER_C = -5e-05;" in rendered

    # the ends swapped in the list are found by temperature, swapped ratios give other slopes
    blocks = _ends()
    blocks["ring"]["drift_ends"].reverse()
    assert make_params.ring_table(blocks)[2][:2] == (cold, hot)
    cold_swapped, hot_swapped, _ = make_params.ring_table(_ends(cold=0.996, hot=1.0026))[2]
    assert cold_swapped == pytest.approx(0.004 / 65) and hot_swapped == pytest.approx(0.0026 / 80)


@pytest.mark.parametrize("temp, ratios, slope", [(105.0, (1.0029, 1.0), -0.0029 / 145),
                                                 (-40.0, (1.0, 0.9942), -0.0058 / 145)])
def test_a_corner_at_an_end_takes_its_one_slope_on_both_sides(temp, ratios, slope):
    cold, hot, _ = make_params.ring_table(_ends(temp, *ratios))[2]
    assert cold == pytest.approx(slope) and hot == pytest.approx(slope)


def _garbled_ends(change):
    blocks = _ends()
    change(blocks["ring"])
    return blocks


@pytest.mark.parametrize("blocks", [
    _garbled_ends(lambda ring: ring["drift_ends"].pop()),
    _garbled_ends(lambda ring: ring["drift_ends"][1].update(temp_c=85.0)),
    _garbled_ends(lambda ring: ring["drift_ends"][0].update(temp_c=105.0)),
    _garbled_ends(lambda ring: ring["drift_ends"][0].pop("ratio")),
    _garbled_ends(lambda ring: ring["drift_ends"][0].update(ratio=float("nan"))),
    _garbled_ends(lambda ring: ring["drift_ends"][0].update(ratio=0.0)),
    _garbled_ends(lambda ring: ring.update(drift_ends=None)),
    _garbled_ends(lambda ring: ring.update(drift_ends=[])),
    _ends(temp=105.0, hot=0.998),
    _ends(temp=125.0),
], ids=["missing end", "end at 85 C", "two hot ends", "no ratio", "nan ratio", "zero ratio",
        "ends none with a slope", "no ends", "own end not its table", "corner outside the ends"])
def test_garbled_or_missing_ends_are_refused(blocks):
    with pytest.raises(ValueError):
        make_params.render(blocks)


@pytest.fixture(scope="module")
def ring_at(tmp_path_factory):
    """Period ratio of the ring to its table at a temperature, in the model with a holding logic."""
    folder = tmp_path_factory.mktemp("ring_at")
    source = folder / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC)

    def ratio(blocks, name, **scenario):
        result = run_model.run_model(blocks, folder / name, words=10, sources=[source], simulator="icarus",
                                     require_lock=False, build_dir=folder, **scenario)
        return result["period_ratio"]
    return ratio


def test_model_ring_follows_both_end_runs(ring_at):
    blocks = _ends()
    assert ring_at(blocks, "cold", temp_start_c=-40.0) == pytest.approx(1.0026, abs=1e-9)
    assert ring_at(blocks, "hot", temp_start_c=105.0) == pytest.approx(0.996, abs=1e-9)
    assert ring_at(blocks, "warm", temp_start_c=65.0) == pytest.approx(0.998, abs=1e-9)
    assert ring_at(blocks, "cool", temp_start_c=-7.5) == pytest.approx(1.0013, abs=1e-9)
    assert ring_at(blocks, "corner") == pytest.approx(1.0, abs=1e-9)

    # a drift_per_c setting overrides both measured slopes
    assert ring_at(blocks, "steep", temp_start_c=-40.0, drift_per_c=-1.0e-3) == pytest.approx(1.065, abs=1e-9)


def test_model_ring_past_an_end_keeps_its_segment_slope(ring_at):
    # at 105 C a warm wake's 20 C of idle drift goes on at the one measured slope
    blocks = _ends(105.0, 1.0029, 1.0)
    assert ring_at(blocks, "ss_cold", temp_start_c=-40.0) == pytest.approx(1.0029, abs=1e-9)
    assert ring_at(blocks, "ss_hotter", temp_start_c=125.0) == pytest.approx(1.0 - 0.0029 * 20 / 145, abs=1e-9)


def test_model_reports_the_temperatures_of_an_out_and_back_ramp(ring_at, tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC)
    result = run_model.run_model(_ends(), tmp_path, words=40, sources=[source], simulator="icarus",
                                 require_lock=False, temp_start_c=-40.0, temp_end_c=105.0, ramp_word=5,
                                 ramp_words=10, return_word=20)
    assert result["temp_low_c"] == -40.0 and result["temp_high_c"] == 105.0 and result["temp_c"] == -40.0


def test_wake_settle_rounds_up_to_words():
    assert make_params.wake_settle_words(make_params.synthetic_blocks(settle_ps=250.0)) == 1
    assert make_params.wake_settle_words(make_params.synthetic_blocks(settle_ps=2000.0)) == 1
    assert make_params.wake_settle_words(make_params.synthetic_blocks(settle_ps=2001.0)) == 2
    assert make_params.wake_settle_words(make_params.synthetic_blocks(settle_ps=4500.0)) == 3


def test_register_writes_carry_rate_prbs_and_settling():
    blocks = make_params.synthetic_blocks(settle_ps=4500.0)
    writes = run_model.register_writes(blocks, {"half_rate": 1, "prbs31": 1}, {0x08: 16384})
    assert writes == {0x00: 0b111, 0x02: 3, 0x08: 16384}
    assert run_model.register_writes(blocks, {})[0x00] == 0b010
    with pytest.raises(ValueError):
        run_model.register_writes(blocks, {}, {0x10: 1})
    with pytest.raises(ValueError):
        run_model.register_writes(blocks, {"half_rate": 1}, {0x00: 0})


def test_offset_calibration_sees_the_measured_leak(tmp_path):
    # band 0 at fine 64 runs at exactly 2 GHz, so each sampler meets one point of the 4 GHz
    # preamble at every decision, and a 30% leak pulls the trims off the sampler offsets
    blocks = make_params.synthetic_blocks(trim_lsb_mv=LSB_MV, period_scale=0.925 ** 3, leak_ratio=0.3)
    result = run_model.run_model(blocks, tmp_path, words=200, require_lock=False)
    assert max(abs(value) for value in result["residual_mv"]) > 10 * LSB_MV


# far end and data check

def test_prbs7_repeats_every_127_bits_and_matches_its_recurrence():
    bits = run_model.prbs_sequence(400)
    assert np.array_equal(bits[:127], bits[127:254])
    assert len(set(tuple(bits[i:i + 127]) for i in range(1, 7))) == 6
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs31_matches_its_recurrence_and_does_not_repeat_early():
    bits = run_model.prbs_sequence(5000, prbs31=True)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert not np.array_equal(bits[:127], bits[127:254])
    assert abs(np.mean(bits[100:]) - 0.5) < 0.03
    # the first bits from the all-ones state: 31 - 28 = 3 taps back gives zeros first
    assert list(bits[:3]) == [0, 0, 0]


def _spans(preamble=64, prbs_bits=4000, prbs31=False):
    return [(run_model.SPAN_PREAMBLE, 0, preamble, 1),
            (run_model.SPAN_DELIMITER, preamble, preamble + 16, DELIMITER),
            (run_model.SPAN_PRBS, preamble + 16, preamble + 16 + prbs_bits, 0)]


def test_expected_stream_rebuilds_preamble_delimiter_and_prbs():
    stream = run_model.expected_stream(_spans(preamble=6, prbs_bits=20, prbs31=True), prbs31=True)
    assert list(stream[:6]) == [1, 0, 1, 0, 1, 0]
    assert list(stream[6:22]) == [int(bit) for bit in f"{DELIMITER:016b}"]
    assert np.array_equal(stream[22:], run_model.prbs_sequence(20, prbs31=True))
    with pytest.raises(run_model.ModelError):
        run_model.expected_stream([(1, 0, 6, 1), (3, 7, 20, 0)])


def _received(stream, first_bit, count, latency_ui, ui=125.0, start_index=100, stride=1):
    """Words as the logic would give them, data[0] oldest, with the edge latency_ui after."""
    words = []
    for word in range(count):
        oldest = first_bit + 16 * word
        value = sum(int(stream[oldest + bit]) << bit for bit in range(16))
        words.append((start_index + stride * word, (oldest + 0.5 + latency_ui) * ui, value))
    return words


@pytest.mark.parametrize("prbs31", [False, True])
def test_data_check_counts_bits_errors_and_latency(prbs31):
    spans = _spans(prbs31=prbs31)
    stream = run_model.expected_stream(spans, prbs31)
    words = _received(stream, 90, 200, 37.0)
    clean = run_model.check_data(words, spans, 125.0, 0.0, 125.0, prbs31)
    assert clean["errors"] == 0 and clean["bits"] == 3200
    assert clean["latency_ui"] == pytest.approx(37.0)
    assert clean["early_valid"] == 0

    flipped = list(words)
    for index, bit in ((5, 3), (20, 0), (133, 15)):
        number, edge, value = flipped[index]
        flipped[index] = (number, edge, value ^ (1 << bit))
    assert run_model.check_data(flipped, spans, 125.0, 0.0, 125.0, prbs31)["errors"] == 3


def test_a_dropped_bit_counts_as_a_slip_and_fails_every_bit_before_it():
    spans = _spans(prbs_bits=40000)
    stream = run_model.expected_stream(spans)
    early = _received(stream, 90, 1000, 40.0)
    late = _received(stream, 90 + 16 * 1000 + 1, 1000, 40.0, start_index=1100)
    checked = run_model.check_data(early + late, spans, 125.0, 0.0, 125.0)
    assert checked["slips"] == 1
    assert checked["errors"] > 4000
    clean = run_model.check_data(early, spans, 125.0, 0.0, 125.0)
    assert clean["slips"] == 0 and clean["errors"] == 0


def test_data_check_catches_reversed_bit_order_and_the_wrong_prbs():
    spans = _spans(prbs31=True)
    stream = run_model.expected_stream(spans, True)
    words = _received(stream, 90, 200, 20.0)
    reversed_words = [(n, t, int(f"{v:016b}"[::-1], 2)) for n, t, v in words]
    assert run_model.check_data(reversed_words, spans, 125.0, 0.0, 125.0, True)["errors"] > 1000
    assert run_model.check_data(words, spans, 125.0, 0.0, 125.0, False)["errors"] > 1000


def test_data_check_flags_valid_data_before_the_delimiter_ends():
    spans = _spans()
    stream = run_model.expected_stream(spans)
    # newest bit of the first word is the delimiter's last: allowed; one bit earlier is not
    assert run_model.check_data(_received(stream, 64, 100, 30.0), spans, 125.0, 0.0, 125.0)["early_valid"] == 0
    assert run_model.check_data(_received(stream, 63, 100, 30.0), spans, 125.0, 0.0, 125.0)["early_valid"] == 1
    assert run_model.check_data(_received(stream, 40, 100, 30.0), spans, 125.0, 0.0, 125.0)["early_valid"] == 1


def test_wake_time_runs_to_the_first_word_after_the_last_error():
    spans = _spans(prbs_bits=20000)
    stream = run_model.expected_stream(spans)
    words = _received(stream, 1000, 900, 40.0)
    release = words[100][1] - 1.0
    number, edge, value = words[300]
    words[300] = (number, edge, value ^ 1)
    checked = run_model.check_data(words, spans, 125.0, 0.0, 125.0, idle_release_ps=release)
    assert checked["wake_ns"] == pytest.approx((words[301][1] - release) / 1000.0)
    words[300] = (number, edge, value)
    checked = run_model.check_data(words, spans, 125.0, 0.0, 125.0, idle_release_ps=release)
    assert checked["wake_ns"] == pytest.approx(0.001)


def test_half_rate_words_are_valid_on_alternate_indices():
    spans = _spans()
    stream = run_model.expected_stream(spans)
    words = _received(stream, 90, 100, 20.0, ui=250.0, stride=2)
    checked = run_model.check_data(words, spans, 250.0, 0.0, 250.0, half_rate=True)
    assert checked["errors"] == 0 and checked["bits"] == 1600
    # the same words read as full rate are 100 runs of one word each, most misaligned
    assert run_model.check_data(words, spans, 250.0, 0.0, 250.0)["bits"] == 1600


def test_incomplete_result_file_raises(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text("stop words\nwords 10\nband 3\n")
    with pytest.raises(run_model.ModelError):
        run_model.parse_result(path)
    with pytest.raises(run_model.ModelError):
        run_model.parse_result(tmp_path / "missing.txt")
    with pytest.raises(run_model.ModelError):
        run_model.read_words(tmp_path / "missing.txt")


# the model in Icarus with a stand-in logic

@pytest.fixture(scope="module")
def far_end(tmp_path_factory):
    folder = tmp_path_factory.mktemp("far_end")
    source = folder / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC)
    return run_model.run_model(make_params.synthetic_blocks(), folder, words=300, sources=[source],
                               simulator="icarus", require_lock=False, seed=3, preamble_words=40,
                               ppm=300.0, data_jitter_ps=2.0, ring_jitter_ps=1.0)


def test_far_end_offset_and_jitter_are_measured_from_its_edges(far_end):
    assert far_end["ppm_measured"] == pytest.approx(300.0, abs=2.0)
    assert far_end["data_jitter_ps"] == pytest.approx(2.0, abs=0.15)
    assert far_end["ring_jitter_ps"] == pytest.approx(1.0, abs=0.15)


def test_far_end_sends_its_fixed_preamble_then_the_delimiter(far_end):
    kinds = [span[0] for span in far_end["spans"]]
    assert kinds == [run_model.SPAN_PREAMBLE, run_model.SPAN_DELIMITER, run_model.SPAN_PRBS]
    assert far_end["spans"][0][1:3] == (0, 40 * 16)
    assert far_end["spans"][1][3] == DELIMITER
    assert far_end["registers"]["0x02"] == 1


def test_unknown_output_after_reset_raises(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(BROKEN_LOGIC)
    with pytest.raises(run_model.ModelError, match="unknown output"):
        run_model.run_model(make_params.synthetic_blocks(), tmp_path, words=50,
                            sources=[source], simulator="icarus", require_lock=False)


def test_a_state_past_its_time_out_is_asserted(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC.replace("16'd8", "16'd3"))
    with pytest.raises(run_model.ModelError, match="state 3 outlasts its time-out of 20 words"):
        run_model.run_model(make_params.synthetic_blocks(), tmp_path, words=80, sources=[source],
                            simulator="icarus", require_lock=False, registers={0x04: 20})


def test_unmeasured_drift_renders_zero_and_refuses_temperature_runs(tmp_path):
    blocks = copy.deepcopy(make_params.synthetic_blocks())
    blocks["ring"].update(drift_per_c=None, drift_temp=None)
    text = make_params.render(blocks)
    assert "localparam real RING_DRIFT_COLD_PER_C = 0.0;" in text
    assert "localparam real RING_DRIFT_HOT_PER_C = 0.0;" in text
    assert "drift not measured" in text
    for scenario in ({"drift_c": 20.0}, {"temp_end_c": 105.0}, {"temp_start_c": -40.0}):
        with pytest.raises(ValueError, match="drift was not measured"):
            run_model.run_model(blocks, tmp_path, **scenario)
    assert not list(tmp_path.glob("build_*"))
    half = copy.deepcopy(blocks)
    half["ring"]["drift_temp"] = 45.0
    with pytest.raises(ValueError):
        make_params.render(half)

    # the lane's block run writes no ends and no slope
    blocks["ring"]["drift_ends"] = None
    assert "drift not measured" in make_params.render(blocks)
    with pytest.raises(ValueError, match="drift was not measured"):
        run_model.run_model(blocks, tmp_path, temp_start_c=-40.0)


def test_run_model_rejects_garbled_blocks_before_building(tmp_path):
    blocks = copy.deepcopy(make_params.synthetic_blocks())
    del blocks["ring"]["drift_per_c"]
    with pytest.raises(ValueError):
        run_model.run_model(blocks, tmp_path)
    assert not list(tmp_path.glob("build_*"))
    with pytest.raises(TypeError):
        run_model.run_model(make_params.synthetic_blocks(), tmp_path, jitter=2.0)


# training on the logic in rtl/, which must follow the register map of the model

@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    blocks = make_params.synthetic_blocks(trim_lsb_mv=LSB_MV)
    folder = tmp_path_factory.mktemp("model")
    words = run_model.PREAMBLE_WORDS + 1500
    return blocks, run_model.run_model(blocks, folder, words=words), folder


def test_training_finds_band_3_and_fine_64(trained):
    _, result, _ = trained
    assert result["locked"] and not result["fail"]
    assert result["band"] == 3
    assert abs(result["avg_code"] - 64) <= 3
    assert result["delimiter_register"] & 0x10


def test_data_after_the_delimiter_is_error_free(trained):
    _, result, _ = trained
    assert result["bits"] >= 8000
    assert result["errors"] == 0
    assert result["latency_ui"] is not None


def test_trims_leave_less_than_one_lsb(trained):
    blocks, result, _ = trained
    offsets = blocks["sampler"]["offset_mv"]
    for offset, code, residual in zip(offsets, result["trim_codes"], result["residual_mv"]):
        assert abs(residual) <= LSB_MV
        assert residual == pytest.approx(offset + LSB_MV * code, abs=1e-3)


# replay of a lane run, open loop, on a trapezoid pulse whose line level is known

REPLAY_BITS = np.concatenate([np.tile([1, 0], 24), prbs.prbs7(100)]).astype(np.int8)
SOURCE_PHASE_PS = 300.0


def replay_line_mv(bits, at_ps, amplitude=200.0, rise=40.0):
    """Level of the trapezoid pulse train: bit k's pulse starts 100 ps after its boundary."""
    ramp = lambda start: np.clip((at_ps[:, None] - start) / rise, 0.0, 1.0)  # noqa: E731
    starts = SOURCE_PHASE_PS + 125.0 * np.arange(len(bits))[None, :] + 100.0
    return -amplitude / 2 + amplitude * ((ramp(starts) - ramp(starts + 125.0)) * bits[None, :]).sum(axis=1)


def expected_words(decisions):
    return [int(sum(int(bit) << i for i, bit in enumerate(word))) for word in decisions.reshape(-1, 64)]


def run_replay(folder, blocks=None, codes=((0.0, 3, 64),), trims=(0,) * 16, anchor=1000.0, before=0):
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC)
    return run_model.replay(blocks or trapezoid_blocks(), folder, REPLAY_BITS, codes, trims, anchor,
                            SOURCE_PHASE_PS, 8, before, sources=[source], simulator="icarus")


@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    # sampler 0 trimmed to -31 (-101.2 mV) decides 1 and sampler 12 at +31 (+101.8 mV) decides 0
    trims = [0] * 16
    trims[0], trims[12] = 32 + 31, 31
    return run_replay(tmp_path_factory.mktemp("replay"), trims=trims)


def test_replay_samples_at_the_ring_table_period_from_the_anchor(replayed):
    instants = replayed["instants_ps"][:512]
    assert instants == pytest.approx(1000.0 + 31.25 * np.arange(512), abs=1e-3)
    assert replayed["input_mv"][:512] == pytest.approx(replay_line_mv(REPLAY_BITS, instants), abs=1e-3)


def test_replay_words_follow_the_line_and_the_trims(replayed):
    offsets = np.array(make_params.SYNTHETIC_OFFSETS_MV) + LSB_MV * np.array([-31] + [0] * 11 + [31] + [0] * 3)
    level = replay_line_mv(REPLAY_BITS, replayed["instants_ps"][:512])
    decisions = level - np.tile(offsets, 32) > 0
    assert replayed["words"] == expected_words(decisions)
    assert all(word & 1 and not word >> 12 & 1 for word in replayed["words"])
    assert len(replayed["wave_ps"]) > 20000
    at = np.flatnonzero(replayed["wave_ps"] >= 1000.0)[:4000]
    assert replayed["wave_mv"][at] == pytest.approx(replay_line_mv(REPLAY_BITS, replayed["wave_ps"][at]),
                                                    abs=1e-3)


def test_replay_of_a_doubled_ring_or_a_swapped_edge_misses_the_known_answer(tmp_path, monkeypatch):
    slow = trapezoid_blocks()
    slow["ring"]["period_ps"] = [[2 * period for period in row] for row in slow["ring"]["period_ps"]]
    instants = run_replay(tmp_path / "slow", slow)["instants_ps"][:512]
    assert instants[1] - instants[0] == pytest.approx(62.5, abs=1e-3)
    assert not np.allclose(instants, 1000.0 + 31.25 * np.arange(512), atol=1.0)

    # a copy of the model with the sign of every data edge swapped
    text = run_model.MODEL_SOURCES[0].read_text()
    swapped = tmp_path / "rx_model.sv"
    swapped.write_text(text.replace("edge_sign[edge_tail] = value ? 1.0 : -1.0;",
                                    "edge_sign[edge_tail] = value ? -1.0 : 1.0;"))
    assert swapped.read_text() != text
    monkeypatch.setattr(run_model, "MODEL_SOURCES", [swapped])
    found = run_replay(tmp_path / "swapped")
    level = replay_line_mv(REPLAY_BITS, found["instants_ps"][:512])
    offsets = np.tile(make_params.SYNTHETIC_OFFSETS_MV, 32)
    assert not np.allclose(found["input_mv"][:512], level, atol=1.0)
    assert found["words"] != expected_words(level - offsets > 0)


def test_replay_switches_code_at_the_first_phase_after_its_time(tmp_path):
    found = run_replay(tmp_path, codes=[(0.0, 3, 64), (2100.0, 3, 96)])
    instants = found["instants_ps"]
    slow = 500.0 * (1.0 + 0.0012 * 32)
    assert instants[32:36] == pytest.approx(2000.0 + 31.25 * np.arange(4), abs=1e-3)
    assert instants[36:48] == pytest.approx(2093.75 + slow / 16 * np.arange(1, 13), abs=1e-3)
    assert instants[48:64] == pytest.approx(2093.75 + slow / 16 * 13 + slow / 16 * np.arange(16), abs=1e-3)


def test_replay_runs_whole_cycles_ahead_of_the_anchor(tmp_path):
    found = run_replay(tmp_path, anchor=2000.0, before=2)
    assert found["instants_ps"][0] == pytest.approx(1000.0, abs=1e-3)
    assert found["instants_ps"][32] == pytest.approx(2000.0, abs=1e-3)


def test_replay_input_is_refused_when_garbled():
    with pytest.raises(ValueError):
        run_model.replay_lines([1, 2], [(0.0, 3, 64)], [0] * 16)
    with pytest.raises(ValueError):
        run_model.replay_lines([1, 0], [(5.0, 3, 64)], [0] * 16)
    with pytest.raises(ValueError):
        run_model.replay_lines([1, 0], [(0.0, 3, 64), (0.0, 3, 65)], [0] * 16)
    with pytest.raises(ValueError):
        run_model.replay_lines([1, 0], [(0.0, 3, 64)], [0] * 15)


GOOD_REPLAY = ("wave 0.000 -1.0\nwave 1.000 -2.0\nsample 0 10.0 -5.0 0\nsample 1 41.25 6.0 1\n"
               "word 0 00000000000000ff\nend\n")


@pytest.mark.parametrize("text", [
    "",
    GOOD_REPLAY.replace("end\n", ""),
    GOOD_REPLAY.replace("sample 1 ", "sample 2 "),
    GOOD_REPLAY.replace("41.25", "5.0"),
    GOOD_REPLAY.replace(" 6.0 1", " 6.0 x"),
    GOOD_REPLAY.replace("word 0 00000000000000ff", "word 0 zz"),
    GOOD_REPLAY.replace("6.0", "nan"),
    GOOD_REPLAY.replace("wave 1.000 -2.0\n", "wave\n"),
    GOOD_REPLAY.replace("word 0 00000000000000ff\n", ""),
], ids=["empty", "cut", "skipped", "backwards", "decision", "word", "nan", "short", "no_words"])
def test_garbled_replay_output_raises(tmp_path, text):
    path = tmp_path / "replay_out.txt"
    path.write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.read_replay(path)


def test_good_and_missing_replay_output(tmp_path):
    path = tmp_path / "replay_out.txt"
    path.write_text(GOOD_REPLAY)
    found = run_model.read_replay(path)
    assert list(found["instants_ps"]) == [10.0, 41.25]
    assert list(found["decisions"]) == [0, 1] and found["words"] == [0xFF]
    with pytest.raises(run_model.ModelError):
        run_model.read_replay(tmp_path / "none.txt")


def test_replay_that_stops_early_fails(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC.replace("6'b110000", "6'b110001"))
    with pytest.raises(run_model.ModelError):
        run_model.replay(trapezoid_blocks(), tmp_path, REPLAY_BITS, [(0.0, 3, 64)], [0] * 16, 1000.0,
                         SOURCE_PHASE_PS, 8, sources=[source], simulator="icarus")
