"""SNDR against input level on the model, and the dynamic range read from it."""

from dataclasses import dataclass

import numpy as np

from . import model

# Steps of 2 dB where SNDR crosses 0 dB, because the loop's finite gain leaves the curve uneven
# there, and of 1 dB at the top, where the peak is read to the step.
LEVELS_DBFS = (-80, -75, -70, -68, -66, -64, -62, -60, -58, -55, -50, -40, -30, -20, -10,
               -6, -4, -3, -2, -1, 0)


@dataclass(frozen=True)
class DynamicRange:
    peak_dbfs: float  # input level of the highest SNDR
    peak_sndr_db: float
    zero_dbfs: float  # input level where SNDR crosses 0 dB below the peak
    range_db: float


def dynamic_range(levels_dbfs, sndr_db):
    """Level range from SNDR = 0 dB, interpolated linearly between levels, to the level of the
    peak SNDR. The curve must cross 0 dB below its peak."""
    levels = np.asarray(levels_dbfs, dtype=float)
    sndr = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != sndr.shape or levels.size < 3:
        raise ValueError(f"{levels.size} levels against {sndr.size} SNDR figures; at least three pairs are needed")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr))):
        raise ValueError("a level or an SNDR figure is not finite")
    if np.any(np.diff(levels) <= 0.0):
        raise ValueError("levels must ascend")
    peak = int(np.argmax(sndr))
    if sndr[peak] <= 0.0:
        raise ValueError(f"SNDR never reaches 0 dB (peak {sndr[peak]:.2f} dB)")
    below = np.nonzero(sndr[:peak] < 0.0)[0]
    if not below.size:
        raise ValueError(f"SNDR is {sndr[0]:.2f} dB at the lowest level, {levels[0]:g} dBFS, "
                         "so the sweep does not reach 0 dB")
    k = int(below[-1])
    zero = levels[k] + (0.0 - sndr[k]) / (sndr[k + 1] - sndr[k]) * (levels[k + 1] - levels[k])
    return DynamicRange(float(levels[peak]), float(sndr[peak]), float(zero), float(levels[peak] - zero))


def sweep(params, cycles, jitter_rms, seed, noise_seed, workdir, levels_dbfs=LEVELS_DBFS,
          target=1.9e6):
    """SNDR of a coherent tone at each level, each a run of its own with the same seeds."""
    results = []
    for dbfs in levels_dbfs:
        amplitude = model.FULL_SCALE * 10.0**(dbfs / 20.0)
        record, result, frequency, tone_bin = model.convert_tone(
            params, cycles, jitter_rms, seed, workdir=workdir / f"level{dbfs:+g}",
            target=target, noise_seed=noise_seed, amplitude=amplitude)
        results.append((dbfs, record, result))
    return results, frequency, tone_bin
