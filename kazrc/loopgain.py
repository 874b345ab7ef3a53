"""Built loop filter against the ideal one, from the AC tables of benches/loopgain.sp."""

from dataclasses import dataclass

import numpy as np

from kazrc import loop, rcmeas

FREQUENCIES = (5e6, 10e6, 20e6)
FREQUENCY_TOLERANCE = 1e-6  # relative


def ideal_filter(frequency, elements=None):
    """L(s) = (k0 s^2 + k1 s + k2)/(s^2 + d1 s + g) of the element form, s = j*2*pi*f*Ts."""
    elements = loop.design_elements() if elements is None else elements
    k = elements.coefficients()
    d1 = elements.gamma * elements.a * elements.rho
    s = 1j * 2.0 * np.pi * np.asarray(frequency, dtype=float) * elements.ts
    return (k.k0 * s**2 + k.k1 * s + k.k2) / (s**2 + d1 * s + k.g)


def read_filter(source):
    """Frequency and built L from an AC table of v2p - v2n for 1 V differential on every DAC unit.

    The DAC subtracts from the input (y = -L v), and y and v share one full scale, so L is the
    negated ratio of the two differential voltages.
    """
    frequency, value = rcmeas.ac_vector(rcmeas.read_wrdata(source))
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(value == 0.0):
        raise ValueError("the response holds a zero point")
    return frequency, -value


@dataclass(frozen=True)
class Point:
    frequency: float  # Hz
    ratio: float  # |built| / |ideal|
    phase_deg: float  # built against ideal, wrapped to +-180


def compare(frequency, built, ideal, wanted=FREQUENCIES):
    """Built against ideal at each wanted frequency, which the table must hold."""
    points = []
    for target in wanted:
        index = np.nonzero(np.abs(frequency / target - 1.0) < FREQUENCY_TOLERANCE)[0]
        if index.size != 1:
            raise ValueError(f"the table holds no point at {target / 1e6:g} MHz")
        quotient = built[index[0]] / ideal[index[0]]
        points.append(Point(float(target), float(abs(quotient)),
                            float(np.degrees(np.angle(quotient)))))
    return points


def worst(points):
    """The ratio furthest from 1."""
    if not points:
        raise ValueError("no points to judge")
    return max((p.ratio for p in points), key=lambda r: abs(r - 1.0))


def peak_frequency(frequency, value):
    """Frequency of the largest |value|, refined by a parabola through the three points at
    the top in dB. A peak at either end of the sweep is not a peak."""
    magnitude = 20.0 * np.log10(np.abs(value))
    top = int(np.argmax(magnitude))
    if top == 0 or top == magnitude.size - 1:
        raise ValueError(f"the largest magnitude lies at the sweep's end ({frequency[top]:.4g} Hz)")
    left, middle, right = magnitude[top - 1:top + 2]
    curvature = left - 2.0 * middle + right
    if curvature >= 0.0:
        raise ValueError("the peak is flat")
    offset = 0.5 * (left - right) / curvature
    spacing = 0.5 * (frequency[top + 1] - frequency[top - 1])
    return float(frequency[top] + offset * spacing)


def design_ntf_zero(k=loop.DESIGN, delay=loop.DELAY):
    """Frequency of the sampled NTF's in-band zeros."""
    numerator, _ = loop.ntf_from_coefficients(k, delay).polynomials()
    angles = np.angle(np.roots(numerator))
    return float(np.max(angles) / (2.0 * np.pi * loop.TS))
