Design review findings
======================

The plan was reviewed before any circuit work by readers who had only the
specification and the plan, and a second reading of the plan later added the
cases R1 to R3. This table keeps each finding with the case that fails, the fix,
and the test or run in this project that covers it. Where the covering part is
not built yet, the finding says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - fatal
     - The Rz and Ru2 direct path gives k2 = a·b, k1 = a·ρ + c and k0 = c·ρ/b, so
       k1² ≥ 4·k0·k2 always holds. An unconstrained target breaks it and has no
       real Rz.
     - The NTF is synthesised over the realisable set only. At an out-of-band gain of
       2.05 the loop is k0 = 0.624, k1 = 1.312, k2 = 0.689, ideal SQNR 64.5 dB
       (the gain of 2.5 gave 66.9 dB but overloads the quantizer at α 1.10 and a
       delay of 0.60 Ts, so it failed the box check).
     - ``tests/test_loop.py`` rebuilds k0, k1, k2 from the elements within 0.1% and
       refuses unrealisable targets; conversion_tt on transistors.
   * - DR2
     - fatal
     - Default XSPICE bridges pass a clock edge to calsar as 0, x, 1 and drive 1 V highs.
     - Input bridges switch at half the corner's supply with 1 ps delay; output bridges
       swing to the supply with 50 ps edges into inverter buffers; release and read are
       timed by transistor latches clocked from clkbuf.
     - cal bench: ``unknown_levels`` counts every non-0/1 event at calsar's inputs
       after reset; cal_cycles and rc_cal.
   * - DR3
     - major
     - An uncalibrated code makes the loop unstable (α 0.53 at ss_cold, code 0).
     - Both integrators stay in reset until done; the flash and DAC clocks are gated
       off until then too. The box check holds −3 dBFS without overload and recovery
       from 0 dBFS within 100 cycles over α 0.80 to 1.10 and delay 0.47 to 0.60 Ts.
     - ``tests/test_loop.py`` box tests; the cal bench pulses rst_n while converting and
       the second calibration is held to rc_cal as well; conversion at every corner.
   * - DR4
     - major
     - Transmission-gate bank switches near 0.9 V are nearly off at ss_cold.
     - Native nfet_03v3_nvt switches with R_on·C ≤ 0.02 Ts at ss_cold.
     - codes bench prints int1's gain at fs/2 against its own passive RC at every code
       and corner; conversion at ss_cold.
   * - DR5
     - major
     - A detector at ladder tap 2 has no headroom at ss_cold, and its gate and kick on
       the 50 kΩ replica node move the RC by 2 to 6%.
     - C_rep charges from vss towards vrefp and is compared with the ladder midpoint
       after 12 cycles; the detector is clocked only on the read edge; its gate is
       part of the node's parasitics taken out of C_rep's fixed part. The detector sees
       the midpoint through a Rin-type unit and 2.4 pF, so its own kick lands on both
       inputs alike, and the flash clock is stopped while it works.
     - rc_cal at ss_cold and ss_hot; rc_cal_mismatch.
   * - DR6
     - major
     - A decision read on the strobe edge is the previous one; bridge delays shorten
       the window; a threshold at nominal makes the code error one-sided.
     - calsar arms the release on a falling edge and a latch opens the switch on the
       rising edge; the decision is taken one edge after the read; the threshold is
       half a code step above nominal.
     - rc_cal at every corner with ``code_expected`` printed beside ``code_found``.
       The self-checking logic bench is not built yet (``logic_bench`` in pending).
   * - DR7
     - major
     - An AC run of an integrator reads RC·(1 + 2·f_u/GBW); int2 has no unity-gain
       crossing; static integrator benches rail.
     - The RC rows use the passive Rin·C1 and R2·C2 at the code found; the bandwidth
       effect sits in the α box; loop, noise and codes benches close a DC servo.
     - ``tests/test_passive.py`` and ``tests/test_rcmeas.py``; cal and codes benches.
   * - DR8
     - major
     - The jitter prediction leaves out the model's own quantization noise and writes
       the signal power as A².
     - Prediction = closed-form jitter noise with A²/2 plus the model's jitter-free noise
       of the same input and seed.
     - ``tests/test_jitter.py`` for the closed form. jitter_prediction needs the model,
       which is not built yet (``model`` in pending).
   * - DR9
     - major
     - v2 reaches about 0.66 V differential between samples at −3 dBFS.
     - Op-amp 2 swings ±0.4 V per side; overload is not required beyond −3 dBFS.
     - tran bench prints ``v2_peak_mv``; box tests.
   * - DR10
     - major
     - The CI CPU budget was undercounted and a long whole-IP run meets the time-out.
     - A whole-IP slice was timed first; the record is 1024 cycles; each bench's
       minutes is about twice its measured time.
     - README, table of bench times.
   * - DR11
     - minor
     - The DAC must enter op-amp 2 with the sign that subtracts it.
     - Stated in int2; checked by a transient of each integrator's sense.
     - conversion rows. The DC agreement bench is not built yet (``agree_bench`` in
       pending).
   * - DR12
     - minor
     - The RC spread reaches 1.36 of nominal with the resistor's second-order term.
     - Bank range 0.72 to 1.40 kept.
     - codes bench at ss_cold and ss_hot.
   * - R1
     - major
     - Calibrated at −40 C, run at 125 C: the frozen code leaves RC up to 15% high and
       α near 0.80, which the plan's box did not reach.
     - The box is widened on the low side to α 0.80, which the loop at a gain of 2.05
       passes. The resistor temperature coefficient is not compensated yet.
     - ``tests/test_loop.py`` box at α 0.80. No bench calibrates at one temperature
       and converts at the other yet (``warmup`` in pending).
   * - R2
     - major
     - A start-up bench that times settling to the signals' own final values passes a
       bias stuck at zero current or an op-amp railed at its reset level.
     - The bench starts every node at zero with the resets closed, runs a 1 µs and a
       100 µs ramp, and fails unless the bias current is within 30% of 50 µA and both
       output common modes within 50 mV of 0.9 V.
     - startup bench.
   * - R3
     - major
     - A Hann-windowed SNDR over 1024 cycles counts bins 23 to 25 as signal, which hold
       about half of the second-order shaped noise, and reads 2.7 dB high.
     - A least-squares sine fit is subtracted first and every bin up to 2 MHz counts
       as noise; the fit's own share of the noise at the tone is added back.
     - ``tests/test_spectrum.py`` with second-order shaped noise of known power at
       1024 samples.
