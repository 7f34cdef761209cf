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
twelve cells matched: the same devices, models, fin counts, values,
connections and wire loads. Inner net names changed where a sheet no longer
labels a net, except the deskew chain's stage outputs (out1 to out8 and
out1b to out8b), which the clock benches probe by name and keep their labels.
The form of sstdrv was made again from its build when the driver's trim
segments were added (SST driver datasheet).
The deskew bench at tt and the decoder bench at tt gave the same figures on
the drawn cells as before (range 53.511 ps, step 1.0288 ps, swing 0.5283 V;
0 decoder errors).

The forms are generated files and are rewritten by tools/flatnet.py whenever
a sheet changes on purpose. Those of biasgen (the latch bias of section 4.2)
and of cmlmaster, drawn after the comparison, come from their own builds.

4. Sampler master and latch bias
=========================


5.1 Master latch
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
(master latch swing deck of the model datasheet, section 6.3, runs outside
CI on branch sampler, schematic).

5.2 Latch bias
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
branch sampler). The mirror's two branches draw 77 to 96 uA more, so the
replica runs at 38 to 48 uA, a little below its 50 uA design point.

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

At ss_hot vlatch sits 54 mV below vcm, and the off clock device's gate with
it. In the master latch swing deck at ss_hot with doubled wires and 0.31 V of
clock, cmlmaster's tracking device carried 30 to 56 uA while the master held
(gate low at 0.254 V) on vlatch, against 101 to 134 uA (0.310 V) on vcm, and
the master held 0.330 V against 0.317 V (runs outside CI on branch sampler,
schematic). The bias alone did not give the swing: with an 80-fin latching
pair the held swing stayed between 0.257 and 0.274 V over a vlatch sweep of
0.38 to 0.46 V (design failure notes, 3.16).

5.3 Held swing and offset at the corners
----------------------------------------

The model bench prints latch_swing_v, the master's held single-ended swing
from its own deck (model datasheet, section 6.3), beside the 3-sigma offset.
Both are taken at the median clock swing of the code table. The table below
gives them with doubled wires at every corner, with the offset of the CI run
at 40389e1 beside them. The swing and offset figures are from the model
bench (signoff sim with wire_scale 2), at ss_hot and ff_hot with the
netlists of e43e45b and at the other corners at c20f8b7, whose sampler decks
start Newton at the bias levels and whose netlists are the same. The clock
swing and the mean are from a driver outside signoff that ran the same code
table, latch and offset decks from benches/ at the corner's header, which
gave the same swing and offset figures. All ran outside CI on branch
sampler, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 18 16 16 18 18

   * - Corner
     - Clock swing (V)
     - latch_swing_v (V)
     - Offset (mV)
     - Offset mean (mV)
     - Offset before (mV)
   * - tt
     - 0.479
     - 0.362
     - 11.49
     - -3.60
     - 21.71
   * - ss_hot
     - 0.402
     - 0.337
     - 10.67
     - -1.85
     - 26.96
   * - ss_cold
     - 0.444
     - 0.381
     - 10.10
     - -2.71
     - 19.48
   * - ff_hot
     - 0.502
     - 0.321
     - 12.99
     - -4.40
     - 29.87
   * - ff_cold
     - 0.528
     - 0.356
     - 13.04
     - -6.17
     - 19.97

The 16 samplers share a common offset of -1.9 to -6.2 mV, on which three
sample sigmas of 2.3 to 2.9 mV add, so the common part is a third of the
figure at ff_hot and almost half at ff_cold. With 20-fin pairs it was about
-1 mV. It is the master input pair's kickback into the data input, which
the offset deck drives through 50 ohm while the reference sits on 1 pF. At
ff_hot with doubled wires, two samplers with mismatch on their clock devices
alone (which move no sampler by a step) read -3.0 mV, -3.05 mV with the
reference behind 50 ohm instead of 1 kohm, and 0.01 mV with the data source
behind 1 ohm instead of 50 ohm, against -4.5 mV for sixteen samplers (runs
outside CI on branch sampler). In the lane the receive pad sits at about
25 ohm with 120 fF of pad, and the deck was left as it is.

5.4 Offset by device group
--------------------------

