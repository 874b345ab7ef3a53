quant: flash quantizer, DAC units and clock buffer on a slow input triangle

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/strongarm.spice
.include build/sim/ladder.spice
.include build/sim/dacunit.spice
.include build/sim/clkbuf.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/dac.spice

.param vdd=1.8
.param tper=12.5n
.param ncyc=40

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_src 0 1.15
rrefp refp_src vrefp 10
vrefn refn_src 0 0.65
rrefn refn_src vrefn 10

* CLOCK
* 80 MHz with 150 ps edges through 50 Ohm, rising at 1 ns + k*tper
vclk clk_src 0 pulse(0 {vdd} 0.925n 150p 150p {tper/2-150p} {tper})
rclk clk_src clkin 50
xclk clkin vdd clkq clkd clkl vdd vss clkbuf
cclkl clkl 0 50f

* INPUT
* differential triangle from -0.5 V up to +0.5 V over ncyc cycles and back down, through 50 Ohm
vx x 0 pwl(0 -0.5 {1n + ncyc*tper} 0.5 {1n + 2*ncyc*tper + tper/2} -0.5)
binp inp_src 0 v=0.9 + v(x)/2
binn inn_src 0 v=0.9 - v(x)/2
rinp inp_src inp 50
rinn inn_src inn 50
cinp inp 0 100f
cinn inn 0 100f

* QUANTIZER AND DAC
xquant inp inn clkq vrefp vrefn vcm q0 q1 q2 q3 q4 q5 q6 vdd vss quantizer
xdac q0 q1 q2 q3 q4 q5 q6 clkd vrefp vrefn
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd vss dac

* DAC LOADS
* each side sees R_u = 70k into op-amp 1 and Ru2 = 71.2k into op-amp 2, both at about 0.9 V
vload vl 0 0.9
rlp0 dp0 vl 35.3k
rlp1 dp1 vl 35.3k
rlp2 dp2 vl 35.3k
rlp3 dp3 vl 35.3k
rlp4 dp4 vl 35.3k
rlp5 dp5 vl 35.3k
rlp6 dp6 vl 35.3k
rln0 dn0 vl 35.3k
rln1 dn1 vl 35.3k
rln2 dn2 vl 35.3k
rln3 dn3 vl 35.3k
rln4 dn4 vl 35.3k
rln5 dn5 vl 35.3k
rln6 dn6 vl 35.3k
clp0 dp0 0 50f
clp1 dp1 0 50f
clp2 dp2 0 50f
clp3 dp3 0 50f
clp4 dp4 0 50f
clp5 dp5 0 50f
clp6 dp6 0 50f
cln0 dn0 0 50f
cln1 dn1 0 50f
cln2 dn2 0 50f
cln3 dn3 0 50f
cln4 dn4 0 50f
cln5 dn5 0 50f
cln6 dn6 0 50f
cdq0 dq0 0 10f
cdq1 dq1 0 10f
cdq2 dq2 0 10f
cdq3 dq3 0 10f
cdq4 dq4 0 10f
cdq5 dq5 0 10f
cdq6 dq6 0 10f

.control
set num_threads=1
save v(vdd) v(x) v(inp) v(inn) v(clkin) v(clkq) v(clkd) v(clkl) v(vrefp) v(vrefn) v(vcm)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) i(vdd)
let tper = 12.5e-9
let ncyc = 40
tran 100p 1008n

let vdd = v(vdd)[0]
let vmid = vdd/2
let vd = v(inp) - v(inn)
let tcyc = floor((time - 0.5e-9)/tper)
let phase = time - 0.5e-9 - tcyc*tper

* CLOCK EDGES
* rise and fall, 10 to 90 %, of the three outputs over cycle 10
let trise_max = 0
let tfall_max = 0
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let t0 = 10*tper
foreach node clkq clkd clkl
  meas tran ta when v($node)=$&v10 rise=1 td=$&t0
  meas tran tb when v($node)=$&v90 rise=1 td=$&t0
  meas tran tc when v($node)=$&v90 fall=1 td=$&t0
  meas tran te when v($node)=$&v10 fall=1 td=$&t0
  if tb - ta > trise_max
    let trise_max = tb - ta
  end
  if te - tc > tfall_max
    let tfall_max = te - tc
  end
end
let clk_rise_max = trise_max
let clk_fall_max = tfall_max
print clk_rise_max clk_fall_max
meas tran tci when v(clkin)=$&vmid rise=1 td=$&t0
meas tran tcq when v(clkq)=$&vmid rise=1 td=$&t0
meas tran tcd when v(clkd)=$&vmid rise=1 td=$&t0
let clk_skew_qd = tcd - tcq
let clk_delay_q = tcq - tci
print clk_delay_q clk_skew_qd

