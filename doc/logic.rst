..
   ----------------------------------------------------------------------------
   logic.rst  Link logic of both dies and its bench
   ----------------------------------------------------------------------------

======================
cerd2d logic datasheet
======================

1. Design
=========

The link logic consists of two synthesisable SystemVerilog tops, cerd2d_tx on
the transmit die and cerd2d_rx on the receive die. They share the package
cerd2d_pkg, which holds the lane counts, the message, state and cause codes and
the functions of the repair map. Each die has 18 physical lanes beside the
forwarded clock lane. Physical lanes 0 to 15 carry the 16 logical data lanes
and lanes 16 and 17 are the spares, until a repair moves the logical lanes.

The logic works on 32-bit words at 781.25 MHz. A gearbox on every physical
lane exchanges 16-bit words at 1.5625 GHz with the 8:1 multiplexers on the
transmit die and the 1:8 demultiplexers on the receive die. Bit 0 of every
word is sent and received first.

The transmit die runs on its own word clock. The receive die's data path runs
on the forwarded clock divided by 16, so a frequency offset between the dies
moves no pointer in it (the design review, C1). The receive sequencer, its
time-outs, the register block and the sideband run on a free-running local
clock of 781.25 MHz, which also watches the forwarded clock. A dead or lost
clock lane therefore ends training with a cause in the status register even
though the data path has stopped (the design review, R7 and R11).

Every control flip-flop has an asynchronous reset, which is asserted at once
and released through a two-flop synchroniser in each clock domain. Registers
that only carry data (the receive gearboxes, the bit slip's word registers,
the aligned word, the steps of the alignment vote, the verify result, the
forwarded domain's copies of the lanes in use and the reference lane, the
chooser's picked registers, the repair step's registers and the checkers'
history) and registers that are set before every use (the search trackers, the
chooser's results and the checkers' window flags) have no reset, because a
flip-flop with asynchronous reset maps to three cells and one without reset to
one (section 1.1). The error counters have no reset either, because they are
held at zero while link up is low in the forwarded domain, and reset holds it
low there (section 7.1). The forwarded word domain of the receive die stays in
reset while its clock is absent, and every output register of both tops has its
own reset, so the outputs are defined from reset on. The forwarded 16-bit
domain holds no flip-flop with reset. The RTL contains no initial blocks.

Verilator 5.046 with ``--lint-only -Wall`` is clean on both tops. Its only
waivers are in the source with their reason (unused package constants,
reserved write-data bits and reserved sideband argument bits). Yosys 0.69
reads both tops with read_slang and synthesises them to generic cells, with
no liberty and no warning. ``make rtl-lint`` runs both tools on both tops.

1.1 Cell count
--------------

``make logic-cells`` maps both tops to the kit's asap7 cells and prints one
line a die, ``cells TOP COUNT``, which it also writes to build/logic/cells.txt.
It is part of ``make all`` and takes about a minute of CPU for both dies.
The two Yosys runs go at once. The script flow/cells.tcl reads every RTL file
with read_slang, synthesises the top flattened, maps the flip-flops with dfflibmap and the
logic with abc to the SS RVT liberty files of the flow's CORNER = WC (SEQ,
SIMPLE, INVBUF, AO and OA) with the platform's DONT_USE_CELLS, and ends with
opt_clean and stat. tools/cellcount.py unzips the liberty files into
build/lib, runs both tops and reads the totals. A missing liberty file, a
failed Yosys run, or a stat section that is missing, does not add up or lists
a cell that is not an asap7 cell fails the target and leaves no report.
tests/test_cellcount.py tests the reading and maps the two small tops of
tests/cases/cells_known.sv through the same script. Eight flip-flops without
reset with an XOR each give 16 cells, and eight flip-flops with asynchronous
reset give 24, because each maps to DFFASRHQNx1 with an inverter on its reset
and one on its output.

In this mapping a 2:1 mux takes two cells (AND2 and AO21), and one AO22 when
both polarities of its select come from registers, which is why the bit slip
holds its select inverted as well (section 10.2).

The table below gives the mapped counts of the present logic, from the
script with the die or the block as its top (``read_slang --top`` for a
block). All are synthesis figures, with no placement or routing. The first
logic mapped to 39,535 cells on the receive die and 7,682 on the transmit
die. Before the registers added for timing at 1.28 ns (section 14), the error
counters (section 7.1) and the restart count (section 6.1), the receive die
mapped to 19,622 cells and the transmit die to 7,444. The die counts below
were mapped in the build of the whole CI run at dd52042, and the block
counts on each change's own branch.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Top or block
     - asap7 cells
   * - cerd2d_rx
     - 22,538
   * - cerd2d_tx
     - 7,557
   * - deskew_search (18 trackers and the chooser)
     - 3,128
   * - rx_sequencer without deskew_search
     - 1,326
   * - rx_datapath
     - 14,324
   * - gearbox_rx, one lane
     - 64
   * - lane_align, one lane
     - 404
   * - prbs7_check, one lane
     - 96
   * - rx_registers
     - 515
   * - error_counters (18 counters and the handshake)
     - 1,695
   * - sideband
     - 346
   * - clock_monitor
     - 135

A change of about 1 % in a count is within the noise of the method, because
the script reads every RTL file and abc's result follows Yosys' internal
naming (the design failure notes, 6.3). The restart count (section 6.1)
added 32 cells to the sideband, 40 to rx_sequencer and 15 to the transmit
sequencer in these block counts. Of rx_datapath, 5,024 cells are
the alignment vote, the verify decision, the receive word interface and the
operation engine, and the rest are the 18 lanes.

2. Clocks and domains
=====================

The logic has five clock domains, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Domain
     - Clock
     - Contents
   * - transmit local
     - clk, 781.25 MHz
     - sideband, transmit sequencer, PRBS7 generator, alignment words, lane
       steering
   * - transmit 16-bit
     - clk16, 1.5625 GHz, edges aligned with clk
     - transmit gearboxes (32 to 16 bits)
   * - receive local
     - clk, 781.25 MHz, free running
     - clock monitor, sideband, receive sequencer, deskew search, registers,
       local side of the error count handshake
   * - receive forwarded /16
     - fwd_clk32
     - gearbox output, bit slip and word delay, PRBS7 checkers, error
       counters, operation engine, receive word interface
   * - receive forwarded /8
     - fwd_clk16
     - the receive gearboxes' lane words, taken on the falling edge, and
       the held words

The transmit gearbox takes each word on every other clk16 edge, whichever
phase its divider left reset in, so the path from clk is a full clk16 period.
The receive gearbox takes each 16-bit lane word on the falling edge of
fwd_clk16 and holds it for one more fwd_clk16 cycle, and every fwd_clk32 edge
takes the last two words, at either divider phase. The falling edge comes
half a period after the demux launches the word, so the clock tree's
insertion delay, up to about 300 ps, costs the input pins neither setup nor
hold. Taken on the rising edge, the lane words needed more hold buffers at
the fast corner than the flow may insert (RSZ-0060, the routed logic
datasheet, section 6). The word boundary this leaves is found later
by the bit slip (section 10). fwd_clk32 is fwd_clk16 divided by 2 from the
same source, so the transfer is register to register between two synchronous
clocks and is timed as such, with half a word clock (640 ps) for setup. No
input pin reaches a fwd_clk32 register. Hold on that transfer rests on the
skew between the two clocks, so the clock tree must balance the divider's
delay into fwd_clk32 against fwd_clk16 (section 14).

