Crossings
=========

Each block's shortest bench was run once at the corners where the specification's ranges
cross, outside CI, by ``make crossings`` (``benches/crossings.py`` on the configuration
``benches/outside.toml``, whose corners these are). Every figure is from the schematic, with
int1 as its extracted layout, on 2026-12-21, run on 2c99947 (op-amp 1 drawn with 20 µm fingers,
the stronger reset-mode bleed in place). The raw table is ``build/crossings/results.txt``.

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
SNDR, −3 dBFS, 1.9 MHz (tran)               ≥ 60 dB   63.90               62.78                64.19             65.40
DAC violations (tran)                       0         0                   0                    0                 0
peak of v2 (tran)                                     569 mV              522 mV               533 mV            563 mV
pm_int1, codes 0 / 15 (loop1)               ≥ 55°     85.4 / 79.0         75.5 / 69.6          71.5 / 65.6       83.3 / 76.8
pm_cmfb1, codes 0 / 15 (loop1)              ≥ 45°     76.5 / 76.1         61.7 / 61.5          53.5 / 53.1       74.0 / 73.7
pm_int2, codes 0 / 15 (loop2)               ≥ 55°     71.3 / 68.7         63.9 / 61.2          60.7 / 57.9       70.2 / 67.6
pm_cmfb2, codes 0 / 15 (loop2)              ≥ 45°     79.8 / 79.6         64.6 / 64.4          58.4 / 58.2       77.1 / 77.0
op-amp saturation margin (headroom)         ≥ 0.1 V   0.145               0.150                **0.071**         0.191
op-amp GBW (headroom)                       ≥ 300     339 MHz             372 MHz              488 MHz           341 MHz
op-amp 2 swing margin (headroom)            ≥ 0 V     0.234               0.024                0.024             0.395
noise at the corner's temperature (noise)   ≤ 70 µV   41.3                54.5                 50.9              41.9
start-up settling (startup)                 ≤ 2 µs    0                   0                    0                 0
bias current at the end of start-up                   40.8 µA             65.2 µA              81.4 µA           40.9 µA
cal_monotonic (codes)                       1         1                   1                    1                 1
flash bubbles (quant)                       0         0                   0                    0                 0
worst flash threshold error (quant)         ≤ 35.7    15.5 mV             21.3 mV              19.6 mV           21.0 mV
code found / expected (cal)                           2 / 2               4 / 5                12 / 12           1 / 2
RC error after calibration (cal)            ≤ 8%      0.27%               4.27%                0.89%             4.15%
cal cycles (cal)                            ≤ 128     68                  68                   68                68
==========================================  ========  ==================  ===================  ================  ==================

Every block works at every crossing, and the conversion holds 60 dB at all four. One figure
misses, the op-amp tail's saturation margin at ss_hot_rc_low (slow transistors at 125 C against
low resistors and capacitors). A second miss of the first run of this table is mended.

Misses
------

- **Op-amp tail at ss_hot_rc_low.** The constant-gm bias gives 81 µA with low resistors at
  125 C, against 56 µA at tt, so the tails' Vdsat grows. The headroom bench, which prints
  every current source's margin, reads 0.071 V on the tail MT and 0.097 V on the error
  amplifier's tail ME0 of both op-amps, against the 0.1 V rule. It is listed in
  ``signoff/pending`` (``crossing_tail_headroom``).

  Two more attempts lowered the whole NMOS mirror's overdrive, on the schematic (headroom,
  loop1 and loop2 at this crossing and at ff_hot, ``signoff sim --schematic`` on 0e903e1
  with the op-amp cell changed in a copy):

  - Every mirror device twice as wide at the same length (MB0 40/1, MT 240/1, ME0 80/1,
    M6 400/1, the bleeds 4/0.25), so every current stays. MT reads 0.121 V and ME0
    0.148 V here, but pm_int2 at ff_hot, code 15, falls from 56.9° to 54.8° against 55°,
    because M6's drain doubles the load on op-amp 2's outputs.
  - The same with M6 kept at 200 µm and shortened to 0.5 µm. M6 no longer matches MB0's
    length, and pm_int2 falls to 53.1° here and at ff_hot, the loaded gain to 42.0 dB and
    the ff_hot margin to 0.094 V.

  Neither was kept, because each moves the miss onto pm_int2.
- **First calibration at ss_hot_rc_low (mended).** In the first run of this table, before the
  bleed change below, the cal bench found code 15 where 12 was expected (RC error 9.97%). The
  bench starts from ngspice's operating point with the integrators in reset. At this corner
  that point had both op-amps latched with their outputs near 0.24 V: the reset switches tie
  each summing node to an output, so the input pair is off, and the 5 µA bleed on the
  first-stage nodes did not pull them low enough against the loads' leakage at 125 C to turn
  the output devices on. Through the CM sense attenuator to vcm, the latched outputs pulled the
  ladder midpoint, and with it the detector's reference, from 0.900 to 0.859 V, so every trial
  kept its bit. The calibration after the rst_n pulse found 12. The bleed devices were
  shortened from L 1 to 0.25 µm (about 20 µA) in the schematic and the drawn int1, and the
  first calibration at this corner now finds 12 (the table above). The case is kept as the
  project row ``cal_hot_low_rc`` (rc_cal at ss_cold's process, supply and passives at 125 C).
