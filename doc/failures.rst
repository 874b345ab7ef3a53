Design failures
===============

Each entry is a failure met while the design was built, with its cause and fix.

Loop overloads the quantizer inside the box
-------------------------------------------

The loop synthesised at an out-of-band gain of 2.5 (ideal SQNR 66.9 dB) failed the
box check: at α 1.10 and a delay of 0.60 Ts a −3 dBFS tone drove the quantizer
input to 1.26 FS, beyond the 8/7 FS at which the quantization error leaves half
an LSB. The loop is now synthesised at a gain of 2.05, which passes the box from
α 0.80 to 1.10 (peak 1.11 FS) at an ideal SQNR of 64.5 dB.

Overload line drawn at the last level
-------------------------------------

The first box check counted \|y\| > 1 FS as overload, which is the last DAC level
and not the edge of the quantizer's range. The line is now 1 + 1/7 FS, the last
level plus half an LSB.

Replica bank read every unit at every code
------------------------------------------

The replica's capacitor bank returned to vss, so its native switches saw 0 V of
gate-source voltage when off, which for a native device is on. The replica time
constant at code 6 came out at 142 ns instead of about 95 ns. The bank now returns
to vrefp, where an off switch sees −1.15 V.

Detector offset from its own kick
---------------------------------

The detector StrongARM compared the 40 kΩ replica node against the stiff ladder
midpoint, so the kick of its input pair landed on one input only and moved the
trip point 12 to 29 mV above 0.9 V, about one code step. The comparator now sees
a copy of the midpoint behind a Rin-type unit and 2.4 pF, so the kick lands on
both inputs alike and the trip point is back within a few mV of 0.9 V.

Flash kick on the ladder midpoint
---------------------------------

The seven flash comparators pull 10 to 20 mV out of the ladder taps after each
decision, and the midpoint is also the detector's threshold. The flash and DAC
clocks are now gated off by calsar until calibration ends (the enable moves on
the falling edge, so no clock pulse is cut).

Flash thresholds pushed apart by the comparators' own kick
-----------------------------------------------------------

The first whole-IP conversion at tt (a work run of the tran bench, schematic) gave 59.8 dB, with v2 at 1.5 FS at the sampling
instants and the flash thresholds read back from the record at 0, ±0.23, ±0.46 and
±0.66 V instead of 0, ±0.14, ±0.29 and ±0.43 V. The seven comparators share v2p and v2n,
and the comparators that decide first kick the shared inputs through the drain-gate
capacitance of their 6/0.5 input devices before the marginal one has decided, which
widened every threshold by about 1.6 and acted like a quantizer gain of 0.62. With the
inputs behind 300 Ω the same cell missed its thresholds by 0.52 V. The input and reference
pairs are now 1/1, which keeps about 1 µm² for offset and cut the threshold error behind
300 Ω to 9 mV.

NAND latch memory offset in the flash comparator
------------------------------------------------

A NAND SR latch wired straight onto the StrongARM's output nodes loaded them
according to its stored state, which gave an offset large enough that a 1 mV
input never flipped the output. Each node now drives an inverter into a NOR SR
latch.

Transient step capped at the print step
---------------------------------------

The whole-IP transient was first run with a 20 ps step argument, which ngspice
also takes as the largest internal step: 64 cycles took 9.6 CPU minutes. With a
0.5 ns step the same slice runs about four times faster, and the edges are still
resolved by the simulator's own step control.

Start-up window narrower than the bias spread
---------------------------------------------

The start-up bench first failed any bias current more than 30% from 50 µA. A constant-gm
reference follows 1/R², and with the kit's low resistor corner it settles at 67 µA at
ss_cold and ff_hot, so the bench failed two live parts. The window is now half to twice
the design value, which still fails a bias left in its zero-current state.

Benches ran every corner at 27 C
--------------------------------

Every deck first carried its own ``.temp 27`` for work runs, and that line came after the
sign-off header's corner temperature, so the ss_cold, ss_hot and ff_hot runs of a first
full sign-off run were simulated at 27 C. The sign-off tool flagged it, that run was thrown
away, and the decks now take their temperature from the header alone.

