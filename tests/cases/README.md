# Test inputs

`rc_ac_10k_2p45.txt`, `rc_ac_plain.txt` and `rc_tran.txt` are generated: `ngspice -b rc_ac.sp`,
run in this folder, writes them from a 10 kΩ resistor into 2.45 pF (τ = 24.5 ns), in both of
ngspice's `wrdata` layouts. They give the RC measurement of `kazrc/rcmeas.py` a known answer.

`extracted_int.spice` and `extracted_show.txt` are written by hand in the form that the layout
extractor and ngspice's `show` command give: one side of an integrator with its input resistor,
C0, one bank unit per bit (two for bit 1, one of them with its plates named in the other order),
a shorted dummy and a wiring capacitor. Rin is 10 kΩ and the bank 1.7 pF plus 0.1, 0.2, 0.4 and
0.8 pF, so the products at every code are known.

`calsar_run_held_high.patch`, `calsar_run_cycle_early.patch`,
`calsar_arm_held_through_decision.patch` and `calsar_hold_cycle_short.patch` are deliberate
bugs in `rtl/calsar.sv` that keep the code and the time of done. `tests/test_logic.py`
applies each with `git apply` to a copy of calsar and requires the logic bench to fail on it.

`mim_overcount.tcl` is a Magic script written for `tests/test_mim_overcount.py`: it draws a
lone MIM as `layout/int1.tcl` draws C0 (29.55 µm) and one as it draws an outer bank unit
(7.3 µm), each with its metal4 strap and again without it, and writes each cell to a GDS for
the test to extract.

`int1_columns_translated.patch` is a deliberate bug in `layout/int1.tcl` that places the dp and
dn columns of the DAC elements translated instead of mirrored, so the element centroids lie up to
5.67 µm off the array's centre. DRC and LVS pass on it. `tests/test_centroids.py` applies it
to a copy of the script, draws the copy with Magic and requires the centroid check to fail on
every element but element 3.
