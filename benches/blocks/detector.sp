kazrc block parameters: detector threshold at the replica node, by bisection over single trials
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/caldet.spice
.param target=1.15

* SUPPLY AND REFERENCES, AS IN THE WHOLE-IP BENCHES
* The replica charges towards its own source, so the node reaches the read edge at a level
* that the search sets, while the detector's reference stays on the ladder midpoint.
vsup vdd 0 {vdd}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10
vrep vrep0 0 {target}
rrep vrep0 vrep 10
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 0 ladder
xcrefp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
xcrefn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4

* CLOCK, 80 PS EDGES, 50 OHM SOURCE, RISING AT 5 NS + K*12.5 NS
vclk clkgen 0 pulse(0 {vdd} 4.96n 80p 80p 6.17n 12.5n)
rclk clkgen clk 50
xclk clk 0 clkq clkd clkl vdd 0 clkbuf

* ONE TRIAL AT CODE 8, AS CALSAR RUNS IT
* held from edge 1, released on edge 5, read on edge 17, arm and read timed as in the replica deck
varm arm 0 pwl(0 0 61.85n 0 61.9n {vdd} 224.35n {vdd} 224.4n 0)
vread read 0 pwl(0 0 211.85n 0 211.9n {vdd} 224.35n {vdd} 224.4n 0)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vdd}

xcal clkl arm read vrep vrefn vcm code0 code1 code2 code3 det detb vdd 0 caldet

.control
set num_threads=1
option klu
save v(vdd) v(xcal.node) v(xcal.detclk) v(det)
* bisection of the replica's source; at code 8 the node reaches about 0.78 of it
let low = 0.8
let high = 1.5
echo "* node at the read edge and the detector's answer" > detector.txt
repeat 10
  let target = (low + high) / 2
  alterparam target = $&target
  reset
  tran 0.5n 232n
  meas tran supply avg v(vdd) from=0 to=200n
  let half = supply / 2
  meas tran tread when v(xcal.detclk)=$&half rise=1 td=215n
  let tanswer = tread + 6n
  meas tran vread find v(xcal.node) at=$&tread
  meas tran answer find v(det) at=$&tanswer
  echo "$&vread $&answer $&supply" >> detector.txt
  if answer > half
    let high = target
  else
    let low = target
  end
end
.endc
.end
