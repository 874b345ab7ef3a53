Real-number model
=================

The model is kazrc written with real numbers in SystemVerilog: ``model/modulator.sv`` is the
loop, ``model/replica.sv`` the replica and detector, ``rtl/calsar.sv`` the calibration logic
unchanged, and ``model/kazrc_model.sv`` the top that joins them. Verilator compiles it once
into ``build/model`` (``make model-build``, part of ``make all``), cocotb drives its clock,
reset and input (``model/cocotb_bench.py``), and ``kazrc/model.py`` writes its parameters,
runs it and reads the codes back. Every figure below is a model figure.

Loop
----

The loop is simulated differentially, with the element values of one side. Each op-amp is a
single pole with its loaded DC gain and gain-bandwidth, and drives its output as a voltage
source. With e1 and e2 the differential summing-node voltages, vc1 and vc2 the capacitor
voltages and s_k = ±1 the state of DAC unit k:

- node 1: C1·dvc1/dt = (u + n − e1)/(Rin + 50 Ω) + i1 − e1·Σ 1/Ru1_k − (v2 + e1)/Rg,
  with e1 = vc1 − v1 and n the input-referred circuit noise (see Noise)
- node 2 has no capacitance, so e2 = (v1/R2 + i2 + (vc2 − v2)/Rz) / (1/R2 + Σ 1/Ru2_k + 1/Rz)
  and C2·dvc2/dt = (e2 − vc2 + v2)/Rz
- op-amp k: dv_k/dt = ω_k·(A0_k·e_k − v_k), with ω_k = 2π·GBW_k/A0_k
- DAC: i1 = −Σ s_k·(vrefp − vrefn)/Ru1_k, and i2 likewise with Ru2_k
- C1 and C2 are the banks' values at the code in use, c1[code] and c2[code].

The 50 Ω is the bench's source resistance per side, which the transistor benches also use.
On each rising edge the flash compares v2 with its seven thresholds (unit k is high when v2
lies above threshold k). A unit going high takes its new state ``delay_rise`` after that edge
and a unit going low ``delay_fall`` after it.

Between two edges the loop is linear: the DAC currents are constant between the two DAC
edges, and the input comes from a sine generator plus a held noise sample, nine states in all.
The model steps it exactly, with the matrix exponential over [0, d1], [d1, d2] and [d2, Ts],
where d1 and d2 are the shorter and the longer of the two delays, found by scaling and squaring
a 16-term Taylor series (scaled norm at most 0.5) and recomputed only when the code or the
input frequency changes. There are no sub-steps, so there is no step size to hold. A
thermometer code moves all its changing units the same way at an edge, so in a cycle only one
of the two DAC edges changes a current.

We checked the equations against the exact sampled loop of ``kazrc/modulator.py``. With
A0 = 1e7 and GBW = 2 THz, v2 at each decision matches that loop, driven by the model's own
decisions from the release, within 28 µV over 400 cycles, and within 0.27 mV at 200 GHz;
the difference scales with 1/GBW. ``tests/test_model.py`` holds 0.1 mV over 300 cycles.

Calibration and timing
----------------------

calsar runs on the replica with τ = tau_rep[code], as on the chip. The integrators are held
at zero until done rises, and the DAC keeps its power-up code 0 (every unit low) until its
first decision. The input segments start at the edge where done rises.

=====================  =====================================================================
Event                  Model
=====================  =====================================================================
reset release          on a falling edge, after 4 cycles of reset
done                   68 cycles after the release at nominal values, as on transistors
integrators released   at the edge where done rises, with the first input segment
decision n             on the (n+1)-th rising edge after done; ``codes[n]`` is its count of
                       high units (0 to 7), ``v2[n]`` the flash input it saw
DAC edge of decision   ``delay_rise`` or ``delay_fall`` after that edge, early by dT(n)
=====================  =====================================================================

``run(..., code=N)`` forces the banks to code N after the same calibration sequence, and the
record then carries N.

The top also has an open-loop mode for the dynamics bench (``kazrc/dynamics.py``). With
``open_loop`` high, every flash threshold is moved 1 kV below or above v2, so exactly the first
``forced_count`` units decide high at each edge, and the loop runs from a given code sequence
instead of its own decisions. ``v1_sample`` beside ``v2_sample`` gives op-amp 1's output at
each decision. ``model/dynamics_bench.py`` drives this mode.

