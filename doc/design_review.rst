Design review findings
======================

The plan was reviewed before any circuit work by readers who had only the
specification and the plan, and a second reading of the plan later added the
cases R1 to R3. The first cut was then read as built (FC1 to FC9), and the loop
change that followed (a resonator, and a new out-of-band gain) was reviewed by a
reader who had only the specification and the changed plan (LC1 to LC5). The IP with
its corners closed, int1 drawn, the model and the logic was read again as built, with a
clean clone's CI (TR1 to TR10); TR11 was found after it. This
table keeps each finding with the case that fails, the fix, and the test or run in
this project that covers it. Where the covering part is not built yet, the finding
says so and the part stands in ``signoff/pending``.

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
     - rc_cal at every corner with ``code_expected`` printed beside ``code_found``;
       logic_bench, which checks each trial's arm and read cycles (see TR6).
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
     - ``tests/test_jitter.py`` for the closed form; jitter_prediction on the model.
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
     - conversion rows; agreement, on three DC inputs.
   * - DR12
     - minor
     - The RC spread reaches 1.36 of nominal with the resistor's second-order term.
     - Bank range 0.72 to 1.40 kept.
     - codes bench at ss_cold and ss_hot.
   * - R1
     - major
     - Calibrated at −40 C, run at 125 C: the frozen code leaves RC up to 15% high and
       α near 0.80, which the plan's box did not reach.
     - No kit resistor that ngspice models has a negative temperature coefficient, so the
       drift stays. The loop gained a resonator and is synthesised at an out-of-band gain
       of 1.75; its box covers α 0.80 to 1.16 in every mode at delays 0.47 to 0.65 Ts, and
       1.20 with both integrators together (see FC3 and LC1).
     - ``tests/test_loop.py`` box; ``make warmup`` on transistors both ways, recorded in
       the README; model_warmup_cold_to_hot and model_warmup_hot_to_cold on the model.
   * - R2
     - major
     - A start-up bench that times settling to the signals' own final values passes a
       bias stuck at zero current or an op-amp railed at its reset level.
     - The bench starts every node at zero with the resets closed, runs a 1 µs and a
       100 µs ramp, and fails unless the bias current and both output common modes sit in
       absolute windows. A bleed from each first-stage node breaks a reset-mode latch of
       the op-amp that the 100 µs ramp found.
     - startup bench at every corner; the planted fault
       ``tests/faults/bias_startup_missing.patch`` (the bias's start-up device left out)
       must fail it.
   * - R3
     - major
     - A Hann-windowed SNDR over 1024 cycles counts bins 23 to 25 as signal, which hold
       about half of the second-order shaped noise, and reads 2.7 dB high.
     - A least-squares sine fit is subtracted first and every bin up to 2 MHz counts
       as noise; the fit's own share of the noise at the tone is added back.
     - ``tests/test_spectrum.py``: ``test_sndr_of_shaped_noise_and_sine`` holds the estimate
       against second-order shaped noise of known power at 1024 samples (48 records), and
       ``test_fit_share_is_needed`` shows the share that the fit takes.
   * - FC1
     - major
     - The CM margin was read from the vcm response; a return ratio at the error pair's
       gate read 44.9° at ff_hot, code 15, where the bench printed 58.3°.
     - int1 and int2 bring the CM sense node (cms) out apart from the error pair's gate
       (cmg), and the level above joins them. loop1 and loop2 take pm_cmfb from a Tian
       return ratio broken there. The tail in saturation (FC2) removed the right-half-plane
       poles, and a sense attenuator to vcm moved the crossover off the error-node pole.
     - loop1 and loop2 at every corner, codes 0 and 15 (README table).
   * - FC2
     - major
     - The op-amp tail and the error amplifier's tail were in triode at every corner.
     - Every mirror runs at W/L 20 per 50 µA and the error pair is wider, so every current
       source keeps Vds − Vdsat ≥ 0.1 V.
     - headroom bench, project row ``opamp_headroom``, at every corner.
   * - FC3
     - major
     - Warm-up with the code frozen moves α to 0.88–0.92 or 1.09–1.13, outside the box.
     - As R1: resonator loop at a gain of 1.75, box α 0.80 to 1.16 (1.20 with both together).
     - ``tests/test_loop.py``; ``make warmup`` (README).
   * - FC4
     - major
     - CI cost 288 CPU minutes.
     - The cal bench holds the calibration path alone with both integrators on the code
       lines. Op-amp 1 is drawn with 20 µm fingers, so the extracted int1 simulates 99
       transistors where it had 288. The whole-IP benches run at xtrtol 7, gminsteps 0 and a
       1 ns step, which ``make tolerance`` held against reltol 1e-4 at 0.5 ns (v2 within
       4.10 mV up to the first differing code, every run from the same power-up code). The
       settling before the record fell from 64 to 24 cycles, the start-up bench's slow ramp
       steps at 20 ns, and the detector fault is aimed at the one-run row cal_hot_low_rc.
       With the model, the agreement bench and the flow added, the agreement's transient is
       kept to 505 cycles a corner (sinc2 of ratio 64, one output over 128 cycles).
     - CI CPU minutes in the README: 92 in the clean-clone CI run of a13afd4, inside the
       150 aim; 219 in the run of a15b278, with the model, agreement and flow, over the 200 set
       for them; 98.4 in the run of 6ccca69, within 170, after the DAC fault was aimed at one
       model run, the block decks' flash ramp was halved and int1's extracted fingers were
       merged.
   * - FC5
     - minor
     - The power bench subtracted the power that vrefn sinks.
     - Each reference counts as \|V·I\|.
     - power row.
   * - FC6
     - minor
     - rc_cal read bench copies of Rin and C1 with their own mismatch draw.
     - rc_cal reads the calibrated xint1's own input resistors and bank (found by their nets
       in the extraction) and xint2's own R2 and C2 bank, each resistor as its power over
       its current squared. The extracted capacitance between int1's summing nodes and
       outputs (83 fF a side) counts in C1; about 3.2 fF of it is wiring and 79.8 fF is
       Magic's over-count inside C0's MIM (``tool_mim_overcount`` in ``signoff/pending``).
     - rc_cal, rc_cal_mismatch; ``tests/test_rcmeas.py`` for the readout.
   * - FC7
     - minor
     - The README quoted figures that no named run made.
     - Every README figure names its run.
     - README.
   * - FC8
     - minor
     - The box test held one tone phase at two frequencies; at 1.875 MHz the first cut
       overloaded once in 2^16 cycles.
     - Six in-band tones (0.2 to 2.0 MHz) at three phases each, 65536 cycles each.
     - ``tests/test_loop.py``.
   * - FC9
     - minor
     - The replica's off bank plates floated, so the charge depended on trial history.
     - Each off plate is tied to vrefn while the node is held.
     - cal at ff_hot prints the off plates' spread at the start of each charge.
   * - LC1
     - major
     - The resonator loop at a gain of 1.65 fell to 58.8 dB in warm-up with 300 MHz op-amps
       and a 6.2% calibration error (time-domain model).
     - Gain raised to 1.75: ideal SQNR 65.0 dB, 62.6 dB at α 0.88.
     - ``make warmup`` (README); the model's rows later.
   * - LC2
     - minor
     - The SNDR budget was taken at α = 1 from the linear model.
     - The loop note gives the SQNR across α; transistor runs at every corner carry the
       rest.
     - conversion rows at every corner.
   * - LC3
     - minor
     - Overload counted from the first cycle made the box's verdict hang on the tone phase,
       and the op-amps' lag was left out.
     - Overload counts after 256 cycles; the release is held to the 100-cycle recovery
       limit; the delay box reaches 0.65 Ts.
     - ``tests/test_loop.py`` (``test_box_holds_the_release``).
   * - LC4
     - minor
     - The box's input noise is white to fs/2, so only 15.7 µVrms of it lies in band.
     - Kept, and stated: the box tests overload and recovery, and the thermal noise is held
       by the noise row.
     - none; stated in the loop note.
   * - LC5
     - minor
     - The resonator gives the loop a finite DC gain, so the DC transfer is 1/(1 + γ), 1.7%
       low; and 0 dBFS overdrive drives v2 past op-amp 2's swing.
     - The model and the agreement bench must carry Rg. Recovery with clipped op-amps is
       left to the transistor runs.
     - agreement, whose model carries Rg.
   * - TR1
     - major
     - The loop always runs with its gain low. From the DAC to v2 the built filter reads
       0.89–0.92 of the ideal one at 5–20 MHz at every corner (op-amp bandwidth), the NTF
       zeros sit 5–6% low (1.096 against 1.162 MHz at tt), and int1 lands 2.5–4.1% above
       the replica.
     - A loop-gain bench drives the DAC units and reads both built integrators (int1
       extracted, resonator closed, at the code whose passive copies lie nearest nominal)
       against the ideal element-form filter at 5, 10 and 20 MHz, with the NTF zero from the
       resonator's peak. It reads 0.816 to 0.930 (worst at ss_hot, 5 MHz) and the zeros 6 to
       9% low (1.065 to 1.098 MHz against 1.169). The element values are not pre-distorted
       yet. Tried on the bench only: both C0 at 28.51 µm and the Ru2 unit at 55.26 µm give
       1.005 to 1.010 at tt with the true wiring, and 0.969 to 0.995 with the extraction's
       over-count (TR2). Centring int1 on the replica with its true wiring, and the
       conversions and warm-up after that change, are still to come.
     - loopgain bench (``signoff sim`` on 292c5e4); ``loop_gain`` in ``signoff/pending``
       with its best figure, whose row comes with the pre-distortion;
       ``tests/test_loopgain.py`` for the readout.
   * - TR2
     - major
     - The "83 fF of wiring across C1" is Magic's sky130A extraction counting metal4-to-metal3
       overlap inside C0's own MIM area beside the kit's MIM model: 79.78 fF on a lone C0
       drawn as int1 draws it, 5.92 fF on a unit; about 3.2 fF is real. Every extracted run
       carries C1 4.5–4.9% high; rc_cal counts C0's share (3.3% at code 6).
     - The docs and comments state the cause; the signed-off rows read the extraction as it
       is, and ``tool_mim_overcount`` in ``signoff/pending`` gives rc_cal and pm_int1
       without the over-count. Centring int1 on its true wiring is part of TR1, not built yet.
     - ``tests/test_mim_overcount.py``, which prints the over-count and fails if a Magic or
       kit fixes it; ``tool_mim_overcount``, from the cal runs at each corner
       (``--samples 0``) and loop1 of ``signoff/int1.toml`` at tt and ff_hot, at b81abd8.
   * - TR3
     - major
     - The DC agreement and the sndr rows pass a wrong model: with int1's gain 20% high, or
       the DAC delay a quarter cycle long or short, agreement and sndr barely move.
     - The dynamics bench breaks the loop at the flash, drives the DAC latches from a seeded
       code sequence beside −3 dBFS at 1.9 MHz at the code nearest nominal, and holds the
       model's v1 and v2 (open loop, noiseless) against the transistors at each sampling
       edge; row model_dynamics at most 85% of 0.5 V. The model reads 35.3, 17.6, 65.6 and
       22.5% at tt, ss_cold, ss_hot and ff_hot; int1's gain 20% high and the delay a quarter
       cycle long or short read 114.6 to 258.2%. The model's delay is about 0.5 to 0.7 ns
       short of what the integrators see, most of it the DAC resistors' own delay (0.44 ns
       for one Ru2 column at tt), which leaves the ss_hot margin thin.
     - model_dynamics at every corner (``signoff sim`` on the merge of the rise and fall
       delays, d0399fc); the three changes by ``tests/dynamics_changes.py`` on the samples
       of the single-delay model; ``tests/faults/model_dac_delay_late.patch`` fails it
       (127.0% at ss_hot).
   * - TR4
     - major
     - The start-up bench could not see a latched op-amp: one trajectory, all supplies ramped
       together, ideal vcm. With the first, weaker bleed (L 1 µm) put back it passed at ss,
       125 C, low R and C (settle 0 µs, 81.4 µA, CMs 901 mV).
     - vcm in every case is the quantizer's ladder midpoint with its own resistors and
       decoupling; a case releases both op-amp outputs from 0 V held by .ic. Each corner runs
       at its own temperature, and the crossing (ss_cold's process, supply and passives at
       125 C) is the project row startup_hot_low_rc. A case that never enters its windows
       reads the run's length, and the absolute windows give 1000 µs. Behind the ladder the
       first weak bleed's op-amps latched in the 100 µs ramp at that crossing (CMs 224 and
       402 mV, vcm 855 mV); released from 0 V they recovered in 6 ns.
     - startup at every corner and startup_hot_low_rc (``signoff sim`` on fd9ab6d: 0.0033 to
       0.0074 µs, and 0.0063 µs at the crossing);
       ``tests/faults/opamp_bleed_weak.patch`` (the bleeds at a quarter of their W/L, in the
       schematic and the drawn int1) fails startup at tt, ss_hot and ff_hot and
       startup_hot_low_rc; ``tests/faults/bias_startup_missing.patch`` still fails startup at
       all four (on 80b9083).
   * - TR5
     - major
     - ``make main`` failed on a fresh clone: it did not build ``build/layout/int1.gds``,
       which the configuration simulates int1 from.
     - main, signoff, warmup and crossings take one list of prerequisites, ``SIM_PREREQS``
       (all and layout); main adds setup.
     - ``make main`` on fresh clones of 73e34d2 and 44a2a08 with an empty HOME, recorded in
       the README (62.40 dB on 44a2a08).
   * - TR6
     - major
     - No bench checked that the flash and DAC clocks stay off until done: with run held high
       through the calibration, run a cycle early, arm held through the decision, or a hold a
       cycle short, the logic bench gave 0 failures in 205 cases.
     - The logic bench fails once per case when run is high while done is low, sampled 1 ns
       after every clock edge, and checks done, arm, read and run after every edge of each
       search against the 17-cycle trial sequence. The four slips are kept as patches in
       ``tests/cases/`` and give 410, 410, 205 and 205 failures.
     - logic_bench (``signoff sim`` on 19eb93d: 0 of 205); ``tests/test_logic.py``,
       ``test_logic_bench_fails_slip_patches``.
   * - TR7
     - major
     - The reset test's unknown-detector cases passed only through RTL semantics; the routed
       netlist gives 3832 unknown code bits in them. One slip in ``tests/test_logic.py`` (det
       written into the code) was an equivalent rewrite.
     - The flow bench runs the logic bench and the reset test on its own routed netlist with
       the kit's functional cell models. The code bits of reset cases 3 to 5 are listed
       misses, printed and not counted; done, arm, read and run still count.
       ``doc/logic.rst`` states what an unknown detector does in hardware. The equivalent
       slip is dropped.
     - logic_bench_gates and logic_reset_gates (``signoff sim`` of the flow bench on 19eb93d:
       0 and 0, 3832 listed); logic_bench and logic_reset on RTL.
   * - TR8
     - moderate
     - The op-amp's matched pairs sat side by side (input pair and mirrors 30 µm apart,
       output devices 60 µm), a vss metal3 strip ran over both Rin bodies and no DAC body,
       and nothing checked centroids.
     - The input pair, the loads and the output devices are drawn as two instances each
       with their centroids on the row's centre. The dummies above Rin reach vss over the top
       pads, so no metal lies over a matched body. A test reads the GDS, finds each matched
       group from the drawn connectivity and fails a centroid more than a tenth of a pitch
       off centre; a translated DAC column order must fail it. The error pair and its diodes
       are still side by side.
     - ``tests/test_centroids.py``; ``signoff run signoff/int1.toml`` on e633176 (pm_int1 on
       the extraction, 63.1° worst at ff_hot, code 15).
   * - TR9
     - minor
     - crossing_tail_headroom named only the tail, though ME0 also misses (0.097 V); the
       bleeds were commented as 20 µA; the DAC switch comment gave under 550 Ω at every
       corner; the loop note's op-amp lag was an estimate alone; cal_post could not read int1
       as a schematic; design-review rows called built parts pending.
     - The headroom bench prints every current source's margin, and the pending row names MT
       and ME0 with two more attempts on the whole mirror (``doc/crossings.rst``). The bleed
       comment gives 3.8 to 13.9 µA (headroom bench's operating point), the DAC switch 351 Ω
       at ss_cold to 578 Ω at ss_hot (quant bench), and the loop note the built filter's lag
       from the loop-gain bench. cal_post reads int1 as its schematic too (rc_cal 0.84% at tt
       with ``--schematic``). Rows are up to date. The bleeds, 9 to 17% of the noise power
       (95 to 97% flicker), are now four 8/0.25 devices in series each, in the schematic and
       the drawn int1: the W/L and short-channel threshold of one 2/0.25 (a single 8/1 would
       carry about four times the current), 3.7 to 11.8 µA over the corners, under 1% of the
       noise power. Noise reads 50.97 / 47.58 / 54.22 / 47.30 µVrms at tt, ss_cold, ss_hot,
       ff_hot (54.30 / 50.85 / 56.69 / 51.75 before), and pm_int1, startup, cal and
       cal_hot_low_rc hold. The quantizer block deck reads a rise and a fall delay of the
       DAC, and the model moves each unit at its own delay with exact stepping between the
       two edges: rise minus fall −23.8 ps at tt and −5.7 ps at ss_hot.
     - headroom at every corner; ``crossing_tail_headroom`` in ``signoff/pending``;
       ``tests/test_rcmeas.py`` for the schematic readout; noise, startup, cal and loop2
       (``signoff sim`` at 3d75e6d, int1 extracted) and ``signoff run signoff/int1.toml``;
       ``tests/faults/opamp_bleed_weak.patch`` (four 2/0.25 in series) fails startup at tt,
       ss_hot and ff_hot; the model bench at tt and ss_hot (``signoff sim`` at 3ea84b6) for the delays,
       with ``tests/test_blocks.py`` and ``tests/test_model.py``.
   * - TR10
     - moderate
     - The model had no thermal noise, so the datasheet showed a dead zone below −50 dBFS
       (−0.7 dB at −60 dBFS) that the circuit's own noise would dither, and a 100 dB op-amp
       figure beside it named no run.
     - A .noise block deck of int1 and the DAC, run through the corner's header and netlist,
       gives the model its input-referred noise (white at the in-band level, flicker corner
       printed), added from named seeds: 45.6 µV in 2 MHz at tt, 56.7 µV at ss_hot. The
       model reads 63.16 dB at tt and 63.77 dB at ss_hot. The dynamic range on the model at
       tt, from SNDR = 0 dB (−67.9 dBFS) to the peak (66.24 dB at −1 dBFS), is 66.93 dB
       against 63; four seed pairs give 65.9 to 68.4 dB, and the curve stays uneven below
       −60 dBFS. The dead-zone and 100 dB claims are gone.
     - dynamic_range (``signoff sim`` at 3ea84b6); ``tests/test_dynamic_range.py``;
       ``doc/model_level.png``.
   * - TR11
     - minor
     - A deck including ``spice/kazrc.spice`` keeps ``$ROOT`` unexpanded; d_cosim cannot open
       calsar and the IP never converts.
     - The datasheet's integration notes say how to point it at the built file.
     - None: a change to documents alone.
