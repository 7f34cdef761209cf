..
   ----------------------------------------------------------------------------
   flow.rst  Both logic dies through the stock ORFS flow
   ----------------------------------------------------------------------------

=============================
cerd2d routed logic datasheet
=============================

1. Design
=========

Both logic tops, cerd2d_rx on the receive die and cerd2d_tx on the transmit
die, are placed and routed by the kit's stock ORFS flow for asap7, used where
it is installed ($FLOW_HOME). Yosys reads the RTL with read_slang and maps it
at the slow corner (CORNER = WC). Placement, clock tree and timing repair see
both the slow and the fast libraries (CORNERS = slow fast). The flow ends with
a routed database, a GDS, a netlist and a SPEF extracted with the platform's
RCX rules.

``make flow`` runs ``flow/run.sh DIE THREADS`` for both dies at once, with
two thirds of the threads (``FLOW_THREADS``, all cores by default) given to
the receive die. ``make all`` includes it. Each die's work, results, logs and
reports lie under build/flow/DIE. A die is routed again only when the digest
of its sources changes (the RTL, flow/runtime.mk, flow/fastroute.tcl and
flow/DIE/), so a copied tree with new file times keeps its routed dies.

The settings of each die are in flow/DIE/config.mk and its SDC in
flow/DIE/constraint.sdc. Both dies share flow/runtime.mk (section 3) and the
global routing layers in flow/fastroute.tcl. No file of the flow is copied
into the project.

2. Constraints
==============

The SDCs are in ps, as the platform's libraries are. The table below gives
each die's clocks and exceptions.

.. list-table::
   :header-rows: 1

   * - Item
     - cerd2d_rx
     - cerd2d_tx
   * - word clock
     - clk, 1280 ps (local)
     - clk, 1280 ps
   * - 16-bit interface clock
     - fwd_clk16, 640 ps (forwarded)
     - clk16, 640 ps
   * - forwarded word clock
     - fwd_clk32, 1280 ps, edges aligned with fwd_clk16
     - none
   * - relation of the clocks
     - clk asynchronous to fwd_clk16 and fwd_clk32
     - synchronous
   * - crossings
     - max-delay 1280 ps both ways, clock latency ignored, no hold check
     - none
   * - input delay
     - 20 % of the period (lane_word on fwd_clk16, reg_* on clk)
     - 20 % of the period (tx_data on clk)
   * - output delay
     - 20 % of the period (rx_data, rx_valid on fwd_clk32, the rest on clk)
     - 20 % of the period (lane_word on clk16, the rest on clk)
   * - false paths
     - from reset, sb_clock_in, sb_data_in
     - from reset, sb_clock_in, sb_data_in
   * - derate
     - early 0.95, late 1.05
     - early 0.95, late 1.05

The handshaken crossings of the receive die are op_request, op_code, map and
link_up from the local domain, and op_fail, op_done and clock_toggle from the
forwarded word domain. In this OpenSTA a plain ``set_clock_groups
-asynchronous`` removes every path between the groups, set_max_delay
included, and set_max_delay has no ``-datapath_only``. The groups therefore
carry ``-allow_paths``, every path between the two sides is held to one word
period with ``set_max_delay -ignore_clock_latency``, and the hold check
between them is removed with ``set_false_path -hold``. A two-register test
with this OpenSTA showed that a plain group left the max-delay path unreported
and that ``-allow_paths`` brought it back. Reset and the sideband inputs pass
through two-register synchronisers, so they carry no timed path.

3. Settings
===========

