..
   ----------------------------------------------------------------------------
   lane.rst  The transistor lane bench and its figures
   ----------------------------------------------------------------------------

=====================
cerd2d lane datasheet
=====================

1. Lane bench
=============

The lane bench (benches/lane.py) runs the whole slice as transistors in
ngspice: both transmit multiplexers, the selector, the converter and SST
driver, the pads and the 6 mm coupled channel with its two aggressors, the
termination, both samplers, both converters and both demultiplexers, and the
whole clock path from the bench's I and Q clocks through the clock
transmitter, the clock channel, the clock receiver, the distribution buffer and
the deskew chain. Each leaf cell is the netlist that make builds from its
xschem schematic, with the wire load of the corner on every local net.

The clock transmitter (spice/clocktx.sp) is the data transmitter's full-rate
path without the 8:1 multiplexers. Each clock pad has its own cmlsel2,
cml2cmos and sstdrv. The selector's data gates are tied to the supply rails
through the cell's own ports, which are the levels that the multiplexers'
CMOS outputs drive. The positive pad's selector holds its even input high and
its odd input low, and the negative pad's holds them the other way round. Both
selectors are clocked by the Q clock through their own copy of the transmit
clock buffer, so each pad passes the Q clock with the data selector's
clock-to-output delay. The forwarded clock therefore leaves the pads half a UI
after the data edges, through the same selector, converter and driver as the
data.

The deck places slicecore of spice/slice.sp, the slice without the deskew code
decoder, and holds the chain's 63 thermometer lines at DC from ideal sources,
line k at VDD while the code is k or more and at 0 V otherwise. The decoder's
390 static devices only hold rail levels, yet they took about two thirds of
every time step of a clock path deck (the clock path datasheet, section 2.1).
The decoder bench checks those levels at every code and corner (the clock path
datasheet, section 2.2). The subcircuit slice places dskdec in front of
slicecore on the receive clock supply and takes the binary code.

Bench inputs enter through a real impedance with real edges. Words and
transmit phases are smooth sources and receive phases are PWL sources with
12 ps ramps, each behind a kit inverter (INVx4_ASAP7_75t_R). The I and Q
clocks are 12.5 GHz sines of 0.2 V amplitude about 0.5 V on each side of the
pair, and they and the aggressors, also smooth sources, come through 50 ohm.
Neither a sine nor a smooth source sets breakpoints in the transient, which
trapezoidal clocks did four times a UI and PWL sources do at both corners of
every edge (section 7). Every edge of a smooth source is a tanh step. An
input's edge has the midpoint and the 10-90 % time of a 12 ps ramp, and the
kit inverter reshapes it. An aggressor's edge has the midpoint of a 12 ps
ramp and the peak slope at its pad that the SST driver has at its own pad at
the corner. The model's channel bench finds that edge (the model datasheet,
section 6.1), and the lane bench takes it from its model run and prints it as
aggressor_tau_ps. The receive phases keep their corners, because
without them the lane transient at ff_cold stopped (section 7.1). The bias
current of each die is a bench current source of 50 uA.

The samplers decide against the measured mid-swing at the corner, half the
sum of the settled high and low levels at the receive pad in the model's
channel bench (vref_v), which the lane bench runs first. On the receive die one
reference generator serves the 36 samplers of 18 lanes. Its output impedance
is taken as 20 ohm and the decoupling as 90 pF, 5 pF at each lane's tap
(benches/reference.py). The deck holds one lane's share of that network, 360
ohm and 5 pF, which gives its two samplers the same ripple as the whole
network gives all 36 when every sampler kicks back on the same edge, the worst
case. The kickback must move the reference by less than 1 mV
(vref_kickback_mv). The 1 kohm and 1 pF source of the first lane bench moved it
by 3.5 mV.

2. Transients
=============

The bench runs two transients at the corner that signoff gives.

1. A placement transient of three PRBS7 words measures the transmit clock at
   the selector against the even multiplexer's edges and the clock at the
   samplers over the second and third words, and the victim's bits at the
   transmit pad and the forwarded clock's pads. From these it shifts the
   bench's I and Q clocks together so that the selector passes each branch
   in the middle of its stable window, places the receive phases on the
   sampling edges (each phase rises 0.125 UI after its sampling edge, design
   failure note 3.12), and places the aggressors on the victim's bits
   (section 2.1).
2. The lane transient carries ten PRBS7 words. The first word settles the
   lane and is not compared, which leaves 144 bits, of which 140 to 142 are
   compared at the lane's latency. The words at the demultiplexer outputs
   are read midway between their changes and compared with the bits sent,
   with a search over latency and over the pairing of the two
   demultiplexers (the word alignment that the logic does).

The I and Q clocks move together, so the placement changes neither the
half-UI spacing of the data and clock edges at the transmit pads nor the
sampling instant. The receive phases only choose when the demultiplexers
capture the sampler decisions. For lane 0 the sampling instant of a bit,
measured from that bit's crossing at the receive pad, is therefore half a UI
plus the clock path's delay at the code, modulo the UI, as the model assumes.
The lane transient gives that instant as lane_phase_ps, the circular mean
phase of the rising clock crossings at the sampler pins less that of every
crossing of the reference at the receive pad, modulo the UI, over the
compared window.

Both transients use ngspice's default sparse solver (KLU stopped the tt deck
on the drawn multiplexer, design failure note 4.8), a maximum time step of
1.5 ps (at 2 ps the ff_cold lane transient stopped, design failure note
4.22) and a shunt of 300 Mohm from every node to ground (section 4). The bench exits non-zero unless both
transients reached their end, at least 127 bits were compared, every sent
transition crossed the reference at the sampler input and the victim's delay
in the lane transient lay within 0.1 UI of the delay that the aggressors were
placed on.

