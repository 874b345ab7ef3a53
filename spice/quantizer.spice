* Flash quantizer: 14-segment ladder and seven StrongARM comparators

.subckt quantizer inp inn clk vrefp vrefn vcm q0 q1 q2 q3 q4 q5 q6 vdd vss

* REFERENCE LADDER
* tap 7 is the midpoint and leaves the block as vcm
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 vcm t8 t9 t10 t11 t12 t13 vss ladder

* COMPARATORS
* comparator k trips at (2k-6)/14 V differential, from taps 7+m and 7-m with m = 2k-6
xcmp0 clk inp inn t1 t13 q0 qb0 vdd vss strongarm
xcmp1 clk inp inn t3 t11 q1 qb1 vdd vss strongarm
xcmp2 clk inp inn t5 t9 q2 qb2 vdd vss strongarm
xcmp3 clk inp inn vcm vcm q3 qb3 vdd vss strongarm
xcmp4 clk inp inn t9 t5 q4 qb4 vdd vss strongarm
xcmp5 clk inp inn t11 t3 q5 qb5 vdd vss strongarm
xcmp6 clk inp inn t13 t1 q6 qb6 vdd vss strongarm

.ends quantizer
