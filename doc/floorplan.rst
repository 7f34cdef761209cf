..
   ----------------------------------------------------------------------------
   floorplan.rst  Slice floorplan and the wires between its cells
   ----------------------------------------------------------------------------

==========================
cerd2d floorplan and wires
==========================

1. Floorplan
============

No analog cell of cerd2d is drawn on ASAP7 yet, so the slice's floorplan is a
plan of places and wire lengths, not a layout. One lane takes 30 um of die
edge on each die. The link's bumps sit at about 110 um pitch in an array about
eight rows deep, and each lane needs its signal bump and about one return
bump, so the 16 data lanes, 2 spares and the forwarded clock of one link fill
about 0.6 mm of edge. Each lane's cells sit in a column under its bump, with
the data flowing away from the die edge.

The table below gives each block's place in the lane's column.

.. list-table::
   :header-rows: 1

   * - Die
     - Block
     - Place
   * - transmit
     - sstdrv and its ESD
     - under the lane's bump, at the die edge
   * - transmit
     - cml2cmos, cmlsel2
     - abutted to the driver, in that order away from the edge
   * - transmit
     - txmux8, even and odd
     - one each side of the selector
   * - transmit
     - ckbuf (transmit clock)
     - beside the selector, fed by the transmit clock spine
   * - receive
     - rxterm
     - at the bump's landing
   * - receive
     - two cmlsamp
     - side by side, 40 um in from the bump
   * - receive
     - two cml2cmos, two demux8
     - behind the samplers, one branch each
   * - receive
     - ckdeskew
     - beside the samplers, its last stage facing their clock pins
   * - receive, shared
     - clkrx, ckbuf (distribution), biasgen
     - under the clock bumps in the middle of the link, driving the spine
       along all 18 lanes

2. Wires between the cells
==========================

Every net that the SPICE levels join between two cells gets one capacitor to
vss of its length times 0.185 fF/um times wire_scale and cap_scale. The nets
inside a leaf cell keep their own load (wire_cap on every net). The lengths and
the load per um are in spice/wires.sp, which every bench includes, and the
model's channel bench puts the same loads on its own copies of these nets.

The load per um is the larger of the two lower routing layers, M2 (0.185 fF/um)
and M3 (0.154 fF/um), in the layer RC table of the kit's OpenROAD platform for
ASAP7 (its correlated set_layer_rc figures). The table below lists the nets.

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Length (um)
     - Load at wire_scale 1 (fF)
     - Reason
   * - ee, eeb, oo, oob
     - txmux8 outputs to the selector's data gates
     - 20
     - 3.7
     - one multiplexer each side of the selector
   * - transmit ck, ckb
     - transmit clock buffer to the selector
     - 20
     - 3.7
     - buffer beside the selector
   * - ser, serb
     - selector to converter
     - 5
     - 0.9
     - abutted
   * - cmos
     - converter to driver
     - 5
     - 0.9
     - abutted
   * - transmit pad
     - driver's resistor to the bump, through the ESD
     - 30
     - 5.6
     - driver under its bump
   * - receive pad
     - bump to the termination and both samplers
     - 40
     - 7.4
     - samplers 40 um in from the bump
   * - master, masterb
     - master latch to slave latch
     - 5
     - 0.9
     - abutted
   * - se, seb, so, sob
     - sampler to its converter
     - 5
     - 0.9
     - abutted
   * - de, do
     - converter to its demultiplexer
     - 15
     - 2.8
     - demultiplexer behind the converter
   * - clock pads
     - clock bumps to the clock receiver
     - 30
     - 5.6
     - receiver under its bumps
   * - rx, rxb
     - clock receiver to the distribution buffer
     - 10
     - 1.9
     - adjacent
   * - spine, spineb
     - distribution buffer to the 18 deskew chains
     - 540
     - 99.9
     - 18 lanes at 30 um, buffer in the middle
   * - receive ck, ckb
     - deskew chain's last stage to the four latches
     - 30
     - 5.6
     - chain beside the two samplers

The clock transmitter's pads, selectors and converters carry the same loads as
the data transmitter's. The 17 other lanes' deskew inputs stay lumped on the
spine as 6.8 fF a side each.

3. What the wire model leaves out
=================================