2.1 Aggressor placement
-----------------------

In the model an aggressor at shift s carries PRBS7 bit n + s while the victim
carries its bit n, and its edges reach the near-end pads aggressor_ui after
the victim's. The victim's bit k is launched at 400 ps + k UI, the start of the 12 ps
ramp that the edge of its transmit phase stands in for (the edge's midpoint
is 6 ps later), and crosses the transmit pad a whole number of UI plus a
fraction later.

The placement transient gives that delay from the pad's waveform. The pad's
bits are decided against its mid level (half the sum of its 2nd and 98th
percentiles) midway between its crossings, and aligned with the sent bits at
every delay of up to 28 UI, each delay scored on the same 19 or 20 bits. The
alignment must be exact and unique, and every sent transition in it must
cross the mid level once, or the bench stops. The delay is the mean, over
those crossings, of the crossing time less its bit's launch.

The placement transient runs with the bench clocks unshifted. Where the shift
that it finds is large, the selector there opens a branch before its data has
settled, and the victim's edges follow the multiplexer rather than the clock.
In the lane transient every victim edge follows the transmit clock. The clock
transmitter passes the Q clock through the data's selector, converter and
driver, so the forwarded clock's pads cross half a UI after the instants at
which the transmit clock moves the data pad, and those instants move with the
bench clocks. The delay used (victim_delay_ui) is the instant of that grid
that moved bit 0 in the placement transient, plus the clock shift. It is
taken as the grid instant between 0.8 UI before and 0.2 UI after the delay
measured, because an edge there can lead its clock instant through ISI or lag
it behind late data. Aggressor bit k carries PRBS7 bit k + s, and the middle
of its edge lies at the victim's bit k at the pad plus aggressor_ui, up to
the end of the lane transient.

The table below gives the delays from placement transients run outside CI on
branch placement, on the schematic netlists at the corner's wire scale, with
aggressor_ui 0, the bench's driver calibration, shifts of 51 and the codes and
references of section 6. A second placement transient with the bench clocks
already shifted by clock_shift_ps shows the victim as the lane transient has
it. At ss_hot with doubled wires that transient ran at a shift of 22.66 ps and
gave 19.4171 UI, to which the remaining 1.62 ps is added.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner, wire_scale
     - clock_shift_ps
     - delay in the placement transient (UI)
     - victim_delay_ui
     - delay with the clocks shifted (UI)
   * - tt, 1
     - 2.54
     - 18.2811
     - 18.3594
     - 18.3461
   * - ss_hot, 1
     - 12.12
     - 18.6429
     - 18.9363
     - 18.9295
   * - ss_hot, 2
     - 24.28
     - 18.9622
     - 19.4583
     - 19.4576

The delay used lies within 0.014 UI of the one with the clocks shifted. At
ss_hot with doubled wires the placement transient's own delay plus the clock
shift would be 0.11 UI late (design failure note 4.12).

A whole lane run at tt (aggressor_ui 0, wire scale 1, outside CI on branch
placement at 4593501, schematic, with the model in the loop) placed the
aggressors on 18.3594 UI and measured 18.3414 UI in the lane transient. It
compared 142 bits with no error, with an eye of 0.7953 UI and 235.17 mV, and
gave lane_phase_ps 21.97. Its placement transient of three words took 1704
time points and 170 CPU seconds, against 1175 time points for the two words
of an earlier run at tt.

3. Figures
==========

