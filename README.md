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

Figures from the `signoff run signoff/kazrc.toml` of `.ci/run` on a clean clone, on
2026-12-20, all from the schematic (xschem netlists with junction areas and estimated wire
loads; no block is drawn yet). Each row is judged at the corners of the specification's
limits: tt (1.8 V, 27 C), ss_cold (1.71 V, −40 C, low R and C), ss_hot (1.71 V, 125 C, high R
and C) and ff_hot (1.89 V, 125 C, low R and C). A transient carries no device noise.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| conversion_tt, conversion: SNDR, −3 dBFS, 1.9 MHz, 5 ps jitter | ≥ 60 dB | 62.9 | 65.9 | 65.9 | 62.5 | tran |
| dac_nrz: DAC violations | 0 | 0 | 0 | 0 | 0 | tran |
| peak of v2 between samples (printed) | | 556 mV | 576 mV | 587 mV | 573 mV | tran |
| rc_cal: passive RC error after calibration | ≤ 8% | 0.85% | 1.83% | 4.18% | 0.94% | cal |
| RC error before calibration, at code 6 (printed) | | 0.85% | 28.2% | 33.9% | 20.8% | cal |
| code found / code the passive RC calls for | | 6 / 6 | 15 / 15 | 0 / 1 | 12 / 12 | cal |
| rc_cal_mismatch: worst of 10 samples at tt | ≤ 8% | 3.19% | | | | cal |
| cal_cycles | ≤ 128 | 68 | 68 | 68 | 68 | cal |
| code_frozen: code changes after done | 0 | 0 | 0 | 0 | 0 | cal |
| unknown levels at calsar's inputs (printed) | | 0 | 0 | 0 | 0 | cal |
| cal_monotonic | 1 | 1 | 1 | 1 | 1 | codes |
| noise, at 125 C, .noise estimate | ≤ 70 µVrms | 50.5 | 47.3 | 53.8 | 46.9 | noise |
| pm_int1, codes 0 / 15 | ≥ 55° | 85.9 / 80.0 | 84.4 / 78.3 | 91.3 / 86.1 | 81.0 / 75.4 | loop1 |
| pm_cmfb1, codes 0 / 15 | ≥ 45° | 68.1 / 67.6 | 66.1 / 65.6 | 73.0 / 72.3 | 58.7 / 58.3 | loop1 |
| pm_int2, codes 0 / 15 | ≥ 55° | 75.8 / 72.7 | 74.1 / 70.9 | 79.4 / 76.4 | 72.7 / 69.4 | loop2 |
| pm_cmfb2, codes 0 / 15 | ≥ 45° | 72.6 / 72.4 | 71.8 / 71.5 | 82.6 / 82.4 | 68.7 / 68.6 | loop2 |
| startup: settling after a 1 µs and a 100 µs ramp | ≤ 2 µs | 0 | 0.0001 | 0 | 0 | startup |
| bias current at the end of start-up (printed) | 25 to 100 µA | 55.6 | 57.1 | 57.5 | 80.1 | startup |
| power, converting | ≤ 8 mW | 5.99 mW (5.84 supply, 0.16 references) | | | | power |
| jitter_psi: ψ eigen against impulse sum | ≤ 0.1% | 1e-14 % | | | | jitter (analysis) |

The common-mode margins come from the response to the vcm reference, T = H/(1 − H), because
the CMFB loop closes inside the op-amp cell, out of reach of a probe at its pins. In a work
copy with a Tian probe inside the op-amp the margin read 6 to 15° lower (52.9° at ss_hot for
int1 at code 0), which still meets 45°. The op-amp's own DC gain is 47 dB loaded and 49.3 dB
unloaded at ff_hot, under the plan's 50 dB.

A 1024-cycle record of second-order shaped noise scatters by about 1.5 dB rms around its
mean SNDR (20 behavioural records at this loop: 66.3 ± 1.4 dB), so one transistor record
carries that uncertainty.

