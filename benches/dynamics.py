#!/usr/bin/env python3
"""Dynamics bench: the loop broken at the flash, v1 and v2 of the model against the transistors."""

import json
import os
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import dynamics, invariants, spicerun  # noqa: E402


def main():
    corner = spicerun.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # BLOCK PARAMETERS AND CODE
    parameters, clock_lag, blocks_cpu = dynamics.block_parameters(folder / "blocks", corner)
    code = dynamics.nearest_code(parameters)
    counts = dynamics.code_sequence()
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # TRANSISTORS
    tran_cpu = spicerun.run(dynamics.deck(corner, code, counts, clock_lag), folder, "dynamics")
    time, wave = invariants.read_wrdata(folder / "dynamics.txt", dynamics.NAMES)
    transistors = dynamics.read_samples(time, wave, corner.vdd)
    if not np.array_equal(transistors.counts, counts):
        first = int(np.argmax(transistors.counts != counts))
        raise RuntimeError(f"the DAC shows {transistors.counts[first]} at decision {first}, "
                           f"not the sequence's {counts[first]}")

    # MODEL
    v1, v2 = dynamics.run_model(parameters, counts, code, folder / "model")
    np.savez(folder / "samples.npz", counts=counts, code=code, model_v1=v1, model_v2=v2,
             transistor_v1=transistors.v1, transistor_v2=transistors.v2)
    v1_error = dynamics.worst_difference(v1, transistors.v1)
    v2_error = dynamics.worst_difference(v2, transistors.v2)

    print(f"error_pct_fs = {max(v1_error, v2_error):.3f}")
    print(f"v1_error_pct_fs = {v1_error:.3f}")
    print(f"v2_error_pct_fs = {v2_error:.3f}")
    print(f"v1_peak_pct_fs = {100 * np.abs(transistors.v1).max() / dynamics.FULL_SCALE:.1f}")
    print(f"v2_peak_pct_fs = {100 * np.abs(transistors.v2).max() / dynamics.FULL_SCALE:.1f}")
    print(f"code = {code}")
    print(f"delay_rise_ts = {parameters['delay_rise'] / parameters['ts']:.4f}")
    print(f"delay_fall_ts = {parameters['delay_fall'] / parameters['ts']:.4f}")
    print(f"clock_lag_ps = {1e12 * clock_lag:.1f}")
    print(f"tran_cpu_s = {tran_cpu:.1f}")
    print(f"blocks_cpu_s = {sum(blocks_cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a check that cannot run must fail the row
        print(f"dynamics bench failed: {error}", file=sys.stderr)
        sys.exit(1)
