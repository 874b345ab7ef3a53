v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 -560 0 0 {name=p2 lab=ib2}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {core diode, 10 uA, near weak inversion} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=rs}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {K = 4 times MN1: gm = 1/Rs} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RS W=1.41 L=21.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=rs}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {sets gm of MN1, res_high_po} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l15 lab=vdd}
T {core mirror, long L for ro} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=vdd}
T {matched to MP1} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l20 lab=ib1}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l23 lab=vdd}
T {output 5x core: 50 uA to op-amp 1} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=ib2}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1820 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l27 lab=vdd}
T {output 5x core: 50 uA to op-amp 2} 1760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MS1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l28 lab=st}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l31 lab=vdd}
T {start-up pull-up, long and weak, about 1 uA} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MS2 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=st}
C {lab_pin.sym} -20 260 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l35 lab=vss}
T {copy of MN1: sinks 10 uA once the core runs, so st falls} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 280 260 0 0 {name=l37 lab=st}
C {lab_pin.sym} 320 290 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l39 lab=vss}
T {kick: pulls pb down while st is high, so zero current cannot hold} 260 310 0 0 0.2 0.2 {}
C {capa.sym} 600 260 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 230 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 600 290 0 0 {name=l41 lab=vss}
C {capa.sym} 900 260 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 900 230 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 900 290 0 0 {name=l43 lab=vss}
C {capa.sym} 1200 260 0 0 {name=CW3 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1200 230 0 0 {name=l44 lab=ib1}
C {lab_pin.sym} 1200 290 0 0 {name=l45 lab=vss}
C {capa.sym} 1500 260 0 0 {name=CW4 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1500 230 0 0 {name=l46 lab=ib2}
C {lab_pin.sym} 1500 290 0 0 {name=l47 lab=vss}
C {capa.sym} 1800 260 0 0 {name=CW5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 230 0 0 {name=l48 lab=st}
C {lab_pin.sym} 1800 290 0 0 {name=l49 lab=vss}
C {capa.sym} 2100 260 0 0 {name=CW6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 230 0 0 {name=l50 lab=rs}
C {lab_pin.sym} 2100 290 0 0 {name=l51 lab=vss}
