"""Clock jitter of the NRZ DAC, after Section 3 of 'Analysis of clock jitter
error in multibit continuous-time sigma-delta modulators with NRZ feedback
waveform' (Tortosa, de la Rosa, Rodriguez-Vazquez, Fernandez).

The DAC edge error is (v(n) - v(n-1)) * dT(n)/Ts.  Its in-band power has a
signal term A^2*w^2/fs and a loop term X^2*fs*psi/(3*(2^B - 1)^2), both times
band*sigma^2.  psi is half the energy of the impulse response of
(1 - z^-1)*NTF(z).  The signal power is A^2/2 as in the paper's eq. (5); the
paper's eq. (15) writes A^2 in its numerator, 3 dB too high.

Running this module (python3 -m kazrc.jitter [path]) writes the plot
doc/jitter_terms.png; that command is the plot's generator.
"""

import sys

import numpy as np

from . import loop

FULL_SCALE_RANGE = 2.0  # X: quantizer range in FS units, -1 to +1
AMPLITUDE = 10.0**(-3.0 / 20.0)  # -3 dBFS, FS units
F_INPUT = 1.9e6
SIGMAS = (5e-12, 20e-12, 200e-12)


def psi_eigen(ntf):
    """psi from the eigenvalues and eigenvectors of the NTF state matrix.

    With F0 = T diag(lambda) T^-1, g = g0 T and p = T^-1 p0,
    psi = 1 - g.p + sum_kj g_k p_k g_j p_j (1 - lambda_j)/(1 - lambda_k lambda_j).
    """
    eigenvalues, vectors = np.linalg.eig(ntf.f0)
    if np.max(np.abs(eigenvalues)) >= 1.0:
        raise ValueError("NTF is unstable, psi is undefined")
    if np.linalg.cond(vectors) > 1e8:
        raise ValueError("NTF state matrix is not diagonalisable")
    g = ntf.g0 @ vectors
    p = np.linalg.solve(vectors, ntf.p0)
    weight = g * p
    pair = np.outer(weight, weight)
    kernel = (1.0 - eigenvalues[None, :]) / (1.0 - np.outer(eigenvalues, eigenvalues))
    psi = 1.0 - np.sum(weight) + np.sum(pair * kernel)
    if abs(psi.imag) > 1e-9 * abs(psi.real):
        raise ValueError(f"psi came out complex: {psi}")
    return float(psi.real)


def psi_direct(ntf, count=None):
    """psi = 1/2 * sum g[n]^2, g the impulse response of (1 - z^-1)*NTF(z)."""
    if count is None:
        radius = np.max(np.abs(ntf.poles()))
        if radius >= 1.0:
            raise ValueError("NTF is unstable, psi is undefined")
        count = int(np.ceil(np.log(1e-12) / np.log(max(radius, 1e-3)))) + 16
    response = ntf.impulse(count)
    difference = np.diff(response, prepend=0.0)
    return 0.5 * float(np.sum(difference**2))


def signal_term(amplitude=AMPLITUDE, frequency=F_INPUT, fs=loop.FS):
    """A^2*w^2/fs (FS^2/s)."""
    return amplitude**2 * (2.0 * np.pi * frequency)**2 / fs


def loop_term(psi, fs=loop.FS, levels=loop.LEVELS, full_scale_range=FULL_SCALE_RANGE):
    """X^2*fs*psi/(3*(2^B - 1)^2), with 2^B the level count (FS^2/s)."""
    return full_scale_range**2 * fs * psi / (3.0 * (levels - 1)**2)


def jitter_noise(sigma, psi, amplitude=AMPLITUDE, frequency=F_INPUT, fs=loop.FS,
                 band=loop.BAND, levels=loop.LEVELS, full_scale_range=FULL_SCALE_RANGE):
    """In-band jitter noise power (FS^2) for rms jitter sigma (s)."""
    if sigma < 0.0:
        raise ValueError("rms jitter cannot be negative")
    terms = (signal_term(amplitude, frequency, fs)
             + loop_term(psi, fs, levels, full_scale_range))
    return band * sigma**2 * terms


def jitter_snr_db(sigma, psi, amplitude=AMPLITUDE, frequency=F_INPUT, fs=loop.FS,
                  band=loop.BAND, levels=loop.LEVELS, full_scale_range=FULL_SCALE_RANGE,
                  other_noise=0.0):
    """Jitter-limited SNR, signal power A^2/2.

    other_noise (FS^2) adds the in-band noise of a jitter-free run, which the
    model's SNR carries and the closed form does not.
    """
    noise = jitter_noise(sigma, psi, amplitude, frequency, fs, band, levels,
                         full_scale_range) + other_noise
    return 10.0 * np.log10(0.5 * amplitude**2 / noise)


# MODEL AGAINST THE CLOSED FORM

