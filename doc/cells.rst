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
cell, and instance it. The sign-off lists only the twelve leaf cells, and each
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
twelve cells matched: the same devices, models, fin counts, values,
connections and wire loads. Inner net names changed where a sheet no longer
labels a net, except the deskew chain's stage outputs (out1 to out8 and
out1b to out8b), which the clock benches probe by name and keep their labels.
The form of sstdrv was made again from its build when the driver's trim
segments were added (SST driver datasheet).
The deskew bench at tt and the decoder bench at tt gave the same figures on
the drawn cells as before (range 53.511 ps, step 1.0288 ps, swing 0.5283 V;
0 decoder errors).
