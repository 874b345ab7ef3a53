from pathlib import Path

import numpy as np
import pytest

from kazrc import rcmeas

CASES = Path(__file__).parent / "cases"
TAU = 10e3 * 2.45e-12


def pole(frequency, tau, gain=1.0):
    return gain / (1.0 + 2j * np.pi * frequency * tau)


def test_ngspice_ac_file_gives_rc():
    # written by tests/cases/rc_ac.sp (10 kOhm into 2.45 pF)
    assert rcmeas.tau_from_ac_file(CASES / "rc_ac_10k_2p45.txt") == pytest.approx(TAU, rel=1e-3)
    assert rcmeas.tau_from_ac_file(CASES / "rc_ac_plain.txt") == pytest.approx(TAU, rel=1e-3)


def test_second_vector_of_single_scale_file_is_the_drive():
    data = rcmeas.read_wrdata(CASES / "rc_ac_10k_2p45.txt")
    frequency, drive = rcmeas.ac_vector(data, 1)
    assert np.allclose(drive, 1.0)


def test_fit_of_known_rc_and_twice_it():
    frequency = np.geomspace(1e5, 1e9, 30)
    fit = rcmeas.fit_ac(frequency, pole(frequency, TAU))
    assert fit.tau == pytest.approx(TAU, rel=1e-6)
    assert fit.gain == pytest.approx(1.0)
    assert rcmeas.fit_ac(frequency, pole(frequency, 2 * TAU)).tau == pytest.approx(2 * TAU, rel=1e-6)
    assert rcmeas.fit_ac(frequency, pole(frequency, TAU, 2.0), drive=2.0).tau == pytest.approx(TAU)


def test_swapped_phase_sign_raises():
    frequency = np.geomspace(1e5, 1e9, 30)
    with pytest.raises(ValueError):
        rcmeas.fit_ac(frequency, np.conj(pole(frequency, TAU)))
    with pytest.raises(ValueError):
        rcmeas.fit_ac(frequency, -pole(frequency, TAU))


def test_two_pole_response_raises():
    frequency = np.geomspace(1e5, 1e9, 30)
    with pytest.raises(ValueError):
        rcmeas.fit_ac(frequency, pole(frequency, TAU) * pole(frequency, TAU / 2))


def test_step_response():
    time = np.linspace(0.0, 20 * TAU, 2001)
    voltage = 0.2 + 1.0 * (1.0 - np.exp(-time / TAU))
    assert rcmeas.fit_step(time, voltage) == pytest.approx(TAU, rel=1e-3)
    assert rcmeas.fit_step(time, 0.2 + (1.0 - np.exp(-time / (2 * TAU))),
                           final=1.2) == pytest.approx(2 * TAU, rel=1e-3)
    with pytest.raises(ValueError):
        rcmeas.fit_step(time, -voltage)


def test_step_file_from_ngspice():
    data = rcmeas.read_wrdata(CASES / "rc_tran.txt")
    # the pulse rises at 10 ns
    time, voltage = data[:, 0], data[:, 1]
    late = time >= 10.01e-9
    assert rcmeas.fit_step(time[late] - 10e-9, voltage[late], start=0.0,
                           final=1.0) == pytest.approx(TAU, rel=0.01)


@pytest.mark.parametrize("text", ["", "frequency v(out)\n",
                                  " 1e5 1.0 -0.01\n 2e5 1.0\n 3e5 0.9 -0.1\n",
                                  " 1e5 1.0 -0.01\n 2e5 abc -0.02\n 3e5 0.9 -0.1\n",
                                  " 1e5 1.0 nan\n 2e5 1.0 -0.02\n 3e5 0.9 -0.1\n"])
def test_garbled_wrdata_raises(text):
    with pytest.raises(ValueError):
        rcmeas.read_wrdata(text + "\n")


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError)):
        rcmeas.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        rcmeas.read_wrdata(None)


def test_rising_products_both_orders():
    rising = [1.00, 1.05, 1.07, 1.15]
    check = rcmeas.check_rising(rising)
    assert check.rising and check.worst_step == 1
    assert check.smallest_step == pytest.approx(0.02)

    falling = rising[::-1]
    check = rcmeas.check_rising(falling)
    assert not check.rising and check.worst_step == 0
    assert check.smallest_step == pytest.approx(-0.08)


def test_single_dip_is_found():
    check = rcmeas.check_rising([1.0, 1.1, 1.3, 1.25, 1.4])
    assert not check.rising and check.worst_step == 2
    check = rcmeas.check_rising([1.0, 0.98, 1.3, 1.35, 1.4])
    assert not check.rising and check.worst_step == 0


