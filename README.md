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
 vinp,vinn --Rin--+                       +--R2---+
  (50 ohm)        +-[op-amp 1]-- v1 ------+       +-[op-amp 2]-- v2 --> quantizer: 7 StrongARM + NOR latch,
 DAC --R_u x7 ----+  C1 bank, reset sw   DAC -Ru2 x7  C2 bank + Rz, reset sw      14R ladder, rising edge
   ^                                                                               |
   +---- 7 DAC units: latch (transparent while clk low) + native switches <--------+
                       | falling edge: dout[6:0]
 replica: 4 Rin units + C_rep bank to vrefp, release latch --> detector StrongARM vs filtered midpoint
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

The loop filter is L(s) = k2/(sTs)² + k1/(sTs) + k0 with the DAC pulse delayed by about 0.52 Ts.
The direct path k0 is built into the second integrator by Rz in series with the C2 bank and a
second set of DAC resistors, which allows only loops with k1² ≥ 4·k0·k2. The NTF is synthesised
under that constraint (`kazrc/loop.py`) at an out-of-band gain of 2.05:

| | value |
|---|---|
| k0, k1, k2 | 0.624, 1.312, 0.689 |
| ideal SQNR at −3 dBFS, 2 MHz | 64.5 dB |
| Rin, C1 nominal | 10 kΩ, 2.45 pF |
| R2, Rz, Ru2 | 3.78 kΩ, 4.65 kΩ, 52.1 kΩ |
| box held (−3 dBFS without overload, recovery from 0 dBFS in 100 cycles) | α 0.80 to 1.10, delay 0.47 to 0.60 Ts |
| ψ (eigen-decomposition against impulse-response sum) | 3.986, error below 1e-12 % |
| jitter-limited SNR at −3 dBFS, 5 / 20 / 200 ps | 87.2 / 75.2 / 55.2 dB |

A gain of 2.5 would give 66.9 dB but overloads the quantizer at α 1.10 and 0.60 Ts
(doc/failures.rst). `doc/jitter_terms.png` (made by `python3 -m kazrc.jitter`, from the analysis)
shows the signal and loop jitter terms against the clock rate and the level count.

## Calibration

After rst_n rises, calsar tests the code bits MSB first. Each trial holds C_rep at vss, arms the
release on a falling edge so that a latch opens the reset switch on the next rising edge, lets the
node charge towards vrefp through four Rin-type units for 12 cycles, clocks the detector on that
edge only, and takes its answer one edge later. The threshold (the ladder midpoint, 0.900 V) sits
half a code step above the nominal RC. A trial takes 17 cycles and done rises 67 cycles after
reset is released. The flash and DAC clocks are gated off until then, so the detector's
reference is not disturbed by the flash.

## Results

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command installed on this machine: only a run whose
last line is SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, Icarus Verilog,
xschem and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

    make main     # the whole IP converting a -3 dBFS, 1.9 MHz sine at tt on transistors: SNDR and build/spectrum.png
    make check    # install, build, pytest, signoff run on every configuration, then signoff/pending

`make check` is what `.ci/run` calls. Both install the Python packages of `requirements.txt` first.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: opamp, bias, capbank, strongarm, strongarm_det, ladder, dacunit, clkbuf, replica |
| spice/ | hand-written upper levels: int1, int2, quantizer, dac, caldet, kazrc |
| rtl/ | calsar.sv |
| benches/ | ngspice decks, their post scripts and the jitter command bench |
| kazrc/ | loop and jitter analysis, SNDR, RC and invariant measurement, sinc2, bench stimulus |
| tests/ | pytest tests, test inputs (cases/) and planted faults (faults/) |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review table, design failures, plots |
