"""ngspice runs of the command benches, on the corner and cells that signoff gives them."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# signoff's own start-up settings for its decks; a command bench's runs need the same
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# A failed measure keeps its old value and a missing vector only warns, so both fail the run.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|is not available|\bfailed!",
                   re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Corner:
    header: Path  # models, temperature, seed and vdd of the corner and sample
    netlist: Path  # the bench's cells, int1 as its extraction
    name: str
    vdd: float
    temp: float


def corner_from_environment(environment=None):
    """The corner of a command bench, from the files and values that signoff sets."""
    environment = os.environ if environment is None else environment
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = environment.get(key)
        if not value:
            raise RuntimeError(f"{key} is not set; run this through signoff")
        if not Path(value).is_file():
            raise RuntimeError(f"{key} names {value}, which does not exist")
        paths[key] = Path(value)
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"SIGNOFF_VDD and SIGNOFF_TEMP must be numbers ({error})") from error
    return Corner(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                  environment.get("SIGNOFF_CORNER", "?"), vdd, temp)


def header_at(corner, folder, temp=None):
    """The corner's header, or a copy of it at another temperature."""
    if temp is None:
        return corner.header
    text = corner.header.read_text()
    lines = [line for line in text.splitlines() if not line.strip().lower().startswith(".temp")]
    if len(lines) == len(text.splitlines()):
        raise RuntimeError(f"{corner.header} sets no temperature")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines + [f".temp {temp:g}"]) + "\n")
    return path


def upper_level(name):
    """A hand-written upper level of spice/, with $ROOT made absolute because ngspice does not expand it."""
    return (ROOT / "spice" / f"{name}.spice").read_text().replace("$ROOT", str(ROOT))


def run(deck, folder, name):
    """Run one deck in batch mode in its folder; returns the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if code != 0 or ERROR.search(text):
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {code}), see {log_path}")
    return usage.ru_utime + usage.ru_stime