def predicted_snr_db(sigma, psi, amplitude, frequency, free_noise, fs=loop.FS, band=loop.BAND,
                     levels=loop.LEVELS):
    """SNR that a model run with rms jitter sigma should show.

    amplitude (FS) and free_noise (FS^2, in band) come from the model's jitter-free run of
    the same input, so the closed form only has to account for the jitter.
    """
    if not (np.isfinite(free_noise) and free_noise >= 0.0):
        raise ValueError(f"jitter-free noise must be a non-negative power, not {free_noise}")
    if not (np.isfinite(amplitude) and amplitude > 0.0):
        raise ValueError(f"amplitude must be positive, not {amplitude}")
    return jitter_snr_db(sigma, psi, amplitude, frequency, fs, band, levels,
                         other_noise=free_noise)


def worst_deviation(model_db, predicted_db):
    """(largest |model - prediction| in dB, its index) over paired points."""
    model_db = np.asarray(model_db, dtype=float)
    predicted_db = np.asarray(predicted_db, dtype=float)
    if model_db.ndim != 1 or model_db.size == 0 or model_db.shape != predicted_db.shape:
        raise ValueError("model and prediction must be paired, non-empty lists")
    if not (np.all(np.isfinite(model_db)) and np.all(np.isfinite(predicted_db))):
        raise ValueError("model or prediction holds NaN or infinite values")
    deviation = np.abs(model_db - predicted_db)
    index = int(np.argmax(deviation))
    return float(deviation[index]), index


# PLOT

def plot_terms(path, k=None, delay=loop.DELAY):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    k = k or loop.DESIGN
    ntf = loop.ntf_from_coefficients(k, delay)
    psi = psi_eigen(ntf)

    rates = np.geomspace(20e6, 400e6, 60)
    level_counts = np.array([2, 3, 4, 6, 8, 12, 16, 32])
    sigma = 20e-12

    figure, axes = plt.subplots(2, 2, figsize=(8.0, 6.0), sharex="col")
    top_rate, top_levels = axes[0]
    low_rate, low_levels = axes[1]

    # terms against clock rate, 8 levels
    megahertz = rates / 1e6
    top_rate.loglog(megahertz, signal_term(fs=rates), label="signal term $A^2\\omega^2/f_s$")
    top_rate.loglog(megahertz, loop_term(psi, fs=rates), label="loop term, 8 levels")
    top_rate.axvline(loop.FS / 1e6, color="grey", linestyle=":")
    top_rate.set_ylabel("term (FS$^2$/s)")
    top_rate.legend(fontsize=7)

    sqnr = [loop.ideal_sqnr_db(ntf, fs=r) for r in rates]
    low_rate.semilogx(megahertz, sqnr, label="ideal SQNR, 8 levels")
    for s in (5e-12, 20e-12):
        low_rate.semilogx(megahertz, [jitter_snr_db(s, psi, fs=r) for r in rates],
                          label=f"jitter SNR, {s * 1e12:.0f} ps")
    low_rate.axhline(60.0, color="black", linewidth=0.8)
    low_rate.axvline(loop.FS / 1e6, color="grey", linestyle=":")
    low_rate.set_xticks([20, 40, 80, 160, 320], ["20", "40", "80", "160", "320"])
    low_rate.minorticks_off()
    low_rate.set_xlabel("clock rate (MHz)")
    low_rate.set_ylabel("SNR at -3 dBFS (dB)")
    low_rate.legend(fontsize=7)

    # terms against level count, 80 MHz
    top_levels.semilogy(level_counts, np.full(level_counts.shape, signal_term()),
                        marker="o", label="signal term")
    top_levels.semilogy(level_counts, loop_term(psi, levels=level_counts),
                        marker="o", label="loop term, 80 MHz")
    top_levels.axvline(loop.LEVELS, color="grey", linestyle=":")
    top_levels.set_xscale("log", base=2)
    top_levels.legend(fontsize=7)

    low_levels.plot(level_counts, [jitter_snr_db(sigma, psi, levels=n) for n in level_counts],
                    marker="o", label="jitter SNR, 20 ps")
    low_levels.plot(level_counts,
                    [loop.ideal_sqnr_db(ntf, levels=n) for n in level_counts],
                    marker="o", label="ideal SQNR, 80 MHz")
    low_levels.axhline(70.0, color="black", linewidth=0.8, linestyle="--")
    low_levels.axhline(60.0, color="black", linewidth=0.8)
    low_levels.axvline(loop.LEVELS, color="grey", linestyle=":")
    low_levels.set_xscale("log", base=2)
    low_levels.set_xticks(level_counts, [str(n) for n in level_counts])
    low_levels.set_xlabel("quantizer levels $2^B$")
    low_levels.legend(fontsize=7)

    for axis in axes.flat:
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"NRZ jitter terms, psi = {psi:.2f}, -3 dBFS at 1.9 MHz, 2 MHz band "
                    "(made by python3 -m kazrc.jitter)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    plot_terms(sys.argv[1] if len(sys.argv) > 1 else "doc/jitter_terms.png")
