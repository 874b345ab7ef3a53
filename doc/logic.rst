Calibration logic
=================

calsar is the SAR state machine of the power-up RC calibration. In the transistor benches it
runs under ngspice's d_cosim with Icarus. Its own verification is three command benches with
no process corners: a self-checking bench around the real-number replica, a reset test, and
the stock OpenROAD flow with its slow and fast corners, which also runs the first two on its
routed netlist. Each prints its figures for signoff, and ``make logic-test`` and ``make flow``
run them outside signoff, in ``build/``.

Logic bench
-----------

``benches/logic_tb.sv`` puts calsar around ``model/replica.sv`` and sweeps the RC spread.
The replica's time constant at each code is the nominal one times the spread times the
bank's capacitance, 0.72 + 0.68·code/15 of nominal. The bench computes the expected code
from the charge equation, not from a second search: a code is short when its time constant
is under τ_trip = 12·Ts / ln(vrefp/(vrefp − vth)) = 98.29 ns, and the expected code is the
last short code, or 0 when none is. The nominal replica time constant is placed half a code
step below τ_trip (96.11 ns), and the nominal spread then expects code 6.

The cases are:

- 151 spreads from 0.70 to 1.45, released on either clock phase. The process spreads the
  RC from 0.73 to 1.36, and the expected code is 15 below a spread of 0.7305 and 0 above
  1.336, so the grid passes both ends;
- each of the 16 decision boundaries from both sides, 1e-5 of the spread apart;
- a reset pulsed mid-search at 11 points from the first edge to the edge after done (in
  the hold, at the release, during the charge, on the read edge and on the decision edge),
  4 ns wide inside a cycle and 3 cycles wide across edges, 22 cases in all.

Each case checks the code against the expected one, done within 128 cycles of the release
and exactly 4 read edges on the way. After done it moves the spread to the far end of the
range and holds the code, done, arm, read and run for 96 cycles. After a reset mid-search,
done, arm, read and run must fall at once, and the search after the new release must find
the expected code. At the end every trial code must have read the detector both high and
low, and every code must have been found. Each failed check counts once in ``failures``
and is printed with its case.

run gates the flash and DAC clocks, so it must stay low until done. The bench samples run
1 ns after every clock edge in every case, including the part of a search cut short by a
reset, and counts one failure in a case where run is high while done is low. From each
release it also samples done, arm, read and run 1 ns after every edge up to the falling edge
after done, against the sequence below, and counts one failure for a search that leaves it.
Edges are the rising edges from the release, 17 to a trial. The replica is held at vss for
4 cycles from the release or from the previous decision.

.. list-table::
   :header-rows: 1

   * - Rising edge in trial
     - arm
     - read
     - Action
   * - 1 to 3
     - 0
     - 0
     - replica held at vss
   * - 4
     - 1
     - 0
     - replica released
   * - 5 to 15
     - 1
     - 0
     - charge
   * - 16
     - 1
     - 1
     - detector read
   * - 17
     - 0
     - 0
     - decision, and done after the fourth trial (edge 68)

arm and read change on the falling edge before the rising edge that takes them. done rises
on edge 68 and run on the falling edge after it. The bench's constants give this sequence,
not calsar's parameters, so a change of RESET_CYCLES or CHARGE_CYCLES fails it.

Reset test
----------

``benches/reset_tb.sv`` holds six instances of calsar, so every case starts from Icarus'
unknown state, and counts the output bits that are not 0 or 1 after reset:

- clock running, det known, through a whole calibration and 200 cycles;
- reset asserted with the clock held low, and with it held high (asynchronous reset);
- det unknown (x), and det floating (z), through a whole calibration;
- det unknown with a reset pulsed mid-search.

Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every bit is known, so
both benches test bits one at a time.

In RTL the cases with det unknown keep a known code only because ``if (!det)`` takes the
else branch on x and keeps the bit under test. The routed netlist writes x into that bit
(see below), so only done, arm, read and run are checked there in those cases.

Unknown detector
----------------

The detector is the StrongARM latch ``strongarm_det`` with a NOR SR latch that holds its
answer. It is clocked on the read edge, and calsar takes det on the next rising edge, one
clock period later. det enters only the next-state
logic of the bit under test. The state, the counters, done, arm, read and run do not depend
on it, so in hardware an unknown detector changes the code and nothing else.

- A metastable detector means the replica node was at the threshold on the read edge. The
  latches almost always resolve within the 12.5 ns before det is taken. If it has not, the
  bit's flip-flop can go metastable in turn, and it settles to 0 or 1. Either answer is
  right for a node at the threshold: a kept bit gives the code on one side of that
  decision's boundary and a cleared bit the code on the other, so the search ends on one of
  the two codes next to the boundary.
- An undriven det (an open, or a detector that is never clocked) floats at a level set by
  leakage and coupling. The input buffer and the gates behind it can read that level
  differently and draw crossover current, and each decision's flip-flop still settles to 0
  or 1. The code is then arbitrary but valid, the search still ends on edge 68 and run
  still rises after done, so the loop starts on a wrong code. calsar cannot see this.

Gate level
----------

