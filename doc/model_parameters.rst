Model parameters and agreement
==============================

The real-number model takes its element values from five small decks of the project's own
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
  extracted capacitance between each summing node and its output: 83 fF, of which about
  3.2 fF is wiring and 79.8 fF Magic's over-count inside C0's MIM (``tool_mim_overcount`` in
  ``signoff/pending``), so C1 here is 2.3% (code 15) to 4.5% (code 0) above the drawn
  circuit's.
- ``quant.sp`` drives the flash, the clock buffer and the DAC with a ramp of 16.6 mV a cycle
  from −0.54 to +0.54 V over 65 cycles, loaded as in the loop. Each threshold is halfway
  between the inputs of its first high decision and its last low one, so the deck reads it to
  within 8.3 mV (0.06 LSB). A comparator may answer both ways over up to 50 mV of the ramp
  (three edges), and the threshold is then the middle of that span. The thresholds also
  depend on the ramp's rate. At tt the 8.3 mV ramp that the deck used before read comparator 1
  at −274.6 mV and this ramp at −292.1 mV, further apart than either step, so the decisions
  carry some memory of the cycles before. In the loop the input moves by far more than either
  ramp from one cycle to the next. The rise delay is the mean time from the comparators'
  clock edge to the differential zero crossing of a unit going high, and the fall delay that
  of a unit going low, each over all seven units. Every unit must rise and fall at least once
  in the deck.
- ``replica.sp`` runs the 16 calibration trials that calsar would, one at each code, with
  arm and read timed as calsar's. τ_rep at a code is the time constant that takes a node
  released from vss to its level at the read edge in exactly 12 cycles towards vrefp, so the
  replica model reproduces the transistor node at the read edge, parasitics included.
- ``detector.sp`` bisects the replica's source over ten single trials at code 8, so that the
  node crosses the detector's threshold at the read edge. vth is halfway between the highest
  node level read low and the lowest read high, to about 0.5 mV.

- ``noise.sp`` is the noise bench's circuit: int1 with its DAC units held at 4 of 7, the bias,
  int2's input resistors as its load, a noiseless servo and ideal references, at code 7. It
  runs ``.noise`` from 1 kHz to 2 MHz with the default solver, because KLU gives wrong
  ``.noise`` results, and takes about a second. vnoise is the input-referred total over that
  band divided by √(2 MHz − 1 kHz). At tt and 125 C the deck reads 54.30 µV at code 7, 54.20
  µV at code 0 and 54.38 µV at code 15, so one code serves every calibration.

Resistances are the harmonic mean of their two sides, which is the weight of a differential
input, and capacitances and Rz are the mean of their two sides.

Agreement bench
---------------

``benches/agree.py`` runs one transient of the whole IP at each corner, as the tran bench
does but with a clean 80 MHz clock. It calibrates once and then converts −0.5, 0 and +0.3 of
full scale (±0.5 V differential) in turn, each driven through 50 Ω per side. Every input is
held for 16 cycles of settling and a 127-tap window, the sinc2 of ``kazrc/sinc.py`` at ratio
64, whose one output is taken over 128 cycles. In the sampled loop of ``kazrc/modulator.py`` the slowest closed-loop poles lie at 0.71
a cycle, and after 16 cycles a step of 0.5 of full scale moves the window's output by under
0.01% of full scale. The block decks then run at the same corner and the
model converts the same three inputs at the code that the transistors found. The figure
``error_pct_fs`` is the worst difference of the three sinc2 outputs, in percent of full
scale.

The transient sets the bench's length. done rises after edge 71, 4 more cycles allow for a
later done, and three inputs of 143 cycles follow, 505 cycles (6.3 µs) in all.

Results
-------

From the ``signoff run`` of ``.ci/run`` on a clean clone of a15b278, int1 extracted and every
other block as its schematic. The model is the real-number model of ``kazrc/model.py`` at the
code that the transistors found, which is also the code that the model's own calibration
finds from these parameters at every corner.

======================== ======== ======== ======== ========
Input                    tt       ss_cold  ss_hot   ff_hot
======================== ======== ======== ======== ========
−0.5 FS, transistors     −0.49602 −0.49602 −0.49623 −0.49686
−0.5 FS, model           −0.49595 −0.49630 −0.49665 −0.49672
0, transistors           0.00007  0.00014  0.00007  0.00000
0, model                 0.00000  −0.00007 0.00007  −0.00000
+0.3 FS, transistors     0.29750  0.29841  0.29827  0.29841
+0.3 FS, model           0.29778  0.29813  0.29820  0.29834
error_pct_fs (at most 1) 0.028    0.028    0.042    0.014
capacitor code           6        15       0        12
======================== ======== ======== ======== ========

