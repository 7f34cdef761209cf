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
bias generator (biasgen) turns the bench's 50 uA into the common-mode level
vcm, near 0.42 V at tt, through a 4-fin LVT diode with a 1 kohm and 10 pF
filter.

Every stage is resistor-loaded CML with its sources at vss and no tail
device. Every stage input is AC-coupled, with its gates held at vcm through
10 kohm, so that the offset of one pair does not reach the next stage as a DC
shift. The stages are sized as the following table shows.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 18 32

   * - Stage
     - Coupling
     - Load
     - Pair
     - Reason
   * - clkrx
     - 40 fF
     - 600 ohm
     - 50 LVT fins
     - 0.45 V out from the pad's 0.35 V, about 1 mA
   * - ckbuf
     - 100 fF
     - 110 ohm
     - 200 LVT fins
     - 0.3 V into about 140 fF at ss_hot, about 5.5 mA
   * - ckdeskew, each of nine
     - 24 fF
     - 450 ohm
     - 56 RVT fins
     - gain near one with eight units on at tt

The distribution buffer carries the spine wire (75 fF a side) and the deskew
inputs of the 17 other lanes. Each of those inputs is lumped as 3.4 fF a
side, the first stage's coupling capacitor in series with its pair's gate plus
its wire. Both loads scale with cap_scale.

The ports of the clockpath subcircuit are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - supply and ground
   * - ibias
     - in
     - bias current, 50 uA from the bench
   * - padp, padn
     - in
     - forwarded clock at the pads
   * - dsk0 to dsk5
     - in
     - deskew code, binary, dsk0 the least significant bit
   * - ck, ckb
     - out
     - sampler clock, even sampler on the rising edge of ck - ckb, odd
       sampler on the falling edge
   * - vcm
     - out
     - clock common-mode level, also used by the samplers

1.1 Deskew chain
----------------

ckdeskew contains nine equal CML stages and a thermometer decoder. The first
eight stages carry the switched loads. The ninth carries none and drives the
sampler clock pins, so the samplers see the same clock level at every code.

A load unit is a 3.6 fF capacitor from a stage output to an 8-fin SLVT switch
to vss, placed on both outputs of the stage. The switch's low on-resistance
keeps the unit a clean capacitor. Unit k is placed on stage (k - 1) mod 8 + 1,
so stages 1 to 7 carry eight units each, stage 8 carries seven, and
consecutive codes load consecutive stages.

The decoder is static CMOS of 1-fin LVT devices. It turns the binary code
into 63 thermometer lines, line k being therm(8h + l) = high(h + 1) or
(high(h) and low(l)) with k = 8h + l, and each line drives both switches of
one unit. Code c therefore turns on units 1 to c, and the delay grows with the
code by construction. The code changes slowly in operation, so 1-fin gates
are enough. They take up to about 80 ps to turn a switch fully on at ss_cold,
and the benches read each code late enough for that (section 3.6).

2. Bench decks
==============

Both benches build their decks with benches/clockbench.py from the leaf-cell
netlists of the corner that signoff gives. These are the netlists that make
builds from the xschem schematics, so the figures of this datasheet are from
the schematics, pre-layout, with no extracted parasitics. Attempt 2 (section
3.4) was run on an edited copy of a netlist. A deck holds
spice/clockpath.sp, the pad model, the kit's standard cells and the two
samplers of spice/cmlsamp.sp, and contains the following bench parts.

1. The clock. Each pad is driven through 50 ohm by a source that carries the
   odd harmonics of the open-circuit clock at the receive end of the 6 mm
   channel. The harmonics were taken from a linear run of the channel model
   driven rail to rail through 50 ohm with 12 ps edges. Each harmonic starts at a
   zero crossing of its own, at half its amplitude for its first half cycle,
   so the coupling capacitors of the path take no charge offset at the start.
2. The pads. Each pad carries 120 fF times cap_scale.
3. The samplers. Both samplers sit on a quiet data line 0.1 V above the
   reference (through 50 ohm), with the reference at 0.75 VDD through
   1 kohm and 1 pF, and their outputs unloaded. Each latch then holds one
   state while its clock inputs load the pins. The four latches are renamed
   copies of cmllatch (even and odd, master and slave), because a subcircuit
   is shared by its instances and each latch must carry its own mismatch
   draw.
