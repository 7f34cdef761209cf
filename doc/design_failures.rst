..
   ----------------------------------------------------------------------------
   design_failures.rst  Design failures met, with cause and fix
   ----------------------------------------------------------------------------

=============================
cerd2d design failure notes
=============================

Each note gives a failure met while the slice was built, its cause and its
fix. Figures name the run that showed them and are from schematic netlists.

1. Kit netlist in ngspice
=========================

1.1 Instances rejected
----------------------
The kit's ASAP7 cell netlist names its FinFETs M and gives each a W. Through
OSDI, ngspice needs FinFET instance names that start with N, and the BSIM-CMG
model rejects W. tools/kitcells.py copies the cells that the benches use into
build/kit/stdcells.sp with the instances renamed, W dropped and the layout
coordinates ($X=, $layer=) removed, since ngspice read those as parameters.

1.2 BUFx2 has no operating point
--------------------------------
A lone BUFx2_ASAP7_75t_R gave NaN at every node of its operating point, where
INVx1 to INVx8 and the tie cells solved at once. The cause was not found. The
benches use kit inverters for every driven CMOS input and tie cells for the
static ones, and no buffer.

2. Lane simulation
==================

2.1 Operating point of the whole slice
--------------------------------------
The first lane deck spent about 2.5 minutes in gmin stepping before its
operating point, with singular-matrix warnings on the internal stack nodes of
the CMOS gates (for example the node between two series NMOS of a NAND that
are both off). The lane deck now uses KLU and a 1 Tohm shunt on every node
(.option klu rshunt=1e12). A 400 ps trial of the placement deck then took 66 s
in all, operating point included, against more than 100 s spent in gmin
stepping alone with the default solver.

2.2 CPU time
------------
A rusage of the placement deck over 1.4 ns at typical showed 109 s of its
126 s of transient time spent loading the device equations, about 3.6 CPU
seconds a bit, with the matrix factor at 7 s. The cost is set by the number of
devices, so static inputs come from tie cells and not from driven inverters.

2.3 Transmit pad eye closed in the first lane run
-------------------------------------------------
The first whole lane run at typical compared 157 bits with 40 errors, and the
transmit pad itself gave 11 errors at its best sampling phase. The selector's
clock was placed against the transmit phases from an early block-bench value,
and the cells were changed afterwards. The placement is now taken from the
transmitter's block bench on its final cells.

2.4 Every phase high at time zero
---------------------------------
After the cells were revised, the operating point of the lane deck failed
with KLU and with the default solver alike, while each block bench solved.
The bench's PWL phases started at the level of their first event, so all
eight transmit and receive phases stood high at time zero, every transmit
phase gate conducted at once and every demultiplexer latch was transparent.
Each bench input now holds a stated initial level (phases low) until its
first event, and the operating point solves in dynamic gmin stepping.

2.5 Sampling edges on the data crossings
----------------------------------------
The placement transient at typical showed the sampling edges at code 32
within 2 ps of the data crossings at the sampler input (clock rising at
8.5 ps, crossings at about 10 ps, modulo one UI). The fixed code was moved to
10, about 19 ps earlier at the clock path's 0.85 ps a code, and the lane at
typical then compared 157 bits with no error.

2.6 No operating point at -40 C
-------------------------------
In the first whole sign-off run the placement transient at ss_cold and at
ff_cold failed its operating point after gmin and source stepping, with a
singular matrix reported at an internal node of a transmit multiplexer. At
-40 C the off FinFETs leave the stack nodes of the CMOS gates with little
more than the shunt's conductance, and 1 Tohm a node was too little. 1 Gohm
was enough at ff_cold only. The lane deck now carries 300 Mohm on every node,
and dynamic gmin stepping finds the operating point at all five corners in 4
to 11 CPU seconds. Each shunt carries at most 0.735 V / 300 Mohm = 2.5 nA,
5e-5 of the 50 uA bench bias, and the lane at tt gave the same figures as with
1 Tohm.

2.7 A transient operating point that is not one
-----------------------------------------------
A transient operating point (`optran 0 0 0 1p 3n 0`) reported success at
ss_cold, but biasgen charges its 10 pF filter through 1 kohm from the 50 uA
bench current at about 5 mV/ns, so after 3 ns the clock common mode was near
zero, the clock buffers were off and the receive clock path drew 75 uA
instead of 12.6 mA. The lane deck uses no transient operating point.

2.8 Breakpoints set the lane's time step
----------------------------------------
Every corner of a PWL or PULSE source is a breakpoint, after which ngspice
cuts the step to about 0.1 ps and doubles it back, and the lane deck had
about ten a UI. Device evaluation is 88 % of the transient time, so the cost
follows the accepted time points. The I and Q bench clocks are now sines
through 50 ohm, which removed 28 % of the time points and moved the eye at tt
by 0.004 UI and 1.7 mV.

2.9 Whole sign-off run over CI's time limit
-------------------------------------------
The whole CI run at ac1f9aa took 4466 s for the spec check and about 2800 s
for the planted faults, past CI's limit of 7200 s, and it would have taken
longer with figures at ss_hot. Two costs stood out. The deskew decoder's 390
static devices sat in every clock path deck and took about two thirds of each
time step, while they only hold rail levels, and the model and lane benches
compiled the link bench in Icarus, 90 to 200 CPU seconds a run. The decoder
is now its own leaf cell (dskdec), checked at every code by its own bench,
and the clock, model and lane benches drive the chain's thermometer lines
from ideal sources. The deskew bench at tt then took 73 CPU seconds against
368 s with the decoder, with every code's delay within 0.20 ps of the other
run. Training runs on a Verilator build that make prepares once, in about 1 s
a run.

