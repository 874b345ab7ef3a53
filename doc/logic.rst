Calibration logic
=================

calsar is the SAR state machine of the power-up RC calibration. In the transistor benches it
runs under ngspice's d_cosim with Icarus. Its own verification is three command benches with
no process corners: a self-checking bench around the real-number replica, a reset test, and
the stock OpenROAD flow with its slow and fast corners. Each prints its figures for signoff,
and ``make logic-test`` and ``make flow`` run them outside signoff, in ``build/``.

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

The block has 60 cells after synthesis on a 50 × 50 µm die. The worst setup path is rst_n's
recovery at a falling-edge register, and the worst hold path a register's own feedback at
the fast corner. The slack is the same in three runs.

The planted fault ``tests/faults/calsar_kept_bit_inverted.patch`` inverts the kept bit's
detector polarity. On a copy with it applied the logic bench counts 243 failures.
``tests/test_logic.py`` runs both benches on calsar and on a few other slips (a charge one
cycle long, a search reset only on a clock edge, a search after done, run left out of
reset, falling-edge outputs reset only on an edge, and det copied into the code), each of
which its bench catches.

Run time
--------

The logic bench takes 0.4 CPU seconds, the reset test 0.3 and the flow 1.8 CPU minutes
(``/usr/bin/time`` around ``signoff sim``), of which global and detailed routing are about
one minute.
