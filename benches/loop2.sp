loop2: second integrator loop gain, differential and common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param vdd=1.8
.param code=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.15
Vrefn vrefn 0 0.65
Vcm vcm 0 0.9
Vvg vg 0 0.9

* BIAS
Xbias ib1 ib2 vdd 0 bias
Vdum ib1 dum 0
Xdum dum dum 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE AND RESET
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vrst rst 0 0

* DC SERVO
* The DAC is held at 4 of 7 (v = 1/7), so the input (v1) is servoed to balance it;
* the servo pole sits far below the band of interest.
Eerr err 0 outp outn 1
Rsv err errf 1e9
Csv errf 0 1
Esp insp vg errf 0 -500
Esn insn vg errf 0 500
Rsp insp inp 1
Rsn insn inn 1

* INTEGRATOR, LOOP BROKEN AT THE OP-AMP OUTPUTS
Xi inp inn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ outp outn c0 c1 c2 c3 rst vcm ib2 vdd 0 ap an cm2s cm2g int2
Vpp ap outp dc 0 ac 0
Vpn an outn dc 0 ac 0
Ipp 0 ap dc 0 ac 0
Ipn 0 an dc 0 ac 0

* CM LOOP BROKEN BETWEEN THE SENSE NODE AND THE ERROR PAIR'S GATE
Vcp cm2s cm2g dc 0 ac 0
Icp 0 cm2s dc 0 ac 0

* NEXT STAGE: QUANTIZER INPUT
CQP outp 0 100f
CQN outn 0 100f
Vss vss 0 0

.control
set num_threads=1
save ap an vpp#branch vpn#branch cm2s vcp#branch
op

* differential, voltage then current injection
alter vpp acmag=1
alter vpn acmag=1
alter vpn acphase=180
ac dec 40 1e3 3e9
let vv = (v(ap)-v(an))/2
let iv = (i(vpp)-i(vpn))/2
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=1
alter ipn acphase=180
ac dec 40 1e3 3e9
let vi = (v(ap)-v(an))/2
let ii = (i(vpp)-i(vpn))/2
let t = -1/(1-1/(2*(ac1.iv*vi-ac1.vv*ii)+ac1.vv+ii))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=last
meas ac ph_ugf find tph when tdb=0 fall=last
* The unwrapped phase can sit a turn away, so it is wrapped to +-180 deg first.
let pm_deg = 180 - abs(ph_ugf - 360*floor((ph_ugf + 180)/360))
let ugf_mhz = ugf/1e6
print pm_deg ugf_mhz

* common mode, voltage then current injection
* The CM loop passes only from the sense node to the error pair's gate, so it is broken there.
alter ipp acmag=0
alter ipn acmag=0
alter vcp acmag=1
ac dec 40 1e3 3e9
let cvv = v(cm2s)
let civ = i(vcp)
alter vcp acmag=0
alter icp acmag=1
ac dec 40 1e3 3e9
let cvi = v(cm2s)
let cii = i(vcp)
let tc = -1/(1-1/(2*(ac3.civ*cvi-ac3.cvv*cii)+ac3.cvv+cii))
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac cm_gain_db find tcdb at=1e3
meas ac cm_ugf when tcdb=0 fall=last
meas ac cm_ph_ugf find tcph when tcdb=0 fall=last
let cm_pm_deg = 180 - abs(cm_ph_ugf - 360*floor((cm_ph_ugf + 180)/360))
let cm_ugf_mhz = cm_ugf/1e6
print cm_pm_deg cm_ugf_mhz
.endc
.end
