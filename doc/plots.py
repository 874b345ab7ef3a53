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


# MODEL: SPECTRUM, SNDR AGAINST LEVEL, SNR AGAINST JITTER
JITTERS_PS = [1, 2, 5, 10, 20, 50, 100, 150, 200]
MODEL_CYCLES = 16384
MODEL_SEED = 4004  # every point's dT sequence and the tone's start


def model_spectrum(out, work):
    from kazrc import model
    params = model.nominal_params()
    cycles = 65536
    record, result, frequency, tone_bin = model.convert_tone(params, cycles, 5e-12, MODEL_SEED,
                                                             workdir=work / "spectrum")
    model.plot_spectrum(record.levels()[model.SETTLE:], result, frequency, out,
                        f"model, nominal parameters, {cycles} cycles, tone bin {tone_bin}, 5 ps rms jitter")
    print(f"{out}: SNDR {result.sndr_db:.2f} dB, code {record.code}")


def level(run, out):
    """SNDR against level as the dynamic-range bench printed it at tt."""
    from kazrc import dynamic_range
    figures = read_figures(run / "spec" / "dynamic_range" / "tt" / "command.log")
    levels = list(dynamic_range.LEVELS_DBFS)
    sndr = [figures[f"sndr_{'m' if dbfs < 0 else ''}{abs(dbfs):g}dbfs_db"] for dbfs in levels]
    found = dynamic_range.dynamic_range(levels, sndr)
    if abs(found.range_db - figures["dynamic_range_db"]) > 0.01:
        raise ValueError(f"the bench printed {figures['dynamic_range_db']} dB, the figures give {found.range_db:.2f}")
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(levels, sndr, marker="o")
    ax.axhline(0, color="0.5", linewidth=0.8)
    ax.axhline(60, color="0.5", linestyle=":")
    ax.annotate("", xy=(found.peak_dbfs, 3), xytext=(found.zero_dbfs, 3),
                arrowprops={"arrowstyle": "<->", "color": "0.3"})
    ax.text(0.5 * (found.peak_dbfs + found.zero_dbfs), 5, f"dynamic range {found.range_db:.1f} dB",
            ha="center", fontsize=8)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR in 2 MHz (dB)")
    ax.set_title(f"Model at tt with circuit noise: {int(figures['record_cycles'])} cycles a point, "
                 f"tone bin {int(figures['tone_bin'])}, 5 ps rms jitter", fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def jitter_plot(out, work):
    from kazrc import jitter, loop, model
    params = model.nominal_params()
    psi = jitter.psi_eigen(loop.ntf_from_coefficients(loop.DESIGN))
    record, free, frequency, tone_bin = model.convert_tone(params, MODEL_CYCLES, 0.0, MODEL_SEED,
                                                           workdir=work / "free")
    measured, predicted = [], []
    for ps in JITTERS_PS:
        record, result, _, _ = model.convert_tone(params, MODEL_CYCLES, ps * 1e-12, MODEL_SEED,
                                                  workdir=work / f"j{ps}")
        measured.append(result.sndr_db)
        predicted.append(jitter.predicted_snr_db(ps * 1e-12, psi, free.amplitude, frequency,
                                                 free.noise_power))
        print(f"{ps} ps: model {measured[-1]:.2f} dB, prediction {predicted[-1]:.2f} dB")
    dense = np.logspace(0, np.log10(200), 60)
    curve = [jitter.predicted_snr_db(s * 1e-12, psi, free.amplitude, frequency, free.noise_power)
             for s in dense]
    alone = [jitter.jitter_snr_db(s * 1e-12, psi, free.amplitude, frequency) for s in dense]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.semilogx(dense, curve, label="prediction: closed form plus the model's jitter-free noise")
    ax.semilogx(dense, alone, linestyle="--", label="closed form, jitter alone")
    ax.semilogx(JITTERS_PS, measured, "o", label="model")
    ax.axvspan(50, 200, color="0.92", zorder=0)
    ax.set_xlabel("rms clock jitter (ps)")
    ax.set_ylabel("SNR in 2 MHz (dB)")
    ax.set_title(f"Model, nominal parameters, -3 dBFS: {MODEL_CYCLES} cycles a point, tone bin {tone_bin}",
                 fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["calibration", "spectrum", "level", "jitter"])
    parser.add_argument("--run", type=Path, default=Path("build/signoff/kazrc"))
    parser.add_argument("--work", type=Path, default=Path("build/plots"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if args.plot == "calibration":
        calibration(args.run, args.out)
    elif args.plot == "spectrum":
        model_spectrum(args.out, args.work)
    elif args.plot == "level":
        level(args.run, args.out)
    else:
        jitter_plot(args.out, args.work)


if __name__ == "__main__":
    main()
