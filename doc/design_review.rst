..
   ----------------------------------------------------------------------------
   design_review.rst  Review findings of the cerd2d plan and their tests
   ----------------------------------------------------------------------------

==========================
cerd2d design review table
==========================

1. Plan review
==============

The plan was reviewed once before design work against the specification and
the locked limits, and each finding came with a concrete failing case. Ten
findings came out of it, R1 to R10. The plan was changed for each and no limit
was eased.

The table below gives each finding with its failing case, severity, fix and the
test or run that covers it. The last column says whether that test exists in
the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists now
   * - R1
     - The deskew code spans more than one UI at tt and ss, so a sweep sees two
       passing windows and the centre of the first and last passing codes lies
       in the closed gap between them. A one-UI shift also swaps even and odd
       bits while the self-synchronising checker still passes.
     - fatal
     - Centre the longest run of passing codes, prefer a run bounded by failing
       codes, break ties toward the middle code, send a lane with no run to
       repair, and align words at fixed latency before verify.
     - Logic bench cases with two and three windows, windows cut off at code 0
       and at code 63, and a lane with no eye; the lane at ss_hot and ss_cold
       with the trained code.
     - yes
   * - R2
     - A pattern lock before the search fails for the lanes that reset into a
       closed phase, about 43 % of them, which is more than two spares.
     - fatal
     - The sequence is clock check, search, repair, word alignment and verify.
       Lock is required only in verify, at the trained code.
     - Logic bench cases with every lane, and with six lanes, starting in a
       closed phase.
     - yes
   * - R3
     - One loaded buffer adds at most a quarter period, and less when its swing
       must stay above 0.3 V at ss, so a single deskew stage cannot reach
       40 ps. A heavily loaded last stage also starves the tail-less latches of
       clock level.
     - fatal
     - About eight loaded CML stages share the 63 units, and one unloaded stage
       drives the samplers.
     - Deskew bench at every corner for the range and for the clock swing at
       the sampler pins over every code (the project's row deskew_swing).
     - yes
   * - R4
     - Three of the four planned faults could not be caught: crossed
       thermometer lines change nothing, a sampler load of R/10 crashes the
       bench, and dropping the slow corner only changes optimisation.
     - fatal
     - Plant dsk[0] and dsk[1] crossed at the input of the code decoder
       (dskdec), rxterm at 100 ohm, the centre taken from the first and last
       passing codes, and the derate left out of the flow's SDC. Block
       benches report finite worst values.
     - The sign-off faults check, each fault failing its row while its bench
       exits 0. The crossed code bits fail the decoder bench's row
       decoder_errors.
     - all four planted (flow_no_derate with the flow, the routed logic
       datasheet, section 8). In
       single runs on patched copies the crossed bits gave 32 lines off in
       the decoder bench at tt, the search fault 333 logic failures, and the
       termination fault a margin of 0.1123, 0.1913 and 0.1171 UI at
       ss_hot, ss_cold and ff_hot with UI_CODES 44. The faults check of
       the CI run at ad5b145 caught the crossed bits and the search fault,
       but the channel bench found no operating point at ff_cold under the
       termination fault (design failure note 4.7). With the channel bench's
       nodeset and transient operating point, the faults check of the whole
       CI run at 40389e1 caught all three: 32 decoder lines off at every
       corner, 333 logic failures, and a margin of 0.2240, 0.0602, 0.1559,
       0.0904 and 0.1246 UI at tt, ss_hot, ss_cold, ff_hot and ff_cold under
       the termination fault
   * - R5
     - Duty-cycle error grows with the deskew code, because the slope between
       loaded stages falls at code 63. Ten stages with 8-fin pairs give about
       4.8 ps at 3 sigma against the 2.0 ps limit.
     - serious
     - Budget the error stage by stage at code 63, AC-couple the clock stages
       so that offsets do not accumulate, and measure at codes 0, 32 and 63.
     - clkdcd at every corner at the three codes, worst printed.
     - yes (met at every corner, worst 0.736 ps at ss_cold)
   * - R6
     - ngspice can abort with exit code 0, and with no crossings an eye width
       reads as a full UI, so a cut-off or stuck lane run would print an open
       eye.
     - serious
     - The lane bench exits non-zero unless the transient reached its end, at
       least 127 bits were compared and every sent transition crossed the
       reference. The doubled-wire PRBS rows stand beside the eye rows.
     - tests/test_lanemeas.py (flat input, truncated and garbled waveform
       files, crossings at +-3 ps giving the UI less 6 ps) and the checks in
       benches/lane.py.
     - yes
   * - R7
     - With the sequencer on the forwarded clock, an open clock bump stops the
       time-outs and the status register, so training hangs without a cause.
     - serious
     - Sequencer, time-outs, registers and transmitter on a free-running local
       clock, and forwarded-clock edges counted in that domain.
     - Logic bench cases with the forwarded clock absent from reset and lost
       during the search, ending in FAIL with cause "clock lost".
     - yes
   * - R8
     - Sampler offset was missing from the timing budget and the model. A
       30 mV offset at 10.8 mV/ps takes 5.6 ps from the eye.
     - serious
     - The model takes the 3-sigma sampler offset from a seeded mismatch loop
       and computes the margin at plus and minus 3 sigma.
     - Model bench with the offset at +3 and -3 sigma.
     - yes
   * - R9
     - Aggressors aligned with the victim put their crosstalk on the crossings
       and leave the eye centre clean, so the eye height reads up to 40 mV
       optimistic.
     - serious
     - The aggressors are delayed by aggressor_ui, and the eye rows are held
       at 0 and 0.5 UI.
     - The lane bench aligns the aggressors to the victim's measured pad edges
       and delays them by aggressor_ui; a model sweep of the phase comes with
       the model.
     - yes
   * - R10
     - Benches share no results, so repeating the 64-code clock table in every
       lane and model run would take CI to about 270 CPU-minutes against 240.
     - serious
     - The code table is one transient stepping the code, the flow runs in the
       build, and every bench's CPU time is tabled from the first whole run.
     - The CPU table in the lane datasheet, from the spec run.
     - yes

2. Cases from the second review
===============================

A second reading of the plan gave five more cases, numbered C1 to C5. Each
case was checked against the plan as written, and each held for it. The
covering test of every case now exists: the logic bench's cases ppm_100,
lane_open (with separate transmit and receive dies), stuck_zero, stuck_one,
skews_whole_ui and seeds_fast, and the model bench's margin of both
samplers.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 35 18

   * - ID
     - Failing case
     - Severity
     - Rule for the part
     - Covering test
   * - C1
     - The receive FIFOs are written by the forwarded clock and read by a
       free-running local clock. At 100 ppm apart, an 8-word FIFO that starts
       half full overflows or runs empty after about 51 us, and a word is lost
       or repeated on every lane, again and again.
     - fatal
     - The FIFOs are read and the receive data path runs on one divided
       forwarded clock. The free-running clock serves the clock check and the
       time-outs alone.
     - Logic case with a ppm offset between the dies, run past the point where
       the pointers would meet.
   * - C2
     - After a repair the transmitting die must send the repaired lane's data
       on the spare and switch from PRBS to the alignment word, but nothing
       tells it either. A bench that loops one instance through the model
       shares one map and one sequencer, so it passes.
     - fatal
     - A low-speed handshake between the dies carries the repair map and the
       training state, with an acknowledgement before each step.
     - Logic bench with separate transmit and receive instances.
   * - C3
     - A lane stuck at 0 gives a self-synchronising PRBS7 checker no errors,
       so every code passes, the lane is never repaired and alignment fails
       later.
     - serious
     - A code fails when its test window holds an all-zero PRBS7 state (seven
       zeros in a row).
     - Logic cases with a lane stuck at 0 and one stuck at 1.
   * - C4
     - At ff the 45 ps range can cut the eye into two runs open at one end
       each, and a short bounded run from jitter is preferred, so the lane
       samples near the eye edge with 0.12 UI of margin.
     - serious
     - Runs shorter than a minimum width are ignored. For a cut-off eye the
       code is set half a UI from the centre of the failing gap, with the UI
       in codes from one register (R13).
     - Logic cases with initial skews across a whole UI at the ff range.
   * - C5
     - Both samplers share one deskew code, so the clock's duty-cycle error
       moves the even and odd sampling instants apart, and the margin row
       leaves it out. Rows of 0.22 UI and 2.0 ps can both pass while the true
       margin is 0.17 UI.
     - serious
     - The model takes the 3-sigma duty-cycle error at each corner and offsets
       the even and odd instants by half of it in opposite directions,
       reporting the worse margin.
     - Model bench with the duty-cycle error from clkdcd at the same corner.

3. Review of the changed plan
=============================

The clock lane's transmitter, the receive clocking, the search's rules, the
model's duty-cycle error and the CPU budget changed after the first lane, and
the changed plan was read once more against the specification. That reading
gave four findings, R11 to R14. The plan carries the fix of each.

The table below gives each finding with its failing case, severity, fix and
covering test, and says whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists now
   * - R11
     - With the receive sequencer on the divided forwarded clock, an open
       clock bump during the search stops it in SEARCH with a stale status,
       so the cases of R7 fail again.
     - serious
     - Sequencer, time-outs, registers and sideband on the local clock, the
       data path alone on the divided forwarded clock, and each code's result
       crossing by a handshake.
     - Logic bench cases clock_absent and clock_lost_search.
     - yes
   * - R12
     - The code handed to the transistor lane came from a model lane with up
       to a UI of drawn skew that the slice does not have, so the lane could
       sample in the crossings with a sound circuit.
     - serious
     - Model lane 0 is the slice, with no drawn skew, and its trained code is
       the one that the lane bench sets. The lane bench prints the code.
     - The lane at every corner with the trained code.
     - yes
   * - R13
     - The half-UI placement of a cut-off eye needs the UI in codes, which the
       die does not know. A value taken from the model's table at each corner
       hides the error that one stored value makes on a die.
     - serious
     - One register value (UI_CODES) serves every corner and the logic never
       reads the model's table, so the error shows in the model's margin row.
       The deskew range grows if the error costs more than 1.5 ps.
     - The model's margin at ff_hot and ff_cold with skews across a whole UI;
       logic cases skews_whole_ui and seeds_fast.
     - yes (reset value 44, the only value from 40 to 52 that keeps the
       margin at every corner)
   * - R14
     - Eleven lane runs of about 1600 CPU seconds each cannot finish in
       30 minutes on 8 cores, and a 30-seed duty-cycle loop in every model
       and lane run adds hundreds of transients.
     - serious
     - The clock lane's transmitter without multiplexers, the lane transient's
       time step, settling words and placement transient cut where the eye at
       tt moves by less than 0.01 UI and 3 mV, the model's block benches at
       most 3 CPU-minutes a corner with the duty-cycle error from 10 seeds at
       code 63.
     - The CPU and wall-time table of every bench from the spec run.
     - yes (budgets missed: a lane run with its model takes 17 to 25
       minutes of wall time against 12, and the model's block benches 237
       to 337 CPU seconds against 180)

4. Review of the drawn lane
===========================

The lane with drawn cells and wire loads was reviewed against the
specification by reading its netlists, benches, model and logic and by
rerunning its benches. That review gave fourteen findings, R15 to R28, each
shown by a run or a line of code. The plan carries the fix of each, and no
limit was eased.

The table below gives each finding with its failing case, severity, fix and
covering test, and says whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists now
   * - R15
     - The margin row ran with the aggressors at 0 UI alone. At 0.5 to
       0.55 UI the model gave -0.32 UI, and the transistor lane with the
       reference moved by the 27.35 mV offset of that time made 2 errors in
       140 bits.
     - fatal
     - margin_ui is the smallest over an aggressor-phase sweep of eight steps,
       the reference sits at the measured mid-swing, and the offset is within
       15 mV.
     - Rows margin and margin_wire2x at every corner from the sweep; the
       recorded lane runs at ss_hot, 0.5 UI, with the reference moved by
       plus and minus the 3-sigma offset (the lane datasheet, section 6).
     - yes
   * - R16
     - The training cleared the lane offset, so lane 0 was trained at 18.2 to
       23.3 ps while the eye at +3 sigma spans 24.6 to 30.2 ps.
     - serious
     - Train once at +3 sigma and once at -3 sigma and judge each at its own
       level.
     - The model bench prints both margins and codes; test_model.py
       test_margin_judged_at_its_own_offset_sign and
       test_training_sees_the_sampler_offset.
     - yes
   * - R17
     - The worst aggressor shifts were picked by the eye width at the
       reference, so at 0.6 UI the pick (13, 13) left 0.26 UI while (14, 14)
       left 0.11 UI.
     - serious
     - Pick by the 1e-12 bathtub at each offset level, with the pairs that
       the first-order ranking puts first measured on the waveform.
     - test_model.py test_worst_pair_by_bathtub_at_each_offset, against a
       brute-force search, with the crosstalk on either aggressor.
     - yes
   * - R18
     - The victim's first bit reached the pad 19 UI after the aggressors'
       first bit, so the pair (90, 90) ran as (109, 109), and the aggressor
       pattern ended before the last 12 compared bits.
     - serious
     - The placement transient measures the victim's whole delay to the pad,
       and the aggressors start that delay plus aggressor_ui after their own
       first bit and run over every compared bit.
     - The lane prints the delay it used; test_lane.py tests with a known
       delay and pair that catch one UI either way.
     - yes
   * - R19
     - The agreement row compared other bits, and the model's sampling phase
       was never compared with the transistors.
     - serious
     - Compare on matched bits at both phases (model_agreement_half) and
       compare the sampling phase at the trained code (own row model_phase).
     - Rows model_agreement, model_agreement_half, model_phase,
       model_phase_half and model_phase_wire2x.
     - yes
   * - R20
     - The regenerating pair sets the samplers' offset (19.5 to 29.9 mV at
       3 sigma with 20-fin pairs), and the shared 1k/1pF reference moved by
       3.5 mV of kickback.
     - serious
     - Size both pairs of the master and scale its clock devices and loads;
       a low-impedance reference.
     - Rows offset_wire2x and vref_kickback; the model's offset at every
       corner.
     - yes
   * - R21
     - The logic bench's centring check leaves the aperture split out of the
       eye centre and its parameter files come from the first deskew chain.
     - serious
     - The split in the eye, each code against its own window's centre with
       the code table's curvature, the cases regenerated.
     - The logic bench with the parameter files copied by tools/cases.py
       from the present model bench and its rebuilt list of misses, which
       is empty.
     - yes
   * - R22
     - A lane that fails alignment or verify is never repaired, and training
       ends in FAIL with all 16 lanes reported.
     - serious
     - Blame the offending lane and go back to repair while no more than two
       lanes have failed.
     - The logic bench's 70 repair cases, with late and sparse lanes among
       single lanes, pairs and three failed lanes; align_bench known answers
       in test_logic.py.
     - yes
   * - R23
     - Two crossed lanes train to link up with every word wrong.
     - serious
     - The alignment word carries the physical lane number.
     - The logic bench's crossed-lane repair cases; align_bench known answers
       for crossed lanes and a wrong lane number.
     - yes
   * - R24
     - A restart leaves the transmitting die in link up.
     - serious
     - IDLE over the sideband on every restart.
     - The logic bench's case restart_link_up.
     - yes
   * - R25
     - The flow has no share of CI's budget: the receive top maps to 39,535
       cells and CI already took 63.5 minutes.
     - serious
     - Lean trackers and sized FIFOs (below 25,000 cells), routing once in
       the build, the flow bench timing only, a cheaper lane transient and
       block benches, CI within 45 minutes.
     - The per-bench CPU table and the cell count from every whole run.
     - yes for the cell count (make logic-cells in make all, 22,538 cells
       for the receive die) and the flow in the build; no for the budgets
       (flow-cpu, lane-cpu and model-blocks-cpu in signoff/pending)
   * - R26
     - The 540 um clock spine is a lumped capacitor, while minimum-width M7
       at 12.5 ohm/um leaves 0.074 V of clock at the sampler pins at ss_hot.
     - serious
     - A distributed RC line of a stated layer and width, with repeaters
       where needed.
     - Deskew and lane runs with the RC spine at ss_hot.
     - no
   * - R27
     - The tail-less stages run short of swing at ss_hot (selector 0.22 V),
       and only the sampler pins were checked.
     - serious
     - The clock gates biased from a replica of the latch's clock device;
       own rows for latch and selector swing.
     - Rows latch_swing, latch_swing_wire2x, selector_swing and
       selector_swing_wire2x.
     - yes
   * - R28
     - The transmit clock buffers are spine-sized and the clock pads'
       terminations draw 7.0 of the clock receiver's 8.1 mA.
     - serious (energy_stretch)
     - Each buffer sized for its load and the clock lane's termination
       current reduced.
     - Rows energy and energy_stretch with the energy by group.
     - no (energy_stretch missed)

