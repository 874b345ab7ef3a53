Loop filter
===========

The loop filter is L(s) = (k0·s² + k1·s + k2)/(s² + d1·s + g), with s in units of 1/Ts,
closed around an 8-level quantizer and an NRZ DAC whose pulse is delayed by about 0.52 Ts.
The two integrators give k1 and k2, the direct path k0 is built into the second
integrator by Rz and a second set of DAC resistors, and a resonator resistor Rg feeds the
second integrator's output back into op-amp 1's summing nodes. The resonator moves the
NTF's two zeros from DC to 1.18 MHz, inside the 2 MHz band.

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
  (|y| > 8/7 FS) at α 1.00 already, and from α 0.94 upwards at some delay.

Lowering the out-of-band gain alone holds the box only at 1.7, where the ideal SQNR is
60.4 dB. The resonator buys about 3.8 dB at the same gain, so the loop is now synthesised
at an out-of-band gain of 1.65 with the resonator (``kazrc/loop.py``, ``synthesise``).

Coefficients and elements
-------------------------

============================  ==========================================
k0, k1, k2, g                 0.4594, 0.8609, 0.3976, 0.00860
out-of-band gain              1.65
NTF zeros                     1.18 MHz, |z| 0.996
ideal SQNR, −3 dBFS, 2 MHz    63.3 dB (first cut 64.5 dB)
Rin, C1 (unchanged)           10 kΩ, 2.45 pF nominal
R2, Rz, R_u2                  6.55 kΩ, 4.87 kΩ, 74.1 kΩ (were 3.78, 4.65, 52.1)
C2 (unchanged)                2.45 pF nominal
Rg                            462 kΩ per side, 9 units of res_high_po, W 0.35 µm
ψ                             2.54 (first cut 3.99)
jitter-limited SNR, −3 dBFS   88.9 dB at 5 ps, 76.9 dB at 20 ps, 56.9 dB at 200 ps
============================  ==========================================

The circuit values are one rounding of the optimum, ``loop.DESIGN``; the optimum is flat, and
the optimiser's last digits move with the thread count of the linear algebra library.

Box
---

The box check (``tests/test_loop.py``, ``kazrc/modulator.py``) runs the sampled loop with
the integrators' gains scaled by α, both together and each alone, at delays 0.47, 0.52 and
0.60 Ts, with input-referred noise of 70 µVrms. It holds:

- −3 dBFS without overload at the six tones and three phases above, for 65536 cycles
  each, for α 0.80, 0.85, 0.90, 1.00, 1.10, 1.16 and 1.20 (largest |y| 1.073 FS);
- recovery within 100 cycles after 1024 cycles at −1, −0.5 and 0 dBFS, at 1.9 and 0.2 MHz
  (worst 3 cycles).

The box reaches 0.80 on the low side because the op-amps' finite bandwidth lowers α by a
further 3 to 4% (an integrator reads RC·(1 + 2·f_u/GBW)).

Cost
----

The ideal SQNR at α = 1 falls by 1.2 dB, to 63.3 dB. It follows α as 40·log α:

=====  =====  =====  =====  =====  =====  =====
α      0.80   0.85   0.90   1.00   1.10   1.16
SQNR   58.8   60.1   61.3   63.3   64.7   65.2
=====  =====  =====  =====  =====  =====  =====

The SNDR budget at −3 dBFS becomes 63.3 dB of quantization, 71.1 dB of thermal noise at the
70 µVrms row, 74 dB of DAC mismatch and 88.9 dB of jitter, 62.3 dB in all at α = 1. A part
calibrated cold and run hot sits near α 0.88 on transistors (0.914 from the resistors, and the
op-amps' bandwidth), where the same sum is about 60.6 dB.

The resonator adds 18 narrow resistor units to int1 and two ports (fbp, fbn), and its
noise current is 2% of Rin's in power. The second integrator's resistors grow, so its
noise and its load on op-amp 1 fall. The peak of v2 at −3 dBFS is 0.96 FS (0.48 V
differential) at α = 1 and 1.04 FS at α 1.16 and 0.60 Ts.