Jitter
------

Each DAC edge n comes dT(n) early, with dT from ``numpy.random.default_rng(seed)`` times the
rms jitter. An early edge lets the new currents flow dT longer, which is a charge of
(i(n) − i(n−1))·dT, that is (y(n) − y(n−1))·dT/Ts of one cycle's DAC charge. Node 1 puts it
on C1. Node 2 has no capacitance, so the charge passes it as an impulse of area q/G2: Rz
carries its share onto C2 and op-amp 2 integrates it. A constant dT of 20 ps on every edge
gives the same v2 as a loop delay 20 ps shorter within 0.6 µV over 200 cycles, against
12 mV for a delay 20 ps longer, which holds the sign. The same equivalence checks the split
delays: a run with the rise 20 ps late and the fall 20 ps early follows the one-delay model
driven by dT = −20 ps on every rising code and +20 ps on every falling code, and the run with
rise and fall swapped does not (``tests/test_model.py``).

Noise
-----

The circuit's input-referred noise enters at the input, in series with u. In cycle n the
model holds n = vnoise·√(fs/2)·g(n), with g(n) from ``numpy.random.default_rng(seed)`` and
fs = 1/Ts. A held white sequence has a one-sided density of vnoise² in band (the hold's
sinc² loses 1% at 2 MHz), so the loop sees the noise row's power over the 2 MHz band. vnoise
is the white density that carries the power of the noise deck's .noise result over 1 kHz to
2 MHz (``doc/model_parameters.rst``). The input-referred spectrum has a flicker corner at
47 kHz at tt and 35 kHz at ss_hot, where its power density is twice the floor at 2 MHz, and
its density lies within 4% of that floor from 500 kHz up. We take it as white in band, which
moves the flicker power from the lowest bins to the whole band. The excess over the floor is
22% of the in-band power at tt, and SNDR counts all of it in either form. Every bench names
its noise seed beside its jitter seed. The design values (``nominal_params()``) carry no
noise, so ``make model`` stays noiseless.

Only int1 and the DAC are in the noise. int2, the flash comparators and the references add
their own, which the model leaves out.

Parameters
----------

The block decks of ``kazrc/blocks.py`` give the parameters at a corner; ``nominal_params()``
gives the design values. All are SI and describe one side unless said.

==============  =====  =====================================================================
Name            Count  Meaning
==============  =====  =====================================================================
ts              1      clock period
vrefp, vrefn    1, 1   DAC levels and ladder ends
vcm             1      common mode; carried but not used, since the model is differential
rin, rg         1, 1   int1 input resistor, resonator resistor from v2 into op-amp 1
ru1             7      int1 DAC unit resistor with its switch, 2/(1/Rp + 1/Rn)
c1              16     int1 feedback capacitance at each code
r2, rz          1, 1   int2 input resistor, resistor in series with the C2 bank
ru2             7      int2 DAC unit, as ru1
c2              16     int2 capacitance at each code
a0, gbw         2, 2   loaded DC gain and gain-bandwidth of op-amp 1 and op-amp 2
thresholds      7      flash thresholds at v2p − v2n, ascending, offsets included
delay_rise      1      flash sampling edge to the half swing of a DAC unit going high
delay_fall      1      the same for a unit going low
tau_rep         16     replica R_rep·C_rep at each code, node parasitics included
vth             1      detector threshold at the replica node, with its offset
vnoise          1      input-referred noise density of int1 and the DAC, V/√Hz differential
==============  =====  =====================================================================

The design values are the loop's elements (``loop.design_elements()``), banks of 0.72 to
1.40 times 2.45 pF in 16 steps, ideal DAC units of 7·Rin and thresholds at (2k − 6)/14 V,
both delays at 0.52 Ts, the op-amps at their budgets of 50 dB and 300 MHz, a replica that
trips half a code step above the nominal RC, so that calibration finds code 6, and no noise. The model
reads them from a text file that ``kazrc/model.py`` writes after checking them; a missing
file, a name out of order, a short list or anything after the last line stops the run.

Results
-------

All tones are -3 dBFS (0.3536 V differential amplitude) at the odd FFT bin nearest 1.9 MHz,
analysed by ``kazrc/spectrum.py`` over the record after 1024 cycles of settling.

Nominal values (``make model`` on b6cba23, 65536 cycles, bin 1557, 1.9006 MHz, 5 ps):

