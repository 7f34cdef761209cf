..
   ----------------------------------------------------------------------------
   clock.rst  Forwarded clock receive path and its benches
   ----------------------------------------------------------------------------

============================
cerd2d clock path datasheet
============================

1. Clock path
=============

The forwarded 12.5 GHz clock reaches the samplers of a lane through the clock
path of spice/clockpath.sp. The clock receiver (clkrx) terminates each pad in
50 ohm to VDD and amplifies the pair, the distribution buffer (ckbuf) drives
the spine that serves all 18 lanes, and the lane's deskew chain (ckdeskew)
delays the clock by the code and drives the clock pins of both samplers. The
chain takes the code as 63 thermometer lines from the code decoder (dskdec),
which is a leaf cell of its own (section 1.2). The bias generator (biasgen)
turns the bench's 50 uA into the common-mode level vcm, near 0.42 V at tt,
through a 4-fin LVT diode with a 1 kohm and 10 pF filter. Its second output,
vlatch, biases the samplers' clock gates from an RVT replica of their clock
devices (leaf cell sheets, section 4.2).

Every stage is resistor-loaded CML with no tail device. Every stage input is
AC-coupled, with its gates held at vcm through a resistor, so that the offset
of one pair does not reach the next stage as a DC shift. The receiver and the
buffer have their sources at vss, and each deskew pair has a 50 ohm source
resistor of its own, shared by both sides. The stages are sized as the
following table shows.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 14 12

   * - Stage
     - Coupling
     - Gate bias
     - Load
     - Pair
     - Source
   * - clkrx
     - 40 fF
     - 10 kohm
     - 600 ohm
     - 50 LVT fins
     - vss
   * - ckbuf
     - 100 fF
     - 10 kohm
     - 110 ohm
     - 200 LVT fins
     - vss
   * - ckdeskew, stages 1 to 8
     - 48 fF
     - 3.5 kohm
     - 650 ohm
     - 96 RVT fins
     - 50 ohm
   * - ckdeskew, stage 9
     - 48 fF
     - 3.5 kohm
     - 450 ohm
     - 144 RVT fins
     - 50 ohm

