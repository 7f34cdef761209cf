..
   ----------------------------------------------------------------------------
   driver.rst  SST driver, its impedance code and calibration
   ----------------------------------------------------------------------------

=============================
cerd2d SST driver datasheet
=============================

1. Design
=========

The transmit driver (cells/sstdrv.sch) is a source-series-terminated
inverter. Three pre-driver inverters drive an output inverter whose drain
reaches the pad through a 25 ohm resistor. The line is terminated at the
receiver by 50 ohm to VDD (rxterm), so a high bit sits at VDD and a low bit
at VDD x (Rpd + Rch) / (Rpd + Rch + Rterm), where Rpd is the pull-down's
resistance including the 25 ohm and Rch is the channel's DC resistance.

The channel's DC resistance is 3.0 ohm (0.5 ohm/mm over 6 mm, twenty ladder
segments of 0.15 ohm in the channel netlist). The skin-effect sections are
inductors at DC, so they add nothing. The low level therefore sits at VDD/2
when the pull-down is the termination less 3 ohm, which is 47 ohm at typical
and follows the termination's spread (54.5 ohm at slow, 39.5 ohm at fast
corners, res_scale 1.15 and 0.85). The 25 ohm resistor tracks the
termination, while the FinFET does not, so the output stage is trimmed.

The pull-down is set to the weaker of two targets: the low level at VDD/2,
and the pull-down with the channel at the line's 50 ohm. At typical the two
agree. At the slow corners the termination is above 50 ohm, so VDD/2 sets
the code and the source stays above the line's impedance. At the fast
corners VDD/2 would take the source to 42.5 ohm, and the model's margin at
ff_hot with doubled wires then fell below its limit (design failure note
5.2), so the line's impedance sets the code there and the low level stays
10 to 30 mV above VDD/2. The eye height rows are held at the slow corners,
where the low level is matched.

The output stage is a base inverter and four binary segments in parallel with
it. The static code cal3..cal0 enables the segments. Each segment adds pull-down
and pull-up fins in a fixed ratio, so the one code sets both halves. The table
below gives the output devices.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Part
     - Pull-down fins
     - Pull-up fins
     - Reason
   * - base (N7n, N7p)
     - 220
     - 280
     - below the weakest need of any corner, 245 pull-down fins at ff_cold
   * - segment 0 (cal0)
     - 8
     - 14
     - one step moves the low level by about 3 mV
   * - segment 1 (cal1)
     - 16
     - 28
     - binary weight
   * - segment 2 (cal2)
     - 32
     - 56
     - binary weight
   * - segment 3 (cal3)
     - 64
     - 112
     - binary weight, range up to 340 pull-down fins (ss_hot needs 315)
   * - pre-driver stages 1, 2, 3
     - 8, 36, 60
     - 12, 40, 88
     - taper about 3.8, stage 2 doubled for the trim gates' 142 input fins

The pull-up's step of 14 fins follows the extra fins that the pull-up and the
pull-down each need between ff_cold and ss_hot for the same impedance (about
125 against 70). Each segment's pull-down device is driven by a NOR2 of
the second pre-driver stage and the inverted code bit, and its pull-up device
by a NAND2 of the same stage and the code bit. Both gates are sized at the
third stage's drive per output fin, with the series pair doubled, so an
enabled segment switches with the base inverter. A disabled segment holds
both of its devices off, and its gates still load the second stage, which was
doubled with the first for that load.

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - transmit supply
   * - a
     - input
     - CMOS data from cml2cmos, pad in phase with it
   * - pad
     - output
     - to the pad and the line
   * - cal0 .. cal3
     - input
     - static impedance code, binary, cal0 the least significant bit; held
       at the rails

Every driver of the transmit die shares one code: the data driver and both
pads of the forwarded clock (spice/slice.sp, port drvcal0 to drvcal3).

2. Calibration
==============