3. Leaf cells
=============

3.1 Selector swing of 0.1 V
---------------------------
With vcm at 0.45 V a 16-fin clock device of cmlsel2 carried too little
current, and the selector swung 0.1 V. The clock devices went to 48 fins and
the data pairs to 24 fins with 450 ohm loads (transmitter block bench, tt).

3.2 AC-coupled converter carried the start-up offset
----------------------------------------------------
A self-biased, AC-coupled cml2cmos held the selector's common mode of the
operating point (about 0.63 V with the clocks at DC, against about 0.45 V
running) through a 5 to 10 ns time constant, which gave 3.6 ps of duty-cycle
error at tt and 12 to 14 ps at ss_hot (transmitter block bench,
benches/blocks/tx.sp). A shorter time constant gave
pattern-dependent jitter. The converter is now DC-coupled: two tail-less
mirror stages with swapped inputs, compared by a third, so that the input
common mode cancels.

3.3 Stack nodes without a DC path at -40 C
------------------------------------------
The transmitter's operating point failed at ss_cold, where nodes between two
off devices had no DC path, and the deskew decoder's did the same at ss_cold
and ff_cold. The multiplexer's phase gates now share a foot device and its
latches use transmission-gate feedback. The block benches of the deskew
chain add a shunt of 1 Gohm a node, and the lane deck one of 1 Tohm.

3.4 Latch flipped while holding
-------------------------------
The first cmllatch used LVT clock devices and 800 ohm loads. Near the low
clock level the off latching device still conducted, and a full-swing step on
the line flipped the master while it held, so every bit read as the next one.
RVT clock devices, 1 kohm loads, a hold-side clock device larger than the
tracking one (40 against 24 fins) and a 20-fin latching pair fixed it
(receiver block bench, tt).

3.5 Bias resistors lifted the clock gates
-----------------------------------------
Gate leakage through 20 kohm bias resistors lifted the clock buffers' gates
about 30 mV above vcm in the clock path's sizing runs at tt. The bias
resistors of the clock path went to 10 kohm.

3.6 Deskew range short at ff_cold
---------------------------------
The deskew block bench gave a range of 38.7 ps at ff_cold against the 40 ps
limit, because the load resistors and unit capacitors both scale to 0.85 of
nominal there. The unit capacitors went from 3.2 to 3.6 fF, and the deskew
bench gave 42.87 ps at ff_cold with a largest step of 1.49 ps at ss_hot.

3.7 Clock swing collapses at slow devices and 125 C
---------------------------------------------------
At ss_hot each loaded deskew stage of the first chain (450 ohm, 56 RVT fins,
24 fF into 10 kohm) had a gain of about 0.78 at 12.5 GHz, so the single-ended
swing at the sampler pins fell to 0.062 V at code 63, and the receiver block
deck failed with 0.25 V of clock at slow devices and 125 C. A trial with LVT
pairs, 330 ohm loads and 4.9 fF units doubled the stage current but not its
gain (gm R stayed about 1.4) and gave 0.012 V, so it was dropped.

The fix makes the chain limit. With eight units on, a stage's gain is close
to gm / (omega C), and gm R is held near 1.7 by the drop across the load, so a
wider pair on a lower load adds current but no gain. The loaded stages now
have 650 ohm loads and 96-fin RVT pairs over a 50 ohm source resistor shared
by each pair, the clean stage 144 fins, the coupling 48 fF with 3.5 kohm of
gate bias, and the units 3.5 fF. The deskew bench gave a smallest swing of
0.410 V at ss_hot and at least 0.50 V at the other corners, with ranges of
43.6 ps and more (single runs of each corner, schematic). The clock path's
supply current at tt rose from 21.87 to 22.64 mA. The swing inside the chain
at ss_hot stays about 0.21 to 0.24 V, which the samplers do not see.

3.8 Clock common mode rings after every code change
---------------------------------------------------
Each tail-less, AC-coupled clock stage of the first chain had a common-mode
gain of about -3, so the nine-stage chain rang in common mode for several
nanoseconds after start-up and after each code change (about +-70 mV at ck,
5 ns to settle at ss_cold). The duty-cycle error and, at ss_hot, the delay
followed the ringing. Halving the bias resistors settled it twice as fast but
cost 11 % of the ff_cold range and a non-monotonic step at ss_hot, so it was
reverted at the time.

The 50 ohm source resistor of the limiting chain (note 3.7) brings each
stage's common-mode gain near 2 against a differential gain of 3 at ss_hot.
With 5 kohm of gate bias, clkdcd then stopped at seed 4 at ss_cold on a
drift of 1.022 ps. That slow tail came from the coupling capacitors
recharging to each stage's offset-shifted duty cycle, not from the common
mode: 80 ohm of source resistance made it worse (1.89 ps) and 3.5 kohm of
gate bias (170 ps) brought seed 4 to about 0.2 ps. With the final sizes
clkdcd gives 0.7207 ps at ss_hot with a largest drift of 0.56 ps (single run,
30 seeds), and a run of seed 4 with long windows settles within 0.02 ps in 6
to 8 periods after each code change. The start-up still rings for about 28
periods, so the first code of a duty-cycle run stays 26 periods long.

3.9 Sampler aperture differs for rising and falling data
--------------------------------------------------------
At ss_hot the sampler decided rising data up to about +20 ps after its clock
crossing but falling data only up to about -1.5 ps. A rising input pulls its
output down through the pair, while a falling one lets it rise through the
1 kohm load, which is slow at ss_hot. The model takes separate rising and
falling decision instants, which widens the sampler's crossing spread by
twice their split.

