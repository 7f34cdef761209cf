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
