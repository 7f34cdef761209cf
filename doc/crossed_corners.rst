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
the clock deck, on the cells of that time, gave all 15 figures unchanged to
the last printed digit.

2. Results
==========

Every run used the schematic netlists of the leaf cells (pre-layout), with no
mismatch and wire_scale 1. Each block was run once at each crossing, outside
CI. Each bench is judged by its own check: the transmitter and the receiver by
their bit checks (no error in at least 127 bits), the clock and deskew decks
by their missed-edge count. The deskew figures were also set against the
specification's deskew rows.

The runs used two sets of cells, named in the table's Cells column.

first
   The cells of the first lane. The transmitter and receiver rows are from
   these runs. Their decks contain none of the cells changed since, and their
   built netlists are the same as then, so they were not run again.

present
   The limiting ckdeskew (eight loaded stages with 650 ohm loads and 96 RVT
   fins over 50 ohm, 3.5 fF units, a clean ninth stage of 450 ohm and 144
   fins) behind its own code decoder dskdec, with biasgen, clkrx and ckbuf
   unchanged. The clock deck holds the whole clockpath subcircuit, decoder
   included. The deskew deck drives dskdec from six kit inverters, and dskdec
   drives the chain's 63 thermometer lines, as in the slice. The clock path
   and deskew chain rows are from these runs, at tt and at each crossing.
   They replace the first chain's figures, which are not kept.

The table below gives each run, with the user CPU seconds of the bench
command.

.. list-table::
   :header-rows: 1
   :widths: 6 11 8 11 56 8

   * - Corner
     - Block
     - Cells
     - Own check
     - Key figures
     - CPU (s)
   * - tt
     - clock path
     - present
     - pass
     - delay 41.9, 70.7 and 95.7 ps at codes 0, 32 and 63, swing 0.589,
       0.569 and 0.547 V, duty cycle 49.9 to 50.0 %, power 10.98 to 11.10 mW
       and 4.90 mW of termination
     - 294
   * - tt
     - deskew chain
     - present
     - pass
     - range 52.569 ps, largest step 0.948 ps, monotonic, smallest swing
       0.548 V at code 63
     - 1103
   * - A
     - transmitter
     - first
     - pass
     - 0 errors in 154 bits, far-end eye 0.950 UI and 190.9 mV
     - 135
   * - A
     - receiver
     - first
     - fail, then pass
     - no operating point in any method without a shunt; with 1 Gohm on
       every node, 0 errors in 144 bits
     - 20, 308
   * - A
     - clock path
     - present
     - pass
     - delay 33.3, 54.5 and 75.6 ps, swing 0.541, 0.529 and 0.516 V
     - 288
   * - A
     - deskew chain
     - present
     - pass
     - range 41.201 ps, largest step 0.720 ps, monotonic, smallest swing
       0.516 V at code 63
     - 1062
   * - B
     - transmitter
     - first
     - pass
     - 0 errors in 154 bits, far-end eye 0.907 UI and 217.2 mV
     - 161
   * - B
     - receiver
     - first
     - pass
     - 0 errors in 144 bits, sampler swing 390.5 mV
     - 236
   * - B
     - clock path
     - present
     - pass
     - delay 49.8, 84.5 and 109.8 ps, swing 0.559, 0.528 and 0.490 V, duty
       cycle 49.7 to 50.3 %
     - 278
   * - B
     - deskew chain
     - present
     - pass
     - range 58.946 ps, largest step 1.131 ps, monotonic, smallest swing
       0.489 V at code 63
     - 1134
   * - C
     - transmitter
     - first
     - pass
     - 0 errors in 154 bits, far-end eye 0.911 UI and 206.6 mV
     - 208
   * - C
     - receiver
     - first
     - pass
     - 0 errors in 144 bits with the bench's 0.4 V clock
     - 386
   * - C
     - clock path
     - present
     - pass
     - delay 41.7, 69.7 and 93.0 ps, swing 0.586, 0.563 and 0.524 V
     - 309
   * - C
     - deskew chain
     - present
     - pass
     - range 50.096 ps, largest step 0.932 ps, monotonic, smallest swing
       0.524 V at code 63
     - 1042

Swings are the smaller single-ended peak-to-peak swing of ck and ckb (clock
deck) or q and qb (deskew deck). Every deskew run meets the range (at least
40 ps), step (at most 2.5 ps) and monotonic rows of the specification, and
every swing is above the 0.3 V of the project's own row deskew_swing.

3. Failures
===========

The receiver's operating point at A is still open. The deskew range at A and
the clock swing at C failed with the first chain and are met by the present
one.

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

With passives at 0.85 the load resistors and the unit capacitors both scale
down, so each unit adds less delay than at nominal. The first chain, with
3.2 fF units, gave a range of 39.245 ps at A, below the 40 ps limit. The
present chain gives 41.201 ps at A in the deskew deck, and 42.3 ps from code 0
to code 63 in the clock deck, so the crossing now meets the range. The margin
is 1.2 ps, the smallest of the four deskew runs.

3.3 Clock swing at the samplers at C
------------------------------------

At slow devices and 125 C each loaded stage of the first chain had a gain
below one at 12.5 GHz, so the swing at the sampler pins fell from 0.451 V at
code 0 to 0.146 V at code 63. The receiver deck run at C with its clock cut to
0.146 V and to 0.25 V gave 70 and 63 errors in 144 bits, so the samplers
failed from about code 48 upward. The present chain is a limiting chain
(cerd2d design failure notes, section 3.7). At C its clock deck gives 0.586,
0.563 and 0.524 V at codes 0, 32 and 63, and its deskew deck gives at least
0.524 V over all 64 codes, both above the 0.3 V of the row deskew_swing and
above the 0.4 V sine with which the receiver deck passes at C. The receiver
was not run with the present chain's clock.

4. Not run
==========

No crossing was run with doubled wire loads or with mismatch. The transmitter
and receiver decks were not run again with the present cells, because they
contain none of the changed cells. The receiver was not run with the clock
path's own clock in one deck, and no clock swing between 0.25 V and 0.4 V was
tried, so the least swing at which the samplers work at C is not known. The
lane bench and the sign-off benches were not run at any crossing.
