v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=clk}
C {iopin.sym} -250 -680 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -250 -640 0 0 {name=p4 lab=vrefn}
C {opin.sym} -250 -600 0 0 {name=p5 lab=outp}
C {opin.sym} -250 -560 0 0 {name=p6 lab=outn}
C {opin.sym} -250 -520 0 0 {name=p7 lab=dq}
C {iopin.sym} -250 -480 0 0 {name=p8 lab=vdd}
C {iopin.sym} -250 -440 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {local clock inverse} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=d}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {input gate, open while clk is low} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=a}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M4p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M5n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {weak keeper} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M5p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=fb}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=a}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=fb}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {feedback gate, closed while clk is high} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 260 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 240 260 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 280 290 0 0 {name=l39 lab=a}
C {lab_pin.sym} 280 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=on}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {switch gate drivers, 40 ps edges into 30 fF} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M8p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=on}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M9n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l49 lab=off}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=on}
C {lab_pin.sym} 540 550 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=M9p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=on}
C {lab_pin.sym} 800 550 0 0 {name=l55 lab=off}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M10n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l57 lab=dq}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 1060 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vss}
T {dq buffer, keeps the output load off the switch gates} 980 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=M10p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 1320 550 0 0 {name=l63 lab=dq}
C {lab_pin.sym} 1320 520 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 780 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=vrefp}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=on}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
T {native, 8/0.5: R_on at 1.15 V 351 Ohm at ss_cold to 578 Ohm at ss_hot (quant bench), against 1% of R_u, 700 Ohm} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 260 780 0 0 {name=M12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l69 lab=vrefn}
C {lab_pin.sym} 240 780 0 0 {name=l70 lab=off}
C {lab_pin.sym} 280 810 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 280 780 0 0 {name=l72 lab=vss}
T {same size on every switch, so the charge injection is balanced} 200 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 780 0 0 {name=M13 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l73 lab=vrefn}
C {lab_pin.sym} 500 780 0 0 {name=l74 lab=on}
C {lab_pin.sym} 540 810 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 540 780 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 780 780 0 0 {name=M14 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l77 lab=vrefp}
C {lab_pin.sym} 760 780 0 0 {name=l78 lab=off}
C {lab_pin.sym} 800 810 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 800 780 0 0 {name=l80 lab=vss}
C {capa.sym} 0 1040 0 0 {name=C1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 1010 0 0 {name=l81 lab=a}
C {lab_pin.sym} 0 1070 0 0 {name=l82 lab=vss}
C {capa.sym} 260 1040 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 260 1010 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 260 1070 0 0 {name=l84 lab=vss}
C {capa.sym} 520 1040 0 0 {name=C3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 520 1010 0 0 {name=l85 lab=on}
C {lab_pin.sym} 520 1070 0 0 {name=l86 lab=vss}
C {capa.sym} 780 1040 0 0 {name=C4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 780 1010 0 0 {name=l87 lab=off}
C {lab_pin.sym} 780 1070 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 1040 0 0 {name=C5 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1040 1010 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1040 1070 0 0 {name=l90 lab=vss}
C {capa.sym} 1300 1040 0 0 {name=C6 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1300 1010 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 1300 1070 0 0 {name=l92 lab=vss}
