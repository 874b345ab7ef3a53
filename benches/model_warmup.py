#!/usr/bin/env python3
"""Warm-up on the model: the block decks at -40 C and at 125 C, calibration with one set and
conversion of -3 dBFS near 1.9 MHz with the other, at the code the first one found, with the
input-referred noise of the converting temperature."""

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import model  # noqa: E402

COLD, HOT = -40.0, 125.0
RECORD = 16384
JITTER_SEED = 4005  # as the model bench's 5 ps record
NOISE_SEED = 4105  # as the model bench's 5 ps record
RESISTOR_DRIFT = 1.094  # res_high_po from -40 to 125 C, for a run on the nominal set (--nominal)


def block_parameters(workdir, temp):
    from kazrc import blocks
    params = blocks.measure(workdir / f"blocks_{temp:+.0f}", temp=temp)
    params.pop("cpu_s", None)
    return params


def drifted(params, factor):
    """Every resistance, and so the replica's time constant, scaled by factor."""
    scaled = dict(params)
    for name in ("rin", "rg", "r2", "rz"):
        scaled[name] = params[name] * factor
    for name in ("ru1", "ru2", "tau_rep"):
        scaled[name] = [value * factor for value in params[name]]
    return scaled


def calibrate(params, workdir):
    return model.run(params, [{"cycles": 1, "dc": 0.0}], workdir=workdir, noise_seed=NOISE_SEED).code


def main(argv):
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model_warmup")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if "--nominal" in argv:
        sets = {COLD: model.nominal_params(), HOT: drifted(model.nominal_params(), RESISTOR_DRIFT)}
    else:
        sets = {temp: block_parameters(workdir, temp) for temp in (COLD, HOT)}
    for temp, params in sets.items():
        model.check_params(params)
        (workdir / f"params_{temp:+.0f}.json").write_text(json.dumps(params, indent=1, default=float))

    codes = {temp: calibrate(params, workdir / f"cal_{temp:+.0f}") for temp, params in sets.items()}
    figures = {}
    for calibrated, converted, name in ((COLD, HOT, "cold_to_hot"), (HOT, COLD, "hot_to_cold")):
        code = codes[calibrated]
        record, result, frequency, tone_bin = model.convert_tone(
            sets[converted], RECORD, 5e-12, JITTER_SEED, workdir=workdir / name, code=code,
            noise_seed=NOISE_SEED)
        alpha1, alpha2 = model.alphas(sets[converted], code)
        figures[name] = result.sndr_db
        print(f"{name}_code = {code}")
        print(f"{name}_alpha1 = {alpha1:.4f}")
        print(f"{name}_alpha2 = {alpha2:.4f}")
        print(f"{name}_model_cpu_s = {record.cpu_seconds:.2f}")
    print(f"record_cycles = {RECORD}")
    print(f"tone_bin = {tone_bin}")
    print(f"tone_hz = {frequency:.1f}")
    for name, value in figures.items():
        print(f"{name}_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:  # any failure must give a non-zero exit
        print(f"model warm-up bench failed: {error}")
        sys.exit(1)
