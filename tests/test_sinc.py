import numpy as np
import pytest

from kazrc import sinc


def test_dc_codes_read_their_level():
    for code, level in [(7, 1.0), (0, -1.0), (5, 3 / 7), (3, -1 / 7)]:
        out = sinc.decimate(np.full(1024, code))
        assert np.allclose(out, level)


def test_dithered_pattern_reads_its_mean():
    codes = np.tile([5, 4], 512)  # (3/7 + 1/7)/2 = 2/7
    assert np.allclose(sinc.decimate(codes), 2 / 7)
    codes = np.tile([4, 3, 3, 3], 256)  # (1/7 - 3/7)/4 = -1/14
    assert np.allclose(sinc.decimate(codes), -1 / 14)


def test_one_output_per_ratio_samples():
    out = sinc.decimate(np.full(255 + 128 * 3, 4))
    assert out.size == 4
    assert sinc.taps().sum() == pytest.approx(1.0)
    assert sinc.taps().size == 255


def test_step_is_weighted_by_a_triangle():
    codes = np.r_[np.full(127, 0), np.full(128, 7)]
    # the first 127 taps of the triangle hold (1 + ... + 127)/128^2 of the weight
    low = (127 * 128 / 2) / 128**2
    assert sinc.decimate(codes)[0] == pytest.approx(-low + (1 - low))


@pytest.mark.parametrize("codes", [None, [], np.full(254, 4), np.r_[np.full(300, 4), 8],
                                   np.r_[np.full(300, 4), -1], np.r_[np.full(300, 4.0), 3.5],
                                   np.r_[np.full(300, 4.0), np.nan], np.array(["4"] * 300),
                                   np.full((2, 300), 4)])
def test_garbled_codes_raise(codes):
    with pytest.raises(ValueError):
        sinc.decimate(codes)