The receive sequencer starts each data path operation with a request toggle
into the forwarded domain, and the data path answers with a done toggle. Both
toggles cross through two-flop synchronisers. The operation code, the repair
map and the lane codes change only when an operation is issued and are held
while it is pending, so they cross without synchronisers. The link_up level
is synchronised into the forwarded domain. The error counts cross to the
local domain by a second request and answer handshake of the same kind
(section 7.1).

The forwarded domain also divides fwd_clk32 into a toggle that changes every
four of its cycles, which is the forwarded clock divided by 128. The clock
monitor synchronises that toggle into the local domain and counts its changes
over windows of 256 local cycles. A running clock gives about 64 changes a
window, and the clock counts as present from 32. A lost clock is therefore
seen within two windows (512 local cycles).

3. Ports
========

The transmit top has the ports below. Arrays are packed with the lane index
first.

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 14 42

   * - Port
     - Dir
     - Width
     - Domain
     - Description
   * - clk
     - in
     - 1
     -
     - transmit word clock, 781.25 MHz
   * - clk16
     - in
     - 1
     -
     - 1.5625 GHz, edges aligned with clk
   * - reset
     - in
     - 1
     - async
     - reset, active high
   * - tx_data
     - in
     - 16 x 32
     - clk
     - user words of the logical lanes
   * - tx_ready
     - out
     - 1
     - clk
     - link up, tx_data is being sent
   * - lane_word
     - out
     - 18 x 16
     - clk16
     - words to the 8:1 multiplexers of each physical lane, bit 0 first
   * - clock_lane_enable
     - out
     - 1
     - clk
     - forwarded clock on, from the release of reset
   * - sb_clock_out, sb_data_out
     - out
     - 1 each
     - clk
     - sideband to the receive die
   * - sb_clock_in, sb_data_in
     - in
     - 1 each
     - async
     - sideband from the receive die, synchronised inside
   * - state
     - out
     - 2
     - clk
     - transmit training state (section 5.3)
   * - timed_out
     - out
     - 1
     - clk
     - a training step timed out, cleared by the next PRBS message

The receive top has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 26 8 10 14 42

   * - Port
     - Dir
     - Width
     - Domain
     - Description
   * - clk
     - in
     - 1
     -
     - local clock, 781.25 MHz, free running
   * - reset
     - in
     - 1
     - async
     - reset, active high
   * - fwd_clk16, fwd_clk32
     - in
     - 1 each
     -
     - forwarded clock divided by 8 and by 16, edges aligned
   * - lane_word
     - in
     - 18 x 16
     - fwd_clk16
     - words from the 1:8 demultiplexers of each physical lane, bit 0 first
   * - lane_code
     - out
     - 18 x 6
     - clk
     - deskew codes, the sweep code during the search and the chosen codes
       after it, static while an operation is pending
   * - rx_data
     - out
     - 16 x 32
     - fwd_clk32
     - received user words of the logical lanes
   * - rx_valid
     - out
     - 1
     - fwd_clk32
     - rx_data is valid (link up)
   * - sb_clock_out, sb_data_out
     - out
     - 1 each
     - clk
     - sideband to the transmit die
   * - sb_clock_in, sb_data_in
     - in
     - 1 each
     - async
     - sideband from the transmit die, synchronised inside
   * - reg_address
     - in
     - 4
     - clk
     - register word address
   * - reg_write, reg_write_data
     - in
     - 1, 32
     - clk
     - register write strobe and data
   * - reg_read_data
     - out
     - 32
     - clk
     - register read data, registered one cycle after the address
   * - link_up
     - out
     - 1
     - clk
     - training reached link up
   * - training_failed
     - out
     - 1
     - clk
     - training ended in FAILED

4. Registers
============

The receive die's registers are 32-bit words on the local clock, addressed by
word. Bits not listed read 0, and address 15 reads 0. The table below gives
the map.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 68

   * - Addr
     - Name
     - Access
     - Bits
   * - 0
     - CONTROL
     - rw
     - [0] train enable (reset 1), [1] restart (write 1, self-clearing, reads 0)
   * - 1
     - STATUS
     - ro
     - [3:0] state, [7:4] cause, [8] link up, [9] failed, [14:10] number of
       failed lanes, [17:16] transmit die state from its last acknowledgement
   * - 2
     - REPAIR
     - ro
     - [4:0] lane A, [5] A valid, [12:8] lane B, [13] B valid (A below B)
   * - 3
     - LANE_FAIL
     - ro
     - [17:0] lanes with no run of at least MIN_WIDTH passing codes, or lanes
       that failed alignment or verify
   * - 4
     - UI_CODES
     - rw
     - [6:0] one UI in deskew codes, reset 44 (section 8)
   * - 5
     - MIN_WIDTH
     - rw
     - [5:0] narrowest passing run that the search keeps, reset 4 (section 8)
   * - 6
     - TIMEOUT
     - rw
     - [15:0] local cycles allowed for every wait, reset 2048 (2.6 us)
   * - 7
     - CLOCK
     - ro
     - [8:0] toggle changes in the last monitor window, [16] clock present
   * - 8 to 12
     - CODES0 to CODES4
     - ro
     - deskew code of lane 4n + k in bits [8k+5:8k] of CODESn
   * - 13
     - ERROR_LANE
     - rw
     - [4:0] physical lane whose error count ERRORS shows, reset 0
       (section 7.1)
   * - 14
     - ERRORS
     - ro
     - [15:0] errored words of that lane in link up, saturating at 65535,
       [20:16] the lane that the count belongs to, reset 0 (section 7.1)

5. Training sequence
====================

5.1 Normal operation
--------------------

Train enable is set at reset, so the receive die starts training by itself.
It first sends IDLE to the transmit die, then waits until the clock monitor
sees the forwarded clock. It asks the transmit die for PRBS7 on every lane
and sweeps the deskew codes of all lanes together through the 64 codes, with
one measure operation at each code. The search then chooses a code for every
lane, and the repair step maps up to two failed lanes onto the spares. The
map is sent to the transmit die, which then sends alignment words on the
lanes in use while the receive die aligns every lane to them. The transmit
die returns to PRBS7 for the verify operation at the trained codes, and a
last message puts both dies in link up. From then on the transmit die sends
user data and asserts tx_ready, and the receive die asserts rx_valid.

A lane that fails alignment or verify is blamed alone, and training returns
to the repair step with it added to the failed lanes. The new map is sent and
alignment and verify run again, so training makes at most two such returns
before it reaches link up or ends in FAILED (section 9).

Every step that the transmit die must follow waits for its acknowledgement on
the sideband. The search is itself the lock test at every code, so no pattern
lock comes before it (the design review, R2). In the logic bench at tt,
training took 2621 local cycles (3.4 us) from reset to link up with no failed
lane (case all_good, run of benches/logic.py on the merged logic). It took
2473 cycles before the restart count and the pipelining. The 20-bit frames of
the restart count added 80 cycles, and the registered repair and alignment
steps 68.

5.2 Receive states
------------------

