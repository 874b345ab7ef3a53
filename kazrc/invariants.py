"""Invariant counts of the transistor benches, read from ngspice's wrdata and eprint files."""

import numpy as np

STRONG_LEVELS = {"0", "1"}


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, written with wr_singlescale (time, then one column a name)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from error
    if table.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {len(names) + 1} for {names}")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: table[:, k + 1] for k, name in enumerate(names)}


def read_eprint(path):
    """Event table of an ngspice `eprint`: times and, for each node, its state strings."""
    with open(path) as source:
        lines = [line.strip() for line in source]
    try:
        start = lines.index("Time or Step")
    except ValueError as error:
        raise ValueError(f"{path}: no eprint header") from error
    names, rows = [], []
    position = start + 1
    while position < len(lines) and lines[position]:
        names.append(lines[position])
        position += 1
    for line in lines[position:]:
        if line.startswith("****"):
            break
        if not line:
            continue
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}: unparsed line {line!r}")
        try:
            time = float(fields[0])
        except ValueError as error:
            raise ValueError(f"{path}: unparsed line {line!r}") from error
        rows.append((time, fields[1:]))
    if not names or not rows:
        raise ValueError(f"{path}: no events")
    times = np.array([row[0] for row in rows])
    return times, {name: [row[1][k] for row in rows] for k, name in enumerate(names)}


def count_unknown(times, states, after):
    """Events at or after `after` whose level is neither a strong nor a weak 0 or 1."""
    count = 0
    for values in states.values():
        for time, state in zip(times, values):
            if time >= after and state[:1] not in STRONG_LEVELS:
                count += 1
    return count


def logic_levels(values, vdd):
    return (np.asarray(values) > 0.5 * vdd).astype(int)


def first_crossing(time, values, level, after=0.0, rising=True):
    """Time of the first crossing of `level` after `after`, linearly interpolated; None if none."""
    values = np.asarray(values)
    above = values > level
    for k in range(1, len(values)):
        if time[k] <= after:
            continue
        if (rising and above[k] and not above[k - 1]) or (not rising and above[k - 1] and not above[k]):
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    return None


def word(time, bits, vdd, at):
    """Binary value of logic bits (LSB first) at one instant."""
    value = 0
    for weight, bit in enumerate(bits):
        if np.interp(at, time, bit) > 0.5 * vdd:
            value |= 1 << weight
    return value


def count_word_changes(time, bits, vdd, start, stop):
    """Changes of a binary word between start and stop (a change of several bits at once counts once)."""
    if stop <= start:
        raise ValueError("empty interval")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("interval holds fewer than two points")
    levels = np.stack([logic_levels(bit[window], vdd) for bit in bits])
    codes = np.sum(levels * (1 << np.arange(len(bits)))[:, None], axis=0)
    return int(np.count_nonzero(np.diff(codes)))


def dac_violations(time, unit_outputs, falling_edges, swing, window):
    """NRZ faults of DAC units from their differential outputs.

    Each sign change of an output is a transition, placed at its interpolated zero crossing;
    it counts as a fault unless it lies within `window` after a falling clock edge. A stretch
    below half the swing that ends with the sign it began with (a return to the common level
    between equal codes) counts as a fault too.
    """
    falling_edges = np.sort(np.asarray(falling_edges))
    if falling_edges.size == 0:
        raise ValueError("no clock edges")
    time = np.asarray(time)
    threshold = 0.5 * swing
    faults = 0
    for output in unit_outputs:
        output = np.asarray(output)
        if output.shape != time.shape:
            raise ValueError("output and time differ in length")

        # transitions
        sign = np.sign(output)
        for k in np.nonzero(sign[1:] * sign[:-1] < 0)[0]:
            fraction = output[k] / (output[k] - output[k + 1])
            crossing = time[k] + fraction * (time[k + 1] - time[k])
            before = falling_edges[falling_edges <= crossing]
            if before.size == 0 or crossing - before[-1] > window:
                faults += 1

        # returns to the common level
        inside = np.abs(output) < threshold
        k = 0
        while k < len(output):
            if not inside[k]:
                k += 1
                continue
            begin = k
            while k < len(output) and inside[k]:
                k += 1
            if begin == 0 or k == len(output):
                continue
            if sign[begin - 1] == sign[k]:
                faults += 1
    return faults