On the die the code is found at power-up in the way of a DRAM ZQ
calibration. A replica of the pull-down, scaled down by a fixed ratio with
its share of the series resistor and trimmed by the same code, pulls a node
against a resistor of the termination's kind tied to VDD, with the channel's
3 ohm added, both scaled by the same ratio. A comparator checks that node against VDD/2 from
a matched divider, and a successive-approximation register steps the code
until the replica's node crosses. A second pass against a precision resistor
(the line's 50 ohm less the channel, off the die or trimmed) gives the line's
code, and the weaker of the two codes is held in every driver of the die. The
termination sits on the other die, so the first reference tracks it only as
far as the two dies' resistors track each other. This replica, comparator
and register are not drawn yet.

The testbenches stand in for that loop with benches/drivercal.py. It runs one
ngspice deck at the corner: one copy of sstdrv pulls its pad low through the
channel netlist into rxterm, a second copy pulls high into the termination's
value to ground, and the control section sets each of the 16 codes in turn
with one operating point each. It takes the code whose receive low level lies
nearest VDD/2 and the code whose pull-down with the channel (the receive
pad's voltage over the line current) lies nearest 50 ohm, each the lower code
on a tie, and keeps the lower of the two. The search fails when a code has no
value, when a value is garbled or repeated, and when the low level or the
source resistance does not fall at every step of the code. The bench costs 8
to 14 CPU seconds.

The model bench runs the calibration before its channel bench and holds the
code on every driver of those decks (the victim, both clock pads and the
aggressors' own lines). The lane bench takes the code that its own model run
found at the same corner and holds it on the slice's drvcal lines, and the
transmitter block deck (benches/blocks/tx.sp) runs it before its transient.
Each holds the code lines with ideal level sources, as the lane holds the
deskew chain's thermometer lines. At tt the transmitter block deck took code 6
and passed 154 bits with no error (outside CI on branch driver at b955054).

3. Characteristics
==================

The table below gives the code, the impedances and the low level at the
receive pad at every corner. The pull-down is the pad's voltage over its
current with the pad low into the channel and rxterm, and the pull-up the drop
from VDD over the current with the pad high into the termination's value to
ground. Both are DC values from the calibration's operating points, on the
schematic, and hold at every wire scale since wire loads do not move a DC
level. The VDD/2 target is the termination less the channel's 3 ohm, and the
line's target is 47 ohm. Every figure is from benches/drivercal.py run alone
at each corner on the built cells at b955054, outside CI on branch driver.
The model bench printed the same code, impedances and low level at ss_hot and
ss_cold (at 1bdd71a, whose code was the VDD/2 code, the same as now at the
slow corners) and at ff_hot and ff_cold (at b955054).

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 16 12 10

   * - Corner
     - Code (VDD/2, line)
     - Pull-down (ohm)
     - Pull-up (ohm)
     - VDD/2 target (ohm)
     - Low level (V)
     - VDD/2 (V)
   * - tt
     - 6 (6, 6)
     - 47.03
     - 45.88
     - 47.0
     - 0.3501
     - 0.3500
   * - ss_hot
     - 12 (12, 15)
     - 54.61
     - 54.97
     - 54.5
     - 0.3328
     - 0.3325
   * - ss_cold
     - 5 (5, 15)
     - 54.84
     - 53.65
     - 54.5
     - 0.3335
     - 0.3325
   * - ff_hot
     - 0 (9, 0)
     - 47.09
     - 46.58
     - 39.5
     - 0.3976
     - 0.3675
   * - ff_cold
     - 0 (3, 0)
     - 41.97
     - 40.65
     - 39.5
     - 0.3779
     - 0.3675

At ss_hot and ss_cold the line's code is 15, the end of the range (pull-down
52.4 and 47.3 ohm), and the VDD/2 code is weaker, so the range is wide
enough. At ff_cold the line's code is 0, and the base alone is already below
47 ohm (42.0 ohm), so a smaller base would be needed to reach the line's
impedance there. The channel's DC resistance measured by the calibration is
3.000 ohm at every corner.

4. Effect on the eye
====================

The table below compares the model bench before the trimmed driver (a fixed
230-fin pull-down and 280-fin pull-up, at 134f439) and after it. Every figure
is from ``signoff sim signoff/cerd2d.toml model --corner CORNER`` on the
schematic at wire_scale 1, with wire_scale 2 in parentheses, run outside CI
on branch driver (after: at 1bdd71a at the slow corners, whose codes are the
same as now, and at b955054 at the fast corners; before: at 134f439, except
ff_cold, which is from the CI run at 40389e1).

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Figure
     - Corner
     - Before
     - After
   * - swing_mv
     - ss_hot
     - 295.41
     - 328.94
   * - model_eye_height_mv
     - ss_hot
     - 170.99 (169.31)
     - 204.75 (202.66)
   * - margin_ui
     - ss_hot
     - 0.2023 (0.2898)
     - 0.3153 (0.2775)
   * - swing_mv
     - ss_cold
     - 315.65
     - 328.27
   * - model_eye_height_mv
     - ss_cold
     - 190.56 (187.49)
     - 203.23 (201.42)
   * - margin_ui
     - ss_cold
     - 0.4005 (0.2568)
     - 0.3704 (0.2646)
   * - margin_ui
     - ff_hot
     - 0.2589 (0.2484)
     - 0.2617 (0.2512)
   * - margin_ui
     - ff_cold
     - 0.2939 (0.2684)
     - 0.2826 (0.2609)

The settled low level at the receive pad in the channel bench's transient
(low_mv) is 332.81 mV at ss_hot, 333.49 mV at ss_cold, 397.63 mV at ff_hot
and 377.89 mV at ff_cold, against 367 mV at ss_hot before. Every margin row
that was met before is met after. The margins move by -0.030 UI (ss_cold) to
+0.113 UI (ss_hot).

Under the planted fault rxterm_100ohm (the termination at 100 ohm, on a
patched copy) the calibration at ss_hot reaches no low level near VDD/2 and
keeps code 0. The low level falls to 246.71 mV, the eye width to 0.5455 UI,
and the model's margin at ss_hot to 0.0794 UI (wire_scale 1, schematic,
outside CI on branch driver at b955054), so the margin row still catches the
fault.

5. Energy
=========

The lane bench at tt (``signoff sim signoff/cerd2d.toml lane --corner tt``,
the row at aggressor_ui 0, schematic, wire_scale 1, outside CI on branch
driver at 35b49ac) took code 6 and gave the energy below against the CI run
at 40389e1 with the fixed driver. The run at aggressor_ui 0.5 was stopped
unfinished, and its rows hold no energy.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group (pJ/bit)
     - Before
     - After
     - Change
   * - energy_pj_bit (limit 1.2)
     - 0.9720
     - 0.9935
     - +0.0215
   * - transmitter
     - 0.1866
     - 0.1912
     - +0.0046
   * - receiver, with the data termination
     - 0.1622
     - 0.1670
     - +0.0048
   * - receive clock path
     - 0.6231
     - 0.6353
     - +0.0122
   * - of which the clock receiver, with the clock terminations
     - 0.2212
     - 0.2319
     - +0.0107
   * - clock transmitter, reported apart
     - 0.2597
     - 0.2788
     - +0.0191

The energy stays within its limit, and the stretch limit of 0.8 pJ/bit was
missed before and still is. The data line's current follows the low level
(0.3695 V before, 0.3501 V after at tt), and the clock pads' terminations,
which the clock receiver's group counts, draw more for the same reason. A
transient of the driver alone at tt, driven from a kit inverter with 127 bits
of PRBS7 into the channel and rxterm, splits the data driver's share: 0.0044
pJ/bit more in its own supply (the pre-driver's added gate load) and 0.0048
pJ/bit more in the termination (schematic, outside CI on branch driver). The
same lane run passed 142 bits with no error, with an eye of 0.7951 UI and
235.43 mV at the sampler input.

6. Simulation cost
==================

Each driver now holds 56 FinFETs against 8. The model's channel bench, with
five drivers, took 75 to 87 CPU seconds at ss_hot and ss_cold against 42 and
54 before, and the calibration added 6 to 14 CPU seconds to the model bench
and to the lane bench, which now takes the code from its model run instead. The lane's three drivers add 144 FinFETs to its deck,
and its two transients at tt took 828.7 CPU seconds against 621 in the spec
run of the lane datasheet (section 7), on a machine shared with other jobs in
both runs. The lane's CPU budget is already exceeded, so the trim segments'
share of it should be cut, for example with complementary code lines in place
of the four inverters, or with fewer segments once the code range is known.
