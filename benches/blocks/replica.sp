kazrc block parameters: replica node at the read edge of a calibration trial, at every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/caldet.spice

* SUPPLY AND REFERENCES, AS IN THE WHOLE-IP BENCHES
vsup vdd 0 {vdd}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 0 ladder
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4

* CLOCK, 80 PS EDGES, 50 OHM SOURCE, RISING AT 5 NS + K*12.5 NS
* The flash and DAC clocks stay off, as during calibration.
vclk clkgen 0 pulse(0 {vdd} 4.96n 80p 80p 6.17n 12.5n)
rclk clkgen clk 50
xclk clk 0 clkq clkd clkl vdd 0 clkbuf

* TRIALS AS CALSAR RUNS THEM
* A trial takes 17 cycles from edge 1 + 17t: 4 held, release on the fifth edge, read 12 edges
* later. arm and read change 0.6 ns after a falling edge at the clock pin, as calsar's do
* after clkl; any sooner and read overlaps the end of clkl's high phase and clocks the detector
* a half cycle early. The code moves up by one each trial, 3 ns after its first edge, while the
* node is held.
varm arm 0 pulse(0 {vdd} 61.85n 50p 50p 162.45n 212.5n)
vread read 0 pulse(0 {vdd} 211.85n 50p 50p 12.45n 212.5n)
vc0 code0 0 pulse(0 {vdd} 233n 50p 50p 212.45n 425n)
vc1 code1 0 pulse(0 {vdd} 445.5n 50p 50p 424.95n 850n)
vc2 code2 0 pulse(0 {vdd} 870.5n 50p 50p 849.95n 1700n)
vc3 code3 0 pulse(0 {vdd} 1720.5n 50p 50p 1699.95n 3400n)

xcal clkl arm read vrefp vrefn vcm code0 code1 code2 code3 det detb vdd 0 caldet

.control
set num_threads=1
option klu
save v(vdd) v(vrefp) v(xcal.node) v(xcal.detclk) v(det)
tran 0.5n 3.42u
set wr_singlescale
wrdata replica.txt v(vdd) v(vrefp) v(xcal.node) v(xcal.detclk) v(det)
.endc
.end