The receiver gives about 0.45 V out from the pad's 0.35 V at about 1 mA. The
buffer drives the spine and the 18 deskew inputs at about 5.5 mA. The spine
wire is 540 um long and carries 99.9 fF a side at wire_scale 1 (the
floorplan's wires between the cells), and each of the 17 other lanes' deskew
inputs is lumped as 6.8 fF a side (deskew_input_cap), the first deskew
stage's 48 fF in series with its pair's gate. Both loads scale with
cap_scale, and the spine's also with wire_scale.

spice/clockpath.sp holds two subcircuits. clockchain is the analog path with
the thermometer lines as ports, and clockpath places the decoder in front of
it and takes the binary code. Their ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 11 14 55

   * - Port
     - Direction
     - Subcircuit
     - Function
   * - vdd, vss
     - supply
     - both
     - supply and ground
   * - ibias
     - in
     - both
     - bias current, 50 uA from the bench
   * - padp, padn
     - in
     - both
     - forwarded clock at the pads
   * - dsk0 to dsk5
     - in
     - clockpath
     - deskew code, binary, dsk0 the least significant bit
   * - therm1 to therm63
     - in
     - clockchain
     - thermometer lines, line k high while the code is k or more
   * - ck, ckb
     - out
     - both
     - sampler clock, even sampler on the rising edge of ck - ckb, odd
       sampler on the falling edge
   * - vcm
     - out
     - both
     - clock common-mode level
   * - vlatch
     - out
     - both
     - bias of the samplers' clock gates

spice/slice.sp is split in the same way. slicecore takes the thermometer
lines, and slice adds the decoder on the receive clock supply and takes the
binary code.

1.1 Deskew chain
----------------

ckdeskew contains nine CML stages. The first eight carry the switched loads.
The ninth carries none and drives the sampler clock pins, so the samplers see
the same clock level at every code.

The chain is built to limit. With eight units on, a loaded stage's gain at
12.5 GHz is close to gm / (omega C), so a wider pair on a lower load adds
current but little gain (section 3.3). The loaded stages therefore take
650 ohm loads, which drop 0.32 V at ss_hot and give a gm R near 3 there, and
each stage restores the swing that its load takes. The 96-fin pairs lose
about 50 mV of gate drive to the source resistor at ss_hot. The source
resistor brings a stage's common-mode gain near 2, against a differential
gain of 3 at ss_hot, so the chain rings less after a code change (section
6.2). The 48 fF coupling passes about 0.9 of the swing to the gate. The
3.5 kohm gate bias (170 ps) lets the coupling capacitors recharge within the
first 26 periods at ss_cold (section 4.1). In the ninth stage, 144 fins give a
gain near 1.7 into the sampler pins at ss_hot, code 63, and the 450 ohm loads
hold the output common mode near 0.38 V at ss_hot.

A load unit is a 3.5 fF capacitor from a stage output to an 8-fin SLVT switch
to vss, placed on both outputs of the stage. The switch's low on-resistance
keeps the unit a clean capacitor. Unit k is placed on stage (k - 1) mod 8 + 1,
and line therm k drives both of its switches. Stages 1 to 7 carry eight units
each, stage 8 carries seven, and consecutive codes load consecutive stages.
Code c turns on units 1 to c, so the delay grows with the code by
construction. The unit size keeps the range at ff_cold above 40 ps with the
3.5 kohm gate bias.

1.2 Code decoder
----------------

dskdec turns the binary code into the 63 thermometer lines. It is static CMOS
of 390 1-fin LVT devices, with line k = 8h + l formed as high(h + 1) or
(high(h) and low(l)) from the complement lines. Each line drives the two
switches of one unit. The code changes slowly in operation, so 1-fin gates
are enough. The ports of dskdec are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - supply and ground
   * - dsk0 to dsk5
     - in
     - deskew code, binary, dsk0 the least significant bit
   * - therm1 to therm63
     - out
     - thermometer lines, line k high while the code is k or more

2. Bench decks
==============

2.1 Clock path decks
--------------------

The deskew and clkdcd benches and the clock blocks of the model bench build
their decks with benches/clockbench.py from the leaf-cell netlists of the
corner that signoff gives. These are the netlists that make builds from the
xschem schematics, so the figures of this datasheet are from the schematics,
pre-layout, with no extracted parasitics. A deck holds spice/clockpath.sp, the
pad model and the two samplers of spice/cmlsamp.sp, places clockchain, and
contains the following bench parts.

1. The clock. Each pad is driven through 50 ohm by a source that carries the
   odd harmonics of the open-circuit clock at the receive end of the 6 mm
   channel. The harmonics were taken from a linear run of the channel model
   driven rail to rail through 50 ohm with 12 ps edges. Each harmonic starts
   at a zero crossing of its own, at half its amplitude for its first half
   cycle, so the coupling capacitors of the path take no charge offset at the
   start.
2. The pads. Each pad carries 120 fF times cap_scale.
3. The samplers. Both samplers sit on a quiet data line 0.1 V above the
   reference (through 50 ohm), with the reference at 0.75 VDD through
   1 kohm and 1 pF, and their outputs unloaded. Each latch then holds one
   state while its clock inputs load the pins, with the clock gates on
   vlatch. The four latches are renamed copies of cmlmaster and cmllatch
   (even and odd, master and slave), because a subcircuit is shared by its
   instances and each latch must carry its own mismatch draw.
4. The thermometer lines. One PWL source a line holds line k at VDD while the
   code is k or more and at 0 V otherwise, and moves it in 10 ps at each code
   change, as the decoder's output would move.
5. The bias. A bench current source puts 50 uA into ibias. The path and the
   samplers have separate supplies at VDD.

The harmonics are given in the table below, with each phase taken against the
fundamental's rising zero.

======== ===================== ================
Harmonic Amplitude (VDD)       Phase (degrees)
======== ===================== ================
1        0.4131                0
3        0.0577                38.6
5        0.0100                80.3
======== ===================== ================

At tt this source gives 0.54 V of differential peak-to-peak swing at the pads
and 25 mV/ps at the crossing, against 0.517 V and 23.9 mV/ps from the channel
itself.

The decoder is left out of these decks. Its 390 devices took about two thirds
of the CPU time of every clock path step while they only hold rail levels,
and the decoder bench (section 2.2) checks those levels at every code. The
lane deck holds the same lines at DC from ideal sources. The table below sets
one code table at tt with the decoder in the deck (clockpath, its code bits
driven by kit inverters) against the same table without it (clockchain). Both
are single runs of the deskew bench at three periods a code, from the
schematic, pre-layout.

================================ ================= ==================
tt, three periods a code         With the decoder  Without the decoder
================================ ================= ==================
range_ps                         53.46             53.51
max_step_ps                      1.192             1.029
swing_min_v                      0.529             0.528
cpu_s                            368               73
================================ ================= ==================

The delays at each code differ by at most 0.20 ps between the two runs, with
a mean of -0.02 ps (without the decoder less with it). No such comparison was
made at the other corners.

Every deck carries a shunt of 1 Gohm from every node to ground (rshunt). It
was added because stacked decoder nodes float at -40 C and stopped the
operating point at ss_cold. The clock decks no longer hold the decoder but
still carry the shunt, and no run without it has been made. The shunt draws
at most 0.74 nA a node, 1.5e-5 of the 50 uA bias current.

Each deck runs in ngspice in batch mode on one thread, with the kit's
BSIM-CMG models. ngspice can exit 0 after an aborted analysis, so the bench
fails unless the log holds no abort message and shows the deck's closing
message, and unless the waveforms cover the whole transient.

2.2 Decoder bench
-----------------

The decoder bench (benches/decoder.py) runs dskdec alone. Six PWL sources step
the code bits through all 64 codes, 400 ps a code with 20 ps edges. Each line
carries 0.96 fF for the gates of its two switches and their wires. Every line
is read 380 ps after each code change, and it is wrong unless it lies within
10 % of the rail that the thermometer calls for. The deck carries the 1 Gohm
shunt of section 2.1, since stacked nodes float at -40 C. The bench prints the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - decoder_errors
     - lines off their thermometer level, summed over all 64 codes
   * - high_min_frac
     - lowest level of a line that should be high, as a fraction of VDD
   * - low_max_frac
     - highest level of a line that should be low, as a fraction of VDD
   * - cpu_s
     - ngspice CPU time of the transient

The row decoder_errors of the project's own configuration holds
decoder_errors to 0 at every corner, so that the clock benches, which drive
the lines from ideal sources, see the loads that the decoder sets.

The table below gives the bench at every corner in the spec run of the
pre-merge tree (signoff run --only spec), from the schematic, pre-layout.

======= ============== ============= ============ =====
Corner  decoder_errors high_min_frac low_max_frac cpu_s
======= ============== ============= ============ =====
tt      0              0.9995        0.0000       40.1
ss_hot  0              0.9986        0.0008       39.7
ss_cold 0              0.9995        0.0000       38.5
ff_hot  0              0.9995        0.0005       38.8
ff_cold 0              0.9998        0.0000       37.8
======= ============== ============= ============ =====

The row decoder_errors is met at every corner, and every line lies within
0.2 % of its rail at every read.

The planted fault deskew_crossed crosses dsk0 and dsk1 where they enter
dskdec, so code 1 raises two lines and code 2 one. It must fail the row
decoder_errors. One run of the decoder bench at tt on a patched copy of the
project, by hand, gave 32 lines off, a high_min_frac of 0.0000 and a
low_max_frac of 0.9997 in 46.9 CPU seconds. The clock benches drive the lines
directly, so the fault does not reach them.

3. Deskew bench
===============

3.1 Method
----------

The deskew bench (benches/deskew.py) reads the same code table as the clock
block of the model bench. One transient of about 16 ns holds code 0 from the
start and each later code for three periods (240 ps). For each code the bench
reads the pad edge that arrives 140 ps before the next change, which is 100 ps
after the change. Code 0 is read about five periods after the start, before
the start-up ringing of section 4.1 has settled, so the first step, the
largest at ss_hot, is understated.

Delay is measured from the rising differential crossing at the pads to the
rising crossing of ck - ckb. At high codes the path delays the edge by more
than a period, so the bench follows the edge through every stage output (the
pads, the receiver, the spine, the eight loaded stages and ck), taking at
each node the first rising crossing after the one at the node before. The
bench fails if a node loses the edge, or if the edge has not left the last
loaded stage before the next code change, since that stage would then carry
the next code's load. The swing is the single-ended peak-to-peak swing of
each sampler clock pin over the half periods on either side of the read edge,
and the smaller pin's swing is taken.

The bench prints one comment line a code with its delay and swing, and the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - range_ps
     - delay at code 63 less delay at code 0
   * - max_step_ps
     - largest magnitude of the delay step between consecutive codes
   * - nonmonotonic_steps
     - steps between consecutive codes whose delay does not grow
   * - swing_code63_v
     - swing at code 63
   * - swing_min_v
     - smallest swing over all codes
   * - delay_code0_ps, delay_code63_ps
     - delay at code 0 and at code 63
   * - cpu_s
     - ngspice CPU time of the transient

The rows that judge these figures are listed next. The first three are rows
of the specification, and deskew_swing is a row of the project's own
configuration, which applies the plan's rule of 0.3 V of single-ended swing
at every CML stage (cerd2d architecture, section 4) to the sampler pins.

.. list-table::
   :header-rows: 1
   :widths: 25 35 20 20

   * - Row
     - Figure
     - Limit
     - Corners
   * - deskew_range
     - range_ps
     - at least 40 ps
     - every corner
   * - deskew_step
     - max_step_ps
     - at most 2.5 ps
     - every corner
   * - deskew_monotonic
     - nonmonotonic_steps
     - 0
     - every corner
   * - deskew_swing
     - swing_min_v
     - at least 0.3 V
     - every corner

3.2 Results at the five corners
-------------------------------

The table below gives the deskew bench at every corner in the spec run of
the pre-merge tree (signoff run --only spec), from the schematic, pre-layout.
Single runs of the bench at each corner made before it gave the same figures
except cpu_s.

======= ======== =========== ================== =========== ============== =============== =====
Corner  range_ps max_step_ps nonmonotonic_steps swing_min_v delay_code0_ps delay_code63_ps cpu_s
======= ======== =========== ================== =========== ============== =============== =====
tt      53.51    1.029       0                  0.528       42.12          95.63           80.1
ss_hot  54.86    1.255       0                  0.410       47.56          102.43          79.5
ss_cold 59.71    1.218       0                  0.504       46.74          106.46          117.5
ff_hot  43.59    0.808       0                  0.541       36.35          79.94           115.7
ff_cold 44.59    0.783       0                  0.574       35.67          80.26           122.7
======= ======== =========== ================== =========== ============== =============== =====

The four deskew rows are met at every corner. The range is smallest at
ff_hot (43.59 ps) and the largest step is at ss_hot (1.255 ps). At every
corner the smallest swing is the one at code 63, and the lowest is 0.410 V at
ss_hot.

3.3 Earlier chains
------------------

The first chain had 450 ohm loads, 56-fin RVT pairs with their sources at
vss, 24 fF of coupling into 10 kohm and 3.2 fF units. Its range at ff_cold was
38.70 ps against the 40 ps limit. Attempt 1 raised the units to 3.6 fF, which
gave 42.87 ps at ff_cold, but each loaded stage then had a gain of about 0.78
at 12.5 GHz at ss_hot with eight units on, and the swing at code 63 fell to
0.062 V at ss_hot and 0.241 V at ff_hot (deskew bench at ten periods a code,
schematic). Attempt 2 took LVT pairs, 330 ohm loads and 4.9 fF units, run by
hand at ss_hot on an edited copy of the netlist. It raised the stage current
from 0.42 to 0.69 mA but not gm R, which stayed about 1.4, and gave 0.012 V at
code 63, so it was dropped without entering the schematic.

Attempt 3 is the limiting chain of section 1.1, which closed the swing
(section 6.1). The clock path's supply current at tt rose from 21.87 to
22.64 mA with it (cerd2d design failure notes, note 3.7).

4. Duty-cycle bench
===================

4.1 Method
----------

The clkdcd bench (benches/clkdcd.py) measures the duty-cycle error of the
clock at the sampler pins over threshold mismatch, untrimmed. Every FinFET of
the clock path and of the four latches, 173 devices in all, gets a threshold
offset (delvtrand) drawn from a normal distribution of sigma 12 mV /
sqrt(nfin), where 12 mV is the corner's vt_sigma_1fin (benches/mismatch.py).
Each of the 30 seeds, 1 to 30, gives a draw of its own for each device.

Each seed is one transient of 44 periods (3.5 ns). It holds code 63 for 26
periods from the start, then codes 32 and 0 for 9 periods each, with code 63
first because it settles slowest. For each code the error is the high time of
ck - ckb less half a period, positive for a long high, averaged over the last
two periods of the code. The spread of the last four periods is the drift of
the reading, and a seed whose drift exceeds 1 ps fails the bench, since such
a reading has no meaning. The bench also fails if a high time is off by more
than a quarter period.

The schedule rests on one settling run of seed 4 at ss_hot, by hand, with
code 63 held for 40 periods and then codes 32 and 0 for 16 each. After the
start the error rang with a period of about 16 clock periods, by about
+-21 ps in the first periods, and came within 4.6 ps of its final value by
period 11, 0.64 ps by period 19 and 0.05 ps by period 28. After each later
code change it settled within 0.02 ps in 6 to 8 periods. A run at ss_cold
behaved alike. The code-63 reading, from periods 25 and 26, therefore still
carries a small residue of the start-up ringing, which shows in the drift.

For each code the 30 errors give the 3-sigma figure
``max(|mean + 3 sigma|, |mean - 3 sigma|)``, with sigma the sample standard
deviation. The bench prints the figures below, and the row clock_dcd of the
specification holds dcd_3sigma_ps to at most 2.0 ps at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Definition
   * - dcd_3sigma_code0_ps, dcd_3sigma_code32_ps, dcd_3sigma_code63_ps
     - 3-sigma figure at each code
   * - dcd_3sigma_ps, dcd_worst_code
     - the largest of the three and its code
   * - vt_sigma_1fin_v, seeds
     - threshold sigma of a 1-fin device and the number of seeds
   * - dcd_drift_max_ps
     - largest drift of any code and seed
   * - cpu_s
     - ngspice CPU time of all seeds

The model bench takes its duty-cycle error from the same function, with ten
seeds at code 63, and moves the even and odd sampling instants apart by it
(design review table, C5).

4.2 Results
-----------

The table below gives the bench at every corner in the spec run of the
pre-merge tree (signoff run --only spec), from the schematic, pre-layout, with
the 3-sigma figure of each code in ps. All runs took the 2 ps time step of
section 5.

======= ======= ======= ======= ============= ================ =====
Corner  code 63 code 32 code 0  dcd_3sigma_ps dcd_drift_max_ps cpu_s
======= ======= ======= ======= ============= ================ =====
tt      0.350   0.252   0.146   0.350         0.331            350.7
ss_hot  0.721   0.347   0.193   0.721         0.557            314.7
ss_cold 0.736   0.316   0.194   0.736         0.411            349.1
ff_hot  0.282   0.220   0.125   0.282         0.163            349.2
ff_cold 0.268   0.212   0.147   0.268         0.182            370.7
======= ======= ======= ======= ============= ================ =====

The row clock_dcd is met at every corner, worst at ss_cold with 0.736 ps at
code 63. Code 63 is the worst code at every corner. Every drift stays below
the 1 ps at which a seed fails. A single run of the bench at ss_hot before the
spec run gave the same figures in 369.5 CPU seconds.

The spread of the 30 errors at each code at ss_cold, as the run printed them,
is given in the table below.

====== ========= ========== ========= =========
Code   Mean (ps) Sigma (ps) Min (ps)  Max (ps)
====== ========= ========== ========= =========
63     -0.162    0.191      -0.516    +0.253
32     -0.027    0.096      -0.166    +0.169
0      +0.044    0.050      -0.034    +0.179
====== ========= ========== ========= =========

At both slow corners the code-63 errors lean negative (mean -0.154 ps at
ss_hot), so the mean adds to the 3-sigma figure there. At the fast corners the
means stay within 0.03 ps of zero.

5. Time step
============

The tool notes of the project (section 2) ask for a time step of 1 ps or less
on ASAP7. The code table keeps a maximum step of 1 ps, because 2 ps moved its
delays by up to 0.4 ps and its steps by 0.06 ps at tt. The duty-cycle runs
take 2 ps, since a trial at tt gave the same duty-cycle error within 0.001 ps
as 1 ps, in about two thirds of the CPU time. Both trials were made on the
first chain (section 3.3) and have not been repeated on the limiting chain.

6. Design problems
==================

6.1 Clock swing at ss_hot (closed)
----------------------------------

On the first chain the clock swing at the sampler pins fell with the code, to
0.062 V at code 63 at ss_hot, because each loaded stage's gain at 12.5 GHz
was below one with eight units on. The receiver failed with 0.25 V of clock
at slow devices and 125 C (cerd2d block benches, crossed, section 3.3). The
limiting chain (section 1.1) closed it. In the spec run the smallest swing is
0.410 V at ss_hot, code 63, and at least 0.504 V at the other corners (section
3.2), so the row deskew_swing is met at every corner.

6.2 Common-mode ringing after each code change (closed)
-------------------------------------------------------

Each tail-less stage of the first chain had a common-mode gain of about -3,
and with every stage AC-coupled the nine-stage chain rang in common mode for
several nanoseconds after the start and after every code change (about
+-70 mV at ck at ss_cold). The duty-cycle error followed it, and at ss_hot so
did the delay, so the model's code table at three periods a code read the
delay falling from code 56 to 57 at ss_hot and the deskew bench had to hold
each code for ten periods.

The 50 ohm source resistor of the limiting chain brings the common-mode gain
near 2 against a differential gain of 3 at ss_hot. With it the code table at
three periods a code is monotonic at every corner (section 3.2), and the
deskew bench reads the same table as the model. A slow tail of the duty-cycle
error that remained at ss_cold with 5 kohm of gate bias came from the coupling
capacitors recharging to each stage's offset-shifted duty cycle, and the
3.5 kohm bias removed it (cerd2d design failure notes, note 3.8). The
start-up still rings for about 28 periods (section 4.1), so the first code of
every duty-cycle run stays 26 periods long and its reading carries a small
residue.

6.3 Duty-cycle error at ss_hot (closed)
---------------------------------------

On the first chain clkdcd stopped at ss_hot on a drift of 1.105 ps at seed 4,
and five seeds held 6 ns gave about 2.8 ps at 3 sigma against the 2.0 ps
limit. The clock then swung only about 0.06 V at code 63, so its edges were
slow and each pair's offset became a large time error. With the limiting
chain the spec run gives 0.721 ps at ss_hot with a largest drift of 0.557 ps,
and no seed fails (section 4.2). The row clock_dcd is met at every corner.

6.4 Open problems
-----------------

The following stay open.

* The decoder's timing is in no transient deck. The clock benches see ideal
  10 ps edges, and the decoder bench checks levels 380 ps after each change.
  The one run with the decoder in the deck, at tt (section 2.1), agreed with
  the ideal lines within 0.20 ps at every code.
* The clock decks carry the 1 Gohm shunt for nodes that they no longer hold
  (section 2.1).
* The single-ended swing inside the chain at ss_hot is about 0.21 to 0.24 V
  (cerd2d design failure notes, note 3.7), below the plan's 0.3 V for every
  CML stage. The row deskew_swing judges the sampler pins only.
* The range at the fast corners, 43.59 ps at ff_hot and 44.59 ps at ff_cold,
  stays short of the about 66 ps that would give every sweep of the search a
  bounded run of passing codes (cerd2d design review table, R13). A longer
  range has not been tried on the limiting chain.
* The model's block benches took 237 to 297 CPU seconds a corner in the
  spec run, above the 3 CPU-minutes that the plan gives them (cerd2d
  architecture, section 4), although the clock blocks alone took 110 to 173 s
  (section 7).

7. CPU time
===========

The table below gives the ngspice CPU time of each clock bench at each corner
in the spec run of the pre-merge tree (signoff run --only spec), as the bench
printed it, for one thread a run. That run shared 8 cores with up to 10 jobs,
so these figures are inflated by contention. The model's clock blocks are its
code table and ten duty-cycle seeds at code 63, from the model bench at
wire_scale 2.

=================================== ===== ====== ======= ====== =======
Bench                               tt    ss_hot ss_cold ff_hot ff_cold
=================================== ===== ====== ======= ====== =======
deskew (16 ns, three periods)       80.1  79.5   117.5   115.7  122.7
decoder (64 codes, 25.6 ns)         40.1  39.7   38.5    38.8   37.8
clkdcd (30 seeds of 3.5 ns)         350.7 314.7  349.1   349.2  370.7
model's clock blocks                135.8 109.8  160.5   164.0  173.3
=================================== ===== ====== ======= ====== =======

Single runs before the spec run took 73 to 110 CPU seconds for the deskew
bench, 35 to 38 s for the decoder bench and 369.5 s for clkdcd at ss_hot. On
the first chain, with the decoder in every deck, the deskew bench at ten
periods a code took 654 to 812 s and clkdcd took 1643 s at tt at a 1 ps step.
The drop comes from the shorter code table, from the 2 ps step of the
duty-cycle runs and from leaving the decoder out of the clock decks (section
2.1). The model's block benches as a whole still exceed their budget (section
6.4).
