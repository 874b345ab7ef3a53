* an extracted integrator side in the layout extractor's form, written for the tests
.subckt int1 inp inn sump outn code0 code1 code2 code3 vss
X4 inp sump vss sky130_fd_pr__res_high_po_1p41 l=42.2
X7 sump net_3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
X10 sump outn sky130_fd_pr__cap_mim_m3_1 l=29.55 w=29.55
X11 sw0 outn sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X12 sw1 outn sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X13 outn sw1 sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X14 sw2 outn sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X15 sw3 outn sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X16 outn outn sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X20 sump code0 sw0 vss sky130_fd_pr__nfet_03v3_nvt ad=0.4 pd=3.5 as=0.4 ps=3.5
+ w=1.5 l=0.5
X21 sw1 code1 sump vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5
X22 sump code2 sw2 vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5
X23 sw3 code3 sump vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.5
Cw0 sump outn 1e-15
.ends int1
