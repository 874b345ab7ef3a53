#!/usr/bin/env python3
"""Warm-up on transistors at the tt process: calibrate at one end of the temperature range,
then convert at the other end with that code held."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/outside.toml"
OUT = ROOT / "build" / "warmup"
OTHER = {"tt_cold": "tt_hot", "tt_hot": "tt_cold"}  # calibration corner -> conversion corner
FIGURES = ("sndr_db", "v2_peak_mv", "dac_violations", "done_cycles")


def signoff_sim(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(OUT / f"{bench}_{corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (OUT / f"{bench}_{corner}.log").write_text(text)
    if result.returncode != 0 or "Error" in text:
        raise SystemExit(f"warmup: {bench} at {corner} failed; see {OUT}/{bench}_{corner}.log")
    return text


def figure(text, name, bench, corner):
    match = re.search(rf"\b{name}=(-?[0-9.eE+-]+)", text)
    if match is None:
        raise SystemExit(f"warmup: {bench} at {corner} printed no {name}")
    return float(match.group(1))


def held_deck(code, conversion):
    """The tran deck with calsar's search kept and the other run's code held after done."""
    side = "hot" if conversion == "tt_hot" else "cold"
    vvp = OUT / f"hold_{side}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "warmup_hold", f"-Pwarmup_hold.HELD={code}",
                    "-o", str(vvp), str(ROOT / "benches/warmup_hold.sv"),
                    str(ROOT / "rtl/calsar.sv")], check=True)
    top = (ROOT / "spice/kazrc.spice").read_text()
    if top.count("$ROOT/build/calsar.vvp") != 1:
        raise SystemExit("warmup: spice/kazrc.spice no longer names build/calsar.vvp once")
    held = OUT / f"kazrc_held_{side}.spice"
    held.write_text(top.replace("$ROOT/build/calsar.vvp", f"$ROOT/build/warmup/{vvp.name}"))
    deck = (ROOT / "benches/tran.sp").read_text()
    if deck.count(".include $ROOT/spice/kazrc.spice") != 1:
        raise SystemExit("warmup: benches/tran.sp no longer includes spice/kazrc.spice once")
    deck = deck.replace(".include $ROOT/spice/kazrc.spice",
                        f".include $ROOT/build/warmup/{held.name}")
    deck = deck.replace("kazrc whole-IP conversion bench",
                        f"kazrc warm-up conversion, code {code} held from the other temperature", 1)
    (OUT / f"warmup_{side}.sp").write_text(deck)
    return f"warmup_{side}"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibrations = dict(zip(OTHER, pool.map(lambda corner: signoff_sim("cal", corner), OTHER)))
    codes = {corner: int(figure(text, "code_found", "cal", corner))
             for corner, text in calibrations.items()}
    errors = {corner: figure(text, "rc_error_pct", "cal", corner)
              for corner, text in calibrations.items()}

    runs = [(held_deck(codes[corner], OTHER[corner]), OTHER[corner]) for corner in OTHER]
    with ThreadPoolExecutor(max_workers=2) as pool:
        conversions = list(pool.map(lambda run: signoff_sim(*run), runs))

    lines = ["calibrated  code  rc_error_pct  converted  " + "  ".join(FIGURES)]
    worst = None
    for (bench, corner), text, calibrated in zip(runs, conversions, OTHER):
        values = [figure(text, name, bench, corner) for name in FIGURES]
        worst = values[0] if worst is None else min(worst, values[0])
        lines.append(f"{calibrated:<11} {codes[calibrated]:>4}  {errors[calibrated]:>12.2f}  "
                     f"{corner:<9}  " + "  ".join(f"{value:g}" for value in values))
    lines.append(f"worst_sndr_db = {worst:.2f}")
    (OUT / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst >= 60.0 else 1


if __name__ == "__main__":
    sys.exit(main())
