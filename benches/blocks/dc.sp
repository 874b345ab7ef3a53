kazrc block parameters: integrator elements, DAC unit weights and op-amp gain
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/int2.spice
.include $ROOT/spice/dac.spice
.param flip=0
.param closed=1
.param servo=0
.param code=7

* SUPPLY AND REFERENCES, AS IN THE WHOLE-IP BENCHES
vsup vdd 0 {vdd}
vrp vrp0 0 1.15
rrp vrp0 vrefp 10
vrn vrn0 0 0.65
rrn vrn0 vrefn 10
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 0 ladder
xbias ib1 ib2 vdd 0 bias

* CODE AND RESET
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vrst rst 0 {vdd*closed}

* DAC, TRANSPARENT
* Even units high and odd units low, then the reverse, so the integrators carry one unit's net current.
vclkd clkd 0 0
vq0 q0 0 {vdd*(1-flip)}
vq1 q1 0 {vdd*flip}
vq2 q2 0 {vdd*(1-flip)}
vq3 q3 0 {vdd*flip}
vq4 q4 0 {vdd*(1-flip)}
vq5 q5 0 {vdd*flip}
vq6 q6 0 {vdd*(1-flip)}
xdac q0 q1 q2 q3 q4 q5 q6 clkd vrefp vrefn dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd 0 dac

* AMMETERS INTO EACH INTEGRATOR'S DAC PORTS
* One switch feeds both integrators, so its drop is shared as in the product.
va1p0 dp0 a1p0 0
va1p1 dp1 a1p1 0
va1p2 dp2 a1p2 0
va1p3 dp3 a1p3 0
va1p4 dp4 a1p4 0
va1p5 dp5 a1p5 0
va1p6 dp6 a1p6 0
va1n0 dn0 a1n0 0
va1n1 dn1 a1n1 0
va1n2 dn2 a1n2 0
va1n3 dn3 a1n3 0
va1n4 dn4 a1n4 0
va1n5 dn5 a1n5 0
va1n6 dn6 a1n6 0
va2p0 dp0 a2p0 0
va2p1 dp1 a2p1 0
va2p2 dp2 a2p2 0
va2p3 dp3 a2p3 0
va2p4 dp4 a2p4 0
va2p5 dp5 a2p5 0
va2p6 dp6 a2p6 0
va2n0 dn0 a2n0 0
va2n1 dn1 a2n1 0
va2n2 dn2 a2n2 0
va2n3 dn3 a2n3 0
va2n4 dn4 a2n4 0
va2n5 dn5 a2n5 0
va2n6 dn6 a2n6 0

* INPUT DRIVES
* 0.1 V differential that flips with the DAC, and a slow servo on each input that holds
* its integrator's output balanced while the reset is open.
e1err e1 0 v1p v1n 1
r1sv e1 e1f 1e9
c1sv e1f 0 1
e1p i1p s1p e1f 0 {-500*servo}
e1n i1n s1n e1f 0 {500*servo}
vs1p s1p 0 dc {0.9+0.05*(1-2*flip)} ac 0.5
vs1n s1n 0 dc {0.9-0.05*(1-2*flip)} ac 0.5 180
vf1p f1p 0 {0.9+0.05*(1-2*flip)}
vf1n f1n 0 {0.9-0.05*(1-2*flip)}
e2err e2 0 v2p v2n 1
r2sv e2 e2f 1e9
c2sv e2f 0 1
e2p i2p s2p e2f 0 {-500*servo}
e2n i2n s2n e2f 0 {500*servo}
vs2p s2p 0 dc {0.9+0.05*(1-2*flip)} ac 0.5
vs2n s2n 0 dc {0.9-0.05*(1-2*flip)} ac 0.5 180

* INTEGRATORS
xint1 i1p i1n a1p0 a1p1 a1p2 a1p3 a1p4 a1p5 a1p6 a1n0 a1n1 a1n2 a1n3 a1n4 a1n5 a1n6 v1p v1n
+ c0 c1 c2 c3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 f1p f1n int1
xint2 i2p i2n a2p0 a2p1 a2p2 a2p3 a2p4 a2p5 a2p6 a2n0 a2n1 a2n2 a2n3 a2n4 a2n5 a2n6 v2p v2n
+ c0 c1 c2 c3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2

* LOADS: INT2 INPUT RESISTORS FOR INT1, ABOUT 100 FF OF QUANTIZER FOR INT2
xl1p1 v1p l1p1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1p2 l1p1 l1p2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1p3 l1p2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1n1 v1n l1n1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1n2 l1n1 l1n2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1n3 l1n2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl2p v2p 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xl2n v2n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

.control
set num_threads=1

* RESISTORS AND DAC WEIGHTS IN BOTH DAC STATES, RESETS OPEN AND SERVOS ON
* The op-amps sit at their converting operating point, and each summing node pair stays
* balanced to well under a millivolt, the same in both states.
alterparam closed = 0
alterparam servo = 1
foreach state 0 1
  alterparam flip = $state
  reset
  op
  print v(vrefp) v(vrefn) v(vcm) v(i1p) v(i1n) v(f1p) v(f1n) v(i2p) v(i2n) > op{$state}.txt
  print i(vs1p) i(vs1n) i(vf1p) i(vf1n) i(vs2p) i(vs2n) >> op{$state}.txt
  print i(va1p0) i(va1p1) i(va1p2) i(va1p3) i(va1p4) i(va1p5) i(va1p6) >> op{$state}.txt
  print i(va1n0) i(va1n1) i(va1n2) i(va1n3) i(va1n4) i(va1n5) i(va1n6) >> op{$state}.txt
  print i(va2p0) i(va2p1) i(va2p2) i(va2p3) i(va2p4) i(va2p5) i(va2p6) >> op{$state}.txt
  print i(va2n0) i(va2n1) i(va2n2) i(va2n3) i(va2n4) i(va2n5) i(va2n6) >> op{$state}.txt
end

* LOADED OP-AMP GAIN
* read between each op-amp's summing nodes and outputs, at 1 kHz and at 50 MHz on the single-pole slope
ac lin 1 1e3 1e3
let a1 = abs((v(v1p)-v(v1n))/(v(xint1.sump)-v(xint1.sumn)))
let a2 = abs((v(v2p)-v(v2n))/(v(xint2.sump)-v(xint2.sumn)))
print a1 a2 > gain.txt
ac lin 1 50e6 50e6
let g1 = 50e6*abs((v(v1p)-v(v1n))/(v(xint1.sump)-v(xint1.sumn)))
let g2 = 50e6*abs((v(v2p)-v(v2n))/(v(xint2.sump)-v(xint2.sumn)))
print g1 g2 >> gain.txt

* ELEMENTS, RESETS CLOSED
* Rz then carries the whole current of its summing node. The extracted int1 has no
* schematic names, so its bank is read from the capacitor table by its nets.
alterparam closed = 1
alterparam servo = 0
reset
op
echo "* elements of xint2 with its reset closed" > elements.txt
foreach side p n
  foreach unit 1 2 3 4
    print @r.xint2.xrz{$side}_{$unit}.rhead[p] @r.xint2.xrz{$side}_{$unit}.rhead[i] >> elements.txt
    print @r.xint2.xrz{$side}_{$unit}.rbody[p] @r.xint2.xrz{$side}_{$unit}.rbody[i] >> elements.txt
  end
  print @c.xint2.xc0{$side}.c1[capacitance] >> elements.txt
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    print @c.xint2.xb{$side}.xc{$unit}.c1[capacitance] >> elements.txt
  end
end
show c : capacitance > capacitors.txt
.endc
.end
