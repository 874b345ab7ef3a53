"""Figures of the calibration bench, from the files that benches/cal.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kazrc import invariants, passive, rcmeas  # noqa: E402
from kazrc.loop import design_elements  # noqa: E402

TS = 12.5e-9
UNCALIBRATED_CODE = 6
SIDES = ("p", "n")
HELD_NODE = 5e-3  # V; the replica node below this is held by its reset switch
HELD_TIME = 20e-9  # a charge starts from a node held at least this long
CHARGE_TIME = 11 * TS  # release to shortly before the read
CHARGED_TIME, CHARGED_NODE = 3 * TS, 0.2  # a charge, not a kick, lifts the node this far


INT1_NETS = {"p": (("inp", "sump"), "sump", "outn"), "n": (("inn", "sumn"), "sumn", "outp")}


def instance_products(values, folder):
    """Rin*C1 of xint1 (its extraction, with Magic's capacitance between each summing node and its
    output, or its schematic) and R2*C2 of xint2 for each side, at every code."""
    cells = os.path.join(folder, "cells.spice")
    devices = rcmeas.read_subckt(cells, "int1")
    show = rcmeas.read_show(os.path.join(folder, "resistors.txt"))
    show.update(rcmeas.read_show(os.path.join(folder, "capacitors.txt")))
    schematic = any(name == "xrinp_1" for name, _, _ in devices)
    products = {}
    for side in SIDES:
        r2 = rcmeas.resistance(values, [f"xint2.xrin{side}_{unit}" for unit in (1, 2, 3)])
        c2 = rcmeas.bank_capacitance(values, f"xint2.xc0{side}", f"xint2.xb{side}")
        products[f"rc2{side}"] = r2 * c2
        if schematic:
            products[f"rc1{side}"] = rcmeas.schematic_products(show, "xint1", [f"xrin{side}_1"],
                                                               f"xc0{side}", f"xb{side}")
            continue
        resistor_nets, summing, output = INT1_NETS[side]
        # Magic puts 83 fF between each summing node and its output, in parallel with C1.
        # About 3.2 fF of it is wiring (C0's strap over the plate, the summing node's metal
        # beside it); 79.8 fF is Magic counting the metal4-to-metal3 overlap inside C0's own
        # MIM area beside the kit's MIM model, which already holds it
        # (tests/test_mim_overcount.py, tool_mim_overcount in signoff/pending). rc_cal counts
        # it all, as signed off.
        wiring = rcmeas.wiring_capacitance(cells, "int1", summing, output)
        products[f"rc1{side}"] = rcmeas.extracted_products(devices, show, "xint1", resistor_nets,
                                                           summing, output, wiring)
    return products


def off_plates(time, wave, plates, vdd, after):
    """Off plates of the replica bank: their spread at the start of each charge, and the
    highest gate-source voltage of an off switch while the node charges."""
    node = wave["node"]
    held = node < HELD_NODE
    starts = []
    for k in np.nonzero(held[:-1] & ~held[1:])[0] + 1:
        before = (time >= time[k] - HELD_TIME) & (time < time[k])
        charged = np.interp(time[k] + CHARGED_TIME, time, node) > CHARGED_NODE
        if time[k] > after and np.all(held[before]) and charged:
            starts.append(k)
    if not starts:
        raise SystemExit("cal: the replica node never charged")
    charging = np.zeros(time.size, dtype=bool)
    for k in starts:
        charging |= (time >= time[k]) & (time <= time[k] + CHARGE_TIME)
    worst, at_start = -np.inf, []
    for bit in range(4):
        gate = wave[f"code{bit}"]
        source = np.minimum(plates[f"sw{bit}"], plates["vrefp"])
        off = gate < 0.1 * vdd
        if np.any(charging & off):
            worst = max(worst, float(np.max((gate - source)[charging & off])))
        at_start += [plates[f"sw{bit}"][k] for k in starts if off[k]]
    if not at_start:
        raise SystemExit("cal: no bank switch was off while the node charged")
    return max(at_start) - min(at_start), worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = ["done", "rst_n", "code0", "code1", "code2", "code3", "node"]
    time, wave = invariants.read_wrdata(os.path.join(folder, "cal.txt"), names)
    bits = [wave[f"code{k}"] for k in range(4)]
    half = 0.5 * vdd

    # CALIBRATIONS
    releases, finishes, codes = [], [], []
    after = 0.0
    for _ in range(2):
        release = invariants.first_crossing(time, wave["rst_n"], half, after=after)
        if release is None:
            raise SystemExit("cal: rst_n release not found")
        finish = invariants.first_crossing(time, wave["done"], half, after=release)
        if finish is None:
            raise SystemExit(f"cal: done never rose after the release at {release:.4g} s")
        releases.append(release)
        finishes.append(finish)
        codes.append(invariants.word(time, bits, vdd, finish + 2e-9))
        after = finish
    pulse = invariants.first_crossing(time, wave["rst_n"], half, after=finishes[0], rising=False)
    if pulse is None or pulse > releases[1]:
        raise SystemExit("cal: the rst_n pulse was not found between the calibrations")
    cycles = [int(np.ceil((finish - release) / TS)) for release, finish in zip(releases, finishes)]
    changes = (invariants.count_word_changes(time, bits, vdd, finishes[0] + 1e-9, pulse)
               + invariants.count_word_changes(time, bits, vdd, finishes[1] + 1e-9, time[-1]))

    # UNKNOWN LEVELS AT THE LOGIC INPUTS
    event_times, states = invariants.read_eprint(os.path.join(folder, "events.txt"))
    unknown = invariants.count_unknown(event_times, states, releases[0])

    # OFF PLATES OF THE REPLICA BANK
    time_p, plates = invariants.read_wrdata(os.path.join(folder, "plates.txt"),
                                            ["vrefp", "sw0", "sw1", "sw2", "sw3"])
    if time_p.shape != time.shape or np.any(time_p != time):
        raise SystemExit("cal: cal.txt and plates.txt hold different time points")
    spread, vgs_off = off_plates(time, wave, plates, vdd, releases[0])

    # PASSIVE PRODUCTS OF THE CALIBRATED INSTANCES
    values = rcmeas.read_elements(os.path.join(folder, "elements.txt"))
    products = instance_products(values, folder)
    elements = design_elements()
    nominal = {"rc1": elements.rin * elements.c1, "rc2": elements.r2 * elements.c2}
    errors = {name: passive.error_pct(tau, nominal[name[:3]]) for name, tau in products.items()}
    error1 = 0.5 * (errors["rc1p"] + errors["rc1n"])
    expected = int(np.argmin(np.maximum(np.abs(errors["rc1p"]), np.abs(errors["rc1n"]))))
    worst_after = max(passive.worst_abs(error[codes]) for error in errors.values())
    worst_before = max(abs(error[UNCALIBRATED_CODE]) for error in errors.values())

    for code in range(passive.CODES):
        print(f"rc1_error_pct_c{code} = {error1[code]:.2f}")
    print(f"code_found = {codes[0]}")
    print(f"code_second = {codes[1]}")
    print(f"code_expected = {expected}")
    print(f"code_repeat_differs = {int(codes[0] != codes[1])}")
    print(f"rc_error_before_pct = {worst_before:.3f}")
    for name in sorted(errors):
        print(f"{name}_error_pct = {errors[name][codes[0]]:.3f}")
    print(f"rc_error_pct = {worst_after:.3f}")
    print(f"cycles = {max(cycles)}")
    print(f"code_changes_after_done = {changes}")
    print(f"unknown_levels = {unknown}")
    print(f"off_plate_spread_mv = {1000 * spread:.0f}")
    print(f"off_switch_vgs_max_mv = {1000 * vgs_off:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
