v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=bot}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=code3}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sw0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top}
T {unit Cu = 0.111 pF, binary weights from separate units} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=sw1}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=sw1}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=sw2}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C5 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=sw2}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C6 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=sw2}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C7 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=sw2}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C8 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 lab=sw3}
C {lab_pin.sym} 2100 30 0 0 {name=l16 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C9 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=sw3}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C10 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l19 lab=sw3}
C {lab_pin.sym} 300 290 0 0 {name=l20 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C11 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l21 lab=sw3}
C {lab_pin.sym} 600 290 0 0 {name=l22 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C12 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l23 lab=sw3}
C {lab_pin.sym} 900 290 0 0 {name=l24 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C13 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l25 lab=sw3}
C {lab_pin.sym} 1200 290 0 0 {name=l26 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C14 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l27 lab=sw3}
C {lab_pin.sym} 1500 290 0 0 {name=l28 lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C15 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l29 lab=sw3}
C {lab_pin.sym} 1800 290 0 0 {name=l30 lab=top}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 260 0 0 {name=MS0 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=sw0}
C {lab_pin.sym} 2080 260 0 0 {name=l32 lab=code0}
C {lab_pin.sym} 2120 290 0 0 {name=l33 lab=bot}
C {lab_pin.sym} 2120 260 0 0 {name=l34 lab=vss}
T {native switch, width scaled with the bit so Ron*C stays under 0.25 ns at ss_cold} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 520 0 0 {name=MS1 L=0.5 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l35 lab=sw1}
C {lab_pin.sym} -20 520 0 0 {name=l36 lab=code1}
C {lab_pin.sym} 20 550 0 0 {name=l37 lab=bot}
C {lab_pin.sym} 20 520 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 520 0 0 {name=MS2 L=0.5 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l39 lab=sw2}
C {lab_pin.sym} 280 520 0 0 {name=l40 lab=code2}
C {lab_pin.sym} 320 550 0 0 {name=l41 lab=bot}
C {lab_pin.sym} 320 520 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 520 0 0 {name=MS3 L=0.5 W=12 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l43 lab=sw3}
C {lab_pin.sym} 580 520 0 0 {name=l44 lab=code3}
C {lab_pin.sym} 620 550 0 0 {name=l45 lab=bot}
C {lab_pin.sym} 620 520 0 0 {name=l46 lab=vss}
C {capa.sym} 900 520 0 0 {name=CW1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 900 490 0 0 {name=l47 lab=sw0}
C {lab_pin.sym} 900 550 0 0 {name=l48 lab=vss}
C {capa.sym} 1200 520 0 0 {name=CW2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 490 0 0 {name=l49 lab=sw1}
C {lab_pin.sym} 1200 550 0 0 {name=l50 lab=vss}
C {capa.sym} 1500 520 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1500 490 0 0 {name=l51 lab=sw2}
C {lab_pin.sym} 1500 550 0 0 {name=l52 lab=vss}
C {capa.sym} 1800 520 0 0 {name=CW4 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1800 490 0 0 {name=l53 lab=sw3}
C {lab_pin.sym} 1800 550 0 0 {name=l54 lab=vss}
C {capa.sym} 2100 520 0 0 {name=CW5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2100 490 0 0 {name=l55 lab=top}
C {lab_pin.sym} 2100 550 0 0 {name=l56 lab=vss}
C {capa.sym} 0 780 0 0 {name=CW6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 750 0 0 {name=l57 lab=bot}
C {lab_pin.sym} 0 810 0 0 {name=l58 lab=vss}
