kazrc power bench
* whole IP converting -3 dBFS at 1.9 MHz for 200 cycles after calibration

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
* The tran bench's, held against a run at reltol 1e-4 by make tolerance.
set xtrtol=7
option gminsteps=0

save v(done) v(vdd) v(vrefp) v(vrefn) i(vsup) i(vrp) i(vrn)
tran 1n 3.6u
meas tran tdone when v(done)=0.9 rise=1
let tstart = tdone + 5 * 12.5n
let tstop = tstart + 200 * 12.5n
let psup = -v(vdd) * i(vsup)
* vrefn sinks current, so each reference counts by the magnitude of its V*I
let pref = abs(v(vrefp) * i(vrp)) + abs(v(vrefn) * i(vrn))
meas tran supply_avg avg psup from=$&tstart to=$&tstop
meas tran reference_avg avg pref from=$&tstart to=$&tstop
let supply_mw = supply_avg * 1000
let reference_mw = reference_avg * 1000
let total_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "total_mw = $&total_mw"
.endc
.end