4. The code lines. PWL sources with 10 ps edges drive six kit inverters
   (INVx2_ASAP7_75t_R) on a supply of their own, which drive dsk0 to dsk5.
   Each PWL carries the complement of its bit.
5. The bias. A bench current source puts 50 uA into ibias. The path, the
   samplers and the code drivers have separate supplies at VDD.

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

Every deck carries a shunt of 1 Gohm from every node to ground (rshunt).
Without it the operating point failed at ss_cold in gmin stepping, source
stepping and the transient operating point, because stacked decoder nodes
float at -40 C. The shunt draws at most 0.74 nA a node, 1.5e-5 of the 50 uA
bias current. The lane deck needs a shunt for the same reason (cerd2d lane
datasheet, section 4).

Each deck runs in ngspice in batch mode on one thread, with the kit's
BSIM-CMG models. ngspice can exit 0 after an aborted analysis, so the bench
fails unless the log holds no abort message and shows the deck's closing
message, and unless the waveforms cover the whole transient.

3. Deskew bench
===============

3.1 Method
----------

The deskew bench (benches/deskew.py) runs one transient of about 51 ns that
steps all 64 codes. Code 0 is held from the start and each later code for
10 periods (800 ps). For each code the bench reads the pad edge that arrives
about 140 ps before the next change. By then the common-mode ringing that
follows a one-unit change (section 6.2) has died down.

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

The table below gives the deskew bench at every corner, with 3.6 fF units.
The runs at tt and ff_hot are `signoff sim signoff/cerd2d.toml deskew
--corner X`. The other three were run by hand with the same script, given the
environment variables and header lines of a signoff run at the corner and the
five cells' netlists, each in a run folder of its own, so that two corners
could run at once.

======= ======== =========== ================== ============== =========== ===== ===========
Corner  range_ps max_step_ps nonmonotonic_steps swing_code63_v swing_min_v cpu_s Run
======= ======== =========== ================== ============== =========== ===== ===========
tt      54.15    1.092       0                  0.325          0.325       687   signoff sim
ss_hot  57.05    1.493       0                  0.062          0.062       812   by hand
ss_cold 61.52    1.480       0                  0.310          0.310       735   by hand
ff_hot  43.79    0.841       0                  0.241          0.241       654   signoff sim
ff_cold 42.87    0.757       0                  0.432          0.432       746   by hand
======= ======== =========== ================== ============== =========== ===== ===========

The three deskew rows of the specification are met at every corner. The range
is smallest at the fast corners, 42.9 ps at ff_cold and 43.8 ps at ff_hot. At
every corner the smallest swing is the one at code 63. At ss_cold, where the
design review table (R3) places the test of the swing, it is 0.310 V, just
above 0.3 V. At ss_hot (0.062 V) and ff_hot (0.241 V) the row deskew_swing is
missed (section 6.1). At ss_hot the steps fall smoothly from 1.49 ps at code
1 to 0.52 ps at code 63.

A range of about 66 ps at the fast corners would give every sweep of the
search a bounded run of passing codes (cerd2d design review of the
architecture, R13). It was not pursued, because the largest step at the slow
corners would pass its 2.5 ps limit well before the fast corners reached that
range.

3.3 Range at ff_cold
--------------------

With 3.2 fF units the range at ff_cold was 38.70 ps against the 40 ps limit,
as the deskew block bench had also given. The load resistors and the units
both scale to 0.85 of nominal there. The units were raised to 3.6 fF (attempt
1), which closed the row. The table below gives the range at ff_cold for each
unit size in each form of the bench that was used. The earlier forms read each
code's edge 40 ps after the change, and then 100 ps after the change with
three periods a code.

====== =============================================== ========== ============
Units  Bench                                           range_ps   Run
====== =============================================== ========== ============
3.2 fF edge read 40 ps after the change                38.70      signoff sim
3.6 fF edge read 40 ps after the change                43.19      by hand
3.6 fF three periods a code, edge read after 100 ps    43.18      signoff sim
3.6 fF present, ten periods a code                     42.87      by hand
====== =============================================== ========== ============

