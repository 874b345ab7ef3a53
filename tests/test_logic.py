import math

import pytest

from kazrc import logic

FINISHED_LOGIC = """tau_trip_ns = 98.293
nominal_code = 6
{reports}cases = 205
cycles_max = 68
failures = {failures}
logic bench finished
"""

FINISHED_RESET = """{reports}checks = 1693
unknown_outputs = {unknown}
reset test finished
"""


def mutant(tmp_path, old, new):
    source = logic.CALSAR.read_text()
    assert source.count(old) == 1
    path = tmp_path / "calsar.sv"
    path.write_text(source.replace(old, new))
    return path


# READING WHAT THE BENCHES PRINT
def test_figures_are_read_by_name():
    text = FINISHED_LOGIC.format(reports="", failures=0)
    figures, reports = logic.read_bench("logic", text)
    assert figures == {"nominal_code": 6, "cases": 205, "cycles_max": 68, "failures": 0}
    assert reports == []


def test_failure_lines_must_match_the_count():
    two = "FAIL case 3, spread 0.71: code 0, expected 15\nFAIL case 4, spread 0.72: code 1, expected 15\n"
    figures, reports = logic.read_bench("logic", FINISHED_LOGIC.format(reports=two, failures=2))
    assert figures["failures"] == 2 and len(reports) == 2
    for failures in (0, 1, 3):
        with pytest.raises(ValueError):
            logic.read_bench("logic", FINISHED_LOGIC.format(reports=two, failures=failures))


def test_unknown_lines_must_agree_with_the_count():
    line = "UNKNOWN case 1, in reset, at 9.260 ns: code 1000 done 0 arm x read x run x\n"
    figures, _ = logic.read_bench("reset", FINISHED_RESET.format(reports=line, unknown=3))
    assert figures["unknown_outputs"] == 3
    for reports, unknown in ((line, 0), ("", 2), (line * 2, 1)):
        with pytest.raises(ValueError):
            logic.read_bench("reset", FINISHED_RESET.format(reports=reports, unknown=unknown))


@pytest.mark.parametrize("text", [
    "",
    FINISHED_LOGIC.format(reports="", failures=0).replace("logic bench finished\n", ""),
    FINISHED_LOGIC.format(reports="", failures=0).replace("cases = 205\n", ""),
    FINISHED_LOGIC.format(reports="", failures="x"),
    FINISHED_LOGIC.format(reports="", failures="0.5"),
    FINISHED_LOGIC.format(reports="", failures=-1),
    FINISHED_LOGIC.format(reports="", failures=0).replace("cases = 205", "cases = 0"),
    FINISHED_LOGIC.format(reports="", failures=0) + "failures = 0\n",
])
def test_garbled_logic_output_raises(text):
    with pytest.raises(ValueError):
        logic.read_bench("logic", text)


@pytest.mark.parametrize("text", [
    "",
    FINISHED_RESET.format(reports="", unknown=0).replace("reset test finished\n", ""),
    FINISHED_RESET.format(reports="", unknown=0).replace("checks = 1693", "checks = 0"),
    FINISHED_RESET.format(reports="", unknown="z"),
])
def test_garbled_reset_output_raises(text):
    with pytest.raises(ValueError):
        logic.read_bench("reset", text)


# THE BENCHES ON CALSAR AND ON SLIPS OF IT
def test_logic_bench_passes_calsar(tmp_path):
    figures, reports = logic.run("logic", tmp_path)
    assert figures["failures"] == 0 and reports == []
    assert figures["cycles_max"] == 68
    assert figures["cases"] > 200


def test_nominal_threshold_sits_half_a_step_above_nominal(tmp_path):
    logic.run("logic", tmp_path)
    text = (tmp_path / "logic.log").read_text()
    trip = 12 * 12.5 / math.log(1.15 / (1.15 - 0.900))
    assert f"tau_trip_ns = {trip:.3f}" in text
    assert f"tau_nominal_ns = {trip / (1 + 0.68 / 15 / 2):.3f}" in text
    assert "nominal_code = 6" in text


@pytest.mark.parametrize("old, new", [
    ("if (!det)", "if (det)"),                                         # kept bit on the wrong polarity
    ("CHARGE_CYCLES = 12", "CHARGE_CYCLES = 13"),                      # one cycle long
    ("posedge clk or negedge rst_n", "posedge clk"),                   # search reset only on an edge
    ("        default: ;", "        default: if (!det) state <= HOLD;"),  # a search after done
])
def test_logic_bench_fails_slips(tmp_path, old, new):
    figures, reports = logic.run("logic", tmp_path, calsar=mutant(tmp_path, old, new))
    assert figures["failures"] > 0
    assert len(reports) == figures["failures"]


def test_reset_test_passes_calsar(tmp_path):
    figures, reports = logic.run("reset", tmp_path)
    assert figures["unknown_outputs"] == 0 and reports == []
    assert figures["checks"] > 1000


@pytest.mark.parametrize("old, new", [
    ("      run  <= 1'b0;\n", ""),                                      # run left out of reset
    ("negedge clk or negedge rst_n", "negedge clk"),                    # falling-edge outputs reset only on an edge
    ("if (!det)\n            trial[bit_index] <= 1'b0;",
     "trial[bit_index] <= det;\n          if (1'b0) ;"),               # unknown det copied into the code
])
def test_reset_test_fails_slips(tmp_path, old, new):
    figures, reports = logic.run("reset", tmp_path, calsar=mutant(tmp_path, old, new))
    assert figures["unknown_outputs"] > 0
    assert reports


def test_bench_that_cannot_compile_raises(tmp_path):
    broken = mutant(tmp_path, "endmodule", "")
    with pytest.raises(RuntimeError):
        logic.run("logic", tmp_path, calsar=broken)
    with pytest.raises(RuntimeError):
        logic.run("reset", tmp_path, calsar=tmp_path / "missing.sv")