- the model reads 63.87 dB at code 6 (α 1.008 for both integrators);
- with near-ideal op-amps (A0 = 1e6, GBW = 100 GHz, no jitter) it reads 64.39 dB;
- the behavioural run of the design loop in ``kazrc/modulator.py`` reads 63.46, 63.74 and
  64.11 dB at three seeds, and the linear model 65.0 dB.

The gap to 65.0 dB is the linear model's white quantization noise, about 0.6 to 1.5 dB in
every time-domain run, and the op-amps' 50 dB and 300 MHz, about 0.5 dB more. Records of
8192 cycles spread by 0.76 dB rms over eight jitter seeds (61.7 to 64.6 dB), and records of
32768 cycles by 0.24 dB, so the model bench analyses 16384.

A DC input comes out 0.9747 of itself after sinc2: 1/(1 + Rin/Rg) = 0.9828 from the
resonator, 0.9950 from the 50 Ω source and 0.9967 from op-amp 1's finite gain
(``model.dc_gain``). The model's sinc2 mean reads 0.29244 FS at 0.15 V against 0.29241
expected, and −0.48713 FS at −0.25 V against −0.48734.

Jitter bench (nominal values, 32768 cycles at bin 779, 1.9019 MHz, seed 3003, on c267d8f;
the clean-clone CI run of a15b278 read the same 0.91 dB):

=========  ===========  ==========  =========
Jitter     Model        Prediction  Deviation
=========  ===========  ==========  =========
50 ps      62.77 dB     62.61 dB    0.16 dB
100 ps     60.94 dB     60.14 dB    0.80 dB
150 ps     58.52 dB     57.78 dB    0.74 dB
200 ps     56.68 dB     55.77 dB    0.91 dB
=========  ===========  ==========  =========

The same bench with the circuit noise at tt (vnoise 32.26 nV/√Hz from the noise block deck,
noise seed 3103; ``signoff sim`` of jitter at tt on 3ea84b6) reads 64.15 dB
without jitter, and the prediction takes that run's noise, circuit noise included:

=========  ===========  ==========  =========
Jitter     Model        Prediction  Deviation
=========  ===========  ==========  =========
50 ps      62.76 dB     62.80 dB    0.04 dB
100 ps     60.53 dB     60.25 dB    0.28 dB
150 ps     58.55 dB     57.84 dB    0.71 dB
200 ps     56.63 dB     55.81 dB    0.82 dB
=========  ===========  ==========  =========

In the clean-clone CI run of 6ccca69 (with the longer bleeds, vnoise 30.49 nV/√Hz) the model
read 63.37 dB without jitter and 62.58, 60.40, 58.53 and 56.88 dB from 50 to 200 ps against
a prediction of 62.21, 59.91, 57.64 and 55.68 dB, so jitter_prediction read 1.19 dB at 200 ps.

The model stays above the prediction because the closed form takes the quantization error
as white with LSB²/12. The model's error has 0.96 of that variance, but after
(1 − z⁻¹)·NTF its power is 0.78 of the white figure (the variance of v(n) − v(n−1) is 0.0351
FS² against 0.0450 in the closed form), so its jitter noise at 200 ps is 0.80 of the closed
form over 65536 cycles. The same jitter error computed from the model's own codes,
(v(n) − v(n−1))·dT(n)/Ts taken as white over the band, agrees with the model's added noise
within 2%.

Block parameters from the decks (``signoff sim signoff/kazrc.toml model``, sample 0, 16384
cycles at bin 389, 1.8994 MHz; the model at dbb24e4 with the block decks of 8f71563):

=========  ====  ======  ======  =============  ==============
Corner     Code  α1      α2      SNDR, 5 ps     SNDR, 20 ps
=========  ====  ======  ======  =============  ==============
tt         6     0.975   1.008   63.96 dB       63.92 dB
ss_cold    15    0.965   0.986   64.42 dB       63.28 dB
ss_hot     0     0.992   1.041   64.43 dB       64.32 dB
ff_hot     12    0.961   0.994   63.57 dB       64.55 dB
=========  ====  ======  ======  =============  ==============