`doc/spectrum_tt.png` is the output spectrum of the tt record of that run, written by
`benches/tran_post.py` (schematic, transistors, Hann window over the raw record, so the
tone's own skirt shows beside it).

Rows on the model (sndr, agreement, jitter_prediction and the stretch rows) and the logic rows
are not built yet; they stand in `signoff/pending`.

### Run time

Before the record length was fixed, a 64-cycle slice of the whole IP converting after
calibration was timed: 112 CPU s at tt and 104 CPU s at ss (1.71 V, −40 C, nominal R and C),
about 1.7 s a cycle, on one core while five other runs shared the machine. The record is 1024
cycles after calibration and 64 settling cycles. CPU minutes per run in the CI run (one core
each, eight at a time):

| Bench | Runs | Minutes a run | minutes set |
|---|---|---|---|
| tran | 4 corners | 36.4 to 42.3 | 85 |
| power | tt | 9.2 | 20 |
| cal | 4 corners and 10 mismatch samples at tt | 5.9 to 7.7 | 16 |
| startup | 4 corners, two ramps each | 0.5 to 0.7 | 2 |
| codes | 4 corners | 0.1 to 0.4 | 1 |
| loop1, loop2 | 4 corners at codes 0 and 15 | about 0.2 | 1 |
| noise | 4 corners at 125 C | about 0.2 | 1 |
| jitter | once | about 0.1 | 1 |
| planted fault (cal at 4 corners) | 4 | 7.3 in all | |

The whole CI run took 59.5 minutes of wall time and 288 CPU minutes on eight cores. That is
over the 30-minute aim and the 200 CPU minutes that would keep a two-core machine inside two
hours, because each whole-IP cycle costs about 1.7 s in ngspice with the kit's models.


## First integrator layout

int1 is drawn by `layout/int1.tcl`, a Magic script on the kit's tech. The unit devices come
from the kit's device generators and the wiring is painted by the script; `make layout` writes
`build/layout/int1.gds`. The cell is int1 itself, 138.9 × 339.1 µm (47,107 µm²), with every port of
`spice/int1.spice` labelled on metal in the top cell. The loop break ports (amp_p, amp_n apart
from outp, outn, and cms apart from cmg) are joined by the level above.

- Input and DAC resistors: 18 columns by 7 rows of Rin-type units (1.41 × 42.2 µm). Each DAC
  column is one R_u of seven units in series, and the dp and dn columns of each DAC element
  are mirrored about the centre, so every element has its centroid in the middle of the array.
  Rin p and n take the middle row of the two centre columns. The other 12 places of those
  columns and the two outer columns are shorted dummies on vss.
- Resonator resistors: 9 + 9 narrow units (0.35 × 62.93 µm), three folded columns of three per
  side, with a dummy column at each end.
- Capacitors: each side's C0 and its 15 bank units share one metal3 bottom plate (the output),
  two rows of units above C0 and two below. Each bit's units are paired with their point
  mirror about C0's centre, and the spare place of bit 0 holds a shorted dummy. The n side
  mirrors the p side about the centre line, where both summing nodes run down on metal4.
- Switches: the bank and reset switches of both sides in one row under the capacitors, with
  the code and reset lines across.
- Op-amp: a p-channel row in one n-well, the input and error pairs, the tail row, and the output
  sinks split in halves and cross-coupled over two rows. The Miller capacitors sit above the
  rows and the CM sense network below.

The results of `signoff run signoff/int1.toml` are under Results. In `signoff/kazrc.toml` int1
runs as its extraction in every bench that holds it, with no estimated wire loads. The planted
fault `tests/faults/dac_unit_wrong_sum.patch` lands the dp6 column on sump, and LVS catches it.

`doc/int1_layout.png` is the GDS that `make layout` writes, drawn by `make doc/int1_layout.png`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine: only a run whose
last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog,
xschem, Magic, netgen and KLayout, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

    make main     # the whole IP converting a -3 dBFS, 1.9 MHz sine at tt on transistors: SNDR and build/spectrum.png
    make check    # install, build, pytest, signoff run on every configuration, then signoff/pending

`make check` is what `.ci/run` calls. Both install the Python packages of `requirements.txt`
first. `make main` takes about 25 CPU minutes. Outside CI, `make warmup`, `make crossings` and
`make tolerance` run the warm-up, crossing and simulator-setting comparisons above, and `make
layout` draws int1 into `build/layout/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: opamp, bias, capbank, strongarm, strongarm_det, ladder, dacunit, clkbuf, replica |
| spice/ | hand-written upper levels: int1, int2, quantizer, dac, caldet, kazrc |
| layout/ | the Magic script that draws int1, and the script of its picture |
| rtl/ | calsar.sv |
| benches/ | ngspice decks, their post scripts, the jitter command bench, and the warm-up and crossing runs with their configuration (outside.toml) |
| kazrc/ | loop and jitter analysis, SNDR, RC and invariant measurement, sinc2, bench stimulus |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the locked limits, the sign-off configurations and the pending list |
| doc/ | design review table, design failures, plots |
