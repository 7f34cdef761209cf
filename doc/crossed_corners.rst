..
   ----------------------------------------------------------------------------
   crossed_corners.rst  Block benches at crossed corners
   ----------------------------------------------------------------------------

=================================
cerd2d block benches, crossed
=================================

1. Crossings
============

The locked corners pair slow devices with a low supply and high passives, and
fast devices with a high supply and low passives. The specification's ranges
also allow the crossings below, which were run once with each block's shortest
bench, outside CI. They are not corners of the sign-off.

The crossings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 20 12 12 23 23

   * - Crossing
     - Device models
     - Temperature
     - Supply
     - res_scale
     - cap_scale
   * - A
     - slow (7nm_SS.pm)
     - -40 C
     - 0.665 V
     - 0.85
     - 0.85
   * - B
     - fast (7nm_FF.pm)
     - 125 C
     - 0.665 V
     - 1.15
     - 1.15
   * - C
     - slow (7nm_SS.pm)
     - 125 C
     - 0.735 V
     - 1.0
     - 1.0

The block decks in benches/blocks/ (tx.sp, rx.sp, clock.sp and deskew.sp)
take their corner from build/blocks/corner.inc, which the bench scripts write
from the words after `run`, for example
`python3 benches/blocks/txstim.py run process=ss temp=-40 vdd=0.665 res_scale=0.85 cap_scale=0.85`.
At typical the file holds exactly the lines that the decks carried before, and
the clock deck gave all 15 figures unchanged to the last printed digit.

2. Results
==========

Every run used the schematic netlists of the leaf cells (pre-layout), with no
mismatch and wire_scale 1. The cells were those of the first lane, with the
deskew chain's 3.2 fF load units. The 3.6 fF units of the present ckdeskew
were run afterwards in the deskew deck at A and C only. Each bench is judged by
its own check: the transmitter and the receiver by their bit checks (no error
in at least 127 bits), the clock and deskew decks by their missed-edge count.
The deskew figures were also set against the specification's deskew rows.

The table below gives each run, with the user CPU seconds of the bench command.

.. list-table::
   :header-rows: 1
   :widths: 6 12 12 54 8

   * - Crossing
     - Block
     - Own check
     - Key figures
     - CPU (s)
   * - A
     - transmitter
     - pass
     - 0 errors in 154 bits, far-end eye 0.950 UI and 190.9 mV
     - 135
   * - A
     - receiver
     - fail, then pass
     - no operating point in any method without a shunt; with 1 Gohm on
       every node, 0 errors in 144 bits
     - 20, 308
   * - A
     - clock path
     - pass
     - delay 24.9, 45.4 and 64.6 ps at codes 0, 32 and 63, swing 0.411 to
       0.290 V
     - 123
   * - A
     - deskew chain
     - pass, range row missed
     - range 39.245 ps, largest step 0.70 ps, monotonic, smallest swing
       0.282 V; with 3.6 fF units 43.0 ps, 0.79 ps, 0.243 V
     - 585, 886
   * - B
     - transmitter
     - pass
     - 0 errors in 154 bits, far-end eye 0.907 UI and 217.2 mV
     - 161
   * - B
     - receiver
     - pass
     - 0 errors in 144 bits, sampler swing 390.5 mV
     - 236
   * - B
     - clock path
     - pass
     - delay 37.9, 71.6 and 96.9 ps, swing 0.521 to 0.406 V
     - 162
   * - B
     - deskew chain
     - pass
     - range 58.472 ps, largest step 1.136 ps, monotonic, smallest swing
       0.376 V
     - 551
   * - C
     - transmitter
     - pass
     - 0 errors in 154 bits, far-end eye 0.911 UI and 206.6 mV
     - 208
   * - C
     - receiver
     - pass
     - 0 errors in 144 bits with the bench's 0.4 V clock
     - 386
   * - C
     - clock path
     - pass, low swing
     - delay 32.2, 61.0 and 81.4 ps, swing 0.451, 0.359 and 0.146 V at codes
       0, 32 and 63
     - 189
   * - C
     - deskew chain
     - pass, low swing
     - range 48.525 ps, largest step 0.956 ps, monotonic, smallest swing
       0.150 V at code 63; with 3.6 fF units 51.5 ps and 0.104 V
     - 786, 756

3. Failures
===========

3.1 Receiver operating point at A
---------------------------------

At slow devices and -40 C the receiver deck found no operating point in
dynamic gmin stepping, true gmin stepping, source stepping or the transient
operating point, while the same deck solved at B and C. Operating points of
parts of the receiver showed that the termination, the samplers and the
converters solve alone and that the deck fails once both demux8 are added.
The cause is most likely the stack nodes of the demultiplexer's clocked CMOS
latches, which lose their DC path when both devices of a stack are off and
the slow models' leakage is small at -40 C. No single node was proven. A
1 Gohm shunt on every node (rx.sp, at most 0.74 nA a node against about
0.4 mA in each sampler latch) gives the operating point, and the receiver
then passes. The lane deck carries a shunt for the same reason at the locked
cold corners. A mend of demux8 with transmission-gate latches, as in txmux8,
was not tried, so the case is listed here.

3.2 Deskew range at A
---------------------

With passives at 0.85 the load resistors and the unit capacitors both
scale down, so each unit adds 0.72 of its nominal delay and the range was
39.245 ps. The present ckdeskew, with 3.6 fF units, gives 43.0 ps at A. The
locked ff_cold corner has the same passives and holds the range row at every
run of the deskew bench, so the case is covered there and is listed here.

3.3 Clock swing at the samplers at C
------------------------------------

At slow devices and 125 C each loaded deskew stage has a gain below one at
12.5 GHz, so the swing at the sampler pins falls from 0.451 V at code 0 to
0.146 V at code 63 (0.104 V with the 3.6 fF units). Every check of the clock
and deskew decks passes, but the receiver deck run at C with its clock cut to
0.146 V and to 0.25 V gave 70 and 63 errors in 144 bits, so the samplers fail
from about code 48 upward at this crossing. The locked ss_hot corner shows the
same fall (0.06 to 0.1 V at code 63 in the deskew bench). The case is kept as
a row of the project's own configuration: deskew_swing holds the smallest
single-ended clock swing at the sampler pins over all codes to 0.3 V at every
locked corner (the plan's rule for every CML stage), and stands open in
signoff/pending until ckdeskew has the gain to meet it.

4. Not run
==========

No crossing was run with doubled wire loads or with mismatch. The receiver was
not run with the clock path's own clock in one deck, and no clock swing
between 0.25 V and 0.4 V was tried, so the least swing at which the samplers
work at C is not known. The lane bench and the sign-off benches were not run
at any crossing.
