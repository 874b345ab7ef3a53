"""Figures of the whole-IP conversion bench, from the file that benches/tran.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kazrc import invariants, spectrum  # noqa: E402

TS = 12.5e-9
FIRST_EDGE = 5e-9  # first rising clock edge of the stimulus
RECORD = 1024
SETTLE = 24  # cycles after done before the record starts; the loop's slowest pole is 0.62 a cycle
F_IN = 1.9e6
DAC_WINDOW = 1.5e-9  # latch and switch delay allowed after the falling edge


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    dout = [f"dout{k}" for k in range(7)]
    units = [f"u{k}" for k in range(7)]
    codes = [f"code{k}" for k in range(4)]
    names = ["done"] + codes + dout + ["v2", "clkd"] + units
    time, wave = invariants.read_wrdata(os.path.join(folder, "tran.txt"), names)

    finish = invariants.first_crossing(time, wave["done"], 0.5 * vdd)
    if finish is None:
        raise SystemExit("tran: done never rose")
    first = int(np.ceil((finish - FIRST_EDGE) / TS)) + SETTLE
    edges = FIRST_EDGE + TS * np.arange(first, first + RECORD)
    if edges[-1] > time[-1]:
        raise SystemExit(f"tran: the run ends at {time[-1]:.4g} s, before the record's last edge {edges[-1]:.4g} s")

    # OUTPUT CODE, READ AT EACH RISING EDGE (THE DAC HAS HELD IT SINCE THE FALLING EDGE)
    ones = sum((np.interp(edges, time, wave[name]) > 0.5 * vdd).astype(int) for name in dout)
    samples = (2.0 * ones - 7.0) / 7.0

    result = spectrum.analyse(samples, F_IN, 1.0 / TS)

    # INVARIANTS OVER THE RECORD
    window = (time >= edges[0] - TS) & (time <= edges[-1])
    falling = []
    clkd = wave["clkd"][window]
    t = time[window]
    start = t[0]
    while True:
        edge = invariants.first_crossing(t, clkd, 0.5 * vdd, after=start, rising=False)
        if edge is None:
            break
        falling.append(edge)
        start = edge + 0.25 * TS
    violations = invariants.dac_violations(t, [wave[name][window] for name in units],
                                           np.array(falling), 0.5, DAC_WINDOW)
    v2_peak = np.max(np.abs(wave["v2"][window]))
    changes = invariants.count_word_changes(time, [wave[name] for name in codes], vdd, finish + 1e-9, time[-1])

    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"v2_peak_mv = {1000 * v2_peak:.1f}")
    print(f"dac_violations = {violations}")
    print(f"code_changes_after_done = {changes}")
    print(f"done_cycles = {int(np.ceil((finish - FIRST_EDGE) / TS))}")
    print(f"record_cycles = {RECORD}")

    np.savetxt(os.path.join(folder, "samples.txt"), samples, fmt="%.6f")
    if os.environ.get("KAZRC_PLOT"):
        plot(samples, result, os.environ["KAZRC_PLOT"], os.environ.get("SIGNOFF_CORNER", "tt"))
    return 0


def plot(samples, result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    window = spectrum.hann(samples.size)
    power = np.abs(np.fft.rfft(samples * window))**2
    power /= np.max(power)
    frequency = np.arange(power.size) / (samples.size * TS)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] + 1e-30), lw=0.8)
    axes.axvline(2.0, color="k", ls=":", lw=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB, Hann, tone at 0 dB)")
    axes.set_title(f"Schematic with int1 extracted, whole IP on transistors, {corner}\nSNDR {result.sndr_db:.1f} dB "
                   f"over {samples.size} cycles (tran bench)", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
