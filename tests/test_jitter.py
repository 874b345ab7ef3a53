import numpy as np
import pytest

from kazrc import jitter, loop


@pytest.fixture(scope="module")
def ntf():
    return loop.ntf_from_coefficients(loop.DESIGN)


def test_psi_eigen_matches_direct_sum(ntf):
    eigen, direct = jitter.psi_eigen(ntf), jitter.psi_direct(ntf)
    assert abs(eigen - direct) / direct < 1e-3
    assert eigen == pytest.approx(2.89, abs=0.05)


def test_psi_of_a_known_ntf():
    # NTF = 1 - z^-1 has g = [1, -2, 1], so psi = 3
    ntf = loop.NoiseTransfer(np.array([[0.0]]), np.array([1.0]), np.array([-1.0]))
    assert jitter.psi_direct(ntf) == pytest.approx(3.0)
    first_order = loop.NoiseTransfer(np.array([[0.5]]), np.array([1.0]), np.array([-0.5]))
    assert jitter.psi_eigen(first_order) == pytest.approx(jitter.psi_direct(first_order), rel=1e-9)


def test_psi_of_second_order_fir():
    # NTF = (1 - z^-1)^2: g = [1, -3, 3, -1], psi = 10
    f0 = np.array([[0.0, 0.0], [1.0, 0.0]])
    ntf = loop.NoiseTransfer(f0, np.array([1.0, 0.0]), np.array([-2.0, 1.0]))
    assert jitter.psi_direct(ntf) == pytest.approx(10.0)


def test_unstable_ntf_raises():
    ntf = loop.NoiseTransfer(np.array([[1.2]]), np.array([1.0]), np.array([0.1]))
    with pytest.raises(ValueError):
        jitter.psi_eigen(ntf)
    with pytest.raises(ValueError):
        jitter.psi_direct(ntf)


def test_terms_by_hand():
    psi = 5.6
    assert jitter.signal_term(1.0, 1.0e6, 80e6) == pytest.approx((2 * np.pi * 1e6)**2 / 80e6)
    assert jitter.loop_term(psi, 80e6, 8, 2.0) == pytest.approx(4.0 * 80e6 * psi / (3 * 49))
    assert jitter.loop_term(psi, levels=2) / jitter.loop_term(psi, levels=8) == pytest.approx(49.0)


def test_snr_uses_half_a_squared():
    psi, sigma = 5.6, 20e-12
    noise = jitter.jitter_noise(sigma, psi)
    snr = jitter.jitter_snr_db(sigma, psi)
    assert snr == pytest.approx(10 * np.log10(jitter.AMPLITUDE**2 / 2 / noise))
    assert jitter.jitter_snr_db(2 * sigma, psi) == pytest.approx(snr - 6.0206, abs=1e-3)


def test_snr_at_the_three_jitters(ntf):
    psi = jitter.psi_eigen(ntf)
    snr = [jitter.jitter_snr_db(s, psi) for s in jitter.SIGMAS]
    assert snr == pytest.approx([88.44, 76.40, 56.40], abs=0.05)


def test_loop_term_dominates_at_80mhz(ntf):
    psi = jitter.psi_eigen(ntf)
    ratio = jitter.loop_term(psi) / jitter.signal_term()
    assert 6.5 < ratio < 7.5


def test_other_noise_adds():
    psi = 5.6
    bare = jitter.jitter_snr_db(50e-12, psi)
    noise = jitter.jitter_noise(50e-12, psi)
    assert jitter.jitter_snr_db(50e-12, psi, other_noise=noise) == pytest.approx(bare - 3.0103, abs=1e-3)


def test_negative_jitter_raises():
    with pytest.raises(ValueError):
        jitter.jitter_noise(-1e-12, 5.6)


# MODEL AGAINST THE CLOSED FORM

def test_prediction_adds_the_free_noise():
    psi, amplitude, frequency = 2.9, 0.69, 1.9e6
    alone = jitter.jitter_noise(100e-12, psi, amplitude, frequency)
    signal = amplitude**2 / 2.0
    assert jitter.predicted_snr_db(100e-12, psi, amplitude, frequency, alone) == pytest.approx(
        10.0 * np.log10(signal / (2.0 * alone)))
    assert jitter.predicted_snr_db(0.0, psi, amplitude, frequency, alone) == pytest.approx(
        10.0 * np.log10(signal / alone))
    # twice the jitter is four times its noise
    assert (jitter.predicted_snr_db(200e-12, psi, amplitude, frequency, 0.0)
            == pytest.approx(jitter.predicted_snr_db(100e-12, psi, amplitude, frequency, 0.0) - 6.0206,
                             abs=1e-3))


def test_prediction_refuses_bad_inputs():
    for amplitude, free in ((0.0, 1e-7), (0.69, -1e-7), (0.69, float("nan")), (float("nan"), 1e-7)):
        with pytest.raises(ValueError):
            jitter.predicted_snr_db(50e-12, 2.9, amplitude, 1.9e6, free)


def test_worst_deviation_in_both_orders():
    assert jitter.worst_deviation([60.0, 58.0, 55.0], [60.2, 56.5, 55.3]) == pytest.approx((1.5, 1))
    assert jitter.worst_deviation([55.0, 58.0, 60.0], [55.3, 56.5, 60.2]) == pytest.approx((1.5, 1))
    # a model below the prediction counts as much as one above it
    assert jitter.worst_deviation([60.0, 55.0], [59.0, 57.0]) == pytest.approx((2.0, 1))
    assert jitter.worst_deviation([55.0, 60.0], [57.0, 59.0]) == pytest.approx((2.0, 0))


def test_worst_deviation_refuses_bad_inputs():
    for model_db, predicted_db in (([], []), ([60.0], [60.0, 61.0]), ([float("nan")], [60.0]),
                                   ([60.0], None)):
        with pytest.raises((ValueError, TypeError)):
            jitter.worst_deviation(model_db, predicted_db)
