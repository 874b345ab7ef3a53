import numpy as np
import pytest

from kazrc import dynamic_range

LEVELS = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1, 0]


def line(levels, floor_dbfs=-66.0, peak=-1.0):
    """SNDR of slope 1 from 0 dB at floor_dbfs up to the peak, then overload."""
    levels = np.asarray(levels, dtype=float)
    sndr = levels - floor_dbfs
    return np.where(levels > peak, sndr - 8.0 * (levels - peak), sndr)


def test_known_line_gives_its_range():
    found = dynamic_range.dynamic_range(LEVELS, line(LEVELS))
    assert found.peak_dbfs == -1.0
    assert found.peak_sndr_db == pytest.approx(65.0)
    assert found.zero_dbfs == pytest.approx(-66.0)
    assert found.range_db == pytest.approx(65.0)


def test_crossing_is_interpolated_between_levels():
    # 0 dB lies 0.4 and then 0.8 of the way from -70 to -60 dBFS
    sndr = line(LEVELS)
    sndr[1], sndr[2] = -4.0, 6.0
    found = dynamic_range.dynamic_range(LEVELS, sndr)
    assert found.zero_dbfs == pytest.approx(-66.0)
    sndr[1], sndr[2] = -8.0, 2.0
    found = dynamic_range.dynamic_range(LEVELS, sndr)
    assert found.zero_dbfs == pytest.approx(-62.0)
    assert found.range_db == pytest.approx(61.0)


def test_the_last_crossing_below_the_peak_counts():
    sndr = line(LEVELS)
    sndr[2] = -1.0  # a dip at -60 dBFS after a crossing at -66
    found = dynamic_range.dynamic_range(LEVELS, sndr)
    assert -60.0 < found.zero_dbfs < -50.0


def test_curve_that_never_reaches_zero_fails():
    with pytest.raises(ValueError):
        dynamic_range.dynamic_range(LEVELS, line(LEVELS) - 80.0)


def test_sweep_that_starts_above_zero_fails():
    with pytest.raises(ValueError):
        dynamic_range.dynamic_range(LEVELS, line(LEVELS, floor_dbfs=-90.0))


@pytest.mark.parametrize("levels, sndr", [
    (LEVELS, line(LEVELS)[:-1]),
    (LEVELS[::-1], line(LEVELS)),
    (LEVELS, np.where(np.arange(len(LEVELS)) == 3, np.nan, line(LEVELS))),
    ([-80, -40], [-10.0, 30.0]),
    ([], []),
])
def test_garbled_input_fails(levels, sndr):
    with pytest.raises(ValueError):
        dynamic_range.dynamic_range(levels, sndr)
