* caldet: replica RC, its capacitor bank and the detector comparator

.subckt caldet clk arm read vrefp vcm code0 code1 code2 code3 det detb vdd vss

* REPLICA
xrep clk arm read vrefp node detclk vdd vss replica

* C_REP BANK
* The bank returns to vrefp, not vss: the native switches then see 1.15 V of source against a
* grounded gate and stay off, and the charging current closes its loop at the vrefp pin.
* The fixed part is C0 less the node's own parasitics (detector gate, switch junctions,
* resistor body), set so that the read trips half a code step above the nominal RC.
xc0 vrefp node sky130_fd_pr__cap_mim_m3_1 W=28.15 L=28.15 MF=1 m=1
xbank node vrefp code0 code1 code2 code3 vss capbank

* DETECTOR REFERENCE
* The detector's kick on the 40 kOhm replica node is a large offset against a stiff vcm.
* Its reference copy is given a similar capacitance behind a Rin-type unit, so that the
* kick lands on both inputs alike; 24 ns lets it recover between trials.
xrf vcm dref vss sky130_fd_pr__res_high_po W=1.41 L=42.2
xcf dref vss sky130_fd_pr__cap_mim_m3_1 W=34.6 L=34.6 MF=1 m=1

* DETECTOR
* Both reference inputs sit on the midpoint, so the pair compares node against dref alone.
xdet detclk node dref vcm vcm det detb vdd vss strongarm_det

.ends caldet
