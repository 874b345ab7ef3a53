* kazrc: second-order CT delta-sigma modulator with power-up RC calibration

* LOGIC BUFFER
* Inverter pairs between the logic bridges and the switches they drive.
.subckt kazrc_buf a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small load on the bridge
xn1 m a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ code bits drive five banks of native gates, under 1 ns
xn2 y m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends kazrc_buf

.subckt kazrc_inv a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ drives the four reset switch gates
xn1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends kazrc_inv

* CALIBRATION PATH
* Clock buffer, replica and detector, calsar with its bridges, and the logic drivers.
* The cal bench holds this part alone with the integrators on its code lines.
.subckt kazrc_cal clk rst_n vrefp vrefn vcm clkq clkd code0 code1 code2 code3 done rst vdd vss

* The flash and DAC clocks stop until calibration ends: no kick reaches the ladder
* midpoint while the detector compares against it.
xclk clk run clkq clkd clkl vdd vss clkbuf
xcal clkl arm read vrefp vrefn vcm code0 code1 code2 code3 det detb vdd vss caldet

* Inputs switch at half the supply with 1 ps delay, so no edge reaches the logic as unknown.
abin [clkl rst_n det] [lclk lrst ldet] kazrc_in
.model kazrc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acal [lclk lrst ldet] [lcode3 lcode2 lcode1 lcode0 ldone larm lread lrun] kazrc_calsar
.model kazrc_calsar d_cosim simulation="ivlng" sim_args=["$ROOT/build/calsar.vvp"]
about [lcode3 lcode2 lcode1 lcode0 ldone larm lread lrun] [bcode3 bcode2 bcode1 bcode0 bdone barm bread brun] kazrc_out
.model kazrc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* LOGIC DRIVERS
xbc0 bcode0 code0 vdd vss kazrc_buf
xbc1 bcode1 code1 vdd vss kazrc_buf
xbc2 bcode2 code2 vdd vss kazrc_buf
xbc3 bcode3 code3 vdd vss kazrc_buf
xbdone bdone done vdd vss kazrc_buf
xbrst bdone rst vdd vss kazrc_inv
xbarm barm arm vdd vss kazrc_buf
xbread bread read vdd vss kazrc_buf
xbrun brun run vdd vss kazrc_buf

.ends kazrc_cal

.subckt kazrc vinp vinn vrefp vrefn clk rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 code0 code1 code2 code3 done vdd vss

* CALIBRATION AND CLOCKS
xctl clk rst_n vrefp vrefn vcm clkq clkd code0 code1 code2 code3 done rst vdd vss kazrc_cal

* BIAS
xbias ib1 ib2 vdd vss bias

* LOOP FILTER
xint1 vinp vinn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v1p v1n
+ code0 code1 code2 code3 rst vcm ib1 vdd vss v1p v1n cm1 cm1 v2p v2n int1
xint2 v1p v1n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v2p v2n
+ code0 code1 code2 code3 rst vcm ib2 vdd vss v2p v2n cm2 cm2 int2

* QUANTIZER AND DAC
xquant v2p v2n clkq vrefp vrefn vcm q0 q1 q2 q3 q4 q5 q6 vdd vss quantizer
xdac q0 q1 q2 q3 q4 q5 q6 clkd vrefp vrefn dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd vss dac

* OUTPUT CODE
xbo0 dq0 dout0 vdd vss kazrc_buf
xbo1 dq1 dout1 vdd vss kazrc_buf
xbo2 dq2 dout2 vdd vss kazrc_buf
xbo3 dq3 dout3 vdd vss kazrc_buf
xbo4 dq4 dout4 vdd vss kazrc_buf
xbo5 dq5 dout5 vdd vss kazrc_buf
xbo6 dq6 dout6 vdd vss kazrc_buf

.ends kazrc
