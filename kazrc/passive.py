"""Passive RC products of the integrators, per capacitor code, from the bench's AC table."""

import numpy as np

CODES = 16
COLUMNS = ("code", "r1", "c1", "r2", "c2")


def read_passive_table(path):
    """The table that the cal and codes benches write: code, Rin, C1, R2, C2 for codes 0 to 15."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable passive table ({error})") from error
    if rows.shape != (CODES, len(COLUMNS)):
        raise ValueError(f"{path}: shape {rows.shape}, expected {(CODES, len(COLUMNS))}")
    if not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise ValueError(f"{path}: codes out of order")
    values = rows[:, 1:]
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{path}: a resistance or capacitance is not positive")
    return {name: rows[:, k] for k, name in enumerate(COLUMNS)}


def products(table, resistor, capacitor):
    return table[resistor] * table[capacitor]


def error_pct(tau, nominal):
    if nominal <= 0:
        raise ValueError("nominal time constant must be positive")
    return 100.0 * (np.asarray(tau) / nominal - 1.0)


def best_code(errors):
    """The code whose product lies nearest nominal."""
    return int(np.argmin(np.abs(errors)))


def worst_abs(errors):
    """The largest error magnitude of several, keeping nothing of the sign."""
    errors = np.atleast_1d(errors)
    if errors.size == 0:
        raise ValueError("no errors given")
    return float(np.max(np.abs(errors)))


def monotonic(tau):
    """1 when the product rises at every step of the code, else 0."""
    tau = np.asarray(tau)
    if tau.size < 2:
        raise ValueError("need at least two codes")
    return int(np.all(np.diff(tau) > 0))
