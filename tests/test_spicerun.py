import pytest

from kazrc import spicerun

HEADER = "* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int1 a b\n.ends int1\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.71",
            "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "ss_cold"}


def test_corner_comes_from_signoff(tmp_path):
    corner = spicerun.corner_from_environment(environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("ss_cold", 1.71, -40.0)


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_missing_signoff_input_raises(tmp_path, key):
    values = environment(tmp_path)
    del values[key]
    with pytest.raises(RuntimeError):
        spicerun.corner_from_environment(values)


def test_header_file_that_is_gone_raises(tmp_path):
    values = environment(tmp_path)
    values["SIGNOFF_HEADER"] = str(tmp_path / "nothing.spice")
    with pytest.raises(RuntimeError):
        spicerun.corner_from_environment(values)


def test_header_at_another_temperature_keeps_the_rest(tmp_path):
    corner = spicerun.corner_from_environment(environment(tmp_path))
    assert spicerun.header_at(corner, tmp_path) == corner.header
    work = tmp_path / "work"
    work.mkdir()
    text = spicerun.header_at(corner, work, temp=125).read_text()
    assert ".temp 125" in text and ".temp 27" not in text
    assert ".option seed=1" in text and ".param vdd=1.8" in text


def test_header_without_a_temperature_raises(tmp_path):
    values = environment(tmp_path)
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    corner = spicerun.corner_from_environment(values)
    with pytest.raises(RuntimeError):
        spicerun.header_at(corner, tmp_path, temp=125)


def test_upper_levels_have_no_root_variable_left():
    text = spicerun.upper_level("kazrc")
    assert "$ROOT" not in text and str(spicerun.ROOT / "build" / "calsar.vvp") in text


def test_failing_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        spicerun.run("broken deck\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n", tmp_path, "broken")


def test_deck_that_runs_returns_its_cpu_time(tmp_path):
    cpu = spicerun.run("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b) > b.txt\n.endc\n.end\n",
                       tmp_path, "divider")
    assert cpu >= 0.0
    assert "5.0000000000e-01" in (tmp_path / "b.txt").read_text()
