import json
import pathlib

import pytest

from model import make_params, run_model
from scripts import logic_bench
from tests.test_model import HOLDING_LOGIC

CASES = pathlib.Path(__file__).parent / "cases" / "logic_bench_results.json"

# the stand-in logic with data valid on every word and STATUS counting the reset pulses
COUNTING_LOGIC = (HOLDING_LOGIC
                  .replace("  assign band", "  logic [7:0] resets = '0;\n"
                           "  always @(negedge rst_n) resets <= resets + 8'd1;\n  assign band")
                  .replace("6'b110000", "6'b110110")
                  .replace("assign data = '0;", "assign data = samples[15:0];")
                  .replace("assign reg_rdata = 16'd8;", "assign reg_rdata = {resets, 8'd8};"))

# the stand-in logic in DATA with STATUS showing the last value written
WRITTEN_LOGIC = HOLDING_LOGIC.replace(
    "assign reg_rdata = 16'd8;",
    "logic [15:0] written = 16'd8;\n  always @(posedge wclk) if (reg_we) written <= {reg_wdata[11:0], 4'd8};\n"
    "  assign reg_rdata = written;")


@pytest.fixture(scope="module")
def results():
    return json.loads(CASES.read_text())


def run(name, results):
    return {"name": name, "result": dict(results[name]["result"]), "error": results[name]["error"]}


# checks on known result dicts

def test_clean_lock_passes(results):
    assert logic_bench.data_reasons(run("cold", results)) == []


def test_data_errors_and_a_quiet_checker_are_misses(results):
    outcome = run("cold", results)
    outcome["result"].update(errors=3, prbs_checker_locked=False)
    reasons = logic_bench.data_reasons(outcome)
    assert "3 bit errors" in reasons and "pattern checker not locked" in reasons
    outcome = run("cold", results)
    outcome["result"]["delimiter_register"] = 0x05
    assert logic_bench.data_reasons(outcome) == ["delimiter not found"]


def test_too_few_bits_is_a_miss(results):
    outcome = run("cold", results)
    assert logic_bench.data_reasons(outcome, min_bits=outcome["result"]["bits"] + 1)


def test_expected_fail_passes_only_with_its_cause_and_state(results):
    dead = run("dead", results)
    assert logic_bench.fail_reasons(dead, ["no signal"], "BAND") == []
    assert logic_bench.fail_reasons(dead, ["no band"], "BAND")
    assert logic_bench.fail_reasons(dead, ["no signal"], "FINE")
    assert logic_bench.fail_reasons(dead, ["no signal", "no band"], "BAND")


def test_no_band_instead_of_no_signal_is_a_miss(results):
    dead = run("dead", results)
    dead["result"]["fail_cause"] = (3 << 8) | (1 << 2)
    assert logic_bench.fail_reasons(dead, ["no signal"], "BAND") == ["cause no band instead of no signal"]


def test_a_lock_where_a_fail_is_expected_is_a_miss(results):
    assert logic_bench.fail_reasons(run("cold", results), ["time-out"], "OFFSET")


def test_a_model_assertion_in_a_fail_case_is_a_miss(results):
    dead = run("dead", results)
    dead["error"] = "model assertions failed:\nmodel assertion failed at word 43: trim changed with cal_short low"
    assert logic_bench.fail_reasons(dead, ["no signal"], "BAND") == [
        "model assertion failed at word 43: trim changed with cal_short low"]


