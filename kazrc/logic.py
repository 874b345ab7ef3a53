"""The calibration logic's Icarus benches: compile, run, and read what they print."""

import os
import re
import subprocess
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CALSAR = ROOT / "rtl" / "calsar.sv"
REPLICA = ROOT / "model" / "replica.sv"

BENCHES = {
    "logic": {
        "sources": [CALSAR, REPLICA, ROOT / "benches" / "logic_tb.sv"],
        "figures": ("cases", "cycles_max", "failures", "nominal_code"),
        "finished": "logic bench finished",
        "marker": "FAIL ",
    },
    "reset": {
        "sources": [CALSAR, ROOT / "benches" / "reset_tb.sv"],
        "figures": ("checks", "unknown_outputs"),
        "finished": "reset test finished",
        "marker": "UNKNOWN ",
    },
}

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
UNKNOWN_LINE = re.compile(r"^UNKNOWN case (\d+), .*: code (\S+) done (\S+) arm (\S+) read (\S+) run (\S+)\s*$")
FAIL_LINE = re.compile(r"^FAIL case (\d+),")
OUTPUTS = ("code", "done", "arm", "read", "run")

# GATE-LEVEL MISSES
# Checks that fail on the routed netlist for a known reason. They still run and are printed,
# but the gate figures leave them out. outputs names the reset test's outputs that a miss
# covers; a logic bench miss covers its whole case.
Miss = namedtuple("Miss", "kind case outputs reason")

DET_UNKNOWN = ("each decision writes det into the bit under test, so the cell models make that bit x "
               "where RTL's if takes the else branch and keeps it; in hardware the bit is 0 or 1, "
               "and done, arm, read and run do not depend on det")

GATE_MISSES = (
    Miss("reset", 3, ("code",), f"det unknown (x): {DET_UNKNOWN}"),
    Miss("reset", 4, ("code",), f"det floating (z): {DET_UNKNOWN}"),
    Miss("reset", 5, ("code",), f"det unknown with a reset mid-search: {DET_UNKNOWN}"),
)

CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")


def read_figures(text, names):
    """Integer figures printed as 'name = N', each of the given names exactly once."""
    seen = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in seen:
            raise ValueError(f"{name} printed twice")
        try:
            seen[name] = int(value)
        except ValueError as error:
            raise ValueError(f"{name} is not a whole number: {value!r}") from error
    missing = [name for name in names if name not in seen]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return seen


def read_bench(kind, text):
    """The figures of a finished bench, checked against its own report lines."""
    bench = BENCHES[kind]
    if bench["finished"] not in text:
        raise ValueError(f"{kind} bench did not finish")
    figures = read_figures(text, bench["figures"])
    for name, value in figures.items():
        if value < 0:
            raise ValueError(f"{name} is negative: {value}")
    reports = [line for line in text.splitlines() if line.startswith(bench["marker"])]

    if kind == "logic":
        if figures["cases"] == 0:
            raise ValueError("logic bench ran no case")
        if len(reports) != figures["failures"]:
            raise ValueError(f"{len(reports)} failure lines against failures = {figures['failures']}")
    else:
        if figures["checks"] == 0:
            raise ValueError("reset test made no check")
        # unknown_outputs counts bits, and one line can report several
        if bool(reports) != bool(figures["unknown_outputs"]) or len(reports) > figures["unknown_outputs"]:
            raise ValueError(f"{len(reports)} unknown lines against unknown_outputs = "
                             f"{figures['unknown_outputs']}")
    return figures, reports


def cell_models():
    """The kit's functional Verilog models of the sky130_fd_sc_hd cells."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / name for name in CELL_MODELS]


def run(kind, folder, calsar=CALSAR, gates=False):
    """Compiles calsar and the bench in the folder, runs it, and returns its figures and reports.

    With gates, calsar is a routed netlist and compiles with the kit's functional cell models.
    """
    bench = BENCHES[kind]
    sources = [calsar if source == CALSAR else source for source in bench["sources"]]
    options = []
    if gates:
        sources = cell_models() + sources
        options = list(GATE_DEFINES)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{kind}.vvp"
    log = folder / f"{kind}.log"

    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}; see {log}")
    return read_bench(kind, simulated.stdout)


def unknown_bits(line):
    """Unknown bits of one reset test report line, by output."""
    match = UNKNOWN_LINE.match(line)
    if not match:
        raise ValueError(f"unreadable unknown line: {line!r}")
    return {name: sum(bit not in "01" for bit in value)
            for name, value in zip(OUTPUTS, match.groups()[1:])}, int(match.group(1))


def split_misses(kind, figures, reports, misses=GATE_MISSES):
    """The bench's count less the listed misses.

    Returns (counted, lines, taken): counted is the failures or unknown output bits left, lines
    the report lines that hold them, and taken a (miss, count, lines) for each listed miss.
    """
    listed = [miss for miss in misses if miss.kind == kind]
    taken = {miss: [0, []] for miss in listed}
    counted = 0
    lines = []
    for line in reports:
        if kind == "logic":
            match = FAIL_LINE.match(line)
            case = int(match.group(1)) if match else None
            bits = {None: 1}
        else:
            bits, case = unknown_bits(line)
        left = sum(bits.values())
        for miss in listed:
            if miss.case == case:
                count = left if kind == "logic" else sum(bits[name] for name in miss.outputs)
                if count:
                    taken[miss][0] += count
                    taken[miss][1].append(line)
                    left -= count
        counted += left
        if left:
            lines.append(line)
    total = counted + sum(count for count, _ in taken.values())
    figure = "failures" if kind == "logic" else "unknown_outputs"
    if total != figures[figure]:
        raise ValueError(f"report lines add up to {total} against {figure} = {figures[figure]}")
    return counted, lines, [(miss, count, miss_lines) for miss, (count, miss_lines) in taken.items()]


def gate_report(kind, folder, netlist):
    """Runs a bench on a routed netlist and returns the lines to print: the reports that count,
    the gate figures, and each listed miss with its count, first report and reason."""
    figures, reports = run(kind, folder, calsar=netlist, gates=True)
    counted, lines, misses = split_misses(kind, figures, reports)
    listed = sum(count for _, count, _ in misses)
    if kind == "logic":
        unit = "failures"
        lines += [f"gate_cases = {figures['cases']}", f"gate_failures = {counted}",
                  f"gate_listed_failures = {listed}"]
    else:
        unit = "unknown bits"
        lines += [f"gate_checks = {figures['checks']}", f"gate_unknown_outputs = {counted}",
                  f"gate_listed_unknown_outputs = {listed}"]
    for miss, count, miss_lines in misses:
        where = f"{kind} case {miss.case}" + (f" {'/'.join(miss.outputs)}" if miss.outputs else "")
        state = f"{count} {unit}" if count else "passes on gates, so it can come off the list"
        lines.append(f"MISS {where}: {state}; {miss.reason}")
        if miss_lines:
            lines.append(f"  first: {miss_lines[0]}")
    return lines
