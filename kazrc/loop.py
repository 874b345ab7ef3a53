"""Loop filter of the second-order CT modulator and its sampled equivalent.

Time is normalised to the clock period Ts and signals to full scale
(1 FS = 0.5 V differential).  The DAC level is (2d - 7)/7 for d ones of 7.
"""

from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

TS = 12.5e-9
FS = 1.0 / TS
BAND = 2.0e6
LEVELS = 8
DELAY = 0.52
OBG = 1.75  # with the resonator; 1.85 overloads the quantizer at alpha 1.16, delay 0.65 Ts
UNITS = 7  # DAC units per side

RIN = 10.0e3
CNOM = 2.45e-12


class UnrealisableLoop(ValueError):
    """The target needs k1^2 < 4*k0*k2, which the Rz/Ru2 direct path cannot give."""


@dataclass(frozen=True)
class Coefficients:
    """Loop filter (k0*s^2 + k1*s + k2)/(s^2 + d1*s + g) with s in 1/Ts.

    g is the resonator that places the NTF zeros in the band; d1 follows from
    the element split (the resonator is fed from y, which carries the Rz path).
    """
    k0: float
    k1: float
    k2: float
    g: float = 0.0

    def discriminant(self):
        return self.k1**2 - 4.0 * self.k0 * self.k2

    def realisable(self):
        return self.discriminant() >= -1e-12 * self.k1**2


@dataclass(frozen=True)
class Elements:
    rin: float
    c1: float
    c2: float
    r2: float
    rz: float
    ru2: float
    rg: float = float("inf")  # resonator, v2 back into op-amp 1
    ts: float = TS

    @property
    def a(self):
        return self.ts / (self.rin * self.c1)

    @property
    def b(self):
        return self.ts / (self.r2 * self.c2)

    @property
    def rho(self):
        return self.rz / self.r2

    @property
    def c(self):
        return UNITS * self.ts / (self.ru2 * self.c2)

    @property
    def gamma(self):
        return self.rin / self.rg

    def coefficients(self):
        return Coefficients(
            k0=self.c * self.rho / self.b,
            k1=self.a * self.rho + self.c,
            k2=self.a * self.b,
            g=self.gamma * self.a * self.b,
        )


def split_roots(k):
    """Roots of t^2 - k1*t + k0*k2 = 0, smaller first."""
    if not k.realisable():
        raise UnrealisableLoop(
            f"k1^2 - 4*k0*k2 = {k.discriminant():.4g} < 0 for {k}")
    root = np.sqrt(max(k.discriminant(), 0.0))
    return (k.k1 - root) / 2.0, (k.k1 + root) / 2.0


def elements_from_coefficients(k, rin=RIN, c1=CNOM, c2=CNOM, ts=TS,
                               larger_to="c"):
    """Element values for a target loop.

    a*rho and c are the two roots of t^2 - k1*t + k0*k2.  By default the
    larger root goes to c (DAC into op-amp 2) and the smaller one to a*rho.
    """
    if min(k.k0, k.k1, k.k2) <= 0.0:
        raise UnrealisableLoop(f"coefficients must be positive: {k}")
    small, large = split_roots(k)
    if larger_to == "c":
        a_rho, c = small, large
    elif larger_to == "a_rho":
        a_rho, c = large, small
    else:
        raise ValueError(f"larger_to must be 'c' or 'a_rho', not {larger_to!r}")

    if k.g < 0.0:
        raise UnrealisableLoop(f"the resonator must be a negative feedback: {k}")
    a = ts / (rin * c1)
    b = k.k2 / a
    rho = a_rho / a
    r2 = ts / (b * c2)
    rg = rin * k.k2 / k.g if k.g > 0.0 else float("inf")
    return Elements(rin=rin, c1=c1, c2=c2, r2=r2, rz=rho * r2,
                    ru2=UNITS * ts / (c * c2), rg=rg, ts=ts)


# CONTINUOUS-TIME LOOP

