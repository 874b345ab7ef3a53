startup: bias and both integrators from a supply ramp and from the op-amp outputs held low
* Cases, one figure, the worst:
*  ramp1    every node at zero, supplies and references ramped over 1 us
*  ramp100  the same over 100 us
*  low      supplies and references at their final values, the operating point taken with
*           both op-amps' outputs held at 0 V by .ic, then released
* each at the corner's own temperature. The reset-mode latch of a bleed three quarters of the
* one in place (four 6/0.25 in series) shows at none of the four corners, only at ss with low
* passives at 125 C, and there only from a slow ramp: released from 0 V, the outputs rise
* through it. That crossing is the project row startup_hot_low_rc.
* In every case vcm is the quantizer's ladder midpoint (tap 7) with the ladder's own resistors
* and decoupling, fed from vrefp and vrefn through 10 Ohm as in the whole-IP bench, so a
* latched op-amp drags it through its CM sense attenuator as it does in the IP. With an ideal
* vcm the slow ramp misses that latch; behind the ladder it finds it.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include build/sim/ladder.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param vdd=1.8
.param code=7
.param tramp=1u
* on = 1: every source at its final value from t = 0 (the held-low case)
.param on=0

* SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 {on*vdd} {tramp} {vdd})
Vrp vrp0 0 pwl(0 {on*1.15} {tramp} 1.15)
Rrp vrp0 vrefp 10
Vrn vrn0 0 pwl(0 {on*0.65} {tramp} 0.65)
Rrn vrn0 vrefn 10
Vrst rst 0 pwl(0 {on*vdd} {tramp} {vdd})
Vc0 c0 0 pwl(0 {on*vdd*(code-2*floor(code/2))} {tramp} {vdd*(code-2*floor(code/2))})
Vc1 c1 0 pwl(0 {on*vdd*(floor(code/2)-2*floor(code/4))} {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
Vc2 c2 0 pwl(0 {on*vdd*(floor(code/4)-2*floor(code/8))} {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
Vc3 c3 0 pwl(0 {on*vdd*(floor(code/8)-2*floor(code/16))} {tramp} {vdd*(floor(code/8)-2*floor(code/16))})

* VCM: THE QUANTIZER'S LADDER, TAP 7
* Its other loads in the IP (comparator and detector gates, the detector reference's
* 10 kOhm and 2.4 pF) carry no DC current and are left out.
Xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 0 ladder

* BIAS, CURRENT SENSED INTO OP-AMP 1
Xbias ib1 ib2 vdd 0 bias
Vsense ib1 ib1s 0

* INPUT FROM AN OUTSIDE DRIVER AT 0.9 V, 50 OHM PER SIDE
Vicm icm 0 pwl(0 {on*0.9} {tramp} 0.9)
Rip icm inp 50
Rin icm inn 50

* DAC UNITS HELD AT 4 OF 7
X1 inp inn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v1p v1n c0 c1 c2 c3 rst vcm ib1s vdd 0 v1p v1n cm1 cm1 v2p v2n int1
X2 v1p v1n vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v2p v2n c0 c1 c2 c3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2

* THE CIRCUIT'S TEMPERATURE, READ BY THE CONTROL BLOCK
Btc tc 0 V=temper

* QUANTIZER INPUT
CQP v2p 0 100f
CQN v2n 0 100f

* OUTPUTS HELD LOW FOR THE LOW CASE'S OPERATING POINT
* The ramp cases start from zero with uic, where these values agree with every other node.
.ic v(v1p)=0 v(v1n)=0 v(v2p)=0 v(v2n)=0

.control
set num_threads=1
save vsense#branch v1p v1n v2p v2n vcm tc
* made before the first run, so that every run's plot reaches them
let worst = 0
let ibias_ua = 0
let vcm1_mv = 0
let vcm2_mv = 0
let case = 0
while case < 3
  if case = 0
    let ramp = 1e-6
    let tend = ramp + 5e-6
    tran 2n $&tend uic
  end
  if case = 1
    let ramp = 100e-6
    let tend = ramp + 5e-6
    alterparam tramp = 100u
    reset
    * 20 ns steps on the slow ramp, 1% of the settling limit
    tran 20n $&tend uic
  end
  if case = 2
    * no ramp: time counts from the release of the outputs at t = 0
    let ramp = 0
    let tend = 4e-6
    alterparam on = 1
    alterparam tramp = 1n
    reset
    tran 2n $&tend
  end
  let tcv = v(tc)
  let temp_c = tcv[0]
  let from = tend - 0.5e-6
  let ib = i(vsense)
  let ocm1 = (v(v1p)+v(v1n))/2
  let ocm2 = (v(v2p)+v(v2n))/2
  meas tran ibf avg ib from=$&from to=$&tend
  meas tran cm1f avg ocm1 from=$&from to=$&tend
  meas tran cm2f avg ocm2 from=$&from to=$&tend
  meas tran vcmf avg v(vcm) from=$&from to=$&tend
  * Settling is the last time point at which any of the three is outside its window, so no
  * measure can fail on a case that never leaves or never enters it: a case still outside
  * at the end reads the whole run after the ramp.
  let e1 = abs(ib-ibf)/(0.02*abs(ibf)+1e-12)
  let e2 = abs(ocm1-cm1f)/0.02
  let e3 = abs(ocm2-cm2f)/0.02
  let out = (e1 gt 1) or (e2 gt 1) or (e3 gt 1)
  let tset = vecmax(time*out)
  let settle = (tset - ramp)/1e-6
  if settle < 0
    let settle = 0
  end

  * A dead bias or a railed or latched common mode settles at once, so the final values
  * are held to their design values before the settling time counts. The constant-gm
  * current follows 1/R^2 and spans about 56 to 81 uA over these cases.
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
  if ramp = 0
    * the held-low case means nothing unless the outputs did start low
    let cm1_start_mv = ocm1[0]*1e3
    let cm2_start_mv = ocm2[0]*1e3
    let vcmv = v(vcm)
    let vcm_start_mv = vcmv[0]*1e3
    echo "cm1_start_mv = $&cm1_start_mv"
    echo "cm2_start_mv = $&cm2_start_mv"
    echo "vcm_start_mv = $&vcm_start_mv"
    if (ocm1[0] > 0.05) or (ocm2[0] > 0.05)
      echo "startup: the held-low case's outputs did not start low, failing"
      let settle = 1000
    end
  end
  if settle > worst
    let worst = settle
  end
  let case_ibias_ua = ibf*1e6
  let case_vcm1_mv = cm1f*1e3
  let case_vcm2_mv = cm2f*1e3
  let case_vcm_mv = vcmf*1e3
  let ramp_us = ramp*1e6
  echo "case = $&case"
  echo "temp_c = $&temp_c"
  echo "ramp_us = $&ramp_us"
  echo "case_settle_us = $&settle"
  echo "case_ibias_ua = $&case_ibias_ua"
  echo "case_vcm1_mv = $&case_vcm1_mv"
  echo "case_vcm2_mv = $&case_vcm2_mv"
  echo "case_vcm_mv = $&case_vcm_mv"
  if case = 1
    * the corner's settled values, from the slow ramp
    let ibias_ua = case_ibias_ua
    let vcm1_mv = case_vcm1_mv
    let vcm2_mv = case_vcm2_mv
  end
  let case = case + 1
end
echo "ibias_ua = $&ibias_ua"
echo "vcm1_mv = $&vcm1_mv"
echo "vcm2_mv = $&vcm2_mv"
let settle_us = worst
print settle_us
.endc
.end
