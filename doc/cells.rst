..
   ----------------------------------------------------------------------------
   cells.rst  Leaf cells, their drawn sheets and units
   ----------------------------------------------------------------------------

=======================
cerd2d leaf cell sheets
=======================

1. Sheets
=========

Every leaf cell is an xschem schematic in cells/, drawn in the usual
arrangement of its topology and joined by wires: loads and supplies at the
top, data and latch pairs below them, clock devices at their pairs' sources,
bias and coupling at the side, signal flow left to right. Labels stand only
for ports, supplies and nets that run far (phase lines, thermometer lines).
The reason for each size sits beside its device. make netlists each sheet with
xschem and adds one wire load to every net of the flattened cell
(tools/wirecap.py).

The sampler's latch (cmllatch) is shown below: the two load resistors on vdd,
the tracking pair N1/N2 on the left and the latching pair N3/N4 on the right,
each pair's common source on its own clock FET (N5 tracks, N6 holds), and the
clock's coupling capacitors and gate bias resistors from vcm at the lower left.
The figure is made by ``make doc/cmllatch.png`` from the sheet.

.. image:: cmllatch.png
   :width: 100%

2. Repeated units
=================

Cells that repeat a unit draw it once as its own xschem cell, named after the
cell, and instance it. The sign-off lists only the thirteen leaf cells, and each
built netlist carries its units as subcircuits. The table below lists the
units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Instances
     - Contents
   * - txmux8
     - txmux8_latch
     - 8
     - static retiming latch, pass gate and feedback
   * - txmux8
     - txmux8_gate
     - 8
     - phase gate, two NAND2 sharing the phase foot
   * - txmux8
     - txmux8_nand4, txmux8_nor2, txmux8_inv
     - 4, 2, 2
     - merge tree and clock complements
   * - demux8
     - demux8_latch
     - 20
     - clocked-inverter latch (8 capture, 4 retiming, 8 word)
   * - ckdeskew
     - ckdeskew_stage
     - 8
     - loaded CML stage with its coupling and bias
   * - ckdeskew
     - ckdeskew_load
     - 63
     - switched load unit on one thermometer line
   * - dskdec
     - dskdec_pre
     - 2
     - 3-bit predecoder to 7 complement lines
   * - dskdec
     - dskdec_oai, dskdec_nand, dskdec_nor, dskdec_inv
     - 42, 7, 7, 7
     - line gates of the 8 by 8 array

Each instance of a unit shares one subcircuit in the netlist. The mismatch
benches therefore give every instance its own renamed copy before they draw
threshold offsets, so that no two stages of the deskew chain share a draw
(benches/mismatch.py). The model's offset bench builds its 16 samplers from
renamed latch copies that its sampler subcircuits instance, so the same rule
now moves each seed's draws onto new copies there too. With the same seed,
the 3-sigma offset estimate went from 12.4 to 30.2 mV over the corners (CI
run at ad5b145) to 19.5 to 29.8 mV (CI run at 40389e1). The circuit is the
same, so the change shows the spread of an estimate from 16 samplers.

3. Equivalence with the former netlists
=======================================

The drawn sheets replaced sheets that placed devices on a grid joined only by
net labels. tests/test_flatnet.py flattens each built cell (tools/flatnet.py),
names its inner nets by what they join, and compares the sorted device lines
with the form of the former netlist in tests/cases/flat/. Every one of the
twelve cells matches: the same devices, models, fin counts, values,
connections and wire loads. Inner net names changed where a sheet no longer
labels a net, except the deskew chain's stage outputs (out1 to out8 and
out1b to out8b), which the clock benches probe by name and keep their labels.
The deskew bench at tt and the decoder bench at tt gave the same figures on
the drawn cells as before (range 53.511 ps, step 1.0288 ps, swing 0.5283 V;
0 decoder errors).

The forms are generated files and are rewritten by tools/flatnet.py whenever
a sheet changes on purpose. Those of biasgen (the latch bias of section 4.2)
and of cmlmaster, drawn after the comparison, come from their own builds.

4. Sampler master and latch bias
================================

4.1 Master latch
----------------

The sampler's master is cmlmaster, a cmllatch drawn at four times its fins
and current, with the latching pair at eight times. The master's two pairs
set the sampler's input offset, and a threshold step on the latching pair
moves the input offset 1.2 to 1.9 times as far as one on the input pair. The
slave decides on the master's regenerated output and stays a cmllatch. Loads,
coupling capacitors and gate bias resistors scale with the current, so the
swing, the load time constant and the clock-gate corner of cmllatch are kept.
The sizes are given in the following table, with each reason beside its
device on the sheet.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Device
     - cmllatch
     - cmlmaster
     - Reason
   * - N1, N2 input pair (SLVT)
     - 20 fins
     - 80 fins
     - offset of 12 mV / sqrt(nfin) a device, halved
   * - N3, N4 latching pair (SLVT)
     - 20 fins
     - 160 fins
     - larger share of the offset, and full steering at the lower current
       density, which raised the held swing at ss_hot
   * - N5, N6 clock devices (RVT)
     - 24, 40 fins
     - 96, 160 fins
     - four times the current at the same drop
   * - R1, R2 loads
     - 1 kohm
     - 250 ohm
     - the same swing at four times the current
   * - C1, C2 coupling
     - 20 fF
     - 80 fF
     - the same share of the clock swing at the larger gates
   * - R3, R4 gate bias
     - 20 kohm
     - 5 kohm
     - the same 0.4 GHz corner with the coupling capacitor

A 120-fin latching pair held 0.321 V and a 160-fin one 0.334 V at ss_hot
with doubled wires and 0.354 V of clock, against 0.273 V with 80 fins
(master latch swing deck of section 4.3, run outside CI on branch sampler,
schematic).

4.2 Latch bias
--------------

The latches' clock gates are biased from vlatch, a second output of biasgen,
and no longer from vcm. A mirror of the bench current (N4, with N2 and N3)
feeds an 8-fin RVT diode (N5) behind its own 1 kohm and 10 pF filter. The
diode runs at 6.25 uA a fin, the density of cmllatch's clock devices when the
clock crosses (its 0.4 mA over 64 fins) and of cmlmaster's (1.6 mA over 256),
so vlatch follows the clock devices' RVT threshold. The clock receiver, the
distribution buffer, the deskew stages and the transmit selector keep vcm
from the 4-fin LVT diode. The table below gives both levels from biasgen's
operating point with 50 uA at each corner (schematic, run outside CI on
branch sampler). biasgen draws about 90 uA more for the mirror.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Level
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - vcm (V)
     - 0.424
     - 0.458
     - 0.458
     - 0.385
     - 0.396
   * - vlatch (V)
     - 0.410
     - 0.404
     - 0.433
     - 0.379
     - 0.405

At ss_hot vlatch sits 54 mV below vcm, which lowers the off clock device's
gate by as much. The latch swing deck gave the held swing within 0.01 V of
its best over a vlatch sweep of 0.38 to 0.46 V at ss_hot, so the bias alone
did not reach 0.3 V of swing there. The latching pair of section 4.1 did.
