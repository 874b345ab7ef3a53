"""Behavioural run of the CT loop and the alpha/delay box check.

Each run is sampled exactly: the loop states, the held DAC level and a
sine generator form one linear system between clock edges, so the input
sine and the delayed NRZ pulse need no sub-steps.  Many runs (corners,
amplitudes) advance together, one clock cycle at a time.

Overload: the quantizer input y at a sampling instant lies beyond the last
level (1 FS) by more than half an LSB (1/7 FS), that is |y| > 8/7 FS, where
the quantization error leaves +-LSB/2.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import linalg

from . import loop

F_TEST = 1.9e6
OVERLOAD = 8.0 / 7.0  # FS, last level plus half an LSB
NOISE_RMS = 70e-6 / 0.5  # input-referred in-band noise, FS
RECOVERY_CYCLES = 100
ENVELOPE_MARGIN = 1.02
INSIDE_CYCLES = 256  # stay inside the envelope this long to count as recovered


def quantize(y, levels=loop.LEVELS):
    """Midrise quantizer on levels (2d - 7)/7, returns (d, v)."""
    steps = levels - 1
    d = np.clip(np.floor(y * steps / 2.0 + levels / 2.0), 0, steps)
    return d.astype(int), (2.0 * d - steps) / steps


def sampled_system(model, delay, omega):
    """F, G, H of one run with state [x1, x2, v(n-1), s, c].

    The sine generator (s, c) runs at omega rad per cycle; the input is u = s.
    """
    a_matrix, b_u, _, _, _ = model.matrices()
    base = loop.sample_loop(model, delay)
    n = a_matrix.shape[0]

    block = np.zeros((n + 2, n + 2))
    block[:n, :n] = a_matrix
    block[:n, n] = b_u
    block[n:, n:] = [[0.0, omega], [-omega, 0.0]]
    step = linalg.expm(block)

    f = np.zeros((n + 3, n + 3))
    f[:n + 1, :n + 1] = base.f
    f[:n, n + 1:] = step[:n, n:]
    f[n + 1:, n + 1:] = step[n:, n:]
    g = np.zeros(n + 3)
    g[:n + 1] = base.g
    h = np.zeros(n + 3)
    h[:n + 1] = base.h
    # sample-and-hold input noise enters like a held input level
    noise_gain = np.zeros(n + 3)
    noise_gain[:n] = loop._integrals(a_matrix, 0.0, 1.0) @ b_u
    return f, g, h, noise_gain


@dataclass
class Corner:
    alpha1: float = 1.0
    alpha2: float = 1.0
    delay: float = loop.DELAY

    def label(self):
        return f"alpha1={self.alpha1:.3f} alpha2={self.alpha2:.3f} td={self.delay:.3f}"


@dataclass
class RunResult:
    peak_y: np.ndarray
    peak_states: np.ndarray  # (runs, 2): max |x1|, |x2|
    overloads: np.ndarray
    settled: np.ndarray  # first cycle of INSIDE_CYCLES inside the envelope, -1 if never
    output: np.ndarray = field(default=None)  # (runs, cycles) DAC codes d, if kept


def run(model, corners, amplitudes, cycles, frequency=F_TEST, seed=1,
        noise_rms=NOISE_RMS, switch_cycle=None, amplitude_after=None,
        envelope=None, keep_output=False, steady_after=0):
    """Run one modulator per corner and amplitude (paired elementwise).

    At switch_cycle the sine amplitude falls to amplitude_after (phase kept).
    envelope (runs, 3) bounds |x1|, |x2|, |y|; settled is the first cycle
    at or after switch_cycle from which the run stays inside it for
    INSIDE_CYCLES cycles.
    """
    count = len(corners)
    amplitudes = np.broadcast_to(np.asarray(amplitudes, float), (count,)).copy()
    omega = 2.0 * np.pi * frequency * loop.TS
    rng = np.random.default_rng(seed)

    systems = [sampled_system(model.scaled(c.alpha1, c.alpha2), c.delay, omega)
               for c in corners]
    f = np.stack([s[0] for s in systems])
    g = np.stack([s[1] for s in systems])
    h = np.stack([s[2] for s in systems])
    noise_gain = np.stack([s[3] for s in systems])

    phase = rng.uniform(0.0, 2.0 * np.pi, count)
    state = np.zeros((count, f.shape[1]))
    state[:, 3] = amplitudes * np.sin(phase)
    state[:, 4] = amplitudes * np.cos(phase)

    peak_y = np.zeros(count)
    peak_states = np.zeros((count, 2))
    overloads = np.zeros(count, dtype=int)
    settled = np.full(count, -1)
    inside_run = np.zeros(count, dtype=int)
    first_cycle = switch_cycle or 0
    output = np.zeros((count, cycles), dtype=np.int8) if keep_output else None
    noise = rng.standard_normal((cycles, count)) * noise_rms

    for n in range(cycles):
        if switch_cycle is not None and n == switch_cycle:
            state[:, 3:5] *= (np.asarray(amplitude_after) / amplitudes)[:, None]

        y = np.einsum("rj,rj->r", h, state)
        d, v = quantize(y)
        if keep_output:
            output[:, n] = d

        magnitude = np.abs(y)
        if n >= steady_after:
            np.maximum(peak_y, magnitude, out=peak_y)
            np.maximum(peak_states, np.abs(state[:, :2]), out=peak_states)
            overloads += magnitude > OVERLOAD
        if envelope is not None:
            outside = ((np.abs(state[:, 0]) > envelope[:, 0])
                       | (np.abs(state[:, 1]) > envelope[:, 1])
                       | (magnitude > envelope[:, 2]))
            if n >= first_cycle:
                inside_run = np.where(outside, 0, inside_run + 1)
                newly = (inside_run == INSIDE_CYCLES) & (settled < 0)
                settled[newly] = n - INSIDE_CYCLES + 1

        state = (np.einsum("rij,rj->ri", f, state) + g * v[:, None]
                 + noise_gain * noise[n][:, None])

    return RunResult(peak_y, peak_states, overloads, settled, output)


# BOX CHECK

ALPHA_MODES = ("both", "first", "second")


def corner(mode, alpha, delay):
    if mode == "both":
        return Corner(alpha, alpha, delay)
    if mode == "first":
        return Corner(alpha, 1.0, delay)
    if mode == "second":
        return Corner(1.0, alpha, delay)
    raise ValueError(f"unknown alpha mode {mode!r}")


def box_corners(alphas=(0.90, 1.10), delays=(0.47, 0.60), modes=ALPHA_MODES):
    corners = [corner(m, a, t) for m in modes for a in alphas for t in delays]
    unique = {(c.alpha1, c.alpha2, c.delay): c for c in corners}
    return list(unique.values())


@dataclass
class BoxResult:
    corners: list
    overload_cycles: np.ndarray  # per corner, -3 dBFS run
    peak_y: np.ndarray
    recovery: np.ndarray  # (corners, columns) cycles to settle after release or overdrive
    peak_overdrive: np.ndarray  # (corners, columns) peak |x| of that run
    amplitudes: tuple  # (frequency, amplitude, release or overdrive) per column
    cycles: int

    def converts(self):
        return self.overload_cycles == 0

    def recovers(self):
        bounded = self.peak_overdrive < 1e3
        return np.all(bounded & (self.recovery <= RECOVERY_CYCLES), axis=1)

    def passed(self):
        return self.converts() & self.recovers()

    def failures(self):
        lines = []
        for i, c in enumerate(self.corners):
            if self.overload_cycles[i]:
                lines.append(f"{c.label()}: {self.overload_cycles[i]} overload cycles "
                             f"at -3 dBFS, peak |y| {self.peak_y[i]:.3f}")
            for j, (f, a, kind) in enumerate(self.amplitudes):
                if self.recovery[i, j] > RECOVERY_CYCLES or self.peak_overdrive[i, j] >= 1e3:
                    lines.append(f"{c.label()}: {kind} at {20 * np.log10(a):+.1f} dBFS, "
                                 f"{f / 1e6:.2f} MHz, settles in {self.recovery[i, j]} cycles")
        return lines


TONES = (0.2e6, 0.8e6, 1.4e6, 1.875e6, F_TEST, 2.0e6)  # in-band tones held to the overload condition
PHASES = 3  # seeded tone phases per tone
STEADY_AFTER = 256  # overload counts from here; the release before it is held to the recovery limit


def box_check(model, corners, cycles=65536, overdrive_cycles=1024,
              settle_cycles=1024, levels_dbfs=(-1.0, -0.5, 0.0),
              frequencies=(F_TEST, 0.2e6), tones=TONES, phases=PHASES, seed=1):
    """Overload at -3 dBFS, release and recovery from overdrive, per corner.

    Overload: a -3 dBFS tone at each of `tones`, each at `phases` seeded
    phases, for `cycles` cycles from zero state; the counts and peaks are
    over all of them, from cycle STEADY_AFTER on.
    Release and recovery: the number of cycles until |x1|, |x2| and |y| stay
    for INSIDE_CYCLES cycles inside 1.02 times their steady peaks over every
    -3 dBFS tone run at the same corner, counted from the start of a
    -3 dBFS run from zero state (release, as when the integrators' resets
    open with the input present) and from the end of an overdrive at each of
    `levels_dbfs` (recovery, phase kept).  A run that never settles within
    settle_cycles counts as settle_cycles.
    """
    low = 10.0**(-3.0 / 20.0)
    amps = 10.0**(np.asarray(levels_dbfs, float) / 20.0)
    count, per = len(corners), len(amps)
    overloads = np.zeros(count, dtype=int)
    peak_y = np.zeros(count)
    peak_states = np.zeros((count, 2))
    for k, frequency in enumerate(tones):
        for p in range(phases):
            tone = run(model, corners, low, cycles, frequency=frequency,
                       seed=seed + 100 * (k + 1) + p, steady_after=STEADY_AFTER)
            overloads += tone.overloads
            np.maximum(peak_y, tone.peak_y, out=peak_y)
            np.maximum(peak_states, tone.peak_states, out=peak_states)
    # the steady envelope is the largest seen over every tone and phase, because the
    # peak of one run is a rare event that another run at another phase can exceed
    envelope = np.column_stack([peak_states, peak_y]) * ENVELOPE_MARGIN

    width = len(frequencies) * (per + 1)
    recovery = np.zeros((count, width), dtype=int)
    peak = np.zeros((count, width))
    labels = []
    for k, frequency in enumerate(frequencies):
        column = k * (per + 1)
        release = run(model, corners, low, settle_cycles, frequency=frequency,
                      seed=seed + 2 * k + 1, envelope=envelope)
        recovery[:, column] = np.where(release.settled < 0, settle_cycles, release.settled)
        peak[:, column] = release.peak_states.max(axis=1)
        labels.append((frequency, low, "release"))

        batch = [c for c in corners for _ in amps]
        result = run(model, batch, np.tile(amps, count),
                     overdrive_cycles + settle_cycles, frequency=frequency,
                     seed=seed + 2 * k + 1, switch_cycle=overdrive_cycles,
                     amplitude_after=np.full(len(batch), low),
                     envelope=np.repeat(envelope, per, axis=0))
        cycles_to = np.where(result.settled < 0, settle_cycles,
                             result.settled - overdrive_cycles)
        columns = slice(column + 1, column + 1 + per)
        recovery[:, columns] = cycles_to.reshape(count, per)
        peak[:, columns] = result.peak_states.max(axis=1).reshape(count, per)
        labels.extend((frequency, a, "overdrive") for a in amps)

    return BoxResult(corners, overloads, peak_y, recovery, peak, tuple(labels), cycles)


def alpha_range(model, alphas, delays, modes=ALPHA_MODES, cycles=65536,
                peak_limit=OVERLOAD, **box_options):
    """Widest alpha interval around 1 (on the given grid) where every delay passes.

    A corner passes when the -3 dBFS run keeps |y| at or below peak_limit
    and every overdrive recovers.  Returns {mode: (low, high)} and the box result.
    """
    alphas = np.sort(np.asarray(alphas, float))
    corners = [corner(m, a, t) for m in modes for a in alphas for t in delays]
    result = box_check(model, corners, cycles=cycles, **box_options)
    good = (result.peak_y <= peak_limit) & result.recovers()
    good = good.reshape(len(modes), len(alphas), len(delays)).all(axis=2)

    ranges = {}
    centre = int(np.argmin(np.abs(alphas - 1.0)))
    for i, mode in enumerate(modes):
        if not good[i, centre]:
            ranges[mode] = None
            continue
        low = high = centre
        while low > 0 and good[i, low - 1]:
            low -= 1
        while high < len(alphas) - 1 and good[i, high + 1]:
            high += 1
        ranges[mode] = (alphas[low], alphas[high])
    return ranges, result
