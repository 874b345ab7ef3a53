"""Block parameters of the modulator model, from small decks of the project's own blocks.

Every value is SI and, unless said, one side of a differential pair. Resistances are taken as
the harmonic mean of their two sides (the differential input's weight), capacitances and Rz
as the mean.
"""

import math
from pathlib import Path

import numpy as np

from kazrc import invariants, rcmeas, spicerun

TS = 12.5e-9
FIRST_EDGE = 5e-9  # the decks' clocks rise at FIRST_EDGE + k*TS
CODES = 16
UNITS = 7
CHARGE_CYCLES = 12  # release edge to read edge of a calibration trial
TRIAL_CYCLES = 17
FIRST_TRIAL_EDGE = 1
SIDES = ("p", "n")
INT1_BANKS = {"p": ("sump", "outn"), "n": ("sumn", "outp")}
DECKS = Path(__file__).resolve().parents[1] / "benches" / "blocks"
KEYS = ("ts", "vrefp", "vrefn", "vcm", "rin", "rg", "ru1", "c1", "r2", "rz", "ru2", "c2",
        "a0", "gbw", "thresholds", "delay_rise", "delay_fall", "tau_rep", "vth", "vnoise")


# READERS

def read_print(path):
    """Values that ngspice's `print` writes as `name = value`, by name."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, text = line.partition("=")
        if not equals or not name.strip():
            raise ValueError(f"{path}: line {number} is not `name = value`: {line!r}")
        try:
            value = float(text)
        except ValueError as error:
            raise ValueError(f"{path}: line {number} has no number: {line!r}") from error
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number} is not finite")
        values[name.strip().lower()] = value
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def _get(values, name):
    try:
        return values[name]
    except KeyError as error:
        raise ValueError(f"{name} was not printed") from error


def harmonic(first, second):
    return 2.0 / (1.0 / first + 1.0 / second)


# DC DECK: RESISTORS, DAC WEIGHTS, BANKS, OP-AMP GAIN

def slope_resistance(states, node, source):
    """Resistance into a virtual ground from the change of its port's voltage and current between
    the two states; `source` drives the port, so the current into it is -i(source)."""
    volts = [_get(state, f"v({node})") for state in states]
    amps = [-_get(state, f"i({source})") for state in states]
    if amps[0] == amps[1]:
        raise ValueError(f"the current through {source} does not change between the states")
    resistance = (volts[0] - volts[1]) / (amps[0] - amps[1])
    if resistance <= 0.0:
        raise ValueError(f"{node} reads {resistance:.4g} ohm; check the drive's sign")
    return resistance


def pair_resistance(states, nodes, sources):
    return harmonic(*(slope_resistance(states, node, source) for node, source in zip(nodes, sources)))


def unit_weights(states, integrator):
    """Resistance of each DAC unit into one integrator, switch included: the reference pins'
    difference over half the change of the unit's differential current between its two states.

    Unit k is high (dp on vrefp) in state 0 when k is even and in state 1 when k is odd. That
    is 2/(1/Rp + 1/Rn) of its sides, averaged over the switches of both states.
    """
    span = np.mean([_get(s, "v(vrefp)") - _get(s, "v(vrefn)") for s in states])
    if span <= 0.0:
        raise ValueError("the reference pins are inverted")
    weights = []
    for unit in range(UNITS):
        differential = [_get(s, f"i(va{integrator}p{unit})") - _get(s, f"i(va{integrator}n{unit})")
                        for s in states]
        high, low = (0, 1) if unit % 2 == 0 else (1, 0)
        change = 0.5 * (differential[high] - differential[low])
        if change <= 0.0:
            raise ValueError(f"DAC unit {unit} into int{integrator} does not move the right way")
        weights.append(float(span / change))
    return weights


def int2_elements(values):
    """Rz and the C2 bank at every code, from the element values of the schematic int2."""
    rz = [rcmeas.resistance(values, [f"xint2.xrz{side}_{unit}" for unit in (1, 2, 3, 4)]) for side in SIDES]
    banks = [rcmeas.bank_capacitance(values, f"xint2.xc0{side}", f"xint2.xb{side}") for side in SIDES]
    return float(np.mean(rz)), np.mean(banks, axis=0)


def int1_bank(netlist, show):
    """C1 at every code from the extracted int1: its capacitors by net, plus Magic's capacitance
    between each summing node and its output (83 fF: about 3.2 fF of wiring and 79.8 fF of Magic's
    over-count inside C0's MIM, tool_mim_overcount in signoff/pending)."""
    devices = rcmeas.read_subckt(netlist, "int1")
    banks = []
    for side in SIDES:
        summing, output = INT1_BANKS[side]
        wiring = rcmeas.wiring_capacitance(netlist, "int1", summing, output)
        banks.append(rcmeas.extracted_bank(devices, show, "xint1", summing, output) + wiring)
    return np.mean(banks, axis=0)


def dc_parameters(folder, netlist):
    folder = Path(folder)
    states = [read_print(folder / f"op{state}.txt") for state in (0, 1)]
    gain = read_print(folder / "gain.txt")
    elements = rcmeas.read_elements(folder / "elements.txt")
    show = rcmeas.read_show(folder / "capacitors.txt")
    rz, c2 = int2_elements(elements)
    return {
        "vrefp": float(np.mean([_get(s, "v(vrefp)") for s in states])),
        "vrefn": float(np.mean([_get(s, "v(vrefn)") for s in states])),
        "vcm": float(np.mean([_get(s, "v(vcm)") for s in states])),
        "rin": pair_resistance(states, ("i1p", "i1n"), ("vs1p", "vs1n")),
        "rg": pair_resistance(states, ("f1p", "f1n"), ("vf1p", "vf1n")),
        "ru1": unit_weights(states, 1),
        "c1": [float(c) for c in int1_bank(netlist, show)],
        "r2": pair_resistance(states, ("i2p", "i2n"), ("vs2p", "vs2n")),
        "rz": rz,
        "ru2": unit_weights(states, 2),
        "c2": [float(c) for c in c2],
        "a0": [_get(gain, "a1"), _get(gain, "a2")],
        "gbw": [_get(gain, "g1"), _get(gain, "g2")],
    }


# QUANTIZER DECK: THRESHOLDS AND LOOP DELAY

QUANT_NAMES = ["vin", "clkq"] + [f"u{k}" for k in range(UNITS)]
DECISION_LEAD = 0.5e-9  # a decision is read off the DAC this long before the next sampling edge
SETTLED = 30e-9  # the latches' power-up state has been clocked out by then
RAMP_END = 0.1  # V; a fall of the input larger than this ends the ramp
CHATTER = 0.05  # V of ramp, three edges
INPUT_LEAD = 0.3e-9  # the input is read this long before each sampling edge, ahead of the kickback


def rising_edges(time, wave, level):
    """Every upward crossing of `level`, linearly interpolated."""
    wave = np.asarray(wave)
    above = wave > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[k]) / (wave[k + 1] - wave[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def sampling_edges(time, wave, vdd):
    """Rising edges of the comparators' clock after the decks' first cycles."""
    edges = rising_edges(time, wave["clkq"], 0.5 * vdd)
    return edges[edges > SETTLED]


def thresholds(time, wave, vdd):
    """Input level at which each comparator turns on, differential, from a rising ramp.

    The decision taken at a sampling edge is the sign of the unit's DAC output just before the
    next edge. The ramp ends where the input first falls. A comparator may answer both ways for
    a few edges near its threshold (at ss_hot the outer two do), so its threshold is halfway
    between the inputs at its first high and its last low decision, which must lie within
    CHATTER of each other.
    """
    edges = sampling_edges(time, wave, vdd)
    if edges.size < 3:
        raise ValueError("fewer than three sampling edges")
    inputs = np.interp(edges[:-1] - INPUT_LEAD, time, wave["vin"])
    falls = np.nonzero(np.diff(inputs) < -RAMP_END)[0]
    count = falls[0] + 1 if falls.size else inputs.size
    inputs = inputs[:count]
    levels = []
    for unit in range(UNITS):
        decisions = np.interp(edges[1:count + 1] - DECISION_LEAD, time, wave[f"u{unit}"]) > 0.0
        if decisions[0] or not decisions[-1]:
            raise ValueError(f"comparator {unit} does not go from low to high over the ramp")
        first_high = np.argmax(decisions)
        last_low = decisions.size - 1 - np.argmax(~decisions[::-1])
        if abs(inputs[last_low] - inputs[first_high]) > CHATTER:
            raise ValueError(f"comparator {unit} answers both ways from edge {first_high} to {last_low} of the ramp")
        levels.append(float(0.5 * (inputs[first_high] + inputs[last_low])))
    if np.any(np.diff(levels) <= 0.0):
        raise ValueError(f"thresholds are not ascending: {levels}")
    return levels


def loop_delays(time, wave, vdd):
    """Mean time from the sampling edge to the differential zero crossing of a unit going high
    (rise) and of a unit going low (fall)."""
    edges = sampling_edges(time, wave, vdd)
    delays = {True: [], False: []}
    moved = set()
    for unit in range(UNITS):
        output = wave[f"u{unit}"]
        positive = output > 0.0
        for k in np.nonzero(positive[1:] != positive[:-1])[0]:
            crossing = time[k] + output[k] / (output[k] - output[k + 1]) * (time[k + 1] - time[k])
            before = edges[edges < crossing]
            if before.size:
                delays[bool(positive[k + 1])].append(crossing - before[-1])
                moved.add((unit, bool(positive[k + 1])))
    missing = [f"{unit} {'up' if going_high else 'down'}" for unit in range(UNITS)
               for going_high in (True, False) if (unit, going_high) not in moved]
    if missing:
        raise ValueError(f"no DAC transition of unit {', '.join(missing)}")
    every = np.concatenate([delays[True], delays[False]])
    if np.any(every <= 0.5 * TS) or np.any(every >= TS):
        raise ValueError(f"a DAC transition lies {every.min():.3g} to {every.max():.3g} s after its edge, "
                         "outside the half cycle after the falling edge")
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


# NOISE DECK: INPUT-REFERRED NOISE OF INT1 AND THE DAC

NOISE_BAND = (1e3, 2e6)  # Hz, the noise row's band
FLICKER_EXCESS = 2.0  # the flicker corner is where the noise power density is this times the floor


def input_noise(path):
    """White density, V/sqrt(Hz) differential, that carries the .noise result's power over the band."""
    total = _get(read_print(path), "inoise_total")
    if total <= 0.0:
        raise ValueError(f"{path}: input-referred noise of {total:.4g} V")
    return float(total / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0]))