The settings below are stock ORFS variables. Those under run time were chosen
for run time (section 5). The constraints and the derate are never eased to
save time.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog with a package
   * - CORNER
     - WC
     - synthesis maps at the slow corner
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, WC and BC NLDM lists
     - repair sees both corners
   * - HOLD_SLACK_MARGIN
     - 50 ps (rx), 20 ps (tx)
     - room for sign-off's timing one corner at a time (section 6)
   * - CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN
     - 45 %, 1, 2 um
     - square core with room for the pins
   * - PLACE_DENSITY
     - 0.45 (platform 0.60)
     - run time: cells spread to the core utilisation
   * - CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1 (stock 0)
     - run time: a free site beside every cell for pin access
   * - FASTROUTE_TCL
     - flow/fastroute.tcl: M2 at 0.5, M3 to M7 at 0.25 (platform: all 0.25)
     - run time: wiring kept off M2 near the pins
   * - SKIP_LAST_GASP
     - 1
     - run time
   * - TNS_END_PERCENT
     - 5 (stock 100)
     - run time, the worst path is still repaired
   * - SKIP_INCREMENTAL_REPAIR
     - 1
     - run time, no repair after global routing

The platform applies its own layer adjustment in its fastroute file, so
ROUTING_LAYER_ADJUSTMENT has no effect on asap7, and FASTROUTE_TCL is read at
floorplan time, so a change to it needs the flow from the floorplan on.

4. Run times
============

Every figure in this section is from the flow's own logs (ORFS ``make
elapsed`` and the CPU time that each step's log ends with). Both dies ran at
once on the shared machine, the receive die on 3 threads and the transmit die
on 2, in run 1 (commit 16b535d, the first settings) and run 2 (commit
eba646d, the settings of section 3 with a hold margin of 20 ps on both dies).
Run 3 (commit 1074774) routed the receive die again, alone on 5 threads, with
its hold margin at 50 ps (section 6). The transmit die's sources did not
change after run 2, so its routed die is that of run 2.

The table below gives the wall and CPU seconds of each group of steps in
runs 1 and 2.

.. list-table::
   :header-rows: 1

   * - Steps
     - rx run 1
     - rx run 2
     - tx run 1
     - tx run 2
   * - synthesis (1_*)
     - 58 / 60
     - 61 / 62
     - 17 / 17
     - 15 / 15
   * - floorplan (2_*)
     - 35 / 39
     - 32 / 36
     - 26 / 27
     - 31 / 32
   * - placement (3_*)
     - 160 / 255
     - 175 / 282
     - 86 / 109
     - 75 / 96
   * - clock tree (4_1_cts)
     - 143 / 329
     - 113 / 258
     - 30 / 39
     - 23 / 29
   * - global route (5_1_grt)
     - 262 / 715
     - 56 / 105
     - 85 / 155
     - 29 / 43
   * - detailed route (5_2_route)
     - 1801 / 5206
     - 1406 / 4060
     - 1256 / 2444
     - 928 / 1808
   * - fill, GDS and report (5_3, 6_*)
     - 96 / 133
     - 99 / 134
     - 50 / 57
     - 47 / 54
   * - whole die, wall s / CPU s
     - 2578 / 6737
     - 1965 / 4937
     - 1572 / 2848
     - 1171 / 2077

Detailed routing is 70 to 87 % of the wall time and of the CPU time in every
run. Its first three passes each reroute most of the die, because the
first leaves violations everywhere (6,519 on the receive die and 2,943 on the
transmit die in run 1), mostly end-of-line keep-out and spacing on M2 next to
the cells' pins. The receive die's router also holds 7 to 8.5 GB.

Run 3 took 1,499 s of wall time and 5,240 CPU s for the receive die alone on
5 threads: synthesis 70 / 72, floorplan 45 / 50, placement 169 / 313, clock
tree 118 / 301, global route 56 / 131, detailed route 913 / 4,221 and the
rest 104 / 152 (wall s / CPU s).

Run 4 is the build of the whole CI run at dd52042, on the logic with the
restart count, the error counters and the registered vote and repair steps,
and with the settings of section 3. ``make flow`` routed both dies at once
from a fresh clone, the receive die on 6 threads and the transmit die on 2.
The receive die took 1,307 s of wall time and 5,283 CPU s (detailed route
816 / 4,477), and the transmit die 1,056 s and 1,878 CPU s (detailed route
851 / 1,649). The flow thus added about 22 minutes of wall time to the CI
run, which took 61 minutes in all on 8 cores (build and tests 1,442 s,
sign-off 2,211 s), within CI's hard limit of 120 minutes and above its
budget of 30.

