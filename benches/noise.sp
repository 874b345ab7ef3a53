noise: first integrator input-referred noise with the DAC held at a code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param vdd=1.8
.param code=7

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.15
Vrefn vrefn 0 0.65
Vcm vcm 0 0.9

* BIAS
Xbias ib1 ib2 vdd 0 bias
Vdum ib2 dum 0
Xdum dum dum 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE AND RESET
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vrst rst 0 0

* DIFFERENTIAL INPUT WITH DC SERVO
* The DAC is held at 4 of 7, so the servo balances it; its resistor is noiseless
* and its pole sits far below 1 kHz.
Vin vin 0 dc 0 ac 1
Eerr err 0 v1p v1n 1
Rsv err errf 1e9 noisy=0
Csv errf 0 1
Esp insp vcm vol='0.5*v(vin) - 500*v(errf)'
Esn insn vcm vol='-0.5*v(vin) + 500*v(errf)'
Rsp insp inp 50
Rsn insn inn 50

* FIRST INTEGRATOR, DAC UNITS AT 4 OF 7
X1 inp inn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v1p v1n c0 c1 c2 c3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 vcm vcm int1

* NEXT STAGE: INT2 INPUT RESISTORS INTO ITS VIRTUAL GROUND
XLP1 v1p lp1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLP2 lp1 lp2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLP3 lp2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLN1 v1n ln1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLN2 ln1 ln2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
XLN3 ln2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}

.control
set num_threads=1
op
noise v(v1p,v1n) vin dec 20 1k 2meg
setplot noise1
let s2 = inoise_spectrum^2
setplot noise2
let inoise_uvrms = inoise_total*1e6
print inoise_uvrms
.endc
.end
