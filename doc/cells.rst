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
twelve cells matches: the same devices, models, fin counts, values,
connections and wire loads. Inner net names changed where a sheet no longer
labels a net, except the deskew chain's stage outputs (out1 to out8 and
out1b to out8b), which the clock benches probe by name and keep their labels.
The deskew bench at tt and the decoder bench at tt gave the same figures on
the drawn cells as before (range 53.511 ps, step 1.0288 ps, swing 0.5283 V;
0 decoder errors).

4. Transmit selector
====================

The selector (cmlsel2) merges the two half-rate branches into the full-rate
stream. It is tail-less CML: the even pair N1/N2 sits on clock FET N5 and the
odd pair N3/N4 on N6, so q follows de while ck is high and do while ckb is
high. The clock gates are AC-coupled and held at vcm from biasgen. The
selector drives cml2cmos, which drives the SST driver. The devices are sized
as the following table shows.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Device
     - Size
     - Reason
   * - R1, R2
     - 650 ohm
     - 0.33 V of swing at ss_hot, with the lowest output level 0.24 V at
       ss_cold
   * - N1 to N4
     - 40 fins, SLVT
     - a smaller VGS keeps 0.15 V of VDS on the clock FET at ss_hot, where
       24 fins left it at 0.095 V, deep in triode
   * - N5, N6
     - 32 fins, LVT
     - less current on the off side at the low clock level; wider clock FETs
       lower the swing
   * - C1, C2
     - 20 fF
     - 0.94 of the clock reaches the 32-fin gate at ss_hot
   * - R3, R4
     - 20 kohm
     - 0.4 GHz high-pass corner with the coupling capacitor

4.1 Output swing
----------------

The tail-less CML stages need 0.3 V of single-ended swing on ASAP7. The
selector bench of the model bench (the model datasheet, section 6.5) holds
the data inputs as in the clock transmitter, so that each output carries 1010
at 25 Gb/s into cml2cmos and the floorplan's wires, on the bench's CML clock
(0.30 to 0.70 V through 50 ohm). It prints the smallest single-ended swing of
q and qb as selector_swing_v. The figures below come from the schematic,
pre-layout. Every corner's figures come from one model bench run
(``signoff sim signoff/cerd2d.toml model --corner ...``) outside CI on branch
selector at commit 606a995, which runs the corner at wire_scale 1 and 2.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - selector_swing_v (V), wire_scale 1 / 2
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
     - ff_cold
   * - present sizes
     - 0.4187 / 0.4168
     - 0.3365 / 0.3338
     - 0.4042 / 0.4021
     - 0.4112 / 0.4092
     - 0.4683 / 0.4672
   * - former sizes (24, 48 fins, 450 ohm)
     - 0.3148 / 0.3133
     - 0.2265 / 0.2239
     -
     -
     -

The former sizes were run in the same deck on the netlist of commit 134f439,
outside CI on branch selector, at tt and ss_hot only. The swing is least at ss_hot, where
the slow, hot devices need the most VGS for their current.

4.2 Cost
--------

The new sizes draw less current than the former ones, because the narrower
clock FETs pass less current on the off side. The currents below are at tt
and 25 Gb/s, with energy as current times VDD over the bit rate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block at tt
     - former sizes
     - present sizes
   * - cmlsel2, each
     - 0.836 mA, 0.0234 pJ/bit
     - 0.710 mA, 0.0199 pJ/bit
   * - ckbuf on the transmit die
     - 4.916 mA, 0.1376 pJ/bit
     - 4.915 mA, 0.1376 pJ/bit

These come from a deck run outside CI on branch selector (schematic), in
which ckbuf takes the lane bench's sine clock (0.5 V +- 0.2 V through 50 ohm)
and drives the selector over the floorplan's wire, with the selector's data
inputs held. The buffer's current does not change, because its own devices
set it, and its clock at the selector's pins stays 0.19 to 0.68 V. The
selector bench of the model bench gave 0.712 mA at tt. The transmitter block
bench (benches/blocks/tx.sp) at ss_hot, which drives the selector from both
8:1 multiplexers, carried PRBS7 with no error before and after, with its far
end eye going from 0.760 to 0.784 UI and 168.1 to 172.3 mV and its supply
power from 0.981 to 0.884 mW (runs outside CI on branch selector).

4.3 Effect on the lane model
----------------------------

The selector sits in the channel bench's transmit chains, so it sets the
driver edge and the clock skew that the model takes. The table below gives
the model bench at ss_hot before (commit 134f439) and after (commit 606a995)
the resizing, each run outside CI on branch selector, as wire_scale 1 / 2.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at ss_hot
     - former sizes
     - present sizes
   * - driver_edge_ps
     - 10.52 / 10.84
     - 10.52 / 10.87
   * - clock_skew_ps
     - 0.49 / -0.06
     - 0.25 / -0.28
   * - model_eye_width_ui
     - 0.6580 / 0.6694
     - 0.6661 / 0.6867
   * - model_eye_height_mv
     - 170.99 / 169.31
     - 170.95 / 169.86
   * - margin_ui
     - 0.2023 / 0.2898
     - 0.2099 / 0.2463

The margins at every corner after the resizing are given in the table below,
beside those of the whole CI run at commit 40389e1, whose tree held the
former sizes. The runs after are the model bench runs of section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - margin_ui, wire_scale 1 / 2
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
     - ff_cold
   * - former sizes (CI, 40389e1)
     - 0.3677 / 0.3087
     - 0.2023 / 0.2898
     - 0.2589 / 0.2484
     - 0.4005 / 0.2568
     - 0.2939 / 0.2684
   * - present sizes
     - 0.3648 / 0.3060
     - 0.2099 / 0.2463
     - 0.2539 / 0.1593
     - 0.4004 / 0.2583
     - 0.2940 / 0.2666

The margin at ff_hot with doubled wires falls below the 0.2 UI of the
margin_wire2x row. The eye there widens, but the eye search names another
width-worst aggressor shift, and at that shift the training places two lanes
about 7 ps before the eye's centre (design failure notes, 4.9). The same
shift on the former sizes' parameter file gives 0.1858 UI. The lane itself was
not run on the new sizes.
