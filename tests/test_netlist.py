"""The IP's hierarchy holds kit devices only, apart from the logic bridges and marked wire loads."""

import re
import shlex
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["opamp", "bias", "capbank", "strongarm", "strongarm_det", "ladder", "dacunit", "clkbuf", "replica"]
UPPER = ["int1", "int2", "quantizer", "dac", "caldet", "kazrc"]
KIT_PREFIX = "sky130_fd_pr__"
LOGIC_MODELS = {"adc_bridge", "dac_bridge", "d_cosim"}
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(paths):
    """Subcircuits by name: their element lines and local models."""
    subckts, models = {}, {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1]
                subckts[current] = []
            elif key == ".ends":
                current = None
            elif key == ".model":
                models[words[1]] = words[2]
            elif current is not None and not key.startswith("."):
                subckts[current].append(line)
    return subckts, models


def netlists(variant):
    paths = [ROOT / "build" / variant / f"{cell}.spice" for cell in CELLS]
    missing = [str(p) for p in paths if not p.exists()]
    assert not missing, f"netlists not built (run make netlists): {missing}"
    return paths + [ROOT / "spice" / f"{name}.spice" for name in UPPER]


def walk(subckts, models, top):
    seen, stack, offenders, reached = set(), [top], [], set()
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        seen.add(name)
        assert name in subckts, f"subcircuit {name} is not defined"
        for line in subckts[name]:
            words = shlex.split(line)
            kind = words[0][0].lower()
            if kind == "x":
                first_parameter = next((k for k, w in enumerate(words) if "=" in w), len(words))
                target = words[first_parameter - 1]
                if target.startswith(KIT_PREFIX):
                    reached.add(target)
                    if MOSFET.match(target):
                        params = {w.split("=")[0].lower() for w in words if "=" in w}
                        if not {"ad", "as", "pd", "ps"} <= params:
                            offenders.append(f"{name}: {words[0]} has no junction areas")
                else:
                    stack.append(target)
            elif kind == "a":
                model = words[-1]
                if models.get(model) not in LOGIC_MODELS:
                    offenders.append(f"{name}: {words[0]} uses {model}, not a logic bridge")
            else:
                offenders.append(f"{name}: {words[0]} is not a kit device")
    return offenders, reached


def test_simulated_hierarchy_is_kit_devices_and_wire_loads():
    subckts, models = parse(netlists("sim"))
    lvs, _ = parse(netlists("lvs"))
    offenders, reached = walk(subckts, models, "kazrc")
    # Only wire loads that the LVS netlist drops may be non-kit elements.
    unmarked = []
    for line in offenders:
        cell, element = line.split(":")[0], line.split()[1]
        if cell in CELLS and element[0].lower() == "c" and not any(
                l.split()[0] == element for l in lvs.get(cell, [])):
            continue
        unmarked.append(line)
    assert not unmarked, "\n".join(unmarked)
    assert any(r.startswith(KIT_PREFIX + "cap_mim") for r in reached)
    assert any(r.startswith(KIT_PREFIX + "res_high_po") for r in reached)


def test_lvs_netlists_have_no_wire_loads():
    subckts, _ = parse(netlists("lvs"))
    for cell in CELLS:
        for line in subckts[cell]:
            assert line.split()[0][0].lower() == "x", f"{cell}: {line}"


def test_ideal_element_is_found(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt top a b\nr1 a b 1k\nx1 a b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n")
    subckts, models = parse([bad])
    offenders, _ = walk(subckts, models, "top")
    assert any("r1 is not a kit device" in o for o in offenders)
    assert any("no junction areas" in o for o in offenders)


def test_unknown_subcircuit_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt top a\nx1 a nowhere\n.ends\n")
    subckts, models = parse([bad])
    with pytest.raises(AssertionError):
        walk(subckts, models, "top")