benches/offsetgroups.py runs the offset deck once with every device drawn and
once for each group of modelblocks.OFFSET_GROUPS: the master's input pair
(N1, N2), its latching pair (N3, N4), its clock devices (N5, N6) and the
slave. A group run draws every device in the same order with the same seed,
so a group's devices keep the offsets of the whole draw, and the others get
none. The table below gives the 3-sigma figure with the mean and the sample
sigma of the 16 samplers, with doubled wires, at ff_hot, the corner with the
largest offset, for both masters, and at ss_hot for cmlmaster. The cmllatch
master (the design of the CI run at 40389e1) ran at 0.53 V of clock and
cmlmaster at 0.50 V at ff_hot (0.502 V for its whole draw, the model
bench's), near each design's code table median, and at
the code table's median of 0.402 V at ss_hot. Both masters' whole draws at
ff_hot are those of the table in section 4.3 and of the CI run's design at
0.53 V. All are runs outside CI on branch sampler with seed 1, on the
schematic, cmlmaster with the netlists of e43e45b. Those runs held the
reference at 0.75 VDD behind 1 kohm and 1 pF. The bench now takes the
reference as its second argument (the model bench's vref_v), behind the
offset deck's share of the receive die's reference network, and the table was
not run again that way.

.. list-table::
   :header-rows: 1
   :widths: 16 23 23 23 15

   * - Group drawn
     - cmllatch master, ff_hot, mV
     - cmlmaster, ff_hot, mV
     - cmlmaster, ss_hot, mV
     - Devices a sampler
   * - input pair
     - 11.73 (-1.11, 3.55)
     - 9.79 (-4.76, 1.68)
     - 7.90 (-2.25, 1.89)
     - 2
   * - latching pair
     - 23.72 (0.81, 7.64)
     - 9.32 (-4.23, 1.68)
     - 7.45 (-1.76, 1.90)
     - 2
   * - clock devices
     - 0.95 (-1.00, 0.00)
     - 4.51 (-4.50, 0.00)
     - 2.16 (-2.16, 0.00)
     - 2
   * - slave
     - 1.66 (-1.03, 0.22)
     - 4.51 (-4.50, 0.00)
     - 2.16 (-2.16, 0.00)
     - 6
   * - every device
     - 29.23 (0.90, 9.45)
     - 12.99 (-4.40, 2.86)
     - 10.67 (-1.85, 2.94)
     - 12

The latching pair's sigma fell by 4.5 for eight times the fins, more than the
square root of 8, because the master regenerates harder. The clock devices
and the slave move no sampler by the 1 mV step of the ramp, so their rows show
the common offset alone. The two pairs now share the offset about equally.
The offset deck costs 54 to 94 CPU seconds a run, so a breakdown of four
groups and the whole draw costs about 5 to 7 CPU minutes a corner.

5.5 Clock load and energy
-------------------------

cmlmaster raises the clock load of both samplers from 8.7 to 19.4 fF a side
at the sampler pins (small signal at 12.5 GHz on a 0.45 V level at tt, both
samplers with their gates on vlatch and the data above the reference, run
outside CI on branch sampler). One sampler draws 2.39 mA against 0.88 mA with
a cmllatch master at tt in the master latch swing deck (vlatch bias on both).
The two samplers therefore cost 2.12 mW more, 0.085 pJ/bit at 25 Gb/s, and
draw 3.35 mW against the 3.0 mW that the architecture, section 4, gives two
samplers. Added to the energy row's 0.9720 pJ/bit of the CI run at 40389e1,
that gives about 1.06 pJ/bit against the 1.2 pJ/bit limit, an estimate that
no lane run has confirmed.

The clock load moved the clock rows as the table below gives, each from a
single run of its bench outside CI on branch sampler (schematic), beside the
CI run at 40389e1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row, corner, wire scale
     - Limit
     - Before
     - cmlmaster
   * - deskew_swing, ss_hot, 1
     - at least 0.3 V
     - 0.393
     - 0.349
   * - deskew_swing_wire2x, ss_hot, 2
     - at least 0.3 V
     - 0.354
     - 0.311
   * - deskew_swing_wire2x, ff_hot, 2
     - at least 0.3 V
     - 0.528
     - 0.479
   * - deskew_range_wire2x, ff_hot, 2
     - at least 40 ps
     - 42.33
     - 42.57
   * - dcd_wire2x, tt, 2
     - at most 2.0 ps
     - 0.491
     - 0.550
   * - dcd_wire2x, ss_hot, 2
     - at most 2.0 ps
     - 1.493
     - 1.681
   * - dcd_wire2x, ss_cold, 2
     - at most 2.0 ps
     - 1.057
     - 1.132
   * - dcd_wire2x, ff_hot, 2
     - at most 2.0 ps
     - 0.401
     - 0.444
   * - dcd_wire2x, ff_cold, 2
     - at most 2.0 ps
     - 0.419
     - 0.437
   * - clock_dcd, ss_hot, 1
     - at most 2.0 ps
     - 0.823
     - 0.883
   * - aperture_wire2x, every corner, 2
     - at most 3.0 ps
     - 1.00
     - 1.00
   * - margin_wire2x, tt, 2
     - at least 0.20 UI
     - 0.3087
     - 0.3555
   * - margin_wire2x, ss_hot, 2
     - at least 0.20 UI
     - 0.2898
     - 0.3106
   * - margin_wire2x, ss_cold, 2
     - at least 0.20 UI
     - 0.2568
     - 0.3254
   * - margin_wire2x, ff_hot, 2
     - at least 0.20 UI
     - 0.2484
     - 0.2679
   * - margin_wire2x, ff_cold, 2
     - at least 0.20 UI
     - 0.2684
     - 0.3031

The deskew bench ran at every corner with both wire scales as well. Its
smallest swing at wire_scale 1 was 0.473 V at tt, 0.442 V at ss_cold,
0.491 V at ff_hot and 0.525 V at ff_cold (0.522, 0.493, 0.537 and 0.570 V
in the CI run at 40389e1), its range 44.18 ps and more (ff_hot), and its
largest step 1.296 ps (ss_hot), with no non-monotonic step.

The deskew runs took 68 to 99 CPU seconds, clkdcd at ss_hot 269 s, and the
model bench 222 to 325 s a corner, of which the latch deck took 1.3 to 2.5 s.
The model's margin rows rose at every corner, because the offset that the
model takes fell. The duty-cycle error grew by 0.02 to 0.19 ps with the
clock load.

5. Transmit selector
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

5.1 Output swing
----------------

The tail-less CML stages need 0.3 V of single-ended swing on ASAP7. The
selector bench of the model bench (the model datasheet, section 6.6) holds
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

5.2 Cost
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

5.3 Effect on the lane model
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
about 7 ps before the eye's centre (design failure notes, 4.11). The same
shift on the former sizes' parameter file gives 0.1858 UI. The lane itself was
not run on the new sizes.
