RC test inputs for kazrc.rcmeas, 10 kOhm into 2.45 pF
* run from tests/cases: ngspice -b rc_ac.sp
vin in 0 dc 0 ac 1 pulse(0 1 10n 10p 10p 1u 2u)
r1 in out 10k
c1 out 0 2.45p
.control
set num_threads=1
ac dec 5 1e5 1e9
wrdata rc_ac_plain.txt v(out)
set wr_vecnames
set wr_singlescale
wrdata rc_ac_10k_2p45.txt v(out) v(in)
tran 0.2n 200n
wrdata rc_tran.txt v(out)
.endc
.end
