Crossings
=========

Each block's shortest bench was run once at the corners where the specification's ranges
cross, outside CI, by ``make crossings`` (``benches/crossings.py`` on the configuration
``benches/outside.toml``, whose corners these are). Every figure is from the schematic, with
int1 as its extracted layout, on 2026-12-21. The raw table is ``build/crossings/results.txt``.

======================  =========  =====  ======  ========================
Corner                  Process    vdd    temp    res, cap
======================  =========  =====  ======  ========================
ss_cold_rc_high         ss         1.71   −40 C   high, high
ff_hot_low_supply       ff         1.71   125 C   typical
ss_hot_rc_low           ss         1.71   125 C   low, low
ff_cold_rc_high         ff         1.89   −40 C   high, high
======================  =========  =====  ======  ========================

Results
-------

==========================================  ========  ==================  ===================  ================  ==================
Figure (bench)                              Limit     ss_cold_rc_high     ff_hot_low_supply    ss_hot_rc_low     ff_cold_rc_high
==========================================  ========  ==================  ===================  ================  ==================
SNDR, −3 dBFS, 1.9 MHz (tran)               ≥ 60 dB   64.70               63.24                61.11             62.53
DAC violations (tran)                       0         0                   0                    0                 0
peak of v2 (tran)                                     548 mV              526 mV               511 mV            565 mV
pm_int1, codes 0 / 15 (loop1)               ≥ 55°     84.9 / 78.6         75.1 / 69.2          70.8 / 64.8       82.6 / 76.3
pm_cmfb1, codes 0 / 15 (loop1)              ≥ 45°     74.0 / 73.7         60.6 / 60.4          51.3 / 51.0       71.8 / 71.6
pm_int2, codes 0 / 15 (loop2)               ≥ 55°     70.5 / 67.9         63.6 / 60.9          60.1 / 57.3       69.5 / 66.9
pm_cmfb2, codes 0 / 15 (loop2)              ≥ 45°     77.7 / 77.6         63.6 / 63.5          56.5 / 56.4       75.4 / 75.3
op-amp saturation margin (headroom)         ≥ 0.1 V   0.142               0.150                **0.070**         0.189
op-amp GBW (headroom)                       ≥ 300     332 MHz             365 MHz              479 MHz           336 MHz
op-amp 2 swing margin (headroom)            ≥ 0 V     0.228               0.034                0.026             0.393
noise at the corner's temperature (noise)   ≤ 70 µV   40.2                51.2                 47.7              40.0
start-up settling (startup)                 ≤ 2 µs    0                   0                    0                 0
bias current at the end of start-up                   40.8 µA             65.2 µA              81.4 µA           40.9 µA
cal_monotonic (codes)                       1         1                   1                    1                 1
flash bubbles (quant)                       0         0                   0                    0                 0
worst flash threshold error (quant)         ≤ 35.7    15.5 mV             21.3 mV              19.6 mV           21.0 mV
code found / expected (cal)                           2 / 2               4 / 5                **15** / 12       1 / 2
RC error after calibration (cal)            ≤ 8%      0.27%               4.27%                **9.97%**         4.15%
cal cycles (cal)                            ≤ 128     68                  68                   68                68
==========================================  ========  ==================  ===================  ================  ==================

Every block works at every crossing, and the conversion holds 60 dB at all four. Two figures
miss, both at ss_hot_rc_low (slow transistors at 125 C against low resistors and capacitors).

Misses
------

- **First calibration at ss_hot_rc_low.** The cal bench starts from ngspice's operating point
  with the integrators in reset. At this corner that point had both op-amps latched with their
  outputs near 0.24 V: the reset switches tie each summing node to an output, so the input pair
  is off, and the 5 µA bleed on the first-stage nodes did not pull them low enough against the
  loads' leakage at 125 C to turn the output devices on. Through the CM sense attenuator to
  vcm, the latched outputs pulled the ladder midpoint, and with it the detector's reference,
  from 0.900 to 0.859 V, so every trial kept its bit and the code was 15. The calibration after
  the rst_n pulse found 12, the expected code. The bleed devices were shortened from L 1 to
  0.25 µm (about 20 µA) in the schematic and the drawn int1, and the first calibration at this
  corner then finds 12 (RC error 0.89%, ``signoff sim benches/outside.toml cal --corner
  ss_hot_rc_low``). The case is kept as the project row ``cal_hot_low_rc`` (rc_cal at
  ss_cold's process, supply and passives at 125 C). The table above is from before the fix.
- **Op-amp tail at ss_hot_rc_low.** The constant-gm bias gives 81 µA with low resistors at
  125 C, against 56 µA at tt, so the tail's Vdsat grows and its margin falls to 0.070 V
  against the 0.1 V rule. It is listed in ``signoff/pending`` (``crossing_tail_headroom``).
