"""Parallel fingers of an extracted subcircuit merged into one device of nf fingers each.

Magic extracts every finger of a drawn transistor as a device of its own (99 in int1, where
the schematic has 25), and every device costs a model evaluation at every time step of a
whole-IP run. Fingers that share model, length, finger width, gate, bulk and the pair of drain
and source nets become one device, with each terminal's diffusion area and perimeter summed
over the fingers that touch that net. Every other line is kept as extracted.
"""

import argparse
import sys
from pathlib import Path

FET = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


def _device(line, number):
    words = line.split()
    nodes = [word for word in words if "=" not in word]
    values = dict(word.split("=", 1) for word in words if "=" in word)
    if len(nodes) != 6 or any(key not in values for key in GEOMETRY):
        raise ValueError(f"line {number}: a transistor without four nodes, a model and {', '.join(GEOMETRY)}: {line!r}")
    if set(values) - set(GEOMETRY):
        raise ValueError(f"line {number}: unexpected parameters {sorted(set(values) - set(GEOMETRY))}")
    try:
        numbers = {key: float(values[key]) for key in GEOMETRY}
    except ValueError as error:
        raise ValueError(f"line {number}: a size is not a number: {line!r}") from error
    name, drain, gate, source, bulk, model = nodes
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, **numbers}


def _merged(fingers):
    first = fingers[0]
    drain, source = first["d"], first["s"]
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for finger in fingers:
        area[finger["d"]] += finger["ad"]
        perimeter[finger["d"]] += finger["pd"]
        area[finger["s"]] += finger["as"]
        perimeter[finger["s"]] += finger["ps"]
    count = len(fingers)
    return (f"{first['name']} {drain} {first['g']} {source} {first['b']} {first['model']} "
            f"ad={area[drain]:.6g} pd={perimeter[drain]:.6g} as={area[source]:.6g} ps={perimeter[source]:.6g} "
            f"w={first['w'] * count:.6g} l={first['l']:.6g} nf={count}")


def merge(text, cell):
    """The netlist with the fingers of `cell` merged; (text, transistors before, after)."""
    out, inside, found = [], False, False
    groups, before, dummies = {}, 0, 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            out.append(line)
            continue
        if inside and words and words[0].lower() == ".ends":
            out.extend(_merged(fingers) for fingers in groups.values())
            inside = False
            out.append(line)
            continue
        if inside and words and line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        if inside and words and words[0][0] in "Xx" and any(model.startswith(FET) for model in words):
            device = _device(line, number)
            before += 1
            if device["d"] == device["s"]:
                out.append(line)  # a shorted dummy stays as drawn
                dummies += 1
                continue
            key = (device["model"], device["l"], device["w"], device["g"], device["b"],
                   frozenset((device["d"], device["s"])))
            groups.setdefault(key, []).append(device)
            continue
        out.append(line)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return "\n".join(out) + "\n", before, len(groups) + dummies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", default="int1")
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(Path(args.source).read_text(), args.cell)
    except (OSError, ValueError) as error:
        print(f"fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(f"* {args.cell} from {args.source}, parallel fingers merged by kazrc/fingers.py\n" + text)
    print(f"fingers: {args.cell}, {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
