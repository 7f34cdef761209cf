..
   ----------------------------------------------------------------------------
   model.rst  Real-number lane model and its margin bench
   ----------------------------------------------------------------------------

======================
cerd2d model datasheet
======================

1. Design
=========

The model is a real-number model of one lane in SystemVerilog, read alike by
Icarus 13 and Verilator 5. It covers the SST driver, the pads, the 6 mm
channel with its two aggressors, the 50 ohm termination, the sampler and the
receive clock path. Every parameter comes from short transistor benches run
at the corner that signoff gives, so the model follows the circuits at each
corner.

The model represents each block by what it does to the sampling decision.

* The driver, pads, channel and termination are the victim's rising and
  falling step responses at the receive pad. A bit's pulse is the sum of one
  rising and one falling step.
* Each aggressor is its far-end crosstalk step response at the victim's
  receive pad.
* The sampler is a decision instant after its clock crossing, split into a
  rising and a falling instant, a window of weak decisions and a 3-sigma
  input offset.
* The clock path is its delay at each of the 64 deskew codes and its 3-sigma
  duty-cycle error.

The model's files are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - model/cerd2d_model_pkg.sv
     - parameter file reader with its assertions, response interpolation,
       victim and crosstalk superposition, sampling instant, skew draw, PRBS7
   * - model/cerd2d_eye_pkg.sv
     - periodic PRBS7 eye, worst aggressor shifts, dual-Dirac bathtub, margin
   * - model/cerd2d_margin_pkg.sv
     - eye run (width- and height-worst pairs at the reference, bathtub-worst
       pair at each offset sign) and margin run of the trained lanes at the
       offset signs asked for
   * - model/margin_top.sv
     - Icarus top that calls the margin package; the benches run the same
       package in the link bench's Verilator binary (case model)
   * - model/lane_channel.sv
     - one physical lane for the logic bench, a word in and the decided word
       out

The model bench (benches/model.py) runs the block benches
(benches/modelblocks.py) and writes the parameter file. It then sweeps the
aggressor phase over one UI in 32 steps, and at each phase it finds the
worst aggressor shifts, trains the logic on the model at both offset signs
and takes the margin of the trained lanes. At the three phases of least
margin it trains and judges again on seven more skew draws (section 5.1).
The eye, training and margin runs all use the link bench's Verilator binary,
in which a training with its margin runs costs about a CPU second.
Verilator 5 with ``--lint-only -Wall`` is clean on the three packages,
lane_channel and margin_top, with no waiver.

2. Line voltage
===============

The voltage at the receive pad is the settled level of the bit history plus
the step response of every transition in it. A rising transition adds the
rising response and a falling one the falling response, each as a deviation
from the level before it. Each aggressor adds its far-end crosstalk response,
with a positive sign for a rising and a negative sign for a falling aggressor
edge. The aggressors carry PRBS7 at their own shifts (shift_a, shift_b) and are
delayed by aggressor_ui against the victim.

A shift s means that an aggressor carries PRBS7 bit n + s while the victim's
bit n is on the line, with both crossing the transmit pad together at
aggressor_ui 0. Every response is held on a 1 ps grid from -80 ps to
+1120 ps about the victim's rising crossing of the reference at the receive
pad, and it is interpolated linearly between samples. Before its first sample
a response is at rest and after its last it is settled. One sum looks at a
window of 64 bits.

The reference is the measured mid-swing at the corner, half the sum of the
settled high and low levels at the receive pad, each read just before the
channel bench's launch that leaves it. The lane bench sets the same value
(vref_v). The driver's pull-down and the channel's DC resistance lift the low
level above VDD/2, so 0.75 VDD would sit below mid-swing (by 15.9 mV at
ss_hot in a run of the model bench at ss_hot on the schematic before the
driver was calibrated).

3. Sampling instant
===================

The forwarded clock leaves the transmit pads half a UI after the data edges.
At the receiver the data goes straight from its pad to the samplers' data
gates, and the clock passes the clock receiver, the distribution buffer and
the lane's deskew chain to the samplers' clock pins. The sampling instant of
a bit, measured from that bit's crossing of the reference at the receive pad,
is therefore the sum below.

::

    phase = UI/2 + clock_skew_ps + delay_ps[code] + aperture_ps + skew
            -/+ dcd_3sigma_ps/2

The terms are the following.

* clock_skew_ps is the forwarded clock's differential crossing at its receive
  pads less the data's crossing at its receive pad, for the same launch.
* delay_ps[code] is the clock path's delay from the clock pads to the sampler
  clock pins at the lane's deskew code.
* aperture_ps is the sampler's decision instant after the differential
  crossing at its clock pins.
* skew is the lane's drawn skew, which is zero for lane 0.
* The even sampler takes the minus sign and the odd sampler the plus sign.

Both samplers share one deskew code, so no code can correct the duty-cycle
error. The model moves the even and odd instants apart by the 3-sigma error,
half each way, and reports the worse sampler (the design review, C5).

The sampler decides rising data at phase + aperture_split_ps and falling data
at phase - aperture_split_ps. In the eye this appears as rising crossings
moved earlier by the split and falling crossings moved later, which widens
the crossing spread by twice the split.

Each lane's skew is drawn from a seeded xorshift32 generator, uniform over
one UI, which gives the same skews in Icarus and Verilator. Lane 0 is the
transistor slice and has no drawn skew, so its trained code is the one that
the lane bench sets on the transistors (the design review, R12). Whole UIs of
phase slip bits and swap the even and odd samplers, which the logic's word
alignment absorbs.

4. Eye and worst aggressor shifts
=================================

The eye is built over one period of PRBS7 by superposition. The victim's line
and each aggressor's crosstalk at shift 0 are computed once on a grid of
UI/40, and an aggressor at shift s is the shift-0 wave read s UI later. Eye
width is the widest gap between the crossing phases of the reference on the
circle of one UI, as the lane bench measures it. Eye height is the lowest high
bit less the highest low bit at the centre of that gap, at the height-worst
shifts.

Every one of the 127 x 127 pairs of aggressor shifts is ranked, and the
worst is then measured on the waveform.

* Narrowest eye at a level. Each victim transition's crossing of the level,
  with the sampler's split applied, is moved by the crosstalk at that
  instant over the victim's slope there, to first order. The twelve pairs
  that spread the crossings most are then measured exactly on the waveform,
  and the narrowest is kept. The exact step matters near the eye corners,
  where the slope changes and the first-order ranking can miss the worst
  pair by one shift.
* Width-worst shifts. The narrowest eye at the reference with no split.
* Bathtub-worst shifts. The narrowest eye at the reference moved by minus
  and by plus the 3-sigma offset (offset +3 and -3 sigma), with the split.
  The bathtub's reach is the same for every pair, so the narrowest eye is the
  narrowest 1e-12 bathtub. Each sign has its own pair.
* Height-worst shifts. The pair that gives the smallest opening at the eye
  centre.

A test holds the bathtub-worst search against a brute-force search of every
shift of one aggressor at both signs, with the crosstalk on either aggressor.

The eye figures that the model bench prints (model_eye_width_ui and
model_eye_height_mv) are taken at the reference with no split, offset or
jitter.

5. Bathtub and margin
=====================

The bathtub is a dual-Dirac extrapolation to 1e-12 with rj_rms_ps of random
jitter. Each extreme crossing carries a Gaussian of rj_rms_ps, and each eye
edge moves in to where that tail falls to the error rate. The transition
density and the Dirac weight are taken as one, which is conservative. Each
edge of the crossings moves in by the distance below.

::

    reach = Q(1e-12) x rj_rms_ps + aperture_width_ps/2,    Q(1e-12) = 7.0345

The model computes Q by Simpson's rule and bisection and prints it as
tail_multiple.

The margin of one sampler of one lane is twice the smaller distance from its
sampling instant to the two bathtub edges, in UI. The instant is first moved
by whole UIs to lie nearest the eye centre. Training sees the offset that the
margin judges. At each aggressor phase the model bench makes two points.