3.10 Receiver operating point at slow devices and -40 C
--------------------------------------------------------
The receiver block deck found no operating point at slow devices, -40 C and
passives at 0.85 (a crossed corner), failing once both demux8 were added. The
demultiplexer's clocked latches most likely leave stack nodes without a DC
path. The deck now carries 1 Gohm on every node. A transmission-gate latch in
demux8, as in txmux8, was not tried.

3.11 A 900 um clock spine left the duty-cycle error unsettled
--------------------------------------------------------------
The first floorplan gave each lane 50 um of die edge, so the clock spine
along the 18 lanes was 900 um, 166.5 fF a side at wire_scale 1. The deskew
bench still met its rows (ss_hot 55.3 ps of range and 0.388 V of swing,
ff_hot 44.1 ps), and the model met its margin at ss_hot (0.2806 UI). With
doubled wires (333 fF a side) the model bench at ss_hot stopped in its
duty-cycle runs, because seed 2's error still drifted by 1.18 ps at the end
of a code against the 1.0 ps that the bench accepts. The distribution buffer's
110 ohm loads then set a time constant of about 50 ps on the spine, most of a
80 ps clock period. The lane now takes 30 um of edge (a bump array about
eight rows deep), so the spine is 540 um, 99.9 fF a side, and the same run
met its margin with doubled wires (0.3154 UI, duty-cycle error 1.492 ps).
Repeaters along the spine or a second buffer would allow the longer spine at
the cost of clock power, and were not tried.

3.12 Demultiplexer capture too late in its window with doubled wires
----------------------------------------------------------------------
With the wires between the cells, the lane at ss_hot with doubled wires
returned 27 and 28 wrong bits of 140 at the two aggressor phases, although
its eye was open (0.7096 and 0.5975 UI) and every sampler decision matched
the pad (0 of 130 wrong, probed by hand). The converter's output, now loaded
by 5.6 fF of wire, crossed mid-rail about 43 ps after the sampling clock edge
and was still settling when the capture latch closed, 22 to 28 ps later, so
latches 2 to 7 sometimes held the old bit (latch 3 never flipped). The
receive phases started 0.375 UI before the sampling edge. They now start
0.125 UI after it, which puts the capture latch's closing edge about 45 ps
after the converter's crossing and 35 ps before the next one. The same run
then carried PRBS7 with no error at both phases (140 bits each). The phases
are the bench's stand-in for the divided forwarded clock, so the divider's
phase must be set the same way in the receive clocking.

3.13 Master held too little swing at ss_hot
--------------------------------------------
The first larger master was cmllatch at four times its fins and current, and
with doubled wires and 0.354 V of clock at ss_hot it held 0.273 V on its
outputs against the 0.3 V that the samplers need. Its bias did not help: over
a sweep of the clock-gate bias from 0.38 to 0.46 V the held swing stayed
between 0.257 and 0.274 V, and cmllatch itself gave at most 0.270 V. The high
output sat about 60 mV below VDD because the latching pair, at 80 fins, did
not steer its current fully. At 120 fins the master held 0.321 V and at
160 fins 0.334 V, so cmlmaster's latching pair has 160 fins, twice the input
pair (master latch swing deck, runs outside CI on branch sampler, schematic).

3.14 The larger master took clock swing from the pins
-----------------------------------------------------
cmlmaster raised the samplers' clock load from 8.7 to 19.4 fF a side (small
signal at 12.5 GHz, tt), and the deskew bench's smallest swing at the sampler
pins at ss_hot with doubled wires fell from 0.354 to 0.311 V against the
0.3 V row. Master clock devices of 64 and 120 fins instead of 96 and 160 held
0.319 V against 0.330 V of latch swing at 0.31 V of clock (ss_hot, doubled
wires), so the clock devices stay at four times cmllatch's. The pins keep
0.311 V at ss_hot with doubled wires, and the master holds 0.337 V there at
the code table's median clock (leaf cell sheets, section 4).

3.15 Common offset from the master's kickback
---------------------------------------------
With cmlmaster every sampler of the offset deck reads a common offset of
-1.9 to -6.2 mV over the corners (about -1 mV before), up to half of the
3-sigma figure at ff_cold. The input pair, four times larger, kicks charge
into its data input at each clock edge, which the deck drives through 50 ohm,
while the reference sits on 1 pF. With the data source behind 1 ohm, two
samplers at ff_hot with doubled wires read 0.01 mV against -3.0 mV (runs
outside CI on branch sampler, schematic). The offset row is met with it, so
the deck's data source was not changed.

3.16 Selector swing short at slow devices and 125 C
---------------------------------------------------
The selector deck of the model bench gave 0.2265 V of single-ended swing at
ss_hot (0.2239 V with doubled wires) against the 0.3 V that the tail-less CML
stages need, with the data inputs held as in the clock transmitter. The 24-fin
data pair needed about 0.57 V of VGS for its current, which left the on clock
FET at 0.095 V of VDS, deep in triode, and the off clock FET still drew about
0.1 mA at the low clock level, which held the high level 54 mV below VDD. With
doubled wires, wider clock FETs made it worse (0.2155 V at 64 fins, 0.1747 V
at 96), as did SLVT clock FETs (0.1624 V) and LVT data pairs (0.1966 V),
because each raised the off side's current or the pair's VGS. A 40 fF coupling
capacitor gave 0.2341 V. Larger loads alone reached 0.2995 V at 750 ohm, with
the output common mode down to 0.395 V.