The plan's budget for both dies is about 15 minutes of wall time and 60
CPU-minutes on 8 cores. Run 4 took 119 CPU-minutes for both dies (88 for the
receive die, 31 for the transmit die) and run 2 took 117, so the CPU budget
is missed by about a factor of 2, almost all of it in the detailed router,
and the wall time by about 7 minutes.

5. Run-time changes
===================

Each change was measured on the step that it acts on, against run 1, as the
table below gives. CPU time is the user and system time of the step's log.
The first two rows each reran one step of run 1 with the
change undone, from run 1's database before that step.

.. list-table::
   :header-rows: 1

   * - Change
     - Measured on
     - With the stock value
     - With the change
   * - SKIP_LAST_GASP = 1, TNS_END_PERCENT = 5
     - rx clock tree step
     - 446 CPU s (1 thread), worst setup -1104.3 ps
     - 329 CPU s (3 threads, run 1), -1104.6 ps
   * - SKIP_INCREMENTAL_REPAIR = 1
     - rx global route step
     - 779 CPU s (2 threads), worst setup -1212.4 ps
     - 715 CPU s (3 threads, run 1), -1215.3 ps
   * - GPL_ROUTABILITY_DRIVEN = 0 (run 1 only)
     - tx whole run to global route
     - global placement 30 s, global route the same
     - 32 s
   * - PLACE_DENSITY 0.45 and CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1
     - tx detailed route, first two passes
     - 690 and 664 CPU s, 2,943 violations after the first
     - 592 and 642 CPU s, 2,813
   * - M2 at 0.5 in FASTROUTE_TCL
     - tx detailed route, first pass
     - 690 CPU s, 2,943 violations
     - 569 CPU s, 2,629
   * - all of section 3 (run 2 against run 1)
     - both dies, whole runs
     - 6,737 and 2,848 CPU s, 2,578 and 1,572 s wall
     - 4,937 and 2,077 CPU s, 1,965 and 1,171 s wall

Routability-driven placement saved nothing on the transmit die, so it was
returned to the stock setting. The cell padding also cut the pin-access
analysis, which both the global and the detailed router run, from 200 s to
6 s of wall time on the receive die, which is most of the global route
step's saving. The two placement and routing changes together cut the
receive die's detailed routing by 22 % of CPU time and the transmit die's by
26 %. The lever that would meet the plan is a smaller receive die, which is
a change of the RTL.

Running both dies at once, with two thirds of the threads for the receive
die, puts the wall time of ``make flow`` at about that of the receive die,
which is the longer of the two in every run.

6. Results
==========

The table below gives the flow bench's figures on the routed dies of run 4,
the build of the whole CI run at dd52042, from the extracted layout
(6_final.spef). They were read with the bench's own sessions on that build
while the CI run went on, and the CI run's own flow bench printed the
same figures, the worse of the two dies (route_violations 0, setup slack
+30.55 and +178.2 ps, hold slack +20.93 and +15.4 ps at the slow and fast
corners, word_period_ns 1.28, serial_period_ns 0.64, derate_pct 5).

.. list-table::
   :header-rows: 1

   * - Figure
     - cerd2d_rx
     - cerd2d_tx
   * - route violations
     - 0
     - 0
   * - setup slack, slow
     - +30.5 ps
     - +162.7 ps
   * - hold slack, slow
     - +20.9 ps
     - +50.6 ps
   * - setup slack, fast
     - +178.2 ps
     - +333.3 ps
   * - hold slack, fast
     - +15.4 ps
     - +21.6 ps
   * - derate
     - 5 %
     - 5 %

Both dies meet every flow row with the word clocks at 1.28 ns and the 16-bit
interface clocks at 0.64 ns. The receive die's instance count after filling
is 87,582 in a die of 10,092 um2.

Runs 1 to 3 routed the receive logic before its vote and repair steps were
registered. They missed setup at the slow corner by -1121.6 ps (run 1),
and -1171.9 ps (run 3), from a lane's slip register to op_fail in the
forwarded word domain, with -1069.7 ps on the map crossing under its
one-period max-delay and -523.7 ps in the local domain. Those paths are now
split into registered steps (the logic datasheet, section 14).