5. Review of the plan changed after the drawn lane
==================================================

One more reading of the specification, the changed plan and the locked limits
gave five findings, R29 to R33. The table below gives each with its failing
case, severity, fix and covering test, and says whether that test exists in
the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists now
   * - R29
     - The mid-eye budget left out half the crosstalk and the low level's
       lift, so it gave 88 mV against the 90 mV row.
     - fatal
     - The mid-eye budget table, with the SST pull-down and the channel
       matched to the termination so that the low level returns to VDD/2.
     - Rows eye_height and eye_height_wire2x at 0.5 UI with the model's
       aggressor bits.
     - yes
   * - R30
     - The CPU budget could not be met as written, and two sections gave
       different lane budgets.
     - serious
     - One budget table, about 7 CPU seconds a training with its eye and
       margin, no sweep in the lane's own model call.
     - The per-bench CPU table of every whole run.
     - yes for the sweep (sweep_cpu_s); no for the lane and block benches
       (lane-cpu and model-blocks-cpu in signoff/pending)
   * - R31
     - Removing all tracker cells still leaves 26,357 cells in the receive
       top.
     - serious
     - The per-lane alignment FIFOs and the checkers sized to what they hold.
     - The mapped cell count recorded for both dies.
     - yes (make logic-cells, part of make all and so of every CI run, and
       the logic datasheet, section 1.1: 22,538 cells for the receive die and
       7,557 for the transmit die in the build at dd52042)
   * - R32
     - The receive SDC as the plan first wrote it timed the gearbox at twice
       its real period.
     - serious
     - The 16-bit interface clock is the forwarded clock divided by 8
       (0.64 ns) and the word clock divided by 16 (1.28 ns).
     - Rows flow_serial_period and flow_word_period.
     - yes (the routed logic datasheet, section 2)
   * - R33
     - Aggressors placed by whole UI put the crosstalk off the intended phase,
       because the transmit path adds a fraction of a UI that differs between
       corners.
     - serious
     - The placement transient measures the victim's whole delay, whole UI and
       fraction, at each corner and wire scale.
     - The lane prints the delay it used; test_lane.py tests with a known
       delay.
     - yes

