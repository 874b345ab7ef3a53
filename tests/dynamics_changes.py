#!/usr/bin/env python3
"""The dynamics figure of the model with the three changes of the design review's finding TR3,
against the transistor samples of a dynamics bench run: int1's gain 20% high, and the DAC
delay a quarter cycle long and short.

    python3 tests/dynamics_changes.py build/try/dynamics/spec/dynamics/tt [...]
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

os.environ.setdefault("OMP_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazrc import dynamics  # noqa: E402


def changes(parameters):
    ts = parameters["ts"]
    yield "true", parameters
    yield "int1_gain_high", dict(parameters, c1=[c / 1.2 for c in parameters["c1"]])
    yield "delay_long", dict(parameters, delay_rise=parameters["delay_rise"] + ts / 4,
                             delay_fall=parameters["delay_fall"] + ts / 4)
    yield "delay_short", dict(parameters, delay_rise=parameters["delay_rise"] - ts / 4,
                              delay_fall=parameters["delay_fall"] - ts / 4)


def main(folders):
    if not folders:
        print(__doc__, file=sys.stderr)
        return 2
    for folder in map(Path, folders):
        parameters = json.loads((folder / "parameters.json").read_text())
        samples = np.load(folder / "samples.npz")
        code = int(samples["code"])
        for name, changed in changes(parameters):
            v1, v2 = dynamics.run_model(changed, samples["counts"], code, folder / "changes" / name)
            v1_error = dynamics.worst_difference(v1, samples["transistor_v1"])
            v2_error = dynamics.worst_difference(v2, samples["transistor_v2"])
            print(f"{folder.name} {name}: error_pct_fs = {max(v1_error, v2_error):.2f} "
                  f"(v1 {v1_error:.2f}, v2 {v2_error:.2f})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
