kazrc loop gain bench
* loop filter from the DAC units to v2, both integrators with the resonator closed, at the code nearest nominal

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/sim/opamp.spice
.include build/sim/capbank.spice
.include build/sim/bias.spice
.include build/sim/dacunit.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/benches/passive.inc

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vcm vcm 0 0.9
vrst rst 0 0
vclk clk 0 0
vone one 0 {vdd}
xbias ib1 ib2 vdd 0 bias

* DAC
* Units 0 to 3 hold a one and 4 to 6 a zero, each latch transparent with its clock low.
* The zeros take their references from a pair driven in antiphase, so every unit's outputs
* carry the same AC drive through its own switches: 1 V differential, v = 2 FS. That pair
* sits 4/3 as far from 0.9 V, so the seven units sum to zero at DC; with the product's
* levels (v = 1/7) the operating point failed to converge after a 5% change of Ru2.
vrpa rpa 0 dc 1.15 ac 0.5
vrna rna 0 dc 0.65 ac 0.5 180
vrpb rpb 0 dc 1.233333 ac 0.5 180
vrnb rnb 0 dc 0.566667 ac 0.5
xu0 one clk rpa rna dp0 dn0 dq0 vdd 0 dacunit
xu1 one clk rpa rna dp1 dn1 dq1 vdd 0 dacunit
xu2 one clk rpa rna dp2 dn2 dq2 vdd 0 dacunit
xu3 one clk rpa rna dp3 dn3 dq3 vdd 0 dacunit
xu4 0 clk rpb rnb dp4 dn4 dq4 vdd 0 dacunit
xu5 0 clk rpb rnb dp5 dn5 dq5 vdd 0 dacunit
xu6 0 clk rpb rnb dp6 dn6 dq6 vdd 0 dacunit

* DC SERVO
* The resonator gives the loop a DC gain of about 57 from the input, so the input is servoed
* to hold v2 balanced against any offset. The servo's crossover sits near 5 uHz.
eerr err 0 v2p v2n 1
rsv err errf 1e9
csv errf 0 1
esp sp vcm errf 0 -500
esn sn vcm errf 0 500
rsp sp vinp 50
rsn sn vinn 50

* LOOP FILTER AT THE CODE OF THE PASSIVE COPIES
xint1 vinp vinn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v1p v1n
+ pc0 pc1 pc2 pc3 rst vcm ib1 vdd 0 v1p v1n cm1 cm1 v2p v2n int1
xint2 v1p v1n dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 v2p v2n
+ pc0 pc1 pc2 pc3 rst vcm ib2 vdd 0 v2p v2n cm2 cm2 int2

* QUANTIZER INPUT, AS IN THE SECOND INTEGRATOR'S LOOP BENCH
cqp v2p 0 100f
cqn v2n 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODE NEAREST NOMINAL
* The replica is built of Rin units and bank units with no extracted wiring across them, so
* calibration centres the passive copies' Rin*C1 on 24.5 ns, and the code is taken so.
* The copies must keep the replica's target when the integrators' elements are pre-distorted,
* or the code moves to undo the change.
* Each bit's units and switch form their own branch between the same two nodes, so the banks
* are read at codes 0, 1, 2, 4 and 8 only, and every other code is the sum of its bits' steps.
let bank1 = vector(5)
let bank2 = vector(5)
let rin = vector(1)
let r2 = vector(1)
let step = 0
while step < 5
  let code = 0
  if step > 0
    let code = 2 ^ (step - 1)
  end
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  alter epc0 gain = $&bit0
  alter epc1 gain = $&bit1
  alter epc2 gain = $&bit2
  alter epc3 gain = $&bit3
  ac lin 1 100k 100k
  let rin[0] = 1 / real(i(vr1b))
  let r2[0] = 1 / real(i(vr2b))
  let bank1[step] = imag(i(vc1b)) / (2 * pi * 1e5)
  let bank2[step] = imag(i(vc2b)) / (2 * pi * 1e5)
  let step = step + 1
  destroy all
end
let best = 0
let best_error = 1e9
let code = 0
while code < 16
  let c1 = bank1[0]
  let c2 = bank2[0]
  let bit = 0
  while bit < 4
    if floor(code / 2 ^ bit) % 2 = 1
      let c1 = c1 + bank1[bit + 1] - bank1[0]
      let c2 = c2 + bank2[bit + 1] - bank2[0]
    end
    let bit = bit + 1
  end
  echo "$&code $&rin $&c1 $&r2 $&c2" >> passive.txt
  let error = abs(rin * c1 / 24.5e-9 - 1)
  if error < best_error
    let best = code
    let best_error = error
  end
  let code = code + 1
end
let bit0 = best % 2
let bit1 = floor(best / 2) % 2
let bit2 = floor(best / 4) % 2
let bit3 = floor(best / 8) % 2
alter epc0 gain = $&bit0
alter epc1 gain = $&bit1
alter epc2 gain = $&bit2
alter epc3 gain = $&bit3
echo "$&best" > code.txt

* LOOP FILTER
* v2p - v2n for 1 V on every unit is -L(s), since the DAC subtracts.
save v(v2p) v(v2n) v(v1p) v(v1n) v(vinp) v(vinn) v(dp0) v(dn0) v(dp6) v(dn6)
op
print v(dp0) v(dn0) v(dp6) v(dn6) v(v1p)-v(v1n) v(v2p)-v(v2n) v(vinp)-v(vinn) > operating.txt
ac oct 1 5e6 20e6
let h = v(v2p) - v(v2n)
let h_re = real(h)
let h_im = imag(h)
wrdata loop_high.txt h_re h_im
ac lin 401 0.8e6 1.6e6
let h = v(v2p) - v(v2n)
let h_re = real(h)
let h_im = imag(h)
wrdata loop_peak.txt h_re h_im
.endc
.end
