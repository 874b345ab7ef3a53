kazrc datasheet
===============

kazrc is a baseband ADC for an automotive FMCW radar receiver on SKY130. It is a
second-order continuous-time delta-sigma modulator with an 8-level flash quantizer and a
non-return-to-zero thermometer resistor DAC, clocked at 80 MHz for a 2 MHz band
(oversampling ratio 20). It keeps 60 dB SNDR from −40 to 125 C because it measures its own
RC time constant at every power-up and sets both integrators' capacitor banks to match.

Block diagram
-------------

::

                     +------------------- Rg (resonator) <----------------------+
                     v                                                          |
   vinp,vinn --Rin---+                      +--R2---+                           |
                     +-[op-amp 1]-- v1 -----+       +-[op-amp 2]-- v2 ----------+--> flash quantizer
   DAC ---R_u x7 ----+  C1 bank             DAC -Ru2 x7  C2 bank + Rz                  (7 StrongARM)
     ^                                                                                 |
     +----------------- 7 DAC units, retimed on the falling edge <---------------------+--> dout[6:0]

   replica RC, C_rep bank --> detector --> calsar --> code[3:0] to the C1, C2 and C_rep banks

The first integrator sums the input through Rin, the seven DAC units through R_u and the
second integrator's output through Rg, which places the noise transfer function's zeros at
1.17 MHz. The second integrator has a direct path through Rz in series with its bank and a
second set of DAC resistors. The quantizer decides on the rising clock edge and the DAC
units take its word on the falling edge, so the feedback pulse is delayed by about 0.52 of a
cycle. Both op-amps are two-stage Miller amplifiers with continuous-time common-mode
feedback, biased by a constant-gm reference.

Ports
-----

==============  =========  =========================================  ==============================================
Port            Direction  Level                                      Description
==============  =========  =========================================  ==============================================
vdd, vss        supply     1.71 to 1.89 V                             single supply
vinp, vinn      in         CM 0.90 V, ±0.5 V differential full scale  driven through 50 Ω per side
vrefp, vrefn    in         1.15 V and 0.65 V                          DAC levels and ladder ends, 5 pF each on chip
clk             in         80 MHz, 50% duty                           rising edge samples, falling edge retimes
rst_n           in         low active                                 calibration starts when it rises
dout[6:0]       out        thermometer                                changes once a cycle, after the falling edge
code[3:0]       out        binary                                     capacitor code, frozen once done rises
done            out                                                   high once calibration has ended
==============  =========  =========================================  ==============================================

Operating conditions
--------------------

======================  ==========================================================
Condition               Range
======================  ==========================================================
supply                  1.71 to 1.89 V
temperature             −40 to 125 C
process                 SKY130 tt, ss and ff, resistors and capacitors low to high
clock                   80 MHz, 5 ps rms jitter (20 ps as a stretch)
input                   −3 dBFS without quantizer overload, stable up to 0 dBFS
source impedance        50 Ω per side
======================  ==========================================================

Performance
-----------

Every figure is from the ``signoff run`` of ``.ci/run`` on a clean clone of 6ccca69
(2026-12-21), bench named in the last column. The sources are:

- model: the real-number SystemVerilog model under Verilator, with the block parameters
  that the block decks simulate at that corner and mismatch sample;
- schematic: every block as its transistor netlist, with junction areas and estimated wire
  loads, except int1, which runs as its extracted layout (capacitance only);
- extracted: int1's extracted layout alone;
- logic: calsar in Icarus, or through the stock OpenROAD flow.

The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, −40 C, low R and C), ss_hot (1.71 V,
125 C, high R and C) and ff_hot (1.89 V, 125 C, low R and C). Rows with five samples give the
worst of the fixed-seed mismatch samples at each corner.

