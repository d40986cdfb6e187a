import pytest

from scripts import crossed


def test_read_log_takes_figures_and_exit(tmp_path):
    log = tmp_path / "ring_slow_cold.log"
    log.write_text("* note = 3 words\nlow_ghz = 1.85\nstep_min_pct = -0.02\ncpu_s = 2.5e2\nexit = 0\n")
    figures, code = crossed.read_log(log)
    assert figures == {"low_ghz": 1.85, "step_min_pct": -0.02, "cpu_s": 250.0} and code == 0


def test_a_failed_run_keeps_its_exit_code(tmp_path):
    log = tmp_path / "eye_fast_hot_low.log"
    log.write_text("eye bench failed: no crossing\nexit = 1\n")
    figures, code = crossed.read_log(log)
    assert figures == {} and code == 1
    assert "- 1" in crossed.table([log]) and "none" in crossed.table([log])


def test_an_unfinished_run_is_refused(tmp_path):
    log = tmp_path / "deser_slow_cold.log"
    log.write_text("errors = 0\n")
    with pytest.raises(ValueError):
        crossed.read_log(log)
