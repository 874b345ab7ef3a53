v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=arm}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=read}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vrefp}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=node}
C {opin.sym} -400 -200 0 0 {name=p6 lab=detclk}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=code0}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=code1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=code2}
C {ipin.sym} -400 40 0 0 {name=p12 lab=code3}
C {iopin.sym} -400 80 0 0 {name=p13 lab=vrefn}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rin-type unit; four in series give 4 Rin, so tau_rep tracks Rin*C1} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 0 0 0 {name=R2 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 0 {name=l4 sig_type=std_logic lab=r1}
C {lab_pin.sym} 240 30 0 0 {name=l5 sig_type=std_logic lab=r2}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 0 0 0 {name=R3 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=r2}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=r3}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 0 0 0 {name=R4 L=42.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l10 sig_type=std_logic lab=r3}
C {lab_pin.sym} 720 30 0 0 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {local inverse clock for the latch} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l21 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 30 0 0 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} 1460 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {input gate open while clk is high; arm moves only while clk is low} 1400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l25 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1700 -30 0 0 {name=l27 sig_type=std_logic lab=x}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l29 sig_type=std_logic lab=relb}
C {lab_pin.sym} 1900 0 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 1940 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {latch core} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l33 sig_type=std_logic lab=relb}
C {lab_pin.sym} 2140 0 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 2180 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l37 sig_type=std_logic lab=rel}
C {lab_pin.sym} 2380 0 0 0 {name=l38 sig_type=std_logic lab=relb}
C {lab_pin.sym} 2420 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l41 sig_type=std_logic lab=rel}
C {lab_pin.sym} -20 300 0 0 {name=l42 sig_type=std_logic lab=relb}
C {lab_pin.sym} 20 330 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l45 sig_type=std_logic lab=rel}
C {lab_pin.sym} 220 300 0 0 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 330 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {weak keeper path while clk is low} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l49 sig_type=std_logic lab=rel}
C {lab_pin.sym} 460 300 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 270 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 500 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M11 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 0 {name=l53 sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 300 0 0 {name=l54 sig_type=std_logic lab=rel}
C {lab_pin.sym} 740 270 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {drives the reset switch gate, about 20 fF} 680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=M12 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l57 sig_type=std_logic lab=hold}
C {lab_pin.sym} 940 300 0 0 {name=l58 sig_type=std_logic lab=rel}
C {lab_pin.sym} 980 330 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.15 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l61 sig_type=std_logic lab=node}
C {lab_pin.sym} 1180 300 0 0 {name=l62 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {reset switch: R_on about 60 Ohm at ss_cold, so R_on*C_rep < 0.02 Ts} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=l65 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 300 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 270 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 300 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {NAND of clk and read; read moves only while clk is low, so one whole edge passes} 1400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l69 sig_type=std_logic lab=g}
C {lab_pin.sym} 1660 300 0 0 {name=l70 sig_type=std_logic lab=read}
C {lab_pin.sym} 1700 270 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 300 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=l73 sig_type=std_logic lab=g}
C {lab_pin.sym} 1900 300 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1940 330 0 0 {name=l75 sig_type=std_logic lab=gm}
C {lab_pin.sym} 1940 300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=l77 sig_type=std_logic lab=gm}
C {lab_pin.sym} 2140 300 0 0 {name=l78 sig_type=std_logic lab=read}
C {lab_pin.sym} 2180 330 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M18 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l81 sig_type=std_logic lab=detclk}
C {lab_pin.sym} 2380 300 0 0 {name=l82 sig_type=std_logic lab=g}
C {lab_pin.sym} 2420 270 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {drives the detector StrongARM clock} 2360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l85 sig_type=std_logic lab=detclk}
C {lab_pin.sym} -20 600 0 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 630 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 240 600 0 0 {name=C1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 240 570 0 0 {name=l89 sig_type=std_logic lab=node}
C {lab_pin.sym} 240 630 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 480 600 0 0 {name=C2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 480 570 0 0 {name=l91 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 630 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 720 600 0 0 {name=C3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 720 570 0 0 {name=l93 sig_type=std_logic lab=detclk}
C {lab_pin.sym} 720 630 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 960 600 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 960 570 0 0 {name=l95 sig_type=std_logic lab=rel}
C {lab_pin.sym} 960 630 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CB1 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l100 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 0 930 0 0 {name=l101 sig_type=std_logic lab=node}
T {C_rep bank: the integrators' capbank units and switches, drawn here so that its off plates can be held} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 900 0 0 {name=CB2 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 870 0 0 {name=l102 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 240 930 0 0 {name=l103 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 900 0 0 {name=CB3 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l104 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 480 930 0 0 {name=l105 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 900 0 0 {name=CB4 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l106 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 720 930 0 0 {name=l107 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 900 0 0 {name=CB5 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 870 0 0 {name=l108 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 960 930 0 0 {name=l109 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CB6 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l110 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1200 930 0 0 {name=l111 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 900 0 0 {name=CB7 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 870 0 0 {name=l112 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1440 930 0 0 {name=l113 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 900 0 0 {name=CB8 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 0 {name=l114 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1680 930 0 0 {name=l115 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 900 0 0 {name=CB9 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l116 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1920 930 0 0 {name=l117 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 900 0 0 {name=CB10 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 870 0 0 {name=l118 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2160 930 0 0 {name=l119 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 900 0 0 {name=CB11 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 0 {name=l120 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 2400 930 0 0 {name=l121 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CB12 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l122 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 0 1230 0 0 {name=l123 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1200 0 0 {name=CB13 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l124 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 240 1230 0 0 {name=l125 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1200 0 0 {name=CB14 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l126 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 480 1230 0 0 {name=l127 sig_type=std_logic lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1200 0 0 {name=CB15 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l128 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 720 1230 0 0 {name=l129 sig_type=std_logic lab=node}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1800 0 0 {name=MS0 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l130 sig_type=std_logic lab=sw0}
C {lab_pin.sym} -20 1800 0 0 {name=l131 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 1830 0 0 {name=l132 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 1800 0 0 {name=l133 sig_type=std_logic lab=vss}
T {returns to vrefp, so an off switch sees its gate well below its source} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 240 1800 0 0 {name=MS1 L=0.5 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l134 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 220 1800 0 0 {name=l135 sig_type=std_logic lab=code1}
C {lab_pin.sym} 260 1830 0 0 {name=l136 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 260 1800 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 480 1800 0 0 {name=MS2 L=0.5 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l138 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 460 1800 0 0 {name=l139 sig_type=std_logic lab=code2}
C {lab_pin.sym} 500 1830 0 0 {name=l140 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 500 1800 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 1800 0 0 {name=MS3 L=0.5 W=12 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l142 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 700 1800 0 0 {name=l143 sig_type=std_logic lab=code3}
C {lab_pin.sym} 740 1830 0 0 {name=l144 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 740 1800 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1800 0 0 {name=MI0P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1830 0 0 {name=l146 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 940 1800 0 0 {name=l147 sig_type=std_logic lab=code0}
C {lab_pin.sym} 980 1770 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1800 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MI0N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l150 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1180 1800 0 0 {name=l151 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1220 1830 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1800 0 0 {name=MI1P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1830 0 0 {name=l154 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1420 1800 0 0 {name=l155 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1460 1770 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1800 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1800 0 0 {name=MI1N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l158 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1660 1800 0 0 {name=l159 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1700 1830 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1800 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1800 0 0 {name=MI2P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1830 0 0 {name=l162 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1900 1800 0 0 {name=l163 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1940 1770 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1800 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1800 0 0 {name=MI2N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1770 0 0 {name=l166 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2140 1800 0 0 {name=l167 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2180 1830 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1800 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MI3P L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 0 {name=l170 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2380 1800 0 0 {name=l171 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2420 1770 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1800 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1800 0 0 {name=MI3N L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1770 0 0 {name=l174 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2620 1800 0 0 {name=l175 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2660 1830 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 1800 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MH0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l178 sig_type=std_logic lab=sw0}
C {lab_pin.sym} -20 2100 0 0 {name=l179 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 2130 0 0 {name=l180 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 20 2100 0 0 {name=l181 sig_type=std_logic lab=vss}
T {off plates held at vrefn with the node, so every trial starts from one state; 2 kOhm into 0.9 pF} -40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 2100 0 0 {name=MP0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 2070 0 0 {name=l182 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 220 2100 0 0 {name=l183 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 260 2130 0 0 {name=l184 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 260 2100 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 2100 0 0 {name=MH1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l186 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 460 2100 0 0 {name=l187 sig_type=std_logic lab=hold}
C {lab_pin.sym} 500 2130 0 0 {name=l188 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 500 2100 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2070 0 0 {name=l190 sig_type=std_logic lab=ph1}
C {lab_pin.sym} 700 2100 0 0 {name=l191 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 740 2130 0 0 {name=l192 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 740 2100 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2100 0 0 {name=MH2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2070 0 0 {name=l194 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 940 2100 0 0 {name=l195 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 2130 0 0 {name=l196 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 980 2100 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l198 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 1180 2100 0 0 {name=l199 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1220 2130 0 0 {name=l200 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 2100 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2100 0 0 {name=MH3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2070 0 0 {name=l202 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1420 2100 0 0 {name=l203 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1460 2130 0 0 {name=l204 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 1460 2100 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2100 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 0 {name=l206 sig_type=std_logic lab=ph3}
C {lab_pin.sym} 1660 2100 0 0 {name=l207 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1700 2130 0 0 {name=l208 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1700 2100 0 0 {name=l209 sig_type=std_logic lab=vss}
C {capa.sym} 0 2400 0 0 {name=CW1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 2370 0 0 {name=l210 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 0 2430 0 0 {name=l211 sig_type=std_logic lab=vss}
C {capa.sym} 240 2400 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 240 2370 0 0 {name=l212 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 240 2430 0 0 {name=l213 sig_type=std_logic lab=vss}
C {capa.sym} 480 2400 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 480 2370 0 0 {name=l214 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 480 2430 0 0 {name=l215 sig_type=std_logic lab=vss}
C {capa.sym} 720 2400 0 0 {name=CW4 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 720 2370 0 0 {name=l216 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 720 2430 0 0 {name=l217 sig_type=std_logic lab=vss}
C {capa.sym} 960 2400 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 960 2370 0 0 {name=l218 sig_type=std_logic lab=node}
C {lab_pin.sym} 960 2430 0 0 {name=l219 sig_type=std_logic lab=vss}
C {capa.sym} 1200 2400 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 2370 0 0 {name=l220 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1200 2430 0 0 {name=l221 sig_type=std_logic lab=vss}