def noise_spectrum(path):
    """Frequencies and input-referred density, V/sqrt(Hz), from the noise deck's wrdata file."""
    frequency, wave = invariants.read_wrdata(path, ["density"])
    density = wave["density"]
    if frequency[0] > NOISE_BAND[0] * 1.01 or frequency[-1] < NOISE_BAND[1] * 0.99:
        raise ValueError(f"{path}: spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not the band")
    if np.any(density <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise ValueError(f"{path}: the spectrum is not a noise density")
    return frequency, density


def flicker_corner(frequency, density):
    """Frequency where the density's square falls to FLICKER_EXCESS times the floor at the band's
    top, log-interpolated; the band's bottom if it lies below that already."""
    if density[-1] > 1.1 * density.min():
        raise ValueError("the noise rises towards the band's top, so it has no white floor there")
    excess = density**2 / density[-1]**2
    above = np.nonzero(excess >= FLICKER_EXCESS)[0]
    if not above.size:
        return float(frequency[0])
    k = above[-1]
    fraction = math.log(excess[k] / FLICKER_EXCESS) / math.log(excess[k] / excess[k + 1])
    return float(frequency[k] * (frequency[k + 1] / frequency[k])**fraction)


# REPLICA AND DETECTOR DECKS

REPLICA_NAMES = ["vdd", "vrefp", "node", "detclk", "det"]


def read_edges(time, wave, vdd, trials=CODES):
    """The detector clock's edge of each trial, looked for around the trial's read edge."""
    edges = []
    for trial in range(trials):
        read = FIRST_EDGE + (FIRST_TRIAL_EDGE + TRIAL_CYCLES * trial + 4 + CHARGE_CYCLES) * TS
        edge = invariants.first_crossing(time, wave["detclk"], 0.5 * vdd, after=read - 0.25 * TS)
        if edge is None or edge > read + 0.25 * TS:
            raise ValueError(f"no detector clock at the read edge of trial {trial}")
        edges.append(edge)
    return np.array(edges)


def replica_taus(time, wave, vdd, vrefp):
    """R_rep*C_rep at each code, as the time constant that brings a node released from vss to its
    level at the read edge in exactly 12 cycles towards vrefp."""
    edges = read_edges(time, wave, vdd)
    levels = np.interp(edges, time, wave["node"])
    if np.any(levels <= 0.0) or np.any(levels >= vrefp):
        raise ValueError(f"the replica node reads {levels.min():.4g} to {levels.max():.4g} V at the read edges")
    taus = -CHARGE_CYCLES * TS / np.log(1.0 - levels / vrefp)
    if np.any(np.diff(taus) <= 0.0):
        raise ValueError("the replica's time constant does not rise at every code step")
    return [float(tau) for tau in taus]


def detector_threshold(path, vdd):
    """Node level at the read edge where the detector's answer turns, from the bisection's trials."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            rows.append([float(field) for field in fields[:2]])
        except ValueError as error:
            raise ValueError(f"{path}: line {number} is garbled: {line!r}") from error
        if len(fields) < 2:
            raise ValueError(f"{path}: line {number} is garbled: {line!r}")
    if not rows:
        raise ValueError(f"{path}: no trials")
    rows = np.array(rows)
    above = rows[:, 1] > 0.5 * vdd
    if not np.any(above) or np.all(above):
        raise ValueError("the detector gave the same answer at every trial")
    lowest_high, highest_low = rows[above, 0].min(), rows[~above, 0].max()
    if lowest_high <= highest_low:
        raise ValueError(f"the detector answered high at {lowest_high:.4g} V and low at {highest_low:.4g} V")
    return float(0.5 * (lowest_high + highest_low))


# DECKS

def deck(name, corner, header):
    """A deck of benches/blocks with the corner's files and the upper levels put in."""
    lines = []
    for line in (DECKS / f"{name}.sp").read_text().splitlines():
        if line.strip() == ".include $SIGNOFF_HEADER":
            line = f".include {header}"
        elif line.strip() == ".include $SIGNOFF_NETLIST":
            line = f".include {corner.netlist}"
        elif line.startswith(".include $ROOT/spice/"):
            line = spicerun.upper_level(Path(line.split()[1]).stem)
        lines.append(line)
    return "\n".join(lines) + "\n"


def measure(workdir, temp=None, corner=None):
    """Run the block decks at the corner that signoff gives the bench, or at `temp` instead of
    its temperature, and return the model's parameters. CPU seconds of each deck are in
    the result's `cpu_s`, which is not a parameter."""
    corner = corner or spicerun.corner_from_environment()
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    header = spicerun.header_at(corner, folder, temp)
    cpu = {}
    for name in ("dc", "quant", "replica", "detector", "noise"):
        cpu[name] = spicerun.run(deck(name, corner, header), folder, name)
    parameters = read_parameters(folder, corner.netlist, corner.vdd)
    parameters["cpu_s"] = cpu
    return parameters


def noise_density(workdir, corner):
    """vnoise alone, from the noise deck at the corner that signoff gives the bench."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.run(deck("noise", corner, corner.header), folder, "noise")
    return input_noise(folder / "noise.txt")


def read_parameters(folder, netlist, vdd):
    """The parameters from the files that the block decks wrote in `folder`."""
    folder = Path(folder)
    parameters = {"ts": TS}
    parameters.update(dc_parameters(folder, netlist))
    time, wave = invariants.read_wrdata(folder / "quant.txt", QUANT_NAMES)
    parameters["thresholds"] = thresholds(time, wave, vdd)
    parameters["delay_rise"], parameters["delay_fall"] = loop_delays(time, wave, vdd)
    time, wave = invariants.read_wrdata(folder / "replica.txt", REPLICA_NAMES)
    parameters["tau_rep"] = replica_taus(time, wave, vdd, parameters["vrefp"])
    parameters["vth"] = detector_threshold(folder / "detector.txt", vdd)
    parameters["vnoise"] = input_noise(folder / "noise.txt")
    check(parameters)
    return parameters


def check(parameters):
    """Every key of the model's interface is there, finite, and of its length."""
    lengths = {"ru1": UNITS, "ru2": UNITS, "c1": CODES, "c2": CODES, "a0": 2, "gbw": 2,
               "thresholds": UNITS, "tau_rep": CODES}
    for key in KEYS:
        if key not in parameters:
            raise ValueError(f"parameter {key} is missing")
        value = np.atleast_1d(np.asarray(parameters[key], dtype=float))
        if value.size != lengths.get(key, 1):
            raise ValueError(f"parameter {key} has {value.size} values, not {lengths.get(key, 1)}")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"parameter {key} is not finite")
        if key not in ("thresholds",) and np.any(value <= 0.0):
            raise ValueError(f"parameter {key} is not positive")


def lines(parameters):
    """The parameters as `name = number` lines for a command bench, lists one entry a line."""
    out = []
    for key in KEYS:
        value = parameters[key]
        if isinstance(value, (list, tuple, np.ndarray)):
            out += [f"{key}_{k} = {float(v):.6g}" for k, v in enumerate(value)]
        else:
            out.append(f"{key} = {float(value):.6g}")
    return out


def main(argv=None):
    import argparse
    import os
    import sys

    parser = argparse.ArgumentParser(description="print the model's block parameters at signoff's corner")
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's, C")
    args = parser.parse_args(argv)
    try:
        parameters = measure(Path(os.environ.get("SIGNOFF_DIR", ".")) / "blocks", temp=args.temp)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"block decks failed: {error}", file=sys.stderr)
        return 1
    cpu = parameters.pop("cpu_s")
    print("\n".join(lines(parameters)))
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
