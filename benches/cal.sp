kazrc calibration bench
* calibrate, convert, pulse rst_n, calibrate again; then the passive products at every code

.param vdd=1.8
.temp 27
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

* RESET: RELEASED AT 50 NS, PULSED LOW FOR TWO CYCLES AT 1.5 US
vrst rst0 0 pwl(0 0 50n 0 50.1n {vdd} 1.5u {vdd} 1.5001u 0 1.525u 0 1.5251u {vdd})
rrst rst0 rst_n 50

* INPUT, -3 DBFS AT 1.9 MHZ, 50 OHM PER SIDE
vip ip0 0 sin(0.9 0.176777 1.9Meg)
vin in0 0 sin(0.9 -0.176777 1.9Meg)
rip ip0 vinp 50
rin in0 vinn 50

xdut vinp vinn vrefp vrefn clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ code0 code1 code2 code3 done vdd 0 kazrc

* PASSIVE PRODUCTS
.include $ROOT/benches/passive.inc

.control
set num_threads=1
option klu
save v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(xdut.xcal.node)
tran 0.5n 2.7u
set wr_singlescale
wrdata cal.txt v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(xdut.xcal.node)
eprint xdut.lclk xdut.lrst xdut.ldet > events.txt
* PASSIVE PRODUCTS AT EVERY CODE, 100 KHZ
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alter epc0 gain = $&bit0
  alter epc1 gain = $&bit1
  alter epc2 gain = $&bit2
  alter epc3 gain = $&bit3
  ac lin 1 100k 100k
  let r1 = 1 / real(i(vr1b))
  let r2 = 1 / real(i(vr2b))
  let c1 = imag(i(vc1b)) / (2 * pi * 1e5)
  let c2 = imag(i(vc2b)) / (2 * pi * 1e5)
  echo "$&code $&r1 $&c1 $&r2 $&c2" >> passive.txt
  let code = code + 1
end
.endc
.end
