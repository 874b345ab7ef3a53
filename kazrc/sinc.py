"""sinc2 decimation of the 3-bit modulator output.

Codes d (0 to 7 ones of the thermometer word) are first mapped to full-scale
units (2d - 7)/7, so -1 and +1 are the DAC levels (+-0.5 V differential).
The filter is two cascaded boxcars of `ratio` taps (2*ratio - 1 triangular
taps) divided by ratio^2, so its DC gain is exactly one and a DC input of x
FS reads x.
"""

import numpy as np

RATIO = 128
LEVELS = 8


def levels(codes, levels_count=LEVELS):
    if codes is None:
        raise ValueError("no codes given")
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty vector")
    if not np.issubdtype(codes.dtype, np.number):
        raise ValueError("codes must be numbers")
    steps = levels_count - 1
    values = codes.astype(float)
    if (not np.all(np.isfinite(values)) or np.any(values != np.round(values))
            or np.any(values < 0) or np.any(values > steps)):
        raise ValueError(f"codes must be integers from 0 to {steps}")
    return (2.0 * values - steps) / steps


def taps(ratio=RATIO):
    box = np.ones(ratio)
    return np.convolve(box, box) / ratio**2


def decimate(codes, ratio=RATIO):
    """Every complete sinc2 output, one per `ratio` input samples (FS units)."""
    if ratio < 1:
        raise ValueError("decimation ratio must be at least 1")
    values = levels(codes)
    window = taps(ratio)
    if values.size < window.size:
        raise ValueError(f"record of {values.size} samples is shorter than the "
                         f"{window.size}-tap sinc2 window")
    full = np.convolve(values, window[::-1], mode="valid")
    return full[::ratio]