The bench prints the figures below. The eye is measured at the sampler input
(the receive pad node, single-ended) against the mid-swing reference, over a
window as long as the compared bits that starts one word after the settling
word.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - prbs_errors
     - received bits that differ from the bits sent, at the best latency
   * - prbs_bits
     - bits compared
   * - eye_width_ui
     - UI less the spread of the crossings of the reference, folded modulo the UI
   * - eye_height_mv
     - at the eye centre, the lowest high bit less the highest low bit
   * - energy_pj_bit
     - supply charge of the data transmitter (with its clock buffer and bias),
       the receiver (with the termination) and the receive clock path, over
       whole PRBS7 periods, times VDD, per bit
   * - energy_clock_tx_pj_bit
     - the same for the clock transmitter, reported apart
   * - energy_tx_pj_bit, energy_rx_pj_bit, energy_rxclock_pj_bit
     - energy_pj_bit by group: the data transmitter, the receiver and the
       receive clock path
   * - energy_clock_receiver_pj_bit, energy_clock_distribution_pj_bit,
       energy_clock_deskew_pj_bit, energy_clock_bias_pj_bit
     - the receive clock path by block, from 0 V meters on each block's
       supply in spice/clockpath.sp (clkrx with the clock pads'
       terminations, the distribution buffer, the lane's deskew chain, and
       biasgen, whose current the bench's source gives)
   * - vref_v
     - the samplers' reference, the measured mid-swing of the model's channel
       bench at the same corner and wire scale
   * - vref_kickback_mv
     - largest move of the reference from vref_v over the compared window
   * - latency_bits
     - latency of the compared bits
   * - pad_errors
     - bits decided at the sampler input at the eye centre that differ from
       the bits sent
   * - missed_transitions
     - sent transitions without exactly one crossing of their direction
   * - deskew_code, aggressor_shift_a, aggressor_shift_b
     - the deskew code and the aggressors' PRBS7 shifts of the run
   * - driver_code, driver_low_mv
     - the driver's impedance code and its receive low level, from the
       calibration of the model's block benches at the same corner
       (driver_cpu_s is 0, as the calibration's time is in model_cpu_s)
   * - model_lane, model_eye_width_ui
     - the model lane whose trained code the run uses (lane 0, no drawn
       skew) and its model eye width at the same corner and aggressor phase
   * - model_eye_error_pct
     - 100 times the difference of the model and transistor eye widths over
       the transistor eye width
   * - model_cpu_s
     - CPU time of the model bench that the run called
   * - clock_shift_ps
     - shift of the bench's I and Q clocks found by the placement transient
   * - victim_delay_ui, victim_delay_bits
     - the victim's delay from the launch of its bit 0 to its crossing at the
       transmit pad at the clock shift, which the aggressors are placed on,
       and its whole UI (section 2.1)
   * - victim_probe_delay_ui
     - the same delay as the placement transient has it, with the bench
       clocks unshifted
   * - victim_lane_delay_ui
     - the same delay measured in the lane transient
   * - aggressor_start_ps
     - start of the 12 ps ramp that the edge of the aggressors' bit 0 stands
       in for, 6 ps before the edge's midpoint
   * - lane_phase_ps
     - sampling clock's rising crossings at the sampler pins after the data's
       crossings of the reference at the receive pad, modulo the UI, over the
       compared window
   * - cpu_s
     - ngspice CPU time of both transients
   * - placement_cpu_s, placement_time_points
     - ngspice CPU time and time points of the placement transient
   * - lane_cpu_s, lane_time_points
     - the same for the lane transient
   * - lane_cpu_s_bit
     - lane_cpu_s over the bits compared

The decoder is not in the deck, so its leakage is not in energy_pj_bit.

4. Operating point
==================

At -40 C the operating point of the lane deck needs a DC path at the stack
nodes between two off FinFETs. With 1 Tohm from every node to ground, gmin
stepping, source stepping and the built-in transient operating point all
failed at ss_cold and ff_cold. With 1 Gohm the operating point was found at
ff_cold and not at ss_cold. With 300 Mohm it was found by dynamic gmin
stepping at all five corners (tt, ss_hot, ss_cold, ff_hot, ff_cold), in 4 to
11 CPU seconds for the placement deck.

A shunt carries the node voltage over 300 Mohm. The worst node sits at VDD, so
the shunt current is at most 0.735 V / 300 Mohm = 2.5 nA at the fast corners,
which is 5e-5 of the smallest bias current in the deck (the 50 uA bench bias).
At tt the operating point with 300 Mohm moved the clock level at the samplers
by 0.3 mV and each supply current by at most 0.2 % against 1 Tohm, and the
lane run at tt gave the same eye, errors and bits (section 7).

A transient operating point is no substitute here. The bias generator charges
its 10 pF filter from the 50 uA bench current at about 5 mV/ns, so an
operating-point transient of 3 ns (optran with 1 ps or 10 ps steps) ended with
the common-mode level near zero, the clock buffers off and 75 uA in the
receive clock path against 12.6 mA. Such a run starts from a state that is not
an operating point.

5. Deskew code and aggressors
=============================

The bench runs the model at its own corner, wire scale and aggressor phase
(run_lane_model of benches/model.py, the model datasheet, section 9.2). With
the aggressors at 0 UI it takes the pair that closes the model's eye width
most, and from 0.25 UI on the pair that closes its height most. The logic is
trained on the model with that pair and with no sampler offset, because this
lane has none, and the bench sets lane 0's code (model lane 0 has no drawn
skew, as the slice has none). The bench prints the code, the pair, the
model's eye width at that pair with model_eye_error_pct, and the model's
sampling phase with model_phase_error_ps. A missing or failed model run stops
the lane bench, so no fixed code remains.

At ss_hot with aggressor_ui 0 the training on the model once ended in FAIL
(cause "align"), so the model bench raised an error and the lane bench exited
non-zero with no figure, as it must. One lane's whole eye was narrower than
the search's minimum width, and its cut-off placement landed on the next
eye's edge. The search was mended (the logic datasheet, section 8).

5.1 Recorded runs at an offset
------------------------------

The model's margin judges the samplers with their 3-sigma offset, which the
transistor lane does not have. Two runs outside CI stand in for it at the
corner and phase where the model had been furthest from the transistors,
ss_hot with the aggressors at 0.5 UI. Each moves the reference by the 3-sigma
offset of the model's offset bench (9.76 mV) and takes the model's
bathtub-worst pair and lane 0's code trained at that offset
(``benches/lane.py --offset plus`` and ``--offset minus``, run through
signoff at ss_hot with aggressor_ui 0.5 at commit 7a66c79, schematic). The
table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 14 13 13

   * - Offset
     - reference (V)
     - shifts
     - code
     - errors, bits
     - eye_width_ui
     - eye_height_mv
   * - +3 sigma
     - 0.4875
     - 73, 73
     - 34
     - 0 in 140
     - 0.8674
     - 145.45
   * - -3 sigma
     - 0.5070
     - 11, 37
     - 34
     - 0 in 140
     - 0.8049
     - 144.21

Both runs carry 140 bits of PRBS7 with no error. The eye figures are taken
against the moved reference. The same two runs at 72bd3f9, before the
forwarded clock's skew was taken from a running clock (design failure note
4.16), used codes 31 and 30 and also made no error.

6. Results at every corner
==========================

The table below gives the lane at every corner, aggressor phase and wire
scale that the rows name, from the whole CI run at c61627e. Every figure is
from the schematic netlists of the leaf cells, pre-layout, with the model in
the loop. The transients are noiseless, so these runs show that the lane
carries data at each corner and say nothing of its error rate.