Op-amp tails in triode
----------------------

With the summing nodes at 0.9 V, the input pair's source sits only 0.22 to 0.33 V above
vss, and the first cut's mirrors ran at W/L 4 per 50 µA. Its tail XMT and error-amplifier
tail XME0 were in triode at every corner (Vds − Vdsat −0.07 and −0.13 V at ff_hot, work
runs of the headroom bench on the schematic). Every NMOS mirror now runs at W/L 20 per
50 µA (MB0 20/1, MT 120/1, ME0 40/1, M6 200/1), and the error pair is 40/0.5 so that its
source sits higher. The headroom bench reads at least 0.113 V (the tail at ss_cold).

CMFB margin read from the vcm response
--------------------------------------

The loop benches took the CM margin as H/(1 − H) from the response to vcm, which holds only
if vcm and the sensed common mode enter the error pair alike. On the first cut a return
ratio broken between cms and cmg read 44.9° at ff_hot, code 15, where the old bench printed
58.3°. Both loop benches now take a Tian return ratio at that break, and wrap the phase to
±180° before the margin is taken, because the unwrapped phase of the first cut sat a turn
away.

CM crossover on the error-node pole
-----------------------------------

Once the tail was saturated, the open CM loop's phase no longer rose between 1 and 10 MHz,
but the wider loads (120/0.5 at three times a 40/0.5 diode) put about 1.3 pF on ea, a pole
near 70 MHz under a CM crossover of 110 to 180 MHz. pm_cmfb1 read 26° at ff_hot (work run,
schematic). The loads are now 60/0.5 against a 20/0.5 diode, and three RS units with CS3
to vcm sense 0.4 of the output common mode, which brings the crossover to 67 to 119 MHz.

Reset-mode latch with the outputs low
-------------------------------------

With reset on, each summing node is shorted to an output, so with both outputs low the
input pair is off. A load with a fixed share outside the CMFB latched there, with the output
common modes at 37 to 39 mV at tt and ff_hot, and the all-CMFB load still latched on the 100 µs ramp at tt (output common modes at 42
and 11 mV, startup bench work run, schematic), because the loads' leakage held x1 at vdd.
A 5 µA bleed from each x1 node to vss now turns M5 on, and both ramps settle at every
corner.

Resistor units placed by their corner
-------------------------------------

The first drawing of int1 placed each generator cell with Magic's `getcell`, which puts the
cell's lower-left corner, not its origin, on the given point. Every unit landed 0.7 µm right
and 23 µm high of its wiring, and the extraction showed the 126 units with two ends each and
no chain. The script now places each cell by its origin (`getcell cell child 0 0`).

MIM units too close to the bit buses
------------------------------------

Magic's rules keep a MIM capacitor 1.34 µm from any metal3 that is not its own bottom plate
(capm.11), and metal4 0.4 µm from a metal4 shape wider than 3 µm (met4.5b). The bit buses of
the capacitor array ran 1.0 µm outside the outer units, and two routing tracks 0.3 µm from
the strapped bit-3 rows. The buses now sit 1.7 µm out and the tracks 0.45 µm from the plates.

Op-amp n-well left floating
---------------------------

The first extraction that ran through LVS found the six p-channel bodies of the op-amp on a
net of their own. The vdd source strap ended 0.14 µm short of the vias that tie it to the
n-tap strip, so the well had no tie. The strap now runs over both vias.

Summing nodes stopped above the input pair
------------------------------------------

The summing-node lines on metal4 ended at the switch row, 34 µm above the gate contacts of the
input pair, so LVS found sump and sumn without the op-amp's gates. They now run down to the
input row.

Input-stage sinks drawn at 5 µm
-------------------------------

MLP and MLN were drawn with the 5 µm fingers of the rest of their row, where the op-amp's
schematic has 2 µm. LVS reported the size. They are now 2 µm generator cells raised by 1 µm,
so their drains meet the row's x1 tracks, with their sources strapped down to the vss line.
Replica bank's off plates kept the last trial's charge
-------------------------------------------------------