With the circuit noise in the model (noise seed 5105) and the split DAC delays, ``signoff sim``
of agree at tt on 0c7c59b read 0.063% (model −0.49540, −0.00000 and 0.29757 against the
transistors' −0.49602, 0.00007 and 0.29757, code 6). The transient carries no device noise,
so the model's noise now stands on one side only.

The first cut of the bench took the sinc2 at ratio 128 (255 taps, 889 cycles a corner). It read
0.024 to 0.038% at the four corners (``signoff sim`` on 6bf7d2c and 8f71563) and cost 65 CPU
minutes in the clean-clone CI run of d0cd526, which took the whole CI over its budget, so the
window is now one sinc2 output over 128 cycles.

Both sides read a DC gain of 0.992 to 0.995, above the 1/(1 + Rin/Rg) = 0.983 of the
resonator alone. The reference pins sit 2 to 3 mV inside their sources, and each DAC unit
reads 0.9% to 1.2% above 7·Rin with its switch. The source's 50 Ω and op-amp 1's finite gain
take back part of it.

The figure is sensitive to each of these. We ran the model again on the ss_cold record and
parameters with one of them changed at a time (on 53e8a48, with the first cut's 255-tap window):

====================================================== ============
Model run on the ss_cold record                        error_pct_fs
====================================================== ============
parameters as measured                                 0.028
references at their sources, 1.15 V and 0.65 V         0.55
DAC units at 7·Rin, as if they had no switch           0.44
op-amp DC gain 1e5 instead of the loaded one           0.20
no resonator (Rg of 1e12 Ω)                            0.94
====================================================== ============

Block parameters at the four corners (means over units where there are seven):

================================ ========= ========= ========= =========
Parameter                        tt        ss_cold   ss_hot    ff_hot
================================ ========= ========= ========= =========
vrefp − vrefn at the pins (V)    0.4952    0.4943    0.4960    0.4947
R_u of int1 over 7·Rin           1.0089    1.0098    1.0117    1.0117
A0 of op-amp 1 / op-amp 2        260 / 445 268 / 459 247 / 414 191 / 329
GBW of op-amp 1 / op-amp 2 (MHz) 411 / 457 537 / 599 314 / 351 486 / 554
loop delay (Ts)                  0.536     0.547     0.545     0.528
worst threshold error (mV)       11.1      5.8       10.7      5.6
vth (V)                          0.8945    0.8923    0.8989    0.8993
================================ ========= ========= ========= =========

Dynamics bench
--------------

The agreement bench sees only the DC transfer, so the dynamics bench (``dynamics``, a command
bench in ``benches/dynamics.py`` and ``kazrc/dynamics.py``) holds the model's v1 and v2
against the transistors with the loop broken at the flash. The deck contains int1 as signoff
gives it, int2, the DAC with its latches, the clock buffer, the bias and the ladder for vcm.
There is no flash and no calsar. A 50 fF capacitor on clkq stands for the comparators' clock
gates, and the banks are held at a fixed code.

The code is the one whose Rin·C1 from the dc block deck lies nearest the design's 24.5 ns.
The dc and quant block decks run at the same corner and give the model its parameters. The
replica and detector decks are not run, because the code is forced and calibration moves no
figure. The quant deck's clkq edges also give the clock buffer's lag behind the source, which
places the input's step and the tone's start on the model's edges.

The latch data come from a fixed thermometer code sequence. It is the design's own sampled
loop (``kazrc/modulator.py``) converting the same input, with seeded dither of 0.1 FS rms at
its quantizer (seed 1203), so the integrators stay within their swing when driven open loop.
The sequence has 128 decisions, and every count from 0 to 7 occurs.

=================== =====================================================================
Event               Deck and model
=================== =====================================================================
reset               integrators held, every DAC unit low, input at −FS (no net current)
edge R              resets open, input still at −FS (the model's edge where done rises)
edge R + 1          input steps to the −3 dBFS tone at 1.9 MHz, zero phase
edge R + 1 + k      v1 and v2 sampled on clkq; decision k taken, on the DAC a rise or fall delay later
=================== =====================================================================

The lead cycle at −FS is there because the DAC holds every unit low until its first decision.
With the tone starting at the release, v2 rose to 1.25 V differential before the first DAC
edge and op-amp 2 left its swing (v2n at 0.28 V at tt), which the model cannot follow.

Full scale for both v1 and v2 is the reference span, 0.5 V differential. The figure
``error_pct_fs`` is the largest difference between model and transistors, in either sign, over
the 128 sampling edges for v1 and for v2, in percent of that. Open loop, an error of v1 is integrated into v2 and rings in
the resonator, so the v2 figure is five to eight times the v1 figure.

Dynamics results
----------------

From ``signoff sim signoff/kazrc.toml dynamics --samples 0`` at each corner, int1 extracted
and every other block as its schematic, with the model's parameters from the block decks of
the same run. The table's first rows are from the model with one mean DAC delay (e3367c4's
deck), and the three changes of finding TR3 are model-only reruns on those transistor
samples (``tests/dynamics_changes.py``). With the rise and fall delays taken apart (d0399fc),
the row reads 35.31, 17.59, 65.61 and 22.45% (v1 5.43, 3.24, 8.15 and 3.88%), and the
planted fault ``tests/faults/model_dac_delay_late.patch``, which moves both edges a quarter
cycle late, reads 127.04% at ss_hot.

=========================================== ======= ======= ======= =======
Figure (% of 0.5 V)                         tt      ss_cold ss_hot  ff_hot
=========================================== ======= ======= ======= =======
v1, model as built                          5.34    3.23    8.13    3.79
v2, model as built                          36.81   17.63   66.02   20.40
error_pct_fs, model as built (at most 85)   36.81   17.63   66.02   20.40
int1's gain 20% high (C1 / 1.2)             147.44  153.39  114.55  137.97
DAC delay a quarter cycle long              172.01  183.18  126.61  169.93
DAC delay a quarter cycle short             242.89  211.23  258.21  204.17
capacitor code                              5       14      0       11
loop delay (Ts)                             0.5355  0.5469  0.5450  0.5285
=========================================== ======= ======= ======= =======

The limit of 85% lies 1.29 times above the model's worst corner (ss_hot) and 1.35 times below
the lowest of the changed models (int1's gain at ss_hot). The margin is small at ss_hot
because the model as built misses part of the dynamics. At tt it reads 8.1% (v2) and 0.8%
(v1) with 0.7 ns added to its delay and C1 3% higher, and at ss_hot 15.5% and 2.7% with
0.7 ns more, C1 3% lower and C2 3% higher. These are model-only reruns on a grid of 0.3, 0.5
and 0.7 ns and of ±3%, on the transistor samples of the first deck (0.1 ns steps), so the model's delay reads about 0.7 ns (0.056 Ts) short of what the
integrators see. The DAC outputs themselves cross 6.64 to 6.67 ns after clkq at tt, within
50 ps of the quant deck's delay, so the missing time lies between the DAC outputs and the
summing nodes. In a one-off deck at tt, one column of int2's Ru2 (five res_high_po units)
between an ideal 50 ps step and a 0.9 V source passes half of its current step 0.44 ns after
the step. The quant deck loads the DAC with lumped resistors and does not see this delay,
which is most of the 0.5 to 0.7 ns that the grid points to.

At tt the transistor samples at the deck's 1 ns steps lie within 0.11% (v1) and 0.94% (v2) of
a run at reltol 1e-4 with 0.1 ns steps, and the model against that tight run reads 5.25% and
36.20%.

The planted fault ``tests/faults/model_dac_delay_late.patch`` puts the model's DAC edge a
quarter cycle late. The bench on the patched and rebuilt model read 172.04% at tt (on the
first deck with 0.1 ns steps) and 126.61% at ss_hot.

Run time
--------

CPU time of each bench run in the clean-clone CI run of a15b278, as the bench prints it: the
whole-IP transient 10.2 to 11.6 minutes and the block decks 71 to 97 seconds a corner, with
four simulations at a time on the 8-core machine; the model takes a few seconds. Three sinc2
windows of 127 codes set the transient's length.

The dynamics bench takes 27.5 to 33.6 s of CPU a corner for the transistor deck and 20.6 to
23.9 s for the dc and quant block decks (``signoff sim``, two simulations at a time), and a
second or two for the model. Its row and its planted fault (eight runs and one model build) add about 8 CPU minutes to CI.