.. list-table::
   :header-rows: 1
   :widths: 22 7 9 10 10 10 10 10

   * - Corner, aggressor_ui, wire_scale
     - code
     - shifts
     - errors, bits
     - eye_width_ui
     - eye_height_mv
     - vref_v
     - vref_kickback_mv
   * - tt, 0, 1
     - 43
     - 51, 51
     - 0, 142
     - 0.7858
     - 234.12
     - 0.5231
     - 0.202
   * - ss_hot, 0, 1
     - 33
     - 92, 92
     - 0, 140
     - 0.7299
     - 208.24
     - 0.4973
     - 0.140
   * - ss_hot, 0.5, 1
     - 33
     - 90, 90
     - 0, 140
     - 0.8603
     - 118.95
     - 0.4973
     - 0.143
   * - ss_cold, 0, 1
     - 31
     - 92, 92
     - 0, 140
     - 0.7360
     - 208.28
     - 0.4976
     - 0.169
   * - ss_cold, 0.5, 1
     - 32
     - 90, 90
     - 0, 140
     - 0.8649
     - 113.44
     - 0.4976
     - 0.172
   * - ff_hot, 0, 1
     - 11
     - 95, 95
     - 0, 141
     - 0.8126
     - 228.49
     - 0.5642
     - 0.242
   * - ff_cold, 0, 1
     - 12
     - 51, 51
     - 0, 141
     - 0.8137
     - 240.04
     - 0.5541
     - 0.289
   * - ss_hot, 0, 2
     - 26
     - 92, 92
     - 0, 140
     - 0.6806
     - 203.65
     - 0.4972
     - 0.142
   * - ss_hot, 0.5, 2
     - 27
     - 90, 90
     - 0, 140
     - 0.7854
     - 114.59
     - 0.4972
     - 0.148
   * - ss_cold, 0, 2
     - 25
     - 92, 92
     - 0, 140
     - 0.7132
     - 205.71
     - 0.4976
     - 0.166
   * - ss_cold, 0.5, 2
     - 25
     - 90, 90
     - 0, 140
     - 0.8318
     - 111.49
     - 0.4976
     - 0.171
   * - ff_hot, 0, 2
     - 47
     - 95, 95
     - 0, 142
     - 0.8089
     - 226.48
     - 0.5642
     - 0.249

Every run compared at least 127 bits with no error. The smallest eye width is
0.6806 UI (ss_hot, aggressors at 0 UI, doubled wires), which also meets the
stretch of 0.65 UI, and the smallest eye height 111.49 mV (ss_cold, 0.5 UI,
doubled wires). The aggressors now take the driver's pad slope at each
corner (section 7.1), which took 4 to 10 mV off the mid-eye heights of the
CI run at 7a66c79 (118.05 to 124.06 mV there). The energy at tt is
1.0762 pJ/bit: transmitter 0.1881, receiver 0.2471 and receive clock path
0.6411 (clock receiver 0.2329, distribution 0.1473, deskew 0.2572, bias
0.0024), with the clock transmitter's 0.2668 reported apart.

The model comparison of the same runs is given below. The model's eye width
is taken at the pair that the lane runs, so both phases are compared. The
sampling phase is the clock's rising crossing at the sampler pins less the
data's mean crossing at the receive pad, modulo the UI.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11

   * - Corner, aggressor_ui, wire_scale
     - model eye (UI)
     - model_eye_error_pct
     - model phase (ps)
     - lane_phase_ps
     - model less lane (ps)
     - victim_delay_ui
   * - tt, 0, 1
     - 0.7967
     - 1.38
     - 23.13
     - 23.61
     - -0.48
     - 18.3180
   * - ss_hot, 0, 1
     - 0.7682
     - 5.24
     - 22.96
     - 23.75
     - -0.80
     - 18.8897
   * - ss_hot, 0.5, 1
     - 0.9044
     - 5.12
     - 23.08
     - 23.96
     - -0.88
     - 18.8897
   * - ss_cold, 0, 1
     - 0.7634
     - 3.72
     - 22.23
     - 23.20
     - -0.98
     - 18.5373
   * - ss_cold, 0.5, 1
     - 0.8949
     - 3.47
     - 23.37
     - 24.47
     - -1.10
     - 18.5372
   * - ff_hot, 0, 1
     - 0.8100
     - 0.32
     - 26.02
     - 26.13
     - -0.11
     - 18.1792
   * - ff_cold, 0, 1
     - 0.8174
     - 0.46
     - 26.12
     - 25.94
     - +0.18
     - 17.9658
   * - ss_hot, 0, 2
     - 0.7435
     - 9.24
     - 23.24
     - 24.46
     - -1.22
     - 19.4126
   * - ss_hot, 0.5, 2
     - 0.8751
     - 11.42
     - 24.34
     - 25.50
     - -1.16
     - 19.4126
   * - ss_cold, 0, 2
     - 0.7444
     - 4.37
     - 23.26
     - 24.51
     - -1.25
     - 18.9844
   * - ss_cold, 0.5, 2
     - 0.8730
     - 4.95
     - 23.38
     - 24.70
     - -1.32
     - 18.9844
   * - ff_hot, 0, 2
     - 0.8067
     - 0.27
     - 17.39
     - 17.77
     - -0.38
     - 18.4161

The model's eye width lies within 11.42 % of the lane's (model_agreement,
model_agreement_half and model_agreement_wire2x, at most 20 %), and its
sampling phase within 1.32 ps (model_phase, model_phase_half and
model_phase_wire2x, at most 2 ps). The model is the wider in every run, most
with doubled wires at ss_hot, and within 0.3 % of the lane at ff_hot with
doubled wires, where the model's margin is least. The victim's delay to the
transmit pad is 18.0 to 19.4 UI.