@pytest.mark.parametrize("products", [[], [1.0], [1.0, np.nan], [[1.0, 2.0]]])
def test_bad_products_raise(products):
    with pytest.raises(ValueError):
        rcmeas.check_rising(products)


# ELEMENTS OF AN INSTANCE

def elements_text(rbody=9790.0, rhead=221.0, current=5e-6, c0=1.764e-12, cu=0.111e-12):
    lines = ["* elements of xint1"]
    for piece, r in (("rhead", rhead), ("rbody", rbody)):
        lines.append(f"@r.xint1.xrinp_1.{piece}[p] = {r * current**2:.10e}")
        lines.append(f"@r.xint1.xrinp_1.{piece}[i] = {current:.10e}")
    lines.append(f"@c.xint1.xc0p.c1[capacitance] = {c0:.10e}")
    for unit in range(1, 16):
        lines.append(f"@c.xint1.xbp.xc{unit}.c1[capacitance] = {cu:.10e}")
    return "\n".join(lines) + "\n"


def test_instance_elements_give_products_at_every_code(tmp_path):
    path = tmp_path / "elements.txt"
    path.write_text(elements_text())
    values = rcmeas.read_elements(path)
    assert rcmeas.resistance(values, ["xint1.xrinp_1"]) == pytest.approx(10011.0, rel=1e-9)
    c = rcmeas.bank_capacitance(values, "xint1.xc0p", "xint1.xbp")
    assert c.shape == (16,)
    assert c[0] == pytest.approx(1.764e-12)
    assert c[15] == pytest.approx(1.764e-12 + 15 * 0.111e-12)
    assert np.allclose(np.diff(c), 0.111e-12)


def test_one_unit_off_moves_only_its_bit(tmp_path):
    path = tmp_path / "elements.txt"
    text = elements_text().replace("@c.xint1.xbp.xc8.c1[capacitance] = 1.1100000000e-13",
                                   "@c.xint1.xbp.xc8.c1[capacitance] = 1.2100000000e-13")
    path.write_text(text)
    c = rcmeas.bank_capacitance(rcmeas.read_elements(path), "xint1.xc0p", "xint1.xbp")
    assert c[8] - c[7] == pytest.approx(0.111e-12 + 0.01e-12, rel=1e-9)
    assert c[7] == pytest.approx(1.764e-12 + 7 * 0.111e-12)


def test_idle_resistor_and_missing_unit_raise(tmp_path):
    path = tmp_path / "elements.txt"
    path.write_text(elements_text(current=1e-12))
    with pytest.raises(ValueError):
        rcmeas.resistance(rcmeas.read_elements(path), ["xint1.xrinp_1"])
    path.write_text("\n".join(l for l in elements_text().splitlines() if "xc15." not in l))
    with pytest.raises(ValueError):
        rcmeas.bank_capacitance(rcmeas.read_elements(path), "xint1.xc0p", "xint1.xbp")


@pytest.mark.parametrize("text", ["", "@c.x[capacitance] = abc\n", "garbage line\n", "@c.x[capacitance] = nan\n"])
def test_garbled_elements_raise(tmp_path, text):
    path = tmp_path / "elements.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        rcmeas.read_elements(path)


# EXTRACTED INSTANCE

CASES = Path(__file__).parent / "cases"


def _extracted():
    devices = rcmeas.read_subckt(CASES / "extracted_int.spice", "int1")
    show = rcmeas.read_show(CASES / "extracted_show.txt")
    return devices, show


def test_extracted_side_gives_rc_at_every_code():
    devices, show = _extracted()
    tau = rcmeas.extracted_products(devices, show, "xint1", ("inp", "sump"), "sump", "outn")
    # Rin is 9.5e-7/1e-10 + 5e-8/1e-10 = 10 kOhm; the dummy and the wiring capacitor do not count
    assert tau[0] == pytest.approx(10e3 * 1.7e-12)
    assert tau[1] == pytest.approx(10e3 * 1.8e-12)
    assert tau[2] == pytest.approx(10e3 * 1.9e-12)
    assert tau[4] == pytest.approx(10e3 * 2.1e-12)
    assert tau[8] == pytest.approx(10e3 * 2.5e-12)
    assert tau[15] == pytest.approx(10e3 * 3.2e-12)


