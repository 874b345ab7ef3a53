kazrc capacitor code bench
* passive RC of each integrator at all 16 codes, and each integrator's gain at fs/2

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/benches/passive.inc

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65
vcm vcm 0 0.9
vrst rst 0 0
xbias ib1 ib2 vdd 0 bias

* DC SERVOS
* The DAC is held at 4 of 7, so each input is servoed to balance it; the servo pole
* sits far below 40 MHz.
e1err e1 0 o1p o1n 1
r1sv e1 e1f 1e9
c1sv e1f 0 1
e1p s1p vcm e1f 0 -500
e1n s1n vcm e1f 0 500
v1ap s1p a1p dc 0 ac 0.5
v1an s1n a1n dc 0 ac -0.5
r1p a1p i1p 50
r1n a1n i1n 50

e2err e2 0 o2p o2n 1
r2sv e2 e2f 1e9
c2sv e2f 0 1
e2p s2p vcm e2f 0 -500
e2n s2n vcm e2f 0 500
v2ap s2p a2p dc 0 ac 0.5
v2an s2n a2n dc 0 ac -0.5
r2p a2p i2p 50
r2n a2n i2n 50

* INTEGRATORS AT THE CODE OF THE PASSIVE COPIES
xi1 i1p i1n vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ o1p o1n pc0 pc1 pc2 pc3 rst vcm ib1 vdd 0 o1p o1n cm1 cm1 o2p o2n int1
xi2 i2p i2n vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefp vrefp vrefp
+ o2p o2n pc0 pc1 pc2 pc3 rst vcm ib2 vdd 0 o2p o2n cm2 cm2 int2

* LOADS: INT2 INPUT RESISTORS FOR INT1, ABOUT 100 FF OF QUANTIZER FOR INT2
xl1p o1p l1p1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1p2 l1p1 l1p2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1p3 l1p2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1n o1n l1n1 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1n2 l1n1 l1n2 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl1n3 l1n2 vcm 0 sky130_fd_pr__res_high_po W={int2_res_w} L={int2_r2_l}
xl2p o2p 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xl2n o2n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

.control
set num_threads=1
let code = 0
while code < 16
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alter epc0 gain = $&bit0
  alter epc1 gain = $&bit1
  alter epc2 gain = $&bit2
  alter epc3 gain = $&bit3
  ac lin 1 100k 100k
  let r1 = 1 / real(i(vr1b))
  let r2 = 1 / real(i(vr2b))
  let c1 = imag(i(vc1b)) / (2 * pi * 1e5)
  let c2 = imag(i(vc2b)) / (2 * pi * 1e5)
  echo "$&code $&r1 $&c1 $&r2 $&c2" >> passive.txt
  ac lin 1 40Meg 40Meg
  let g1 = abs(v(o1p) - v(o1n))
  let g2 = abs(v(o2p) - v(o2n))
  echo "$&code $&g1 $&g2" >> gains.txt
  let code = code + 1
  destroy all
end
.endc
.end