def test_missing_keys_stop_the_bench(results):
    for key in ("errors", "locked", "delimiter_register"):
        outcome = run("cold", results)
        del outcome["result"][key]
        with pytest.raises(logic_bench.BenchError, match=key):
            logic_bench.data_reasons(outcome)
    outcome = run("dead", results)
    del outcome["result"]["fail_cause"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.fail_reasons(outcome, ["no signal"], "BAND")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.fail_reasons({"name": "x", "result": None, "error": "no result file"}, ["trim"], "OFFSET")


def test_kept_code_must_stay_16_codes_from_either_end(results):
    outcome = run("cold", results)
    for code, misses in ((15.9, True), (16.0, False), (111.0, False), (111.1, True)):
        outcome["result"]["avg_code"] = code
        assert bool(logic_bench.code_reasons(outcome)) is misses


def test_wake_time_is_judged_against_100_ns(results):
    outcome = run("cold", results)
    outcome["result"]["wake_ns"] = 99.0
    assert logic_bench.wake_reasons(outcome) == []
    outcome["result"]["wake_ns"] = 101.0
    assert logic_bench.wake_reasons(outcome) == ["first error-free word 101.0 ns after wake"]
    outcome["result"]["wake_ns"] = None
    assert logic_bench.wake_reasons(outcome) == ["no error-free data after wake"]


def test_band_move_at_wake_must_be_one_band_up(results):
    outcome = run("cold", results)
    outcome["result"].update(idle_band=3, band=4)
    assert logic_bench.band_up_reasons(outcome) == []
    for band in (3, 2, 5):
        outcome["result"]["band"] = band
        assert logic_bench.band_up_reasons(outcome)


def test_ramp_needs_its_band_moves_and_its_end_temperature(results):
    outcome = run("cold", results)
    outcome["result"].update(temp_c=105.0, band_moves=0)
    assert logic_bench.ramp_reasons(outcome, 0) == []
    assert logic_bench.ramp_reasons(outcome, 1) == ["0 band moves"]
    outcome["result"]["temp_c"] = 25.0
    assert logic_bench.ramp_reasons(outcome, 0) == ["ramp ended at 25.0 C"]


def test_return_needs_a_band_move_each_way_and_the_start_temperature(results):
    outcome = run("cold", results)
    outcome["result"].update(temp_c=-40.0, band_moves_up=1, band_moves_down=2)
    assert logic_bench.return_reasons(outcome) == []
    outcome["result"].update(band_moves_up=0)
    assert logic_bench.return_reasons(outcome) == ["no band move up"]
    outcome["result"].update(band_moves_up=2, band_moves_down=0, temp_c=105.0)
    assert logic_bench.return_reasons(outcome) == ["ramp ended at 105.0 C", "no band move down"]
    del outcome["result"]["band_moves_down"]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.return_reasons(outcome)


def test_landing_cause_is_judged_with_the_others(results):
    dead = run("dead", results)
    dead["result"]["fail_cause"] = 0x80 | 5 << 8
    assert logic_bench.fail_reasons(dead, ["landing"], "GAIN") == []
    assert logic_bench.fail_reasons(dead, ["no signal"], "GAIN") == ["cause landing instead of no signal"]
    dead["result"]["fail_cause"] = 0x90 | 5 << 8
    assert logic_bench.fail_reasons(dead, ["landing"], "GAIN")


# checks of the loss-of-signal, loss-of-lock, idle and alarm cases

def changed(results, changes, cause_words, fail_cause, **scenario):
    outcome = run("cold", results)
    outcome["result"].update(state_changes=[list(change) for change in changes], cause_words=cause_words,
                             fail_cause=fail_cause, scenario=scenario)
    return outcome


QUIET_CHANGES = [(6475, "DATA"), (8193, "LOST"), (8487, "WAKE"), (8507, "DELIMITER"), (8511, "DATA")]


def test_quiet_far_end_passes_with_its_wait_wake_and_cause(results):
    outcome = changed(results, QUIET_CHANGES, {"loss of signal": 8194}, 0x820, quiet_word=8180)
    outcome["result"]["wake_ns"] = 57.0
    assert logic_bench.quiet_reasons(outcome, "DATA") == []
    assert logic_bench.quiet_reasons(outcome, "DELIMITER") == ["in DATA and not DELIMITER when the far end stopped"]


def test_quiet_far_end_misses_a_retrain_a_late_flag_or_a_slow_wake(results):
    retrained = QUIET_CHANGES[:2] + [(8300, "BAND")] + QUIET_CHANGES[2:]
    outcome = changed(results, retrained, {"loss of signal": 8194}, 0x820, quiet_word=8180)
    outcome["result"]["wake_ns"] = 57.0
    assert logic_bench.quiet_reasons(outcome, "DATA") == [
        "states LOST BAND WAKE DELIMITER DATA after word 8180 instead of LOST WAKE DELIMITER DATA"]
    late = changed(results, QUIET_CHANGES, {"loss of signal": 8199}, 0x820, quiet_word=8180)
    late["result"]["wake_ns"] = 57.0
    assert logic_bench.quiet_reasons(late, "DATA") == [
        "loss of signal rose at word 8199, not within 18 words of word 8180"]
    slow = changed(results, QUIET_CHANGES, {"loss of signal": 8194, "loss of lock": 8400}, 0x860, quiet_word=8180)
    slow["result"]["wake_ns"] = 101.0
    assert logic_bench.quiet_reasons(slow, "DATA") == ["first error-free word 101.0 ns after wake",
                                                       "also flagged loss of lock"]
    unset = changed(results, QUIET_CHANGES, {}, 0x000, quiet_word=8180)
    unset["result"]["wake_ns"] = 57.0
    assert logic_bench.quiet_reasons(unset, "DATA") == [
        "FAIL_CAUSE lacks loss of signal (0x0000)", "loss of signal rose at word None, not within 18 words of word 8180"]


def test_lost_lock_needs_its_bit_and_training_from_band(results):
    changes = [(6475, "DATA"), (8237, "BAND"), (8261, "FINE")]
    outcome = changed(results, changes, {"loss of lock": 8238, "no band": 8700}, 0x444, jump_word=8180)
    assert logic_bench.jump_reasons(outcome) == []
    held = changed(results, changes[:1], {}, 0, jump_word=8180)
    assert logic_bench.jump_reasons(held) == [
        "FAIL_CAUSE lacks loss of lock (0x0000)", "loss of lock rose at word None, not within 1000 words of word 8180",
        "states none after the jump instead of training from BAND"]
    waiting = changed(results, changes[:1] + [(8190, "LOST")], {"loss of lock": 8238, "loss of signal": 8190},
                      0x460, jump_word=8180)
    assert logic_bench.jump_reasons(waiting) == [
        "also flagged loss of signal", "states LOST after the jump instead of training from BAND"]


IDLE_CHANGES = [(6475, "DATA"), (8181, "IDLE"), (8481, "WAKE"), (8497, "IDLE"), (8597, "WAKE"),
                (8617, "DELIMITER"), (8623, "DATA")]


def test_idle_in_wake_must_go_back_to_the_code_before_the_wake(results):
    outcome = changed(results, IDLE_CHANGES, {}, 0, idle_word=8180, idle_again_word=8495)
    outcome["result"].update(idle_band=3, idle_average_code=56.6875, idle_again_band=3,
                             idle_again_average_code=56.6875, wake_ns=55.6)
    assert logic_bench.idle_again_reasons(outcome, held=True) == []
    assert logic_bench.idle_again_reasons(outcome, held=False) == ["in WAKE when idle was requested"]
    outcome["result"]["idle_again_average_code"] = 42.9375
    assert logic_bench.idle_again_reasons(outcome, held=True) == [
        "band and average (3, 42.9375) in the second idle instead of (3, 56.6875)"]


def test_idle_not_honoured_is_a_miss(results):
    changes = [(6475, "DATA"), (8181, "IDLE"), (8481, "WAKE"), (8501, "DELIMITER"), (8507, "DATA")]
    outcome = changed(results, changes, {}, 0, idle_word=8180, idle_again_word=8503)
    outcome["result"]["wake_ns"] = 56.9
    assert logic_bench.idle_again_reasons(outcome, held=False) == [
        "states DATA after word 8503 instead of IDLE WAKE DELIMITER DATA"]


def test_alarm_free_run_must_stay_locked_without_a_cause(results):
    lock = run("cold", results)["result"]["lock_words"]
    outcome = changed(results, [(lock - 200, "ACQUIRE"), (lock + 1, "DELIMITER"), (lock + 3000, "DATA")], {}, 0)
    assert logic_bench.alarm_free_reasons(outcome) == []
    flagged = changed(results, [(lock + 1, "DELIMITER"), (lock + 3000, "DATA"), (lock + 9000, "LOST"),
                                (lock + 9300, "WAKE"), (lock + 9320, "DELIMITER"), (lock + 9330, "DATA")],
                      {"loss of signal": lock + 9000}, 0x820)
    assert logic_bench.alarm_free_reasons(flagged) == [
        "loss of signal flagged", f"cause bits rose: {{'loss of signal': {lock + 9000}}}",
        "states DELIMITER DATA LOST WAKE DELIMITER DATA from lock on instead of DELIMITER DATA"]


def test_every_data_case_refuses_an_alarm(results):
    outcome = run("cold", results)
    outcome["result"]["fail_cause"] = 0x40
    assert logic_bench.data_reasons(outcome) == ["loss of lock flagged"]
    assert logic_bench.data_reasons(outcome, alarms=False) == []


def test_unpolled_causes_or_states_stop_the_bench(results):
    outcome = changed(results, QUIET_CHANGES, None, 0x820, quiet_word=8180)
    outcome["result"]["wake_ns"] = 57.0
    with pytest.raises(logic_bench.BenchError, match="cause_words"):
        logic_bench.quiet_reasons(outcome, "DATA")
    del outcome["result"]["state_changes"]
    with pytest.raises(logic_bench.BenchError, match="state_changes"):
        logic_bench.sequence_reasons(outcome, 8180, ["LOST"])


def test_report_prints_one_line_a_case_and_the_figures(capsys):
    judged = {"cold_full": ("V9", [], []), "dead_far_end": ("V11", [], ["cause no band instead of no signal"])}
    assert logic_bench.report(judged, 12.34) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["cold_full [V9] pass", "dead_far_end [V11] MISS: cause no band instead of no signal",
                     "failures = 1", "cases = 2", "cpu_s = 12.3"]


def test_case_table_has_every_required_case_once():
    blocks = logic_bench.load_blocks()
    names = [case[0] for case in logic_bench.cases(blocks)]
    assert len(names) == len(set(names)) >= 12
    assert {"signal_lost_data", "signal_lost_delimiter", "lock_lost", "idle_in_wake", "idle_in_delimiter",
            "loop_write", "no_false_alarm", "dead_far_end"} <= set(names)
    timeouts = {name for name in names if name.startswith("timeout_")}
    assert timeouts == {f"timeout_{state}" for state in run_model.TIMEOUTS}


def test_ring_scales_put_the_target_where_named():
    blocks = logic_bench.load_blocks()
    periods = blocks["ring"]["period_ps"]
    scales = logic_bench.ring_scales(blocks)
    assert periods[7][33] * scales["fast_end"] == pytest.approx(500.0)
    assert periods[0][94] * scales["slow_end"] == pytest.approx(500.0)
    middle = 500.0 / scales["overlap_middle"]
    assert periods[4][127] > middle > periods[3][0]


def test_cool_scale_leaves_code_20_of_the_lock_band_on_the_target_when_cold():
    blocks = logic_bench.load_blocks()
    periods = blocks["ring"]["period_ps"]
    scale = logic_bench.cool_scale(blocks)
    cold = 1.0 + 1e-3 * (25.0 + 35.0)
    assert periods[4][20] * scale * cold == pytest.approx(500.0)
    assert min(range(8), key=lambda band: abs(periods[band][64] * scale - 500.0)) == 4
    # 2% slower at wake asks for a code below 16
    assert periods[4][15] * scale * cold * 1.02 > 500.0

    periods[3] = [period * 500.0 / periods[3][64] for period in periods[3]]
    assert periods[3][20] * logic_bench.cool_scale(blocks) * cold == pytest.approx(500.0)


def test_parameter_file_names_its_origin_and_renders():
    first = logic_bench.PARAMS.read_text().splitlines()[0]
    assert first.startswith('{"generated_by": ')
    blocks = logic_bench.load_blocks()
    assert "generated_by" not in blocks and blocks["corner"] == "tt"


def test_a_garbled_parameter_file_is_refused(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"generated_by": "test", "corner": "tt"}')
    with pytest.raises(ValueError):
        logic_bench.load_blocks(path)


# model hooks, in Icarus around the stand-in logic

@pytest.fixture(scope="module")
def hook_run(tmp_path_factory):
    build_dir = tmp_path_factory.mktemp("hook_build")
    source = build_dir / "rx_logic.sv"
    source.write_text(COUNTING_LOGIC)
    blocks = make_params.synthetic_blocks()

    def hook(name, words=40, **scenario):
        folder = build_dir / name
        try:
            result = run_model.run_model(blocks, folder, words=words, sources=[source], simulator="icarus",
                                         require_lock=False, build_dir=build_dir, preamble_words=8,
                                         **scenario)
        except run_model.ModelError as error:
            result = error.result
        result = {**run_model.parse_result(folder / "result.txt"), **(result or {})}
        edges = [edge for _, edge, _ in run_model.read_words(folder / "data.txt")]
        return result, edges
    return hook


def word_ps(edges, first, last):
    return (edges[last] - edges[first]) / (last - first)


def test_offset_hook_moves_one_sampler(hook_run):
    plain, _ = hook_run("plain")
    moved, _ = hook_run("offset", offset_sampler=5, offset_add_mv=300.0)
    shifts = [after - before for before, after in zip(plain["residual_mv"], moved["residual_mv"])]
    assert shifts[5] == pytest.approx(300.0)
    assert all(shift == 0.0 for k, shift in enumerate(shifts) if k != 5)


def test_dead_far_end_sends_no_transition(hook_run):
    plain, _ = hook_run("plain")
    dead, _ = hook_run("dead", dead_far_end=1)
    assert plain["edges"] > 100 and len(plain["spans"]) > 1
    assert dead["edges"] == 0 and not dead["spans"]


def test_ring_scale_stretches_every_period(hook_run):
    _, plain = hook_run("plain")
    _, scaled = hook_run("scaled", ring_scale=1.25)
    assert word_ps(scaled, 5, 30) / word_ps(plain, 5, 30) == pytest.approx(1.25, rel=1e-3)


def test_temperature_ramp_moves_the_period_by_the_drift(hook_run):
    _, edges = hook_run("ramp", words=60, temp_end_c=125.0, ramp_word=20, ramp_words=10, drift_per_c=-1.0e-3)
    assert word_ps(edges, 40, 55) / word_ps(edges, 3, 18) == pytest.approx(0.9, rel=1e-3)


def test_wake_ring_error_is_in_place_after_wake(hook_run):
    _, edges = hook_run("wake", words=60, idle_word=15, wake_word=25, wake_ring_error=0.02)
    assert word_ps(edges, 35, 55) / word_ps(edges, 3, 13) == pytest.approx(1.02, rel=1e-3)


def test_reset_pulse_reaches_the_logic(hook_run):
    plain, _ = hook_run("plain")
    pulsed, _ = hook_run("pulse", reset_pulse_word=10, reset_pulse_words=3)
    assert pulsed["resets"] == 1 and plain["resets"] == 0
    assert (pulsed["status"] >> 8) - (plain["status"] >> 8) == 1


def test_quiet_far_end_sends_nothing_and_then_a_wake_preamble(hook_run):
    result, _ = hook_run("quiet", words=80, quiet_word=40, quiet_words=10)
    kinds = [span[0] for span in result["spans"]]
    assert kinds == [run_model.SPAN_PREAMBLE, run_model.SPAN_DELIMITER, run_model.SPAN_PRBS, run_model.SPAN_IDLE,
                     run_model.SPAN_PREAMBLE, run_model.SPAN_DELIMITER, run_model.SPAN_PRBS]
    quiet, preamble = result["spans"][3:5]
    assert quiet[2] - quiet[1] == pytest.approx(10 * 16, abs=16)
    assert preamble[2] - preamble[1] == 32 * 16
    assert result["quiet_release_ps"] > 0 and result["idle_release_ps"] < 0


def test_ring_jump_steps_every_period_at_its_word(hook_run):
    _, edges = hook_run("jump", words=60, jump_word=25, jump_ring_error=0.03)
    assert word_ps(edges, 35, 55) / word_ps(edges, 3, 20) == pytest.approx(1.03, rel=1e-3)


def test_second_idle_is_timed_from_its_own_release(hook_run):
    once, _ = hook_run("idle_once", words=70, idle_word=15, wake_word=25)
    twice, _ = hook_run("idle_twice", words=70, idle_word=15, wake_word=25, idle_again_word=40, idle_again_words=5)
    assert [span[0] for span in twice["spans"]].count(run_model.SPAN_IDLE) == 2
    assert twice["idle_release_ps"] - once["idle_release_ps"] == pytest.approx(20 * 2000.0, rel=0.01)


def test_late_write_reaches_the_logic_at_its_word(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(WRITTEN_LOGIC)
    blocks = make_params.synthetic_blocks()
    late = run_model.run_model(blocks, tmp_path / "late", words=40, sources=[source], simulator="icarus",
                               require_lock=False, build_dir=tmp_path, preamble_words=8, late_write_word=30,
                               late_write_address=run_model.REG_LOOP, late_write_value=0x123)
    plain = run_model.run_model(blocks, tmp_path / "plain", words=40, sources=[source], simulator="icarus",
                                require_lock=False, build_dir=tmp_path, preamble_words=8)
    assert late["status"] >> 4 == 0x123
    assert plain["status"] >> 4 == plain["registers"]["0x02"]


def test_states_and_causes_are_reported_when_polled(hook_run):
    polled, _ = hook_run("polled", poll_cause=1)
    plain, _ = hook_run("plain")
    assert [state for _, state in polled["state_changes"]] == ["DATA"]
    assert list(polled["cause_words"]) == ["R_max <= R_mid"] and plain["cause_words"] is None


def test_cut_state_or_cause_lines_are_refused(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text(HOLDING_LOGIC)
    run_model.run_model(make_params.synthetic_blocks(), tmp_path / "run", words=30, sources=[source],
                        simulator="icarus", require_lock=False, preamble_words=8, poll_cause=1)
    path = tmp_path / "run" / "result.txt"
    lines = path.read_text().splitlines(keepends=True)
    parsed = run_model.parse_result(path)
    assert parsed["state_change_list"] == [(parsed["state_change_list"][0][0], 8)]
    assert parsed["cause_words"][3] >= 0 and parsed["cause_words"][4] == -1
    for cut in ("state_change ", "cause_word 15 "):
        path.write_text("".join(line for line in lines if not line.startswith(cut)))
        with pytest.raises(run_model.ModelError, match="lacks"):
            run_model.parse_result(path)
