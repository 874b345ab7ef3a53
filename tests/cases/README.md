# Test inputs

`rc_ac_10k_2p45.txt`, `rc_ac_plain.txt` and `rc_tran.txt` are generated: `ngspice -b rc_ac.sp`,
run in this folder, writes them from a 10 kΩ resistor into 2.45 pF (τ = 24.5 ns), in both of
ngspice's `wrdata` layouts. They give the RC measurement of `kazrc/rcmeas.py` a known answer.
