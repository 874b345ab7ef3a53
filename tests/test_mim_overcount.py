"""Magic's over-count of a MIM capacitor's own area, on MIMs drawn as int1 draws them.

Magic's sky130A extraction counts the overlap of a MIM's metal4 top-plate cover on the metal3
bottom plate as wiring capacitance between the plates (84.03 aF/um^2 of area plus the edges),
beside the kit's MIM model, which already holds that capacitance: inside the MIM the capm top
plate, on the metal4's own net, lies between the two metals. The same fault in IHP's deck is
the IHP Open PDK's issue "Extraction(cmim): double capacitance count for top-plate capacitor".
signoff/pending carries it as tool_mim_overcount.

This test draws one MIM as layout/int1.tcl draws C0 and one as it draws a bank unit, each with
its metal4 strap and again without it (tests/cases/mim_overcount.tcl), extracts each with
Magic's capacitance-only extraction, and prints the capacitance
between the plates beside the MIM device. Without the strap all of it lies inside the MIM's
own area: that is the over-count. It asserts the kit's known fault, so that a Magic or kit
that fixes it fails here.

Run with -s to see the figures.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DRAWING = Path(__file__).parent / "cases" / "mim_overcount.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SIZES = {"c0": 29.55, "unit": 7.3}

# capacitance-only extraction, flat, with every coupling capacitor kept
EXTRACT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
puts "EXTRACTED"
quit -noprompt
"""

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}


def _magic(script, folder, name):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not MAGICRC.exists():
        pytest.fail(f"no kit magicrc at {MAGICRC}")
    path = folder / f"{name}.tcl"
    path.write_text(script)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
                         cwd=folder, capture_output=True, text=True, timeout=120)
    return run.stdout + run.stderr


def femtofarads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text.strip().lower())
    if not match:
        raise ValueError(f"no capacitance in {text!r}")
    return float(match[1]) * UNITS[match[2]]


def beside_device(netlist, size):
    """Capacitance between the plates of the one MIM of an extracted netlist, beside the device, in fF."""
    plates, between = None, 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0][0] in "Xx" and MIM in words:
            if plates is not None:
                raise ValueError("more than one MIM device extracted")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if abs(float(values["w"]) - size) > 1e-3 or abs(float(values["l"]) - size) > 1e-3:
                raise ValueError(f"MIM extracted as w={values['w']} l={values['l']}, drawn {size}")
            plates = {words[1], words[2]}
    if plates is None or len(plates) != 2:
        raise ValueError("no MIM device with two plates in the extraction")
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4 and {words[1], words[2]} == plates:
            between += femtofarads(words[3])
    return between


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    log = _magic(f"set out_dir {{{folder}}}\nsource {{{DRAWING}}}\n", folder, "draw")
    figures = {}
    for name, size in SIZES.items():
        for cell in (name, f"{name}_bare"):
            gds = folder / f"{cell}.gds"
            if not gds.exists():
                pytest.fail(f"the drawing wrote no {gds.name}:\n{log[-2000:]}")
            out = _magic(EXTRACT.format(gds=gds, cell=cell), folder, f"extract_{cell}")
            netlist = folder / f"{cell}.spice"
            if "EXTRACTED" not in out or not netlist.exists():
                pytest.fail(f"Magic did not extract {cell}:\n{out[-2000:]}")
            try:
                figures[cell] = beside_device(netlist.read_text(), size)
            except ValueError as error:
                pytest.fail(f"the extraction of {cell} cannot be read: {error}")
    return figures


def test_extraction_adds_the_kits_known_overcount(extracted):
    for name, size in SIZES.items():
        whole, bare = extracted[name], extracted[f"{name}_bare"]
        print(f"{name} ({size} um MIM as int1 draws it): {whole:.2f} fF between the plates beside "
              f"the device with its strap; {bare:.2f} fF of it inside the MIM's own area "
              f"(the over-count), {whole - bare:.2f} fF from the strap outside it")
    message = ("Magic's extraction no longer adds the known over-count inside a MIM's own area: "
               "check the fix, then drop tool_mim_overcount from signoff/pending and correct the docs")
    # Tens of fF on C0 (about 84 aF/um^2 over its 29.35 um metal4 cover, plus the edges) and a
    # few on a unit; with the fault gone both would be near zero.
    assert 60.0 < extracted["c0_bare"] < 100.0, message
    assert 4.0 < extracted["unit_bare"] < 8.0, message
    # The strap itself is wiring: a little, and only outside the MIM.
    assert 0.0 <= extracted["c0"] - extracted["c0_bare"] < 5.0
    assert 0.0 <= extracted["unit"] - extracted["unit_bare"] < 2.0


def test_plate_capacitance_reads_from_magic_netlist():
    text = ("* NGSPICE file created from c0.ext - technology: sky130A\n.subckt c0\n"
            f"X0 top bot {MIM} l=29.55 w=29.55\nC0 bot top 79.78f\nC1 top VSUBS 2.5f\n.ends\n")
    assert beside_device(text, 29.55) == pytest.approx(79.78)
    with pytest.raises(ValueError):
        beside_device(text, 7.3)
    with pytest.raises(ValueError):
        beside_device(text.replace(MIM, "sky130_fd_pr__nfet_01v8"), 29.55)
