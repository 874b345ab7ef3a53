* Bench copies of the integrators' passive parts, made of the same kit devices and element
* parameters as int1 and int2: Rin and R2 are driven at 100 kHz into an AC ground for their
* resistance, and each bank (C0 plus the switched units) between an AC drive and the
* virtual-ground bias for its capacitance. Their mismatch draws are their own.

* CODE FOR THE COPIES
epc0 pc0 0 vdd 0 0
epc1 pc1 0 vdd 0 0
epc2 pc2 0 vdd 0 0
epc3 pc3 0 vdd 0 0

* RIN
vr1a r1a 0 dc 0.9 ac 1
xr1 r1a r1b 0 sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
vr1b r1b 0 dc 0.9

* C1 BANK
vc1a c1a 0 dc 0.9 ac 1
xc1 c1b c1a sky130_fd_pr__cap_mim_m3_1 W={int1_c0_w} L={int1_c0_w} MF=1
xb1 c1a c1b pc0 pc1 pc2 pc3 0 capbank
vc1b c1b 0 dc 0.9

* R2
vr2a r2a 0 dc 0.9 ac 1
xr2a r2a r2m1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xr2b r2m1 r2m2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xr2c r2m2 r2b 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
vr2b r2b 0 dc 0.9

* C2 BANK
vc2a c2a 0 dc 0.9 ac 1
xc2 c2b c2a sky130_fd_pr__cap_mim_m3_1 W={int2_c0_w} L={int2_c0_w} MF=1
xb2 c2a c2b pc0 pc1 pc2 pc3 0 capbank
vc2b c2b 0 dc 0.9
