import numpy as np
import pytest

from kazrc import invariants

TS = 12.5e-9


def nrz(bits, delay=0.3e-9, swing=0.5, points=50, dip_at=None):
    """Differential unit output: changes `delay` after each falling edge (mid-cycle)."""
    time = np.arange(len(bits) * points) * TS / points
    out = np.empty_like(time)
    for k, t in enumerate(time):
        cycle = int((t - 0.5 * TS - delay) // TS)
        cycle = min(max(cycle, 0), len(bits) - 1)
        out[k] = swing if bits[cycle] else -swing
    if dip_at is not None:
        out[(time > dip_at) & (time < dip_at + 1e-9)] = 0.0
    falling = 0.5 * TS + TS * np.arange(len(bits))
    return time, out, falling


def test_clean_nrz_has_no_violation():
    time, out, falling = nrz([0, 1, 1, 0, 1, 0, 0, 1])
    assert invariants.dac_violations(time, [out], falling, 0.5, 1e-9) == 0


def test_late_transition_counts():
    time, out, falling = nrz([0, 1, 1, 0], delay=3e-9)
    assert invariants.dac_violations(time, [out], falling, 0.5, 1e-9) == 2


def test_return_to_common_between_equal_codes_counts():
    time, out, falling = nrz([1, 1, 1, 1], dip_at=2.2 * TS)
    assert invariants.dac_violations(time, [out], falling, 0.5, 1e-9) == 1


def test_dac_violations_needs_edges():
    time, out, _ = nrz([0, 1])
    with pytest.raises(ValueError):
        invariants.dac_violations(time, [out], [], 0.5, 1e-9)


def test_word_changes_counted_once_per_step():
    time = np.linspace(0, 10, 1001)
    b0 = np.where(time > 3, 1.8, 0.0)
    b1 = np.where(time > 3, 1.8, 0.0)
    b1 = np.where(time > 7, 0.0, b1)
    assert invariants.count_word_changes(time, [b0, b1], 1.8, 0, 10) == 2
    assert invariants.count_word_changes(time, [b0, b1], 1.8, 4, 10) == 1
    assert invariants.count_word_changes(time, [b0, b1], 1.8, 8, 10) == 0


def test_word_changes_rejects_empty_interval():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        invariants.count_word_changes(time, [time], 1.8, 0.5, 0.5)


def test_word_reads_lsb_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    assert invariants.word(time, [high, low, low, high], 1.8, 0.5) == 9
    assert invariants.word(time, [low, high, high, low], 1.8, 0.5) == 6


def test_first_crossing_direction():
    time = np.linspace(0, 4, 5)
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert invariants.first_crossing(time, values, 0.5) == pytest.approx(0.5)
    assert invariants.first_crossing(time, values, 0.5, rising=False) == pytest.approx(1.5)
    assert invariants.first_crossing(time, values, 0.5, after=1.0) == pytest.approx(2.5)
    assert invariants.first_crossing(time, values, 2.0) is None


def test_eprint_unknown_count(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("\n**** Results Data ****\n\nTime or Step\nclk\ndet\n\n\n"
                    "0.0e+00 0s 0s\n1.0e-09 Us 0s\n2.0e-09 1s Uz\n3.0e-09 0s 1r\n\n"
                    "**** Messages ****\n\n**** Statistics ****\nOperating point load calls: 12\n")
    times, states = invariants.read_eprint(path)
    assert invariants.count_unknown(times, states, 0.0) == 2
    assert invariants.count_unknown(times, states, 1.5e-9) == 1
    assert invariants.count_unknown(times, states, 2.5e-9) == 0


def test_eprint_garbled_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("Time or Step\nclk\n\n0.0e+00 0s extra\n")
    with pytest.raises(ValueError):
        invariants.read_eprint(path)
    path.write_text("nothing here\n")
    with pytest.raises(ValueError):
        invariants.read_eprint(path)


def test_wrdata_shape_checked(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 2\n1 1 2\n")
    time, columns = invariants.read_wrdata(path, ["a", "b"])
    assert columns["b"][1] == 2
    with pytest.raises(ValueError):
        invariants.read_wrdata(path, ["a"])
    with pytest.raises(ValueError):
        invariants.read_wrdata(tmp_path / "missing.txt", ["a"])
