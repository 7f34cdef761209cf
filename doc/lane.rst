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

Bench inputs enter through a real impedance with real edges. Words, transmit
phases and receive phases are PWL sources behind kit inverters
(INVx4_ASAP7_75t_R), static inputs come from kit tie cells, and the CML clocks
and the aggressors come through 50 ohm. The bias current of each die is a
bench current source of 50 uA.

The bench runs two transients at the corner that signoff gives.

1. A placement transient of three PRBS7 words measures the transmit clock at
   the selector against the even multiplexer's edges, the clock at the
   samplers, and the victim's edges at the transmit pad. From these it shifts
   the bench's I and Q clocks so that the selector passes each branch in the
   middle of its stable window, places the receive phases on the sampling
   edges, and places the aggressors on the victim's edges delayed by
   aggressor_ui.
2. The lane transient carries twelve PRBS7 words (192 bits). The first two
   words settle the lane and are not compared. The words at the
   demultiplexer outputs are read midway between their changes and compared
   with the bits sent, with a search over latency and over the pairing of the
   two demultiplexers (the word alignment that the logic will do).

The bench exits non-zero unless the transient reached its end, at least 127
bits were compared and every sent transition crossed the reference at the
sampler input.

2. Figures
==========

The bench prints the figures below. The eye is measured at the sampler input
(the receive pad node, single-ended) against the mid-swing reference, over a
window as long as the compared bits that starts one word after the settling
words.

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
   * - pad_errors
     - bits decided at the sampler input at the eye centre that differ from
       the bits sent
   * - missed_transitions
     - sent transitions without exactly one crossing of their direction

3. Operating conditions of the present figures
==============================================

The deskew code is fixed at 10 in the bench until the logic trains it on the
model. It was chosen from the placement transient at typical, where the
sampling edges at code 32 fell within 2 ps of the data crossings at the
sampler input and the clock path's step is about 0.85 ps a code. The
aggressors carry PRBS7 shifted by 31 and 77 bits, fixed until the model picks
the worst shift.

4. Results at typical
=====================

The run below is the lane bench at tt (0.7 V, 25 C, aggressor_ui = 0) on the
schematic netlists of the leaf cells, pre-layout. It compared 157 bits. The
transient is noiseless, so this shows that the lane carries data at typical
and says nothing of its error rate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit of the specification
   * - prbs_errors
     - 0
     - 0, with at least 127 bits
   * - prbs_bits
     - 157
     - at least 127
   * - eye_width_ui
     - 0.814
     - 0.55 at the slow corner (stretch 0.65)
   * - eye_height_mv
     - 221.5
     - 90 at the slow corner
   * - energy_pj_bit
     - 0.985
     - 1.2 at typical (stretch 0.8)
   * - energy_clock_tx_pj_bit
     - 0.257
     - reported apart
   * - pad_errors, missed_transitions
     - 0, 0
     - 0
   * - clock shift from the placement transient
     - 1.85 ps
     - none

The eye of this run is plotted in eye_tt.png (made by benches/eyeplot.py from
the run's waveform file). The run took 1297 CPU seconds of ngspice, placement
transient included, or about 7 CPU seconds a compared bit.

5. Figures of the whole sign-off run
====================================

The whole sign-off (signoff run signoff/cerd2d.toml, from .ci/run on a clean
clone) ran the lane at every corner of the locked limits and at each
combination of aggressor_ui and wire_scale that a row asks for, 13 runs in
all, on the schematic netlists. The figures of each run are given below. At
ss_cold and ff_cold the operating point of the placement transient failed
(gmin and source stepping), so the bench exited non-zero and gave no figure.

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 11 11 11 13

   * - Run
     - prbs_errors
     - prbs_bits
     - eye_width_ui
     - eye_height_mv
     - energy_pj_bit
     - clock shift (ps)
   * - tt
     - 0
     - 157
     - 0.814
     - 221.5
     - 0.985
     - 1.85
   * - ss_hot, aggressor_ui 0
     - 0
     - 157
     - 0.667
     - 181.2
     - 0.780
     - 9.86
   * - ss_hot, aggressor_ui 0.5
     - 0
     - 157
     - 0.778
     - 106.8
     - 0.780
     - 9.86
   * - ss_hot, aggressor_ui 0, wire_scale 2
     - 0
     - 157
     - 0.679
     - 175.1
     - 0.783
     - 15.07
   * - ss_hot, aggressor_ui 0.5, wire_scale 2
     - 0
     - 157
     - 0.781
     - 121.6
     - 0.783
     - 15.07
   * - ff_hot
     - 0
     - 157
     - 0.832
     - 231.6
     - 1.171
     - -0.72
   * - ss_cold (5 runs), ff_cold
     - none
     - none
     - none
     - none
     - none
     - none

Aggressors at 0 UI put their far-end crosstalk on the victim's crossings and
narrow the eye, and at 0.5 UI they put it at the eye centre and lower it, as
the plan expects. The energy row is held at typical only, and the other
corners' figures are given for information.

6. CPU time
===========

The table below gives each bench's time in that run, on 8 cores with up to 8
runs at once. The lane's CPU time is ngspice's, both transients together, as
the bench printed it (cpu_s). The runs that failed at the operating point gave
no CPU figure, and their wall time is given instead.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Bench run
     - ngspice CPU (s)
     - wall time (s)
   * - lane tt
     - 1582
     - 1592
   * - lane ss_hot (each of 5 runs)
     - 1486 to 1580
     - 1493 to 1587
   * - lane ff_hot
     - 1637
     - 1647
   * - lane ss_cold (each of 5 runs), ff_cold
     - not printed
     - 71 to 118
   * - pytest (make test: measurement, channel and block-bench tests)
     - not measured
     - 4

The sign-off's spec check took 1647 s of wall time. The seven lane runs that
reached their end used 10931 CPU seconds (182 CPU-minutes) of ngspice, against
the 240 CPU-minutes of the plan's CI budget for every bench. A lane run costs
about 10 CPU seconds a compared bit, against the one second a bit that the
plan assumed, so six more full runs at the cold corners would take the lane
alone to about 340 CPU-minutes, over the budget. The model, logic, flow, deskew and clkdcd benches are
not built and are not in this table.