``benches/flow.py`` runs the logic bench and the reset test on its own routed netlist
(``6_final.v``) with the kit's functional cell models (``primitives.v`` and
``sky130_fd_sc_hd.v``, compiled with ``FUNCTIONAL`` and an empty ``UNIT_DELAY``) after the flow.
Benches share no results, so the flow bench runs them on the netlist it has just routed,
and the flow runs once. The benches are the RTL ones, unchanged. ``python3 benches/logic.py logic NETLIST`` does the same on any
netlist outside signoff.

``gate_failures`` and ``gate_unknown_outputs`` count only what is expected to pass on gates.
The listed misses below are run, counted in ``gate_listed_failures`` and
``gate_listed_unknown_outputs``, and printed with their first report line and reason. They
are never taken out of the benches. The list is ``GATE_MISSES`` in ``kazrc/logic.py``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Outputs
     - Reason
   * - reset
     - 3, det unknown (x)
     - code
     - each decision writes det into the bit under test, so the cell models make that bit x
   * - reset
     - 4, det floating (z)
     - code
     - as case 3, with z turned into x by the input buffer's cell model
   * - reset
     - 5, det unknown, reset mid-search
     - code
     - as case 3

In hardware these bits are 0 or 1, as described above. done, arm, read and run stay known
in these cases on gates and are counted. A listed miss that stops failing is printed as
such, and should then come off the list.

Flow
----

``benches/flow.py`` runs the kit's stock flow (OpenROAD-flow-scripts, sky130hd) from
``flow/config.mk`` and ``flow/calsar.sdc`` in the run folder, then ``flow/sta.tcl`` on the
routed block with the extracted parasitics. The flow repairs two corners, slow
(ss, −40 C, 1.60 V) and fast (ff, −40 C, 1.95 V), with a hold margin of 0.1 ns. At 1.60 V
the ss Liberty at −40 C is slower than the one at 100 C, and both supplies lie outside the
IP's 1.71 to 1.89 V. The SDC sets 80 MHz, 0.1 ns of uncertainty and 5% early and late
derates. Setup slack includes rst_n's recovery checks and hold slack its removal checks.

``violations`` is the sum of the detailed router's violations, antenna violations after
routing, KLayout DRC markers of the GDS in the flow's sky130hd deck, and slew, capacitance
and fanout violations. The flow's ``make lvs`` fails as installed and is not run.

Results
-------

From ``signoff sim signoff/kazrc.toml BENCH --corner tt --samples 0`` on each bench, on 2523f73.
The clean-clone CI run of a15b278 read the same failures, unknown outputs, violations and
worst slacks:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
   * - logic_bench
     - logic.failures, of 205 cases
     - 0
     - 0
   * -
     - logic.cycles_max (printed)
     -
     - 68
   * - logic_reset
     - reset.unknown_outputs, 1693 checks
     - 0
     - 0
   * - flow_violations
     - flow.violations
     - 0
     - 0
   * - flow_setup
     - flow.setup_slack_ns, slow / fast
     - ≥ 0
     - 1.270 / 1.803
   * - flow_hold
     - flow.hold_slack_ns, slow / fast
     - ≥ 0
     - 0.412 / 0.170
   * - logic_bench_gates
     - flow.gate_failures, of 205 cases on the routed netlist
     - 0
     - 0
   * - logic_reset_gates
     - flow.gate_unknown_outputs, 1693 checks on the routed netlist
     - 0
     - 0
   * -
     - flow.gate_listed_unknown_outputs (printed), cases 3 / 4 / 5
     -
     - 3832 (1268 / 1268 / 1296)

The two gate rows and the listed misses are from ``signoff sim signoff/kazrc.toml flow
--corner tt`` on 19eb93d, which read the same flow figures as above. logic_bench_gates and
logic_reset_gates are project rows.

The block has 60 cells after synthesis on a 50 × 50 µm die. The worst setup path is rst_n's
recovery at a falling-edge register, and the worst hold path a register's own feedback at
the fast corner. The slack is the same in three runs.

The planted fault ``tests/faults/calsar_kept_bit_inverted.patch`` inverts the kept bit's
detector polarity. On a copy with it applied the logic bench counts 243 failures.
``tests/test_logic.py`` runs both benches on calsar and on a few other slips (a charge one
cycle long, a search reset only on a clock edge, a search after done, run left out of
reset, and falling-edge outputs reset only on an edge), each of which its bench catches.
Writing det straight into the bit under test is no slip: that bit is always 1 before its
decision, so for a known det it is the same logic, and it differs from calsar only in how
RTL treats x.

Four slips keep the code and the time of done, so only the run and sequence checks see
them. They are kept as patches in ``tests/cases/``, and ``tests/test_logic.py`` applies each
to a copy of calsar and requires the logic bench to fail:

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Failures
   * - ``calsar_run_held_high.patch``
     - run set on every falling edge after release
     - 410
   * - ``calsar_run_cycle_early.patch``
     - run rises one falling edge before the one after done
     - 410
   * - ``calsar_arm_held_through_decision.patch``
     - arm held high in the decision cycle
     - 205
   * - ``calsar_hold_cycle_short.patch``
     - replica held at vss for 3 cycles, so arm rises a cycle early in every trial
     - 205

The run slips fail both checks in every case, the arm slips the sequence in every case.

Run time
--------

The logic bench takes 0.4 CPU seconds, the reset test 0.3 and the flow 1.8 CPU minutes
(``/usr/bin/time`` around ``signoff sim``), of which global and detailed routing are about
one minute. The two benches on the routed netlist add about 1.3 CPU seconds to the flow
bench.
