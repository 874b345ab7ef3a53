kazrc block parameters: input-referred noise of the first integrator and the DAC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/int2.spice
.param code=7

* SUPPLY AND REFERENCES
* Ideal references, as the noise bench has them: their own noise is the reference's, not int1's.
vdd vdd 0 {vdd}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
xbias ib1 ib2 vdd 0 bias
vdum ib2 dum 0
xdum dum dum 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE AND RESET
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vrst rst 0 0

* DIFFERENTIAL INPUT WITH DC SERVO
* The DAC sits at 4 of 7 and the servo balances its one unit; the servo's resistor is
* noiseless and its pole lies far below 1 kHz.
vin vin 0 dc 0 ac 1
eerr err 0 v1p v1n 1
rsv err errf 1e9 noisy=0
csv errf 0 1
esp insp vcm vol='0.5*v(vin) - 500*v(errf)'
esn insn vcm vol='-0.5*v(vin) + 500*v(errf)'
rsp insp inp 50
rsn insn inn 50

* FIRST INTEGRATOR, DAC UNITS AT 4 OF 7
x1 inp inn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ v1p v1n c0 c1 c2 c3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 vcm vcm int1

* NEXT STAGE: INT2'S INPUT RESISTORS INTO ITS VIRTUAL GROUND
xlp1 v1p lp1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xlp2 lp1 lp2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xlp3 lp2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xln1 v1n ln1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xln2 ln1 ln2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xln3 ln2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}

.control
set num_threads=1
* KLU gives wrong .noise results; this deck keeps the default solver.
op
noise v(v1p,v1n) vin dec 20 1k 2meg
setplot noise1
set wr_singlescale
wrdata noise_spectrum.txt inoise_spectrum
setplot noise2
print inoise_total > noise.txt
.endc
.end