* Offset +3 sigma. Every sampler carries +offset_3sigma_v, the aggressors
  carry the bathtub-worst pair of that sign, the logic trains on it, and the
  margin is judged at the reference less offset_3sigma_v only.
* Offset -3 sigma. The same with the sign reversed.

A point's margin is the worst over both samplers, even and odd, and the 16
lanes in use after training with one lane repaired onto a spare.

The training runs benches/training.py in Verilator with lane 7 open, so lane
7 is repaired, and with the skew seed of its point. The margin run requires
lane 0 among the lanes in use. The training uses the link bench that make
builds in build/logic when its digest matches the present sources, and
otherwise compiles its own copy in the run folder (the logic datasheet,
section 12).

5.1 Aggressor phase and skew draws
----------------------------------

The margin depends on the aggressor phase and on where each lane's trained
code lands against its drawn skew, so the bench sweeps both in two steps.

1. Every aggressor phase k/32 UI (k = 0 to 31) at both offset signs, trained
   on skew seed 1, which gives 64 points.
2. At the three phases whose smaller margin over the two signs is least, skew
   seeds 2 to 8 at both signs, each trained again on the same pair and
   judged, which gives 42 more points. A tie between phases keeps the earlier
   phase.

margin_ui is the least over all 106 points. The bench prints the phase, sign,
skew seed, aggressor pair and lane 0's code that gave it, both signs' margins
and lane 0's codes at that phase and seed, a comment table of every phase on
seed 1 and one of every draw at the three phases. It also writes sweep.csv in
its run folder, one row a point, which benches/marginplot.py draws as the
margin scan. The corner's aggressor_ui sets only the transistor lane's run.

Eight phases were too coarse, because neighbouring steps of 1/32 UI can differ
by up to 0.06 UI (section 10.1), and the one skew draw used at first was among
the best (the design review, R44 and R45). Seeds 1 to 8 are the draws that
model/cerd2d_model_pkg.sv makes with draw_skews, and lane 0 carries no skew
in any of them.

5.2 Random jitter
-----------------

rj_rms_ps is the total random jitter between the data at the samplers and
the sampling clock, 0.5 ps rms at every corner. Read as 0.5 ps on the data
and 0.5 ps on the clock each, it would be 0.707 ps in all, and the bench
prints that margin too as margin_rj707_ui, which the project's own stretch
rows margin_rj707 and margin_rj707_wire2x hold at 0.20 UI without gating. It
is the least margin over the same 106 points, judged on the same codes with a
second parameter file (model_rj707.params beside model.params) that differs
from the first in rj_rms_ps alone.

The training does not depend on rj_rms_ps, so one training serves both
figures. Neither model/lane_channel.sv nor the link bench reads it, and the
model package reads it only in the bathtub of the eye and margin runs and in
a check that it is not negative. A test trains at 0.5, 0.707 and 3 ps and
gets the same codes. The pairs do not depend on it either, because the
bathtub's reach is the same for every pair (section 4). Each bathtub edge
moves in by Q(1e-12) x 0.207 ps = 1.46 ps, so every margin that the bathtub
sets falls by 0.073 UI.

5.3 Repair pattern
------------------

The margin with the worst repair pattern is judged at the phase, sign and
skew draw of margin_ui. The logic is trained there, on the same skew seed,
with no lane open and judged on all 18 lanes. The two data lanes of largest
margin other than the lane of least margin, its two bundle neighbours and
lane 0 are then opened, so that the lane of least margin keeps both its
aggressors and both spares carry data. Lane 0 stays in use, because it is the
transistor slice. The logic is trained again with those two lanes open, and
margin_repair_ui is that training's margin over its 16 lanes in use, each with
the aggressors that it has in that pattern (section 5.4).

An open lane sends nothing after link up, so a repair only takes aggressors
away from the open lanes' neighbours, while it moves data onto the spares,
which then have their own neighbours as aggressors. margin_repair_ui
therefore differs from margin_ui only where a lane that the pattern brings
into use, a spare or a lane beside one, has less margin than the worst lane
of the one-lane repair. In the runs so far the worst lane kept both
neighbours and was the worst in both patterns, so the two figures were equal.

5.4 Bundle and crosstalk
------------------------

The 18 physical lanes sit across the die edge in the order that the table
below gives. Lane 0, the transistor slice, sits between lanes 8 and 9, so it
has a data lane on each side, as the transistor lane bench's two aggressors
assume. Lanes 1 and 17 are the bundle's edge lanes.

.. list-table::
   :header-rows: 1

   * - Position
     - 1 to 8
     - 9
     - 10 to 18
   * - Physical lane
     - 1 to 8
     - 0
     - 9 to 17

A lane's neighbour at the lower position couples through fext_a (aggressor
a) and the one at the higher position through fext_b (aggressor b). The
forwarded clock lane is shielded and is no aggressor. The table is BUNDLE in
model/cerd2d_model_pkg.sv, and the margin run prints each lane's neighbours.

The transmit die sends PRBS7 on every lane while training, so every lane
trains with both aggressors at the parameter file's shifts except the edge
lanes: lane 1 trains with aggressor b alone and lane 17 with aggressor a
alone. After link up a lane that carries no logical lane (an unused spare or
a failed lane) sends 0 and couples nothing, so a lane beside it has one
aggressor, and a lane between two of them has none.

The margin run judges each lane in use with the aggressors that it has after
link up. Two aggressors take the parameter file's pair, the shifts that close
the 1e-12 bathtub most at the offset level judged. A lone aggressor takes the
one of the 127 PRBS7 shifts that closes its own bathtub most at that level,
searched on the waveform. margin_ui is the least over the lanes in use, and
worst_lane_aggressors gives the aggressor count of the lane that sets it.
The eye that the transistor lane is compared with, and the pair that it runs,
keep both aggressors, because that eye stands for lane 0.

After link up the link bench's lane model still couples a neighbour that
carries no data, with the victim's own bits one PRBS7 period back. Only
training and the margin run follow the bundle, which leaves the link bench's
user-data checks with more crosstalk than the die would see.

6. Block benches
================

Each block bench is a plain ngspice deck, written by benches/modelblocks.py,
that includes the corner's header and the leaf cells' schematic netlists. Bench
sources enter through 50 ohm or kit cells with 12 ps edges, as in the lane
bench. Every deck echoes an end marker, and a log without it, or with an
abort message, stops the bench even when ngspice exits 0.

The benches are given in the table below. The CPU range covers the model
benches of the spec run of section 10 at the five corners, at wire_scale 1
and 2 (one core a run, on 8 cores shared with other jobs).

.. list-table::
   :header-rows: 1
   :widths: 12 38 34 16

   * - Bench
     - Measures
     - Cells
     - CPU
   * - channel
     - victim step responses, low level, swing, driver edge, crosstalk of
       each aggressor, clock_skew_ps
     - cmlsel2, cml2cmos, sstdrv, rxterm, clkrx, biasgen, pads and chan6mm
       models, kit inverters and tie cells
     - 40 to 66 s
   * - aperture
     - rising and falling decision instants, weak-decision window
     - one cmlsamp (cmlmaster and cmllatch), biasgen
     - 6 to 10 s
   * - latch
     - held single-ended swing of the master's outputs
     - one cmlsamp, biasgen
     - about 2 s
   * - offset
     - input offsets of 16 samplers, 3 sigma
     - 16 cmlsamp with their own latch copies, biasgen
     - 58 to 79 s
   * - clock
     - delay and clock swing at every code, duty-cycle error at code 63
     - clkrx, ckbuf with its spine and 17-lane load, ckdeskew with its
       thermometer lines from ideal sources, loaded by both samplers'
       latches
     - 110 to 197 s
   * - selector
     - single-ended output swing on a 1010 pattern, supply current
     - cmlsel2, cml2cmos, biasgen
     - 0.4 to 0.9 s (6.5)

6.1 Channel
-----------

