"""Corner header read-back: the supply that the benches take from a header."""
import sys

import pytest

from scripts import spice_env


def test_header_vdd_reads_each_corner(tmp_path):
    for name, expected in (("ss", 0.665), ("ff", 0.735)):
        path = tmp_path / f"{name}.spice"
        path.write_text(spice_env.header(name))
        assert spice_env.header_vdd(path) == pytest.approx(expected, abs=1e-9)


def test_header_vdd_takes_the_param_line_only(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* vdd=9\n.param res_scale=1.0\n.param vdd=0.7\n.param vdd_other=2\n")
    assert spice_env.header_vdd(path) == pytest.approx(0.7)


@pytest.mark.parametrize("text", ["* no supply here\n", ".param vdd=\n", ".param vdd=high\n"])
def test_header_vdd_refuses_a_header_without_a_supply(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        spice_env.header_vdd(path)


def test_header_vdd_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice_env.header_vdd(tmp_path / "absent.spice")


def signoff_env(**changes):
    environ = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "105", "SIGNOFF_VDD": "0.665",
               "SIGNOFF_RES_SCALE": "1.15", "SIGNOFF_CAP_SCALE": "1.15", "SIGNOFF_WIRE_SCALE": "1.0"}
    environ.update(changes)
    return environ


def test_check_corner_accepts_the_matching_corner(tmp_path, capsys):
    path = tmp_path / "header.spice"
    path.write_text(spice_env.header("ss"))
    found = spice_env.check_corner(path, signoff_env())
    assert found["model"] == "7nm_SS.pm" and found["temp"] == 105 and found["cap_scale"] == 1.15
    assert "model 7nm_SS.pm, temp 105 C, vdd 0.665 V" in capsys.readouterr().out


@pytest.mark.parametrize("change", [{"SIGNOFF_PROCESS": "ff"}, {"SIGNOFF_TEMP": "-40"},
                                    {"SIGNOFF_VDD": "0.7"}, {"SIGNOFF_RES_SCALE": "0.85"},
                                    {"SIGNOFF_CAP_SCALE": "1.0"}, {"SIGNOFF_WIRE_SCALE": "2"},
                                    {"SIGNOFF_WIRE_SCALE": "garbled"}])
def test_check_corner_refuses_each_disagreement(tmp_path, change):
    path = tmp_path / "header.spice"
    path.write_text(spice_env.header("ss"))
    with pytest.raises(ValueError):
        spice_env.check_corner(path, signoff_env(**change))


def test_check_corner_reads_a_temperature_override(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(spice_env.header("ss", temp=-40))
    assert spice_env.check_corner(path, signoff_env(SIGNOFF_TEMP="-40"))["temp"] == -40


def test_check_corner_refuses_a_header_without_a_scale(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(spice_env.header("tt").replace(".param wire_scale=1.0\n", ""))
    with pytest.raises(ValueError):
        spice_env.check_corner(path, {})


def test_crossed_corner_headers_carry_their_own_supply_and_passives(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(spice_env.header("fast_hot_low"))
    found = spice_env.header_corner(path)
    assert found == {"model": "7nm_FF.pm", "temp": 105.0, "vdd": 0.665, "res_scale": 0.85,
                     "cap_scale": 0.85, "wire_scale": 1.0}
    path.write_text(spice_env.header("slow_fast_passives"))
    found = spice_env.header_corner(path)
    assert (found["model"], found["res_scale"], found["cap_scale"]) == ("7nm_SS.pm", 0.85, 0.85)


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError):
        spice_env.header("nokit")


def test_run_counted_reads_the_child_cpu(tmp_path):
    burn = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
    code, seconds = spice_env.run_counted([sys.executable, "-c", burn], tmp_path, tmp_path / "a.log")
    assert code == 0 and 0.35 < seconds < 0.8
    code, seconds = spice_env.run_counted([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path,
                                          tmp_path / "b.log")
    assert code == 3 and seconds < 0.35


def test_run_counted_fails_on_a_missing_program(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice_env.run_counted([str(tmp_path / "absent")], tmp_path, tmp_path / "c.log")


def test_bench_files_take_signoffs_paths_under_signoff(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    found = spice_env.bench_files("tt", None, tmp_path / "ignored", ["sampler"])
    assert found == (tmp_path / "signoff_dir", tmp_path / "signoff_header", tmp_path / "signoff_netlist")
    assert not (tmp_path / "ignored").exists()


def test_bench_files_write_the_named_corner_by_hand(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run_dir, header, netlist = spice_env.bench_files("ss", -40, tmp_path / "run", ["sampler", "trim_dac"])
    assert run_dir == (tmp_path / "run").resolve()
    found = spice_env.header_corner(header)
    assert (found["model"], found["temp"], found["vdd"]) == ("7nm_SS.pm", -40.0, 0.665)
    lines = netlist.read_text().splitlines()
    assert [line.rsplit("/", 1)[1] for line in lines] == ['sampler.sp"', 'trim_dac.sp"']


def test_bench_files_need_a_folder_by_hand(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        spice_env.bench_files("tt", None, None, ["sampler"])
