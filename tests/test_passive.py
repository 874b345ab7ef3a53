import numpy as np
import pytest

from kazrc import passive


def table_text(r1=10e3, r2=3e3, c0=1.764e-12, cu=0.111e-12):
    lines = []
    for code in range(16):
        c = c0 + code * cu
        lines.append(f"{code} {r1} {c} {r2} {c}")
    return "\n".join(lines) + "\n"


def test_products_and_errors(tmp_path):
    path = tmp_path / "passive.txt"
    path.write_text(table_text())
    table = passive.read_passive_table(path)
    tau = passive.products(table, "r1", "c1")
    assert tau[0] == pytest.approx(10e3 * 1.764e-12)
    errors = passive.error_pct(tau, 10e3 * 2.45e-12)
    assert errors[0] == pytest.approx(-28.0, abs=0.01)
    assert passive.best_code(errors) == 6
    assert passive.monotonic(tau) == 1


def test_factor_of_two_moves_the_code(tmp_path):
    path = tmp_path / "passive.txt"
    path.write_text(table_text(r1=20e3))
    table = passive.read_passive_table(path)
    errors = passive.error_pct(passive.products(table, "r1", "c1"), 10e3 * 2.45e-12)
    assert passive.best_code(errors) == 0
    assert errors[0] == pytest.approx(44.0, abs=0.01)


def test_worst_abs_either_order():
    assert passive.worst_abs([-5.0, 3.0]) == 5.0
    assert passive.worst_abs([3.0, -5.0]) == 5.0
    assert passive.worst_abs([2.0, 7.0]) == 7.0
    assert passive.worst_abs([7.0, 2.0]) == 7.0
    with pytest.raises(ValueError):
        passive.worst_abs([])


def test_monotonic_catches_a_step_down_in_either_place():
    assert passive.monotonic([1.0, 2.0, 3.0]) == 1
    assert passive.monotonic([1.0, 3.0, 2.0]) == 0
    assert passive.monotonic([2.0, 1.0, 3.0]) == 0
    assert passive.monotonic([1.0, 1.0, 2.0]) == 0


def test_garbled_and_missing_tables_fail(tmp_path):
    path = tmp_path / "passive.txt"
    path.write_text(table_text().replace("0 10000.0", "0 x", 1))
    with pytest.raises(ValueError):
        passive.read_passive_table(path)
    path.write_text("\n".join(table_text().splitlines()[:15]) + "\n")
    with pytest.raises(ValueError):
        passive.read_passive_table(path)
    path.write_text(table_text().replace("1.764e-12", "-1.764e-12", 1))
    with pytest.raises(ValueError):
        passive.read_passive_table(path)
    with pytest.raises(ValueError):
        passive.read_passive_table(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        passive.error_pct([1.0], 0.0)


def copies(r1=10e3, r2=3.78e3, c0=1.764e-12, cu=0.111e-12, ron=200.0, sign=1.0):
    """Currents of the bench copies: resistors at 0.1 V, banks on the triangle through R_on."""
    step = 0.05e-9
    time = np.arange(0, 16 * passive.CODE_TIME + 5e-9, step)
    phase = (time % 40e-9) / 20e-9
    drive = np.where(phase < 1, 0.8 + 0.2 * phase, 1.2 - 0.2 * phase)
    code = np.minimum((time // passive.CODE_TIME).astype(int), 15)
    c = c0 + code * cu
    cap_volts = np.empty_like(time)
    cap_volts[0] = drive[0]
    for k in range(1, time.size):
        tau = ron * c[k]
        cap_volts[k] = cap_volts[k - 1] + (drive[k] - cap_volts[k - 1]) * (1 - np.exp(-step / tau))
    current = sign * np.gradient(cap_volts, time) * c
    return time, np.full_like(time, 0.1 / r1), current, np.full_like(time, 0.1 / r2), current


def test_transient_copies_give_r_and_c():
    time, r1, c1, r2, c2 = copies()
    table = passive.from_transient(time, r1, c1, r2, c2)
    assert table["r1"][3] == pytest.approx(10e3, rel=1e-6)
    assert table["r2"][3] == pytest.approx(3.78e3, rel=1e-6)
    assert table["c1"][0] == pytest.approx(1.764e-12, rel=2e-3)
    assert table["c1"][15] == pytest.approx(1.764e-12 + 15 * 0.111e-12, rel=2e-3)
    assert passive.monotonic(table["c1"]) == 1


def test_transient_copies_catch_a_factor_of_two_and_a_sign():
    time, r1, c1, r2, c2 = copies(cu=0.222e-12)
    table = passive.from_transient(time, r1, c1, r2, c2)
    assert table["c1"][15] == pytest.approx(1.764e-12 + 15 * 0.222e-12, rel=2e-3)
    time, r1, c1, r2, c2 = copies(sign=-1.0)
    with pytest.raises(ValueError):
        passive.from_transient(time, r1, c1, r2, c2)


def test_transient_copies_need_the_whole_count():
    time, r1, c1, r2, c2 = copies()
    cut = time < 10 * passive.CODE_TIME
    with pytest.raises(ValueError):
        passive.from_transient(time[cut], r1[cut], c1[cut], r2[cut], c2[cut])
