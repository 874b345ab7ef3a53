kazrc whole-IP conversion bench
* -3 dBFS at 1.9 MHz, 5 ps rms clock jitter, calsar running; 1024 cycles after calibration and settling

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/bias.spice
.include build/sim/capbank.spice
.include build/sim/strongarm.spice
.include build/sim/strongarm_det.spice
.include build/sim/ladder.spice
.include build/sim/dacunit.spice
.include build/sim/clkbuf.spice
.include build/sim/replica.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dac.spice
.include $ROOT/spice/caldet.spice
.include $ROOT/spice/kazrc.spice

* CLOCK, 50 OHM SOURCE
.include $ROOT/build/stim/clock_tran.spice
rclk clkgen clk 50

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10

* RESET, RELEASED AT 50 NS
vrst rst0 0 pwl(0 0 50n 0 50.1n {vdd})
rrst rst0 rst_n 50

* INPUT, -3 DBFS AT 1.9 MHZ, 50 OHM PER SIDE
vip ip0 0 sin(0.9 0.176777 1.9Meg)
vin in0 0 sin(0.9 -0.176777 1.9Meg)
rip ip0 vinp 50
rin in0 vinn 50

xdut vinp vinn vrefp vrefn clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ code0 code1 code2 code3 done vdd 0 kazrc

.control
set num_threads=1
option klu

* SIMULATOR SETTINGS
* Held against a run at reltol 1e-4 by make tolerance; keep only what passes it.
set xtrtol=7
option gminsteps=0

save v(done) v(code0) v(code1) v(code2) v(code3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(xdut.v2p) v(xdut.v2n) v(xdut.clkd)
+ v(xdut.dp0) v(xdut.dn0) v(xdut.dp1) v(xdut.dn1) v(xdut.dp2) v(xdut.dn2) v(xdut.dp3) v(xdut.dn3)
+ v(xdut.dp4) v(xdut.dn4) v(xdut.dp5) v(xdut.dn5) v(xdut.dp6) v(xdut.dn6)
tran 1n 14.05u
let v2 = v(xdut.v2p) - v(xdut.v2n)
let u0 = v(xdut.dp0) - v(xdut.dn0)
let u1 = v(xdut.dp1) - v(xdut.dn1)
let u2 = v(xdut.dp2) - v(xdut.dn2)
let u3 = v(xdut.dp3) - v(xdut.dn3)
let u4 = v(xdut.dp4) - v(xdut.dn4)
let u5 = v(xdut.dp5) - v(xdut.dn5)
let u6 = v(xdut.dp6) - v(xdut.dn6)
set wr_singlescale
wrdata tran.txt v(done) v(code0) v(code1) v(code2) v(code3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v2 v(xdut.clkd) u0 u1 u2 u3 u4 u5 u6
.endc
.end