@dataclass(frozen=True)
class LoopModel:
    """Loop in element form: x1' = a(u - v - gamma*y), x2' = b*x1 - c*v,
    y = x2 + rho*x1 - (c*rho/b)*v, with time in Ts."""
    a: float
    b: float
    rho: float
    c: float
    gamma: float = 0.0

    @classmethod
    def from_elements(cls, elements):
        return cls(elements.a, elements.b, elements.rho, elements.c, elements.gamma)

    @classmethod
    def from_coefficients(cls, k, larger_to="c"):
        return cls.from_elements(elements_from_coefficients(k, larger_to=larger_to))

    def scaled(self, alpha1=1.0, alpha2=1.0):
        """Effective integrator gains: alpha1 scales a (C1), alpha2 scales b and c (C2)."""
        return LoopModel(self.a * alpha1, self.b * alpha2, self.rho, self.c * alpha2,
                         self.gamma)

    def coefficients(self):
        return Coefficients(self.c * self.rho / self.b, self.a * self.rho + self.c,
                            self.a * self.b, self.gamma * self.a * self.b)

    def matrices(self):
        """A, Bu, Bv, C, D of the CT filter (D acts on v)."""
        k0 = self.c * self.rho / self.b
        feedback = self.a * self.gamma
        a_matrix = np.array([[-feedback * self.rho, -feedback], [self.b, 0.0]])
        b_u = np.array([self.a, 0.0])
        b_v = np.array([-self.a + feedback * k0, -self.c])
        c_row = np.array([self.rho, 1.0])
        return a_matrix, b_u, b_v, c_row, -k0


def _integrals(a_matrix, t0, t1):
    """Phi(1) and the integral of expm(A*s) ds over [t0, t1], by an augmented exponential."""
    n = a_matrix.shape[0]

    def integral(t):
        block = np.zeros((2 * n, 2 * n))
        block[:n, :n] = a_matrix
        block[:n, n:] = np.eye(n)
        return linalg.expm(block * t)[:n, n:]

    return integral(t1) - integral(t0)


@dataclass(frozen=True)
class SampledLoop:
    """Exact sampled loop with state [x(n); v(n-1)].

    xi(n+1) = F xi(n) + G v(n) + (input term),  y(n) = H xi(n).
    """
    f: np.ndarray
    g: np.ndarray
    h: np.ndarray


def sample_loop(model, delay=DELAY):
    """Impulse-invariant transform of the loop with an NRZ pulse delayed by `delay` Ts."""
    if not 0.0 < delay < 1.0:
        raise ValueError(f"delay must lie in (0, 1) Ts, not {delay}")
    a_matrix, _, b_v, c_row, d_v = model.matrices()
    n = a_matrix.shape[0]
    phi = linalg.expm(a_matrix)
    # v(n-1) holds for s in [1-delay, 1] before the sample, v(n) for the rest
    gamma_old = _integrals(a_matrix, 1.0 - delay, 1.0) @ b_v
    gamma_new = _integrals(a_matrix, 0.0, 1.0 - delay) @ b_v

    f = np.zeros((n + 1, n + 1))
    f[:n, :n] = phi
    f[:n, n] = gamma_old
    g = np.zeros(n + 1)
    g[:n] = gamma_new
    g[n] = 1.0
    h = np.zeros(n + 1)
    h[:n] = c_row
    h[n] = d_v
    return SampledLoop(f, g, h)


# NOISE TRANSFER FUNCTION

@dataclass(frozen=True)
class NoiseTransfer:
    """NTF(z) in state-space form: s(n+1) = F0 s(n) + p0 e(n), q(n) = g0 s(n) + e(n)."""
    f0: np.ndarray
    p0: np.ndarray
    g0: np.ndarray

    def response(self, omega):
        num, den = self.polynomials()
        z = np.exp(1j * np.atleast_1d(np.asarray(omega, dtype=float)))
        return np.polyval(num, z) / np.polyval(den, z)

    def impulse(self, count):
        out = np.empty(count)
        out[0] = 1.0
        state = self.p0.copy()
        for n in range(1, count):
            out[n] = self.g0 @ state
            state = self.f0 @ state
        return out

    def poles(self):
        return np.linalg.eigvals(self.f0)

    def stable(self):
        return bool(np.max(np.abs(self.poles())) < 1.0)

    def polynomials(self):
        """Numerator and denominator of NTF, highest power of z first."""
        den = np.real(np.poly(self.f0))
        num = np.real(np.poly(self.f0 - np.outer(self.p0, self.g0)))
        return num, den

    def out_of_band_gain(self, points=2048):
        omega = np.linspace(0.0, np.pi, points)
        return float(np.max(np.abs(self.response(omega))))