.. csv-table::
   :header: Row, Limit, tt, ss_cold, ss_hot, ff_hot, Source, Bench
   :widths: 40, 8, 7, 7, 7, 7, 9, 9

   "sndr: −3 dBFS, 1.9 MHz, 5 ps, circuit noise, worst of 5 samples", ≥ 60 dB, 63.06, 62.90, 62.06, 62.82, model, model
   sndr_stretch, ≥ 64 dB, 63.06, 62.90, 62.06, 62.82, model, model
   sndr_jitter20_stretch: 20 ps, ≥ 60 dB, 62.87, 63.03, 62.10, 62.93, model, model
   "conversion: SNDR on transistors, 1024 cycles", ≥ 60 dB, 62.40, 63.49, 63.23, 64.89, schematic, tran
   dac_nrz: DAC violations, 0, 0, 0, 0, 0, schematic, tran
   "agreement: model against transistors, 3 DC inputs", ≤ 1% FS, 0.042, 0.063, 0.028, 0.070, both, agree
   rc_cal: RC error after calibration, ≤ 8%, 2.55, 3.64, 3.93, 4.05, schematic, cal
   rc_cal_mismatch: worst of 10 samples, ≤ 8%, 3.06, , , , schematic, cal
   cal_cycles, ≤ 128, 68, 68, 68, 68, schematic, cal
   code_frozen: code changes after done, 0, 0, 0, 0, 0, schematic, cal
   cal_monotonic, 1, 1, 1, 1, 1, schematic, codes
   "noise at 125 C, .noise estimate, µVrms", ≤ 70, 51.0, 47.6, 54.2, 47.3, extracted, noise
   "pm_int1, worse of codes 0 and 15", ≥ 55°, 70.0, 68.7, 73.2, 63.1, extracted, loop1
   pm_cmfb1, ≥ 45°, 64.4, 63.0, 67.4, 53.9, extracted, loop1
   pm_int2, ≥ 55°, 62.6, 60.6, 65.7, 56.8, schematic, loop2
   pm_cmfb2, ≥ 45°, 68.2, 67.4, 71.8, 57.6, schematic, loop2
   "startup: worst settling, three cases, µs (``signoff sim`` on fd9ab6d)", ≤ 2, 0.006, 0.003, 0.006, 0.007, schematic, startup
   "power, converting, mW", ≤ 8, 6.54, , , , schematic, power
   "jitter_psi: ψ against the impulse sum, %", ≤ 0.1, 1.5e-14, , , , analysis, jitter
   "jitter_prediction: worst over 50 to 200 ps, dB", ≤ 1.5, 1.19, , , , model, jitter
   logic_bench: failures, 0, 0, , , , logic, logic
   logic_reset: unknown outputs after reset, 0, 0, , , , logic, reset
   flow_violations, 0, 0, , , , logic, flow
   "flow_setup: worst slack, slow and fast, ns", ≥ 0, 1.270, , , , logic, flow
   "flow_hold: worst slack, slow and fast, ns", ≥ 0, 0.170, , , , logic, flow

The stretch rows gate nothing. "extracted" marks the rows whose block is int1, which is
measured as its extracted layout inside the schematic of the rest; pm_int1 is judged on int1
alone in ``signoff run signoff/int1.toml`` as well. Project rows
(op-amp headroom, gain-bandwidth and swing, flash thresholds and bubbles, calibration at the
hot low-passive crossing, repeat calibration, warm-up, the model's dynamics and dynamic range,
the logic on gates) are in the README's results.

Output spectrum
---------------

.. image:: model_spectrum.png

The model at nominal parameters converting −3 dBFS at 1.9006 MHz (bin 1557 of 65536 cycles,
5 ps rms jitter, seed 4004) reads 63.74 dB, drawn by ``doc/plots.py spectrum`` on
1a0e98e. The noise transfer function's zeros show as the notch at 1.17 MHz. The
transistor record of the tran bench at tt (1024 cycles, so a coarser picture) is
``doc/spectrum_tt.png``.

SNDR against input level
------------------------

.. image:: model_level.png

On the model at tt with the circuit's noise (bench dynamic_range, ``signoff sim`` at tt with
``--samples 0`` on 3ea84b6, drawn by ``doc/plots.py level``), SNDR peaks at
66.24 dB at −1 dBFS. At 0 dBFS the quantizer overloads and SNDR falls to 61.06 dB. The model
carries the input-referred noise of int1 and the DAC from the noise block deck, 45.6 µVrms in
2 MHz at 27 C, and each level is a run of 32768 cycles at bin 779 (1.9019 MHz) with 5 ps of
jitter. The levels are −80, −75 and −70 dBFS, 2 dB steps to −58 dBFS, −55 and −50 dBFS,
10 dB steps to −10 dBFS, and −6, −4, −3, −2, −1 and 0 dBFS.

SNDR crosses 0 dB at −67.9 dBFS, so the dynamic range, from that level to the peak's, is
66.9 dB against at least 63 dB (row dynamic_range). The curve is uneven below −60 dBFS,
where the output follows a small input only in part and neighbouring levels differ by up to
5 dB. The circuit's noise does not dither the loop evenly there. Three more pairs of jitter and noise
seeds on the bench's parameters (4406 to 4408 and 4506 to 4508) put the crossing at −68.4,
−66.9 and −69.4 dBFS and the dynamic range at 67.4, 65.9 and 68.4 dB, with the peak at
−1 dBFS every time. Above −60 dBFS the curve follows the level with a slope near 1. At
−60 dBFS this run reads 12.9 dB, where the noiseless nominal model (``doc/plots.py level``
on 1a0e98e, 16384 cycles) read −0.7 dB.

SNR against clock jitter
------------------------

.. image:: model_jitter.png

