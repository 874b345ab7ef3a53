"""Figures of the calibration bench, from the files that benches/cal.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kazrc import invariants, passive  # noqa: E402
from kazrc.loop import design_elements  # noqa: E402

TS = 12.5e-9
UNCALIBRATED_CODE = 6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = ["done", "rst_n", "code0", "code1", "code2", "code3", "node"]
    time, wave = invariants.read_wrdata(os.path.join(folder, "cal.txt"), names)
    bits = [wave[f"code{k}"] for k in range(4)]
    half = 0.5 * vdd

    # CALIBRATIONS
    releases, finishes, codes = [], [], []
    after = 0.0
    for _ in range(2):
        release = invariants.first_crossing(time, wave["rst_n"], half, after=after)
        if release is None:
            raise SystemExit("cal: rst_n release not found")
        finish = invariants.first_crossing(time, wave["done"], half, after=release)
        if finish is None:
            raise SystemExit(f"cal: done never rose after the release at {release:.4g} s")
        releases.append(release)
        finishes.append(finish)
        codes.append(invariants.word(time, bits, vdd, finish + 2e-9))
        after = finish
    pulse = invariants.first_crossing(time, wave["rst_n"], half, after=finishes[0], rising=False)
    if pulse is None or pulse > releases[1]:
        raise SystemExit("cal: the rst_n pulse was not found between the calibrations")
    cycles = [int(np.ceil((finish - release) / TS)) for release, finish in zip(releases, finishes)]
    changes = (invariants.count_word_changes(time, bits, vdd, finishes[0] + 1e-9, pulse)
               + invariants.count_word_changes(time, bits, vdd, finishes[1] + 1e-9, time[-1]))

    # UNKNOWN LEVELS AT THE LOGIC INPUTS
    event_times, states = invariants.read_eprint(os.path.join(folder, "events.txt"))
    unknown = invariants.count_unknown(event_times, states, releases[0])

    # PASSIVE PRODUCTS
    time_p, currents = invariants.read_wrdata(os.path.join(folder, "passive.txt"), ["r1", "c1", "r2", "c2"])
    table = passive.from_transient(time_p, currents["r1"], currents["c1"], currents["r2"], currents["c2"])
    elements = design_elements()
    tau1 = passive.products(table, "r1", "c1")
    tau2 = passive.products(table, "r2", "c2")
    error1 = passive.error_pct(tau1, elements.rin * elements.c1)
    error2 = passive.error_pct(tau2, elements.r2 * elements.c2)
    expected = passive.best_code(error1)
    worst_after = max(passive.worst_abs(error1[codes]), passive.worst_abs(error2[codes]))
    for code in range(passive.CODES):
        print(f"rc1_error_pct_c{code} = {error1[code]:.2f}")
    worst_before = max(abs(error1[UNCALIBRATED_CODE]), abs(error2[UNCALIBRATED_CODE]))

    print(f"code_found = {codes[0]}")
    print(f"code_second = {codes[1]}")
    print(f"code_expected = {expected}")
    print(f"rc_error_before_pct = {worst_before:.3f}")
    print(f"rc1_error_pct = {error1[codes[0]]:.3f}")
    print(f"rc2_error_pct = {error2[codes[0]]:.3f}")
    print(f"rc_error_pct = {worst_after:.3f}")
    print(f"cycles = {max(cycles)}")
    print(f"code_changes_after_done = {changes}")
    print(f"unknown_levels = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
