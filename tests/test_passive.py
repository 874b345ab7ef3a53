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