The larger units lower the swing at high codes at the slow, hot corner. In
the runs of the bench's first form the swing at ss_hot code 63 fell from
0.098 V with 3.2 fF units to 0.059 V with 3.6 fF units.

3.4 Swing at ss_hot
-------------------

A second attempt aimed at the swing at ss_hot. The deskew pairs went from RVT
to LVT (56 fins), the loads from 450 to 330 ohm and the units from 3.6 to
4.9 fF, to double the stage current and its gm. It was run by hand at ss_hot
on an edited copy of the netlist, not in the schematic, with the bench of
three periods a code. The table below sets it against the present design in
the same bench.

============================== ================ ===========
ss_hot, three periods a code   Present design   Attempt 2
============================== ================ ===========
range_ps                       57.07            53.60
max_step_ps                    1.499            1.460
nonmonotonic_steps             1                1
swing_code63_v                 0.062            0.012
stage current (mA)             0.42             0.69
output common mode (V)         0.447            0.404
============================== ================ ===========

The stage's DC gain gm R is only about 1.4 at ss_hot, and its unloaded gain at
12.5 GHz about 1.2, so the stage is not limited by its own capacitance. The
LVT pairs raised the current but not gm R, and they pushed the outputs further
into the pair's triode region. The attempt was dropped without a run at
ff_cold, and the schematic keeps the design of attempt 1. The present
design's non-monotonic step in that bench came from its short reading (section
6.2), and the present bench shows none.

3.5 Planted fault
-----------------

The planted fault deskew_crossed crosses dsk0 and dsk1 where they enter the
decoder, so code 1 turns on two units and code 2 one. On a patched copy of the
project, after make cells, the deskew bench at tt (by hand, present bench)
exited 0 with range_ps 54.149, max_step_ps 2.084 and nonmonotonic_steps 16,
one for every step from code 4k + 1 to 4k + 2, in 672 CPU seconds. The fault
therefore fails the row deskew_monotonic while the bench exits 0.

3.6 Code table of the model
---------------------------

The model bench reads the clock path's delay and swing at every code from the
same deck and measurement, with three periods a code (a transient of about
16 ns). The edge for each code is read 100 ps after the change. An earlier
read 40 ps after the change fell 0.33 ps short after the change from code 0
to 1 at ss_cold and 0.6 ps short after 2 to 3, because the switches were not
yet fully on. It raised the largest step at ss_cold to 2.02 ps against
1.46 ps and showed only 12 of the planted fault's 16 crossed steps. Code 0
read at 320 ps gave 31.79 ps at tt against 31.63 ps settled, so the first
change now comes later. After a unit turns on, the delay still creeps by about
0.02 ps a period for some 0.5 ns (about 0.1 ps in all), alike at every code.

4. Duty-cycle bench
===================

4.1 Method
----------

The clkdcd bench (benches/clkdcd.py) measures the duty-cycle error of the
clock at the sampler pins over threshold mismatch, untrimmed. Every FinFET of
the clock path and of the four latches, 563 devices in all, gets a threshold
offset (delvtrand) drawn from a normal distribution of sigma 12 mV /
sqrt(nfin), where 12 mV is the corner's vt_sigma_1fin (benches/mismatch.py).
Each of the 30 seeds, 1 to 30, gives a draw of its own for each device. The
kit inverters of the code lines carry no draw.

Each seed is one transient of 44 periods (3.5 ns). It holds code 63 for 26
periods from the start, then codes 32 and 0 for 9 periods each, with code 63
first because it settles slowest. For each code the error is the high time of
ck - ckb less half a period, positive for a long high, averaged over the last
two periods of the code. The spread of the last four periods is the drift of
the reading, and a seed whose drift exceeds 1 ps fails the bench, since such
a reading has no meaning. The bench also fails if a high time is off by more
than a quarter period.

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

The first schedule held the codes for 48, 20 and 20 periods. It took about
100 s a seed on the loaded machine, 50 minutes for 30 seeds at tt, which was
over the bench's time limit of 40 minutes in the sign-off configuration of
that time. It was stopped at seed 13 and the schedule cut to 26, 9 and 9
periods. The readings then carry the residue of the common-mode ringing
(section 6.2). At tt it is about 0.03 ps (seed 2, code 63, -0.345 ps after
26 periods against -0.317 ps settled). At ss_cold it reaches about 0.5 ps,
since code 63 still rings by +-0.6 ps at 2 ns.