def noise_transfer(sampled):
    """Close the sampled loop: v = y + e, so NTF = V/E."""
    f0 = sampled.f + np.outer(sampled.g, sampled.h)
    return NoiseTransfer(f0, sampled.g.copy(), sampled.h.copy())


def ntf_from_coefficients(k, delay=DELAY):
    """NTF of a target; with a resonator, of the split that the circuit uses."""
    if k.g:
        return noise_transfer(sample_loop(LoopModel.from_coefficients(k), delay))
    return noise_transfer(sample_loop(_CanonicalLoop(k), delay))


class _CanonicalLoop:
    """x1' = -v, x2' = x1, y = k2*x2 + k1*x1 - k0*v.

    Any element split realises the same NTF; this form also covers targets
    that no split can build.
    """

    def __init__(self, k):
        self.k = k

    def matrices(self):
        k = self.k
        a_matrix = np.array([[0.0, 0.0], [1.0, 0.0]])
        return (a_matrix, np.array([1.0, 0.0]), np.array([-1.0, 0.0]),
                np.array([k.k1, k.k2]), -k.k0)


# IDEAL SQNR

def quantizer_noise_power(levels=LEVELS, full_scale=1.0):
    lsb = 2.0 * full_scale / (levels - 1)
    return lsb**2 / 12.0


def inband_gain(ntf, band=BAND, fs=FS, points=4001):
    """(1/pi) * integral over 0..2*pi*band/fs of |NTF|^2."""
    omega = np.linspace(0.0, 2.0 * np.pi * band / fs, points)
    mag2 = np.abs(ntf.response(omega))**2
    return float(np.trapezoid(mag2, omega) / np.pi)


def ideal_sqnr_db(ntf, amplitude_dbfs=-3.0, band=BAND, fs=FS, levels=LEVELS):
    """Linear-model SQNR of a sine at amplitude_dbfs against white quantization noise."""
    signal = 0.5 * 10.0**(amplitude_dbfs / 10.0)
    noise = quantizer_noise_power(levels) * inband_gain(ntf, band, fs)
    return 10.0 * np.log10(signal / noise)


# SYNTHESIS

def _from_split(x):
    a_rho, c, k2 = x[:3]
    g = x[3] if len(x) > 3 else 0.0
    return Coefficients(k0=a_rho * c / k2, k1=a_rho + c, k2=k2, g=g)


def synthesise(delay=DELAY, obg=OBG, band=BAND, fs=FS, levels=LEVELS,
               resonator=True, start=None):
    """Best SQNR loop with max|NTF| = obg among the realisable ones.

    The search runs over (a*rho, c, k2) and the resonator g, which covers
    exactly the set k1^2 >= 4*k0*k2, so the only constraint left is the
    out-of-band gain.  The larger of a*rho and c goes to c, as in the circuit.
    """
    if start is None:
        start = (0.49, 0.50, 0.48, 0.0085) if resonator else (0.74, 0.89, 0.89)

    def target(x):
        a_rho, c = sorted(x[:2])
        return _from_split((a_rho, c, *x[2:]))

    def ntf(x):
        return ntf_from_coefficients(target(x), delay)

    def cost(x):
        h = ntf(x)
        if not h.stable():
            return 1e3
        return -ideal_sqnr_db(h, band=band, fs=fs, levels=levels)

    bounds = [(0.05, 3.0)] * 3 + ([(0.0, 0.05)] if resonator else [])
    constraints = [{"type": "eq",
                    "fun": lambda x: ntf(x).out_of_band_gain(4096) - obg}]
    result = optimize.minimize(cost, np.asarray(start, float), method="SLSQP",
                               constraints=constraints, bounds=bounds,
                               options={"ftol": 1e-12, "maxiter": 400})
    # the gain maximum is taken on a grid, so SLSQP can stall near the
    # optimum; accept the point if it meets the gain and is stable
    k = target(result.x)
    h = ntf_from_coefficients(k, delay)
    if not h.stable() or abs(h.out_of_band_gain(16384) - obg) > 1e-3:
        raise RuntimeError(f"loop synthesis did not converge: {result.message}")
    return k


# The optimum is flat, so the optimiser's last digits move with the BLAS thread count;
# the circuits are built to this rounding of it.
DESIGN = Coefficients(k0=0.5073, k1=0.9917, k2=0.4846, g=0.00847)


def design_elements():
    """Element values of the loop that the circuits are built to."""
    return elements_from_coefficients(DESIGN)