Every wait is limited by the TIMEOUT register (reset 2048 local cycles),
counted from the start of the wait. The table below lists the receive
states with the event that moves each on and the cause that its time-out
sets.

.. list-table::
   :header-rows: 1
   :widths: 7 17 40 36

   * - Code
     - State
     - Leaves on
     - Time-out and cause
   * - 0
     - IDLE
     - IDLE sent to the transmit die, then train enable
     - none
   * - 1
     - CLOCK_CHECK
     - clock present
     - clock lost
   * - 2
     - START_PRBS
     - acknowledgement of PRBS
     - sideband
   * - 3
     - SEARCH
     - 64 measure operations done
     - data path, for each operation
   * - 4
     - REPAIR
     - the chooser's ready and two cycles for the map, then FAILED if more
       than two lanes have failed
     - none
   * - 5
     - SEND_MAP
     - acknowledgement of MAP
     - sideband
   * - 6
     - START_ALIGN
     - acknowledgement of ALIGN
     - sideband
   * - 7
     - ALIGN
     - alignment done, back to REPAIR if a lane in use fails
     - data path
   * - 8
     - START_VERIFY
     - acknowledgement of PRBS
     - sideband
   * - 9
     - VERIFY
     - verify done, back to REPAIR if a lane in use fails
     - data path
   * - 10
     - START_LINK
     - acknowledgement of LINK
     - sideband
   * - 11
     - LINK_UP
     - loss of the forwarded clock
     - none
   * - 12
     - FAILED
     - restart
     - none

In every state after CLOCK_CHECK, link up included, a lost forwarded clock
ends training in FAILED with cause clock lost. The data path stops with its
clock, so its operations are never waited for once the monitor has lost the
clock. On entering FAILED the receive die sends IDLE to the transmit die once.

A write of restart returns any state to IDLE, and IDLE sends IDLE to the
transmit die again before training can start, so a restart from link up
takes the transmit die out of link up too. The restart count of section 6.1
keeps an acknowledgement sent before the restart from completing a step
after it. Train enable is read only in IDLE,
so clearing it stops no training in progress but holds the die in IDLE after
the next restart.

The causes in STATUS are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - Cause
     - Name
     - Set when
   * - 0
     - none
     - training has not failed
   * - 1
     - clock lost
     - the clock monitor finds no forwarded clock within the time-out of
       CLOCK_CHECK, or loses it in a later state
   * - 2
     - sideband
     - a message is not acknowledged within the time-out
   * - 3
     - data path
     - a data path operation is not done within the time-out
   * - 4
     - lanes
     - more than two lanes have no kept run after the search
   * - 5
     - align
     - a lane blamed by alignment makes more than two failed lanes
   * - 6
     - verify
     - a lane blamed by verify makes more than two failed lanes

5.3 Transmit states
-------------------

The transmit die follows the messages through the four states below, shown on
its state output and, from its last acknowledgement, in STATUS.

.. list-table::
   :header-rows: 1
   :widths: 8 14 40 38

   * - Code
     - State
     - Physical lanes in use
     - Other physical lanes
   * - 0
     - IDLE
     - zeros
     - zeros
   * - 1
     - PRBS
     - PRBS7
     - PRBS7
   * - 2
     - ALIGN
     - alignment word
     - PRBS7
   * - 3
     - LINK_UP
     - user data of the logical lane that the map places there
     - zeros

In PRBS and ALIGN the transmit die returns to IDLE after 65536 of its cycles
with no message, clears its map and sets timed_out. An IDLE message also
returns it to IDLE with the map cleared. LINK_UP has no time-out.

6. Sideband
===========

Each direction of the sideband has one clock wire and one data wire. The
sideband clock is the local clock divided by 4 (195 MHz), and the data
changes as it falls. A frame is a start bit of 1, the 18 message bits from bit
0, and an idle bit of 0, so it lasts 80 local cycles (102 ns). The receiver
synchronises both wires to its own clock and samples the data at the
synchronised rising edge, so the dies need no common clock. The fields of a
message are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Bits
     - Field
     - Contents
   * - [17:16]
     - restart count
     - the receive die's restart count when the message was sent, echoed in
       the acknowledgement
   * - [15:12]
     - type
     - message type (table below)
   * - [11:0]
     - argument
     - the repair map, the fields of an acknowledgement, or 0

The messages are listed below. The transmit die acknowledges every message
except IDLE once it has taken the step, and the acknowledgement carries the
state that it has reached.

.. list-table::
   :header-rows: 1
   :widths: 7 10 16 67

   * - Type
     - Message
     - Direction
     - Argument and meaning
   * - 1
     - PRBS
     - receive to transmit
     - no argument. PRBS7 on every lane, for the search and for verify
   * - 2
     - MAP
     - receive to transmit
     - the repair map {B valid, lane B, A valid, lane A}
   * - 3
     - ALIGN
     - receive to transmit
     - no argument. Alignment words on the lanes in use
   * - 4
     - LINK
     - receive to transmit
     - no argument. User data on the lanes in use
   * - 5
     - ACK
     - transmit to receive
     - [3:0] type acknowledged, [5:4] transmit state. The restart count is
       that of the message acknowledged
   * - 6
     - IDLE
     - receive to transmit
     - no argument, not acknowledged. Sent on every restart and once on
       entering FAILED

6.1 Restart count
-----------------

A restart can be written while an acknowledgement is on its way back. The
receive die takes an acknowledgement only if its type is the one awaited and
its restart count equals the present count, so an acknowledgement sent before
a restart never completes a step after it (the design review, R35 and R54).
The transmit die drops an acknowledgement that it has not yet sent when IDLE
arrives. One toggle bit would not do, because IDLE is not acknowledged and the
first message after a restart can carry the stale acknowledgement's bit.

The count is reset to 0 and moves on by one at a restart, but only if a
PRBS, MAP, ALIGN or LINK message has gone out with the present count since it
last moved. Only those messages are acknowledged, so a count that has never
been sent cannot be stale. A count moved on at every restart would wrap after
four restarts in quick succession and could meet a stale acknowledgement
again. With the rule above, the count returns to a value only after messages
with the three other values have gone out, each behind its IDLE on the
forward wire. The transmit die has by then taken the first of those IDLEs and
sent or dropped every acknowledgement of the old value, and one sent arrives
within a frame, at least two frames before the count can wrap.

The sideband's time-outs keep their margin with the longer frame. The PRBS
message was acknowledged 160 local cycles after it was issued in the restart
cases at tt, against the TIMEOUT register's 2048, and a whole training from
reset to link up (2621 cycles) is far below the transmit die's time-out of
65536 cycles without a message.

7. PRBS7 and the checker
========================

The training pattern is PRBS7 (x^7 + x^6 + 1) from one parallel generator
of 32 bits a word on the transmit die, seeded with 7F. All lanes carry the
same word.

The checker of each receive lane predicts every bit from the received bits six
and seven back, so it locks to any phase of the sequence after seven bits. A
single flag records whether the window held an error or seven zeros, since an
operation reads only whether the window failed. PRBS7 never sends seven
zeros, so a lane stuck at 0, which predicts itself without error, fails on the
zeros (the design review, C3). In a word without errors every bit follows
from any seven, so seven zeros anywhere in it mean that its first seven bits
are zero, and only those are tested. A lane stuck at 1 fails on errors.