The run costs are given below. The transients' CPU seconds are ngspice's,
model_cpu_s is that of the model run that the lane bench calls (block
benches, eye and training), and bench_cpu_s the whole run's. CI ran them on
8 cores with every other bench of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 14 11 11 11

   * - Corner, aggressor_ui, wire_scale
     - aggressor_tau_ps
     - clock shift (ps)
     - placement, lane transient (CPU s)
     - CPU s a compared bit
     - model_cpu_s
     - bench_cpu_s
   * - tt, 0, 1
     - 2.138
     - 1.07
     - 85.5, 285.5
     - 2.011
     - 152.9
     - 525.5
   * - ss_hot, 0, 1
     - 3.681
     - 10.35
     - 73.6, 279.7
     - 1.998
     - 150.3
     - 505.1
   * - ss_hot, 0.5, 1
     - 3.681
     - 10.35
     - 85.9, 282.8
     - 2.020
     - 140.5
     - 510.7
   * - ss_cold, 0, 1
     - 2.738
     - 4.93
     - 79.3, 288.5
     - 2.061
     - 148.4
     - 517.7
   * - ss_cold, 0.5, 1
     - 2.738
     - 4.93
     - 77.4, 305.2
     - 2.180
     - 149.4
     - 533.6
   * - ff_hot, 0, 1
     - 2.179
     - -1.34
     - 76.4, 298.0
     - 2.114
     - 158.6
     - 534.7
   * - ff_cold, 0, 1
     - 1.081
     - -4.48
     - 91.4, 317.7
     - 2.253
     - 154.7
     - 565.3
   * - ss_hot, 0, 2
     - 3.865
     - 22.55
     - 78.6, 262.4
     - 1.874
     - 141.2
     - 483.6
   * - ss_hot, 0.5, 2
     - 3.865
     - 22.55
     - 59.8, 249.9
     - 1.785
     - 122.0
     - 433.1
   * - ss_cold, 0, 2
     - 2.904
     - 15.21
     - 69.9, 274.9
     - 1.963
     - 132.5
     - 478.7
   * - ss_cold, 0.5, 2
     - 2.904
     - 15.21
     - 73.1, 266.0
     - 1.900
     - 125.3
     - 465.8
   * - ff_hot, 0, 2
     - 2.277
     - 4.18
     - 99.8, 293.9
     - 2.070
     - 183.3
     - 579.1

