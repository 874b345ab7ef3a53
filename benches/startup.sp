startup: bias and both integrators from a supply ramp, all nodes at zero
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param vdd=1.8
.param code=7
.param tramp=1u

* SUPPLY AND REFERENCES, ALL RAMPED FROM ZERO
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vrefp vrefp 0 pwl(0 0 {tramp} 1.15)
Vrefn vrefn 0 pwl(0 0 {tramp} 0.65)
Vcm vcm 0 pwl(0 0 {tramp} 0.9)
Vrst rst 0 pwl(0 0 {tramp} {vdd})
Vc0 c0 0 pwl(0 0 {tramp} {vdd*(code-2*floor(code/2))})
Vc1 c1 0 pwl(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
Vc2 c2 0 pwl(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
Vc3 c3 0 pwl(0 0 {tramp} {vdd*(floor(code/8)-2*floor(code/16))})

* BIAS, CURRENT SENSED INTO OP-AMP 1
Xbias ib1 ib2 vdd 0 bias
Vsense ib1 ib1s 0

* INPUT THROUGH 50 OHM AT THE COMMON MODE
Rip vcm inp 50
Rin vcm inn 50

* DAC UNITS HELD AT 4 OF 7
X1 inp inn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v1p v1n c0 c1 c2 c3 rst vcm ib1s vdd 0 v1p v1n cm1 cm1 v2p v2n int1
X2 v1p v1n vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v2p v2n c0 c1 c2 c3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2

* QUANTIZER INPUT
CQP v2p 0 100f
CQN v2n 0 100f

.control
set num_threads=1
save vsense#branch v1p v1n v2p v2n
let worst = 0
let ramp = 1e-6
let tstep = 2e-9
let case = 0
while case < 2
  if case = 1
    let ramp = 100e-6
    * 20 ns steps on the slow ramp, 1% of the settling limit
    let tstep = 20e-9
    alterparam tramp = 100u
    reset
  end
  let tend = ramp + 5e-6
  tran $&tstep $&tend uic
  let from = ramp + 4.5e-6
  let ib = i(vsense)
  let cm1 = (v(v1p)+v(v1n))/2
  let cm2 = (v(v2p)+v(v2n))/2
  meas tran ibf avg ib from=$&from to=$&tend
  meas tran cm1f avg cm1 from=$&from to=$&tend
  meas tran cm2f avg cm2 from=$&from to=$&tend
  let e1 = abs(ib-ibf)/(0.02*abs(ibf)+1e-12)
  let e2 = abs(cm1-cm1f)/0.02
  let e3 = abs(cm2-cm2f)/0.02
  meas tran t1 when e1=1 fall=last
  meas tran t2 when e2=1 fall=last
  meas tran t3 when e3=1 fall=last
  let tset = t1
  if t2 > tset
    let tset = t2
  end
  if t3 > tset
    let tset = t3
  end
  let settle = (tset - ramp)/1e-6
  if settle < 0
    let settle = 0
  end

  * A dead bias or a railed common mode settles at once, so the final values are held
  * to their design values before the settling time counts. The constant-gm current
  * follows 1/R^2 and spans about 48 to 67 uA over the corners.
  if (ibf < 25e-6) or (ibf > 100e-6)
    echo "startup: bias current outside half to twice its 50 uA design value, failing"
    let settle = 1000
  end
  if abs(cm1f - 0.9) > 0.05
    echo "startup: first op-amp output common mode off 0.9 V, failing"
    let settle = 1000
  end
  if abs(cm2f - 0.9) > 0.05
    echo "startup: second op-amp output common mode off 0.9 V, failing"
    let settle = 1000
  end
  if settle > worst
    let worst = settle
  end
  let ibias_ua = ibf*1e6
  let vcm1_mv = cm1f*1e3
  let vcm2_mv = cm2f*1e3
  let ramp_us = ramp*1e6
  echo "ramp_us = $&ramp_us"
  echo "ibias_ua = $&ibias_ua"
  echo "vcm1_mv = $&vcm1_mv"
  echo "vcm2_mv = $&vcm2_mv"
  let case = case + 1
end
let settle_us = worst
print settle_us
.endc
.end