A measure operation waits five word clocks after its request reaches the
forwarded domain (a settle count of four, then the clear of the checkers) and
then counts eight words (256 bits, just over two PRBS7 periods). It reports
two word clocks after the last counted word, because the verify result that
shares the report is registered first (section 10). A code passes a lane
when its checker's flag stays clear.

7.1 Error counters
------------------

Each physical lane has a 16-bit error counter in the forwarded domain, which
counts errored words in link up. A word is errored when the lane's checker
finds a prediction error or seven zeros in it, the same test that fails a
window. The flag is registered in the data path for the lanes in use, so a
lane that carries no logical lane, which receives zeros in link up, is never
counted. The counters are held at zero while link_up, synchronised into the
forwarded domain, is low. Every training therefore starts them from zero,
and a restart from link up clears them. They count from link up on and stop
at 65535.

The checker predicts each bit from the bits six and seven back, so one bit
error fails three predictions within eight bits. It makes one errored word,
or two where those bits straddle a word boundary, and errors more than a
word apart give between one and two counts each.

In link up the lanes carry the user's words, and only PRBS7 follows the
checker's prediction. A count is therefore an error count only while the
user sends PRBS7 (x^7 + x^6 + 1, at any phase) on the logical lane, as in a
link test after training. Other user data makes nearly every word count,
and such errors cannot be seen by the receive die, because the user words
carry no redundancy.

The counts reach the register block through a handshaken snapshot, so only
one 16-bit count crosses the domains at a time. The local side sends a
request toggle together with the lane number from ERROR_LANE. The forwarded
side copies that lane's counter into a hold register and answers with a
toggle. Once the synchronised answer changes, the local side takes the hold
register into ERRORS, with the lane number in ERRORS[20:16], and sends the
next request at once. Both toggles cross through two-flop synchronisers.
The lane number is held while its request is pending, and the hold register
is written with the answer and stays still until the next request, so
neither needs a synchroniser. A lane number above 17 selects no counter and
reads 0.

Each side of a round trip takes two to three cycles of its own clock (two
synchroniser stages and the register that answers), so at equal clock rates
ERRORS is refreshed about every five local cycles. A new ERROR_LANE shows in
ERRORS within two round trips, and ERRORS[20:16] tells software when it has.
If the forwarded clock stops, no answer comes, and ERRORS keeps the last count
taken before the clock stopped.

The counter registers, the copy of the selected count and the hold register
carry no reset. The counters are cleared at every word clock while reset
holds the synchronised link_up low, and the hold register is read only
after it has been written. The toggles, the lane number and ERRORS have
asynchronous resets, so ERRORS reads 0 from reset whether the forwarded clock
runs or not. In the forwarded domain the only logic after the registered
error flag is each counter's increment and saturation test, and the copy
into the hold register is an 18-way selection on a lane number that is
still during the copy.

tests/test_logic.py runs error_counters alone in Icarus on the counter bench
(benches/logic/counter_bench.sv), which drives errored words on chosen lanes
at known periods and reads every lane's count back through the handshake,
with the local clock at 1.7 ns and at 0.6 ns against the 1.28 ns word clock.
The known answers are 1,000 and 10,000 counts, 65535 for 70,000 errored
words, 0 for the lanes without errors and for lane number 20, 0 when link_up
stays low, and 0 after link_up falls and rises again.

8. Deskew search
================

One search engine in the local domain steps the codes of all 18 lanes
together from 0 to 63. At each code a measure operation runs, and a tracker
for each lane records its runs of passing codes as they end. After the last
code one shared chooser sets the code of each lane in turn by the rules below
(the design review, R1 and C4). Section 8.1 describes the trackers and the
chooser.

1. A run narrower than MIN_WIDTH codes (reset 4) is not kept, so a short blip
   of passing codes in the crossings is never taken for an eye.
2. A run bounded by failing codes at both ends beats a run cut off at code 0
   or code 63. Among runs of the same kind the wider run wins, and between
   runs of equal width the one whose centre is nearer code 31.5 wins. On a
   further tie the lower run stays.
3. The code of a bounded run is floor((first + last) / 2).
4. If all 64 codes pass, the code is 31.
5. With no bounded run, the eye is placed half a UI (UI_CODES/2 codes) from
   the centre of the failing gap, on the side of the wider kept cut-off run
   (toward code 63 if both are equally wide). The result is clamped into that
   run, and no nearer the gap than the middle of the run.
6. A lane with no kept run has failed and goes to repair.

The centre of a cut-off run would sit near the cut, because the run's far
edge lies beyond the range. The failing gap, which holds the crossings, is
seen whole, and the eye centre lies half a UI from its centre. The gap is
taken between the runs that touch code 0 and code 63, whatever their width,
because a narrow run at an end of the range is the edge of the next eye. The
eye centre cannot lie nearer the gap than the middle of the part of the run
that is seen, so the code never sits on the eye's edge, even where the UI
register is short for the corner or the gap has been misjudged.

The minimum width must stay below the narrowest whole eye in codes at every
corner. At ss_hot with the aggressors at 0 UI the model's sweep passes only
7 to 10 codes for a whole eye, on a table with steps of up to 1.37 ps, while
the eyes at tt, ff_hot and ss_cold pass 31 to 51 codes. The reset value 4
keeps such an eye and still drops a blip of three codes, about 2 ps at the
fast corner (0.64 ps a code).

The UI in codes comes from the single register UI_CODES, whose reset value
serves at every corner. The logic never reads the model's code table, so the
error that one value makes shows in the bench's centring figures (section
11.3) and in the model's margin (the design review, R13).

The half UI of a cut-off eye is counted from the gap toward an end of the
range, and the clock path's steps are not even along the table, so a UI
below the gap spans fewer codes than the table's mean gives and a UI above it
more. The slow corners want fewer codes a UI and the fast corners more. The
reset value 44 is the one of 40 to 52 that keeps the model's margin above the
specification's 0.20 UI at all five corners, with the wires as drawn and
doubled (the model datasheet, section 10).

The search's answers on hand-made pass maps are tested in Icarus by
tests/test_logic.py, at minimum widths of 8 and 4, with UI_CODES at 47, 56 and
48 and at the reset values (44 and 4). The maps include two and three windows,
ties on either side of the middle, cut-off eyes on either side of the gap, a
narrow run at code 0, a run of exactly the minimum width and one a code short
of it, the ss_hot sweeps of lanes 4 and 8, the tt sweep of lane 1 and the
ss_cold sweep of lane 16 of the model bench's training, and cut-off runs whose
placement is clamped to their middle. With the reset values the tt sweep of
lane 1 (passing codes 0 to 31 and 42 to 63) gives code 14, 22 codes below the
gap, and the ss_cold sweep of lane 16 (0 to 21 and 31 to 63) gives code 48, 22
codes above it. The same file runs the search on 360 pass maps drawn from a
fixed seed (runs, blips, cut-off runs at both ends, ties, random noise, every
code passing and none passing), at 20 pairs of UI_CODES and MIN_WIDTH that
include the reset values, and compares every lane's code and result with a
plain Python statement of the rules above.

8.1 Trackers and chooser
------------------------

