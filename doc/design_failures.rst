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

2.6 No operating point at -40 C (open)
--------------------------------------
In the whole sign-off run the placement transient at ss_cold and at ff_cold
failed its operating point after gmin and source stepping, with a singular
matrix reported at an internal node of a transmit multiplexer. The 1 Tohm
shunt of the lane deck gives too little conductance at -40 C, where the
block benches of the deskew chain needed 1 Gohm. The cold corners stay open
until the corners are closed.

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

3.6 Deskew range short at ff_cold (open)
----------------------------------------
The deskew block bench (benches/blocks/deskew.sp) gave a range of 38.7 ps at
ff_cold against the 40 ps
limit, with steps of at most 0.68 ps and no non-monotonic step. About 10 to
15 % more unit capacitance or load resistance should close it, and the swing
at ss_cold (0.38 V) must be checked again after that. A hand sizing deck also
showed the RVT stages' swing falling to about 0.1 V at code 63 at ss_hot,
where the pair's gain falls below one at the fixed bench current. Both stay
open until the deskew bench enters the sign-off with the corners.
