import numpy as np
import pytest

from model import make_params, run_model
from scripts import prbs

LSB_MV = 3.0


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    blocks = make_params.synthetic_blocks(trim_lsb_mv=LSB_MV)
    folder = tmp_path_factory.mktemp("model")
    return blocks, run_model.run_model(blocks, folder, words=2000), folder


# training on the real logic

def test_training_finds_band_3_and_fine_64(trained):
    _, result, _ = trained
    assert result["locked"] and not result["fail"]
    assert result["band"] == 3
    assert abs(result["avg_code"] - 64) <= 3
    assert result["avg_code"] == result["avg_code_x16"] / 16
    assert result["lock_words"] < 2000


def test_trims_leave_less_than_one_lsb(trained):
    blocks, result, _ = trained
    assert len(result["trims"]) == 16
    assert all(0 <= code < 64 for code in result["trims"])
    assert max(abs(value) for value in result["residual_mv"]) <= LSB_MV
    offsets = blocks["sampler"]["offset_mv"]
    for offset, code, residual in zip(offsets, result["trim_codes"], result["residual_mv"]):
        assert residual == pytest.approx(offset + LSB_MV * code, abs=1e-3)


def test_prbs_after_lock_is_error_free(trained):
    _, result, _ = trained
    assert result["bits"] >= 2000
    assert result["errors"] == 0