Each lane's tracker keeps its current run and its best run bounded at both
ends, in the registers of the table below. Only bounded runs compete for the
best run, because a bounded run beats every cut-off run and a cut-off eye is
placed from the two cut-off runs alone. The run that is still open after
code 63 is the one cut off there, and it needs no register of its own.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Register
     - Bits
     - Holds
   * - in_run
     - 1
     - the last code stepped passed
   * - run_start
     - 6
     - first code of the current run, moved past every failing code
   * - best_end, best_width
     - 6, 6
     - last code and width of the best bounded run, width 0 for none
   * - low_width
     - 6
     - width of the run from code 0, 0 for none

Between bounded runs of equal width the later one is nearer code 31.5
exactly when its first code and the best run's last code sum below 63, so the
tracker needs no adder for the tie. The registers carry no reset, because the
clear before every sweep sets them and the chooser reads them only after the
last code.

The chooser takes one lane a local cycle, from lane 0 to lane 17. The picked
lane's registers are first registered, and a cycle later its code and result
are shifted into the held outputs, so that the selection of the lane and the
arithmetic of the choice each have a local cycle of their own. Its output
ready is low from the clear until the last lane is held, 19 local cycles
after the last measure operation, and the REPAIR state waits for it. In the
first logic each tracker made the choice in its own combinational logic.
That RTL and the chooser before its pick was registered were run once in
Icarus on the same 3600 pass maps, from ten seeds of the generator of the
test above, and agreed on every lane's code and result. The registered pick
has been run on the hand-made and the 360 seeded maps of section 8 alone.

9. Lane repair
==============

A lane fails when its sweep holds no kept run, or when alignment or verify
blames it. The failed lanes are marked in LANE_FAIL, and the two lowest of
them enter the repair map as lane A and lane B, with A below B. The repair
step runs once the chooser has held every lane's code (section 8.1), and
again after every blame. More than two failed lanes end training in FAILED,
with cause lanes when the search left them and with the cause of the last
blame otherwise. LANE_FAIL then holds exactly the lanes at fault, and REPAIR
keeps the map last sent, the one that the transmit die applied (none when
the search left more than two failed lanes), because a map of two of the
failed lanes was never applied (the design review, R38).

The repair step takes two registered local cycles. The failed lanes are
registered first, and the map and the flag for more than two failed lanes
are registered from them a cycle later. Each lane is tested against an OR of
the failed lanes below it, not against a running count, so neither cycle
holds a path through all 18 lanes in turn. The REPAIR state waits for both
cycles once the chooser's ready is high.

Logical lane i is carried by physical lane i, moved up by one past lane A and
by one more past lane B, so the logical lanes fill the physical lanes in order
and skip the failed ones. Physical lanes that carry no logical lane, the
spares when no lane has failed, carry PRBS7 during alignment and zeros after
link up. The transmit die takes the map from the MAP message and steers each
logical lane onto its physical lane, and the receive word interface steers it
back (the design review, C2).

The table below gives where each kind of lane failure is caught.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Failure
     - Caught by
     - Why
   * - open or stuck at 1
     - search
     - every window holds checker errors
   * - stuck at 0
     - search
     - every window holds seven zeros in a row
   * - many bits late
     - alignment, or verify
     - its word count lies two words from the reference; three words late
       reads as one ahead, and verify finds its words four off
   * - sparse bit errors
     - verify
     - 128 words of verify hold an error where the search's 8-word windows
       mostly do not
   * - bit errors below verify's floor
     - error counter, in link up
     - verify passes most lanes with fewer than one errored word in 128
       (section 10), and the counter sees them while the user sends PRBS7
   * - two lanes crossed
     - alignment
     - the lane number in the alignment word is another lane's, or the lane
       receives PRBS7 from an unused lane

10. Word alignment and verify
=============================

A one-UI shift of the sampling phase swaps the even and odd samplers and
slips the word, and the gearbox pairs leave the word boundary where reset put
it. Every lane is therefore aligned to a known word at fixed latency before
the link is used (the architecture, section 6).

In ALIGN the transmit die sends on every physical lane in use the alignment
word below, bit 0 first.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Bits
     - Field
     - Value
   * - [24:0]
     - marker
     - 123FBD0
   * - [26:25]
     - word count
     - steps by one every word
   * - [31:27]
     - lane
     - the physical lane's number, 0 to 17

At every other slip the marker field of the repeating words differs from the
marker in at least nine bits, for every lane number and count. Each receive
lane selects 32 bits from its last two words and moves the selection by one
bit a word until the marker is in place, over at most 32 positions. The
operation lasts 40 words.

A lane in use is good when it found the marker and its lane field is its own
number. The word count that most good lanes hold is the reference. A lane
fails alignment when it is not good, when its count lies two words from the
reference, or when lanes lie both one word ahead and one word behind, in
which case the smaller of the two groups fails (the group ahead on a tie).
Lanes one word ahead of the rest are delayed by one word. The majority makes
a single late lane fail alone, whichever lane carries logical lane 0.

The verify operation runs on PRBS7 at the trained codes. After the same five
settling word clocks as a measure operation it counts 128 words. A lane in
use fails when its checker saw an error or seven zeros, or when its words
differ from those of the reference lane, the physical lane that carries
logical lane 0, which checks the word delays. Where more than eight lanes
without checker errors differ from the reference, the reference itself is
the lane at fault and fails alone. The lanes that differ are counted by an
adder tree, the result is registered, and the report waits one word for it.

Verify checks 128 words (4096 bits), and one errored word among them fails
the lane. For independent errors at r errored words a word, a lane passes
with a probability of (1 - r)^128, about exp(-128 r). A lane with fewer than
about one errored word in 128 (a bit error rate below about 2.4e-4) is
therefore likely to pass. At one errored word in 128 it passes with a
probability of 37 %, at one in 150 with 42 % and at one in 1,200 with 90 %.
Errors at a fixed period of more than 128 words can miss every verify
window, and in the design review's case (R36) lane 0 with one bit inverted
every 300 lane words reached link up with no failed lane. Below this floor a
lane is seen only by its error counter (section 7.1).

10.1 Vote steps
---------------

The vote over the 18 lanes is split into registered steps, one a word clock,
and runs on every word whatever the operation. The end of the alignment
operation, 40 words after its start, reads the failures and word delays from
the last step. The table below lists the steps.

.. list-table::
   :header-rows: 1
   :widths: 10 42 48

   * - Word
     - Registered
     - From
   * - 1
     - good flag and word count of each lane
     - the bit slip's output, its marker and lane fields and the lock flag
   * - 2
     - four vote counts (0 to 18 lanes each)
     - an adder tree over the good lanes holding each count
   * - 3
     - most common count, behind-group present, drop flags
     - every comparison between two counts at once, each count tried as
       the most common, then the one chosen
   * - end of SLIP
     - failures and word delays
     - each lane's offset from the most common count

Each lane's good flag and count are carried beside the vote through words 2
and 3, so that the last step compares results of the same word. The result
is therefore three words old at the end of SLIP. The slip moves one bit a
word over 32 positions, so a lane that locks at the last position is locked
33 word clocks after the operation starts, its result leaves the last step
at word 36, and the end of SLIP reads it at word 41. No multicycle path is
used, because every step reads data that changes every word.

10.2 Lane registers
-------------------