The eye of the tt run is plotted in eye_tt.png (made by benches/eyeplot.py
from the run's waveform file).

7. CPU time
===========

The lane's CPU time is set by the number of Newton iterations, because
every BSIM-CMG device is evaluated at every iteration whether it switches or
not (the matrix load is 88 % of the transient time). Each corner of a PWL or
PULSE source is a breakpoint, after which ngspice cuts the time step to about
0.1 ps and doubles it back, so the bench's source corners set most of the
time points.

The table below gives the lane bench at tt (aggressor_ui 0) before and after
the changes, and each change measured alone. Every run used the schematic
netlists of the first deskew chain, with the decoder in the deck, its code
bits from kit tie cells, code 10 and aggressor shifts of 31 and 77 bits. The
first row is the lane before the present clock transmitter, from a run at tt
(1297 s) and the whole sign-off run that followed it (1486 to 1637 s a lane
run). The second is `signoff sim signoff/cerd2d.toml lane --corner tt --at
aggressor_ui=0`. The other runs called the bench's main() with the corner's
environment and header, with the one change listed. The machine carried five
to eight busy cores from other work throughout, and the CPU time of identical
decks drifted by about 10 % with the load (856 s and 938 s for the same 20333
time points). The time points, which do not depend on the load, are therefore
given too.

.. list-table::
   :header-rows: 1
   :widths: 34 9 10 7 8 9 11 12

   * - Run at tt
     - eye width (UI)
     - eye height (mV)
     - bits
     - errors
     - cpu_s
     - CPU s a bit
     - time points
   * - two transmitter copies as clock transmitter, 12 words, 1 ps
     - 0.814
     - 221.5
     - 157
     - 0
     - 1297 to 1637
     - 8.3 to 10.4
     - not recorded
   * - clock transmitter of section 1 (reference for the rows below)
     - 0.8143
     - 221.44
     - 157
     - 0
     - 856
     - 5.45
     - 20333
   * - maximum time step 2 ps instead of 1 ps
     - 0.8174
     - 222.47
     - 157
     - 0
     - 692
     - 4.41
     - 14942
   * - ten words with one settling word, instead of twelve and two
     - 0.8143
     - 221.44
     - 141
     - 0
     - 869
     - 6.16
     - 18051
   * - placement transient of two words instead of three
     - 0.8144
     - 221.40
     - 157
     - 0
     - 916
     - 5.83
     - 19180
   * - shunt of 300 Mohm instead of 1 Tohm (section 4)
     - 0.8143
     - 221.44
     - 157
     - 0
     - 938
     - 5.98
     - 20333
   * - the four changes above together
     - 0.8194
     - 222.39
     - 141
     - 0
     - 726, 764
     - 5.15, 5.42
     - 12494
   * - the four changes and sine bench clocks (the present bench)
     - 0.8157
     - 224.07
     - 141
     - 0
     - 537
     - 3.81
     - 8946

Every change moved the eye at tt by less than 0.01 UI and 3 mV against the run
without it, so every change was kept. The present bench against the reference
row moves the eye by 0.0014 UI and 2.6 mV. The tool notes of the project
(section 2) ask for a time step of 1 ps or less on ASAP7. At 2 ps every lane
run of this datasheet reached its end at every corner, and the eye at tt moved
only as the table shows. Ten words are the fewest that still compare 127 bits,
since nine give 125 at the lane's latency. The sine bench clocks (section 1)
were measured against the four other changes in the same hour, and took 537
CPU seconds against 764 s and 33118 Newton iterations against 43366.

These changes brought the bench at tt to 3.8 CPU seconds a compared bit
against 8.3 to 10.4 before. In the spec run of section 6, with the limiting
chain and the thermometer lines at DC, the lane transients took 518 to 641
CPU seconds, 621 s at tt (4.4 a compared bit), on 8 cores shared with other
jobs. That is close to the lane's budget of about 600 CPU seconds at tt, and
the model bench that each run calls adds 268 to 343 s.

7.1 Smooth sources and schematic kit cells
------------------------------------------

Up to commit d302546 the bench's inputs and aggressors were PWL sources, and
its 48 input inverters and 16 load inverters came from the kit's extracted
netlist with their parasitic networks. The kit cells now come from the kit's
schematic netlist, and the words, the transmit phases and both aggressors
are smooth sources (section 1). The receive phases are the only PWL sources
left, with a pair of corners every UI.

The table below compares the bench at d302546 with the present one (commit
cca0f85), each run by `signoff sim signoff/cerd2d.toml lane` at the corner
and aggressor phase given, with the wires as drawn, on the schematic
netlists of the slice. Each pair ran on the same model code, aggressor shifts
and driver code (deskew code 43, shifts 51 and 51, driver code 6 at tt; 33,
90 and 90, 12 at ss_hot). The CPU seconds are ngspice's transient analysis
times from the logs, one thread a run, on a machine shared with other jobs,
where the same deck's time varied by about 10 %. The Newton iterations do not
depend on the load.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Run
     - eye width (UI)
     - eye height (mV)
     - errors / bits
     - placement transient (CPU s)
     - lane transient (CPU s)
     - CPU s a compared bit
     - lane time points
     - lane Newton iterations
   * - tt, 0 UI, d302546
     - 0.7937
     - 235.29
     - 0 / 142
     - 92.1
     - 440.5
     - 3.10
     - 7216
     - 27120
   * - tt, 0 UI, cca0f85
     - 0.8070
     - 235.57
     - 0 / 142
     - 53.6
     - 182.2
     - 1.28
     - 5482
     - 22082
   * - ss_hot, 0.5 UI, d302546
     - 0.8607
     - 123.76
     - 0 / 140
     - 93.2
     - 432.9
     - 3.09
     - 7315
     - 25961
   * - ss_hot, 0.5 UI, cca0f85
     - 0.8581
     - 135.90
     - 0 / 140
     - 50.6
     - 175.7
     - 1.25
     - 5414
     - 20903

The present bench printed lane_cpu_s_bit 1.336 at tt and 1.304 at ss_hot. At
ff_cold with the aggressors at 0 UI it compared 141 bits with no error, with
an eye of 0.8464 UI and 244.09 mV, and its transients took 60.5 and 193.2
CPU seconds (1.37 a compared bit). The placement transient still carries
three words, because the delay search needs 44 pad bits after the first
launch (28 UI of delays and 16 bits compared at each). It took 1467 and 1457
time points at tt and ss_hot, and its checks are unchanged. The clock shifts
moved from 2.54 to 1.16 ps at tt and from 12.12 to 10.42 ps at ss_hot, and
the victim delays by less than 0.05 UI.

With every input smooth (commit d5f7db1) about 95 % of the lane transient's
time steps ran at the 2 ps maximum, so its 4213 to 4298 time points lay
within 2.4 % of the 4200 that 8.4 ns take at 2 ps, and the lane transient
took 18170 iterations and 215.4 CPU seconds at tt (1.52 a compared bit) and
168.5 s at ss_hot (1.20). The eye lay within 0.004 UI and 0.7 mV of the
present bench's at both corners. At ff_cold with the aggressors at 0 UI,
however, that lane transient stopped at 1.85 ns ("Timestep too small",
trouble with node ibiasrx), while its placement transient ran to its end,
as did the runs at tt, at ss_hot and at ss_cold with the aggressors at 0.5 UI
(0.8676 UI, 137.13 mV and 1.30 CPU s a compared bit there). The stopped deck,
rerun by hand with some inputs put back to PWL ramps, ran its 8.4 ns with
PWL receive phases (5618 time points, 173.6 s) and with every input PWL
(6656, 200.9 s), and stopped at 7.57 ns with PWL transmit phases and words
only and at 2.45 ns with PWL words only. Each PWL corner makes ngspice
restart its integration with a small backward Euler step, and of the groups
tried alone only the receive phases' corners kept this deck running. Gear
integration or a maximum step of 1.5 ps also carried it past 1.85 ns (to
1.9 ns, where those runs ended), but the bench keeps trapezoidal integration
and 2 ps.

The present bench also ran to its end, with no error, at ff_hot with the
aggressors at 0 UI (0.8491 UI, 230.14 mV, 172.2 CPU s or 1.22 a compared
bit) and at 0.5 UI (0.9289 UI, 161.98 mV, 200.3 s or 1.42), at ss_cold with
them at 0 UI (0.7479 UI, 208.03 mV, 213.4 s or 1.52), and at ss_hot with them
at 0.5 UI and doubled wires (0.7851 UI, 129.37 mV, 158.4 s or 1.13; main()
called by hand with that configuration's header). At ff_cold with
the aggressors at 0.5 UI its lane transient stopped at 2.49 ns, again on a
time step too small at ibiasrx. That deck, rerun by hand, stopped at 6.93 ns
with every source PWL (the sources of d302546 with the schematic kit cells)
and ran its 8.4 ns with PWL inputs and smooth aggressors (6610 time points,
234.4 s). The bench at 5835e4a, with every source PWL and the schematic kit
cells, ran that configuration to its end on its own placement (clock shift
-4.10 ps against -4.40 ps, no error in 141 bits, 0.9248 UI and 163.48 mV).
Only PWL inputs with smooth aggressors ran both ff_cold decks here (by hand,
on the present bench's placements). The lane deck at ff_cold therefore stops
or runs on small changes of its trajectory, and no choice of bench sources
is shown to carry it. The sign-off runs ff_cold with the aggressors at 0 UI
only, which the present bench passes, but the lane at ff_cold with the
aggressors at 0.5 UI is open.

The runs below find what moved the eye. Each held the placement of the
d302546 run (its clock shift, receive phases and aggressor start) and the
same codes, changed the sources or cells named, and called the bench's
main() with the corner's environment (outside CI, at d5f7db1 with every
input smooth unless named, with the PWL sources of d302546 or its extracted
cells put back by a script).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Inputs, aggressors, kit cells (corner, maximum step)
     - eye width (UI)
     - eye height (mV)
     - lane transient (CPU s)
     - time points
     - Newton iterations
   * - PWL, PWL, extracted (tt, 2 ps; the d302546 run)
     - 0.7937
     - 235.29
     - 440.5
     - 7216
     - 27120
   * - smooth, smooth, extracted (tt, 2 ps)
     - 0.8081
     - 235.73
     - 273.6
     - 4293
     - 18064
   * - PWL, smooth, schematic (tt, 2 ps)
     - 0.8060
     - 235.17
     - 259.5
     - 6536
     - 25346
   * - smooth, PWL, schematic (tt, 2 ps)
     - 0.7960
     - 236.15
     - 212.1
     - 5021
     - 20853
   * - smooth, smooth, schematic (tt, 2 ps)
     - 0.8104
     - 235.78
     - 209.2
     - 4297
     - 18144
   * - smooth, smooth with the ramp's 10-90 % time, schematic (tt, 2 ps)
     - 0.7994
     - 236.50
     - 173.7
     - 4325
     - 18318
   * - PWL, PWL, extracted (ss_hot, 2 ps; the d302546 run)
     - 0.8607
     - 123.76
     - 432.9
     - 7315
     - 25961
   * - smooth, PWL, schematic (ss_hot, 2 ps)
     - 0.8616
     - 124.94
     - 194.0
     - 4817
     - 19074
   * - smooth, smooth, schematic (ss_hot, 2 ps)
     - 0.8612
     - 136.42
     - 178.3
     - 4215
     - 16983
   * - smooth, smooth with the ramp's 10-90 % time, schematic (ss_hot, 2 ps)
     - 0.8624
     - 126.87
     - 175.5
     - 4240
     - 17144
   * - smooth, PWL, schematic (ss_hot, 1 ps)
     - 0.8607
     - 122.05
     - 304.6
     - 8937
     - 32636
   * - smooth, smooth, schematic (ss_hot, 1 ps)
     - 0.8571
     - 132.99
     - 297.6
     - 8408
     - 29303

The smooth inputs remove most of the time points and the schematic cells
make each iteration cheaper. The smooth aggressors remove another 13 % of
the iterations at tt and 11 % at ss_hot, but their edge, which keeps the
ramp's peak slope and so takes 13.2 ps from 10 to 90 % against the ramp's
9.6 ps, widens the eye at tt by 0.014 UI and raises the eye height at ss_hot
with the aggressors at 0.5 UI by 11.5 mV. The difference stays at 10.9 mV
with a 1 ps maximum step, so it comes from the edge and not from the step.
An aggressor edge with the ramp's 10-90 % time instead saves the same
iterations and lies within 0.0034 UI and 1.9 mV of the ramp at both corners.
The bench of this comparison (cca0f85) kept the ramp's peak slope, so its
eye heights with the aggressors at 0.5 UI were about 11 mV above those of
the PWL aggressors (135.90 mV against 123.76 mV at ss_hot).

Neither edge was the driver's. At tt the SST driver's transmit pad rises at
49.2 mV/ps at its steepest, while the 12 ps ramp through 50 ohm gave the
aggressor's pad 25 mV/ps and the tanh with the ramp's 10-90 % time 32 mV/ps
(model channel bench, run outside CI on the schematic). The aggressors now
take the tanh edge whose pad slope matches the driver's at each corner
(design failure note 4.19): tau 2.23 ps at tt, 3.79 ps at ss_hot and
2.38 ps at ff_hot with doubled wires, with far-end crosstalk peaks of
-23.36 mV, -19.27 mV and -23.60 mV against -18.78 mV for the ramp at tt.
Their eyes are given in section 8 from the whole CI run.

8. CPU and wall time of the sign-off
=====================================

The whole CI run at commit c61627e (``.ci/run`` on a clean clone with a
fresh Python environment, an empty HOME and nothing else on the machine)
took 43.1 minutes from start to end: 155 s for the build and the 810 tests,
1571 s for the spec check and 836 s for the planted faults. Its bench runs
took 200.7 CPU-minutes in all, against 390 in the whole CI run at d302546.
The table below is what tools/benchtimes.py printed at the end of that run:
each bench's CPU seconds as it printed them itself (bench_cpu_s, its own
process and every simulator and model run it waited for) and its wall time
from its command file to the end of its log.

.. list-table::
   :header-rows: 1
   :widths: 30 10 18 14 18

   * - Stage, bench
     - runs
     - CPU s each
     - CPU-minutes
     - wall s each
   * - spec, lane
     - 12
     - 433 to 579
     - 102.2
     - 439 to 580
   * - spec, model
     - 10
     - 231 to 339
     - 45.8
     - 235 to 341
   * - spec, clkdcd
     - 5
     - 155 to 194
     - 15.0
     - 162 to 200
   * - spec, deskew
     - 7
     - 46 to 70
     - 6.5
     - 47 to 71
   * - spec, decoder
     - 5
     - 19 to 30
     - 1.9
     - 19 to 30
   * - spec, logic
     - 1
     - 95
     - 1.6
     - 96
   * - faults, rxterm_100ohm (model)
     - 5
     - 266 to 314
     - 23.6
     - 266 to 314
   * - faults, deskew_crossed (decoder)
     - 5
     - 16 to 22
     - 1.6
     - 16 to 22
   * - faults, centre_first_last (logic)
     - 1
     - 147
     - 2.5
     - 147

A lane run now takes 7 to 10 minutes of wall time, of which its lane
transient took 1.79 to 2.25 CPU seconds a compared bit and its placement
transient 60 to 100 CPU seconds, against 6 to 7.5 and about 170 s at d302546
(section 6). Alone on the machine, outside CI, the tt lane transient took
1.765 CPU seconds a compared bit (at 72bf6cf) and the ff_cold one 2.070 (at
2f491cf), so ff_cold misses the 2 CPU seconds that the plan gives a lane
transient alone, and lane-cpu stays in signoff/pending. The placement
transients took 71.1 and 76.7 CPU seconds there. The first whole CI run of
these benches, at fef0a82, took
33.5 minutes and 148 CPU-minutes with the lane at a 2 ps step, but its
ff_cold runs stopped (design failure notes 4.19 and 4.22). On a machine with
2 cores the 200 CPU-minutes would take about 100 minutes of wall time,
within CI's 120.

The sections below give the earlier runs.

The whole CI run at commit ac1f9aa took 4466 s for its spec check and
2807 s for its planted faults, beyond CI's limit of 7200 s, and it would have
taken longer with figures at ss_hot. The changes that followed took the
decoder out of the clock and lane decks, let the deskew bench read the same
three-period code table as the model, and moved the training to a prebuilt
Verilator link bench (the design failure notes, 2.9).

The spec run of the pre-merge tree took 2985 s of wall time on 8 cores shared
with up to three other jobs, against the plan's 30 minutes. The table below
gives each bench run's CPU seconds as the bench printed them (cpu_s, one
thread a run) and its wall time from the start of the command to the end of
its log. A lane run's CPU is given as the transistor lane plus its model
bench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench runs
     - CPU (s)
     - wall (s)
   * - lane, 11 runs
     - 518 to 641 + 268 to 343
     - 1038 to 1520
   * - model, 10 runs
     - 280 to 382
     - 348 to 537
   * - deskew, 5 corners
     - 80 to 123
     - 117 to 201
   * - decoder, 5 corners
     - 38 to 40
     - 54 to 70
   * - clkdcd, 5 corners
     - 315 to 371
     - 402 to 517
   * - logic
     - 90
     - 141

