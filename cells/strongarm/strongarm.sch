v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=refp}
C {ipin.sym} -400 -600 0 0 {name=p5 lab=refn}
C {opin.sym} -250 -560 0 0 {name=p6 lab=outp}
C {opin.sym} -250 -520 0 0 {name=p7 lab=outn}
C {iopin.sym} -250 -480 0 0 {name=p8 lab=vdd}
C {iopin.sym} -250 -440 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, sized for 2 ns at ss_hot with the least kick on the references} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {signal pair, 1 um2 for about 10 mV sigma; narrow, because the drain-gate kick of seven comparators on the shared inputs moved the thresholds by up to 230 mV with 6/0.5} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {matched to M2} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=refp}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {reference pair, same size and source as the signal pair so their transfer cancels} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=dp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=refn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {matched to M4} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=xp}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=dp}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {latch NMOS, regeneration speed} -60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 240 260 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 280 290 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=vss}
T {matched to M6} 200 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l30 lab=xn}
C {lab_pin.sym} 540 290 0 0 {name=l31 lab=xp}
C {lab_pin.sym} 540 260 0 0 {name=l32 lab=vdd}
T {latch PMOS} 460 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 760 260 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 800 260 0 0 {name=l36 lab=vdd}
T {matched to M8} 720 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 550 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 20 520 0 0 {name=l40 lab=vdd}
T {reset switches} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 280 550 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 280 520 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 540 550 0 0 {name=l47 lab=dp}
C {lab_pin.sym} 540 520 0 0 {name=l48 lab=vdd}
T {dp and dn reset ahead of xp and xn, so the latch cannot fire while it resets} 460 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 760 520 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 800 550 0 0 {name=l51 lab=dn}
C {lab_pin.sym} 800 520 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l53 lab=sb}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 20 810 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l56 lab=vss}
T {buffers, small load on xp and xn} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 240 780 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 280 810 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 280 780 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l61 lab=rb}
C {lab_pin.sym} 500 780 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 540 810 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 800 810 0 0 {name=l67 lab=rb}
C {lab_pin.sym} 800 780 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l69 lab=outp}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=rb}
C {lab_pin.sym} 20 1070 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l72 lab=vss}
T {NOR SR latch, series PMOS doubled} -60 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 240 1040 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 280 1070 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l77 lab=pp}
C {lab_pin.sym} 500 1040 0 0 {name=l78 lab=rb}
C {lab_pin.sym} 540 1070 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 540 1040 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 760 1040 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 800 1070 0 0 {name=l83 lab=pp}
C {lab_pin.sym} 800 1040 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 1020 1040 0 0 {name=l86 lab=sb}
C {lab_pin.sym} 1060 1070 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1060 1040 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1280 1040 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 1320 1070 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1320 1040 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 0 {name=l93 lab=pn}
C {lab_pin.sym} 1540 1040 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 1580 1070 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 1580 1040 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1040 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1800 1040 0 0 {name=l98 lab=outp}
C {lab_pin.sym} 1840 1070 0 0 {name=l99 lab=pn}
C {lab_pin.sym} 1840 1040 0 0 {name=l100 lab=vdd}
C {capa.sym} 0 1300 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 1270 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 0 1330 0 0 {name=l102 lab=vss}
C {capa.sym} 260 1300 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 260 1270 0 0 {name=l103 lab=dp}
C {lab_pin.sym} 260 1330 0 0 {name=l104 lab=vss}
C {capa.sym} 520 1300 0 0 {name=C3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 1270 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 520 1330 0 0 {name=l106 lab=vss}
C {capa.sym} 780 1300 0 0 {name=C4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 1270 0 0 {name=l107 lab=xp}
C {lab_pin.sym} 780 1330 0 0 {name=l108 lab=vss}
C {capa.sym} 1040 1300 0 0 {name=C5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 1270 0 0 {name=l109 lab=xn}
C {lab_pin.sym} 1040 1330 0 0 {name=l110 lab=vss}
C {capa.sym} 1300 1300 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1300 1270 0 0 {name=l111 lab=sb}
C {lab_pin.sym} 1300 1330 0 0 {name=l112 lab=vss}
C {capa.sym} 1560 1300 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1560 1270 0 0 {name=l113 lab=rb}
C {lab_pin.sym} 1560 1330 0 0 {name=l114 lab=vss}
C {capa.sym} 1820 1300 0 0 {name=C8 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1820 1270 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 1820 1330 0 0 {name=l116 lab=vss}
C {capa.sym} 0 1560 0 0 {name=C9 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1530 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 0 1590 0 0 {name=l118 lab=vss}
