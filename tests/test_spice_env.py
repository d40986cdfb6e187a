"""Corner header read-back: the supply that the benches take from a header."""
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
