#!/usr/bin/env python3
"""Each block's shortest bench at the corners where the specification's ranges cross."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/outside.toml"
OUT = ROOT / "build" / "crossings"
CORNERS = ("ss_cold_rc_high", "ff_hot_low_supply", "ss_hot_rc_low", "ff_cold_rc_high")
VDD = {"ss_cold_rc_high": 1.71, "ff_hot_low_supply": 1.71, "ss_hot_rc_low": 1.71,
       "ff_cold_rc_high": 1.89}

# bench, extra arguments, post script, figures kept, and the limit each is held to
BENCHES = {
    "loop1": (["--at", "code=0,15"], None,
              {"pm_deg": (">=", 55), "cm_pm_deg": (">=", 45)}),
    "loop2": (["--at", "code=0,15"], None,
              {"pm_deg": (">=", 55), "cm_pm_deg": (">=", 45)}),
    "headroom": ([], None, {"sat_margin_v": (">=", 0.1), "gbw_mhz": (">=", 300),
                            "swing_margin_v": (">=", 0.0), "gain_db": (None, None)}),
    "noise": ([], None, {"inoise_uvrms": ("<=", 70)}),
    "startup": ([], None, {"settle_us": ("<=", 2), "ibias_ua": (None, None)}),
    "codes": ([], "benches/codes_post.py", {"monotonic": (">=", 1)}),
    "quant": ([], None, {"bubble_max": ("<=", 0), "thr_err_max": ("<=", 0.0357)}),
    "cal": ([], "benches/cal_post.py", {"code_found": (None, None), "code_expected": (None, None),
                                        "rc_error_pct": ("<=", 8), "cycles": ("<=", 128)}),
    "tran": ([], "benches/tran_post.py", {"sndr_db": (">=", 60), "v2_peak_mv": (None, None),
                                          "dac_violations": ("<=", 0)}),
}
NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def figures_of(text):
    return {m.group(1): float(m.group(2)) for m in map(NUMBER.match, text.splitlines()) if m}


def run(bench, corner):
    extra, post, _ = BENCHES[bench]
    out = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out)] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    runs = sorted(out.glob(f"spec/{bench}/{corner}*/run.log"))
    if not runs:
        return bench, corner, [("", {}, f"no run ({result.stdout.strip()[-200:]})")]
    found = []
    for log in runs:
        values = figures_of(log.read_text(errors="replace"))
        note = ""
        if post and (log.parent / "post.log").exists():
            values.update(figures_of((log.parent / "post.log").read_text(errors="replace")))
        elif post:
            env = dict(os.environ, SIGNOFF_DIR=str(log.parent), SIGNOFF_CORNER=corner,
                       SIGNOFF_VDD=str(VDD[corner]))
            done = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=env,
                                  capture_output=True, text=True)
            values.update(figures_of(done.stdout))
            if done.returncode != 0:
                note = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["post failed"]
                note = note[0]
        found.append((log.parent.name, values, note))
    return bench, corner, found


def verdict(value, rule):
    sense, limit = rule
    if value is None:
        return "not printed"
    if sense == ">=":
        return "" if value >= limit else "MISSES"
    if sense == "<=":
        return "" if value <= limit else "MISSES"
    return ""


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    benches = sys.argv[1:] or list(BENCHES)
    jobs = [(bench, corner) for bench in benches for corner in CORNERS]
    workers = int(os.environ.get("KAZRC_JOBS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    lines, misses = [], 0
    for bench, corner, found in results:
        for where, values, note in found:
            for name, rule in BENCHES[bench][2].items():
                value = values.get(name)
                mark = verdict(value, rule)
                misses += mark != ""
                shown = "-" if value is None else f"{value:.4g}"
                lines.append(f"{bench:<9} {where:<24} {name:<16} {shown:>10}  {mark}")
            if note:
                misses += 1
                lines.append(f"{bench:<9} {where:<24} post: {note}")
    lines.append(f"misses = {misses}")
    (OUT / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