The data pairs went to 40 fins, the clock FETs to 32 fins and the loads to
650 ohm. The on clock FET now keeps 0.15 V of VDS, and the deck gives
0.3338 V at ss_hot with doubled wires, at less current than before (all runs
of the selector deck outside CI on branch selector, schematic).

3.17 Reference below mid-swing at the mid-eye aggressor phase
-------------------------------------------------------------
At ss_hot with the aggressors at 0.5 UI, the transistor lane carrying the
model's aggressor bits had an eye height of about 91 mV, and with the
reference moved by the samplers' 3-sigma offset (27.35 mV) it made 2 errors in
140 bits. Three causes added up. The bench reference sat at 0.75 VDD, 16 mV
below the true mid-swing, because the driver's pull-down and the channel's DC
resistance lifted the low level to 0.367 V. That lift also cut the receive
swing to 298 mV. The samplers' offset was 19.5 to 29.9 mV against the 15 mV
budget, and the 1 kohm and 1 pF reference moved by 3.5 mV of kickback.

The reference is now the measured mid-swing at the corner behind one lane's
share of the die's reference network, the driver's impedance code returns the
low level to VDD/2 at tt and the slow corners (section 5), and the sampler's
master is cmlmaster (note 3.13). In the lane at ss_hot (four runs outside CI
at a74ba4a, schematic, 140 bits each) every run had 0 errors, the eye height
with the aggressors at 0.5 UI was 136.24 mV (184.62 mV with doubled wires),
the reference was 0.4973 V and its kickback at most 0.148 mV. The model bench
gave a 3-sigma offset of 9.1 to 11.2 mV at every corner and wire scale.

4. Benches and model
====================

4.1 Code table read too early after a code change
-------------------------------------------------
Switch devices driven by one-fin decoder gates take up to about 80 ps to turn
a unit fully on, so reading the edge 40 ps after a code change under-read the
delay by 0.3 to 0.6 ps at ss_cold and showed a false step of -0.32 ps at
ss_hot. The code table now reads the edge 100 ps after the change. The clock
benches have since driven the thermometer lines directly (note 2.9), with
10 ps edges.

4.2 Training failed in word alignment at ss_hot
-----------------------------------------------
With the aggressors at 0 UI at ss_hot, the training on the model ended in
FAIL with cause align, so the lane bench got no code and exited 1. At ss_hot
one lane's whole eye passed only 7 codes, below the search's minimum width of
8, so the search took its other run, cut off at code 63, and placed the code
at that run's first code, on the edge of the next eye. The minimum width went
to 4 and a cut-off eye's code is now clamped no nearer the gap than the middle
of its visible run. The logic bench's case training_slow keeps that training.

4.3 Code table falls at ss_hot in the whole sign-off run
--------------------------------------------------------
The model's code table holds each code for three periods. On the first chain
it read the delay falling from code 56 (90.72 ps) to code 57 (90.40 ps) at
ss_hot, because the clock's common mode still rang after each code change
(note 3.8), so the model stopped on its assertion that the delay grows with
the code and every lane and model run at ss_hot gave no figure. The deskew
bench had to hold each code for ten periods. With the limiting chain the
three-period table is monotonic at every corner, and the deskew bench now
reads the same table as the model.

4.4 Margin at tt and ss_cold from the UI register
-------------------------------------------------
The whole sign-off run gave the model's margin as 0.0997 UI at tt and 0.1988
UI at ss_cold. At tt lane 1 (skew 34.9 ps) passed codes 0 to 31 and 42 to 63,
so its eye was cut off, and the search placed it 28 codes (half of UI_CODES,
then 56) below the gap's centre at code 36.5, on code 8. Its even sampler sat
2.0 ps inside the bathtub's left edge. Neither change of note 4.2 moved it.
The search from before that mend also gives code 8 on this sweep, and the
present search gives code 12 on the older tt parameter file, whose gap lay at
codes 36 to 45. The cause was the clock path's code table. Its steps below
the gap are about 1.0 ps at tt, so the 28 codes spanned 27.3 ps instead of
half a UI (20 ps), and the best code for the lane was 16. At ss_cold lane 16
was placed 28 codes above its gap, on code 54, 25.8 ps from the gap's centre.
One register value cannot fit both ends of a table whose steps fall from 1.25
to 0.5 ps along the range, and 56 had been set from the mean steps at tt and
ff_hot. The reset value of UI_CODES went to 48, which balances the margin at
tt, ss_cold and ff_hot. The model bench, run alone at each corner, then gave
0.3032 UI at tt (lane 1 on code 12), 0.3442 UI at ss_cold (lane 16 on code
50), 0.3978 UI at ff_hot and 0.3620 UI at ff_cold, and 0.3300, 0.2992, 0.3026
and 0.3650 UI with doubled wires. The longer deskew range of the
architecture, section 6, is still what would remove this error.

4.5 Simulator limits
--------------------
Icarus 13 ran the model's word path at 20 to 50 s a simulated microsecond, so
the logic bench's cases run in Verilator and only the reset test, which needs
four-state values, runs in Icarus. Icarus matched string case items wrongly,
so case names are mapped to an enum. Verilator's $sscanf returns -1 where
Icarus returns the count so far, so the model reads its files with its own
tokenizer.