The bit slip of each lane selects its 32 bits from a 63-bit window of its
last two words in five stages of 16, 8, 4, 2 and 1 bits, largest first, so
that each stage passes only the bits that the later stages can still reach
(186 selected bits in all). The slip and the word delay are held in both
polarities, so that every selected bit maps to one AO22 cell instead of two
cells. The marker search reads the bit slip's output in the word that the
slip selects, so the slip, its select and the marker compare form a loop of
one word clock that no register can split without halving the slip rate.
The aligned word is registered in the lane after the word delay, so the
checker, the verify compare and the receive word interface start from a
register.

The registers of each receive lane are listed below with the reason for
their size. Only the slip and the delay flags carry a reset.

.. list-table::
   :header-rows: 1
   :widths: 26 8 14 52

   * - Register
     - Bits
     - Clock
     - Holds
   * - gearbox current
     - 16
     - fwd_clk16
     - the last lane word, registered before the transfer to fwd_clk32
   * - gearbox lower
     - 16
     - fwd_clk16
     - the lane word before it
   * - gearbox word
     - 32
     - fwd_clk32
     - the last two lane words
   * - previous
     - 32
     - fwd_clk32
     - the word before, since the slip reaches 31 bits into it
   * - delayed
     - 32
     - fwd_clk32
     - the slipped word one word back, the most that alignment delays a lane
   * - aligned word
     - 32
     - fwd_clk32
     - the slipped or the delayed word, for the checker, the verify compare
       and the word interface
   * - slip, slip_n
     - 5, 5
     - fwd_clk32
     - one of 32 positions, in both polarities
   * - delay, delay_n, searching, locked
     - 1 each
     - fwd_clk32
     - the word delay in both polarities and the marker search
   * - checker history
     - 7
     - fwd_clk32
     - the received bits that the prediction reaches back to
   * - checker failed
     - 1
     - fwd_clk32
     - whether the window held an error word or seven zeros
   * - word error
     - 1
     - fwd_clk32
     - the last word was errored and the lane is in use, for its error
       counter (section 7.1)

11. Logic bench
===============

11.1 Bench
----------

The logic bench (benches/logic/link_bench.sv, run by benches/logic.py) places
both dies around the real-number model of the lanes. Each of the 18 physical
lanes is one lane_channel instance of the model, clocked by the forwarded
clock divided by 8. It takes the transmit die's 16-bit words and the receive
die's deskew code and returns the sampler decisions of the model's eye at the
lane's skew and code. Between the model and the receive die a fault stage can
delay a lane by 72 bits or invert one bit of it every 100 lane words (50
words, 300 lane words in sparse_errors_counted), and two lanes can be crossed
before the model. The bench's forwarded clocks are gated copies of the
transmit clocks, so a case can stop them, and the sideband wires are crossed
between the dies. The register bus is driven by the bench, which reads the
status, the repair map, the failed lanes and the codes through it. The user
data is an invertible scramble of the word index keyed by lane, so every
received word is checked for order and for lane identity. In
sparse_errors_counted every logical lane carries one continuous PRBS7 sequence
instead, and the bench applies the checker's test to each received word with
its own code. The receive die's local clock period is 25 ppm longer than the
transmit word clock's in every case except ppm_100, where it is 100 ppm
longer.

The cases run in Verilator on the link bench that make builds (section 12.1)
and the reset test in Icarus, which keeps four-state values. The bench prints
failures (failed checks over all cases that are not listed misses), cases,
repair_cases, repair_failed, reset_unknown_bits and cpu_s. A case that fails
stays in and counts its failed checks. A failed check named in
tests/cases/logic_misses.txt is a listed miss, printed and counted apart from
failures. The list is empty.

The parameter files in tests/cases are the model bench's files at tt,
ss_hot, ss_cold and ff_hot with the aggressors at 0 UI and the samplers'
offset at -3 sigma, copied by tools/cases.py from the model bench's folders
of the whole CI run at bbace74.

11.2 Cases
----------

The table gives the cases other than repair cases, with their parameters and
what each must show. The skews are drawn from seed 1 unless the case sets
them. Every case that reaches link up also checks the centring of every lane
in use (section 11.3).

.. list-table::
   :header-rows: 1
   :widths: 20 26 54

   * - Case
     - Parameters
     - Expected
   * - reset (Icarus)
     - tt
     - no unknown output bit and no unknown bit at any register address
       after reset, forwarded clock absent and present
   * - all_good
     - tt
     - link up, 1500 words without error
   * - lane_open
     - tt, lane 5 open
     - link up, lane 5 repaired, the transmit die holds the same map
   * - three_lanes_failed
     - tt, lanes 2, 9 and 14 open
     - FAILED with cause lanes, LANE_FAIL = 04204, REPAIR holding the map
       that the transmit die applied (none), transmit die back in IDLE, a
       restart fails again
   * - clock_absent
     - tt, no forwarded clock
     - FAILED with cause clock lost within TIMEOUT + 512 cycles of reset
   * - clock_lost_search
     - tt, forwarded clock stopped at code 20 of the sweep
     - FAILED with cause clock lost within TIMEOUT
   * - sideband_cut
     - tt, transmit to receive data wire cut
     - FAILED with cause sideband, transmit die followed PRBS
   * - stuck_zero, stuck_one
     - tt, lane 3 stuck at 0, lane 11 stuck at 1
     - the lane repaired, link up
   * - skews_whole_ui
     - ff_hot, lane k skewed by k/18 UI
     - link up, some lane with no bounded run
   * - windows_two
     - tt, lane k skewed by k/18 UI
     - link up, some lane with two windows
   * - windows_three
     - ss_cold (the slow file with the longest range), lane k skewed by
       k/18 UI
     - link up, some lane with three windows
   * - closed_all, closed_six
     - tt, every lane or six lanes closed at code 0
     - link up
   * - ppm_100
     - tt, receive local clock 100 ppm slow
     - link up, 45000 words (58 us) without error
   * - seeds_typical, seeds_fast
     - tt and ff_hot, skews from seeds 1 to 40, one training each
     - link up, 200 words without error for every draw
   * - training_slow
     - ss_hot, lane 7 open
     - link up, 256 words without error
   * - restart_link_up
     - tt
     - a restart written in link up takes the transmit die to IDLE and
       tx_ready low, and training reaches link up again
   * - sparse_errors_counted
     - tt, PRBS7 user data, lane 0 with one bit inverted every 300 lane
       words for 4500 words of link up
     - link up with no failed lane, lane 0's ERRORS 0 before the first error
       and then equal to the errored words that the bench finds in lane 0's
       received words (one or two for each inverted bit), ERRORS 0 for the
       other 17 lanes, every other logical lane received without error
   * - restart_timings
     - tt, restart written 260 to 320 cycles after reset (61 timings) and
       0 to 60 cycles into START_VERIFY in steps of 10 (7 timings)
     - at every timing, link up with the codes of a reference training and
       200 words without error, one sweep of 64 codes, and the transmit die
       in PRBS at every sweep step
   * - restart_round_trip
     - tt, restart written as START_PRBS issues its message, and again
       1/10 to 10/10 of the PRBS round trip later (10 timings)
     - as restart_timings

