import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kazrc import logic

CASES = Path(__file__).resolve().parent / "cases"
SLIP_PATCHES = sorted(CASES.glob("calsar_*.patch"))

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


def patched(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.CALSAR, copy / "rtl" / "calsar.sv")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy / "rtl" / "calsar.sv"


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


# Slips that leave the code and done's time alone, so only the sequence and run checks see them.
def test_every_slip_patch_is_a_marked_test_bug():
    assert [patch.name for patch in SLIP_PATCHES] == [
        "calsar_arm_held_through_decision.patch",
        "calsar_hold_cycle_short.patch",
        "calsar_run_cycle_early.patch",
        "calsar_run_held_high.patch",
    ]
    for patch in SLIP_PATCHES:
        assert patch.read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("patch", SLIP_PATCHES, ids=lambda patch: patch.stem)
def test_logic_bench_fails_slip_patches(tmp_path, patch):
    calsar = patched(tmp_path, patch)
    assert calsar.read_text() != logic.CALSAR.read_text()
    figures, reports = logic.run("logic", tmp_path / "run", calsar=calsar)
    assert figures["failures"] >= figures["cases"]
    assert len(reports) == figures["failures"]
    assert all("run high before done" in line or "edge" in line for line in reports)


def test_reset_test_passes_calsar(tmp_path):
    figures, reports = logic.run("reset", tmp_path)
    assert figures["unknown_outputs"] == 0 and reports == []
    assert figures["checks"] > 1000


@pytest.mark.parametrize("old, new", [
    ("      run  <= 1'b0;\n", ""),                                      # run left out of reset
    ("negedge clk or negedge rst_n", "negedge clk"),                    # falling-edge outputs reset only on an edge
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


# GATES
UNKNOWN_LINES = [
    "UNKNOWN case 3, after release, at 257.250 ns: code x100 done 0 arm 0 read 0 run 0",
    "UNKNOWN case 3, after release, at 894.750 ns: code xxxx done 1 arm x read 0 run 0",
    "UNKNOWN case 0, after release, at 20.000 ns: code 1000 done x arm 0 read 0 run z",
]


def test_listed_misses_take_only_their_outputs():
    figures = {"checks": 1693, "unknown_outputs": 8}
    counted, lines, misses = logic.split_misses("reset", figures, UNKNOWN_LINES)
    assert counted == 3  # arm in case 3, done and run in case 0
    assert lines == UNKNOWN_LINES[1:]
    taken = {miss.case: (count, lines) for miss, count, lines in misses}
    assert taken[3] == (5, UNKNOWN_LINES[:2])
    assert taken[4] == (0, []) and taken[5] == (0, [])


def test_unknown_lines_must_add_up_on_gates():
    with pytest.raises(ValueError):
        logic.split_misses("reset", {"checks": 1693, "unknown_outputs": 7}, UNKNOWN_LINES)
    with pytest.raises(ValueError):
        logic.split_misses("reset", {"checks": 1693, "unknown_outputs": 1}, ["UNKNOWN case 3: code x"])


def test_logic_misses_take_whole_cases():
    miss = logic.Miss("logic", 7, (), "a reason")
    reports = ["FAIL case 7, spread 1.0: code 3, expected 4", "FAIL case 8, spread 1.1: code 3, expected 4",
               "FAIL coverage: code 9 never found"]
    counted, lines, misses = logic.split_misses("logic", {"failures": 3}, reports, misses=(miss,))
    assert counted == 2 and lines == reports[1:]
    assert misses == [(miss, 1, reports[:1])]
    with pytest.raises(ValueError):
        logic.split_misses("logic", {"failures": 2}, reports, misses=(miss,))


# A netlist from plain Yosys stands in for the flow's, which only the flow bench has.
def test_benches_on_gates_keep_only_listed_misses(tmp_path):
    liberty = logic.cell_models()[0].parent.parent / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    netlist = tmp_path / "calsar_gates.v"
    subprocess.run(["yosys", "-q", "-p",
                    f"read_verilog -sv {logic.CALSAR}; synth -top calsar -flatten; "
                    f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
                    f"write_verilog -noattr {netlist}"], check=True, capture_output=True)
    assert "sky130_fd_sc_hd__" in netlist.read_text()

    text = "\n".join(logic.gate_report("logic", tmp_path / "logic", netlist))
    assert "gate_failures = 0" in text and "gate_cases = 205" in text

    lines = logic.gate_report("reset", tmp_path / "reset", netlist)
    assert "gate_unknown_outputs = 0" in lines
    missed = [line for line in lines if line.startswith("MISS ")]
    assert len(missed) == len(logic.GATE_MISSES)
    assert all("unknown bits" in line for line in missed)
