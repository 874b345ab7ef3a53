#!/usr/bin/env python3
"""Model bench: the block decks give the model its parameters at signoff's corner and
mismatch sample; the model calibrates and converts -3 dBFS near 1.9 MHz with 5 ps and with
20 ps of rms clock jitter, with the circuit's input-referred noise."""

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import blocks, model  # noqa: E402

RECORD = 16384  # decisions analysed, after model.SETTLE; 8192 spread by about 0.7 dB
JITTER_SEED = 4005  # dT sequence of the 5 ps record
JITTER20_SEED = 4020  # dT sequence of the 20 ps record
NOISE_SEED = 4105  # input noise of the 5 ps record
NOISE20_SEED = 4120  # input noise of the 20 ps record


def block_parameters(workdir):
    params = blocks.measure(workdir / "blocks")
    cpu = params.pop("cpu_s", {})
    frequency, density = blocks.noise_spectrum(workdir / "blocks" / "noise_spectrum.txt")
    print(f"noise_corner_khz = {blocks.flicker_corner(frequency, density) / 1e3:.1f}")
    print(f"noise_floor_nv = {density[-1] * 1e9:.2f}")
    return params, cpu


def main(argv):
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/model_bench")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if "--nominal" in argv:
        params, deck_cpu = model.nominal_params(), {}
    else:
        params, deck_cpu = block_parameters(workdir)
    model.check_params(params)
    (workdir / "params.json").write_text(json.dumps(params, indent=1, default=float))

    record, result, frequency, tone_bin = model.convert_tone(
        params, RECORD, 5e-12, JITTER_SEED, workdir=workdir / "j5", noise_seed=NOISE_SEED)
    record20, result20, _, _ = model.convert_tone(
        params, RECORD, 20e-12, JITTER20_SEED, workdir=workdir / "j20", noise_seed=NOISE20_SEED)
    if record20.code != record.code:
        raise RuntimeError(f"the two calibrations found codes {record.code} and {record20.code}")

    alpha1, alpha2 = model.alphas(params, record.code)
    settled = record.v2[model.SETTLE:]
    print(f"code = {record.code}")
    print(f"cal_cycles = {record.cal_cycles}")
    print(f"alpha1 = {alpha1:.4f}")
    print(f"alpha2 = {alpha2:.4f}")
    print(f"delay_rise_ts = {params['delay_rise'] / params['ts']:.4f}")
    print(f"delay_fall_ts = {params['delay_fall'] / params['ts']:.4f}")
    print(f"delay_rise_minus_fall_ps = {(params['delay_rise'] - params['delay_fall']) * 1e12:.1f}")
    print(f"vnoise_nv = {params['vnoise'] * 1e9:.2f}")
    print(f"noise_uvrms = {params['vnoise'] * (blocks.NOISE_BAND[1] - blocks.NOISE_BAND[0])**0.5 * 1e6:.2f}")
    print(f"record_cycles = {RECORD}")
    print(f"tone_bin = {tone_bin}")
    print(f"tone_hz = {frequency:.1f}")
    print(f"v2_peak_mv = {1000 * max(abs(settled.min()), abs(settled.max())):.1f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"sndr_j20_db = {result20.sndr_db:.2f}")
    print(f"model_cpu_s = {record.cpu_seconds + record20.cpu_seconds:.2f}")
    for name, seconds in deck_cpu.items():
        print(f"deck_{name}_cpu_s = {float(seconds):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:  # any failure must give a non-zero exit
        print(f"model bench failed: {error}")
        sys.exit(1)