Each restart case first trains once without a restart, which gives the
reference codes, and then resets both dies again for every timing. A cycle
count runs from the release of the bench's reset to the clock edge at which
the register block takes the write. Of the 61 restarts from reset, 59 are
written while START_PRBS waits for its acknowledgement. The PRBS round trip
of restart_round_trip is measured in its reference training (160 local
cycles with 20-bit frames, so the second restart comes 16 to 160 cycles
after the first).

The restart cases were run on the RTL before the restart count (at 0b062bb),
with 16-bit frames, a 144-cycle round trip and no count. All 68 timings of
restart_timings failed, and 5 of the 10 of restart_round_trip (the second
restart 14, 28, 43, 57 and 144 cycles after the first). A stale
acknowledgement of PRBS completed the new START_PRBS, three sweep steps ran
with the transmit die out of PRBS, and the codes of several lanes moved
(lane 1 to code 12 against 47 in the round-trip case). With the count, in the
run of benches/logic.py at 00ef36e, no timing of either case failed. Both
runs are of the RTL around the real-number model.

The repair cases run with separate transmit and receive instances and the
transmit die following each map over the sideband. Each checks the map in
the receive die's REPAIR register and in the transmit die, LANE_FAIL, and
300 words of user data without error after link up. Where the faults leave
more than two failed lanes, it checks FAILED with its cause, the transmit die
back in IDLE, and REPAIR against the map that the transmit die applied last,
which the bench takes from the transmit die while it trains, since IDLE
clears it. The expected outcome follows the rules of
section 9. The failure kinds rotate over the lanes (open, stuck at 0, stuck
at 1, 72 bits late, sparse errors), so every kind meets data lanes, spares
and lane 0. The groups are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Group
     - Cases
     - Faults
   * - single
     - 18
     - every physical lane, 16 data lanes and both spares
   * - pair
     - 44
     - the pairs {0, 15}, {0, 17}, {15, 16}, {16, 17}, {4, 5} and {8, 16},
       and 38 more drawn with seed 16 from the other 147 of the 153
   * - crossed
     - 5
     - lanes {4, 5}, {0, 1}, {15, 16}, {3, 17} and {16, 17} crossed; crossed
       spares that stay unused need no repair
   * - three failed
     - 3
     - lanes 2, 9 and 14 failing the search (cause lanes); lanes 1 and 12
       failing the search and lane 8 late; lanes 5 and 6 crossed and lane 10
       open (cause align, or verify for a late lane, section 10)

The results below come from the logic bench of the whole CI run at 1cd992c,
with the RTL around the real-number model, so no figure in this section
comes from transistors. It printed failures = 0,
listed_misses = 0, cases = 89, repair_cases = 70, repair_failed = 0 and
reset_unknown_bits = 0, so the rows logic_failures, logic_cases and
reset_unknown are met. Every case passed, every case that reached link up
received its data without error, and every repair case ended with the map,
failed lanes and outcome that section 9 gives. The ppm_100 case ran 45000
words at 100 ppm, where an 8-word FIFO on the local clock would have
overflowed or run empty after about 51 us (the design review, C1). The run
of benches/logic.py at 00ef36e, with the two restart cases added, printed
failures = 0, listed_misses = 0, cases = 91, repair_cases = 70,
repair_failed = 0 and reset_unknown_bits = 0.

The case sparse_errors_counted came after that run. In a run of
benches/logic.py on the RTL and bench of 1cf0d5c it passed, and the bench
printed failures = 0, listed_misses = 0, cases = 90, repair_cases = 70,
repair_failed = 0 and reset_unknown_bits = 0. Its 30 inverted bits gave 30
errored words in lane 0's received words, and lane 0's counter read 30. The
same bench on the RTL of 367616d, before the counters, failed the case with
18 failed checks, because ERRORS read 0 at every lane number (lane 0's count
0 against 30 words, and the lane field 0 for the other 17 lanes).

On the merged logic (the restart count, the error counters and the
registered vote and repair steps), benches/logic.py printed failures = 0,
listed_misses = 0, cases = 92, repair_cases = 70, repair_failed = 0 and
reset_unknown_bits = 0, and its reset case read all 16 register addresses.

11.3 Centring
-------------