The model at nominal parameters (``doc/plots.py jitter`` on 1a0e98e, 16384 cycles a point,
bin 389, seed 4004) against the prediction: the closed-form jitter noise of the loop (ψ from
its state matrix) plus the model's own noise without jitter. Up to 20 ps the model's own
quantization noise dominates. Over 50 to 200 ps, where the jitter_prediction row holds the
model within 1.5 dB, the model lies up to 1.2 dB above the prediction, because its
quantization error after (1 − z⁻¹)·NTF has 0.78 of the power that the white-noise closed form
assumes.

Calibration
-----------

After rst_n rises, calsar tests the four code bits MSB first. Each trial holds the replica
at vss for 4 cycles, releases it on a clock edge, lets it charge towards vrefp through four
Rin-type units for 12 cycles and reads the detector, which compares it with the ladder
midpoint. A node above the midpoint means the RC is short, and the bit is kept. done rises
68 cycles after the release, the code is frozen, and the integrators leave reset.

.. image:: calibration.png

RC of int1 at each code and the code found (circled) at each corner, from the cal bench of
the same CI run (``doc/plots.py calibration``), as the passive product of int1's extracted
input resistor and its bank with the capacitance that the extraction puts across it:

.. csv-table::
   :header: Corner, int1's RC error at code 6, Code found, Code nearest int1's nominal RC, "rc_cal, worse of int1 and int2"

   tt, 2.5%, 6, 5, 2.55%
   ss_cold, 27.8%, 15, 14, 3.64%
   ss_hot, 38.0%, 0, 0, 3.93%
   ff_hot, 20.8%, 12, 11, 4.05%

The extraction of int1's layout puts 83 fF between each summing node and its output. About 3.2 fF
of it is wiring (C0's metal4 strap over the bottom plate, the summing node's metal beside
it). The other 79.8 fF is not in the circuit: Magic's sky130A extraction counts the
metal4-to-metal3 overlap inside C0's own MIM area beside the kit's MIM model, which already
holds that capacitance (``tests/test_mim_overcount.py``; ``tool_mim_overcount`` in
``signoff/pending``). Every figure above carries all 83 fF, so int1's RC reads about 3.4% above
the replica's at code 6, where the wiring accounts for 0.13%. With the over-count taken out of
the same runs (cal at each corner, ``--samples 0``, at the code found), int1's error at the
code found is −0.71% at tt, +0.96% at ss_cold, −3.13% at ss_hot and +1.08% at ff_hot, and
rc_cal reads 0.81%, 1.47%, 3.93% and 1.08% (int2 is then the worse at tt, ss_cold and ss_hot).
The extraction also adds 5.9 fF inside each bank unit's MIM, between its switch side and the
output, which rc_cal does not read but every extracted simulation carries.

The code is held until the next reset. Calibrated at one end of the temperature range and
converting at the other on the model with the circuit noise, kazrc reads 62.49 dB (−40 to
125 C) and 64.61 dB (125 to −40 C) at tt (bench model_warmup of the same run).

Power and area
--------------

The IP draws 6.54 mW from the supply and the references at 1.8 V and 27 C while converting
(power bench, schematic). The first integrator is drawn by ``layout/int1.tcl``: 136.9 × 339.1 µm
(46,428 µm²), with its input and DAC resistors in a common-centroid array, its two capacitor
banks paired about their centre, their switches and op-amp 1, whose input pair, loads and output
devices are drawn with their centroids on a common centre. calsar routes in the stock flow
on a 50 × 50 µm die (60 cells). The other blocks are not drawn yet, so the IP's area is not
known.

.. image:: int1_layout.png

Integration notes
-----------------

- ``spice/kazrc.spice`` loads calsar from ``$ROOT/build/calsar.vvp``, which ``make logic``
  builds; ngspice does not expand ``$ROOT``, so a deck that includes the netlist replaces it
  with the project's folder first.
- The 5 pF on each reference takes the DAC's switching charge. The benches drive each
  reference through 10 Ω from an ideal source; a reference with more output impedance has
  not been simulated.
- Hold rst_n low until the supply has settled. The bias and both op-amps settle within
  2 µs of the supply ramp. Calibration starts when rst_n rises.
- Discard the output codes until 24 cycles after done rises. The integrators leave reset
  with done, and the conversion benches start their records 24 cycles later.
- Capture dout[6:0] on the rising clock edge. It changes once a cycle, just after the
  falling edge.
- The code is not retrimmed while converting. To retrim after a large temperature change,
  pulse rst_n low, which stops the conversion for about 100 cycles.
- int1 and int2 bring out their op-amp outputs apart from the network side and their
  common-mode sense node apart from the error pair's gate, so that loop benches can break
  each loop outside the cell. The level above must join each pair, as ``spice/kazrc.spice``
  does.
- Below about −60 dBFS SNDR no longer follows the input level smoothly (see SNDR against
  input level).