* THERMOMETER CODE
* bubbles counted in the settled part of each cycle, 4 to 12 ns after the rising edge
let win = (phase gt 4.5e-9) and (phase lt 12e-9) and (time gt 2*tper)
let bub = 0*time
let bub = bub + (v(q1) gt vmid) and (v(q0) lt vmid)
let bub = bub + (v(q2) gt vmid) and (v(q1) lt vmid)
let bub = bub + (v(q3) gt vmid) and (v(q2) lt vmid)
let bub = bub + (v(q4) gt vmid) and (v(q3) lt vmid)
let bub = bub + (v(q5) gt vmid) and (v(q4) lt vmid)
let bub = bub + (v(q6) gt vmid) and (v(q5) lt vmid)
let bubw = bub*win
meas tran bubble_max max bubw
print bubble_max

* THRESHOLDS AND DECISION TIME
* a rising q marks the first edge above the threshold and a falling one the first edge below it;
* the down slope is a little slower, so its edges fall between those of the up slope
let thr_err_max = 0
let dec_time_max = 0
let ttop = 1n + ncyc*tper
let tstart = 2*tper
let pass = 0
foreach dir rise fall
  let pass = pass + 1
  if pass = 2
    let tstart = ttop
  end
  foreach k 0 1 2 3 4 5 6
    meas tran tq when v(q$k)=$&vmid $dir=1 td=$&tstart
    let n = floor((tq - 0.5e-9)/tper)
    let tedge = 0.5e-9 + n*tper
    meas tran te when v(clkq)=$&vmid rise=1 td=$&tedge
    meas tran vnow find vd at=$&te
    let tprev = te - tper
    meas tran vprev find vd at=$&tprev
    let err = (vnow + vprev)/2 - (2*$k - 6)/14
    if pass = 1
      let errup$k = err
    else
      let err = (err + errup$k)/2
      if abs(err) > thr_err_max
        let thr_err_max = abs(err)
      end
    end
    if tq - te > dec_time_max
      let dec_time_max = tq - te
    end
  end
end
print thr_err_max dec_time_max

* DAC TIMING AND SETTLING
* delay from the clkd fall to the 0.9 V crossing, and to within 0.5 mV of the level at the end of the cycle
let dac_delay_max = 0
let dac_delay_min = 1
let dac_settle_max = 0
let tstart = 2*tper
let pass = 0
foreach dir rise fall
  let pass = pass + 1
  if pass = 2
    let tstart = ttop
  end
  foreach node dp0 dp1 dp2 dp3 dp4 dp5 dp6
    meas tran tx when v($node)=0.9 $dir=1 td=$&tstart
    let n = floor((tx - 0.5e-9 - tper/2)/tper)
    let tf0 = 0.5e-9 + tper/2 + n*tper
    meas tran tf when v(clkd)=$&vmid fall=1 td=$&tf0
    let tend = tf + tper - 0.2e-9
    meas tran vend find v($node) at=$&tend
    let dl = tx - tf
    if dl > dac_delay_max
      let dac_delay_max = dl
    end
    if dl < dac_delay_min
      let dac_delay_min = dl
    end
    if vend > 0.9
      let vset = vend - 0.5e-3
      meas tran ts when v($node)=$&vset rise=1 td=$&tf
    else
      let vset = vend + 0.5e-3
      meas tran ts when v($node)=$&vset fall=1 td=$&tf
    end
    if ts - tf > dac_settle_max
      let dac_settle_max = ts - tf
    end
  end
end
print dac_delay_min dac_delay_max dac_settle_max

* DAC CHANGES ONLY AFTER THE FALLING EDGE
* slope of every output outside 0 to 3 ns after the clkd fall, and the smallest split between the sides
let dwin = ((phase - tper/2) lt -0.2e-9) or ((phase - tper/2) gt 3e-9)
let slope = 0*time
let slope = slope + abs(deriv(v(dp0))) + abs(deriv(v(dp1))) + abs(deriv(v(dp2))) + abs(deriv(v(dp3)))
let slope = slope + abs(deriv(v(dp4))) + abs(deriv(v(dp5))) + abs(deriv(v(dp6)))
let slopew = slope*dwin*(time gt 2*tper)
meas tran dac_slope_off_max max slopew
let split = abs(v(dp0) - v(dn0))
let split = min(split, abs(v(dp3) - v(dn3)))
let split = min(split, abs(v(dp6) - v(dn6)))
let splitw = split + 10*(1 - dwin) + 10*(time lt 2*tper)
meas tran dac_split_min min splitw

* SWITCH RESISTANCE
* from the drop across the on switch of unit 6 at the top of the triangle, 7.1 uA into 35.3k
meas tran vtop find v(dp6) at=$&ttop
meas tran vrp find v(vrefp) at=$&ttop
meas tran vbot find v(dn6) at=$&ttop
meas tran vrn find v(vrefn) at=$&ttop
let ron_p = (vrp - vtop)/((vtop - 0.9)/35.3e3)
let ron_n = (vbot - vrn)/((0.9 - vbot)/35.3e3)
print ron_p ron_n

* SUPPLY AND REFERENCES
meas tran idd avg i(vdd) from=20n to=$&ttop
let supply_current = -idd
meas tran vcm_avg avg v(vcm) from=20n to=$&ttop
meas tran vcm_min min v(vcm) from=20n
meas tran vcm_max max v(vcm) from=20n
let vcm_ripple = vcm_max - vcm_min
print supply_current vcm_avg vcm_ripple
.endc

.end
