* caldet: replica RC, its capacitor bank and the detector comparator

.subckt caldet clk arm read vrefp vrefn vcm code0 code1 code2 code3 det detb vdd vss

* REPLICA AND ITS BANK
* The replica holds the switched part of C_rep, returned to vrefp, so the charging current
* closes its loop at the vrefp pin. Its off plates are held at vrefn with the node.
xrep clk arm read vrefp node detclk vdd vss code0 code1 code2 code3 vrefn replica

* C_REP FIXED PART
* C0 less the node's own parasitics (detector gate, switch junctions, resistor body),
* set so that the read trips half a code step above the nominal RC.
xc0 vrefp node sky130_fd_pr__cap_mim_m3_1 W=28.15 L=28.15 MF=1 m=1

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
