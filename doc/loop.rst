Loop filter
===========

The loop filter is L(s) = (k0·s² + k1·s + k2)/(s² + d1·s + g), with s in units of 1/Ts,
closed around an 8-level quantizer and an NRZ DAC whose pulse is delayed by about 0.52 Ts.
The two integrators give k1 and k2, the direct path k0 is built into the second
integrator by Rz and a second set of DAC resistors, and a resonator resistor Rg feeds the
second integrator's output back into op-amp 1's summing nodes. The resonator moves the
NTF's two zeros from DC to 1.17 MHz, inside the 2 MHz band.

Every figure in this note comes from the loop analysis, not from a circuit: the linear model
and the sampled behavioural runs of ``kazrc/loop.py`` and ``kazrc/modulator.py``, as
``tests/test_loop.py`` and ``python3 benches/jitter.py`` run them. Transistor figures are in
the README.

Element form
------------

With a = Ts/(Rin·C1), b = Ts/(R2·C2), ρ = Rz/R2, c = 7·Ts/(R_u2·C2) and γ = Rin/Rg:

- x1' = a·(u − v − γ·y)
- x2' = b·x1 − c·v
- y = x2 + ρ·x1 − k0·v

so k2 = a·b, k1 = a·ρ + c, k0 = c·ρ/b, g = γ·a·b and d1 = γ·a·ρ. As before, k1² ≥ 4·k0·k2
always holds, because a·ρ and c are the two roots of t² − k1·t + k0·k2. The resonator is
fed from y, which carries the Rz path, so it also adds the small damping d1 and the term
γ·k0 to op-amp 1's DAC feedback. Both follow from the element split, which puts the larger
root in c.

v2 enters op-amp 1 at the node that the positive DAC side feeds (v2p at sumn, v2n at sump),
with the same sense as the DAC, because y and v share one sign.

Why the loop changed
--------------------

The first cut's loop (out-of-band gain 2.05, no resonator, ideal SQNR 64.5 dB) had two
faults.

- Warm-up. The code is frozen at power-up and res_high_po rises about 9.4% from −40 to
  125 C (tc1 = 0.514e-3/K, tc2 = 1.22e-6/K²). No kit resistor that ngspice models has a
  negative coefficient, and the MIM capacitors have none, so the drift cannot be cut.
  Calibrated at one end and run at the other, α is 0.91 or 1.09, and the calibration's
  own error (up to 6.2% in the budget) widens that to about 0.85 to 1.16.
- Rare overload. Held over six in-band tones (0.2, 0.8, 1.4, 1.875, 1.9 and 2.0 MHz) at
  three phases each for 65536 cycles, the first-cut loop overloads the quantizer
  (\|y\| > 8/7 FS) at α 1.00 already, and from α 0.94 upwards at some delay.

Lowering the out-of-band gain alone holds the box only at 1.7, where the ideal SQNR is
60.4 dB. The resonator buys about 3.8 dB at the same gain, so the loop is now synthesised
with the resonator (``kazrc/loop.py``, ``synthesise``) at an out-of-band gain of 1.75. A
first choice of 1.65 held the box with more room but left warm-up short of 60 dB once the
op-amps' bandwidth and the calibration error were added (doc/design_review.rst, LC1).

Coefficients and elements
-------------------------

============================  ==========================================
k0, k1, k2, g                 0.5073, 0.9917, 0.4846, 0.00847
out-of-band gain              1.75
NTF zeros                     1.17 MHz, \|z\| 0.996
ideal SQNR, −3 dBFS, 2 MHz    65.0 dB (first cut 64.5 dB)
Rin, C1 (unchanged)           10 kΩ, 2.45 pF nominal
R2, Rz, R_u2                  5.37 kΩ, 5.16 kΩ, 71.2 kΩ (were 3.78, 4.65, 52.1)
C2 (unchanged)                2.45 pF nominal
Rg                            572 kΩ per side, 9 units of res_high_po, W 0.35 µm
ψ                             2.89 (first cut 3.99)
jitter-limited SNR, −3 dBFS   88.4 dB at 5 ps, 76.4 dB at 20 ps, 56.4 dB at 200 ps
============================  ==========================================

The circuit values are one rounding of the optimum, ``loop.DESIGN``; the optimum is flat, and
the optimiser's last digits move with the thread count of the linear algebra library.

Box
---

The box check (``tests/test_loop.py``, ``kazrc/modulator.py``) runs the sampled loop with
the integrators' gains scaled by α, both together and each alone, with 70 µV rms of white
input noise a sample (15.7 µVrms of it in band; the thermal noise itself is held by the
noise row). It holds:

- −3 dBFS without overload at the six tones and three phases above, 65536 cycles each,
  counted from cycle 256, for α 0.80, 0.85, 0.90, 1.00, 1.10 and 1.16 at delays 0.47,
  0.52, 0.60 and 0.65 Ts in every mode, and α 1.20 with both integrators together at
  delays up to 0.60 Ts;
- the release from zero state with the −3 dBFS tone present, as when the integrators'
  resets open, inside the steady envelope within 100 cycles;
- recovery within 100 cycles after 1024 cycles at −1, −0.5 and 0 dBFS, at 1.9 and 0.2 MHz.

The box reaches 0.80 because the op-amps' finite bandwidth lowers α by a further 3 to 5%
(an integrator reads RC·(1 + 2·f_u/GBW)), and 0.65 Ts because their lag adds to the loop
delay, about 0.09 Ts on int2 at 300 MHz by a single-pole estimate. The built filter from the
DAC to v2 lags the ideal one by 9.1° at 20 MHz at tt and 12.0° at ss_hot, 0.10 and 0.13 Ts
(loopgain bench, int1 extracted, ``signoff sim`` on 292c5e4). Both integrators follow one code and one resistor
type, so they move together within a few percent; each alone is held to 1.16.

Cost
----

The ideal SQNR at α = 1 is 65.0 dB, 0.5 dB above the first cut's, with the box three times
as wide. Across α (linear model):

=====  =====  =====  =====  =====  =====  =====
α      0.80   0.85   0.88   1.00   1.10   1.16
SQNR   60.5   61.8   62.6   65.0   66.4   66.9
=====  =====  =====  =====  =====  =====  =====

The SNDR budget at −3 dBFS becomes 65.0 dB of quantization, 71.1 dB of thermal noise at the
70 µVrms row, 74 dB of DAC mismatch and 88.4 dB of jitter, 63.6 dB in all at α = 1 and about
61.7 dB at α 0.88, where a part calibrated cold and run hot sits on transistors (0.914 from
the resistors, and the op-amps' bandwidth). Time-domain runs read about 0.7 dB below the
linear model.

The resonator adds 18 narrow resistor units to int1 and two ports (fbp, fbn), and its noise
current is under 2% of Rin's in power. It also gives the loop a finite DC gain, so a DC input
comes out 1/(1 + γ) = 0.983 of itself; the model and the agreement bench must carry Rg. The
peak of v2 at −3 dBFS in steady state is 0.97 FS (0.49 V differential) at α = 1 and 0.52 Ts,
and 1.09 FS at α 1.16 and 0.65 Ts.
