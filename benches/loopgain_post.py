"""Figures of the loop gain bench, from the files that benches/loopgain.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kazrc import blocks, loopgain, passive  # noqa: E402
from kazrc.loop import design_elements  # noqa: E402

BALANCE = 0.01  # V; the servo holds v2 within this of zero
CODE_TIE = 0.01  # percentage points; the deck picks the code from the same values at full precision


def read_code(folder, table):
    """The code the deck ran, which must be the one whose passive Rin*C1 lies nearest nominal."""
    text = open(os.path.join(folder, "code.txt")).read().split()
    if len(text) != 1:
        raise ValueError(f"code.txt holds {text!r}")
    code = int(float(text[0]))
    elements = design_elements()
    errors = passive.error_pct(passive.products(table, "r1", "c1"), elements.rin * elements.c1)
    best = passive.best_code(errors)
    if abs(abs(errors[code]) - abs(errors[best])) > CODE_TIE:
        raise ValueError(f"the deck ran code {code} ({errors[code]:.3f}%), "
                         f"but code {best} lies nearest nominal ({errors[best]:.3f}%)")
    return code, float(errors[code])


def check_operating_point(values):
    """The servo balanced v2, and the units hold a one (0 to 3) and a zero (4 to 6)."""
    v2 = values["v(v2p)-v(v2n)"]
    if abs(v2) > BALANCE:
        raise ValueError(f"v2 sits at {v2:.4f} V, not balanced by the servo")
    if not (values["v(dp0)"] > values["v(dn0)"] and values["v(dp6)"] < values["v(dn6)"]):
        raise ValueError("the DAC units do not hold the states the deck sets")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = passive.read_passive_table(os.path.join(folder, "passive.txt"))
    code, rc_error = read_code(folder, table)
    check_operating_point(blocks.read_print(os.path.join(folder, "operating.txt")))

    # 5 TO 20 MHZ
    frequency, built = loopgain.read_filter(os.path.join(folder, "loop_high.txt"))
    points = loopgain.compare(frequency, built, loopgain.ideal_filter(frequency))

    # RESONATOR PEAK
    sweep, resonance = loopgain.read_filter(os.path.join(folder, "loop_peak.txt"))
    peak = loopgain.peak_frequency(sweep, resonance)
    peak_ideal = loopgain.peak_frequency(sweep, loopgain.ideal_filter(sweep))

    print(f"code = {code}")
    print(f"rc1_copy_error_pct = {rc_error:.2f}")
    for point in points:
        mhz = f"{point.frequency / 1e6:.0f}mhz"
        print(f"ratio_{mhz} = {point.ratio:.4f}")
        print(f"phase_{mhz}_deg = {point.phase_deg:.2f}")
    print(f"ratio = {loopgain.worst(points):.4f}")
    print(f"ntf_zero_mhz = {peak / 1e6:.4f}")
    print(f"ntf_zero_ideal_mhz = {peak_ideal / 1e6:.4f}")
    print(f"ntf_zero_design_mhz = {loopgain.design_ntf_zero() / 1e6:.4f}")
    print(f"ntf_zero_ratio = {peak / peak_ideal:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"loopgain: {error}") from error
