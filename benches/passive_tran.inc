* Bench copies of the integrators' passive parts, made of the same kit devices and element
* parameters as int1 and int2, measured during the transient. The copies count through the
* 16 codes, 140 ns each. Each bank (C0 plus the switched units) is driven by a 40 ns
* triangle of 0.2 V around the virtual-ground bias, so its current is C times 10 V/us;
* Rin and R2 carry 0.1 V. Their mismatch draws are their own.

* CODE COUNTER FOR THE COPIES
vpc0 pc0 0 pulse(0 {vdd} 140n 0.1n 0.1n 139.9n 280n)
vpc1 pc1 0 pulse(0 {vdd} 280n 0.1n 0.1n 279.9n 560n)
vpc2 pc2 0 pulse(0 {vdd} 560n 0.1n 0.1n 559.9n 1120n)
vpc3 pc3 0 pulse(0 {vdd} 1120n 0.1n 0.1n 1119.9n 2240n)

* TRIANGLE DRIVE
* 100 Ohm of source resistance, so that no capacitor sits between two ideal sources.
vtri tri0 0 pwl(0 0.8 20n 1.0 40n 0.8) r=0
rtri tri0 tri 100

* RIN
vr1a r1a 0 1.0
xr1 r1a r1b 0 sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
vr1b r1b 0 0.9

* C1 BANK
xc1 c1b tri sky130_fd_pr__cap_mim_m3_1 W={int1_c0_w} L={int1_c0_w} MF=1
xb1 tri c1b pc0 pc1 pc2 pc3 0 capbank
vc1b c1b 0 0.9

* R2
vr2a r2a 0 1.0
xr2a r2a r2m1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xr2b r2m1 r2m2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xr2c r2m2 r2b 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
vr2b r2b 0 0.9

* C2 BANK
xc2 c2b tri sky130_fd_pr__cap_mim_m3_1 W={int2_c0_w} L={int2_c0_w} MF=1
xb2 tri c2b pc0 pc1 pc2 pc3 0 capbank
vc2b c2b 0 0.9