4.6 Margin at the slow corners on the limiting chain
----------------------------------------------------
On the limiting chain the model's margin with UI_CODES at 48 fell to 0.1320
UI at ss_hot (lane 3 on code 8) and 0.1235 UI at ss_cold (lane 8), while tt,
ff_hot and ff_cold kept 0.3523, 0.3244 and 0.3737 UI (models of the lane runs
of one spec run, schematic). Both worst lanes were cut-off eyes placed 24
codes from their gap, and the new table's steps near the ends of the range
differ from the first chain's. The training and margin were run again on the
same parameter files with the reset value set to each of 40 to 52, giving the
margins in UI below.

========= ======== ======== ======== ======== ======== ==================
UI_CODES  tt       ss_hot   ss_cold  ff_hot   ff_cold  ss_hot, wires 2x
========= ======== ======== ======== ======== ======== ==================
40        0.3475   0.1566   0.3537   0.1846   0.2300   0.1385
42        0.3475   0.1887   0.2974   0.2197   0.2670   0.1784
44        0.3816   0.2238   0.2400   0.2558   0.3029   0.2154
46        0.3985   0.1930   0.1844   0.2908   0.3375   0.2446
48        0.3523   0.1320   0.1235   0.3244   0.3737   0.2775
52        0.2538   0.0488   0.0292   0.3868   0.4337   0.3435
========= ======== ======== ======== ======== ======== ==================

Only 44 keeps every corner above 0.20 UI, and the reset value went to 44.
The slow corners want fewer codes a UI and the fast corners more, so the one
register leaves about 0.02 UI of room at ss_hot. Lane 0's trained code moved
only at the fast corners (11 to 13 at ff_hot, 12 to 14 at ff_cold). The logic
bench's listed misses were rebuilt for the new value (103 to 59, all
centring checks, 0 failures).

