#!/usr/bin/env python3
"""Datasheet plots from a signoff run's folder (build/signoff/kazrc) and from the model."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_figures(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} not found")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# CALIBRATION CODE AGAINST CORNER
def calibration(run, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        figures = read_figures(run / "spec" / "cal" / corner / "post.log")
        errors = [figures[f"rc1_error_pct_c{code}"] for code in range(16)]
        found = int(figures["code_found"])
        line, = ax.plot(range(16), errors, marker=".", label=f"{corner}: code {found}")
        ax.plot(found, errors[found], "o", markersize=9, markerfacecolor="none", color=line.get_color())
    ax.axhspan(-8, 8, color="0.9", zorder=0)
    ax.axhline(0, color="0.5", linewidth=0.8)
    ax.set_xlabel("capacitor code")
    ax.set_ylabel("Rin·C1 against nominal (%)")
    ax.set_title("Calibration: RC of int1 at each code, code found circled", fontsize=10)
    ax.set_xticks(range(16))
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["calibration"])
    parser.add_argument("--run", type=Path, default=Path("build/signoff/kazrc"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if args.plot == "calibration":
        calibration(args.run, args.out)


if __name__ == "__main__":
    main()
