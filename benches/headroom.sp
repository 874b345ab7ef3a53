headroom: saturation margins of both op-amps' current sources at their operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param vdd=1.8
.param code=7
.param swing=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.15
Vrefn vrefn 0 0.65
Vcm vcm 0 0.9

* BIAS
Xbias ib1 ib2 vdd 0 bias

* CODE AND RESET
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vrst rst 0 0

* DC SERVOS
* Each DAC is held at 4 of 7, so each input is servoed to balance it, as in the loop benches.
* The second servo can hold op-amp 2 at a differential output of swing instead of zero.
E1err e1 0 v1p v1n 1
R1sv e1 e1f 1e9
C1sv e1f 0 1
E1p in1p s1p e1f 0 -500
E1n in1n s1n e1f 0 500
R1p in1p i1p 50
R1n in1n i1n 50
E2err e2 0 vol='v(v2p)-v(v2n)-swing'
R2sv e2 e2f 1e9
C2sv e2f 0 1
E2p in2p s2p e2f 0 -500
E2n in2n s2n e2f 0 500

* AC DRIVE
* The op-amp gain is read between each summing node and the outputs, so the load is the real one.
Vs1p s1p vcm dc 0 ac 0.5
Vs1n s1n vcm dc 0 ac 0.5 180
Vs2p s2p vcm dc 0 ac 0.5
Vs2n s2n vcm dc 0 ac 0.5 180

* FIRST INTEGRATOR, LOADED BY INT2 INPUT RESISTORS INTO A VIRTUAL GROUND
X1 i1p i1n vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v1p v1n c0 c1 c2 c3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 v2p v2n int1
XLP1 v1p lp1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLP2 lp1 lp2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLP3 lp2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLN1 v1n ln1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLN2 ln1 ln2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLN3 ln2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}

* OP-AMP 1 AT ITS DC OPERATING POINT
* int1 is simulated as its extraction, whose devices carry no schematic names, so op-amp 1's
* margins are read on a copy of the op-amp cell in int1's DC network: Rin from the servoed
* input, the seven DAC resistors in parallel (one Rin-type unit from their mean level), and
* Rg from the common mode. Its bias is a second copy of the bias cell.
Xbias1 ib1s ib2s vdd 0 bias
Vdum1 ib2s dum1 0
Xdum1 dum1 dum1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
E3err e3 0 v3p v3n 1
R3sv e3 e3f 1e9
C3sv e3f 0 1
E3p in3p vcm e3f 0 -500
E3n in3n vcm e3f 0 500
XR3P in3p s3p 0 sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XR3N in3n s3n 0 sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
Vd3p d3p 0 {(4*1.15+3*0.65)/7}
Vd3n d3n 0 {(3*1.15+4*0.65)/7}
XD3P d3p s3n 0 sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XD3N d3n s3p 0 sky130_fd_pr__res_high_po W={int1_res_w} L={int1_rin_l}
XG3P vcm s3n 0 sky130_fd_pr__res_high_po W={int1_rg_w} L={9*int1_rg_l}
XG3N vcm s3p 0 sky130_fd_pr__res_high_po W={int1_rg_w} L={9*int1_rg_l}
X3 s3p s3n v3p v3n vcm ib1s vdd 0 cm3 cm3 opamp
XL3P1 v3p l3p1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XL3P2 l3p1 l3p2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XL3P3 l3p2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XL3N1 v3n l3n1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XL3N2 l3n1 l3n2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XL3N3 l3n2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}

* SECOND INTEGRATOR
X2 in2p in2n vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v2p v2n c0 c1 c2 c3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2

.control
set num_threads=1
op

* CURRENT SOURCES
* tails, output-stage sinks and the first-stage loads that the error amplifier mirrors into
set nmos = ( xmt xme0 xm6p xm6n xmlp xmln )
set pmos = ( xm3p xm3n )
let worst = 10
set worst_device = none
* op-amp 1 is the copy x3, op-amp 2 the one inside x2; each margin is printed as margin_opN_DEVICE_v
foreach op 1 2
  if $op = 1
    set amp = x3
  else
    set amp = x2.xop
  end
  foreach dev $nmos
    let vds = @m.{$amp}.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.{$amp}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let margin = abs(vds) - abs(vdsat)
    echo "margin_op{$op}_{$dev}_v = $&margin"
    if margin < worst
      let worst = margin
      set worst_device = "{$amp}.{$dev}"
    end
  end
  foreach dev $pmos
    let vds = @m.{$amp}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.{$amp}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let margin = abs(vds) - abs(vdsat)
    echo "margin_op{$op}_{$dev}_v = $&margin"
    if margin < worst
      let worst = margin
      set worst_device = "{$amp}.{$dev}"
    end
  end
end
let sat_margin_v = worst
echo "worst device: $worst_device"
print sat_margin_v

* LOADED GAIN AND GAIN-BANDWIDTH
ac dec 40 1e3 1e9
let a1 = db((v(v1p)-v(v1n))/(v(x1.sump)-v(x1.sumn)))
let a2 = db((v(v2p)-v(v2n))/(v(x2.sump)-v(x2.sumn)))
meas ac gain1_db find a1 at=1e3
meas ac gain2_db find a2 at=1e3
* read at 50 MHz, on the single-pole slope
meas ac g1 find a1 at=50e6
meas ac g2 find a2 at=50e6
let gbw1_mhz = 50*10^(g1/20)
let gbw2_mhz = 50*10^(g2/20)
let gain_db = min(gain1_db, gain2_db)
let gbw_mhz = min(gbw1_mhz, gbw2_mhz)
print gbw1_mhz gbw2_mhz gain_db gbw_mhz

* OP-AMP 2 OUTPUT STAGE AT 0.4 V PER SIDE
alterparam swing = 0.8
reset
op
let worst = 10
foreach dev xm5p xm5n
  let margin = abs(@m.x2.xop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x2.xop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
end
foreach dev xm6p xm6n
  let margin = abs(@m.x2.xop.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x2.xop.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
  end
end
let v2_diff = v(v2p) - v(v2n)
let swing_margin_v = worst
print v2_diff swing_margin_v
.endc
.end