α is the passive Ts/(R·C) at the code against the loop's design value. α1 sits below α2
because c1, read from the extracted int1, carries the 83 fF that the extraction puts between
each summing node and its output, of which about 3.2 fF is wiring and 79.8 fF Magic's
over-count inside C0's MIM (``tool_mim_overcount`` in ``signoff/pending``): the model's α1 is
2.3% (code 15) to 4.5% (code 0) lower than the drawn circuit's, 3.3% at code 6. The five mismatch
samples of the rows at tt read 62.90 to 64.94 dB with 5 ps and 62.57 to 64.50 dB with 20 ps;
the samples at the other three corners were not run here.

With the circuit noise and the split DAC delays (``signoff sim`` of model at tt and ss_hot,
``--samples 0``, on 3ea84b6; noise seeds 4105 and 4120 beside jitter seeds
4005 and 4020):

=========  ==========  ==========  ============  ============  =============  ==============
Corner     Rise (Ts)   Fall (Ts)   Rise − fall   Noise, 2 MHz  SNDR, 5 ps     SNDR, 20 ps
=========  ==========  ==========  ============  ============  =============  ==============
tt         0.5346      0.5365      −23.8 ps      45.61 µV      63.16 dB       63.30 dB
ss_hot     0.5448      0.5452      −5.7 ps       56.69 µV      63.77 dB       63.36 dB
=========  ==========  ==========  ============  ============  =============  ==============

The same bench at tt without noise and with one mean delay, on 73e34d2, read 63.90 and
64.28 dB. The noise figures are the noise row's own at ss_hot (125 C, 56.7 µV) and lower at
tt, which runs at 27 C.

Warm-up (``model_warmup`` at tt, same commits): calibrated at −40 C (code 6) and converting
at 125 C, α1 0.920 and α2 0.957, 62.09 dB; calibrated at 125 C (code 5) and converting at
−40 C, α1 1.050 and α2 1.084, 65.91 dB. The transistor warm-up run found code 7 at −40 C.
With the circuit noise of the converting temperature (noise seed 4105, ``signoff sim`` of
model_warmup at tt on 3ea84b6) the same runs read 62.51 dB (code 6) and
64.84 dB (code 5).

Planted fault
-------------

``tests/faults/int1_dac_unit_shorted.patch`` leaves one of the seven units of the dn3
column out, in int1's schematic and layout alike, so LVS matches and only the model can see
it. The block decks then read ru1[3] as 65.2 kΩ against 70.6 kΩ. The fault is aimed at the
project row sndr_nominal_tt, one model run at tt with nominal devices, which reads 57.26 dB
with it (with the circuit noise, ``signoff sim`` on a copy of 51f62c3 with the patch). When it
shorted the unit in the layout alone, the model's SNDR (sample 0) fell to 57.43 dB at tt,
57.02 dB at ss_cold, 57.04 dB at ss_hot and 56.86 dB at ff_hot (ss_hot on the block decks
of 8f71563, the others on those of 9ae270b).

We found the size of slip that shows on nominal values first (16384 cycles, two seeds).
Element 3's resistance 4.8% high, which is one side of it drawn 10% long, leaves 60.2 dB;
7.7% low, one of seven units shorted on one side, 56.4 dB; 10% high on both sides, 55.1 dB.
The outer elements 0 and 6 matter less, about 60 dB at 7.7% low. A DAC unit of int2 20% off on one side costs under 1 dB, because int1's
gain stands in front of it in band.

Cost
----

CPU time on this machine, one thread:

- the Verilator build, 27 s;
- a model run of 17408 decisions with calibration, 1.3 to 1.6 s of simulator and cocotb,
  and 2.8 s for 66560 decisions;
- the model bench at one corner and sample, 62 to 70 s, of which the block decks took 53
  to 60 s with the flash ramp at 8.3 mV a cycle; at 16.6 mV a cycle the quant deck takes
  17.3 s in place of 34.5 s at tt (one core each, the decks of dff6bda and c9e9dbe); the noise deck adds 0.7 to
  1.0 s and the noise samples about 0.3 s to the two model runs;
- the dynamic-range bench, 116 s at tt: 59 s of block decks and 57 s for 21 model runs of
  33792 decisions;
- the warm-up bench, 124 s, most of it two sets of block decks;
- the jitter bench, 17 s.

In CI the model bench runs 21 times (four corners, five samples, and the nominal run at tt
of sndr_nominal_tt) and the planted fault reruns that one run; the warm-up, jitter and
dynamic-range benches add about 4.5 minutes.