The wire model is a capacitance to ground and nothing else. It leaves out the
wires' resistance (about 46 ohm/um on M2 and 36 ohm/um on M3 in the same
table, so the spine and the receive pad net would need wider or higher metal
in a layout), the coupling between neighbouring wires (the clock to the data
line in particular), and the wires of nets that the bench drives (the words,
the transmit and receive phases, the bias and the reference). Doubled wires
(wire_scale 2) double every local and inter-cell load together.

4. Deskew chain with doubled wires
==================================

The deskew bench runs with doubled wires in CI at ss_hot and ff_hot only
(rows deskew_range_wire2x, deskew_step_wire2x and deskew_swing_wire2x). It was
run once outside CI at the other three corners, on the drawn cells with the
wires of section 2 (``signoff sim signoff/cerd2d.toml deskew --corner
tt,ss_cold,ff_cold --at wire_scale=2``, schematic). The table below gives
those runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range (ps)
     - Largest step (ps)
     - Least swing at the samplers (V)
     - Non-monotonic steps
   * - tt
     - 51.135
     - 1.0257
     - 0.5065
     - 0
   * - ss_cold
     - 56.033
     - 1.175
     - 0.4681
     - 0
   * - ff_cold
     - 43.524
     - 0.8272
     - 0.5632
     - 0

Every figure meets the rows' limits (40 ps, 2.5 ps, 0.3 V, 0 steps). The
range at ff_cold is the least, 3.5 ps above its limit.

5. Margins at wire_scale 1 and 2
================================

The table below sets each margin with the wires as drawn in section 2
(wire_scale 1) beside the same with every local and inter-cell wire load
doubled (wire_scale 2), at every corner where it is run. Every figure is from
the whole CI run at commit 40389e1 (schematic, pre-layout), except the deskew
figures at tt, ss_cold and ff_cold with doubled wires, which are from the run
of section 4. The margin, aperture, offset and duty-cycle figures come from
the model's block benches; the margin is the model's estimate at 1e-12 with
0.5 ps rms random jitter. The duty-cycle error here is the model bench's
(10 seeds at code 63), not the 30-seed clkdcd bench of the clock_dcd row. The
eye figures come from the transistor lane, at the slow corners only, with
the aggressors at 0 UI and 0.5 UI.

.. list-table::
   :header-rows: 1

   * - Margin (wire_scale 1 / 2)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - margin (UI)
     - 0.3677 / 0.3087
     - 0.2023 / 0.2898
     - 0.4005 / 0.2568
     - 0.2589 / 0.2484
     - 0.2939 / 0.2684
   * - eye width, 0 UI (UI)
     - 
     - 0.6305 / 0.7094
     - 0.7400 / 0.6947
     - 
     - 
   * - eye width, 0.5 UI (UI)
     - 
     - 0.7198 / 0.5977
     - 0.8801 / 0.8254
     - 
     - 
   * - eye height, 0 UI (mV)
     - 
     - 183.61 / 136.31
     - 196.41 / 195.59
     - 
     - 
   * - eye height, 0.5 UI (mV)
     - 
     - 99.62 / 146.14
     - 119.84 / 128.57
     - 
     - 
   * - sampler aperture width (ps)
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00 / 1.00
   * - sampler offset, 3 sigma (mV)
     - 21.17 / 21.71
     - 27.35 / 26.96
     - 19.53 / 19.48
     - 29.78 / 29.87
     - 19.77 / 19.97
   * - duty-cycle error, 3 sigma (ps)
     - 0.465 / 0.491
     - 0.925 / 1.493
     - 0.747 / 1.057
     - 0.379 / 0.401
     - 0.383 / 0.419
   * - deskew range (ps)
     - 53.80 / 51.14
     - 55.28 / 51.73
     - 59.98 / 56.03
     - 43.90 / 42.33
     - 44.89 / 43.52
   * - largest deskew step (ps)
     - 1.058 / 1.026
     - 1.279 / 1.201
     - 1.234 / 1.175
     - 0.832 / 0.833
     - 0.805 / 0.827
   * - clock swing at the sampler pins (V)
     - 0.522 / 0.507
     - 0.393 / 0.354
     - 0.493 / 0.468
     - 0.537 / 0.528
     - 0.570 / 0.563

The aperture width is the bench's 1 ps sweep step at every corner, so the
aperture is narrower than the figure shows. The offset misses the plan's
15 mV budget at every corner and both wire scales, while the margin, which
takes the measured offset, stays above 0.20 UI. The lane's code is trained at
each wire scale on its own, so the eye rows at the two wire scales sample the
same channel with different codes and aggressor shifts.