The bench takes the model's eye as the samplers decide it: rising data is
decided aperture_split_ps after the clock's decision instant and falling data
that much before it, so each crossing of the reference moves by the split,
and the eye centre is the middle of the widest gap between the moved
crossings. In every case that reaches link up, each lane in use must have
passed at its code in the sweep, and the mean of the lane's even and odd
sampling instants must lie within an allowance of the eye centre nearest it.
The allowance is the 1.5 ps budget for deskew quantisation and centring (the
architecture, section 4), plus, for a lane with a bounded run, the bend of the
code table across that run (the delay at the run's middle less the mean of
its end codes' delays), and, for a lane with no bounded run, the error that
the UI register alone makes at that lane (the delay spanned by UI_CODES/2
codes from the gap centre, less half a UI, from the corner's table).

The same run gave the centring figures below. A headroom is the allowance
less the error, and every lane had some.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cases
     - Lanes with no bounded run
     - Largest error
     - Least headroom
   * - seeds_typical (tt, 40 draws of 16 lanes)
     - 236 of 640
     - 1.82 ps
     - 0.65 ps
   * - seeds_fast (ff_hot, 40 draws)
     - 428 of 640
     - 4.83 ps (cut-off eyes)
     - 1.05 ps
   * - windows_two (tt)
     - none
     - 1.51 ps
     - 0.91 ps
   * - windows_three (ss_cold)
     - none
     - 1.75 ps
     - 0.84 ps
   * - skews_whole_ui (ff_hot)
     - 12 of 16
     - 4.61 ps (cut-off eye)
     - 1.28 ps
   * - every other case at tt
     - none
     - 0.97 ps
     - 1.18 ps

At ff_hot the deskew range in its parameter file is 44.2 ps, just over one
UI, so most sweeps hold no bounded run and the code comes from the UI
register. The remedy that the architecture gives in section 6 is a longer
deskew range, one UI plus the passing window plus two steps.

11.4 Reset test
---------------

The reset test runs in Icarus, which keeps four-state values. It resets both
dies once with the forwarded clock absent and once with it running. After
each reset it counts the output bits of both tops that are neither 0 nor 1,
then reads every register address from 0 to REGISTERS - 1 (the package
constant, 13 now) and counts the read bits that are neither 0 nor 1. An
address that the register block decodes must be counted in REGISTERS, so
that the test reads it. The bench's reset rises from unknown 1 ps into the
run, so that every asynchronous reset sees an edge. The run at 00ef36e
counted 0 unknown bits.

A copy of the RTL with the failure cause in rx_sequencer left without reset
failed the test with 8 unknown register bits (STATUS[7:4] after each reset),
while the earlier test, which read only address 0, passed on the same copy
(the design review, R37). That patch was applied to a copy once and is not
kept in the project.

11.5 Planted fault
------------------

The logic's planted fault, tests/faults/centre_first_last.patch, makes the
chooser take the code of a lane with a bounded run midway between the first
and the last passing code of its sweep. In the faults check of the whole CI
run at 1cd992c it left the logic bench with failures = 1131 and
repair_failed = 67 of 70, against 0 without it, so the row logic_failures was
missed while the bench exited 0. The bench compiled its own link bench, since
the patched source no longer matched the digest. Lanes whose sweep holds two
windows took a code in the failing gap between them.

12. Training run for the model and lane benches
===============================================

The model and lane benches take their codes from benches/training.py.
run_training() trains both dies around the model with a parameter file, a
skew seed and one lane open so that one lane is repaired onto a spare. It
returns the status, the cause, the code of each physical lane, the 16 lanes in
use, the drawn skews and the number of failed checks of the bench, and it
writes codes.txt in its work folder. When asked it also writes the sweep trace,
with ``sweep lane code pass`` lines followed by ``chosen lane code in_use``
lines. The training case checks 256 words of user data after link up.

The model bench calls it with seed 1 and lane 7 open for the margin, and
once more with no lane open and once with the worst two-lane repair pattern
open at the phase and offset sign of least margin (the model datasheet). The
lane bench takes the code of model lane 0, which has no drawn skew, through
the model bench. The run uses the prebuilt Verilator bench (section 12.1)
unless ``simulator="icarus"`` is given.

12.1 Prebuilt bench
-------------------

make builds the link bench in Verilator once, as the target linkbench of
``make all``, into build/logic with the options of training.VERILATOR_OPTIONS.
It writes link_bench.digest beside the binary. A training run uses that binary
only when the digest equals the one computed from the present files, so the
check rests on content and holds in the copies that signoff makes for planted
faults, where file times cannot be trusted. A missing binary, a missing or
unreadable digest, a line of unknown form or any difference makes the run
compile its own bench in the work folder, at a cost of about 60 s of CPU. The
first line of training.log names the bench used and, for a compile, the
reason.

The digest holds the lines below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Contents
   * - ``verilator VERSION``
     - the answer of ``verilator --version``
   * - ``options OPTIONS``
     - the Verilator options of the build
   * - ``source SHA256 PATH``
     - one for each bench source in compile order, with its path from the
       project root
   * - ``binary SHA256 link_bench``
     - the binary built from them

make runs the build when a bench source or benches/training.py is newer than
the digest. If the digest still matches, the binary is kept and only the
digest's time is renewed. The build removes the old digest and binary before
it starts, so a failed or interrupted build leaves nothing that a run would
trust. Only the binary (0.9 MB) is kept of the 150 MB of objects, because
signoff copies the build folder for every planted fault.

13. CPU time
============

The runs below took the CPU times given.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Run
     - CPU
   * - benches/logic.py, whole, prebuilt Verilator bench (19 cases, 70
       repair cases and the reset test), whole CI run at 1cd992c
     - 157.7 s
   * - benches/logic.py, whole, prebuilt Verilator bench (21 cases, 70
       repair cases and the reset test), one run at 00ef36e
     - 102.9 s
   * - restart_timings alone (69 trainings), prebuilt Verilator bench
     - 25 s
   * - one repair case, prebuilt Verilator bench
     - 0.6 to 1.0 s
   * - make logic-cells, both tops
     - 62 s
   * - make linkbench, one compile of the link bench
     - 65 to 75 s
   * - tests/test_logic.py
     - 20 s

14. Timing at the slow corner
=============================

The receive die must close at 1.28 ns on its local and forwarded word clocks
at the slow corner (the design review, R34). The first logic voted the
alignment in the word that the bit slip delivered, 72 levels deep on Yosys'
generic netlist from a gearbox word to the operation's result. The present
logic registers each step of the vote and of the verify result (sections 10
and 10.1), the aligned word (section 10.2), the chooser's pick (section 8.1),
the repair map (section 9) and the receive gearbox's lane word (section 2).
The forwarded domain also registers its own copies of the lanes in use and
of the reference lane, refreshed every word, because the map is held while
an operation is pending. No multicycle or false path stands in for a
register.

14.1 Depth
----------

``synth -top cerd2d_rx -flatten`` with ``ltp -noff`` (Yosys 0.69, no liberty)
gives the depths in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Top
     - Levels
     - Deepest path
   * - cerd2d_rx, first logic
     - 72
     - gearbox word, bit slip, marker compare, vote, op_fail
   * - cerd2d_rx
     - 26
     - chooser's picked registers through the choice arithmetic to chosen
   * - rx_datapath
     - 22
     - mismatch flags through the differing count to the verify result

14.2 Unplaced timing
--------------------

The figures below come from one unplaced run on the present RTL. The top was
read and synthesised as in flow/cells.tcl, with abc given a 1280 ps target,
the kit's BUFx2 as driver and a 3.898 fF load so that it buffers and sizes,
and tie cells for constants, against the SS RVT liberty files of the platform's WC list (its default
threshold list holds RVT alone). OpenSTA 3.1.0 timed the netlist with ideal
clocks and no wires, under the constraints in the table below. The mapped
top held 23,960 cells in this run, more than the cell count of section 1.1
because of the buffers and sizing.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Constraint
     - Value
   * - clk, fwd_clk16
     - 1280 ps and 640 ps
   * - fwd_clk32
     - generated from fwd_clk16, divided by 2
   * - derate
     - 0.95 early, 1.05 late
   * - between clk and the forwarded clocks
     - max delay 1280 ps, no hold check
   * - reset, sb_clock_in, sb_data_in
     - false path
   * - other inputs and outputs
     - 20 % of their clock's period

The table below gives the least slack of each clock with its endpoint.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Check
     - Slack
     - Endpoint and path
   * - fwd_clk32 setup
     - +336.5 ps
     - a lane's slip, through the bit slip, marker compare and slip step
   * - clk setup
     - +353.0 ps
     - chosen, from the picked registers through the choice
   * - fwd_clk16 setup
     - +491.5 ps
     - gearbox lane word, from the lane_word input
   * - fwd_clk16 to fwd_clk32 setup
     - +514.7 ps
     - gearbox word, 640 ps after the launching fwd_clk16 edge
   * - fwd_clk16 to fwd_clk32 hold
     - +69.3 ps
     - gearbox word
   * - clk to fwd_clk32
     - +702.1 ps
     - receive word interface, steered by the map
   * - fwd_clk32 to clk
     - +646.2 ps
     - blamed lanes from op_fail
   * - hold, every clock
     - +63.1 ps
     - second stage of a synchroniser
   * - recovery
     - +991.7 ps
     - the buffered reset of the forwarded word domain

After those endpoints come the vote counts (+355.3 ps), the verify result
(+392.7 ps), the register read data (+412.5 ps), the trackers' best width
(+425.2 ps), the mismatch flags (+452.2 ps) and the lanes' good flags
(+456.1 ps). The repair map and the flag for more than two failed lanes,
which missed by 172 ps after placement in the first logic, have +586.7 ps and
+554.3 ps. The same run on the first logic gave -1128.5 ps on fwd_clk32 and
-228.4 ps on clk.

The bit slip's loop sets the forwarded domain's figure and cannot take a
register (section 10.2). The hold slack of the gearbox transfer is what the
clock tree may leave of fwd_clk32 arriving after fwd_clk16. These are
synthesis figures without placement or wires, so placement will take part of
each slack. This run was made with the gearbox taking the lane word on the
rising edge of fwd_clk16, before the change to the falling edge (section 2),
and was not repeated after it. The routed figures are the flow bench's (the
routed logic datasheet, section 6).