def test_extracted_side_adds_wiring_to_every_code():
    devices, show = _extracted()
    tau = rcmeas.extracted_products(devices, show, "xint1", ("inp", "sump"), "sump", "outn",
                                    wiring=0.3e-12)
    assert tau[0] == pytest.approx(10e3 * 2.0e-12)
    assert tau[15] == pytest.approx(10e3 * 3.5e-12)


def test_extracted_side_with_its_resistor_nets_swapped():
    devices, show = _extracted()
    swapped = rcmeas.extracted_products(devices, show, "xint1", ("sump", "inp"), "sump", "outn")
    assert swapped[6] == pytest.approx(10e3 * 2.3e-12)


def test_extracted_side_missing_parts_raise():
    devices, show = _extracted()
    with pytest.raises(ValueError):
        rcmeas.extracted_products(devices, show, "xint1", ("inn", "sumn"), "sumn", "outp")
    del show["c.xint1.x15.c1"]
    with pytest.raises(ValueError):
        rcmeas.extracted_products(devices, show, "xint1", ("inp", "sump"), "sump", "outn")
    with pytest.raises(ValueError):
        rcmeas.read_subckt(CASES / "extracted_int.spice", "int2")


def test_idle_extracted_resistor_raises():
    devices, show = _extracted()
    show["r.xint1.x4.x0.rbody"]["i"] = 0.0
    with pytest.raises(ValueError):
        rcmeas.extracted_products(devices, show, "xint1", ("inp", "sump"), "sump", "outn")


@pytest.mark.parametrize("text", ["", "     device  r.a  r.b\n          i  1e-5\n",
                                  "     device  r.a\n          i  abc\n"])
def test_garbled_show_tables_raise(tmp_path, text):
    path = tmp_path / "show.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        rcmeas.read_show(path)


def test_extracted_bank_alone_and_its_wiring():
    devices, show = _extracted()
    bank = rcmeas.extracted_bank(devices, show, "xint1", "sump", "outn")
    assert bank[0] == pytest.approx(1.7e-12)
    assert bank[5] == pytest.approx(2.2e-12)
    assert bank[15] == pytest.approx(3.2e-12)
    path = CASES / "extracted_int.spice"
    assert rcmeas.wiring_capacitance(path, "int1", "sump", "outn") == pytest.approx(1e-15)
    assert rcmeas.wiring_capacitance(path, "int1", "outn", "sump") == pytest.approx(1e-15)
    assert rcmeas.wiring_capacitance(path, "int1", "inp", "outn") == 0.0
    with pytest.raises(ValueError):
        rcmeas.wiring_capacitance(path, "int2", "sump", "outn")


def test_garbled_wiring_capacitor_raises(tmp_path):
    path = tmp_path / "int1.spice"
    path.write_text(".subckt int1 a b\nCw0 a b 1e-15x\n.ends int1\n")
    with pytest.raises(ValueError):
        rcmeas.wiring_capacitance(path, "int1", "a", "b")


# INTEGRATOR RUN AS ITS SCHEMATIC

def schematic_show(unit_pf=0.1, c0_pf=1.7, ohms=10e3, skip=None):
    current = 20e-6
    show = {}
    for piece, share in (("rhead", 0.01), ("rbody", 0.99)):
        show[f"r.xint1.xrinp_1.{piece}"] = {"i": current, "p": share * ohms * current**2}
    show["c.xint1.xc0p.c1"] = {"capacitance": c0_pf * 1e-12}
    for unit in range(1, 16):
        if unit != skip:
            show[f"c.xint1.xbp.xc{unit}.c1"] = {"capacitance": unit_pf * 1e-12}
    return show


def test_schematic_side_gives_rc_at_every_code():
    products = rcmeas.schematic_products(schematic_show(), "xint1", ["xrinp_1"], "xc0p", "xbp")
    codes = np.arange(16)
    assert products == pytest.approx(10e3 * (1.7e-12 + 0.1e-12 * codes), rel=1e-9)
    doubled = rcmeas.schematic_products(schematic_show(unit_pf=0.2), "xint1", ["xrinp_1"], "xc0p", "xbp")
    assert doubled[15] - doubled[0] == pytest.approx(2 * (products[15] - products[0]), rel=1e-9)


def test_schematic_side_missing_parts_raise():
    with pytest.raises(ValueError):
        rcmeas.schematic_products(schematic_show(skip=9), "xint1", ["xrinp_1"], "xc0p", "xbp")
    with pytest.raises(ValueError):
        rcmeas.schematic_products(schematic_show(), "xint1", ["xrinn_1"], "xc0p", "xbp")
