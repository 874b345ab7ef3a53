v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
C {opin.sym} -400 -280 0 0 {name=p9 lab=cms}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=cmg}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias input diode, 50 uA; W/L 20 puts every mirror near 0.14 V Vdsat at tt} -40 50 0 0 0.2 0.2 {}
T {every device but the bleeds is drawn in 20 um fingers (nf = W/20): extraction makes each finger a transistor, so few wide fingers keep the extracted int1 cheap to simulate} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT L=1 W=120 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {tail 6x ibias, 300 uA; W/L 120 leaves 0.11 V of saturation margin at ss_cold} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1P L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x1m}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {lvt pair: headroom at 0.9 V input CM, area for 1/f} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M1N L=0.5 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=x1p}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {matched to M1P} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3P L=0.5 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=x1m}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ea}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {load, 3x MP1, CMFB acts here; small, since its gates set the ea pole} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M3N L=0.5 W=60 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=x1p}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ea}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {matched to M3P} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M5P L=0.5 W=140 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=x1m}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {stage 2, 500 uA, gm2 for the output pole} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M5N L=0.5 W=140 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=x1p}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {matched to M5P} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M6P L=1 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {sink 10x ibias, 500 uA} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M6N L=1 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 320 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=vss}
T {matched to M6P} 260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=RCP W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 230 0 0 {name=l41 lab=x1m}
C {lab_pin.sym} 600 290 0 0 {name=l42 lab=zp}
C {lab_pin.sym} 580 260 0 0 {name=l43 lab=vss}
T {nulling resistor, zero near the output pole} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=RCN W=1.41 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 230 0 0 {name=l44 lab=x1p}
C {lab_pin.sym} 900 290 0 0 {name=l45 lab=zn}
C {lab_pin.sym} 880 260 0 0 {name=l46 lab=vss}
T {matched to RCP} 860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=CCP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l47 lab=zp}
C {lab_pin.sym} 1200 290 0 0 {name=l48 lab=outp}
T {Miller cap, sets GBW with gm1} 1160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=CCN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l49 lab=zn}
C {lab_pin.sym} 1500 290 0 0 {name=l50 lab=outn}
T {matched to CCP} 1460 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 260 0 0 {name=RSP W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 230 0 0 {name=l51 lab=outp}
C {lab_pin.sym} 1800 290 0 0 {name=l52 lab=cms}
C {lab_pin.sym} 1780 260 0 0 {name=l53 lab=vss}
T {CM sense, 20k, light next to the 2.9k load} 1760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=RSN W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 2100 290 0 0 {name=l55 lab=cms}
C {lab_pin.sym} 2080 260 0 0 {name=l56 lab=vss}
T {matched to RSP} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l57 lab=cms}
C {lab_pin.sym} 0 550 0 0 {name=l58 lab=outp}
T {sense bypass, 0.1 pF; with CS3 it keeps the sense attenuator flat} -40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l59 lab=cms}
C {lab_pin.sym} 300 550 0 0 {name=l60 lab=outn}
T {matched to CSP} 260 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=ME0 L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l61 lab=etail}
C {lab_pin.sym} 580 520 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 620 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l64 lab=vss}
T {error amp tail, 2x ibias, 100 uA} 560 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=ME1 L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l65 lab=ea}
C {lab_pin.sym} 880 520 0 0 {name=l66 lab=cmg}
C {lab_pin.sym} 920 550 0 0 {name=l67 lab=etail}
C {lab_pin.sym} 920 520 0 0 {name=l68 lab=vss}
T {error pair, lvt, W 40 for a low Vgs so ME0 stays saturated} 860 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 520 0 0 {name=ME2 L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l69 lab=eb}
C {lab_pin.sym} 1180 520 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 1220 550 0 0 {name=l71 lab=etail}
C {lab_pin.sym} 1220 520 0 0 {name=l72 lab=vss}
T {matched to ME1} 1160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 520 0 0 {name=MP1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l73 lab=ea}
C {lab_pin.sym} 1480 520 0 0 {name=l74 lab=ea}
C {lab_pin.sym} 1520 490 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1520 520 0 0 {name=l76 lab=vdd}
T {diode, low-Z error node; its pole sits near 3x the CM crossover} 1460 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 520 0 0 {name=MP2 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 550 0 0 {name=l77 lab=eb}
C {lab_pin.sym} 1780 520 0 0 {name=l78 lab=eb}
C {lab_pin.sym} 1820 490 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=l80 lab=vdd}
T {matched to MP1} 1760 570 0 0 0.2 0.2 {}
C {capa.sym} 2100 520 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2100 490 0 0 {name=l81 lab=x1m}
C {lab_pin.sym} 2100 550 0 0 {name=l82 lab=vss}
C {capa.sym} 0 780 0 0 {name=CW2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 750 0 0 {name=l83 lab=x1p}
C {lab_pin.sym} 0 810 0 0 {name=l84 lab=vss}
C {capa.sym} 300 780 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 300 750 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 300 810 0 0 {name=l86 lab=vss}
C {capa.sym} 600 780 0 0 {name=CW4 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 750 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 600 810 0 0 {name=l88 lab=vss}
C {capa.sym} 900 780 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 750 0 0 {name=l89 lab=inp}
C {lab_pin.sym} 900 810 0 0 {name=l90 lab=vss}
C {capa.sym} 1200 780 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 750 0 0 {name=l91 lab=inn}
C {lab_pin.sym} 1200 810 0 0 {name=l92 lab=vss}
C {capa.sym} 1500 780 0 0 {name=CW7 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1500 750 0 0 {name=l93 lab=ea}
C {lab_pin.sym} 1500 810 0 0 {name=l94 lab=vss}
C {capa.sym} 1800 780 0 0 {name=CW8 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1800 750 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 1800 810 0 0 {name=l96 lab=vss}
C {capa.sym} 2100 780 0 0 {name=CW9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 750 0 0 {name=l97 lab=cms}
C {lab_pin.sym} 2100 810 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=RS3 W=0.69 L=40 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 1200 1010 0 0 {name=l99 lab=cms}
C {lab_pin.sym} 1200 1070 0 0 {name=l100 lab=vcm}
C {lab_pin.sym} 1180 1040 0 0 {name=l101 lab=vss}
T {3 RS units to vcm: senses 0.4 of the output CM, so the CM crossover sits below the ea pole} 1160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1040 0 0 {name=CS3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 0 {name=l102 lab=cms}
C {lab_pin.sym} 1500 1070 0 0 {name=l103 lab=vcm}
T {three CS less the ME1 gate, so the attenuator stays flat} 1460 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MLP L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l104 lab=x1m}
C {lab_pin.sym} 1780 1040 0 0 {name=l105 lab=ibias}
C {lab_pin.sym} 1820 1070 0 0 {name=l106 lab=blp1}
C {lab_pin.sym} 1820 1040 0 0 {name=l107 lab=vss}
T {bleed, four 8/0.25 in series: the W/L and short-channel threshold of one 2/0.25, so the current follows it within 17% at every corner (3.7 to 11.8 uA at their operating point) at 16 times the gate area, for under 1% of the input noise power. One long device would follow MB0 instead, about 4 times the current at W/L 8. With reset on and the outputs low the pair is off, so this pulls x1m down past the loads' leakage at 125 C and M5P turns on} 1760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MLN L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l108 lab=x1p}
C {lab_pin.sym} 2080 1040 0 0 {name=l109 lab=ibias}
C {lab_pin.sym} 2120 1070 0 0 {name=l110 lab=bln1}
C {lab_pin.sym} 2120 1040 0 0 {name=l111 lab=vss}
T {matched to MLP} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1140 0 0 {name=MLP1 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1110 0 0 {name=l112 lab=blp1}
C {lab_pin.sym} 1780 1140 0 0 {name=l113 lab=ibias}
C {lab_pin.sym} 1820 1170 0 0 {name=l114 lab=blp2}
C {lab_pin.sym} 1820 1140 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1240 0 0 {name=MLP2 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1210 0 0 {name=l116 lab=blp2}
C {lab_pin.sym} 1780 1240 0 0 {name=l117 lab=ibias}
C {lab_pin.sym} 1820 1270 0 0 {name=l118 lab=blp3}
C {lab_pin.sym} 1820 1240 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1340 0 0 {name=MLP3 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1310 0 0 {name=l120 lab=blp3}
C {lab_pin.sym} 1780 1340 0 0 {name=l121 lab=ibias}
C {lab_pin.sym} 1820 1370 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1820 1340 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1140 0 0 {name=MLN1 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1110 0 0 {name=l124 lab=bln1}
C {lab_pin.sym} 2080 1140 0 0 {name=l125 lab=ibias}
C {lab_pin.sym} 2120 1170 0 0 {name=l126 lab=bln2}
C {lab_pin.sym} 2120 1140 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1240 0 0 {name=MLN2 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1210 0 0 {name=l128 lab=bln2}
C {lab_pin.sym} 2080 1240 0 0 {name=l129 lab=ibias}
C {lab_pin.sym} 2120 1270 0 0 {name=l130 lab=bln3}
C {lab_pin.sym} 2120 1240 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1340 0 0 {name=MLN3 L=0.25 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 0 {name=l132 lab=bln3}
C {lab_pin.sym} 2080 1340 0 0 {name=l133 lab=ibias}
C {lab_pin.sym} 2120 1370 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2120 1340 0 0 {name=l135 lab=vss}