In run 2 the receive die, with a hold margin of 20 ps, had -4.3 ps of hold
slack at the fast corner, on the path from fwd_clk16's gearbox register to
fwd_clk32's word register. The flow repairs hold with both corners in one
session, which sees the two forwarded trees differently from one corner
alone. A margin of 50 ps gave +17.3 ps in run 3. On the registered logic
with the lane word taken on the rising edge, the same margin made the clock
tree step stop with RSZ-0060 after 5,821 hold buffers at the lane_word pins
(the design failure notes, 7.2). The gearbox now takes the lane word on the
falling edge.

7. Flow bench
=============

The flow bench (benches/flow.py, command, no corners) times the routed dies
in OpenSTA, one session for each die and corner, four in all. Each session
reads the liberty files of its corner, which it takes from the flow's own
SLOW_LIB_FILES or FAST_LIB_FILES, the routed netlist 6_final.v and its
parasitics 6_final.spef. It then reads the source SDC from flow/DIE, not the
flow's copy, and sets every clock propagated. An edited SDC thus changes the
figures without a new route. The session writes back the SDC as applied, and
the bench reads the derate from it.

The table below gives the bench's figures. Each is the worse of the two dies.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - route_violations
     - detailedroute__route__drc_errors of the flow's 5_2_route.json, the larger
   * - setup_slack_slow_ps, setup_slack_fast_ps
     - worst setup slack at the corner, the smaller
   * - hold_slack_slow_ps, hold_slack_fast_ps
     - worst hold slack at the corner, the smaller
   * - word_period_ns
     - largest period of clk (both dies) and fwd_clk32
   * - serial_period_ns
     - largest period of fwd_clk16 and clk16
   * - derate_pct
     - smallest distance from 1 of the early and late derates, in %

A part of the derate that no design-wide set_timing_derate covers (early or
late, cell or net delay, clock or data path, rise or fall) counts as 0, so a
missing derate gives 0 %. A derate on listed objects is left out. A missing
file, a failed session, a missing slack or clock, an unconstrained design, a
time unit other than ps or an unparsed derate line makes the bench exit
non-zero. Its last line is bench_cpu_s, the CPU seconds of its own process
and of the OpenSTA sessions that it waited for, which CI's table of bench
times reads.

tests/test_flow.py tests the reading of the route metrics, the session output
and the derate lines with known answers, the worst-die picking in both
orders, and missing or garbled inputs. It also runs one session on a
two-register netlist (tests/cases/flow), where a clock period 100 ps longer
must give exactly 100 ps more setup slack and the same hold slack, and the
derate must read 5 % and cost slack.

8. Planted fault
================

The fault flow_no_derate (tests/faults/flow_no_derate.patch) removes the
derate from both SDCs. It must fail the flow_derate row while the bench exits
0. signoff plants it in a copy of the project and its build, so the routed
dies come along and no route is run again. The fault lists the netlists and
SPEFs under ``needs``, so they are copied even past the size at which signoff
copies only the files that a run reads.

With the routed dies of runs 2 and 3, the fault gave derate_pct = 0 and the
bench exited 0, so flow_derate failed as it must. It was checked with
``signoff run`` on a configuration that held only the flow bench, the flow
rows and this fault, because ``--only faults`` runs every fault of the
project. The build was then over 3 GB, so the copy held only the files
under ``needs`` among the large ones, which was enough.

9. Pictures
===========

``make flow-images`` draws the routed dies from 6_final.gds with KLayout
(tools/flowimage.py, run in $PYTHON_EXE), with M2 to M7 shown. Both pictures
are generated files, drawn from the routed dies of run 4 (the build of the
whole CI run at dd52042).

.. image:: flow_rx.png

.. image:: flow_tx.png

10. Not covered
===============

The flow's ``make lvs`` fails as installed and is left out. The logic's
sign-off is the slack and route figures of the flow bench.