4.7 Channel bench without an operating point under the termination fault
-------------------------------------------------------------------------
The whole CI run at ad5b145 met every row but the flow's, and its faults
check failed. Under the planted fault rxterm_100ohm the model's channel bench
found no operating point at ff_cold ("Timestep too small; initial timepoint:
trouble with node ibiastx"), so the margin row had no figure there and the
faults check saw an error, not a catch, though the margin fell to 0.1123 UI
at ss_hot, 0.1171 UI at ff_hot and 0.1913 UI at ss_cold. Every node of the
failed deck read NaN after the first Newton pass, and gmin stepping, source
stepping and the transient operating point all failed from there.

The 15 channel decks of that run (ten clean, five under the fault) were run
again by hand with a shunt on every node, and each value failed some deck:
300 Mohm, 1 Gohm and 10 Gohm the clean deck at ss_cold, 100 Gohm passed all
15 but with singular-matrix warnings at ss_hot, on which the block benches
stop, 300 Gohm the clean decks at ss_cold and 1 Tohm the fault decks at
ff_cold and ss_cold. A transient operating point (optran, 1 ps steps over
3 ns) solved the fault deck but settled the transmitter of every clean deck
with its pad stuck at VDD, the trap of note 2.7. More iterations (itl1 500
and 1000, 200 gmin and source steps), noopiter, gmin 1e-14 and KLU each
failed the fault deck at ff_cold again.

A .nodeset of 0.40 V on the four bias nodes (each biasgen's diode node and
vcm, about 0.42 V at tt) then found the operating point of all 15 decks, and
every waveform of the ten clean decks matched that CI run's within 2.4 uV.
Under the fault the model bench at ff_cold ran to its end with a margin of
0.1707 UI (0.1164 UI with doubled wires), a catch (spot run on a patched copy,
schematic). The nodeset did not last: with the drawn sheets, whose netlists
order the same devices differently, and the wires between the cells, the
ff_cold decks failed again (a singular matrix at the clock receiver's gate,
then NaN on every node). A 1 Tohm shunt saved the clean decks but not the
fault deck, and taking the victim's selector out of the fault deck let gmin
stepping finish, so the deck sits on a knife edge rather than holding a
node without a DC path.

The channel bench now keeps the nodeset and adds a transient operating point
over 400 ns in 200 ps steps (optran), with gmin and source stepping left out:
Newton starts from the nodeset, and where it fails the transient operating
point takes over. Unlike the 3 ns one of note 2.7, 400 ns lets biasgen's
10 pF filter charge. All 15 decks on the drawn netlists (ten clean at five
corners and two wire scales, five under the fault) ran to their ends with
both, and where the plain operating point converged the waveforms matched
within 37 uV. The fault deck at ff_cold gave the same receive swing as
before (0.244 to 0.731 V). Neither alone served: the transient operating
point without the nodeset failed the lane's own model decks at tt, ss_cold
and ff_cold ("Timestep too small" at ibiastx), and all three ran with both.
Each deck costs about 65 to 75 CPU seconds.

4.8 KLU stopped the lane at tt on the drawn multiplexer
--------------------------------------------------------
With the drawn txmux8, the lane's placement transient at tt stopped at
539 ps ("Timestep too small ... trouble with node xdrv_tpho0...") after
626 CPU seconds, against about 113 s for the whole 1.68 ns before. The drawn
cell is the same circuit: its flattened netlist matches the former one device
by device, and the two cells alone gave the same outputs within 19 nV over
5 ns of 8:1 multiplexing at tt. Only the order of the devices, and with it
KLU's pivoting, differs. Flattening the drawn cell in its own order failed
the same way, and the former cell in the same deck ran to its end. Gear
integration, a 1 Gohm shunt and a tighter reltol each failed with KLU. The
default sparse solver ran the same deck to its end in 129 CPU seconds, so
the lane deck no longer asks for KLU.

4.9 Group draws on latch copies that no sampler instances
---------------------------------------------------------
The first offset run by device group drew on the renamed latches of the
offset deck (cmllatch_master0 and the like), and every sampler read the same
-1.0 mV at ff_hot. mismatch.py copies each latch again for its instance
(cmllatch_master0__cmlsamp0__Xmaster), and only those copies are instanced,
so the draws had no effect. The group filter now picks the instanced copies
alone, and a test checks it on both names. The whole-deck draw was never
affected, because it draws on every device of the deck.

4.10 Singular matrix in the sampler decks at ff_cold
-----------------------------------------------------
With biasgen's replica branch the offset deck at ff_cold with doubled wires
stopped on "singular matrix" at a master's clock gate before gmin stepping
found the operating point, and the model's block benches count that message
as an abort. The aperture, latch and offset decks now start Newton at
0.40 V on ibias, vcm, vlatch and the replica's diode node, as the channel
bench does for its bias nodes, and the deck ran to its end. The offset at
ss_hot with doubled wires came out the same with the nodeset as without,
10.67 mV (runs outside CI on branch sampler, schematic).

4.11 Margin with doubled wires at ff_hot follows the aggressor shift
--------------------------------------------------------------------
With the resized selector (note 3.16), the model bench at ff_hot with doubled
wires gave a margin of 0.1593 UI against 0.2484 UI before, although the
model's eye widened from 0.7987 to 0.8068 UI. The eye search named 95 as the
width-worst aggressor shift instead of 35. With shift 95, the training put
lanes 1 and 16 (drawn skews 34.9 and 34.3 ps) both on code 53 instead of codes
10 and 11, which places their sampling instants 7.1 to 7.7 ps before the
bathtub's centre instead of about 3.5 ps after it. The training and margin run
alone on the former parameter file with only the shift set to 95 gave 0.1858
UI (lane 1 on code 53), and on the new file with the shift set to 35 gave
0.2392 UI, so the shift, not the selector's own timing, decides the row. Three
other selector sizings that reach 0.3 V at ss_hot all gave shift 95 and 0.1573
to 0.1608 UI (data pair, clock FET and load of 40 fins, 32 fins and 600 ohm,
of 48 fins, 32 fins and 550 ohm, and of 36 fins, 48 fins and 550 ohm). All
runs were made outside CI on branch selector, on the schematic. Which eye the
training takes for lanes with a skew of about 0.87 UI, this one or the next,
is the open point.

With the larger sampler master, the calibrated driver and the reference at
the measured mid-swing beside the selector, the model bench at ff_hot with
doubled wires picked shift 51 and gave 0.2835 UI (model bench at every corner
on both wire scales, outside CI at a74ba4a, some runs with the deck writer
of 03f4291, which writes the same decks, schematic). The training's choice
of eye for such lanes is not changed, so the row can move again with the
shift.

4.12 Aggressors a whole delay off the model's shifts
----------------------------------------------------
The lane bench started its aggressors' PRBS7 patterns at bit s within a UI of
the victim's launch and lined up only the fraction of a UI with the victim's
edges at the transmit pad. The victim's bit 0 reaches the pad 18.3 to 19.5 UI
after its launch (the lane datasheet, section 2.1), so each aggressor ran
about 19 bits ahead of the shift that the model chose (90 ran as about 109),
and its pattern ended about 20 UI before the lane transient did. The fraction
came from the placement transient with the bench clocks unshifted. At ss_hot
with doubled wires the victim's edges there follow the multiplexer rather than
the clock, and the fraction was about 0.3 UI off the lane transient's in two
earlier lane runs outside CI. The bench now measures the whole delay from the
pad's bits, takes the fraction from the forwarded clock's pads, generates the
aggressors to the end of the transient and checks the delay again in the lane
transient.

4.13 Training on other aggressor bits than the margin judged
-------------------------------------------------------------
The lane model in the logic bench gave its aggressors PRBS7 counted from the
first word after reset, while the victim's PRBS7 starts when the transmit die
enters its PRBS state, so during training the aggressors ran at an offset to
the victim that had nothing to do with the shift pair that the eye and margin
runs judged. Each aggressor now carries the lane's own bits from 127 - s bits
back (test_model.py test_lane_aggressors_carry_the_bit_shift_ahead). The
trained codes moved, and 15 centring checks of the logic bench that passed
before failed by 0.06 to 0.51 ps over the 1.5 ps budget, while 44 listed misses
passed (logic bench at tt, run outside CI on the model branch of this change).
The 15 were listed misses until the centring check took the eye through the
aperture split and the code table's bend (R21), after which no centring check
of the bench failed and the list was emptied.

4.14 Package task called with its scope in Icarus
-------------------------------------------------
The margin package's run task was called as cerd2d_margin_pkg::run_from_plusargs()
from the link bench and margin_top, which Verilator accepts and Icarus 13
rejects as a malformed statement, so the logic bench's Icarus reset case
stopped. The task is now imported by name in both modules. Icarus then gives
the same eye figures as Verilator at ss_hot (0.7654 UI, shifts 92 and 92, both
bathtub-worst pairs) in 25.5 CPU seconds against 0.1.

4.15 Negative margin at the mid-eye aggressor phase
---------------------------------------------------
At ss_hot with the aggressors at 0.5 UI the model once gave -0.2642 UI while
the transistor lane at the same code carried PRBS7 with no error. The model
judged the samplers at plus and minus their 3-sigma offset, 27.35 mV then,
about a reference that sat 16 mV below the true mid-swing, and it trained the
logic with no offset. At the -3 sigma level the mid-eye crosstalk all but
closed the eye, which the lane, with no offset and at the same reference,
never saw (a lane run with the reference moved by the offset then made 2
errors in 140 bits). With the larger sampler master (offset 9.6 to 11.2 mV)
and the reference at the measured mid-swing, the same model with the old
training gives +0.4759 UI there (ss_hot parameter file of the whole CI run at
4c3ab2a, trained with no offset, run outside CI), and trained at each offset
sign +0.5607 and +0.4908 UI (model bench at ss_hot, run outside CI at fea601d).

4.16 Forwarded clock timed by one step
--------------------------------------
The channel bench timed the forwarded clock by the first crossing at its
receive pads after one step launched on both clock pads, as it times the
data. The lane's sampling phase at the trained code (lane_phase_ps) then lay
1.2 to 2.2 ps earlier than the model's at every lane run (1.17 ps at tt,
1.78 ps at ss_hot, 2.16 ps at ss_hot with doubled wires and the aggressors
at 0.5 UI, runs outside CI at cfbf8db), against the 2 ps of the model_phase
rows. In those runs the clock's receive pads crossed 2.2 ps earlier against
the data than the channel bench's step gave, while the path from the pads to
the sampler pins lay within 0.6 ps of the model's delay table. A running
12.5 GHz clock crosses a lossy line where its fundamental's phase puts it,
ahead of a step's middle. The clock lane's selectors in the channel bench now
hold their inputs apart, so the pads carry the running clock, and the skew is
read from its crossings after eight periods (clock_skew_ps at ss_hot -1.89 to
-4.37 ps, with doubled wires -2.42 to -6.00 ps).

