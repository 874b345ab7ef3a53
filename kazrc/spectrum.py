"""SNDR of a modulator output record.

The tone is removed by a least-squares sine fit at the known frequency
(with an offset), and the residue is analysed with a periodic Hann window.
Every FFT bin from 1 up to the last bin at or below the band edge counts as
noise, with no bins dropped around the tone.  At 1024 cycles of 80 MS/s a
bin is 78.1 kHz, so the 2 MHz band is bins 1 to 25.  The signal power is
that of the fitted sine, A^2/2.

The fit takes two degrees of freedom of the noise with it, right where
second-order shaped noise is densest (the tone sits at bin 24.3, the band
ends at bin 25), which alone reads about 1.5 dB too little noise at 1024
cycles.  That part is added back: the expected loss of a locally white
noise is computed for the record's length and tone, in units of one bin's
noise, and scaled by the noise per bin at the tone, taken from a log-log
line through bins 3 to 6 away on either side.
"""

from dataclasses import dataclass

import numpy as np

FS = 80.0e6
BAND = 2.0e6
MIN_BAND_BINS = 8
MIN_CYCLES_IN_RECORD = 2.0
NEAR_BINS = (3, 4, 5, 6)  # bins either side of the tone used for the noise density


@dataclass(frozen=True)
class Spectrum:
    amplitude: float
    phase: float
    offset: float
    signal_power: float
    noise_power: float  # in-band residue plus the fit's expected share
    fit_share: float  # part of noise_power added back for the fit
    band_bins: int  # bins 1..band_bins counted
    bin_width: float

    @property
    def sndr_db(self):
        return 10.0 * np.log10(self.signal_power / self.noise_power)


def levels_from_codes(codes, levels=8):
    """Thermometer count d (0..levels-1) to full-scale units (2d - 7)/7."""
    codes = _checked(codes)
    steps = levels - 1
    if np.any(codes < 0) or np.any(codes > steps) or np.any(codes != np.round(codes)):
        raise ValueError(f"codes must be integers from 0 to {steps}")
    return (2.0 * codes - steps) / steps


def _checked(record):
    if record is None:
        raise ValueError("no record given")
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise ValueError(f"record must be one-dimensional, got shape {record.shape}")
    if record.size == 0:
        raise ValueError("record is empty")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds NaN or infinite values")
    return record


def hann(size):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(size) / size)


def fit_sine(record, frequency, fs=FS):
    """Least-squares A*sin(w n + phase) + offset at a known frequency.

    The squares are weighted by a Hann window.  An unweighted fit picks up
    the strong shaped noise far out of band through the rectangular
    window's sidelobes and puts it back at the tone.
    """
    record = _checked(record)
    basis = _basis(record.size, 2.0 * np.pi * frequency / fs)
    weight = np.sqrt(hann(record.size))
    (s, c, offset), *_ = np.linalg.lstsq(basis * weight[:, None], record * weight,
                                         rcond=None)
    return float(np.hypot(s, c)), float(np.arctan2(c, s)), float(offset), basis @ [s, c, offset]


def _basis(size, omega):
    n = np.arange(size)
    return np.column_stack([np.sin(omega * n), np.cos(omega * n), np.ones(size)])


def fit_loss_in_bins(size, frequency, band_bins, fs=FS):
    """In-band windowed noise that the fit removes from white noise, in bins."""
    window = hann(size)
    basis = _basis(size, 2.0 * np.pi * frequency / fs)
    gram = np.linalg.inv(basis.T @ (window[:, None] * basis))
    n = np.arange(size)
    loss = 0.0
    for k in range(1, band_bins + 1):
        probe = window * np.exp(2j * np.pi * k * n / size)
        # the residue operator is I - H with H = B G B^T W, so the probe
        # seen through it is a - W B G B^T a
        kept = probe - window * (basis @ (gram @ (basis.T @ probe)))
        loss += np.sum(np.abs(probe)**2) - np.sum(np.abs(kept)**2)
    return float(loss / np.sum(window**2))


def analyse(record, frequency, fs=FS, band=BAND):
    record = _checked(record)
    if not 0.0 < frequency <= band:
        raise ValueError(f"tone at {frequency} Hz lies outside the band 0..{band} Hz")
    size = record.size
    band_bins = int(np.floor(band * size / fs + 1e-9))
    if band_bins < MIN_BAND_BINS:
        raise ValueError(f"record of {size} samples leaves {band_bins} bins in the band, "
                         f"at least {MIN_BAND_BINS} are needed")
    if frequency * size / fs < MIN_CYCLES_IN_RECORD:
        raise ValueError("record holds fewer than two periods of the tone")

    amplitude, phase, offset, fitted = fit_sine(record, frequency, fs)
    residue = record - fitted
    window = hann(size)
    spectrum = np.abs(np.fft.rfft(residue * window))**2
    # one-sided power per bin for noise, so that white noise sums to its variance
    power = 2.0 * spectrum / (size * np.sum(window**2))
    inband = float(np.sum(power[1:band_bins + 1]))
    if inband <= 0.0:
        raise ValueError("no noise in the band; the record is not a modulator output")

    # noise per bin at the tone, from bins clear of the fit's notch
    centre = frequency * size / fs
    near = np.array([int(np.floor(centre)) - d for d in NEAR_BINS]
                    + [int(np.ceil(centre)) + d for d in NEAR_BINS])
    near = near[(near >= 1) & (near < power.size)]
    if near.size < 4 or np.any(power[near] <= 0.0):
        raise ValueError("too few bins near the tone to estimate the noise there")
    line = np.polyfit(np.log(near), np.log(power[near]), 1)
    bin_noise = float(np.exp(np.polyval(line, np.log(centre))))
    share = fit_loss_in_bins(size, frequency, band_bins, fs) * bin_noise

    return Spectrum(amplitude, phase, offset, amplitude**2 / 2.0, inband + share,
                    share, band_bins, fs / size)


def sndr_db(record, frequency, fs=FS, band=BAND):
    return analyse(record, frequency, fs, band).sndr_db
