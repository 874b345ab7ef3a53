"""Figures of the capacitor code bench, from the files that benches/codes.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kazrc import passive  # noqa: E402
from kazrc.loop import design_elements  # noqa: E402

F_HALF = 40e6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = passive.read_passive_table(os.path.join(folder, "passive.txt"))
    gains = np.loadtxt(os.path.join(folder, "gains.txt"), ndmin=2)
    if gains.shape != (passive.CODES, 3) or not np.array_equal(gains[:, 0], np.arange(passive.CODES)):
        raise SystemExit(f"codes: gains table has shape {gains.shape}")

    elements = design_elements()
    tau1 = passive.products(table, "r1", "c1")
    tau2 = passive.products(table, "r2", "c2")
    error1 = passive.error_pct(tau1, elements.rin * elements.c1)
    error2 = passive.error_pct(tau2, elements.r2 * elements.c2)

    # int1 against an ideal integrator of its own passive RC
    ideal1 = 1.0 / (2 * np.pi * F_HALF * tau1)
    gain_error1 = 100.0 * (gains[:, 1] / ideal1 - 1.0)

    for code in range(passive.CODES):
        print(f"rc1_error_pct_c{code} = {error1[code]:.2f}")
        print(f"rc2_error_pct_c{code} = {error2[code]:.2f}")
        print(f"int1_gain_fs2_error_pct_c{code} = {gain_error1[code]:.2f}")
        print(f"int2_gain_fs2_db_c{code} = {20 * np.log10(gains[code, 2]):.2f}")
    print(f"rc1_span = {tau1[-1] / tau1[0]:.3f}")
    print(f"monotonic = {min(passive.monotonic(tau1), passive.monotonic(tau2))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
