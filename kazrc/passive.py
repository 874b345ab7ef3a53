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


# TRANSIENT MEASUREMENT
CODE_TIME = 140e-9  # each code of the copies' counter
RAMP_TIME = 20e-9  # half a period of the triangle drive, rising first
RAMP_SLOPE = 0.2 / RAMP_TIME  # V/s
RESISTOR_VOLTS = 0.1
SETTLE = 20e-9  # skipped after each code step
EDGE = 4e-9  # skipped at each end of a ramp


def _ramp_mean(time, current, start):
    grid = np.linspace(start + EDGE, start + RAMP_TIME - EDGE, 64)
    return float(np.mean(np.interp(grid, time, current)))


def from_transient(time, r1, c1, r2, c2):
    """Passive table from the copies' currents while they count through the codes.

    A bank's capacitance is the difference of its mean current on rising and falling ramps,
    taken away from the corners, over twice the slope; a resistor's is its volts over its
    mean current.
    """
    time = np.asarray(time)
    if time.size < 2 or time[-1] < CODES * CODE_TIME:
        raise ValueError(f"the record ends before the last code ({CODES * CODE_TIME:.3g} s)")
    rows = []
    for code in range(CODES):
        begin, end = code * CODE_TIME + SETTLE, (code + 1) * CODE_TIME
        first = int(np.ceil(begin / RAMP_TIME - 1e-9))
        last = int(np.floor(end / RAMP_TIME + 1e-9)) - 1
        ramps = range(first, last + 1)
        values = []
        for current in (c1, c2):
            rising = [_ramp_mean(time, current, k * RAMP_TIME) for k in ramps if k % 2 == 0]
            falling = [_ramp_mean(time, current, k * RAMP_TIME) for k in ramps if k % 2 == 1]
            if not rising or not falling:
                raise ValueError("a code holds no whole rising and falling ramp")
            values.append((np.mean(rising) - np.mean(falling)) / (2 * RAMP_SLOPE))
        window = (time >= begin) & (time <= end)
        resistors = [RESISTOR_VOLTS / np.mean(np.asarray(current)[window]) for current in (r1, r2)]
        rows.append((code, resistors[0], values[0], resistors[1], values[1]))
    table = np.array(rows)
    if not np.all(np.isfinite(table[:, 1:])) or np.any(table[:, 1:] <= 0):
        raise ValueError("a resistance or capacitance came out not positive")
    return {name: table[:, k] for k, name in enumerate(COLUMNS)}
