v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -250 -1040 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -250 -1000 0 0 {name=p2 lab=vrefn}
C {opin.sym} -250 -960 0 0 {name=p3 lab=t1}
C {opin.sym} -250 -920 0 0 {name=p4 lab=t2}
C {opin.sym} -250 -880 0 0 {name=p5 lab=t3}
C {opin.sym} -250 -840 0 0 {name=p6 lab=t4}
C {opin.sym} -250 -800 0 0 {name=p7 lab=t5}
C {opin.sym} -250 -760 0 0 {name=p8 lab=t6}
C {opin.sym} -250 -720 0 0 {name=p9 lab=t7}
C {opin.sym} -250 -680 0 0 {name=p10 lab=t8}
C {opin.sym} -250 -640 0 0 {name=p11 lab=t9}
C {opin.sym} -250 -600 0 0 {name=p12 lab=t10}
C {opin.sym} -250 -560 0 0 {name=p13 lab=t11}
C {opin.sym} -250 -520 0 0 {name=p14 lab=t12}
C {opin.sym} -250 -480 0 0 {name=p15 lab=t13}
C {iopin.sym} -250 -440 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {segment about 186 Ohm (190 uA in the ladder) so the tap caps settle in 1 ns, 11 um2 for 0.6 mV tap sigma} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 0 {name=l4 lab=t2}
C {lab_pin.sym} 260 30 0 0 {name=l5 lab=t1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R3 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=t3}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=t2}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=R4 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l10 lab=t4}
C {lab_pin.sym} 780 30 0 0 {name=l11 lab=t3}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R5 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 lab=t5}
C {lab_pin.sym} 1040 30 0 0 {name=l14 lab=t4}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R6 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l16 lab=t6}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=t5}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R7 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 lab=t7}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=t6}
C {lab_pin.sym} 1540 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=R8 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 lab=t8}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=t7}
C {lab_pin.sym} 1800 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R9 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=t9}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=t8}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 260 0 0 {name=R10 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 230 0 0 {name=l28 lab=t10}
C {lab_pin.sym} 260 290 0 0 {name=l29 lab=t9}
C {lab_pin.sym} 240 260 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 260 0 0 {name=R11 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 230 0 0 {name=l31 lab=t11}
C {lab_pin.sym} 520 290 0 0 {name=l32 lab=t10}
C {lab_pin.sym} 500 260 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 260 0 0 {name=R12 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 230 0 0 {name=l34 lab=t12}
C {lab_pin.sym} 780 290 0 0 {name=l35 lab=t11}
C {lab_pin.sym} 760 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 260 0 0 {name=R13 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 230 0 0 {name=l37 lab=t13}
C {lab_pin.sym} 1040 290 0 0 {name=l38 lab=t12}
C {lab_pin.sym} 1020 260 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 260 0 0 {name=R14 W=5.73 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 230 0 0 {name=l40 lab=vrefp}
C {lab_pin.sym} 1300 290 0 0 {name=l41 lab=t13}
C {lab_pin.sym} 1280 260 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l43 lab=t7}
C {lab_pin.sym} 0 550 0 0 {name=l44 lab=vss}
T {2.5 pF in two units on the midpoint, vcm of the op-amps and the detector} -60 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 520 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l45 lab=t7}
C {lab_pin.sym} 260 550 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l47 lab=t1}
C {lab_pin.sym} 0 810 0 0 {name=l48 lab=vss}
T {0.5 pF, cuts the kick of two reference gates to a few mV} -60 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 780 0 0 {name=C4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 750 0 0 {name=l49 lab=t2}
C {lab_pin.sym} 260 810 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 780 0 0 {name=C5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l51 lab=t3}
C {lab_pin.sym} 520 810 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 780 0 0 {name=C6 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l53 lab=t4}
C {lab_pin.sym} 780 810 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=C7 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l55 lab=t5}
C {lab_pin.sym} 1040 810 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 780 0 0 {name=C8 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l57 lab=t6}
C {lab_pin.sym} 1300 810 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=C10 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l59 lab=t8}
C {lab_pin.sym} 1560 810 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 780 0 0 {name=C11 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l61 lab=t9}
C {lab_pin.sym} 1820 810 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C12 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l63 lab=t10}
C {lab_pin.sym} 0 1070 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1040 0 0 {name=C13 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1010 0 0 {name=l65 lab=t11}
C {lab_pin.sym} 260 1070 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=C14 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l67 lab=t12}
C {lab_pin.sym} 520 1070 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1040 0 0 {name=C15 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l69 lab=t13}
C {lab_pin.sym} 780 1070 0 0 {name=l70 lab=vss}
C {capa.sym} 0 1300 0 0 {name=C20 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 1270 0 0 {name=l71 lab=t1}
C {lab_pin.sym} 0 1330 0 0 {name=l72 lab=vss}
C {capa.sym} 260 1300 0 0 {name=C21 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 260 1270 0 0 {name=l73 lab=t2}
C {lab_pin.sym} 260 1330 0 0 {name=l74 lab=vss}
C {capa.sym} 520 1300 0 0 {name=C22 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 520 1270 0 0 {name=l75 lab=t3}
C {lab_pin.sym} 520 1330 0 0 {name=l76 lab=vss}
C {capa.sym} 780 1300 0 0 {name=C23 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 780 1270 0 0 {name=l77 lab=t4}
C {lab_pin.sym} 780 1330 0 0 {name=l78 lab=vss}
C {capa.sym} 1040 1300 0 0 {name=C24 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1040 1270 0 0 {name=l79 lab=t5}
C {lab_pin.sym} 1040 1330 0 0 {name=l80 lab=vss}
C {capa.sym} 1300 1300 0 0 {name=C25 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1300 1270 0 0 {name=l81 lab=t6}
C {lab_pin.sym} 1300 1330 0 0 {name=l82 lab=vss}
C {capa.sym} 1560 1300 0 0 {name=C26 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1560 1270 0 0 {name=l83 lab=t7}
C {lab_pin.sym} 1560 1330 0 0 {name=l84 lab=vss}
C {capa.sym} 1820 1300 0 0 {name=C27 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1820 1270 0 0 {name=l85 lab=t8}
C {lab_pin.sym} 1820 1330 0 0 {name=l86 lab=vss}
C {capa.sym} 0 1560 0 0 {name=C28 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 1530 0 0 {name=l87 lab=t9}
C {lab_pin.sym} 0 1590 0 0 {name=l88 lab=vss}
C {capa.sym} 260 1560 0 0 {name=C29 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 260 1530 0 0 {name=l89 lab=t10}
C {lab_pin.sym} 260 1590 0 0 {name=l90 lab=vss}
C {capa.sym} 520 1560 0 0 {name=C30 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 520 1530 0 0 {name=l91 lab=t11}
C {lab_pin.sym} 520 1590 0 0 {name=l92 lab=vss}
C {capa.sym} 780 1560 0 0 {name=C31 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 780 1530 0 0 {name=l93 lab=t12}
C {lab_pin.sym} 780 1590 0 0 {name=l94 lab=vss}
C {capa.sym} 1040 1560 0 0 {name=C32 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1040 1530 0 0 {name=l95 lab=t13}
C {lab_pin.sym} 1040 1590 0 0 {name=l96 lab=vss}
