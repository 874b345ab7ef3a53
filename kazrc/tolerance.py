"""Simulator settings of the whole-IP benches against a tight run: v2 at the sampling instants."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kazrc import invariants, stimulus

ROOT = Path(__file__).resolve().parents[1]
TS = 12.5e-9
CYCLES = 64  # compared after done
LIMIT = 5e-3  # V, largest v2 deviation allowed before the first differing code
REFERENCE = ["option reltol=1e-4"]
REFERENCE_STEP = "0.5n"  # the tight run's largest time step
SAME_SETTINGS = [ROOT / "benches" / "power.sp"]  # whole-IP decks that run with the tran deck's settings
SETTING = re.compile(r"^\s*(set\s+xtrtol\b|option\s+(gminsteps|reltol)\b)", re.IGNORECASE)
NAMES = ["done", "code0", "code1", "code2", "code3"] + [f"dout{k}" for k in range(7)] + ["v2", "clkd"] + \
    [f"u{k}" for k in range(7)]
CLOCK = {"cycles": 1200, "jitter_ps": 5, "seed": 2002}  # the tran bench's clock, as the Makefile writes it


def deck_settings(deck):
    """The simulator setting lines of a deck's control block."""
    return [line.strip() for line in deck.splitlines() if SETTING.match(line)]


# The flash's output latches and the DAC latches hold their power-up state until done, and each
# run's operating point picks that state by its own path (a .nodeset does not hold it), so every
# run starts from code 0, held by .ic while the operating point is found.
POWER_UP = [".ic " + " ".join(f"v(xdut.q{k})=0 v(xdut.xquant.qb{k})=1.8 v(xdut.xdac.xunit{k}.a)=0"
                                   for k in range(7))]


