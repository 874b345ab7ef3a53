kazrc calibration bench
* calibrate, convert, pulse rst_n, calibrate again; passive copies count through the codes meanwhile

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
.include $ROOT/build/stim/clock_cal.spice
rclk clkgen clk 50

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10

* RESET: RELEASED AT 50 NS, PULSED LOW FOR TWO CYCLES AT 1.2 US
vrst rst0 0 pwl(0 0 50n 0 50.1n {vdd} 1.2u {vdd} 1.2001u 0 1.225u 0 1.2251u {vdd})
rrst rst0 rst_n 50

* INPUT, -3 DBFS AT 1.9 MHZ, 50 OHM PER SIDE
vip ip0 0 sin(0.9 0.176777 1.9Meg)
vin in0 0 sin(0.9 -0.176777 1.9Meg)
rip ip0 vinp 50
rin in0 vinn 50

xdut vinp vinn vrefp vrefn clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ code0 code1 code2 code3 done vdd 0 kazrc

* PASSIVE PRODUCTS
.include $ROOT/benches/passive_tran.inc

.control
set num_threads=1
option klu
save v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(xdut.xcal.node) i(vr1b) i(vc1b) i(vr2b) i(vc2b)
tran 0.5n 2.35u
set wr_singlescale
wrdata cal.txt v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(xdut.xcal.node)
wrdata passive.txt i(vr1b) i(vc1b) i(vr2b) i(vc2b)
eprint xdut.lclk xdut.lrst xdut.ldet > events.txt
.endc
.end
