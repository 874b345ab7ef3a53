* INT1 ELEMENTS
.param int1_res_w = 1.41  $ 1.41 um poly, the width of every Rin-type unit, so the resistor ratios hold across the process
.param int1_rin_l = 42.2  $ Rin = 10 kOhm unit, R_u is 7 in series
.param int1_rg_w = 0.35  $ resonator: narrow poly, its 0.57 MOhm only sets the NTF zeros, so matching is no concern
.param int1_rg_l = 62.93  $ 63.6 kOhm unit, Rg = 572 kOhm is 9 in series
.param int1_c0_w = 29.55  $ C0 = 1.764 pF, square
.param int1_rst_w = 8  $ native reset switch, well under 1 kOhm at ss_cold so the bank discharges in the reset time

* The op-amp outputs (amp_p, amp_n) come out apart from the network side (outp, outn),
* and the CM sense node (cms) apart from the error pair's gate (cmg). The level above
* joins each pair, so a loop bench can break either loop outside the cell.
* fbp, fbn take the second integrator's outputs for the resonator.
.subckt int1 inp inn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 outp outn code0 code1 code2 code3 rst vcm ibias vdd vss amp_p amp_n cms cmg fbp fbn

* OP-AMP
XOP sump sumn amp_p amp_n vcm ibias vdd vss cms cmg opamp

* INPUT RESISTORS
XRINP_1 inp sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRINN_1 inn sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}

* DAC RESISTORS
* dp enters the node that inn feeds, so the DAC subtracts from the input
XRDP0_1 dp0 dp0_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP0_2 dp0_1 dp0_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP0_3 dp0_2 dp0_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP0_4 dp0_3 dp0_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP0_5 dp0_4 dp0_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP0_6 dp0_5 dp0_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP0_7 dp0_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_1 dn0 dn0_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_2 dn0_1 dn0_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_3 dn0_2 dn0_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_4 dn0_3 dn0_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_5 dn0_4 dn0_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_6 dn0_5 dn0_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN0_7 dn0_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_1 dp1 dp1_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_2 dp1_1 dp1_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_3 dp1_2 dp1_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_4 dp1_3 dp1_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_5 dp1_4 dp1_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_6 dp1_5 dp1_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP1_7 dp1_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_1 dn1 dn1_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_2 dn1_1 dn1_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_3 dn1_2 dn1_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_4 dn1_3 dn1_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_5 dn1_4 dn1_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_6 dn1_5 dn1_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN1_7 dn1_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_1 dp2 dp2_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_2 dp2_1 dp2_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_3 dp2_2 dp2_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_4 dp2_3 dp2_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_5 dp2_4 dp2_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_6 dp2_5 dp2_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP2_7 dp2_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_1 dn2 dn2_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_2 dn2_1 dn2_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_3 dn2_2 dn2_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_4 dn2_3 dn2_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_5 dn2_4 dn2_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_6 dn2_5 dn2_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN2_7 dn2_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_1 dp3 dp3_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_2 dp3_1 dp3_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_3 dp3_2 dp3_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_4 dp3_3 dp3_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_5 dp3_4 dp3_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_6 dp3_5 dp3_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP3_7 dp3_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_1 dn3 dn3_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_2 dn3_1 dn3_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_3 dn3_2 dn3_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_4 dn3_3 dn3_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_5 dn3_4 dn3_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_6 dn3_5 dn3_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN3_7 dn3_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_1 dp4 dp4_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_2 dp4_1 dp4_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_3 dp4_2 dp4_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_4 dp4_3 dp4_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_5 dp4_4 dp4_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_6 dp4_5 dp4_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP4_7 dp4_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_1 dn4 dn4_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_2 dn4_1 dn4_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_3 dn4_2 dn4_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_4 dn4_3 dn4_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_5 dn4_4 dn4_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_6 dn4_5 dn4_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN4_7 dn4_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_1 dp5 dp5_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_2 dp5_1 dp5_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_3 dp5_2 dp5_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_4 dp5_3 dp5_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_5 dp5_4 dp5_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_6 dp5_5 dp5_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP5_7 dp5_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_1 dn5 dn5_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_2 dn5_1 dn5_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_3 dn5_2 dn5_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_4 dn5_3 dn5_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_5 dn5_4 dn5_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_6 dn5_5 dn5_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN5_7 dn5_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_1 dp6 dp6_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_2 dp6_1 dp6_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_3 dp6_2 dp6_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_4 dp6_3 dp6_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_5 dp6_4 dp6_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_6 dp6_5 dp6_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDP6_7 dp6_6 sumn vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_1 dn6 dn6_1 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_2 dn6_1 dn6_2 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_3 dn6_2 dn6_3 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_4 dn6_3 dn6_4 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_5 dn6_4 dn6_5 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_6 dn6_5 dn6_6 vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XRDN6_7 dn6_6 sump vss sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}

* RESONATOR
* v2 enters like the DAC, so the loop filter gains a pair of in-band poles and the NTF its zeros
XRGP_1 fbp rgp_1 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_2 rgp_1 rgp_2 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_3 rgp_2 rgp_3 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_4 rgp_3 rgp_4 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_5 rgp_4 rgp_5 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_6 rgp_5 rgp_6 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_7 rgp_6 rgp_7 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_8 rgp_7 rgp_8 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGP_9 rgp_8 sumn vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_1 fbn rgn_1 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_2 rgn_1 rgn_2 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_3 rgn_2 rgn_3 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_4 rgn_3 rgn_4 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_5 rgn_4 rgn_5 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_6 rgn_5 rgn_6 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_7 rgn_6 rgn_7 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_8 rgn_7 rgn_8 vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}
XRGN_9 rgn_8 sump vss sky130_fd_pr__res_high_po W={int1_rg_w} L={int1_rg_l}

* CAPACITOR BANKS
* bottom plate (c1) on the output, away from the summing node
XC0P sump outn sky130_fd_pr__cap_mim_m3_1 W={int1_c0_w} L={int1_c0_w} MF=1
XC0N sumn outp sky130_fd_pr__cap_mim_m3_1 W={int1_c0_w} L={int1_c0_w} MF=1
XBP outn sump code0 code1 code2 code3 vss capbank
XBN outp sumn code0 code1 code2 code3 vss capbank

* RESET SWITCHES
XMRP sump rst outn vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W={int1_rst_w} nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XMRN sumn rst outp vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W={int1_rst_w} nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
.ends int1