The model bench takes its duty-cycle error from the same function, with ten
seeds at code 63, and moves the even and odd sampling instants apart by it
(design review table, C5).

4.2 Results
-----------

The runs of this section were made at a time step of 1 ps, before the
duty-cycle runs moved to 2 ps (section 5). The table below gives the bench at
every corner, with the 3-sigma figure of each code in ps.

======= ======= ======= ======= ============= ================ ===== ===========
Corner  code 63 code 32 code 0  dcd_3sigma_ps dcd_drift_max_ps cpu_s Run
======= ======= ======= ======= ============= ================ ===== ===========
tt      0.910   0.461   0.184   0.910         0.115            1643  signoff sim
ss_cold 1.424   0.545   0.198   1.424         0.969            1357  signoff sim
ss_hot  none    none    none    none          1.105 at seed 4  182   by hand
ff_hot  not run
ff_cold not run
======= ======= ======= ======= ============= ================ ===== ===========

The runs marked signoff sim are `signoff sim signoff/cerd2d.toml clkdcd
--corner X`. The run at tt took 28 minutes of wall time. The spread of the
errors over the 30 seeds at tt is given in the table below.

====== ========= ========== ========= ========= ================
Code   Mean (ps) Sigma (ps) Min (ps)  Max (ps)  3-sigma figure
====== ========= ========== ========= ========= ================
63     -0.080    0.276      -0.587    +0.693    0.910
32     -0.032    0.143      -0.260    +0.327    0.461
0      +0.000    0.061      -0.105    +0.142    0.184
====== ========= ========== ========= ========= ================

At tt the row clock_dcd is met with 0.910 ps at code 63. The error grows about
fivefold from code 0 to code 63, as the design review table (R5) expected,
but the AC coupling keeps it well under the limit.

At ss_cold the row reads met with 1.424 ps at code 63 (mean +0.398 ps, sigma
0.342 ps, from -0.383 to +1.343 ps). The code-63 readings still carry the
ringing, with a spread of up to 0.97 ps over their last four periods, so this
is not a settled duty-cycle error.

At ss_hot the bench exited 1 at seed 4, whose reading still drifted by
1.105 ps at the end of a code, so the row has no figure there. Seeds 1 to 3
had read +0.221, -1.327 and +0.260 ps at code 63 with drifts of 0.41 to
0.57 ps. To see where the error settles, seeds 1 to 5 were run by hand with
code 63 alone held for 75 periods (6 ns), after which the drift was 0.000 ps.
They read -0.237, -1.583, +0.085, -0.274 and -1.207 ps, a mean of -0.643 ps
and a sample sigma of 0.713 ps, which is about 2.8 ps at 3 sigma. Each seed
took 62 to 72 CPU seconds. This is an
estimate from five seeds, not the row's figure, and it shows that clock_dcd
is likely missed at ss_hot (section 6.3).

The bench was not run at ff_hot and ff_cold, for lack of time, so the row has
no figure at either fast corner.

5. Time step
============

The tool notes of the project (section 2) ask for a time step of 1 ps or less
on ASAP7. The code table keeps a maximum step of 1 ps, because 2 ps moved its
delays by up to 0.4 ps and its steps by 0.06 ps at tt. The duty-cycle runs
take 2 ps, since a trial at tt gave the same duty-cycle error within 0.001 ps
as 1 ps, in about two thirds of the CPU time.

6. Open design problems
=======================

6.1 Clock swing collapses at ss_hot
-----------------------------------

At ss_hot the clock swing at the sampler pins falls with the code, to 0.062 V
at code 63. At that code the amplitude falls by a factor of about 0.78 at each
loaded stage, from 0.24 V at the spine to 0.047 V after stage 8. Each
loaded stage's gain at 12.5 GHz is gm R / sqrt(1 + (w R C)^2), below one with
eight units on, and even the unloaded gain is only about 1.2 at ss_hot. The
deskew rows still pass there, but the latches get less than 0.3 V of clock
above about code 30. The receiver failed with 0.25 V of clock at slow devices
and 125 C (cerd2d block benches, crossed, section 3.3). At ff_hot the swing at
code 63 is 0.241 V.

