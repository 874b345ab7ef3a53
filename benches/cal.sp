kazrc calibration bench
* calibration path of the IP with both integrators on its code lines: calibrate, pulse rst_n, calibrate again

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/bias.spice
.include build/sim/capbank.spice
.include build/sim/strongarm_det.spice
.include build/sim/ladder.spice
.include build/sim/clkbuf.spice
.include build/sim/replica.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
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

* CALIBRATION PATH
xctl clk rst_n vrefp vrefn vcm clkq clkd code0 code1 code2 code3 done rst vdd 0 kazrc_cal

* REFERENCES AS IN THE PRODUCT
* The quantizer's ladder gives vcm, and the DAC's 5 pF sit on each reference.
* The flash and DAC clocks are stopped until done, so their inputs are left out.
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 0 ladder
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4

* INTEGRATORS ON THE CODE LINES
* Their passive products are read from these very instances after the run. The input
* sits 0.1 V off balance and the DAC lines at the common level, so each resistor
* carries current whenever it is read.
xbias ib1 ib2 vdd 0 bias
vip ip0 0 0.95
vin in0 0 0.85
rip ip0 vinp 50
rin in0 vinn 50
vdac dac 0 0.9
xint1 vinp vinn dac dac dac dac dac dac dac dac dac dac dac dac dac dac v1p v1n
+ code0 code1 code2 code3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 v2p v2n int1
xint2 v1p v1n dac dac dac dac dac dac dac dac dac dac dac dac dac dac v2p v2n
+ code0 code1 code2 code3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2

.control
set num_threads=1
option klu
save v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(vrefp) v(xctl.xcal.node)
+ v(xctl.xcal.xrep.sw0) v(xctl.xcal.xrep.sw1) v(xctl.xcal.xrep.sw2) v(xctl.xcal.xrep.sw3)
tran 0.5n 2.35u
set wr_singlescale
wrdata cal.txt v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(xctl.xcal.node)
wrdata plates.txt v(vrefp) v(xctl.xcal.xrep.sw0) v(xctl.xcal.xrep.sw1) v(xctl.xcal.xrep.sw2) v(xctl.xcal.xrep.sw3)
eprint xctl.lclk xctl.lrst xctl.ldet > events.txt

* ELEMENTS OF THE CALIBRATED INSTANCES
* The extracted int1 carries no schematic names: its elements are read from these tables
* by their nets in the extracted netlist.
show r : i p > resistors.txt
show c : capacitance > capacitors.txt

* Each resistor is its power over its current squared at the last point, so its
* temperature and mismatch are the simulator's own; each capacitor is its value.
echo "* elements of xint1 and xint2 at the end of the run" > elements.txt
foreach side p n
  foreach unit 1 2 3
    print @r.xint2.xrin{$side}_{$unit}.rhead[p] @r.xint2.xrin{$side}_{$unit}.rhead[i] >> elements.txt
    print @r.xint2.xrin{$side}_{$unit}.rbody[p] @r.xint2.xrin{$side}_{$unit}.rbody[i] >> elements.txt
  end
  print @c.xint2.xc0{$side}.c1[capacitance] >> elements.txt
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    print @c.xint2.xb{$side}.xc{$unit}.c1[capacitance] >> elements.txt
  end
end
.endc
.end
