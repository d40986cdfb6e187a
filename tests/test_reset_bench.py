import pytest

from scripts import reset_bench

CASES = reset_bench.ROOT / "tests" / "cases"


def test_log_with_two_unknown_bits():
    result = reset_bench.read_log(CASES / "reset_log_two_unknown.txt")
    assert result["checked_bits"] == 144
    assert result["unknown"] == ["fine[3]", "reg_rdata[0]"]


def test_clean_log_gives_zero():
    text = (CASES / "reset_log_two_unknown.txt").read_text()
    clean = "\n".join(line for line in text.splitlines() if not line.startswith("UNKNOWN "))
    result = reset_bench.parse_log(clean.replace("UNKNOWN_BITS 2", "UNKNOWN_BITS 0"))
    assert result["unknown"] == [] and result["checked_bits"] == 144


@pytest.mark.parametrize("name", ["reset_log_stopped_early.txt", "reset_log_garbled.txt"])
def test_bad_log_fails(name):
    with pytest.raises(reset_bench.LogError):
        reset_bench.parse_log((CASES / name).read_text())


def test_empty_log_and_missing_file_fail(tmp_path):
    with pytest.raises(reset_bench.LogError):
        reset_bench.parse_log("")
    with pytest.raises(reset_bench.LogError):
        reset_bench.read_log(tmp_path / "reset_running.log")
    (tmp_path / "binary.log").write_bytes(b"\xff\xfe RESET_TEST_DONE")
    with pytest.raises(reset_bench.LogError):
        reset_bench.read_log(tmp_path / "binary.log")


def test_count_must_match_the_listed_bits():
    text = (CASES / "reset_log_two_unknown.txt").read_text().replace("UNKNOWN_BITS 2", "UNKNOWN_BITS 1")
    with pytest.raises(reset_bench.LogError):
        reset_bench.parse_log(text)


def test_runs_are_combined_by_union_and_least_checked():
    running = {"checked_bits": 144, "unknown": ["fine[3]", "fail"], "checks": 10}
    stopped = {"checked_bits": 140, "unknown": ["fail", "band[0]"], "checks": 10}
    for results in ([running, stopped], [stopped, running]):
        combined = reset_bench.combine(results)
        assert combined["unknown_bits"] == 3 and combined["checked_bits"] == 140
    with pytest.raises(reset_bench.LogError):
        reset_bench.combine([])


def test_main_fails_when_the_run_stops_early(tmp_path, monkeypatch, capsys):
    def stopped(out):
        raise reset_bench.LogError("the reset test did not run to its end")
    monkeypatch.setattr(reset_bench, "run", stopped)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["reset_bench.py"])
    assert reset_bench.main() == 1
    assert "unknown_bits" not in capsys.readouterr().out