def test_margin_matches_the_pulse_sum(trained):
    blocks, result, _ = trained
    pulse = np.array(blocks["pulse"]["p_mv"])
    dt = blocks["pulse"]["dt_ps"]
    slot = (result["e"] + 2) % 4
    instant = result["slot_margin_at_ps"][slot]
    ui = result["tx_ui_ps"]
    first = result["prbs_first_bit"]
    last = int((instant - result["source_phase_ps"]) // ui)
    oldest = last - int(len(pulse) * dt // ui) - 1
    assert oldest >= first
    sequence = prbs.prbs7(prbs.PERIOD)
    value = blocks["pulse"]["v_zero_mv"]
    for bit in range(oldest, last + 1):
        age = instant - result["source_phase_ps"] - bit * ui
        value += sequence[(bit - first) % prbs.PERIOD] * np.interp(
            age, np.arange(len(pulse)) * dt, pulse, left=0.0, right=0.0)
    assert abs(value) == pytest.approx(result["margin_mv"], abs=0.01)
    assert result["margin_mv"] > 50


def test_lock_bound_is_asserted(trained):
    blocks, _, folder = trained
    with pytest.raises(run_model.ModelError, match="no lock within 300 words"):
        run_model.run_model(blocks, folder, words=2000, lock_limit=300)


def test_no_band_reaching_2ghz_raises(tmp_path):
    blocks = make_params.synthetic_blocks(period_scale=2.0)
    with pytest.raises(run_model.ModelError, match="ring out of range"):
        run_model.run_model(blocks, tmp_path, words=2000)


def test_no_unknown_outputs_after_reset_in_icarus(tmp_path):
    result = run_model.run_model(make_params.synthetic_blocks(), tmp_path, words=200,
                                 simulator="icarus", require_lock=False)
    assert result["words"] >= 200
    with pytest.raises(run_model.ModelError, match="no lock"):
        run_model.run_model(make_params.synthetic_blocks(), tmp_path, words=200,
                            simulator="icarus")


BROKEN_LOGIC = """
module rx_logic (
  input logic wclk, rst_n, input logic [63:0] samples, input logic idle,
  output logic [2:0] band, output logic [6:0] fine, output logic [95:0] trim,
  output logic ctle_en, samp_en, cal_short, output logic [15:0] data, output logic data_valid,
  input logic [5:0] reg_addr, input logic [15:0] reg_wdata, input logic reg_we,
  output logic [15:0] reg_rdata, output logic locked, fail);
  assign band = 3'd0;
  assign fine = 7'd64;
  assign trim = '0;
  assign {ctle_en, samp_en, cal_short, data_valid, locked, fail} = 6'b110000;
  assign reg_rdata = '0;
  always_ff @(posedge wclk) if (samples[0] === 1'bz) data <= samples[15:0];
endmodule
"""


def test_unknown_output_after_reset_raises(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(BROKEN_LOGIC)
    with pytest.raises(run_model.ModelError, match="unknown output"):
        run_model.run_model(make_params.synthetic_blocks(), tmp_path, words=50,
                            sources=[source], simulator="icarus", require_lock=False)


# parameters

def _garble(path, value):
    blocks = make_params.synthetic_blocks()
    target = blocks
    for key in path[:-1]:
        target = target[key]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return blocks


GARBLED = [
    (("ring",), KeyError),
    (("ring", "period_ps"), [[500.0] * 5] * 7),
    (("ring", "fine_codes"), [0, 64, 32, 96, 127]),
    (("ring", "fine_codes"), [1, 32, 64, 96, 127]),
    (("ring", "phase_error_ps"), [0.0] * 15),
    (("pulse", "p_mv"), [float("nan")] * 600),
    (("pulse", "dt_ps"), 0.7),
    (("pulse", "v_zero_mv"), "low"),
    (("sampler", "offset_mv"), [1.0] * 15),
    (("sampler", "trim_mv"), [[0.0] * 62] * 16),
    (("sampler", "trim_mv"), 3.0),
    (("ui_ps",), KeyError),
    (("corner",), None),
]


@pytest.mark.parametrize("path, value", GARBLED)
def test_garbled_blocks_raise(path, value):
    with pytest.raises(ValueError):
        make_params.render(_garble(path, value))


def test_run_model_rejects_garbled_blocks_before_building(tmp_path):
    with pytest.raises(ValueError):
        run_model.run_model(_garble(("ring", "period_ps"), [[1.0]]), tmp_path)
    assert not list(tmp_path.glob("build_*"))
    with pytest.raises(TypeError):
        run_model.run_model(make_params.synthetic_blocks(), tmp_path, jitter=2.0)


def test_ring_table_interpolates_between_measured_codes():
    blocks = make_params.synthetic_blocks()
    blocks["ring"]["fine_codes"] = [0, 100, 127]
    blocks["ring"]["period_ps"] = [[400.0 + band, 600.0, 654.0] for band in range(8)]
    table, _, drift = make_params.ring_table(blocks)
    assert table[0][50] == pytest.approx(500.0)
    assert table[5][0] == pytest.approx(405.0)
    assert table[7][109] == pytest.approx(618.0)
    assert table[2][127] == pytest.approx(654.0)
    assert drift == 0.0


def test_trim_tables_linear_and_tabulated():
    blocks = make_params.synthetic_blocks(trim_lsb_mv=2.5)
    table = make_params.sampler_table(blocks)
    offset = blocks["sampler"]["offset_mv"][4]
    assert table[4][31] == pytest.approx(offset)
    assert table[4][31 + 7] == pytest.approx(offset + 17.5)
    assert table[4][0] == pytest.approx(offset - 77.5)

    blocks["sampler"]["trim_codes"] = [-31, 0, 31]
    blocks["sampler"]["trim_mv"] = [[-60.0, 2.0 * k, 40.0] for k in range(16)]
    table = make_params.sampler_table(blocks)
    assert table[3][31] == pytest.approx(6.0)
    assert table[3][31 + 31] == pytest.approx(40.0)
    assert table[0][31 - 10] == pytest.approx(-60.0 * 10 / 31)

    # full rows beside the measured codes, as the sampler characterisation writes them
    blocks["sampler"]["trim_codes"] = [-31, -16, -8, 0, 8, 16, 31]
    blocks["sampler"]["trim_mv"] = [[0.5 * code - k for code in range(-31, 32)] for k in range(16)]
    table = make_params.sampler_table(blocks)
    assert table[9][31 + 5] == pytest.approx(2.5 - 9)
    assert table[9][0] == pytest.approx(-15.5 - 9)


def test_include_names_its_source_run(tmp_path):
    path = make_params.write_params(make_params.synthetic_blocks(), tmp_path / "p.svh")
    first = path.read_text().splitlines()[0]
    assert first.startswith("// generated by model/make_params.py from the block run synthetic")


# prbs check

def _words(sent_from, count, spans, latency_ui, ui=125.0):
    sequence = prbs.prbs7(prbs.PERIOD)
    words = []
    for word in range(count):
        oldest = sent_from + 16 * word
        value = 0
        for bit in range(16):
            sent = oldest + bit
            level = sent % 2
            earlier = 0
            for first, end in spans:
                if first <= sent < end:
                    level = sequence[(sent - first + earlier) % prbs.PERIOD]
                earlier += end - first
            value |= int(level) << bit
        words.append((500 + word, (oldest + 0.5 + latency_ui) * ui, value))
    return words


def test_prbs_check_counts_bits_errors_and_latency():
    words = _words(90, 40, [(100, 10**6)], 37)
    clean = run_model.check_prbs(words, [(100, 10**6)], 125.0, 0.0, 125.0)
    assert clean == {"errors": 0, "bits": 40 * 16 - 10, "latency_ui": pytest.approx(37.0)}

    flipped = list(words)
    for index, bit in ((5, 3), (20, 0), (33, 15)):
        number, edge, value = flipped[index]
        flipped[index] = (number, edge, value ^ (1 << bit))
    assert run_model.check_prbs(flipped, [(100, 10**6)], 125.0, 0.0, 125.0)["errors"] == 3


def test_prbs_check_skips_gaps_between_prbs_spans():
    spans = [(100, 300), (400, 10**6)]
    words = _words(90, 40, spans, 30)
    checked = run_model.check_prbs(words, spans, 125.0, 0.0, 125.0)
    assert checked["errors"] == 0
    assert checked["bits"] == 200 + 730 - 400
    assert run_model.check_prbs(words, [(100, 10**6)], 125.0, 0.0, 125.0)["errors"] > 20


def test_prbs_check_catches_reversed_bit_order():
    words = _words(100, 40, [(100, 10**6)], 20)
    reversed_words = [(n, t, int(f"{v:016b}"[::-1], 2)) for n, t, v in words]
    checked = run_model.check_prbs(reversed_words, [(100, 10**6)], 125.0, 0.0, 125.0)
    assert checked["errors"] > 100
    assert checked["latency_ui"] is None


def test_prbs_check_rejects_missing_words():
    words = _words(100, 10, [(100, 10**6)], 20)
    del words[4]
    with pytest.raises(run_model.ModelError):
        run_model.check_prbs(words, [(100, 10**6)], 125.0, 0.0, 125.0)


def test_incomplete_result_file_raises(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text("stop words\nwords 10\nband 3\n")
    with pytest.raises(run_model.ModelError):
        run_model.parse_result(path)
    with pytest.raises(run_model.ModelError):
        run_model.parse_result(tmp_path / "missing.txt")
