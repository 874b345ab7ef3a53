Model parameters and agreement
==============================

The real-number model takes its element values from four small decks of the project's own
blocks, run at the corner and mismatch sample that signoff gives the bench. int1 is the
netlist that signoff gives, its extraction in ``signoff/kazrc.toml``, and every other block
is its schematic. ``kazrc/blocks.py`` runs the decks of ``benches/blocks`` and returns the
parameters. ``python3 -m kazrc.blocks`` prints them as ``name = number`` lines when it runs as
a command bench, and ``--temp`` moves the decks to another temperature for the warm-up runs.

Block decks
-----------

We measure each value the way the loop uses it, so that the model needs no correction.

- ``dc.sp`` holds both integrators, the DAC, the ladder and the bias, with the references
  behind 10 Ω as in the whole-IP benches. The resets are open and a slow bench-side servo on
  each input keeps its op-amp at the converting operating point. Two operating points swap
  every DAC unit and flip a 0.1 V input on each port. Rin, Rg and R2 are the change of each
  port's voltage over the change of its current. Each DAC unit's resistance is the reference
  pins' difference over half the change of its differential current, which includes its
  switch at both levels and the share of the switch drop that the other integrator causes.
- The same deck reads the loaded op-amp gain between each op-amp's summing nodes and its
  outputs, at 1 kHz for A0 and at 50 MHz for GBW, as the headroom bench does. It then closes
  the resets, so that Rz carries its summing node's current, and reads Rz and the C2 bank from
  the element values. C1 comes from the extracted capacitors of int1 by their nets, plus the
  wiring capacitance between each summing node and its output.
- ``quant.sp`` drives the flash, the clock buffer and the DAC with a ramp of 8.3 mV a cycle
  from −0.54 to +0.54 V, loaded as in the loop. Each threshold is halfway between the inputs
  of its first high decision and its last low one, so it is known to within about 4 mV. At
  ss_hot the outer two comparators answer high, low and high again on three edges of the
  ramp, and the threshold is then the middle of that span. The loop
  delay is the mean time from the comparators' clock edge to each unit's differential zero
  crossing, over a rise and a fall of all seven units.
- ``replica.sp`` runs the 16 calibration trials that calsar would, one at each code, with
  arm and read timed as calsar's. τ_rep at a code is the time constant that takes a node
  released from vss to its level at the read edge in exactly 12 cycles towards vrefp, so the
  replica model reproduces the transistor node at the read edge, parasitics included.
- ``detector.sp`` bisects the replica's source over ten single trials at code 8, so that the
  node crosses the detector's threshold at the read edge. vth is halfway between the highest
  node level read low and the lowest read high, to about 0.5 mV.

Resistances are the harmonic mean of their two sides, which is the weight of a differential
input, and capacitances and Rz are the mean of their two sides.

Agreement bench
---------------

``benches/agree.py`` runs one transient of the whole IP at each corner, as the tran bench
does but with a clean 80 MHz clock. It calibrates once and then converts −0.5, 0 and +0.3 of
full scale (±0.5 V differential) in turn, each driven through 50 Ω per side. Every input is
held for 16 cycles of settling and a 255-tap window, the sinc2 of ``kazrc/sinc.py`` at ratio
128. The closed loop's slowest poles lie at 0.71 a cycle, so 16 cycles leave under 0.01% of
full scale of a step in the window. The block decks then run at the same corner and the
model converts the same three inputs at the code that the transistors found. The figure
``error_pct_fs`` is the worst difference of the three sinc2 outputs, in percent of full
scale.

The transient sets the bench's length: 72 cycles to done and three windows of 271 cycles,
888 cycles in all.