The mend is more gm per stage at the same load, which costs power. Doubling
the stage current adds about 4.3 mW, which would take the lane's 0.985 pJ/bit
at tt to about 1.16 pJ/bit against the 1.2 pJ/bit limit. Attempt 2 (section
3.4) showed that more current through LVT pairs and smaller loads does not
raise gm R. The row deskew_swing stays open.

6.2 Common-mode ringing after each code change
----------------------------------------------

Each tail-less stage has a common-mode gain of about -gm R, near -3, and
every stage is AC-coupled through 24 fF into 10 kohm (240 ps). The nine-stage
chain is therefore a band-pass common-mode amplifier, and it rings after the
start and after every code change. At ss_cold, code 63, the common mode at ck
swings by +-70 mV with a period of about 1.6 ns after the start and decays
over several nanoseconds. The duty-cycle error follows it, and for seed 2 it
read +0.62 ps and then -0.14 ps on later periods and was still moving at
3 ns. At tt, seed 2, code 63, the error comes within 0.01 ps of its final
-0.317 ps only after about 2.6 ns.

At ss_hot the chain works almost linearly at high codes, so its delay follows
the ringing too. In the bench of three periods a code, started at code 56, the
delay read 85.5, 89.2, 91.2 and 92.4 ps on successive periods. After the change
to code 57 it read 92.9 ps and relaxed to 90.7 ps over about 600 ps, and after
the change to 58 it crept up by 0.04 ps a period for more than 600 ps. Read
three periods after the change, this showed as a step of -0.32 ps from code 56
to 57. The deskew bench now holds each code for ten periods.

Bias resistors of 5 kohm (120 ps) settled the ringing about twice as fast (at
ss_cold, code 63 within 0.01 ps after about 2.5 ns), but the range at ff_cold
fell from 38.70 to 34.32 ps, because the shorter coupling sags the delay
plateaus. With 3.6 fF units the same change gave one non-monotonic step at
ss_hot and 0.051 V of swing at code 63. The resistors went back to 10 kohm. A
ramp of the clock amplitude over 4 or 12 periods at the source did not shorten
the ringing.

The proposed mend is common-mode degeneration in the deskew stages (a shared
source resistor or a tail) or common-mode feedback to the gate bias. It has
not been tried. Until it is made, the duty cycle at the samplers is not
settled for about 3 to 5 ns after each code change, and the training window
of each code must start late enough for that.

6.3 Duty-cycle error at ss_hot
------------------------------

The row clock_dcd has no figure at ss_hot, because the bench stops on a drift
above 1 ps, and the five-seed estimate of section 4.2 (about 2.8 ps) lies
above the 2.0 ps limit. The clock at the samplers swings only about 0.06 V at
code 63 at ss_hot, so its edges are slow and each pair's offset becomes a
large time error. The mend is the stage gain of section 6.1 together with the
common-mode damping of section 6.2. The row stands open in signoff/pending.

7. CPU time
===========

The table below gives the ngspice CPU time of each clock bench at each
corner, as the bench printed it, for one thread a run. The machine carried up
to six ngspice runs at once, so some figures are inflated by contention. The
code table of the model is the form of section 3.6, and the single seed is a
duty-cycle run of code 63 alone for 26 periods, as the model uses it.

================================ ========= =========== ======= ======= =======
Bench                            tt        ss_hot      ss_cold ff_hot  ff_cold
================================ ========= =========== ======= ======= =======
deskew (51 ns, ten periods)      687       812         735     654     746
clkdcd (30 seeds of 3.5 ns)      1643      182, failed 1357    not run not run
code table of the model (16 ns)  199       231         247     251     244
one duty-cycle seed at code 63   30 to 45
================================ ========= =========== ======= ======= =======

The clkdcd figures were made at the 1 ps step. The 2 ps step of section 5
took about two thirds of the CPU time in its trial at tt. The ringing of
section 6.2 sets the length of every clkdcd transient and of every deskew
code. The code table alone takes more than the 3 CPU-minutes that the plan
gives all of the model's block benches at a corner (cerd2d architecture,
section 4).
