* INT2 ELEMENTS
.param int2_res_w = 1.41  $ 1.41 um poly, the width of every Rin-type unit, so the resistor ratios hold across the process
.param int2_r2_l = 6.568  $ 1.79 kOhm unit, R2 = 5.37 kOhm is 3 in series
.param int2_rz_l = 4.398  $ 1.29 kOhm unit, Rz = 5.16 kOhm is 4 in series
.param int2_ru2_l = 60.66  $ 14.2 kOhm unit, Ru2 = 71.2 kOhm is 5 in series
.param int2_c0_w = 29.55  $ C0 = 1.764 pF, square
.param int2_rst_w = 8  $ native reset switch, well under 1 kOhm at ss_cold so the bank discharges in the reset time

* The op-amp outputs (amp_p, amp_n) come out apart from the network side (outp, outn),
* and the CM sense node (cms) apart from the error pair's gate (cmg). The level above
* joins each pair, so a loop bench can break either loop outside the cell.
.subckt int2 v1p v1n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 outp outn code0 code1 code2 code3 rst vcm ibias vdd vss amp_p amp_n cms cmg

* OP-AMP
XOP sump sumn amp_p amp_n vcm ibias vdd vss cms cmg opamp

* INPUT RESISTORS
XRINP_1 v1p inp_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XRINP_2 inp_1 inp_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XRINP_3 inp_2 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XRINN_1 v1n inn_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XRINN_2 inn_1 inn_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XRINN_3 inn_2 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}

* DAC RESISTORS
* same sense as in int1: dp enters the node that v1n feeds
XRDP0_1 dp0 dp0_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP0_2 dp0_1 dp0_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP0_3 dp0_2 dp0_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP0_4 dp0_3 dp0_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP0_5 dp0_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN0_1 dn0 dn0_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN0_2 dn0_1 dn0_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN0_3 dn0_2 dn0_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN0_4 dn0_3 dn0_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN0_5 dn0_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP1_1 dp1 dp1_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP1_2 dp1_1 dp1_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP1_3 dp1_2 dp1_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP1_4 dp1_3 dp1_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP1_5 dp1_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN1_1 dn1 dn1_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN1_2 dn1_1 dn1_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN1_3 dn1_2 dn1_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN1_4 dn1_3 dn1_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN1_5 dn1_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP2_1 dp2 dp2_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP2_2 dp2_1 dp2_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP2_3 dp2_2 dp2_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP2_4 dp2_3 dp2_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP2_5 dp2_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN2_1 dn2 dn2_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN2_2 dn2_1 dn2_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN2_3 dn2_2 dn2_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN2_4 dn2_3 dn2_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN2_5 dn2_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP3_1 dp3 dp3_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP3_2 dp3_1 dp3_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP3_3 dp3_2 dp3_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP3_4 dp3_3 dp3_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP3_5 dp3_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN3_1 dn3 dn3_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN3_2 dn3_1 dn3_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN3_3 dn3_2 dn3_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN3_4 dn3_3 dn3_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN3_5 dn3_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP4_1 dp4 dp4_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP4_2 dp4_1 dp4_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP4_3 dp4_2 dp4_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP4_4 dp4_3 dp4_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP4_5 dp4_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN4_1 dn4 dn4_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN4_2 dn4_1 dn4_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN4_3 dn4_2 dn4_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN4_4 dn4_3 dn4_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN4_5 dn4_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP5_1 dp5 dp5_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP5_2 dp5_1 dp5_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP5_3 dp5_2 dp5_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP5_4 dp5_3 dp5_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP5_5 dp5_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN5_1 dn5 dn5_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN5_2 dn5_1 dn5_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN5_3 dn5_2 dn5_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN5_4 dn5_3 dn5_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN5_5 dn5_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP6_1 dp6 dp6_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP6_2 dp6_1 dp6_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP6_3 dp6_2 dp6_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP6_4 dp6_3 dp6_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDP6_5 dp6_4 sumn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN6_1 dn6 dn6_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN6_2 dn6_1 dn6_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN6_3 dn6_2 dn6_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN6_4 dn6_3 dn6_4 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}
XRDN6_5 dn6_4 sump vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_ru2_l}

* RZ IN SERIES WITH THE BANKS
XRZP_1 sump zp_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZP_2 zp_1 zp_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZP_3 zp_2 zp_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZP_4 zp_3 zp vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZN_1 sumn zn_1 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZN_2 zn_1 zn_2 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZN_3 zn_2 zn_3 vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}
XRZN_4 zn_3 zn vss sky130_fd_pr__res_high_po W={int2_res_w} L={int2_rz_l}

* CAPACITOR BANKS
XC0P zp outn sky130_fd_pr__cap_mim_m3_1 W={int2_c0_w} L={int2_c0_w} MF=1
XC0N zn outp sky130_fd_pr__cap_mim_m3_1 W={int2_c0_w} L={int2_c0_w} MF=1
XBP outn zp code0 code1 code2 code3 vss capbank
XBN outp zn code0 code1 code2 code3 vss capbank

* RESET SWITCHES
XMRP zp rst outn vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W={int2_rst_w} nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XMRN zn rst outp vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W={int2_rst_w} nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
.ends int2