The victim is driven by cmlsel2, cml2cmos and sstdrv as in the transmitter,
with one rising and one falling step 15 clock periods apart, each launched by
a selector clock edge. The channel is the 6 mm coupled model with a pad on
every end, rxterm at the victim's far end and 50 ohm to VDD on the quiet
lines. The victim's deck gives the step responses, the levels and the
driver's peak slope at its transmit pad, the steeper of its two edges.

The aggressors are bench sources through 50 ohm with tanh edges. An edge deck
of passive parts alone (ten sources with tau from 0.5 to 11 ps, each
through 50 ohm into a pad and the channel's outer line) gives the aggressor
pad's peak slope for each tau, and the tau that matches the driver's slope
is interpolated on the logarithms of both. Every slope is read on the
channel decks' 1 ps grid, because a 1 ps edge read on a finer grid than the
driver's came out 6 % steeper than the same edge in the aggressor deck at
ff_cold. In a deck of their own, each
aggressor then steps up and down with that edge in its own copy of the
channel, beside a victim held by an sstdrv whose input sits on ground. The
edge's midpoint is placed on the victim's transmit pad crossing, as the lane
bench places it, and the bench stops unless the aggressor pads' peak slope
lies within 5 % of the driver's. The model bench prints driver_slope_mv_ps,
aggressor_slope_mv_ps and aggressor_tau_ps, and the lane bench drives its
aggressors with the same tau.

The forwarded clock lane runs in a deck of its own, one transmitter copy a
pad with its selector's inputs held apart as in the clock lane's transmitter
so that the pad follows every edge of the 12.5 GHz bench clock, the negative
pad's inverted, its own channel and clkrx. clock_skew_ps is the delay of the
running clock's rising crossings at the receive pads after their launch
edges, read after eight clock periods, less the data step's delay. A step
launched on the clock pads crossed them 2.5 ps later than the running clock
at ss_hot (3.6 ps with doubled wires), because the clock's crossing follows
its fundamental's phase on the lossy line, and that step's timing put the
model's sampling phase 1.2 to 2.2 ps late against the transistor lane (design
failure note 4.16). Every
sstdrv of the deck is held at the code that the driver calibration found at
the corner just before.

6.2 Aperture
------------

One cmlsamp with its common mode from biasgen is clocked by a 12.5 GHz
trapezoid pair through 50 ohm with 12 ps edges, at the median single-ended
clock swing of the code table. Data ramps at the receive edge rate between
the receive levels, and its crossing of the reference sweeps from -20 ps to
+40 ps about the clock crossing in 1 ps steps, rising and falling. The held
output is read 60 ps after each clock edge. The decision instant of each
direction is the zero crossing of the held output between the last new and
the first old decision. The weak-decision window spans the sweep points whose
held swing is below 20 % of the full one, plus one step, or one step where
there are none.

6.3 Master latch swing
----------------------

One cmlsamp is clocked as in the aperture bench, with its clock gates biased
from biasgen's vlatch. The line carries 16 bits, one a clock period, between
the receive levels, and each bit's edge is centred half a UI after the rising
clock crossing, while the master holds, as the line's transitions fall in
the lane. The master's outputs are read 0.42 periods after each rising
crossing, just before the clock leaves its high level. latch_swing_v is the
smaller over both outputs of the lowest high level less the highest low
level. A read that holds the wrong value stops the bench.

6.4 Offset
----------

Sixteen cmlsamp, each with renamed latch copies and so its own draws, carry a
threshold mismatch from benches/mismatch.py with seed 1 (192 FinFETs, sigma
12 mV over the square root of the fin count). The clock is the same as in the
aperture bench. The data ramps from 30 mV below the reference to 30 mV above
it and back in 1 mV steps, one step a clock period. Each offset is the mean of
the up and down thresholds, and the figure is the larger of the mean plus and
the mean minus three sample sigmas, in magnitude.

6.5 Clock path
--------------

The clock path figures come from benches/clockbench.py. Its code_table runs
one transient that steps all 64 codes, three clock periods a code, and gives
the delay from the differential crossing at the clock pads to that at the
sampler clock pins, rising edges, with the smallest single-ended swing at the
pins. The pad clock is a bench source of the first, third and fifth harmonics
that the channel delivers, through 50 ohm. The chain's 63 thermometer lines
come from ideal sources, as in the deskew bench, so the decoder is not in the
deck (the clock path datasheet, section 2.1). Its duty_cycle_errors runs ten
seeds at code 63, each with its own threshold draw on every FinFET of the
clock path and of the samplers' four latches. The error is the high time at
the pins less half a period. dcd_3sigma takes the larger of the mean plus and
the mean minus three sample sigmas, in magnitude, as the clkdcd bench does.

6.6 Selector
------------

The selector deck drives cmlsel2 with the bench's CML clock (0.30 to 0.70 V,
12 ps edges) through 50 ohm. Its data inputs are tied to the rails as in the
clock transmitter, so q and qb carry 1010 at 25 Gb/s, into cml2cmos and the
floorplan's wires. The selector has its own supply, and its common mode comes
from biasgen at the bench's 50 uA. The deck runs ten clock periods. In each of
the last four, the swing of each output is its highest level less its lowest,
and selector_swing_v is the smallest of the eight. The outputs must cross
exactly twice in every measured period, or the bench stops. The supply
current is the mean over the same four periods. In the model bench runs at
the five corners outside CI on branch selector at commit 606a995, the deck
took 0.4 to 0.9 CPU seconds.

6.7 CPU time
------------

The architecture, section 4, allows the block benches 3 CPU-minutes a corner.
That is not met. In the spec run of section 10 they took 302 to 337 s a corner
at wire_scale 1 and 237 to 297 s at wire_scale 2, of which the clock path
benches took 110 to 197 s. The run shared 8 cores with other jobs, so the
figures carry contention. The table below gives each corner at wire_scale 1,
as the bench printed them.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Bench
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
     - ff_cold
   * - channel
     - 61.5 s
     - 63.7 s
     - 58.4 s
     - 66.0 s
     - 64.3 s
   * - aperture
     - 7.4 s
     - 8.2 s
     - 7.4 s
     - 6.4 s
     - 7.5 s
   * - offset, 16 samplers
     - 65.4 s
     - 59.4 s
     - 65.6 s
     - 79.0 s
     - 73.1 s
   * - clock, code table and 10 seeds
     - 197.2 s
     - 170.9 s
     - 170.5 s
     - 185.6 s
     - 191.6 s
   * - all block benches
     - 331.4 s
     - 302.2 s
     - 301.9 s
     - 336.9 s
     - 336.5 s
   * - model bench, with the eye, training and margin runs
     - 380.5 s
     - 348.2 s
     - 344.0 s
     - 382.0 s
     - 379.1 s

At wire_scale 2 the whole model bench took 280 to 342 s. One run of
``signoff sim signoff/cerd2d.toml model --corner tt`` on the present tree took
227.5 s for the block benches and 263.6 s in all. On the first chain, with the
decoder in the deck, the clock blocks alone took 426 to 506 s a corner. The
training runs on the prebuilt Verilator link bench in about 1 s of CPU, in
place of 90 to 130 s in Icarus.

7. Parameter file
=================

The parameter file is text with one entry a line. A line that starts with #
is a comment. A scalar is written as ``key value`` and an array entry as
``key index value``. Every key must appear exactly once, and every index of
an array exactly once. The model bench writes the file in its run folder and
says so in the first line. The logic bench reads committed files of the same
format in tests/cases.