A lane run with its model therefore takes 17 to 25 minutes of wall time
against the plan's 12, and the model's block benches take 237 to 337 CPU
seconds a corner against their 3 CPU-minute budget (the model datasheet,
section 6.7).

The whole CI run at commit 40389e1, on the drawn cells with the wires between
them, the sparse solver and the channel bench's transient operating point
(``.ci/run`` on a clean clone with a fresh Python environment, nothing else
on the machine), took 63.5 minutes from start to end: 161 s for the 418
tests, 2632 s for the spec check and 933 s for the planted faults, all three
caught. Its benches took the CPU seconds below, as each printed them.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Bench runs
     - CPU (s)
   * - lane, 11 runs (transistor lane + its model)
     - 738 to 924 + 315 to 420
   * - model, 10 runs
     - 352 to 440
   * - deskew, 7 runs (5 corners and 2 with doubled wires)
     - 93 to 107
   * - decoder, 5 corners
     - 37 to 40
   * - clkdcd, 5 corners
     - 396 to 450
   * - logic
     - 88

The whole CI run at commit ad5b145 (``.ci/run`` on a clean clone with a fresh
Python environment, nothing else on the machine) took about 52 minutes from
start to end: 151.5 s for the 384 tests, 2041 s for the spec check and 606 s
for the planted faults. Its faults check failed, because the model's channel
bench found no operating point at ff_cold under the termination fault (the
design failure notes, 4.7). The table below gives its bench runs, in the same
form as the table above.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench runs
     - CPU (s)
     - wall (s)
   * - lane, 11 runs
     - 461 to 663 + 302 to 388
     - 767 to 1034
   * - model, 10 runs
     - 286 to 342
     - 288 to 344
   * - deskew, 5 corners
     - 70 to 90
     - 70 to 91
   * - decoder, 5 corners
     - 27 to 37
     - 27 to 38
   * - clkdcd, 5 corners
     - 266 to 322
     - 268 to 324
   * - logic
     - 68
     - 69

A lane run with its model took 13 to 17 minutes of wall time there, still
above the plan's 12, and the spec check 34 minutes against the plan's 30.
