"""RC time constant of a passive R driving a C to ground, from ngspice output."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

MAX_FIT_ERROR = 0.02  # rms misfit of the single-pole model, relative


def read_wrdata(source):
    """Numbers of an ngspice wrdata file (a path or its text), one row a point.

    A single header line of vector names (set wr_vecnames) is skipped.
    """
    if source is None:
        raise ValueError("no wrdata input given")
    if isinstance(source, Path) or (isinstance(source, str) and "\n" not in source
                                    and Path(source).exists()):
        text = Path(source).read_text()
    elif isinstance(source, str) and "\n" in source:
        text = source
    else:
        raise FileNotFoundError(f"wrdata file {source!r} not found")

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if not lines:
        raise ValueError("wrdata input holds no data")
    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != width or not _numeric(fields):
            raise ValueError(f"wrdata row {number} is garbled: {' '.join(fields)!r}")
        rows.append([float(f) for f in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError("wrdata input holds NaN or infinite values")
    return data


def _numeric(fields):
    try:
        [float(f) for f in fields]
    except ValueError:
        return False
    return True


def ac_vector(data, index=0):
    """Frequency and complex voltage of one vector of an AC wrdata table.

    Handles the scale once (wr_singlescale: f, re, im, re, im, ...) or
    repeated (f, re, im, f, re, im, ...).
    """
    columns = data.shape[1]
    if columns % 3 == 0 and columns > 3:
        start = 3 * index
        frequency = data[:, start]
        value = data[:, start + 1] + 1j * data[:, start + 2]
    elif columns >= 3 and (columns - 1) % 2 == 0:
        if 2 + 2 * index >= columns:
            raise ValueError(f"no vector {index} in {columns} columns")
        frequency = data[:, 0]
        value = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    else:
        raise ValueError(f"{columns} columns do not form an AC table")
    return frequency, value


@dataclass(frozen=True)
class PoleFit:
    tau: float  # s
    gain: float  # low-frequency gain
    misfit: float  # rms relative error of the fitted response


def fit_ac(frequency, voltage, drive=1.0):
    """Single-pole fit v = drive * g / (1 + j*w*tau) over an AC sweep.

    1/v is linear in w, so g and tau follow from a least-squares line.
    """
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex) / drive
    if frequency.ndim != 1 or frequency.shape != voltage.shape:
        raise ValueError("frequency and voltage must be vectors of one length")
    if frequency.size < 3:
        raise ValueError("an AC fit needs at least three points")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(voltage == 0.0) or not np.all(np.isfinite(voltage)):
        raise ValueError("voltage holds zero or non-finite points")

    omega = 2.0 * np.pi * frequency
    inverse = 1.0 / voltage
    inverse_gain = float(np.mean(inverse.real))
    slope = float(np.sum(omega * inverse.imag) / np.sum(omega**2))
    if inverse_gain <= 0.0:
        raise ValueError("low-frequency gain is not positive; check the drive sign")
    tau = slope / inverse_gain
    if tau <= 0.0:
        raise ValueError(f"fitted time constant {tau:.3g} s is not positive; "
                         "the phase has the wrong sign for an RC low-pass")

    model = (1.0 / inverse_gain) / (1.0 + 1j * omega * tau)
    misfit = float(np.sqrt(np.mean(np.abs(voltage / model - 1.0)**2)))
    if misfit > MAX_FIT_ERROR:
        raise ValueError(f"response is not a single pole (misfit {misfit:.3g})")
    return PoleFit(tau, 1.0 / inverse_gain, misfit)


def tau_from_ac_file(source, index=0, drive=1.0):
    frequency, value = ac_vector(read_wrdata(source), index)
    return fit_ac(frequency, value, drive).tau


def fit_step(time, voltage, start=None, final=None, low=0.1, high=0.9):
    """Time constant of a charging node from the 10% to 90% part of its rise.

    ln((final - v)/(final - start)) falls as -t/tau there.  start defaults to
    the first sample and final to the last, which must have settled.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 8:
        raise ValueError("time and voltage must be vectors of one length, eight points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("step record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time must rise")
    start = voltage[0] if start is None else start
    final = voltage[-1] if final is None else final
    span = final - start
    if span <= 0.0:
        raise ValueError("the node does not charge upward; check the sign")

    fraction = (voltage - start) / span
    chosen = (fraction >= low) & (fraction <= high)
    if np.count_nonzero(chosen) < 4:
        raise ValueError("too few points between 10% and 90% of the step")
    if np.any(np.diff(voltage[chosen]) < 0.0):
        raise ValueError("the charging curve is not monotonic")
    slope, _ = np.polyfit(time[chosen], np.log(1.0 - fraction[chosen]), 1)
    if slope >= 0.0:
        raise ValueError("no decaying exponential found")
    return -1.0 / slope


# CODE STEPS

@dataclass(frozen=True)
class StepCheck:
    rising: bool
    worst_step: int  # index i of the smallest step from code i to i+1
    smallest_step: float


def check_rising(products):
    """Whether the products rise at every code step, and the smallest step."""
    values = np.asarray(products, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("need a list of at least two products")
    if not np.all(np.isfinite(values)):
        raise ValueError("products hold NaN or infinite values")
    steps = np.diff(values)
    worst = int(np.argmin(steps))
    return StepCheck(bool(np.all(steps > 0.0)), worst, float(steps[worst]))


# ELEMENTS OF AN INSTANCE

BANK_GROUPS = ((1,), (2, 3), (4, 5, 6, 7), tuple(range(8, 16)))  # capbank units switched by code0 to code3
MIN_CURRENT = 1e-9  # A; below this a resistor's power over current squared is not trusted


def read_elements(path):
    """Device values that ngspice prints as `@dev[param] = value`, by that name."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, text = line.partition("=")
        if not equals or not name.strip().startswith("@"):
            raise ValueError(f"{path}: line {number} is not a device value: {line!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"{path}: line {number} has no number: {line!r}") from error
        if not np.isfinite(value):
            raise ValueError(f"{path}: line {number} is not finite")
        values[name.strip().lower()] = value
    if not values:
        raise ValueError(f"{path}: no device values")
    return values


def _value(values, name):
    try:
        return values[name.lower()]
    except KeyError as error:
        raise ValueError(f"device value {name} was not printed") from error


def resistance(values, resistors):
    """Series resistance of kit resistors (each an rhead and rbody piece) from power over current squared."""
    total = 0.0
    for resistor in resistors:
        for piece in ("rhead", "rbody"):
            name = f"@r.{resistor}.{piece}"
            current = _value(values, f"{name}[i]")
            if abs(current) < MIN_CURRENT:
                raise ValueError(f"{name} carries {current:.3g} A, too little to read its resistance")
            total += _value(values, f"{name}[p]") / current**2
    return total


def bank_capacitance(values, fixed, bank):
    """Capacitance of C0 plus a capbank instance at each of the 16 codes, from the MIM values."""
    base = _value(values, f"@c.{fixed}.c1[capacitance]")
    groups = [sum(_value(values, f"@c.{bank}.xc{unit}.c1[capacitance]") for unit in units)
              for units in BANK_GROUPS]
    codes = np.arange(16)
    return base + sum(((codes >> bit) & 1) * group for bit, group in enumerate(groups))


# ELEMENTS OF AN EXTRACTED INSTANCE
# An extracted cell renumbers its devices, so its elements are found by their nets in the
# extracted netlist and read from ngspice's `show` tables of every resistor and capacitor.

SWITCH_MODEL = "sky130_fd_pr__nfet_03v3_nvt"


def read_show(path):
    """ngspice `show` tables: {device: {parameter: value}} for every numeric row."""
    devices, names = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or line.rstrip().endswith(":") or ":" in fields[0]:
            continue
        if fields[0] == "device":
            names = [name.lower() for name in fields[1:]]
            for name in names:
                devices.setdefault(name, {})
            continue
        if fields[0] == "model":
            continue
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}: line {number} does not fit its table: {line!r}")
        try:
            values = [float(text) for text in fields[1:]]
        except ValueError as error:
            raise ValueError(f"{path}: line {number} has no numbers: {line!r}") from error
        for name, value in zip(names, values):
            devices[name][fields[0].lower()] = value
    if not devices:
        raise ValueError(f"{path}: no device table")
    return devices


def read_subckt(path, name):
    """Devices of one subcircuit of a netlist: (instance, nodes, model), continuations joined."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if words[0] == "+" or line.startswith("+"):
                lines[-1] += " " + line.lstrip("+ ")
            elif not line.startswith("*"):
                lines.append(line)
    if not inside:
        raise ValueError(f"{path}: no subcircuit {name}")
    devices = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() != "x" or len(words) < 3:
            continue
        devices.append((words[0].lower(), words[1:-1], words[-1]))
    return devices


def _sum_resistance(show, prefix):
    pieces = [name for name in show if name.startswith(prefix + ".") and name.startswith("r.")]
    if not pieces:
        raise ValueError(f"no resistor pieces under {prefix}")
    total = 0.0
    for name in pieces:
        current, power = show[name].get("i"), show[name].get("p")
        if current is None or power is None:
            raise ValueError(f"{name} has no current and power in the table")
        if abs(current) < MIN_CURRENT:
            raise ValueError(f"{name} carries {current:.3g} A, too little to read its resistance")
        total += power / current**2
    return total


def _capacitance(show, prefix):
    pieces = [name for name in show if name.startswith(prefix + ".")]
    if not pieces:
        raise ValueError(f"no capacitor under {prefix}")
    return sum(show[name]["capacitance"] for name in pieces)


def extracted_bank(devices, show, instance, summing, output):
    """C0 plus the bank of one side of an extracted integrator at each of the 16 codes.

    A bank unit belongs to bit k when a native switch with gate code<k> joins its plate to
    the summing node.
    """
    plates = {bit: set() for bit in range(4)}
    for dev, nodes, model in devices:
        if model == SWITCH_MODEL and len(nodes) == 4 and nodes[1].startswith("code"):
            drain, gate, source = nodes[:3]
            if summing in (drain, source):
                plates[int(gate[4:])].add(source if drain == summing else drain)
    if not all(plates.values()):
        raise ValueError(f"no switch of some code bit on {summing}")
    fixed, groups = 0.0, [0.0] * 4
    for dev, nodes, model in devices:
        if "cap_mim" not in model:
            continue
        pair = set(nodes[:2])
        if pair == {summing, output}:
            fixed += _capacitance(show, f"c.{instance}.{dev}")
        for bit, nets in plates.items():
            if output in pair and pair & nets:
                groups[bit] += _capacitance(show, f"c.{instance}.{dev}")
    if fixed <= 0 or min(groups) <= 0:
        raise ValueError(f"bank on {summing} not found whole")
    codes = np.arange(16)
    return fixed + sum(((codes >> bit) & 1) * group for bit, group in enumerate(groups))


def extracted_products(devices, show, instance, resistor_nets, summing, output, wiring=0.0):
    """R*C of one side of an extracted integrator at each of the 16 codes.

    resistor_nets: the two nets of its input resistor; summing and output: the nets of
    its bank; wiring: extracted capacitance between those two nets, in parallel with the
    bank. From Magic's sky130A extraction it includes Magic's over-count inside each MIM whose
    plates are those nets (tests/test_mim_overcount.py), not only wiring.
    """
    resistors = [dev for dev, nodes, model in devices
                 if "res_" in model and set(nodes[:2]) == set(resistor_nets)]
    if not resistors:
        raise ValueError(f"no resistor between {resistor_nets[0]} and {resistor_nets[1]}")
    resistance = sum(_sum_resistance(show, f"r.{instance}.{dev}") for dev in resistors)
    return resistance * (extracted_bank(devices, show, instance, summing, output) + wiring)


def schematic_products(show, instance, resistors, fixed, bank):
    """R*C of one side of an integrator run as its schematic, at each of the 16 codes, from the
    `show` tables: `resistors` in series, C0 `fixed` and the capbank `bank` (instance names
    below `instance`)."""
    resistance = sum(_sum_resistance(show, f"r.{instance}.{name}") for name in resistors)
    base = _capacitance(show, f"c.{instance}.{fixed}")
    groups = [sum(_capacitance(show, f"c.{instance}.{bank}.xc{unit}") for unit in units)
              for units in BANK_GROUPS]
    codes = np.arange(16)
    return resistance * (base + sum(((codes >> bit) & 1) * group for bit, group in enumerate(groups)))


def wiring_capacitance(path, name, net_a, net_b):
    """Sum of the extracted capacitors (C elements, not devices) of a subcircuit that join two nets.

    Between a MIM's plates Magic's sky130A extraction adds the metal4-to-metal3 overlap inside the
    MIM's own area to any real wiring there (tests/test_mim_overcount.py)."""
    total, inside, found = 0.0, False, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and words[0][0].lower() == "c" and len(words) >= 4:
            if {words[1], words[2]} == {net_a, net_b}:
                try:
                    total += float(words[3])
                except ValueError as error:
                    raise ValueError(f"{path}: capacitor {words[0]} has no value: {line!r}") from error
    if not found:
        raise ValueError(f"{path}: no subcircuit {name}")
    return total
