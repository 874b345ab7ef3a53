v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -680 0 0 {name=p1 lab=clkin}
C {ipin.sym} -400 -640 0 0 {name=p2 lab=en}
C {opin.sym} -250 -600 0 0 {name=p3 lab=clkq}
C {opin.sym} -250 -560 0 0 {name=p4 lab=clkd}
C {opin.sym} -250 -520 0 0 {name=p5 lab=clkl}
C {iopin.sym} -250 -480 0 0 {name=p6 lab=vdd}
C {iopin.sym} -250 -440 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkin}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small input load} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M1p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clkin}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=c1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {drives three branches} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M2p L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3n1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=q1}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=m3x}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {comparator branch, 7 clocks of about 8 fF and 40 fF wire; en moves only while clk is low, so no edge is cut} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=M3n2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l21 lab=m3x}
C {lab_pin.sym} 240 260 0 0 {name=l22 lab=en}
C {lab_pin.sym} 280 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M3p1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l26 lab=c2}
C {lab_pin.sym} 540 290 0 0 {name=l27 lab=q1}
C {lab_pin.sym} 540 260 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=M3p2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l30 lab=en}
C {lab_pin.sym} 800 290 0 0 {name=l31 lab=q1}
C {lab_pin.sym} 800 260 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M4n L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=clkq}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=q1}
C {lab_pin.sym} 1060 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=vss}
T {70 ps edges at ss_cold} 980 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=M4p L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 1320 290 0 0 {name=l39 lab=clkq}
C {lab_pin.sym} 1320 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=M5n1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 1540 260 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 1580 290 0 0 {name=l43 lab=m5x}
C {lab_pin.sym} 1580 260 0 0 {name=l44 lab=vss}
T {DAC latch branch, 7 latches of about 3 fF and 30 fF wire} 1500 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 260 0 0 {name=M5n2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l45 lab=m5x}
C {lab_pin.sym} 1800 260 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1840 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1840 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M5p1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=c2}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M5p2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l54 lab=en}
C {lab_pin.sym} 280 550 0 0 {name=l55 lab=d1}
C {lab_pin.sym} 280 520 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=M6n L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l57 lab=clkd}
C {lab_pin.sym} 500 520 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 540 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=M6p L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 760 520 0 0 {name=l62 lab=d1}
C {lab_pin.sym} 800 550 0 0 {name=l63 lab=clkd}
C {lab_pin.sym} 800 520 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M7n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l65 lab=l1}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=c2}
C {lab_pin.sym} 20 810 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l68 lab=vss}
T {logic branch, about 50 fF, never gated} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=M7p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 240 780 0 0 {name=l70 lab=c2}
C {lab_pin.sym} 280 810 0 0 {name=l71 lab=l1}
C {lab_pin.sym} 280 780 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M8n L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l73 lab=clkl}
C {lab_pin.sym} 500 780 0 0 {name=l74 lab=l1}
C {lab_pin.sym} 540 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=M8p L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l78 lab=l1}
C {lab_pin.sym} 800 810 0 0 {name=l79 lab=clkl}
C {lab_pin.sym} 800 780 0 0 {name=l80 lab=vdd}
C {capa.sym} 0 1040 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1010 0 0 {name=l81 lab=c1}
C {lab_pin.sym} 0 1070 0 0 {name=l82 lab=vss}
C {capa.sym} 260 1040 0 0 {name=C2 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 260 1010 0 0 {name=l83 lab=c2}
C {lab_pin.sym} 260 1070 0 0 {name=l84 lab=vss}
C {capa.sym} 520 1040 0 0 {name=C3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 520 1010 0 0 {name=l85 lab=q1}
C {lab_pin.sym} 520 1070 0 0 {name=l86 lab=vss}
C {capa.sym} 780 1040 0 0 {name=C4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 780 1010 0 0 {name=l87 lab=d1}
C {lab_pin.sym} 780 1070 0 0 {name=l88 lab=vss}
C {capa.sym} 1040 1040 0 0 {name=C5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1040 1010 0 0 {name=l89 lab=l1}
C {lab_pin.sym} 1040 1070 0 0 {name=l90 lab=vss}
C {capa.sym} 1300 1040 0 0 {name=C6 m=1 value=40f lvs_ignore=open}
C {lab_pin.sym} 1300 1010 0 0 {name=l91 lab=clkq}
C {lab_pin.sym} 1300 1070 0 0 {name=l92 lab=vss}
C {capa.sym} 1560 1040 0 0 {name=C7 m=1 value=30f lvs_ignore=open}
C {lab_pin.sym} 1560 1010 0 0 {name=l93 lab=clkd}
C {lab_pin.sym} 1560 1070 0 0 {name=l94 lab=vss}
C {capa.sym} 1820 1040 0 0 {name=C8 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1820 1010 0 0 {name=l95 lab=clkl}
C {lab_pin.sym} 1820 1070 0 0 {name=l96 lab=vss}
C {capa.sym} 0 1300 0 0 {name=C9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1270 0 0 {name=l97 lab=en}
C {lab_pin.sym} 0 1330 0 0 {name=l98 lab=vss}