The off units of the replica's C_rep bank float between the node and their native switch,
so the voltage on each off plate at the start of a trial depended on the trials before it:
whether the unit had been on, and whether its code bit fell before or after the node was
discharged. A plate left about 0.9 V below vrefp puts its switch near Vgs = −0.2 V, where
the native device at ff, 125 C leaks microamperes and the charge read by the detector moves by
up to about 0.3%. The replica now carries its own copy of the bank units and switches, and
two series nMOS per bit (one on the replica's hold, one on the inverted code bit) tie every
off plate to vrefn while the node is held. In the cal bench at ff_hot (schematic, SAR
logic running, no mismatch), the off plates started the trials 252 mV apart before the
change and 8 mV apart after it, and the highest off-switch Vgs during a charge is −0.65 V;
the code found stayed at 12, with a passive RC error of 0.96%.

Calibration code moved by the transient tolerance
-------------------------------------------------

The detector decides on a node that crosses the threshold a few mV before or after the
read edge when the RC sits near a code boundary, and the simulator's time-step control
moves that decision. With ``set xtrtol=7`` the cal bench at ff_hot found code 13 (RC error
4.5%) where the default XSPICE trtol of 1 found 12 (0.96%), and in a ``make tolerance`` run
the whole IP at tt with reltol 2e-3 found code 5 where the run at reltol 1e-4 found 6. The cal bench keeps the default
tolerances, and the whole-IP benches keep only the settings that ``make tolerance`` passes.

Reference sinking current subtracted from the power
---------------------------------------------------

The power bench added −V·I for both references, but vrefn sinks the current that vrefp and
the ladder push through the chip, so its term came out negative and was taken off the
total. Each reference now counts with the magnitude of its V·I.

RC error read from bench copies of the passive parts
----------------------------------------------------

The first cal bench measured Rin, C1, R2 and C2 on separate copies driven by the bench,
which draw their own mismatch, so a mismatch sample described an integrator other than the
one the SAR logic trimmed. The bench now reads the elements of the calibrated xint1 and
xint2 instances themselves after the run: each resistor as its power over its current
squared, so its temperature and mismatch are the simulator's, and each bank as C0 plus the
MIM units that the code switches in. At tt this matches the codes bench's electrical
measurement of the same products within 0.01% at every code.

First-cut loop overloads at α 1 under other tones and phases
------------------------------------------------------------

The box check held −3 dBFS at 1.9 MHz and 0.2 MHz at one phase each. Run at six in-band
tones with three phases each, the first cut's loop (out-of-band gain 2.05, no resonator)
drove \|y\| to 1.155 FS at α 1.00 and delay 0.60 Ts, past the 8/7 FS overload line, and also
from α 0.94 up. Most of these overloads sat in the first cycles after the integrators'
release, and a loop calibrated hot and run cold (α up to 1.16) overloaded in steady state
as well. The loop now has a resonator and is synthesised at an out-of-band gain of 1.75. The
overload count starts after 256 cycles, and the release is held to the 100-cycle recovery
limit instead, so that a transient is judged as one.

Warm-up SNDR short at the low end of α
--------------------------------------

The resonator loop was first synthesised at an out-of-band gain of 1.65 (ideal SQNR 63.3
dB). A review of that plan worked the warm-up case in the time domain with single-pole
op-amps at 300 MHz and the calibration error at its 6.2% budget: 58.8 dB, and 60.1 dB with
no calibration error at all. The gain was raised to 1.75 (65.0 dB), which still holds the
box in steady state, and the delay box was widened to 0.65 Ts for the op-amps' lag.

Recovery envelope from one run
------------------------------

The recovery count measured the cycles until the states stayed inside 1.02 times the peaks
of one plain −3 dBFS run. The peak of one run is a rare event, so a recovered run at another
phase could stay outside that envelope for a few hundred cycles and read as not recovered.
The envelope is now the largest steady peak over every tone and phase of the overload runs.

Calibrated elements unreadable in the extracted integrator
----------------------------------------------------------

Once int1 ran as its extraction, the cal bench's reads of ``@r.xint1.xrinp_1...`` failed,
because the extracted devices carry new names. The bench now prints ngspice's ``show``
tables of every resistor and capacitor, and the post script finds int1's input resistors and
bank units by their nets in the extracted netlist.

Op-amp 1 margins unreadable in the extracted integrator
-------------------------------------------------------

The headroom bench read op-amp 1's devices by their schematic names inside int1, which the
extraction renumbers. Op-amp 1's margins are now read on a copy of the op-amp cell in int1's
DC network, next to the extracted int1, whose gain and bandwidth are still read at its nets.

Reset-mode latch at slow transistors, 125 C and low passives
------------------------------------------------------------

At ss, 125 C with low resistors and capacitors, the cal bench's operating point had both
op-amps latched with their outputs near 0.24 V while the integrators were in reset. The
5 µA bleeds on the first-stage nodes lost to the loads' leakage at 125 C, and the latched
outputs pulled the ladder midpoint 41 mV low through the CM sense attenuator, so the first
calibration found code 15. The bleeds were shortened to L 0.25 µm (about 20 µA), and the
first calibration at that corner finds the expected code 12.

Short bleed device's gate contact too small
-------------------------------------------

Redrawn at L 0.25 µm, the bleed devices' own gate contact under the device left a metal1
island of about 0.05 µm², under the 0.083 µm² minimum area (met1.6 in Magic's rules, m1.6 in
KLayout's). The script now paints a metal1 pad over that contact, and int1 is clean again.

Start-up fault that patched the schematic and simulated the old netlist
-----------------------------------------------------------------------

The planted fault that leaves the bias start-up device out patches ``cells/bias/bias.sch``,
but its entry had no build step, so the faulted copy simulated the netlist built before the
patch and the start-up row did not fail (first clean-clone CI run of this change). The fault
now rebuilds the netlists (``build = "make netlists"``), and the start-up row fails under it
at every corner.

Power bench timed out
---------------------

The power bench's time limit was twice a run measured before int1 ran as its extraction, and
in the first clean-clone CI run of this change it stopped after 6 minutes with no figure. Its
limit is now 14 minutes, twice the loaded run; the next CI run took 5.2 minutes.

Wide fingers out of reach of the taps
-------------------------------------

The first redraw of op-amp 1 with 20 µm fingers kept one tap under each row, as the 5 µm rows
had. Magic's latch-up rules then found the upper part of the p-channel row more than 15 µm from
the n-tap (LU.3) and the upper part of the input row more than 15 µm from the p-tap (LU.2).
Both rows now have a second tap above them. The lower rows sit between their own tap and the
tap of the row above, so they need none.

Extracted fingers as separate devices
-------------------------------------

The extraction of int1 turns every gate finger into its own MOSFET, so op-amp 1 drawn with
5 µm fingers simulated as 254 devices where its schematic has 17. On a 160-cycle slice of the
whole-IP transient at tt the extracted int1 cost 45% more than its schematic (139 s against
96 s), and each calibration run twice as much (108 s against 51 s). The op-amp is now drawn
with 20 µm fingers and extracts to 65 devices, and a calibration run takes about 68 s.

Tolerance comparison from two power-up codes
--------------------------------------------

After the loop change, ``make tolerance`` failed the kept settings at the first cycle after
calibration (208 mV on v2). The flash's output latches and the DAC latches hold their power-up
state until done, and the tight run's operating point, with gmin stepping, picked a different
code than the deck's, so the integrators left reset from different states. A ``.nodeset`` did
not hold the latches. The comparison now holds every run at code 0 with ``.ic`` while its
operating point is found, and then compares integration alone.

Coverage check fooled by ``$isunknown``
---------------------------------------

The logic bench's coverage check first failed at every code. Icarus 13 returns 1 from
``$isunknown`` on a concatenation even when every bit of it is known (``$isunknown({det, det})``
with det at 1). The logic bench and the reset test now test one bit at a time.

Automatic variable in an ``initial`` block
------------------------------------------

Icarus refused a variable declared ``automatic`` inside an ``initial`` block of the logic bench
("Overriding the default variable lifetime is not yet supported"). The declaration moved to
module scope.

Verilator unrolling the model's matrices
----------------------------------------

The first build of the model ran for over 15 minutes, because Verilator unrolled every loop
over the 9 × 9 state matrices. The build passes ``--unroll-count 4`` and takes seconds.

Failed model runs that returned normally
----------------------------------------

cocotb's runner returns normally when its test fails, so a broken model run first looked like
a finished one with an old record. ``kazrc/model.py`` now reads the runner's results file and
fails on any failed or missing test. The runner also hands the simulator its own ``sys.path``
and ignores ``PYTHONPATH`` in its environment, and it runs inside its test folder, so the
bench module's folder is appended to ``sys.path`` and every path passed to it is absolute.

Jitter points on short records
------------------------------

With 8192-cycle records the 150 ps point of the jitter prediction missed by 1.53 dB. Records
of that length spread by 0.76 dB rms over jitter seeds. The jitter bench now analyses 32768
cycles and the model benches 16384.

Precompiled headers in the build
--------------------------------

The Verilator build left 140 MB of precompiled headers in ``build/model``, which signoff would
copy for every planted fault. They are deleted once the binary is linked.

rc_cal without the extracted capacitance across C1
--------------------------------------------------

rc_cal read int1's extraction by its devices: the input resistor and the bank's capacitors. The
model's block decks also summed the extracted capacitors between each summing node and its
output, and found 83 fF there. That was taken for the summing node's metal4 running over the
bank's bottom plate, and rc_cal now adds it (at tt the error moved from 0.84% to 2.55%). It is
mostly not wiring. The summing node's metal4 runs beside the plate, not over it, and about 3.2 fF
is real (C0's strap over the plate, the summing node's metal beside it). The other 79.8 fF
is Magic's sky130A extraction counting the metal4-to-metal3 overlap inside C0's own MIM area
beside the kit's MIM model, which already holds that capacitance
(``tests/test_mim_overcount.py``; the same fault in IHP's deck is the IHP Open PDK's issue
"Extraction(cmim): double capacitance count for top-plate capacitor"). The real wiring
lengthens int1's RC by 0.13% at code 6, not 3.4%. The signed-off rc_cal still counts all 83 fF
(``tool_mim_overcount`` in ``signoff/pending`` gives the figures without the over-count).

Detector read on a glitch in the replica deck
---------------------------------------------

The first replica block deck changed arm and read 0.1 ns after the clock pin's falling edge.
That overlapped the buffered clock's high phase, the detector fired on the glitch, and the
threshold search read vth as 1.059 V. arm and read now change 0.6 ns after the falling edge,
as calsar's outputs follow the buffered clock, and vth reads 0.8945 V at tt, with the replica
node at the read edge within 1 mV of the cal bench's.

Block deck with the integrators in reset
----------------------------------------

The first DC block deck closed int1's and int2's reset switches. Op-amp 1's summing nodes
then sat at 0.42 V, and the deck's copies of the R2 load, tied to vcm, pulled the ladder
midpoint to 0.79 V. The deck now measures with the resets open and slow bench-side servos,
and closes them only to read Rz.

Flash thresholds from a narrow ramp
-----------------------------------

The threshold deck first required each comparator to turn exactly once on a rising ramp. At
ss_hot the outer two answered high, low, high near their thresholds, and a mismatch sample at
tt put comparator 0 44 mV off, beyond the ramp. The ramp now spans ±0.54 V, and a comparator
may chatter for up to three edges, of which the middle is taken.

ngspice's exit status after a failed measure
--------------------------------------------

ngspice exits with 0 after a failed ``meas`` and after a ``print`` of a missing vector, so a
block deck could return old or no numbers as a finished run. ``kazrc/spicerun.py`` fails the
run on either.

Agreement window over the CI budget
-----------------------------------

The first agreement bench decimated each DC input with sinc2 at ratio 128, whose 255 taps made
each corner's transient 889 cycles. In the clean-clone CI run of d0cd526 the four runs cost 65
CPU minutes and the whole CI 212, over the 200 set for it. The window is now one sinc2 output
over 128 cycles (ratio 64, 127 taps, 505 cycles a corner, 48.8 CPU minutes in the run of
a15b278). That run still took 219 CPU minutes, because the same circuits ran slower than in
the first; the miss stands in ``signoff/pending``.

Stale DAC loads in the flash bench
----------------------------------

When Ru2 went from 40 kΩ to 71.2 kΩ with the loop change, the flash bench kept its DAC loads
at R_u in parallel with the old Ru2 (25.45 kΩ), and its switch-resistance readout used the
same value. The block decks of the model load the DAC with 35.3 kΩ, which showed it. The
flash bench now loads each DAC output with 35.3 kΩ.

Model's DAC delay short of the integrators'
-------------------------------------------

The dynamics bench, which drives the DAC from a fixed code sequence with the loop broken at
the flash, found the model's v2 35 to 66% of 0.5 V away from the transistors' (worst at
ss_hot), where a model that only misses a few percent of gain reads under 16%. Model-only
reruns point to about 0.7 ns more delay (0.056 Ts) than the quant deck measures, and a few
percent of C1. The DAC outputs cross within 50 ps of the quant deck's delay, so the time is
lost between the DAC outputs and the summing nodes: a column of Ru2 (five res_high_po units)
passes half of a current step 0.44 ns after it, which the quant deck's lumped 35.3 kΩ loads
cannot show. Not fixed yet. The model_dynamics limit (85% of 0.5 V) still fails every change
of finding TR3 at every corner, with a thin margin at ss_hot. The fix is to measure the delay
at the summing nodes, through the drawn DAC resistors, in the block decks.

Layout fault hidden from the merged netlist
-------------------------------------------

int1's netlist for the whole-IP benches is now ``signoff extract``'s with each transistor's
fingers merged. ``signoff extract`` refuses a layout that LVS fails, so the planted fault that
shorted a DAC unit in the layout alone could no longer reach the model: ``make layout`` stopped
before the block decks. The fault now leaves the unit out of the schematic and the layout
alike, a slip that LVS cannot see and only the model's SNDR can (57.26 dB at tt), and the LVS
fault of int1's own configuration rebuilds only the GDS.

Start-up bench blind to a latched op-amp
----------------------------------------

The start-up bench ramped every supply together from zero with an ideal vcm, so it followed
one trajectory. With the first, weaker reset-mode bleed put back, it passed at ss, 125 C,
low R and C, while the same circuit latched with both outputs low from its operating point.
Behind the ladder's own resistors and decoupling, the latched op-amps drag vcm through their
CM sense, and the slow ramp then finds the latch. Every case now takes vcm from the ladder,
a case releases both outputs from 0 V held by ``.ic``, and the crossing is the project row
startup_hot_low_rc.

Op-amp tail headroom at the hot low-passive crossing
----------------------------------------------------

The tail MT (0.071 V) and ME0 (0.097 V) miss the 0.1 V saturation margin at ss, 125 C, low
R and C, where the constant-gm bias gives 81 µA. Doubling the width of every NMOS mirror
device met it (0.121 V) but put M6's drain on op-amp 2's outputs twice over, and pm_int2 at
ff_hot, code 15, fell to 54.8° against 55°. Shortening M6 instead broke its match to MB0 and
took pm_int2 to 53.1°. Neither was kept; the miss stands in ``signoff/pending``
(``doc/crossings.rst``).

One long bleed device instead of a short chain
----------------------------------------------

Lengthening the bleeds at the same W/L, one 8/1 device in place of 2/0.25, would have carried
about four times the current, because the nfet's threshold at 0.25 µm is much higher than at
1 µm. Each bleed is four 8/0.25 devices in series, which keeps the short device's threshold
and W/L at 16 times its gate area.

Dynamics bench overdriving op-amp 2
-----------------------------------

With the tone starting at the integrators' release, v2 rose to 1.25 V differential before the
first DAC edge, and op-amp 2 left its swing (v2n at 0.28 V at tt), which the model cannot
follow. The deck now holds the input at −FS through the release cycle, which cancels the
all-low DAC, and starts the tone at the first decision.