def tran_step(deck):
    """The time step of a deck's tran line, which is also its largest internal step."""
    lines = [line.split() for line in deck.splitlines() if line.strip().startswith("tran ")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise ValueError("the deck needs exactly one tran line of the form 'tran STEP STOP'")
    return lines[0][1]


def variant(deck, settings, stop, step=None):
    """The deck with its own settings replaced, absolute paths, and a shorter run."""
    lines = [line for line in deck.splitlines() if not SETTING.match(line)]
    out = []
    for line in lines:
        if line.startswith(".include $ROOT/"):
            # ngspice does not expand $ROOT, which the upper levels use for d_cosim too
            path = Path(line.split()[1].replace("$ROOT", str(ROOT)))
            out.append(path.read_text().replace("$ROOT", str(ROOT)))
            continue
        if line.startswith(".include build/"):
            line = f".include {ROOT}/{line.split()[1]}"
        if line.strip().lower() == ".control":
            out.extend(POWER_UP)
        if line.strip().startswith("tran "):
            words = line.split()
            if len(words) != 3:
                raise ValueError(f"unexpected tran line {line!r}")
            out.extend(settings)
            line = f"tran {step or words[1]} {stop:.4g}"
        out.append(line)
    if not any(line.startswith("tran ") for line in out):
        raise ValueError("the deck has no tran line")
    return "\n".join(out) + "\n"


@dataclass
class Run:
    name: str
    settings: list
    cpu_s: float = 0.0
    time: np.ndarray = None
    wave: dict = None
    step: str = None


def simulate(run, deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text()
    if process.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{run.name}: ngspice failed, see {folder / 'run.log'}")
    run.time, run.wave = invariants.read_wrdata(folder / "tran.txt", NAMES)
    return run


def sampling_instants():
    edges = stimulus.clock_edges(CLOCK["cycles"], CLOCK["jitter_ps"] * 1e-12, CLOCK["seed"])
    return edges[0::2]


@dataclass
class Comparison:
    code: int
    done_ns: float
    first_differing: int  # cycle after done whose decision first differs, -1 when none
    worst_mv: float


def compare(reference, candidate, vdd=1.8, cycles=CYCLES):
    """v2 of both runs at each sampling instant after done, up to the first differing output code."""
    results = []
    for run in (reference, candidate):
        done = invariants.first_crossing(run.time, run.wave["done"], 0.5 * vdd)
        if done is None:
            raise ValueError(f"{run.name}: done never rose")
        code = invariants.word(run.time, [run.wave[f"code{k}"] for k in range(4)], vdd, done + 2e-9)
        results.append((done, code))
    (done, code), (done_c, code_c) = results
    if code != code_c or abs(done - done_c) > 0.5 * TS:
        raise ValueError(f"calibration differs: code {code} at {done:.4g} s against {code_c} at {done_c:.4g} s")

    instants = sampling_instants()
    instants = instants[instants > done][:cycles + 1]
    if instants.size < cycles + 1 or min(reference.time[-1], candidate.time[-1]) < instants[-1]:
        raise ValueError("the runs end before the compared slice")

    def codes(run):
        # the code on dout at each edge was decided at the edge before
        return sum((np.interp(instants, run.time, run.wave[f"dout{k}"]) > 0.5 * vdd).astype(int) for k in range(7))

    # the code read at instant k was decided at instant k - 1
    differ = np.nonzero(codes(reference)[1:] != codes(candidate)[1:])[0]
    first = int(differ[0]) if differ.size else -1
    sampled = instants[:first + 1] if first >= 0 else instants[:cycles]
    deviation = np.abs(np.interp(sampled, reference.time, reference.wave["v2"])
                       - np.interp(sampled, candidate.time, candidate.wave["v2"]))
    return Comparison(code, 1e9 * done, first, 1e3 * float(np.max(deviation)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "tran.sp"))
    parser.add_argument("--out", default=str(ROOT / "build" / "tolerance"))
    parser.add_argument("--stop", type=float, default=1.9e-6, help="end of each run, s")
    parser.add_argument("--extra", action="append", default=[],
                        help="another candidate, its setting lines joined by ';', 'step 1n' for its tran step")
    args = parser.parse_args(argv)

    deck = Path(args.deck).read_text()
    for other in SAME_SETTINGS:
        text = other.read_text()
        if deck_settings(text) != deck_settings(deck) or tran_step(text) != tran_step(deck):
            raise SystemExit(f"{other.name} does not hold the settings of {Path(args.deck).name}")
    runs = [Run("reference", REFERENCE, step=REFERENCE_STEP), Run("deck", deck_settings(deck), step=tran_step(deck))]
    for number, extra in enumerate(args.extra, start=1):
        parts = [part.strip() for part in extra.split(";") if part.strip()]
        steps = [part.split()[1] for part in parts if part.startswith("step ")]
        settings = [part for part in parts if not part.startswith("step ")]
        runs.append(Run(f"extra{number}", settings, step=steps[-1] if steps else tran_step(deck)))
    if len(runs) > 3:
        raise SystemExit("at most three runs at a time")
    out = Path(args.out)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(simulate, run, variant(deck, run.settings, args.stop, run.step), out / run.name) for run in runs]
        for job in jobs:
            job.result()

    lines = [f"tolerance of {Path(args.deck).name} at tt: v2 at {CYCLES} sampling instants after done "
             f"against reltol 1e-4, limit {1e3 * LIMIT:.0f} mV",
             f"{'run':10} {'cpu_min':>8} {'worst_mv':>9} {'first_diff':>10}  settings"]
    status = 0
    for run in runs:
        if run is runs[0]:
            lines.append(f"{run.name:10} {run.cpu_s / 60:8.2f} {'':>9} {'':>10}  {'; '.join(run.settings + ['step ' + run.step])}")
            continue
        try:
            result = compare(runs[0], run)
        except ValueError as error:
            if run.name == "deck":
                status = 1
            lines.append(f"{run.name:10} {run.cpu_s / 60:8.2f} {'':>9} {'':>10}  {'; '.join(run.settings + ['step ' + run.step])}  "
                         f"FAIL ({error})")
            continue
        verdict = "pass" if result.worst_mv <= 1e3 * LIMIT else "FAIL"
        if verdict != "pass" and run.name == "deck":
            status = 1
        first = "none" if result.first_differing < 0 else str(result.first_differing)
        lines.append(f"{run.name:10} {run.cpu_s / 60:8.2f} {result.worst_mv:9.3f} {first:>10}  "
                     f"{'; '.join(run.settings + ['step ' + run.step])}  {verdict} (code {result.code}, done {result.done_ns:.1f} ns)")
    report = "\n".join(lines) + "\n"
    (out / "report.txt").write_text(report)
    print(report, end="")
    return status


if __name__ == "__main__":
    sys.exit(main())
