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
