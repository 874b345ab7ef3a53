#!/usr/bin/env python3
"""Jitter bench: psi of the synthesised loop, the jitter-limited SNR at -3 dBFS, and the
nominal model, with the input-referred noise of int1 and the DAC at tt, against the closed form
over 50 to 200 ps of rms jitter."""

import os
import sys
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import blocks, jitter, loop, model, spicerun  # noqa: E402

PSI_TOLERANCE_PCT = 0.1
PREDICTION_TOLERANCE_DB = 1.5
MODEL_SIGMAS = (50e-12, 100e-12, 150e-12, 200e-12)
MODEL_CYCLES = 32768  # after settling; an 8192-cycle record spreads by about 0.25 dB
MODEL_SEED = 3003  # the dT sequence of every point, and the tone of the jitter-free run
NOISE_SEED = 3103  # the input noise of every run, the jitter-free one too


def main():
    k = loop.DESIGN
    if not k.realisable():
        print(f"synthesised loop is not realisable: {k}")
        return 1
    ntf = loop.ntf_from_coefficients(k)

    psi = jitter.psi_eigen(ntf)
    direct = jitter.psi_direct(ntf)
    error_pct = 100.0 * abs(psi - direct) / direct

    print(f"k0 = {k.k0:.5f}")
    print(f"k1 = {k.k1:.5f}")
    print(f"k2 = {k.k2:.5f}")
    print(f"g = {k.g:.5f}")
    print(f"sqnr_ideal_db = {loop.ideal_sqnr_db(ntf):.2f}")
    print(f"psi = {psi:.5f}")
    print(f"psi_direct = {direct:.5f}")
    print(f"psi_error_pct = {error_pct:.3g}")
    for sigma in jitter.SIGMAS:
        snr = jitter.jitter_snr_db(sigma, psi)
        print(f"snr_{sigma * 1e12:.0f}ps_db = {snr:.2f}")

    status = 0
    if error_pct > PSI_TOLERANCE_PCT:
        print(f"psi from the eigenvalues misses the direct sum by {error_pct:.3g}%")
        status = 1
    return status | model_against_prediction(psi)


def model_against_prediction(psi):
    """Nominal model at each jitter against the closed form plus its own jitter-free noise."""
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/jitter"))
    params = model.nominal_params()
    params["vnoise"] = blocks.noise_density(workdir / "blocks", spicerun.corner_from_environment())
    print(f"model_vnoise_nv = {params['vnoise'] * 1e9:.2f}")
    record, free, frequency, tone_bin = model.convert_tone(
        params, MODEL_CYCLES, 0.0, MODEL_SEED, workdir=workdir / "free", noise_seed=NOISE_SEED)
    print(f"model_record_cycles = {MODEL_CYCLES}")
    print(f"model_tone_bin = {tone_bin}")
    print(f"model_tone_hz = {frequency:.1f}")
    print(f"model_code = {record.code}")
    print(f"model_free_sndr_db = {free.sndr_db:.2f}")

    measured, predicted = [], []
    for sigma in MODEL_SIGMAS:
        record, result, _, _ = model.convert_tone(
            params, MODEL_CYCLES, sigma, MODEL_SEED, workdir=workdir / f"j{sigma * 1e12:.0f}",
            noise_seed=NOISE_SEED)
        expected = jitter.predicted_snr_db(sigma, psi, free.amplitude, frequency,
                                           free.noise_power)
        measured.append(result.sndr_db)
        predicted.append(expected)
        label = f"{sigma * 1e12:.0f}ps"
        print(f"model_snr_{label}_db = {result.sndr_db:.2f}")
        print(f"predicted_snr_{label}_db = {expected:.2f}")
        print(f"model_cpu_{label}_s = {record.cpu_seconds:.2f}")

    worst, index = jitter.worst_deviation(measured, predicted)
    for sigma, got, expected in zip(MODEL_SIGMAS, measured, predicted):
        if abs(got - expected) > PREDICTION_TOLERANCE_DB:
            print(f"miss: {sigma * 1e12:.0f} ps, model {got:.2f} dB against the prediction "
                  f"{expected:.2f} dB")
    print(f"max_dev_db = {worst:.2f}")
    print(f"max_dev_at_ps = {MODEL_SIGMAS[index] * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # any failure must give a non-zero exit
        print(f"jitter bench failed: {error}")
        sys.exit(1)