The keys of format 1 are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 48 20

   * - Key
     - Unit
     - Meaning
     - Set by
   * - format
     -
     - 1
     -
   * - corner
     -
     - corner name
     - SIGNOFF_CORNER
   * - ui_ps, vdd_v
     - ps, V
     - unit interval, supply
     - SIGNOFF_RATE_GBPS, SIGNOFF_VDD
   * - vref_v
     - V
     - decision reference, the measured mid-swing
     - channel bench
   * - low_v, swing_v
     - V
     - settled low level, and high less low, at the receive pad
     - channel bench
   * - edge_ps
     - ps
     - driver 20-80 % rise at the transmit pad, recorded and not used
     - channel bench
   * - aggressor_ui
     - UI
     - aggressor delay against the victim
     - SIGNOFF_AGGRESSOR_UI
   * - clock_skew_ps
     - ps
     - clock crossing at its receive pads less the data crossing, same
       launch
     - channel bench
   * - aperture_ps
     - ps
     - decision instant after the clock pins' crossing, mean of rising and
       falling data
     - aperture bench
   * - aperture_split_ps
     - ps
     - half the rising instant less the falling one
     - aperture bench
   * - aperture_width_ps
     - ps
     - window of weak decisions
     - aperture bench
   * - offset_3sigma_v
     - V
     - 3-sigma input offset of the samplers
     - offset bench
   * - dcd_3sigma_ps
     - ps
     - 3-sigma duty-cycle error at code 63, 10 seeds
     - clock bench
   * - rj_rms_ps, ber
     - ps, none
     - random jitter in all between data and sampling clock, and error
       rate of the bathtub (1e-12)
     - SIGNOFF_RJ_RMS_PS
   * - step_ps, start_ps, samples
     - ps, ps, none
     - response grid, 1, -80 and 1201
     - model bench
   * - shift_a, shift_b
     - bits
     - aggressor PRBS7 shifts, width-worst
     - model eye run
   * - victim_rise, victim_fall
     - V
     - step responses at the receive pad, as deviations from the level
       before
     - channel bench
   * - fext_a, fext_b
     - V
     - far-end crosstalk at the victim's receive pad for a 0 to VDD
       aggressor step
     - channel bench
   * - delay_ps 0 to 63
     - ps
     - clock path delay, clock pads to sampler pins, at every code
     - clock bench

The model bench writes the file at each phase. The first copy carries shifts
of 0, from which the eye run finds the pairs, and each offset sign's copy
carries the bathtub-worst pair of that sign for its trainings and margin runs.
Beside it, model_rj707.params differs from it in rj_rms_ps alone
(section 5.2).

8. Assertions
=============

The model checks its inputs and results with immediate assertions, each of
which ends the run with $fatal and a message. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - The run stops when
   * - reading
     - the file cannot be opened, a key is unknown, a line has the wrong
       number of fields, a value is not a finite number, a key or an index
       is given twice, a key or a response sample is missing, a code has no
       delay, or the format is not 1
   * - plausibility
     - ui_ps lies outside 10 to 1000 ps, vdd_v outside 0.3 to 1.5 V, the
       swing is not positive, the levels lie outside the supply, the
       reference lies outside the swing, edge_ps or step_ps is not positive,
       aggressor_ui lies outside 0 to 1 UI, a width, offset, duty-cycle error
       or jitter is negative, ber lies outside 0 to 0.5, the grid does not
       start within 4 UI before the crossing or is longer than 48 UI, or a
       shift lies outside one PRBS7 period
   * - responses
     - a step response does not start within 5 % of the swing of rest, or
       does not end within 5 % of the swing
   * - code table
     - a delay is not positive, or the delay falls from one code to the next
   * - eye
     - a line voltage is not a number, a victim transition does not cross the
       reference within half a UI, a period holds fewer than 16 crossings, the
       eye width lies outside 0 to 1 UI, or every bit centre lies on one side
       of the reference
   * - codes
     - training did not link up, a lane line is missing, repeated or out of
       range, fewer or more than 16 lanes are in use, lane 0 is not in use,
       or lane 0 carries a skew
   * - margin
     - a margin is not a number

The model bench also fails when Icarus exits non-zero or prints FATAL, when
the run does not print its last line, or when a figure is missing, repeated or
not finite. A block bench that does not reach its end, or a training that
does not link up, stops it in the same way. In every such case the bench
exits 1 and prints no figure.

9. Model bench and its users
============================

9.1 Figures
-----------

