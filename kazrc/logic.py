"""The calibration logic's Icarus benches: compile, run, and read what they print."""

import re
import subprocess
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


def run(kind, folder, calsar=CALSAR):
    """Compiles calsar and the bench in the folder, runs it, and returns its figures and reports."""
    bench = BENCHES[kind]
    sources = [calsar if source == CALSAR else source for source in bench["sources"]]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{kind}.vvp"
    log = folder / f"{kind}.log"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}; see {log}")
    return read_bench(kind, simulated.stdout)