4.17 A lane three words late reads as one word ahead
-----------------------------------------------------
In the first run of the three-failed repair cases, lanes 1 and 12 failed the
search and lane 8 arrived 72 bits late, and training ended in FAIL with cause
verify where the case expected align. The word count in the alignment word
has two bits, so a lane whose slip lands it three words behind the others
reads as one word ahead. Alignment then delays it a word and passes, and
verify finds it four words off and blames it alone, since the other lanes
agree with the reference. Whether a 72-bit lane lands two or three words
behind depends on where the other lanes' slip settled. The lane is still
blamed alone and repaired. The bench now accepts either cause for a failure
that a late lane completes (align_bench known answer +late_3=3, verify 00008).

4.18 Icarus stops on a string array in the link bench
-----------------------------------------------------
The repair cases first read their faults with a task holding a string array
initialised in its declaration and a queue. Verilator ran them, but vvp
stopped with a segmentation fault at the start of the reset case, which never
calls that task, so the logic bench failed. Each fault letter is now read by
one call of a task with a string argument.

4.19 Aggressors slower than the driver
-------------------------------------
The lane's aggressors were bench sources through 50 ohm with 12 ps linear
ramps, stated to have the driver's edge rate. At tt the SST driver's pad
rises at 49.2 mV/ps and the aggressor's pad at 25 to 32 mV/ps, so the
far-end crosstalk was about a fifth short of what a neighbouring driver
makes. A first smooth aggressor kept the ramp's peak slope at the source and
lowered the crosstalk peak by another 13 % (-16.28 against -18.78 mV at tt).
The channel bench now measures the driver's peak slope at its pad, finds the
tanh edge that gives an aggressor pad the same slope on a passive deck of
ten edges, and drives the aggressors with it in a deck of their own. The
first table of edges started at tau 1.5 ps, which at ff_cold gave 68.5 mV/ps
against the driver's 71.2, so it now starts at 0.5 ps, and the passive deck
is read on the channel decks' 1 ps grid, on which the driver's slope is read
too. The
lane bench takes that edge from its model run. The crosstalk peak at tt is
-23.36 mV and the least margin at ff_hot fell from 0.2913 to 0.2546 UI (from
0.2671 to 0.2400 UI with doubled wires), runs outside CI on the schematic at
the commit that made the change.

4.20 Held drivers without an operating point
--------------------------------------------
The aggressor deck first had a plain operating point, because it holds no
CML stage. At tt Newton met a singular matrix on the tie cell that held a
victim driver's input (gmin stepping then completed, but the bench counts
the message as an abort), and at ff_hot with doubled wires gmin stepping
failed on the held drivers' stacks. The held drivers' inputs now sit on
ground, and the deck takes the channel decks' transient operating point.

4.21 Icarus crash in the margin run
-----------------------------------
The margin run under Icarus stopped with signal 11 at the commit before the
bundle's crosstalk, where a task output was written straight into an element
of an automatic array (the bathtub edges of each offset side). The outputs
now go through scalars, and Icarus gives the same figures as Verilator.

4.22 Lane transient stopped at ff_cold
--------------------------------------
With the aggressors on the driver's edge, the ff_cold lane transient stopped
at 3.73 ns with the aggressors at 0 UI and at 1.85 ns with them at 0.5 UI
("Timestep too small", trouble with node ibiasrx), in a run outside CI and in
the whole CI run at fef0a82. The same stop had met an earlier bench with
every input smooth. Rerun by hand, the deck stopped at the same instant with
20 fF or 100 fF on the bias inputs, with itl4 at 40 or 100, with rshunt at
100 Mohm and with gmin at 1e-10 (the trouble node moved between ibiasrx,
vref, rpho0 and rphe0), and gear integration stopped later, at 5.65 ns.
trtol at 1 ran to the end with 13454 time points. A maximum step of 1.5 ps
ran both decks to the end with 7121 and 7246 time points, so the lane's
maximum step is now 1.5 ps at every corner, against 2 ps before.

5. Driver calibration
=====================