6. Review after full-width repair
=================================

Four reviews read the changed circuits, the model, the logic and the lane's
CPU after full-width repair, and ran short decks, a model sweep over phase,
pair and skew draw, a bench of both dies' logic, a placement with timing
repair of the receive top and shortened lane transients. They gave R34 to
R49. The table below gives each with its failing case, severity, fix and
covering test, and says whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists now
   * - R34
     - The receive logic misses the slow corner at 1.28 ns by 1305 ps through
       the bit slip, marker compare and 18-lane vote, 72 levels deep.
     - fatal for the flow rows
     - Each lane's result registered and voted in three registered steps,
       the aligned word registered, the verify result registered with the
       differing lanes counted by a tree, the repair map found in two
       registered steps, the chooser's pick registered, and the gearbox's
       lane word taken on the falling edge of fwd_clk16 (the logic
       datasheet, sections 2, 8.1, 9, 10.1 and 14). Unplaced, the slowest
       path is 26 levels deep.
     - Rows flow_setup_slow, flow_hold_slow, flow_setup_fast and
       flow_hold_fast of the flow bench, and the logic bench's cases.
     - yes (the routed logic datasheet, section 6). Routed in the build of
       the whole CI run at dd52042, the receive die has +30.5 ps of setup
       slack at the slow corner
   * - R35
     - A stale acknowledgement after a restart completes the new START_PRBS,
       so the receive die sweeps while the transmit die is in IDLE.
     - serious
     - A restart count in every message and acknowledgement (R54).
     - Logic case restart_timings at the 68 timings, each checked for link
       up with the reference codes and no sweep step out of PRBS.
     - yes (the logic datasheet, sections 6.1 and 11.2). With the count no
       timing failed (run at 00ef36e), on the RTL before it all 68 did
   * - R36
     - Sparse errors pass verify, and nothing counts errors after link up.
     - serious
     - A 16-bit saturating counter of errored words for each lane, counting
       in link up, read through ERROR_LANE and ERRORS by a handshaken
       snapshot. It counts errors only while the user sends PRBS7. The
       logic datasheet states verify's floor, one errored word in 128.
     - Logic case sparse_errors_counted (one bit in 300 lane words on lane
       0) and the counter cases of tests/test_logic.py.
     - yes (the logic datasheet, sections 7.1, 10 and 11.2)
   * - R37
     - The reset test reads one register address.
     - moderate
     - The reset case reads every address from 0 to the package constant
       REGISTERS less one and counts unknown bits.
     - The reset case, and a patch leaving the failure cause without reset,
       applied once to a copy.
     - yes for the case (the logic datasheet, section 11.4). The patched
       copy failed it with 8 unknown bits, and the patch is not kept
   * - R38
     - After FAIL the REPAIR register shows a map never applied.
     - minor
     - More than two failed lanes leave the map last sent in REPAIR.
     - The case three_lanes_failed and the three repair_three cases check
       REPAIR against the map that the transmit die applied last. All four
       failed on the RTL before the fix.
     - yes
   * - R39
     - The reference is set from levels measured on the netlist under test.
     - serious
     - 0.75 VDD from a divider, its residual an offset of the decision in the
       model.
     - The lane prints the reference and the measured mid-swing; margin rows
       with the residual.
     - no
   * - R40
     - The driver's trim misses two corners and is found against the other
       die's resistor.
     - serious
     - A weaker base and a wider code, found by a link-training step (R51).
     - An own row on the low level's distance from VDD/2.
     - no
   * - R41
     - The master's held swing sits on the 0.3 V floor at ff_hot.
     - moderate
     - Find the cause and give the latch margin over 0.3 V.
     - Rows latch_swing and latch_swing_wire2x.
     - yes (rows met, margin over the floor not yet added)
   * - R42
     - Energy within the stretch has a measured route that is not taken.
     - serious for energy_stretch
     - Clock buffers sized for their loads, the clock lane's termination
       current cut, biasgen's idle branch removed.
     - Rows energy and energy_stretch by group.
     - no (energy_stretch missed)
   * - R43
     - The termination slip can no longer be caught.
     - serious for the faults check
     - Keep it as a listed miss and plant a slip in the timing or offset chain
       that moves the margin.
     - A new fault failing margin while the model bench exits 0.
     - no (rxterm_100ohm in signoff/pending)
   * - R44
     - The margin after deskew rests on one skew draw, the best of 30 at
       ff_hot with doubled wires.
     - serious
     - The margin over 8 seeded skew draws at the three worst phases.
     - Rows margin and margin_wire2x; the model bench prints the draw.
     - yes (the model bench prints margin_seed and the draw table, the model
       datasheet, section 5.1)
   * - R45
     - Eight aggressor phases miss the least margin by up to 0.01 UI.
     - serious
     - At least 32 phases.
     - Rows margin and margin_wire2x; the 32-point margin scan.
     - yes (32 phases; the margin scans in doc/, the model datasheet,
       section 10.1)
   * - R46
     - The random jitter is stated once, on the data; read as 0.5 ps on each
       of data and clock every margin falls by 0.073 UI.
     - moderate
     - The model datasheet states 0.5 ps as the total, and the model prints
       the margin at 0.707 ps.
     - Own stretch rows margin_rj707 and margin_rj707_wire2x.
     - yes (the model datasheet, section 5.2)
   * - R47
     - The model is wider than the transistors with doubled wires and is not
       compared where its margin is least.
     - serious
     - A lane run at ff_hot with doubled wires; the eye compared at plus and
       minus 3 sigma too.
     - Locked row model_agreement_wire2x and an own row on the width gap.
     - yes for model_agreement_wire2x, whose lane runs include ff_hot with
       doubled wires; no for the eye at plus and minus 3 sigma and the width
       gap row
   * - R48
     - Every model lane has the same eye, so the repair rows add no figure.
     - moderate
     - Each lane's crosstalk follows its neighbours in the bundle.
     - Rows margin_repair and margin_repair_wire2x; tests/test_bundle.py.
     - yes (the model datasheet, section 5.4)
   * - R49
     - The lane transient's CPU is the bench's, not the circuit's.
     - serious
     - Bench cells from the kit's schematic netlist and smooth bench inputs
       and aggressors, the model's channel bench with the same aggressor edge.
     - The per-bench CPU table of the whole CI run.
     - yes (the lane datasheet, sections 7.1 and 8); lane-cpu stays in
       signoff/pending, ff_cold at 2.070 CPU s a compared bit alone

