# kazrc

kazrc is the baseband ADC of an automotive FMCW radar receiver on SKY130: a second-order
continuous-time delta-sigma modulator with an 8-level flash quantizer and a non-return-to-zero
thermometer resistor DAC, clocked at 80 MHz for a 2 MHz band (OSR 20). A replica RC detector and
a SAR state machine (calsar) measure the RC time constant at every power-up and set one 4-bit
capacitor code in both integrators. Every analog block is a transistor-level circuit on the
kit's devices; calsar is SystemVerilog, run inside the transistor benches through ngspice's
d_cosim with Icarus Verilog.

## Block diagram

```
                 +--------------------- Rg (resonator) <----------------------+
                 v                                                            |
 vinp,vinn --Rin--+                       +--R2---+                           |
  (50 ohm)        +-[op-amp 1]-- v1 ------+       +-[op-amp 2]-- v2 ----------+--> quantizer: 7 StrongARM + NOR latch,
 DAC --R_u x7 ----+  C1 bank, reset sw   DAC -Ru2 x7  C2 bank + Rz, reset sw        14R ladder, rising edge
   ^                                                                                 |
   +---- 7 DAC units: latch (transparent while clk low) + native switches <----------+
                       | falling edge: dout[6:0]
 replica: 4 Rin units + C_rep bank, off plates held, release latch --> detector StrongARM vs filtered midpoint
          --> calsar --> code[3:0] to C1, C2 and C_rep banks; done releases the integrator resets,
          run (done on the falling edge) starts the flash and DAC clocks
 bias (constant-gm with start-up) --> both op-amps       clkbuf --> comparators, DAC latches, replica, calsar
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | single supply |
| vinp, vinn | in | CM 0.90 V, ±0.5 V differential full scale | driven through 50 Ω per side |
| vrefp, vrefn | in | 1.15 V, 0.65 V | DAC levels and ladder ends, 5 pF each on chip |
| clk | in | 80 MHz, 50% duty | |
| rst_n | in | low active | calibration starts when it rises |
| dout[6:0] | out | thermometer | changes once a cycle, just after the falling edge |
| code[3:0] | out | binary | capacitor code, frozen once done rises |
| done | out | | high when calibration has ended |

## Loop

The loop filter is L(s) = (k0·s² + k1·s + k2)/(s² + d1·s + g), with s in 1/Ts and the DAC
pulse delayed by about 0.52 Ts. The direct path k0 is built into the second integrator by Rz in
series with the C2 bank and a second set of DAC resistors, which allows only loops with
k1² ≥ 4·k0·k2, and a resonator resistor Rg from v2 back into op-amp 1 moves the NTF zeros to
1.17 MHz. The NTF is synthesised under that constraint (`kazrc/loop.py`) at an out-of-band gain
of 1.75; `doc/loop.rst` gives the element form and why the loop has a resonator.

| | value |
|---|---|
| k0, k1, k2, g | 0.5073, 0.9917, 0.4846, 0.00847 |
| ideal SQNR at −3 dBFS, 2 MHz (linear model) | 65.0 dB |
| Rin, C1 nominal | 10 kΩ, 2.45 pF |
| R2, Rz, Ru2, C2 nominal | 5.37 kΩ, 5.16 kΩ, 71.2 kΩ, 2.45 pF |
| Rg | 572 kΩ |
| box held (`tests/test_loop.py`) | α 0.80 to 1.16, each integrator alone or both, delay 0.47 to 0.65 Ts; α 1.20 with both, to 0.60 Ts |
| ψ (eigen-decomposition against impulse-response sum) | 2.886, error below 1e-12 % |
| jitter-limited SNR at −3 dBFS, 5 / 20 / 200 ps | 88.4 / 76.4 / 56.4 dB |

The box holds −3 dBFS without quantizer overload at six in-band tones and three phases each
(65536 cycles each, counted from cycle 256), the release of the integrators with the tone
present, and recovery from −1 to 0 dBFS, all within 100 cycles. It covers warm-up: the code is
frozen at power-up, res_high_po rises about 9.4% from −40 to 125 C, and calibrated at one end
and run at the other α is 0.91 or 1.09, 0.85 to 1.16 with the calibration's own error.
`doc/jitter_terms.png` (made by `python3 -m kazrc.jitter`, from the analysis) shows the signal
and loop jitter terms against the clock rate and the level count.

## Calibration

After rst_n rises, calsar tests the code bits MSB first. Each trial holds C_rep at vss, arms the
release on a falling edge so that a latch opens the reset switch on the next rising edge, lets the
node charge towards vrefp through four Rin-type units for 12 cycles, clocks the detector on that
edge only, and takes its answer one edge later. The threshold (the ladder midpoint, 0.900 V) sits
half a code step above the nominal RC. While the node is held, each off unit of the C_rep bank
has its plate tied to vrefn, so no charge from an earlier trial is left on it. A trial takes 17
cycles and done rises 68 cycles after reset is released. The flash and DAC clocks are gated off
until then, so the detector's reference is not disturbed by the flash.

## Results

Figures from the `signoff run` of `.ci/run` on a clean clone of 6ccca69 on 2026-12-21 (SIGNOFF PASS on
int1 and on kazrc), except the loop-gain lines, from `signoff sim` on 292c5e4. int1 runs
as its extracted layout (capacitance only, fingers merged) wherever it appears, and every other block as its
schematic (xschem netlists with junction areas and estimated wire loads); signoff's own table
calls the models configuration's figures schematic ones. The rows of the model bench, the
jitter prediction and the model's warm-up are model figures, with block parameters simulated
at the same corner and sample; agreement compares the model with the transistors; the logic
and flow rows are calsar's. Each row is judged at the corners of
the specification's limits: tt (1.8 V, 27 C), ss_cold (1.71 V, −40 C, low R and C), ss_hot
(1.71 V, 125 C, high R and C) and ff_hot (1.89 V, 125 C, low R and C). A transient carries no
device noise; the model carries int1's and the DAC's input-referred noise from a .noise block
deck at the same corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| conversion_tt, conversion: SNDR, −3 dBFS, 1.9 MHz, 5 ps jitter | ≥ 60 dB | 62.40 | 63.49 | 63.23 | 64.89 | tran |
| sndr: SNDR on the model, −3 dBFS, 1.9 MHz, 5 ps jitter, circuit noise, worst of 5 samples | ≥ 60 dB | 63.06 | 62.90 | 62.06 | 62.82 | model |
| sndr_stretch (stretch row) | ≥ 64 dB | 63.06 | 62.90 | 62.06 | 62.82 | model |
| sndr_jitter20_stretch: as sndr with 20 ps jitter (stretch row) | ≥ 60 dB | 62.87 | 63.03 | 62.10 | 62.93 | model |
| sndr_nominal_tt: as sndr with nominal devices, one run (project row, the DAC fault's) | ≥ 60 dB | 64.30 |  |  |  | model |
| agreement: model against transistors, sinc2 of 3 DC inputs, % of full scale | ≤ 1 | 0.042 | 0.063 | 0.028 | 0.070 | agree |
| model_dynamics: model against transistors, v1 and v2 with the loop broken at the flash, % of 0.5 V (project row) | ≤ 85 | 35.3 | 17.6 | 65.6 | 22.5 | dynamics |
| jitter_prediction: model against the prediction, worst of 50 to 200 ps | ≤ 1.5 dB | 1.19 |  |  |  | jitter (model) |
| dynamic_range: from SNDR = 0 dB (−71.1 dBFS) to the peak (66.91 dB at −1 dBFS), model with circuit noise (project row) | ≥ 63 dB | 70.07 |  |  |  | dynamic_range |
| model_warmup_cold_to_hot, model_warmup_hot_to_cold: SNDR on the model (project rows) | ≥ 60 dB | 62.49, 64.61 |  |  |  | model_warmup |
| dac_nrz: DAC violations | 0 | 0 | 0 | 0 | 0 | tran |
| code changes after done, in the conversion (printed) |  | 0 | 0 | 0 | 0 | tran |
| peak of v2 between samples (printed) |  | 529 mV | 529 mV | 517 mV | 521 mV | tran |
| rc_cal: passive RC error after calibration, calibrated instances, int1 with the extraction's 83 fF across C1 (79.8 fF of it Magic's over-count) | ≤ 8% | 2.55% | 3.64% | 3.93% | 4.05% | cal |
| RC error before calibration, at code 6 (printed) |  | 2.5% | 27.8% | 38.0% | 20.8% | cal |
| code found / code nearest int1's nominal RC |  | 6 / 5 | 15 / 14 | 0 / 0 | 12 / 11 | cal |
| rc_cal_mismatch: worst of 10 samples at tt | ≤ 8% | 3.06% |  |  |  | cal |
| cal_cycles | ≤ 128 | 68 | 68 | 68 | 68 | cal |
| code_frozen: code changes after done | 0 | 0 | 0 | 0 | 0 | cal |
| cal_repeat: second calibration differs (project row) | 0 | 0 | 0 | 0 | 0 | cal |
| cal_repeat_mismatch, 10 samples at tt (project row) | 0 | 0 |  |  |  | cal |
| cal_hot_low_rc: rc_cal at ss, 1.71 V, 125 C, low R and C (project row) | ≤ 8% |  | 2.44% |  |  | cal |
| unknown levels at calsar's inputs (printed) |  | 0 | 0 | 0 | 0 | cal |
| off replica plates' spread at a charge's start (printed) |  | 7 mV | 5 mV | 7 mV | 9 mV | cal |
| cal_monotonic | 1 | 1 | 1 | 1 | 1 | codes |
| noise, at 125 C, .noise estimate, int1 extracted | ≤ 70 µVrms | 51.0 | 47.6 | 54.2 | 47.3 | noise |
| pm_int1, codes 0 / 15, int1 extracted | ≥ 55° | 76.1 / 70.0 | 75.2 / 68.7 | 78.8 / 73.2 | 69.1 / 63.1 | loop1 |
| pm_cmfb1, codes 0 / 15, return ratio, int1 extracted | ≥ 45° | 64.8 / 64.4 | 63.5 / 63.0 | 67.8 / 67.4 | 54.2 / 53.9 | loop1 |
| pm_int2, codes 0 / 15 | ≥ 55° | 65.3 / 62.6 | 63.4 / 60.6 | 68.3 / 65.7 | 59.6 / 56.8 | loop2 |
| pm_cmfb2, codes 0 / 15, return ratio | ≥ 45° | 68.4 / 68.2 | 67.6 / 67.4 | 71.9 / 71.8 | 57.8 / 57.6 | loop2 |
| opamp_headroom: worst Vds − Vdsat of the op-amps' current sources (project row) | ≥ 0.1 V | 0.146 | 0.116 | 0.119 | 0.121 | headroom |
| opamp_gbw: loaded GBW, worse op-amp (project row) | ≥ 300 MHz | 410 | 537 | 314 | 485 | headroom |
| opamp_swing: op-amp 2 output stage at 0.4 V per side (project row) | ≥ 0 V | 0.236 | 0.204 | 0.075 | 0.182 | headroom |
| opamp_gain: loaded DC gain, worse op-amp (stretch row) | ≥ 50 dB | 48.4 | 48.7 | 47.9 | 45.7 | headroom |
| quant_bubbles, quant_thresholds (project rows) | 0, ≤ 35.7 mV | 0, 18.8 mV | 0, 15.5 mV | 0, 19.6 mV | 0, 21.9 mV | quant |
| startup: worst settling of a 1 µs and a 100 µs ramp and a release from outputs held low, vcm from the ladder (`signoff sim` on fd9ab6d, each corner at its own temperature) | ≤ 2 µs | 0.006 | 0.003 | 0.006 | 0.007 | startup |
| startup_hot_low_rc: as startup at ss, 1.71 V, 125 C, low R and C (project row; `signoff sim` on fd9ab6d, not this CI run) | ≤ 2 µs |  | 0.006 |  |  | startup |
| power, converting | ≤ 8 mW | 6.54 mW |  |  |  | power |
| jitter_psi: ψ eigen against impulse sum | ≤ 0.1% | 2e-14 % |  |  |  | jitter (analysis) |
| logic_bench: failures of the self-checking bench, run before done and each trial's arm and read included | 0 | 0 |  |  |  | logic |
| logic_reset: unknown outputs after reset | 0 | 0 |  |  |  | reset |
| logic_bench_gates, logic_reset_gates: the same on the flow's routed netlist, listed misses apart (project rows) | 0, 0 | 0, 0 |  |  |  | flow |
| flow_violations: routing, antenna, DRC and electrical | 0 | 0 |  |  |  | flow |
| flow_setup, flow_hold: worst slack at the slow and fast corners, 5% derate | ≥ 0 ns | 1.270, 0.170 ns |  |  |  | flow |
| loop gain: built over ideal loop filter, DAC to v2, 5 to 20 MHz, furthest from 1 (printed by `signoff sim`; pending, its row comes with the pre-distortion) | 0.94 to 1.06 | 0.878 | 0.865 | 0.816 | 0.857 | loopgain |
| NTF zeros of the built filter (printed by `signoff sim`) | 1.17 MHz | 1.096 | 1.098 | 1.071 | 1.065 | loopgain |

The common-mode margins are Tian return ratios with the CM loop broken between cms and cmg,
the one point it passes, which int1 and int2 bring out as ports for the level above to join.
The op-amps' loaded DC gain is printed by the headroom bench against the plan's 50 dB as a
stretch row; op-amp 1 reads 45.7 dB at ff_hot and stays under it.

`doc/spectrum_tt.png` is the output spectrum of the tt record of the tran bench in that run
(62.40 dB), drawn by `benches/tran_post.py` with `KAZRC_PLOT` set in the run's folder, as `make
main` does (schematic with int1 extracted, Hann window over the raw record, so the tone's own
skirt shows beside it).

rc_cal is the product of int1's extracted input resistor and its bank with the capacitance the
extraction puts across it (83 fF between each summing node and its output). Only about 3.2 fF of
that is wiring. The other 79.8 fF is Magic counting the metal4-to-metal3 overlap inside C0's own
MIM, which the kit's MIM model already holds (`tests/test_mim_overcount.py`), so the 3.4% it adds
to int1's RC at code 6 is 0.13% real. Without the over-count, rc_cal reads 0.81 / 1.47 / 3.93 /
1.08% (`tool_mim_overcount` in `signoff/pending`).

`signoff/pending` holds three project rows, none under a signoff key: the op-amp tail's margin at
one crossing (below), Magic's MIM over-count (`tool_mim_overcount`), and the loop gain, whose row
comes with the pre-distorted element values (`loop_gain`).

### Model

The real-number model (`doc/model.rst`) is kazrc in SystemVerilog under Verilator, driven by
cocotb: the two integrators with their op-amps' gain and bandwidth, the resonator, the direct
path through Rz, the DAC's rise and fall delays, seven thresholds, seven DAC units of each
integrator, the input-referred noise of int1 and the DAC, and the calibration by calsar itself
on a real-number replica. It steps the loop exactly between clock and DAC edges. The model
bench takes its parameters from five small block decks that it simulates at the corner and
mismatch sample signoff gives, one of them a .noise deck of int1 and the DAC
(`kazrc/blocks.py`, `doc/model_parameters.rst`), lets the model calibrate, and converts a
−3 dBFS tone for 16384 cycles after 1024 cycles of settling (bin 389, 1.8994 MHz), once with
5 ps and once with 20 ps of rms jitter, each with the circuit noise from a named seed. The
dynamic-range bench sweeps the level from −80 to 0 dBFS on the model at tt (21 levels of
32768 cycles at bin 779) and prints the range from SNDR = 0 dB to the peak. The dynamics
bench breaks the loop at the flash: both integrators (int1 extracted), the DAC with its
latches, the clock buffer, the bias and the ladder run a seeded 128-decision thermometer code
sequence beside −3 dBFS at 1.9 MHz, at the code nearest nominal, and the model runs the same
codes open loop and noiseless with the dc and quant block decks' parameters; v1 and v2 are
compared at every sampling edge (`doc/model_parameters.rst`). Its limit, 85% of 0.5 V, fails
the model with int1's gain 20% high or the DAC delay a quarter cycle long or short at every
corner, and the planted fault `tests/faults/model_dac_delay_late.patch` moves both DAC edges a
quarter cycle late. The jitter
bench holds the nominal model against the closed form over 50 to 200 ps (32768 cycles, bin
779). The agreement bench runs the whole IP on transistors once a corner, calibrating and then
converting −0.5, 0 and +0.3 of full scale in turn, and the model on the same inputs at the
transistors' code, and compares the sinc2 outputs (ratio 64, one output over 128 cycles,
after 16 cycles of settling). The planted fault `tests/faults/int1_dac_unit_shorted.patch` leaves one unit out of DAC
element 3's n side in int1's schematic and layout alike, a slip that LVS cannot see; the block
decks see it and the model's SNDR falls under 60 dB. It
is aimed at the project row sndr_nominal_tt, one model run at tt with the kit's nominal devices
(57.18 dB with the fault, `signoff sim` on 32f08c7 with the patch applied), where sndr would rerun all 20.

### Calibration logic

calsar has its own benches (`doc/logic.rst`): a self-checking Icarus bench around the
real-number replica over the whole RC range and with resets pulsed mid-search (205 cases),
which also fails when run rises before done and checks every trial's arm and read cycles, a
reset test that counts unknown outputs, and the stock OpenROAD flow on sky130hd with its slow
and fast corners and a 5% derate. The flow bench then runs the logic bench and the reset test
on its own routed netlist with the kit's functional cell models (project rows
logic_bench_gates and logic_reset_gates). With the detector unknown, the gates make the bit
under test unknown where RTL's `if` keeps it; those code bits (3832) are listed misses,
printed and not counted, and `doc/logic.rst` says what an unknown detector does in hardware.
The planted fault `tests/faults/calsar_kept_bit_inverted.patch` keeps each bit on the wrong
detector answer, and the logic bench catches it. Four slips of the calibration sequence (run
held high, run a cycle early, arm held through the decision, a hold a cycle short) are test
patches in `tests/cases/` that `tests/test_logic.py` requires the logic bench to fail.

`doc/datasheet.rst` gathers the figures over the four corners with their sources and plots.

### First integrator, extracted

`signoff run signoff/int1.toml` in the same CI run: zero DRC errors in the kit's KLayout deck
and Magic's rules, LVS match (104 devices and 57 nets after parallel devices are combined), 1746
fF of extracted capacitance (about 428 fF of it Magic's over-count inside the MIMs: 79.8 fF on
each C0, 5.9 fF on each bank unit, 35.8 / 9.5 / 4.9 fF on the op-amp's 20 / 10 / 7 µm MIMs),
and pm_int1 on the extraction:

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 76.0° | 75.1° | 78.8° | 69.0° |
| 15 | 69.9° | 68.6° | 73.2° | 62.9° |

### Warm-up

On the model, the project rows model_warmup_cold_to_hot and model_warmup_hot_to_cold (bench
model_warmup, in CI) calibrate with the block parameters at −40 C and convert with those at
125 C, and the reverse, at tt, with the circuit noise: 62.49 dB at code 6 and 64.61 dB at code 5 in the CI run above.
On transistors, `make warmup` (outside CI, `benches/warmup.py`, at the tt process, schematic
with int1 as signoff's own extraction, since `benches/outside.toml` takes no merged netlist)
calibrates at −40 C and converts at 125 C with that code held, and the reverse. The calsar
search runs as in the product, and a bench-side wrapper (`benches/warmup_hold.sv`) holds the
other run's code once done rises. Both conversions meet 60 dB. Calibrated cold and run hot it
reads 61.55 dB, under the 62 dB that the loop's gain, once centred (design review, TR1), is
expected to give; the RC error column carries Magic's MIM over-count.

| Run | Calibrated at | Code | RC error at calibration | Converted at | SNDR | Peak of v2 | DAC violations |
|---|---|---|---|---|---|---|---|
| 4e16a8d | −40 C | 7 | 4.09% | 125 C | 61.55 dB | 515 mV | 0 |
| 4e16a8d | 125 C | 5 | 3.91% | −40 C | 64.99 dB | 545 mV | 0 |
| 2c99947 | −40 C | 7 | 1.13% | 125 C | 61.81 dB | 524 mV | 0 |
| 2c99947 | 125 C | 5 | 0.32% | −40 C | 67.27 dB | 523 mV | 0 |

### Crossings

`make crossings` ran each block's shortest bench at the four crossings of the ranges, on
2c99947; `doc/crossings.rst` holds the table. The conversion met 60 dB at all four (62.8 to
65.4 dB). An earlier run of the table found code 15 at the first calibration at ss, 125 C with
low passives, because the op-amps' reset operating point latched low; a stronger reset-mode
bleed mended it, and the case is now the project row cal_hot_low_rc. The op-amp tail's
saturation margin at that crossing is 0.071 V against 0.1 V, and stands in `signoff/pending`.

### Simulator settings

`make tolerance` (`kazrc/tolerance.py`) holds the whole-IP decks' settings against a run at
reltol 1e-4 with a 0.5 ns step. The flash and DAC latches keep their power-up state until
calibration ends, and each run's operating point picks that state its own way, so every run
starts from output code 0, held by `.ic` while its operating point is found. Over the first 64
cycles after calibration at tt (schematic, int1 as its schematic, since it runs ngspice outside
signoff; run on f2a0e97, with op-amp 1's 20 µm fingers), v2 at every sampling instant stays
within 4.10 mV of the tight run up to the first differing output code (cycle 19), against a
5 mV limit. The settings kept are `set xtrtol=7`, `option gminsteps=0` and a 1 ns time step;
the tight run took 6.19 CPU minutes and the kept settings 1.45. In the same comparison on
06dfb70, before the redraw, the kept settings stayed within 4.05 mV, and at the former 0.5 ns
step within 0.99 mV.
reltol 2e-3 was dropped because in an earlier comparison on the first cut it moved the
calibration code from 6 to 5.

### Run time

The `.ci/run` of a clean clone of 881dce5 on 2026-12-22 took 30.4 minutes of wall time and
104.4 CPU minutes (user and system time of every process it waited for, from bash's `time`,
with an empty HOME) on this 8-core machine, with signoff running four one-thread simulations at
a time. `SIGNOFF_JOBS` in the Makefile follows `nproc` up to four, so a two-core machine runs
two at a time and each run keeps a core to itself; the CI was not run on two cores. The planted
faults, six of kazrc (216 s) and one of int1 (3 s), took 3.7 minutes of its wall time. Minutes
of each run of that CI, from its deck's or command's file time to its log's; each runs on one
thread, so with no more runs than cores that is about its CPU time:

| Configuration | Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|---|
| kazrc | tran | 4 | 9.24 to 10.70 | 40.4 |
| kazrc | agree | 4 | 3.66 to 4.12 | 15.6 |
| kazrc | model | 21 | 0.64 to 0.90 | 14.9 |
| kazrc | cal | 15 | 0.70 to 0.83 | 11.4 |
| kazrc | dynamics | 4 | 0.62 to 0.68 | 2.6 |
| kazrc | power | 1 | 2.49 | 2.5 |
| kazrc | quant | 4 | 0.57 to 0.63 | 2.4 |
| kazrc | dynamic_range | 1 | 1.56 | 1.6 |
| kazrc | flow | 1 | 1.47 | 1.5 |
| kazrc | model_warmup | 1 | 1.28 | 1.3 |
| kazrc | startup | 5 | 0.10 to 0.12 | 0.6 |
| kazrc | codes | 4 | 0.06 to 0.09 | 0.3 |
| kazrc | jitter | 1 | 0.24 | 0.2 |
| int1 | loop1 | 8 | 0.01 to 0.04 | 0.2 |
| kazrc | loop1, loop2, headroom, noise, logic, reset | 26 | under 0.02 | 0.3 |
| kazrc | planted faults, all six (wall time of the check) | | | 3.6 |

No simulation ran for more than 10.7 minutes. pytest (1.8 minutes), the netlists, the model's build,
the layout, `signoff extract` and int1's DRC, LVS and extraction make up the rest. The planted
faults run after the rows; the slowest, the model's late DAC delay, rebuilds the model and
reruns the dynamics bench at four corners (3.2 minutes).

The clean-clone CI of a15b278 took 219 CPU minutes and 79.3 minutes of wall time, with the tran
runs at 16.9 to 20.0 minutes each. What changed since:

- The DAC fault reran all 20 model runs (about 25 CPU minutes); it is now aimed at
  sndr_nominal_tt, one run.
- The flash ramp of the block decks, half of each model run's decks, is twice as steep:
  17.3 CPU seconds in place of 34.5 at tt.
- int1 runs as `signoff extract`'s netlist with each transistor's fingers merged (105
  transistors into 33): 21% off the cal bench and 12% off the power bench on the same runs.
- The same circuits ran faster on this machine than in that run: a tran run at ss_hot took
  12.1 minutes alone on one core before the merge (`signoff sim` on 32f08c7), where it took
  about 18 in a15b278's CI. A run's CPU time depends on what else the machine is doing, so
  these figures carry that spread.

The model, dynamics, dynamic-range, start-up and logic-on-gates benches added here cost about
9 CPU minutes of the 98.4 of 6ccca69's CI, two of their faults included.

## First integrator layout

int1 is drawn by `layout/int1.tcl`, a Magic script on the kit's tech. The unit devices come
from the kit's device generators and the wiring is painted by the script; `make layout` writes
`build/layout/int1.gds`. The cell is int1 itself, 136.9 × 339.1 µm (46,428 µm²), with every port of
`spice/int1.spice` labelled on metal in the top cell. The loop break ports (amp_p, amp_n apart
from outp, outn, and cms apart from cmg) are joined by the level above.

- Input and DAC resistors: 18 columns by 7 rows of Rin-type units (1.41 × 42.2 µm). Each DAC
  column is one R_u of seven units in series, and the dp and dn columns of each DAC element
  are mirrored about the centre, so every element has its centroid in the middle of the array.
  Rin p and n take the middle row of the two centre columns. The other 12 places of those
  columns and the two outer columns are shorted dummies on vss. The dummies above Rin reach
  vss on a metal3 line over the top pads, so no metal lies over a matched body.
- Resonator resistors: 9 + 9 narrow units (0.35 × 62.93 µm), three folded columns of three per
  side, with a dummy column at each end.
- Capacitors: each side's C0 and its 15 bank units share one metal3 bottom plate (the output),
  two rows of units above C0 and two below. Each bit's units are paired with their point
  mirror about C0's centre, and the spare place of bit 0 holds a shorted dummy. The n side
  mirrors the p side about the centre line, where both summing nodes run down on metal4.
- Switches: the bank and reset switches of both sides in one row under the capacitors, with
  the code and reset lines across.
- Op-amp: every finger but the bleeds' is 20 µm wide. Each bleed is four 8/0.25 µm devices in
  series, the W/L and short-channel threshold of one 2/0.25 at 16 times its gate area, so its
  flicker noise is under 1% of the input noise power (9 to 17% before). The input
  pair, the p-channel loads and the output devices are drawn as two instances each, placed so
  that both devices of a pair have their centroid on the row's centre (M1 halves at ±17 and
  ±13 µm, M3 with 2 fingers at 10 µm against 1 at 20 µm, M5 with 4 fingers at 24 µm against 3
  at 32 µm). The error pair and its diodes are still side by side. The rows are
  a p-channel row in one n-well, the input and error pairs, the tail row, and the output sinks
  split in halves and cross-coupled over two rows. The p-channel row and the input row have a
  tap above them as well as below. The Miller capacitors sit above the rows and the CM sense
  network below.

The results of `signoff run signoff/int1.toml` are under Results. In `signoff/kazrc.toml` int1
runs as its extraction in every bench that holds it, with no estimated wire loads. That netlist
is `signoff extract`'s, with the fingers of each transistor merged into one device of nf
fingers as the schematic gives them (`kazrc/fingers.py`, 105 transistors into 33; every
capacitor and resistor kept), because each extracted device costs a model evaluation at every
time step. On the same runs the merge took the cal bench at tt from 69.5 to 55.0 CPU seconds
and the power bench from 167 to 147 seconds, with rc_cal unchanged to four digits (2.549%) and
power within 0.01%. `signoff extract` refuses a layout that LVS fails, so the planted fault
`tests/faults/dac_unit_wrong_sum.patch`, which lands the dp6 column on sump and which LVS
catches, rebuilds only the GDS.

`tests/test_centroids.py` reads `build/layout/int1.gds`, finds each matched group from the drawn
connectivity (the input resistors, each DAC element's p and n units, each bank bit about C0, the
op-amp's input pair, loads and output devices) and fails a centroid more than a tenth of a unit
pitch off its array's centre, and any difference in the metal over the matched resistor bodies.
A translated DAC column order (`tests/cases/int1_columns_translated.patch`) must fail it.

`doc/int1_layout.png` is the GDS that `make layout` writes, drawn by `make doc/int1_layout.png`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine: only a run whose
last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog,
Verilator (5.046 here), xschem, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

    make main     # the whole IP converting a -3 dBFS, 1.9 MHz sine at tt on transistors: SNDR and build/spectrum.png
    make check    # install, build, pytest, signoff run on every configuration, then signoff/pending
    make model    # the real-number model at nominal values converting -3 dBFS for 65536 cycles, in seconds: SNDR and build/model_spectrum.png

`make check` is what `.ci/run` calls. Both install the Python packages of `requirements.txt`
first (cocotb among them). `make main` takes 9 to 16 CPU minutes and says so before it starts.
On a fresh clone of 44a2a08 with an empty HOME it installed, built, drew and extracted int1
and printed `sndr_db = 62.40` at tt (the CI's figure) in 8.4 minutes, with its spectrum in
`build/spectrum.png`; on 73e34d2, before the merged netlist, it printed 65.30 dB in 15.5
minutes.
Outside CI, `make warmup`, `make crossings` and `make tolerance` run the warm-up, crossing and
simulator-setting comparisons above, `make logic-test` and `make flow` run calsar's benches and
flow into `build/`, and `make layout` draws int1 into `build/layout/`. The flow needs
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and Yosys.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: opamp, bias, capbank, strongarm, strongarm_det, ladder, dacunit, clkbuf, replica |
| spice/ | hand-written upper levels: int1, int2, quantizer, dac, caldet, kazrc |
| layout/ | the Magic script that draws int1, and the script of its picture |
| rtl/ | calsar.sv |
| flow/ | calsar's configuration, constraints and timing script for the stock OpenROAD flow |
| model/ | the real-number model: loop, replica and top in SystemVerilog, and the cocotb bench that drives it (doc/model.rst) |
| benches/ | ngspice decks and their post scripts, the block decks of the model (blocks/), the command benches (model, model_warmup, agree, jitter, logic, flow) with calsar's testbenches, and the warm-up and crossing runs with their configuration (outside.toml) |
| kazrc/ | loop and jitter analysis, SNDR, RC and invariant measurement, sinc2, bench stimulus, the model's runner and block parameters, the agreement, logic and flow report readers |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the locked limits, the sign-off configurations and the pending list |
| doc/ | datasheet, model, block parameters, logic, loop, crossings, design review, design failures, plots and their script (plots.py) |
