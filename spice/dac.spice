* Thermometer resistor DAC drivers: seven retimed units and the reference decoupling

.subckt dac q0 q1 q2 q3 q4 q5 q6 clk vrefp vrefn
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd vss

* UNITS
xunit0 q0 clk vrefp vrefn dp0 dn0 dq0 vdd vss dacunit
xunit1 q1 clk vrefp vrefn dp1 dn1 dq1 vdd vss dacunit
xunit2 q2 clk vrefp vrefn dp2 dn2 dq2 vdd vss dacunit
xunit3 q3 clk vrefp vrefn dp3 dn3 dq3 vdd vss dacunit
xunit4 q4 clk vrefp vrefn dp4 dn4 dq4 vdd vss dacunit
xunit5 q5 clk vrefp vrefn dp5 dn5 dq5 vdd vss dacunit
xunit6 q6 clk vrefp vrefn dp6 dn6 dq6 vdd vss dacunit

* REFERENCE DECOUPLING
* 5 pF on each reference, so the switch charge at the falling edge is taken locally
* and not through the package path to the reference source
xcrefp vrefp vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
xcrefn vrefn vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4

.ends dac
