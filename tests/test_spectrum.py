import numpy as np
import pytest

from kazrc import spectrum

SIZE = 1024
F_TONE = 1.9e6
AMPLITUDE = 10.0**(-3.0 / 20.0)


def shaped_noise(rng, sigma=0.04, size=SIZE):
    """White noise through (1 - z^-1)^2."""
    return np.diff(rng.normal(0.0, sigma, size + 2), n=2)


def inband_power(sigma=0.04, size=SIZE, bins=25.5):
    """Expected power of the shaped noise over the counted bins (1 to 25, 0.5 bin each side)."""
    omega = np.linspace(0.0, 2.0 * np.pi * bins / size, 20001)
    return float(sigma**2 * np.trapezoid((2.0 * np.sin(omega / 2.0))**4, omega) / np.pi)


def tone(amplitude=AMPLITUDE, phase=0.3, size=SIZE):
    n = np.arange(size)
    return amplitude * np.sin(2.0 * np.pi * F_TONE / spectrum.FS * n + phase)


def test_band_is_bins_1_to_25_at_1024():
    rng = np.random.default_rng(1)
    result = spectrum.analyse(tone() + shaped_noise(rng), F_TONE)
    assert result.band_bins == 25
    assert result.bin_width == pytest.approx(78125.0)


def test_sndr_of_shaped_noise_and_sine():
    # one 1024-cycle record of shaped noise spreads by about 1.7 dB rms, so
    # the known answer is held over the mean noise of 48 records
    rng = np.random.default_rng(11)
    expected = 10.0 * np.log10(AMPLITUDE**2 / 2.0 / inband_power())
    results = [spectrum.analyse(tone(phase=rng.uniform(0, 2 * np.pi)) + shaped_noise(rng),
                                F_TONE) for _ in range(48)]
    noise = np.mean([r.noise_power for r in results])
    signal = np.mean([r.signal_power for r in results])
    assert 10.0 * np.log10(signal / noise) == pytest.approx(expected, abs=0.5)
    assert np.median([r.sndr_db for r in results]) == pytest.approx(expected, abs=1.0)


def test_fit_share_is_needed():
    rng = np.random.default_rng(12)
    results = [spectrum.analyse(tone() + shaped_noise(rng), F_TONE) for _ in range(16)]
    share = np.mean([r.fit_share / r.noise_power for r in results])
    assert 0.1 < share < 0.5


def test_white_noise_power_scale():
    rng = np.random.default_rng(7)
    sigma = 0.01
    records = [spectrum.analyse(tone() + rng.normal(0.0, sigma, SIZE), F_TONE).noise_power
               for _ in range(40)]
    expected = sigma**2 * 2.0 * 25 / SIZE
    assert np.mean(records) == pytest.approx(expected, rel=0.15)


def test_amplitude_and_phase_of_fit():
    noise = shaped_noise(np.random.default_rng(2))
    result = spectrum.analyse(0.5 * tone(phase=0.3) + noise, F_TONE)
    assert result.amplitude == pytest.approx(0.5 * AMPLITUDE, rel=0.01)
    assert result.signal_power == pytest.approx((0.5 * AMPLITUDE)**2 / 2.0, rel=0.02)
    assert result.phase == pytest.approx(0.3, abs=0.02)

    inverted = spectrum.analyse(-(0.5 * tone(phase=0.3)) + noise, F_TONE)
    assert inverted.amplitude == pytest.approx(0.5 * AMPLITUDE, rel=0.01)
    assert np.cos(inverted.phase - 0.3) == pytest.approx(-1.0, abs=1e-3)


def test_halved_tone_reads_6db_lower():
    noise = shaped_noise(np.random.default_rng(3))
    full = spectrum.sndr_db(tone() + noise, F_TONE)
    half = spectrum.sndr_db(0.5 * tone() + noise, F_TONE)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_offset_is_not_noise():
    noise = shaped_noise(np.random.default_rng(4))
    plain = spectrum.sndr_db(tone() + noise, F_TONE)
    shifted = spectrum.sndr_db(tone() + noise + 0.05, F_TONE)
    assert shifted == pytest.approx(plain, abs=0.1)


def test_codes_to_levels():
    assert np.allclose(spectrum.levels_from_codes([0, 7, 3, 4]), [-1.0, 1.0, -1 / 7, 1 / 7])
    with pytest.raises(ValueError):
        spectrum.levels_from_codes([0, 8])
    with pytest.raises(ValueError):
        spectrum.levels_from_codes([0.5, 1])


@pytest.mark.parametrize("record", [None, [], np.zeros((4, 256)),
                                    np.r_[np.zeros(1023), np.nan], "1 2 3"])
def test_missing_or_garbled_record_raises(record):
    with pytest.raises((ValueError, TypeError)):
        spectrum.analyse(record, F_TONE)


def test_short_record_raises():
    noise = shaped_noise(np.random.default_rng(5))
    with pytest.raises(ValueError):
        spectrum.analyse((tone() + noise)[:256], F_TONE)


def test_tone_outside_band_raises():
    noise = shaped_noise(np.random.default_rng(6))
    with pytest.raises(ValueError):
        spectrum.analyse(tone() + noise, 2.5e6)


def test_noise_free_record_raises():
    with pytest.raises(ValueError):
        spectrum.analyse(np.zeros(SIZE), F_TONE)