The model bench (``python3 benches/model.py``, the bench named model in the
sign-off configuration) prints the figures below as ``name = number`` lines.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Definition
   * - margin_ui
     - timing margin at an estimated 1e-12, the least over the aggressor
       phases, both offset signs and the skew draws (section 5.1)
   * - margin_phase_ui, margin_offset_mv, margin_seed
     - aggressor phase, signed 3-sigma offset and skew seed of that least
       margin
   * - margin_even_ui, margin_odd_ui, worst_lane
     - the same point for each sampler alone, and the lane with the least
       margin there
   * - aggressor_shift_a, aggressor_shift_b, code_lane0
     - the bathtub-worst pair of that point and lane 0's trained code
   * - margin_rj707_ui
     - the least margin over the same points with 0.707 ps rms of random
       jitter (section 5.2)
   * - margin_repair_ui, repair_lane_a, repair_lane_b, repair_worst_lane
     - the margin with the worst two-lane repair pattern, the two lanes
       opened for it and the lane of least margin (section 5.3)
   * - margin_plus_ui, margin_minus_ui, code_plus_lane0, code_minus_lane0
     - both signs' margins and lane 0's codes at the phase and skew seed of
       the least margin
   * - margin_plus_least_ui, margin_minus_least_ui
     - each sign's least margin over every point
   * - margin_seed1_ui
     - the least margin over the 32 phases and both signs on skew seed 1
       alone
   * - phase_steps, skew_draws, sweep_trainings
     - aggressor phases swept (32), skew seeds at the three phases of least
       margin (8) and trainings of the sweep with the repair pattern (108)
   * - model_eye_width_ui, model_eye_height_mv
     - eye width at the width-worst shifts and eye height at the
       height-worst shifts, with the aggressors at 0 UI (section 4)
   * - swing_mv, low_mv, driver_edge_ps, clock_skew_ps
     - from the channel bench (low_mv is the settled low level at the
       receive pad)
   * - driver_code, driver_half_code, driver_line_code, driver_low_mv,
       driver_pulldown_ohm, driver_pullup_ohm, channel_dc_ohm
     - from the driver calibration, which runs before the channel bench and
       sets the code of every driver in it (SST driver datasheet, section 2)
   * - aperture_ps, aperture_split_ps, aperture_width_ps
     - from the aperture bench
   * - offset_3sigma_mv, offset_samplers
     - from the offset bench
   * - dcd_3sigma_ps
     - from the clock path benches
   * - selector_swing_v, selector_current_ma
     - from the selector bench
   * - latch_swing_v
     - from the master latch swing deck
   * - driver_cpu_s, channel_cpu_s, aperture_cpu_s, latch_cpu_s, offset_cpu_s,
       clock_cpu_s, selector_cpu_s, block_cpu_s, sweep_cpu_s, cpu_s
     - CPU seconds of each block bench, of all of them, of the sweep (32 eye
       runs, 106 trainings with their margin runs at 0.5 and 0.707 ps, and
       the two trainings of the repair pattern, with the bench's own Python)
       and of the whole bench, user and system time

Comment lines give every phase of the sweep on skew seed 1 (phase, shifts,
lane 0's code and the margins at 0.5 and 0.707 ps at each sign), every draw at
the three phases of least margin (margin and lane 0's code for seeds 1 to 8)
and the run folder of the least margin. Seed 1 runs in the sign's folder of
each phase (phaseK/plus, phaseK/minus) and every other seed in a seedN folder
inside it. The run folder also holds sweep.csv, one row a phase, sign and
seed with the margins at 0.5 and 0.707 ps, which benches/marginplot.py draws
as the margin scan.

9.2 Lane bench
--------------

The lane bench runs the model at its own corner and aggressor phase without a
sweep (run_lane_model in benches/model.py). It runs the block benches and then
the steps of one phase of the sweep, with one training on skew seed 1 (both
call eye_and_training). It picks the lane's pair from the eye, trains with no
sampler offset, because the transistor lane has none, and takes the
following.

* The deskew code of lane 0, which has no drawn skew, as the slice has none.
* The aggressor shifts. Below aggressor_ui 0.25 it takes the width-worst
  pair, so the runs at 0 UI use it. From 0.25 UI on it takes the height-worst
  pair, so the runs at 0.5 UI use it. The training runs on the same pair.
* The model eye width at that pair, which the lane compares with the
  transistor eye width as model_eye_error_pct, at both phases.
* The model's sampling phase at the code: half a UI plus the clock's skew at
  the pads and the code's delay to the sampler pins, less the model's mean
  data crossing at that pair, modulo the UI. The lane compares it with its
  own lane_phase_ps as model_phase_error_ps.

The specification's agreement rows hold model_eye_error_pct to 20 % at
aggressor_ui 0 and 0.5, and the project's rows model_phase, model_phase_half
and model_phase_wire2x hold the phase error to 2 ps on the same runs. The lane
datasheet, section 6, gives the runs with the model in the loop.

For the recorded runs of the lane datasheet, section 6, ``benches/lane.py
--offset plus`` (or ``minus``) takes instead the bathtub-worst pair of that
sign, lane 0's code trained at that offset, and moves the reference by the
offset.

9.3 Logic bench
---------------

The logic bench places one lane_channel on each of the 18 physical lanes.
Its ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Dir
     - Width
     - Description
   * - LANE
     - param
     - int
     - physical lane, which selects its skew, fault and offset
   * - clk
     - in
     - 1
     - word clock, the forwarded clock divided by 8
   * - tx_word
     - in
     - 16
     - word sent, bit 0 first
   * - code
     - in
     - 6
     - deskew code
   * - rx_word
     - out
     - 16
     - sampler decisions of the word sent two clk cycles earlier, slipped by
       whole bits of sampling phase

Before the first edge the bench clears the knobs, loads a parameter file and
draws the skews, and it may then set a fault (open, stuck at 0, stuck at 1) or
a sampler offset on any lane (the training case sets every lane's offset to
the +offset_v plusarg). Each aggressor of a lane carries that lane's own bits
from 127 - s bits back, so once the lane sends PRBS7 its aggressors carry
bit n + s in its bit n, the pair that the eye and margin runs judge, and
before that they carry its earlier words. Each decision is taken from the line voltage at
the rising and the falling decision instant of its slot. With a positive
split the decision is 1 if either instant is above the reference, and with a
negative split only if both are. An open pad and a lane stuck at 1 give all
ones and a lane stuck at 0 all zeros. The lane model adds no noise, so every
decision is deterministic. It costs about 1 ms of Icarus CPU a lane and word
at a fixed code, plus a few ms a lane at each code change.

10. Figures at the corners
==========================

The figures below come from the model benches of the whole CI run at
c61627e, on the schematic netlists of the leaf cells, pre-layout. Each is
the least over 32 aggressor phases and both offset signs on skew seed 1 and
over seeds 1 to 8 at the three phases of least margin (section 5.1), with
every lane judged with the neighbours that carry data (section 5.4) and the
aggressors on the driver's pad slope (section 6.1). The first table has the
wires as drawn and the second doubled wires.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure, wires as drawn
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - margin_ui
     - 0.3950
     - 0.3427
     - 0.3183
     - 0.2550
     - 0.3308
   * - phase of it (UI), offset sign, skew seed
     - 0.15625, -, 8
     - 0.0625, -, 8
     - 0.25, +, 6
     - 0.15625, -, 5
     - 0.1875, +, 1
   * - worst lane
     - 2
     - 11
     - 9
     - 5
     - 11
   * - bathtub-worst shifts there
     - 54, 54
     - 54, 54
     - 70, 70
     - 75, 75
     - 77, 77
   * - margin_plus_ui, margin_minus_ui there
     - 0.4876, 0.3950
     - 0.3943, 0.3427
     - 0.3183, 0.4274
     - 0.3360, 0.2550
     - 0.3308, 0.3521
   * - code_plus_lane0, code_minus_lane0 there
     - 45, 45
     - 34, 34
     - 34, 33
     - 14, 13
     - 15, 13
   * - least margin at +3 and -3 sigma
     - 0.4538, 0.3950
     - 0.3792, 0.3427
     - 0.3183, 0.3623
     - 0.3116, 0.2550
     - 0.3308, 0.3357
   * - least on skew seed 1 alone
     - 0.4158
     - 0.3474
     - 0.3198
     - 0.2589
     - 0.3308
   * - margin_repair_ui
     - 0.3950
     - 0.3427
     - 0.3183
     - 0.2550
     - 0.3308
   * - lanes opened, least lane
     - 11 and 15, 2
     - 1 and 14, 11
     - 1 and 3, 9
     - 1 and 12, 5
     - 5 and 15, 11
   * - margin_rj707_ui
     - 0.3221
     - 0.2699
     - 0.2454
     - 0.1822
     - 0.2579
   * - model_eye_width_ui, model_eye_height_mv (0 UI)
     - 0.7967, 224.11
     - 0.7682, 204.30
     - 0.7634, 202.99
     - 0.8100, 215.33
     - 0.8174, 229.27
   * - receive swing (mV)
     - 345.94
     - 328.94
     - 328.27
     - 333.06
     - 352.40
   * - driver 20-80 % edge (ps), pad slope (mV/ps)
     - 5.99, 49.23
     - 9.27, 32.23
     - 8.32, 38.57
     - 4.80, 54.73
     - 4.02, 71.17
   * - aggressor tau (ps), pad slope (mV/ps)
     - 2.138, 49.34
     - 3.681, 32.24
     - 2.738, 38.57
     - 2.179, 54.91
     - 1.081, 71.40
   * - clock_skew_ps
     - -3.84
     - -4.35
     - -4.45
     - -3.06
     - -3.41
   * - aperture_ps, aperture_split_ps
     - -2.23, -0.82
     - -2.22, -0.74
     - -2.23, -0.78
     - -2.25, -0.90
     - -2.25, -0.02
   * - offset 3 sigma (mV)
     - 9.76
     - 9.76
     - 9.30
     - 11.18
     - 10.96
   * - dcd_3sigma_ps
     - 0.552
     - 0.934
     - 0.806
     - 0.474
     - 0.484
   * - block_cpu_s, sweep_cpu_s
     - 166.9, 134.3
     - 154.4, 140.0
     - 170.6, 139.4
     - 180.8, 136.9
     - 200.2, 137.7

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure, doubled wires
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - margin_ui
     - 0.3600
     - 0.2601
     - 0.3355
     - 0.2377
     - 0.2703
   * - phase of it (UI), offset sign, skew seed
     - 0.1875, -, 1
     - 0.21875, -, 6
     - 0.90625, -, 4
     - 0.1875, -, 8
     - 0.125, -, 7
   * - worst lane
     - 4
     - 11
     - 14
     - 10
     - 3
   * - bathtub-worst shifts there
     - 54, 54
     - 86, 86
     - 93, 93
     - 75, 75
     - 54, 54
   * - margin_plus_ui, margin_minus_ui there
     - 0.4240, 0.3600
     - 0.3127, 0.2601
     - 0.3937, 0.3355
     - 0.2737, 0.2377
     - 0.3305, 0.2703
   * - code_plus_lane0, code_minus_lane0 there
     - 39, 38
     - 29, 28
     - 24, 24
     - 51, 50
     - 51, 50
   * - least margin at +3 and -3 sigma
     - 0.3823, 0.3600
     - 0.3069, 0.2601
     - 0.3747, 0.3355
     - 0.2729, 0.2377
     - 0.2990, 0.2703
   * - least on skew seed 1 alone
     - 0.3600
     - 0.3331
     - 0.3379
     - 0.2447
     - 0.2711
   * - margin_repair_ui
     - 0.3600
     - 0.2573
     - 0.3355
     - 0.2377
     - 0.2703
   * - lanes opened, least lane
     - 1 and 6, 4
     - 3 and 13, 7
     - 1 and 6, 14
     - 1 and 6, 10
     - 13 and 15, 3
   * - margin_rj707_ui
     - 0.2872
     - 0.1872
     - 0.2626
     - 0.1649
     - 0.1975
   * - model_eye_width_ui, model_eye_height_mv (0 UI)
     - 0.7839, 222.96
     - 0.7435, 202.29
     - 0.7444, 201.14
     - 0.8067, 214.42
     - 0.8110, 228.69
   * - receive swing (mV)
     - 345.94
     - 328.94
     - 328.27
     - 333.06
     - 352.41
   * - driver 20-80 % edge (ps), pad slope (mV/ps)
     - 6.20, 48.31
     - 9.59, 31.28
     - 8.64, 37.28
     - 4.92, 53.40
     - 4.11, 68.74
   * - aggressor tau (ps), pad slope (mV/ps)
     - 2.214, 48.48
     - 3.865, 31.24
     - 2.904, 37.30
     - 2.277, 53.62
     - 1.236, 69.05
   * - clock_skew_ps
     - -4.29
     - -5.78
     - -5.27
     - -3.32
     - -3.64
   * - aperture_ps, aperture_split_ps
     - -2.74, -0.32
     - -2.73, -0.23
     - -2.75, -0.26
     - -2.73, -0.43
     - -2.72, -0.47
   * - offset 3 sigma (mV)
     - 9.37
     - 9.65
     - 9.12
     - 11.23
     - 10.96
   * - dcd_3sigma_ps
     - 0.613
     - 1.575
     - 1.106
     - 0.505
     - 0.530
   * - block_cpu_s, sweep_cpu_s
     - 125.4, 104.5
     - 126.2, 103.8
     - 126.8, 107.5
     - 134.8, 105.7
     - 131.2, 110.3


Every corner meets the specification's margin of 0.20 UI at its worst
aggressor phase, offset sign and skew draw, with and without doubled wires,
the nearest being ff_hot with doubled wires at 0.2377 UI. The worst phase is
0.0625 to 0.25 UI at every corner but ss_cold with doubled wires
(0.90625 UI), where the aggressors' far-end crosstalk falls on the victim's
crossings. The skew draws took up to 0.0730 UI off the sweep on seed 1
(ss_hot with doubled wires, 0.3331 against 0.2601 UI), so the one draw used
before was among the better ones. The margin scan at ff_hot with doubled
wires, margin_scan_ff_hot_wire2x.png (made by benches/marginplot.py from that
run's sweep.csv), shows both signs over the 32 phases and the other draws at
the three worst. The margin is a model estimate at 1e-12 that assumes 0.5 ps
rms of random jitter in all and no other noise. No error rate was measured.

With 0.707 ps of random jitter (section 5.2) the margin falls by 0.073 UI at
every point and misses 0.20 UI at ff_hot (0.1822 UI) and, with doubled
wires, at ss_hot (0.1872), ff_hot (0.1649) and ff_cold (0.1975). These are
the own stretch rows margin_rj707 and margin_rj707_wire2x, which gate
nothing.

The worst repair pattern left the lane of least margin and its neighbours
in use, and it gave margin_ui again at every corner but ss_hot with doubled
wires. There lanes 3 and 13 were opened, which brought lane 7 back into use,
the lane that the margin row's training has open, and lane 7 set
margin_repair_ui at 0.2573 UI against margin_ui's 0.2601 UI. The bathtub at tt, bathtub_tt.png (made by benches/bathtubplot.py
from the model runs of the whole CI run at 7a66c79), is the point of least
margin at tt there (0.125 UI), with lane 0's sampling phases at the codes
trained at each sign.

The parameter files in tests/cases, which the logic bench reads, are the
model bench's files at phase 0 and -3 sigma of the whole CI run at bbace74,
copied by tools/cases.py.

10.1 Sweep of 32 phases with skew draws
---------------------------------------

The sweep of section 5.1 was run with ``signoff sim signoff/cerd2d.toml model
--corner ff_hot --at wire_scale=2``, where the margin is least, and at tt with
the wires as drawn, both at commit 4238546 on the schematic netlists of the
leaf cells, pre-layout. The figures of those two runs are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ff_hot, doubled wires
     - tt
   * - margin_ui
     - 0.2640
     - 0.4143
   * - phase (UI), offset sign, skew seed of it
     - 0.0625, -, 7
     - 0.15625, -, 6
   * - bathtub-worst shifts, lane 0's code there
     - 75, 75, code 48
     - 54, 54, code 45
   * - worst lane, sampler
     - 1, even
     - 15, even
   * - margin_seed1_ui (32 phases on seed 1), its phase and sign
     - 0.2664, 0.90625, -
     - 0.4425, 0.15625, -
   * - least of the eight phases k/8 on seed 1, its phase and sign
     - 0.2766, 0.125, -
     - 0.4434, 0.125, -
   * - phases given every skew draw (UI)
     - 0.0625, 0.15625, 0.90625
     - 0.0625, 0.125, 0.15625
   * - margin_rj707_ui (0.707 ps rms)
     - 0.1911
     - 0.3415
   * - margin_repair_ui, lanes opened, least lane
     - 0.2640, 11 and 12, 1
     - 0.4143, 4 and 11, 15
   * - sweep_cpu_s, block_cpu_s
     - 107.4, 180.3
     - 106.9, 184.4

Both points meet the specification's margin of 0.20 UI, and margin_repair_ui
equals margin_ui at both. At ff_hot with doubled wires the 32 phases on seed
1 took 0.010 UI off the eight phases, and the skew draws took another
0.002 UI. At 0.0625 UI and -3 sigma the eight seeds gave 0.2640 to
0.2748 UI, while at 0.90625 UI seed 1 was the worst of the eight (0.2664
against up to 0.3275 UI). At tt the draws took 0.028 UI off seed 1, whose
0.4425 UI at 0.15625 UI was among the best of the eight seeds there (0.4143
to 0.4532 UI). Neighbouring phases differed by up to 0.058 UI at ff_hot with
doubled wires and 0.038 UI at tt.

With 0.707 ps of random jitter every point's margin fell by 0.0728 to
0.0729 UI, as section 5.2 gives, and the least was 0.1911 UI at ff_hot with
doubled wires, below the 0.20 UI that the margin rows hold at 0.5 ps. That
figure has no limit, and no row judges it. The margin is a model estimate at
1e-12 that assumes that random jitter and no other noise. No error rate was
measured.

The sweep of 108 trainings took about 107 CPU seconds in each run, with the
two runs sharing the machine with other jobs. Run alone outside signoff, on
block figures saved at the same corners and with the code just before that
commit, the sweep took 86.3 s at ff_hot and 88.6 s at tt and gave the same
figures. The margin scan of the ff_hot run with doubled wires,
margin_scan_ff_hot_wire2x.png (made by benches/marginplot.py from the run's
sweep.csv), shows both signs over the 32 phases on seed 1, with the other
seeds at the three phases as points.

11. Planted fault
=================

The planted fault tests/faults/rxterm_100ohm.patch sizes rxterm at 100 ohm,
the differential value. The receive swing grows, its low level falls and the
line's far end reflects. While the reference was 0.75 VDD it sat below
mid-swing under the fault, and the model eye narrowed. Single
runs of ``signoff sim signoff/cerd2d.toml model --corner C`` on a patched copy
of the present tree (UI_CODES 44) gave the figures below, against the clean
figures of section 10.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - margin_ui, clean
     - margin_ui, fault
     - model eye width, fault (UI)
     - receive swing, fault (mV)
   * - tt
     - 0.3816
     - 0.2327
     - 0.6378
     - 457.4
   * - ss_hot
     - 0.2238
     - 0.1123
     - 0.5516
     - 420.3
   * - ss_cold
     - 0.2400
     - 0.1913
     - 0.5547
     - 437.7
   * - ff_hot
     - 0.2558
     - 0.1171
     - 0.7069
     - 470.6

Under the fault the margin falls below 0.20 UI at ss_hot, ss_cold and ff_hot,
while the clean margins of section 10 meet it at every corner. The faults
check of the whole CI run at ad5b145 gave the same four figures but saw no
catch, because under the fault the channel bench found no operating point at
ff_cold and the row had no figure there (the design failure notes, 4.7). With
the nodeset and the transient operating point of that note, on the drawn
cells with the wires between them, the faults check of the whole CI run at
40389e1 caught the fault, with margins of 0.2240 (tt), 0.0602 (ss_hot),
0.1559 (ss_cold), 0.0904 (ff_hot) and 0.1246 UI (ff_cold) against clean
margins of 0.3677, 0.2023, 0.4005, 0.2589 and 0.2939 UI in the same run. On the first chain the faults check at
commit ac1f9aa moved the margin at tt from 0.3032 to 0.1598 UI but showed no
catch either, because the row failed without the fault for want of a figure
at ss_hot.

The fault is no longer caught. The reference is now the measured mid-swing,
which the channel bench takes with the faulty termination in place, so it
follows the fault's levels, and the samplers' offset fell to 9 to 11 mV. The
faults check of the whole CI run at 7a66c79, with the margin swept over the
aggressor phase, gave margins of 0.4336 (tt), 0.2890 (ss_hot), 0.3433
(ss_cold), 0.3425 (ff_hot) and 0.3614 UI (ff_cold) under the fault, against
clean margins of 0.4439, 0.3423, 0.3405, 0.2913 and 0.3531 UI in the same run,
so no corner of the margin row went from pass to fail. The faults check of
the whole CI run at c61627e, with the sweep of section 5.1, the bundle's
crosstalk and the aggressors on the driver's pad slope, gave 0.4125 (tt),
0.2678 (ss_hot), 0.3168 (ss_cold), 0.3219 (ff_hot) and 0.3340 UI (ff_cold)
under the fault against clean margins of 0.3950, 0.3427, 0.3183, 0.2550 and
0.3308 UI, so the fault still moves no corner below 0.20 UI; at tt and at
both fast corners the margin under it is larger than the clean one, because
the larger receive swing outweighs the echo once the reference follows it.
With doubled wires at ss_hot the fault took the margin to 0.187 UI (a model run outside CI on a
patched copy at 0f00553), which margin_wire2x would miss, but the
planted fault names the margin row. The fault stands in signoff/pending
until a circuit slip that moves the model's margin row below its limit is
planted in its place or beside it.

12. Limits of the model
=======================

The model takes the sampler as deciding at every code. The samplers stopped
deciding at 0.25 V of single-ended clock swing at slow devices and 125 C (the
block benches at crossed corners, section 3.3). On the limiting deskew chain
the smallest swing at the sampler pins is 0.410 V, at ss_hot and code 63, and
at least 0.504 V at the other corners (the clock path datasheet, section
3.2). No swing between 0.25 V and 0.4 V was tried at the samplers, so the
room that 0.410 V leaves is not known.

The sampler's decision instants are measured once, at the median clock swing
of the code table with the bench's 12 ps clock edges, and serve every code.
At ss_hot they depend strongly on the clock edge at the pins. In the aperture
bench alone at 0.36 V of clock, edges of 12 ps and 20 ps gave instants within
about 2 ps of the clock crossing, while 30 ps edges or a sine moved the rising
instant to +15.8 to +20.4 ps. On the first chain the clock's slope at the
pins fell with the code (102, 70 and 37 mV/ps at low codes, mid codes and
code 63 in an early code table run at tt), which put the sampler near that
cliff at ss_hot and high codes. The slope on the limiting chain has not been
measured, so the model may still not follow the sampler there.

The model's sampling phase at the trained code lies from 1.43 ps ahead of
to 0.08 ps behind the transistor lane's in the lane runs of the whole CI run
at 7a66c79, against the 2 ps of the model_phase rows. About 0.6 ps of it at
ss_hot is the clock path from the receive pads to the sampler pins, which the
code table takes with a synthesised pad clock of a few harmonics rather than
the channel's own waveform (lane runs outside CI at cfbf8db).

The model has no noise but the assumed random jitter. Supply noise, thermal
noise of the devices, and jitter added by the clock path are left out, and
the duty-cycle error and offset enter only as their 3-sigma values from ten
and sixteen draws.

The block benches take the leaf cells with the corner's wire load on every
net inside a cell, but the nets between cells carry none. The channel, pads
and termination enter only through their step responses at the victim's
receive pad, taken with one rising and one falling step, so the model
assumes that each transition's response does not depend on the bits before
it.

13. Block bench CPU
===================

The block benches of section 6 run in every model and lane run, 22 times in a
whole CI run, and the architecture (section 8) allows them 180 CPU seconds a
corner. Their CPU is device evaluation at every time point of each deck, so it
follows the device count and the number of time points. The time points are
set by the maximum step (1 ps, 0.5 ps in the aperture and latch decks, 2 ps in
the duty-cycle runs) and by the corners of PWL sources, where ngspice stops
and restarts with a small step.

13.1 Decks
----------

The benches changed as follows. No circuit changed, and no bench's checks.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Change
   * - channel
     - The two aggressors are smooth sources (benches/smooth.py) with the
       midpoint and peak slope of the 12 ps ramp, the lane bench's aggressor
       edge (the design review, R55). The crosstalk reference stays the
       aggressor edge's midpoint. The bench inputs behind the kit inverters
       are smooth sources with the ramp's midpoint and 10-90 % time, and the
       transmit selectors' bench clocks are periodic smooth sources with the same
       crossings and 10-90 % time. The forwarded clock lane runs in a deck of
       its own, which ends when its reading does. It is read from clock
       period 14 as before, over 9 periods instead of 23, so its deck spans
       1840 ps instead of the data lane's 3040 ps. In a 600 ps trial at tt
       the running clock lane took 7.1 of the combined deck's 10.4 CPU
       seconds.
   * - offset
     - The line moves through smooth steps, and its ramp takes 1 mV steps
       within 15 mV of the reference and 3 mV steps from there to 30 mV, 81
       decisions instead of 121. The clock stays a PWL ramp. The deck ends
       after its last read.
   * - clock path
     - The 63 thermometer lines are smooth sources with the midpoint and
       10-90 % time of the decoder's 10 ps ramp. The code table, the
       duty-cycle runs and the deskew bench share them.
   * - aperture, latch, selector
     - The clocks and data stay PWL ramps. The aperture deck ends after its
       last read.

One reader in benches/clockbench.py (sampler_copies) copies the samplers and
renames their latch cells for the clock decks and for the model's sampler
decks. The order of the copies, and so every seeded draw, is as before.

Two sources were tried in the sampler decks and left out. A smooth clock
moved a falling decision instant of the aperture bench by its whole sweep step
(aperture_ps -2.73 to -2.17 ps at ff_hot with doubled wires), and four of the
16 offsets at tt by one ramp step (offset_3sigma_mv 9.70 to 9.85). Each
instant and offset is resolved to its step only, so a small change of the
clock's shape can move it by a step. With the peak slope of the ramp instead
of its 10-90 % time, the clock moved aperture_ps at tt to -2.72 ps.

13.2 Before and after
---------------------

Each corner was run at 5835e4a (before) and at 1d42235 (after) by a script
outside the repository that calls modelblocks.run_blocks with the SIGNOFF_*
variables and the header and cells of a signoff run folder at that corner.
The two runs of a corner ran side by side on the shared machine, its load
average about 3 to 4. All figures are from the transistor block benches on the
schematic netlists, wires as drawn at tt and ss_hot and doubled at ff_hot. The
following table gives every block figure that the model bench prints.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
     - ff_hot, doubled wires, before
     - ff_hot, doubled wires, after
   * - swing_mv
     - 345.94
     - 345.94
     - 328.94
     - 328.94
     - 333.06
     - 333.06
   * - low_mv
     - 350.09
     - 350.09
     - 332.81
     - 332.81
     - 397.63
     - 397.63
   * - driver_code
     - 6
     - 6
     - 12
     - 12
     - 0
     - 0
   * - driver_half_code
     - 6
     - 6
     - 12
     - 12
     - 9
     - 9
   * - driver_line_code
     - 6
     - 6
     - 15
     - 15
     - 0
     - 0
   * - driver_low_mv
     - 350.09
     - 350.09
     - 332.81
     - 332.81
     - 397.63
     - 397.63
   * - driver_pulldown_ohm
     - 47.03
     - 47.03
     - 54.61
     - 54.61
     - 47.09
     - 47.09
   * - driver_pullup_ohm
     - 45.88
     - 45.88
     - 54.97
     - 54.97
     - 46.58
     - 46.58
   * - channel_dc_ohm
     - 3.000
     - 3.000
     - 3.000
     - 3.000
     - 3.000
     - 3.000
   * - driver_edge_ps
     - 6.00
     - 5.99
     - 9.26
     - 9.27
     - 4.95
     - 4.92
   * - clock_skew_ps
     - -3.84
     - -3.84
     - -4.35
     - -4.35
     - -3.33
     - -3.32
   * - aperture_ps
     - -2.23
     - -2.23
     - -2.22
     - -2.22
     - -2.73
     - -2.73
   * - aperture_split_ps
     - -0.82
     - -0.82
     - -0.74
     - -0.74
     - -0.43
     - -0.43
   * - aperture_width_ps
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - latch_swing_v
     - 0.3640
     - 0.3640
     - 0.3391
     - 0.3391
     - 0.3069
     - 0.3069
   * - offset_3sigma_mv
     - 9.70
     - 9.76
     - 9.76
     - 9.76
     - 11.24
     - 11.23
   * - offset_samplers
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - dcd_3sigma_ps
     - 0.552
     - 0.552
     - 0.934
     - 0.934
     - 0.505
     - 0.505
   * - selector_swing_v
     - 0.4187
     - 0.4187
     - 0.3365
     - 0.3365
     - 0.4021
     - 0.4021
   * - selector_current_ma
     - 0.712
     - 0.712
     - 0.610
     - 0.610
     - 0.815
     - 0.815

The parameter file carries more than the printed figures. The following table
gives those that moved and the largest change of each curve.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Parameter
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
     - ff_hot, doubled wires, before
     - ff_hot, doubled wires, after
   * - far-end crosstalk peak, mV
     - -18.78
     - -16.28
     - -18.09
     - -15.80
     - -18.82
     - -16.14
   * - data step delay, ps
     - 84.17
     - 84.06
     - 98.58
     - 98.49
     - 83.81
     - 83.75
   * - deskew range, ps
     - 54.12
     - 54.12
     - 55.66
     - 55.67
     - 42.57
     - 42.57
   * - rise and fall step responses, largest change, mV
     -
     - 0.231
     -
     - 0.159
     -
     - 0.267
   * - delay table, largest change, ps
     -
     - 0.007
     -
     - 0.005
     -
     - 0.006
   * - duty-cycle errors of the ten seeds, largest change, ps
     -
     - 0.000
     -
     - 0.000
     -
     - 0.000
   * - offsets of the 16 samplers, largest change, mV
     -
     - 0.496
     -
     - 0.002
     -
     - 0.011

The far-end crosstalk peak fell by 12.7 to 14.2 % because the aggressors
now carry the lane's smooth edge. That edge reaches the ramp's slope only at
its midpoint and spreads the rest of its step over a longer time, which the
channel's low-pass response passes less of. It is the edge that the lane
bench drives. The data step's delay fell by 0.06 to 0.11 ps with the smooth
bench inputs and clocks. The offsets moved by at most 0.011 mV, about the
rounding of the old PWL source's levels, except one sampler at tt, which
moved by one ramp step (0.5 mV) and raised offset_3sigma_mv by 0.06 mV. The
duty-cycle errors kept every seed's draw and value.

The CPU seconds of each bench, as the model bench prints them, are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - CPU
     - tt, before
     - tt, after
     - ss_hot, before
     - ss_hot, after
     - ff_hot, doubled wires, before
     - ff_hot, doubled wires, after
   * - driver_cpu_s
     - 3.9
     - 4.6
     - 5.0
     - 4.8
     - 5.3
     - 4.9
   * - channel_cpu_s
     - 39.2
     - 23.6
     - 38.5
     - 24.6
     - 32.6
     - 21.5
   * - clock_cpu_s
     - 70.7
     - 71.7
     - 62.2
     - 63.4
     - 76.1
     - 73.3
   * - aperture_cpu_s
     - 4.8
     - 4.4
     - 4.7
     - 4.7
     - 4.9
     - 4.9
   * - latch_cpu_s
     - 0.8
     - 0.8
     - 0.8
     - 0.8
     - 0.9
     - 0.9
   * - offset_cpu_s
     - 32.4
     - 21.3
     - 29.4
     - 19.8
     - 39.7
     - 30.0
   * - selector_cpu_s
     - 0.3
     - 0.3
     - 0.3
     - 0.4
     - 0.5
     - 0.5
   * - block_cpu_s
     - 152.2
     - 126.7
     - 141.0
     - 118.5
     - 160.0
     - 136.0

One run of ``signoff sim signoff/cerd2d.toml model --corner tt --at
wire_scale=1`` at af6faee, alone on one core, printed the same block figures
as the tt column after, with block_cpu_s 125.3.

CPU time on a shared machine carries contention. In earlier runs at a load
average of about 8, the block benches before took 219.5 s at tt and 188.5 s
at ss_hot, and the architecture (section 8) gives 353 to 405 s a corner in a
whole CI run. The time points do not depend on the load.
At every corner they fell from 3633 to 3048 in the channel deck, with 1848
more in the clock lane's deck, and from 13176 to 8460 in the offset deck.
The clock path's fell from 26616 to 26238, the aperture deck's from about
23900 to 23600, and the latch and selector decks' stayed at 4259 and 955.

13.3 Trials not taken
---------------------

The transient operating point of the two channel decks (200 ps steps over
400 ns) took about 8 of the channel bench's 22 CPU seconds at tt. It was left
as it is. With 1 ns steps it gave NaN node voltages at tt, and a shorter one
leaves biasgen's filter uncharged (design failure note 2.7). KLU made the
data lane's channel deck slower, 19.5 s against 15.5 s.

Each of the following would have cut more CPU, and each moved a figure. They
were run at tt on the trees of this work as it went, so their CPU seconds
compare only within a row.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Trial
     - CPU
     - Effect
   * - channel deck, 2 ps maximum step
     - 31.3 s against 41.4 s
     - data delay +0.6 ps, step responses up to 5.2 mV
   * - offset deck, 2 ps maximum step
     - 20.7 s against 31.1 s
     - four offsets moved by a ramp step, where a 0.5 ps step agreed with
       1 ps on all 16
   * - code table, two periods a code
     - 31.2 s against 64.0 s
     - delays up to +0.43 ps, most at codes 33, 41, 49 and 57
   * - code table, 1.5 ps and 2 ps maximum step
     - 34.7 s and 28.3 s against 64.0 s
     - delays up to +0.18 ps and +0.46 ps
   * - duty-cycle error after 22 clock periods instead of 26
     - 4 of 26 periods of each of the ten runs
     - dcd_3sigma_ps 0.539 against 0.552, lower

13.4 Budget
-----------

In the paired runs every corner is within 180 s, before and after. The clock
path is now more than half of the total (63 to 73 s of 119 to 136 s) and did
not change, because every lever tried on it moved its figures. The tool
notes (section 2) give 175 s for the clock path and 75 s for the offset deck
at ss_hot in a whole CI run, two to three times the 62 s and 29 s of these
runs, so the 180 s a corner is likely still exceeded there. The next whole
CI run will show it. The block benches still measure their own blocks in
every model and lane run.
