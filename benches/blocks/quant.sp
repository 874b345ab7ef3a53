kazrc block parameters: flash thresholds and loop delay on a slow ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dac.spice

* SUPPLY AND REFERENCES, AS IN THE WHOLE-IP BENCHES
vsup vdd 0 {vdd}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10

* CLOCK, 80 PS EDGES, 50 OHM SOURCE, RISING AT 5 NS + K*12.5 NS
vclk clkgen 0 pulse(0 {vdd} 4.96n 80p 80p 6.17n 12.5n)
rclk clkgen clk 50
xclk clk vdd clkq clkd clkl vdd 0 clkbuf
cclkl clkl 0 50f

* INPUT
* -0.54 V differential up to +0.54 V over 65 cycles from 50 ns, 16.6 mV a cycle, which spans
* every threshold with 110 mV of offset; then back down at once, so that every unit also falls.
* A threshold is read to half a step, 8.3 mV or 0.06 LSB, which the loop shapes like the
* quantizer's own error. Every model run pays for this deck, so the ramp is kept short.
vx x 0 pwl(0 -0.54 50n -0.54 862.5n 0.54 871n 0.54 872n -0.54)
binp inp0 0 v=0.9+v(x)/2
binn inn0 0 v=0.9-v(x)/2
rinp inp0 inp 50
rinn inn0 inn 50

* QUANTIZER AND DAC
xquant inp inn clkq vrefp vrefn vcm q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
xdac q0 q1 q2 q3 q4 q5 q6 clkd vrefp vrefn dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd 0 dac

* DAC LOADS
* R_u (70 kOhm) and Ru2 (71.2 kOhm) in parallel into summing nodes at 0.9 V, with the
* columns' own capacitance
vsum vsum 0 0.9
rlp0 dp0 vsum 35.3k
rlp1 dp1 vsum 35.3k
rlp2 dp2 vsum 35.3k
rlp3 dp3 vsum 35.3k
rlp4 dp4 vsum 35.3k
rlp5 dp5 vsum 35.3k
rlp6 dp6 vsum 35.3k
rln0 dn0 vsum 35.3k
rln1 dn1 vsum 35.3k
rln2 dn2 vsum 35.3k
rln3 dn3 vsum 35.3k
rln4 dn4 vsum 35.3k
rln5 dn5 vsum 35.3k
rln6 dn6 vsum 35.3k
clp0 dp0 0 50f
clp1 dp1 0 50f
clp2 dp2 0 50f
clp3 dp3 0 50f
clp4 dp4 0 50f
clp5 dp5 0 50f
clp6 dp6 0 50f
cln0 dn0 0 50f
cln1 dn1 0 50f
cln2 dn2 0 50f
cln3 dn3 0 50f
cln4 dn4 0 50f
cln5 dn5 0 50f
cln6 dn6 0 50f
cdq0 dq0 0 10f
cdq1 dq1 0 10f
cdq2 dq2 0 10f
cdq3 dq3 0 10f
cdq4 dq4 0 10f
cdq5 dq5 0 10f
cdq6 dq6 0 10f

.control
set num_threads=1
option klu
save v(inp) v(inn) v(clkq) v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4)
+ v(dp5) v(dn5) v(dp6) v(dn6)
tran 1n 912.5n
let vin = v(inp) - v(inn)
let u0 = v(dp0) - v(dn0)
let u1 = v(dp1) - v(dn1)
let u2 = v(dp2) - v(dn2)
let u3 = v(dp3) - v(dn3)
let u4 = v(dp4) - v(dn4)
let u5 = v(dp5) - v(dn5)
let u6 = v(dp6) - v(dn6)
set wr_singlescale
wrdata quant.txt vin v(clkq) u0 u1 u2 u3 u4 u5 u6
.endc
.end