7. Review of the plan changed after full-width repair
=====================================================

One more review read the locked limits, the changed plan and R34 to R49, and
worked cases by hand. It gave R50 to R55, shown in the table below in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 22 9

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Exists now
   * - R50
     - A centre-tapped clock termination starves the tail-less clock receiver
       at ss_cold.
     - fatal
     - The clock receiver AC-coupled with its own input bias where the
       termination changes.
     - Own rows on the clock receiver's swing at ss_hot and ss_cold.
     - no (the termination is unchanged)
   * - R51
     - A one-die impedance loop cannot set the low level.
     - serious
     - The code found by a link-training step, the comparator's offset in the
       residual.
     - The own row on the low level and the margin rows with the residual.
     - no
   * - R52
     - No step bought margin back while every change spent it.
     - serious
     - The centring rule held, and every met margin row kept met.
     - The margin rows and the model's per-lane margins.
     - yes for the rows (met); the centring step is not built
   * - R53
     - The CPU budget took the best single-thread figure for CI.
     - serious
     - The budget table at CI's figures.
     - The per-bench CPU table of the whole CI run.
     - yes (the lane datasheet, section 8, from tools/benchtimes.py in every
       CI run)
   * - R54
     - One toggle bit does not stop a stale acknowledgement across a restart.
     - serious
     - A two-bit restart count in bits [17:16] of every message, echoed in the
       acknowledgement. It moves on at a restart only once a message has gone
       out with it, so it cannot wrap while an acknowledgement is in flight.
     - Logic cases restart_timings and restart_round_trip (two restarts
       within one round trip, 10 timings).
     - yes (the logic datasheet, sections 6.1 and 11.2). With the count no
       timing failed (run at 00ef36e), on the RTL before it 5 of the 10
       round-trip timings did
   * - R55
     - Smooth aggressor edges could soften the crosstalk test.
     - moderate
     - The aggressors' peak slope equal to the 12 ps ramp's, the model's
       channel bench with the same edge, an A/B run at ss_hot and 0.5 UI.
     - That run in the lane datasheet.
     - yes (the lane datasheet, section 7.1; the aggressors now take the
       driver's pad slope, design failure note 4.19)
