"""Matched groups of int1 as drawn: common centroids and the metal over the resistor bodies.

The groups are found in the GDS that `make layout` writes, from the device cells, the labels and
the connectivity of the drawn metal, not from the numbers of layout/int1.tcl. A group fails when
its centroid lies off the centre of its array by more than a tenth of the unit pitch along
either axis. Run with -s to see every group's offset.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

try:
    import klayout.db as kdb
except ImportError:
    kdb = None

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "int1.gds"
SCRIPT = ROOT / "layout" / "int1.tcl"
NETLIST = ROOT / "spice" / "int1.spice"
CASES = Path(__file__).resolve().parent / "cases"
PERMUTED = CASES / "int1_columns_translated.patch"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# SKY130 GDS LAYERS
DRAWN = {
    "diff": (65, 20), "poly": (66, 20), "rmark": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
TEXTS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
COVER = ("li", "m1", "m2", "m3", "m4")
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
NMOS = "sky130_fd_pr__nfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_high_po"


@dataclass
class Group:
    name: str
    points: list  # (x, y, weight) of each unit or finger
    centre: tuple
    pitch: tuple

    def offset(self):
        total = sum(w for _, _, w in self.points)
        x = sum(px * w for px, _, w in self.points) / total
        y = sum(py * w for _, py, w in self.points) / total
        return x - self.centre[0], y - self.centre[1]

    def miss(self):
        return any(abs(d) > 0.1 * p + 1e-6 for d, p in zip(self.offset(), self.pitch))


def pitch(values):
    steps = sorted({round(b - a, 4) for a in values for b in values if b - a > 1e-3})
    return steps[0] if steps else 0.0


def array(points):
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    return ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2), (pitch(xs), pitch(ys))


def unit_size():
    text = NETLIST.read_text()
    values = {}
    for name in ("int1_res_w", "int1_rin_l"):
        match = re.search(rf"^\.param {name} = ([0-9.]+)", text, re.M)
        if not match:
            pytest.fail(f"no {name} in the int1 netlist")
        values[name] = float(match[1])
    return values["int1_res_w"], values["int1_rin_l"]


# READING THE DRAWING
class Drawing:
    def __init__(self, path):
        if kdb is None:
            pytest.fail("the klayout Python module is missing (requirements.txt)")
        if not Path(path).is_file():
            pytest.fail(f"{path} is missing: run make layout")
        # the regions below read the layout lazily, so the drawing keeps it
        self.layout = layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        if top is None or top.name != "int1":
            pytest.fail(f"{path} holds no top cell int1")
        self.resistors, self.fingers = [], []
        if any(inst.is_regular_array() for inst in top.each_inst()):
            pytest.fail("arrayed instances in int1 are not read by this test")
        placed = [(inst.cell, inst.dcplx_trans) for inst in top.each_inst()]
        index = {name: layout.layer(*pair) for name, pair in DRAWN.items()}
        cells = {}
        for cell, trans in placed:
            if cell.cell_index() not in cells:
                cells[cell.cell_index()] = self._device(layout, cell, index)
            kind, parts = cells[cell.cell_index()]
            if kind.startswith(RESISTOR):
                body, pads = parts
                self.resistors.append((kind, body.transformed(trans), [trans * p for p in pads]))
            elif kind in (NLVT, NMOS, PLVT):
                self.fingers += [(kind, gate.transformed(trans)) for gate in parts]

        top.flatten(-1, True)
        self.cover = {name: kdb.Region(top.begin_shapes_rec(index[name])) for name in COVER}
        self.mims = [box.to_dtype(layout.dbu) for box in
                     (polygon.bbox() for polygon in kdb.Region(top.begin_shapes_rec(index["capm"])).merged().each())]
        self.dbu = layout.dbu
        self._connect(layout, top)

    @staticmethod
    def _device(layout, cell, index):
        kind = re.sub(r"_[0-9A-Z]{6}$", "", cell.name)
        region = lambda name: kdb.Region(cell.begin_shapes_rec(index[name])).merged()
        if kind.startswith(RESISTOR):
            bodies = list(region("rmark").each())
            if len(bodies) != 1:
                pytest.fail(f"{cell.name}: {len(bodies)} resistor bodies")
            pads = [p.bbox().center().to_dtype(layout.dbu) for p in region("m1").each()]
            if len(pads) != 2:
                pytest.fail(f"{cell.name}: {len(pads)} metal1 terminals")
            return kind, (bodies[0].bbox().to_dtype(layout.dbu), pads)
        if kind in (NLVT, NMOS, PLVT):
            gates = [p.bbox().to_dtype(layout.dbu) for p in (region("poly") & region("diff")).each()]
            return kind, gates
        return kind, None

    def _connect(self, layout, top):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        layer = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in DRAWN.items()}
        texts = {name: l2n.make_text_layer(layout.layer(*pair), name + "_text") for name, pair in TEXTS.items()}
        # a resistor's body and a transistor's channel join nothing; a via3 inside capm reaches the top plate
        self.wire = layer["poly"] - layer["rmark"]
        self.sd = layer["diff"] - layer["poly"]
        top_contact = layer["via3"] & layer["capm"]
        via3 = layer["via3"] - layer["capm"]
        for region, name in ((self.wire, "wire"), (self.sd, "sd"), (top_contact, "capm_contact"), (via3, "via3_wire")):
            l2n.register(region, name)
        stack = [(self.wire, layer["licon"]), (self.sd, layer["licon"]), (layer["licon"], layer["li"]),
                 (layer["li"], layer["mcon"]), (layer["mcon"], layer["m1"]), (layer["m1"], layer["via1"]),
                 (layer["via1"], layer["m2"]), (layer["m2"], layer["via2"]), (layer["via2"], layer["m3"]),
                 (layer["m3"], via3), (via3, layer["m4"]), (layer["capm"], top_contact), (top_contact, layer["m4"])]
        for a, b in stack:
            l2n.connect(a, b)
        for name in ("li", "m1", "m2", "m3", "m4", "capm"):
            l2n.connect(layer[name])
        l2n.connect(self.wire)
        l2n.connect(self.sd)
        for name, text in texts.items():
            l2n.connect(layer[name], text)
        l2n.extract_netlist()
        self.l2n, self.layer = l2n, layer

    def net(self, layer, point):
        region = self.layer[layer] if isinstance(layer, str) else layer
        found = self.l2n.probe_net(region, point)
        if found is None:
            pytest.fail(f"nothing on {layer} at {point}")
        return found.cluster_id, found.name or ""


# MATCHED GROUPS
def resistor_groups(drawing):
    width, length = unit_size()
    units = []
    for _, body, pads in drawing.resistors:
        if abs(body.width() - width) < 1e-3 and abs(body.height() - length) < 1e-3:
            nets = tuple(drawing.net("m1", pad) for pad in pads)
            units.append((body, nets))
    if len(units) < 16:
        pytest.fail(f"only {len(units)} Rin-type resistor units in the drawing")
    on = {}
    for number, (_, nets) in enumerate(units):
        if nets[0] != nets[1]:
            for net in nets:
                on.setdefault(net, []).append(number)
    ports = {net[1]: net for net in on if re.fullmatch(r"d[pn][0-9]|in[pn]", net[1])}

    def chain(name):
        if name not in ports or len(on[ports[name]]) != 1:
            pytest.fail(f"port {name} does not start one resistor string")
        members, net = [], ports[name]
        while True:
            step = [u for u in on[net] if u not in members]
            if len(step) != 1 or (members and (len(on[net]) != 2 or net[1])):
                return members, net
            members.append(step[0])
            nets = units[step[0]][1]
            net = nets[1] if nets[0] == net else nets[0]

    point = lambda u: (units[u][0].center().x, units[u][0].center().y, units[u][0].area())
    centre, unit_pitch = array([point(u) for u in range(len(units))])
    strings, groups = {}, []
    elements = sorted({name[2:] for name in ports if name.startswith("d")})
    for p, n, label in [("inp", "inn", "input resistors")] + [(f"dp{k}", f"dn{k}", f"DAC element {k}") for k in elements]:
        p_units, p_end = chain(p)
        n_units, n_end = chain(n)
        strings[p], strings[n] = (p_units, p_end), (n_units, n_end)
        groups.append(Group(label, [point(u) for u in p_units + n_units], centre, unit_pitch))
    return groups, strings, units


def bank_groups(drawing):
    plates = {}
    for box in drawing.mims:
        middle = box.center()
        plates.setdefault(drawing.net("m3", middle), []).append((box, drawing.net("capm", middle)))
    groups = []
    for plate, mims in sorted(plates.items(), key=lambda item: item[0][1]):
        mims.sort(key=lambda mim: -mim[0].area())
        (c0, _), units = mims[0], mims[1:]
        if len(units) < 2 or len({(round(b.width(), 3), round(b.height(), 3)) for b, _ in units}) != 1:
            continue  # not a bank: the op-amp's own MIMs
        bits, dummies = {}, []
        for box, top in units:
            (dummies if top == plate else bits.setdefault(top, [])).append(box)
        counts = sorted(len(boxes) for boxes in bits.values())
        if counts != [1, 2, 4, 8] or len(dummies) != 1:
            pytest.fail(f"bank on {plate[1]}: bits of {counts} units and {len(dummies)} dummies")
        centre = (c0.center().x, c0.center().y)
        _, unit_pitch = array([(b.center().x, b.center().y) for b, _ in units])
        for boxes in bits.values():
            bit = len(boxes).bit_length() - 1
            # one unit cannot sit on C0's centre: bit 0 is held with the dummy in its mirror place
            places = boxes + dummies if bit == 0 else boxes
            name = f"{plate[1]} bank bit {bit}" + (" with its dummy" if bit == 0 else "")
            groups.append(Group(name, [(b.center().x, b.center().y, b.area()) for b in places], centre, unit_pitch))
    if len(groups) != 8:
        pytest.fail(f"{len(groups)} bank bits found, 8 expected")
    return sorted(groups, key=lambda g: g.name)


def opamp_groups(drawing, strings):
    fingers = []
    for kind, gate in drawing.fingers:
        middle = gate.center()
        if gate.height() >= gate.width():
            ends = (kdb.DPoint(gate.left - 0.05, middle.y), kdb.DPoint(gate.right + 0.05, middle.y))
        else:
            ends = (kdb.DPoint(middle.x, gate.bottom - 0.05), kdb.DPoint(middle.x, gate.top + 0.05))
        fingers.append((kind, gate, drawing.net(drawing.wire, middle), [drawing.net(drawing.sd, e) for e in ends]))
    named = lambda net, *names: net[1] in names
    drain = lambda f: next((net for net in f[3] if not named(net, "vdd", "vss")), None)

    pairs = []
    sump, sumn = strings["inp"][1], strings["inn"][1]
    pairs.append(("input pair", {"M1P": [f for f in fingers if f[0] == NLVT and f[2] == sump],
                                 "M1N": [f for f in fingers if f[0] == NLVT and f[2] == sumn]}))
    p_fingers = [f for f in fingers if f[0] == PLVT]
    outputs = {name: [f for f in p_fingers if named(drain(f) or ("", ""), net)]
               for name, net in (("M5P", "amp_p"), ("M5N", "amp_n"))}
    pairs.append(("output devices", outputs))
    diodes = {f[2] for f in p_fingers if drain(f) == f[2]}
    mirror = lambda output: [f for f in p_fingers if f[2] in diodes and drain(f) != f[2]
                             and outputs[output] and drain(f) == outputs[output][0][2]]
    pairs.append(("mirrors", {"M3P": mirror("M5P"), "M3N": mirror("M5N")}))
    pairs.append(("output sinks", {name: [f for f in fingers if f[0] == NMOS and any(named(n, net) for n in f[3])]
                                   for name, net in (("M6P", "amp_p"), ("M6N", "amp_n"))}))

    groups = []
    for label, devices in pairs:
        sizes = {name: len(found) for name, found in devices.items()}
        if 0 in sizes.values() or len(set(sizes.values())) != 1:
            pytest.fail(f"op-amp {label}: fingers found {sizes}")
        points = {name: [(g.center().x, g.center().y, g.area()) for _, g, _, _ in found]
                  for name, found in devices.items()}
        centre, finger_pitch = array([p for found in points.values() for p in found])
        groups += [Group(f"op-amp {label}, {name}", found, centre, finger_pitch) for name, found in points.items()]
    return groups


def matched_groups(path):
    drawing = Drawing(path)
    resistors, strings, _ = resistor_groups(drawing)
    return resistors + bank_groups(drawing) + opamp_groups(drawing, strings)


def report(groups):
    for group in groups:
        dx, dy = group.offset()
        print(f"{group.name:40s} {len(group.points):3d} units  off centre {dx:+8.3f} {dy:+8.3f} um"
              f"  pitch {group.pitch[0]:.3f} {group.pitch[1]:.3f} um  {'MISS' if group.miss() else 'ok'}")
    return [group.name for group in groups if group.miss()]


# TESTS
@pytest.fixture(scope="module")
def drawn():
    return Drawing(GDS)


def test_every_matched_group_shares_its_arrays_centre(drawn):
    resistors, strings, _ = resistor_groups(drawn)
    groups = resistors + bank_groups(drawn) + opamp_groups(drawn, strings)
    assert [g.name for g in resistors] == ["input resistors"] + [f"DAC element {k}" for k in range(7)]
    assert len(groups) == 8 + 8 + 8
    misses = report(groups)
    assert not misses, f"off their array's centre: {', '.join(misses)}"


def test_every_matched_resistor_body_has_one_cover(drawn):
    _, strings, units = resistor_groups(drawn)
    matched = [u for members, _ in strings.values() for u in members]
    covers = {}
    for number in matched:
        body = kdb.Region(units[number][0].to_itype(drawn.dbu))
        cover = tuple(round((drawn.cover[name] & body).area() * drawn.dbu ** 2, 4) for name in COVER)
        covers.setdefault(cover, []).append(number)
    for cover, members in covers.items():
        print(f"{len(members):3d} bodies with {', '.join(f'{n} {a} um2' for n, a in zip(COVER, cover))}")
    assert len(matched) == 2 + 14 * 7
    assert len(covers) == 1, "matched resistor bodies lie under different metal"


def test_translated_column_order_fails(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not MAGICRC.exists():
        pytest.fail(f"no kit magicrc at {MAGICRC}")
    assert PERMUTED.read_text().startswith("Deliberate test bug: ")
    (tmp_path / "layout").mkdir()
    (tmp_path / "build" / "layout").mkdir(parents=True)
    shutil.copy(SCRIPT, tmp_path / "layout" / "int1.tcl")
    subprocess.run(["git", "apply", str(PERMUTED)], cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "layout/int1.tcl"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=300)
    gds = tmp_path / "build" / "layout" / "int1.gds"
    if not gds.is_file():
        pytest.fail(f"magic wrote no GDS from the patched script:\n{(run.stdout + run.stderr)[-2000:]}")
    misses = report(matched_groups(gds))
    assert sorted(misses) == [f"DAC element {k}" for k in range(7) if k != 3]


def test_offsets_are_judged_on_each_axis():
    group = Group("pair", [(-1.0, 0.0, 1.0), (1.2, 0.0, 1.0)], (0.0, 0.0), (1.0, 0.0))
    assert group.offset() == pytest.approx((0.1, 0.0)) and not group.miss()
    group.points[1] = (1.3, 0.0, 1.0)
    assert group.miss()
    assert array([(0.0, 5.0, 1), (1.89, 5.0, 1), (3.78, 5.0, 1)]) == ((1.89, 5.0), (1.89, 0.0))