5.1 One operating point over every code was slow
------------------------------------------------
The first calibration deck held 32 copies of sstdrv, each with its own
channel and termination (16 codes, pulled low and pulled high), and solved
them in one operating point. At tt it took 43.8 CPU seconds, most of them in
gmin stepping, against 8.1 s for the whole deck now. The deck now holds one
copy pulled low and one pulled high, and its control section alters the four
code sources and runs one operating point a code. The chosen code and the
low level of every code were the same (code 6, low level 0.3501 V, run
outside CI on branch driver).

5.2 Matched low level at the fast corners cost the margin
---------------------------------------------------------
With the code chosen for a low level at VDD/2 at every corner, the model
bench at ff_hot took code 9 (pull-down 39.6 ohm) and gave margins of 0.2166
UI and, with doubled wires, 0.1414 UI (limit 0.20), against 0.2589 and
0.2484 UI with the fixed driver at 134f439. The eye at the reference grew
(0.8253 against 0.7987 UI with doubled wires), but the sampling phase of
every lane moved about 1 ps earlier (clock_skew_ps -2.20
against -1.25 ps), because the data's rising crossing of the 0.75 VDD
reference comes later once the low level falls, while the clock lane's
crossing is differential. The training kept most lanes' codes, so most lost
0.01 to 0.05 UI, and lane 1 (34.9 ps of skew) moved from code 10 (0.2851 UI)
to the next eye at code 53 (0.1414 UI).

Three targets were run at ff_hot with doubled wires, each on the schematic
and outside CI: the low level at VDD/2 on branch driver at 1bdd71a (code 9,
39.6 ohm), 0.1414 UI, and on copies of it with the target changed, a
reference of half the termination's kind and half precision resistor (code
4, 43.1 ohm), 0.1832 UI, and the line's 50 ohm less the channel (code 0, 47.1
ohm), 0.2512 UI (0.2617 UI at wire_scale 1). The code is now the weaker of
the VDD/2 code and the line's code. The fast corners keep the source as near
the line's impedance as the code allows (50.1 ohm at ff_hot, 45.0 ohm at
ff_cold, both at code 0), and their low level stays above VDD/2 (ff_hot
0.3976 V, ff_cold 0.3779 V, against 0.3675 V), while tt and the slow corners
are matched.

6. Logic cell count
===================

The figures of this section come from Yosys synthesis of the RTL, with no
placement.

6.1 Cell count too slow for the build
-------------------------------------
``make logic-cells`` took 41 to 54 s of wall time for both dies until the
alignment word gained the physical lane number. After that change the
receive die alone took 3 min 49 s of CPU, 89 % of it in abc, and mapped to
20,189 cells. The alignment vote counted each good lane into a counter
indexed by its own word count, which synthesis turned into a chain of 18
indexed adds. Each count is now a plain sum over the lanes of one compare, so
the receive die maps to 19,622 cells and both dies take 62 s of CPU (52 s of
wall time), and the target is part of ``make all`` again.

6.2 A block as top was not found
--------------------------------
A count of one block (synth -top deskew_search after reading every RTL file)
stopped with "Module `deskew_search' not found". read_slang elaborates only
the modules that nothing instantiates, so a block below a die top has no
module of its own name. The block counts of the logic datasheet, section 1.1,
were run with ``read_slang --top`` and the block's name.

6.3 Count of an unchanged top moved
-----------------------------------
The transmit top mapped to 7,498 cells with the RTL before the receive lanes
were reduced and to 7,444 after, although no file that it uses changed. The
script reads every RTL file, and abc's result follows Yosys' internal naming,
which the other files move. A change of about 1 % in a count is therefore no
design change. With ``read_slang --top`` the first logic gave 39,481 and 7,559
cells against 39,535 and 7,682, so the script keeps the reading of every file
that gave the recorded figures.

7. Routed logic
===============

The figures of this section come from the stock ORFS flow for asap7 (the
routed logic datasheet).

7.1 Detailed routing took most of an hour
-----------------------------------------
The first settings routed the receive die in 2,578 s of wall time on 3
threads (6,737 CPU s), and detailed routing alone took 1,801 s of it. Its
first pass left 6,519 violations, most of them at the cells' pins. One site
of padding between cells in detailed placement, a placement density of 0.45
and half the M2 capacity in global routing brought the receive die to 1,965
s on 3 threads (run 2 of the routed logic datasheet, section 4). Detailed
routing is still 77 to 87 % of the CPU time, and the budget stays missed
(flow-cpu in signoff/pending).

7.2 Input hold repair ran out of buffers
----------------------------------------
With the receive gearbox taking its lane word on the rising edge of
fwd_clk16 and a hold margin of 50 ps, the clock tree step of the whole CI run
at b527d30 stopped with RSZ-0060 (maximum buffer count reached) after 5,821
hold buffers, at -50.6 ps on a gearbox register fed from a lane_word pin.
The pin's input delay is counted from the clock at the port, while the
register sees the clock after the tree's insertion delay, so every one of
the 288 input registers needed about 100 ps of buffers. The gearbox now takes
the lane word on the falling edge, half a period after the demux launches it
(the logic datasheet, section 2), which needs no repair at the pins.

7.3 Two gaps found by the whole CI run at dd52042
-------------------------------------------------
The flow bench printed no bench_cpu_s, so CI's table of bench times stopped
on its run folders, and the planted fault centre_first_last no longer
applied, because its hunk in deskew_search.sv still read the chooser's
picked values as combinational logic after they were registered for timing
(the logic datasheet, section 14). The bench now prints its CPU, and the
patch takes the first and last passing codes through the picked registers.
