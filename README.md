<!--
 ----------------------------------------------------------------------------
 README.md  cerd2d die-to-die data slice
 ----------------------------------------------------------------------------
-->

# cerd2d

cerd2d is one data slice of a forwarded-clock die-to-die link at 25 Gb/s NRZ
for the organic substrate of an optical module, on ASAP7 FinFETs at 0.7 V
(+-5 %, -40 to 125 C). It is a pre-layout design on predictive models.

The transmitter serialises 16 bits at 1.5625 GHz through two CMOS 8:1
phase-selected multiplexers and a half-rate CML 2:1 selector, and a
series-source-terminated driver, whose impedance a 4-bit code trims, puts the
bit on a 6 mm coupled substrate trace. The receiver terminates the line in 50
ohm to VDD and samples it with two half-rate CML samplers against the
measured mid-swing. Two CMOS 1:8
demultiplexers return 16 bits at 1.5625 GHz. A 12.5 GHz clock is forwarded on
its own lane and reaches the samplers through a clock receiver, a
distribution buffer and a per-lane deskew chain with switched loads, which a
code decoder sets through 63 thermometer lines.

The selector and the four sampler latches use the current-source-free CML
latch: the clock pair sits at the sources of the data pairs, with no tail
device, so that one load resistor and two transistors share the 0.7 V supply.
Each sampler's master is a latch of four times the current, with an
eight-times regenerating pair, because the master's two pairs set the
sampler's offset, and the latches' clock gates are biased from a replica of
their own clock device.

## 1. Block diagram

The slice is shown below. Single-ended nets are thin, CML pairs double.

```
 words, 8+8 phases          I clock (12.5 GHz)
        |                        |
  txmux8 (even) --\            ckbuf
                   cmlsel2 ==> cml2cmos --> sstdrv --pad--[ chan6mm ]--pad-- rxterm -+--> cmlsamp (even) => cml2cmos --> demux8 --> 8 b
  txmux8 (odd)  --/                          victim + 2 aggressors                   +--> cmlsamp (odd)  => cml2cmos --> demux8 --> 8 b
                                                                                           ^^ ck/ckb
 clock lane: Q clock --> cmlsel2 (inputs held) ==> cml2cmos --> sstdrv, one a pad --[ chan6mm ]-- clkrx ==> ckbuf (18-lane load) ==> ckdeskew ==+
                                                                                                   dsk[5:0] --> dskdec --> therm[63:1] --^
```

## 2. Results

Every figure below, except where its source names another run, comes from
the whole CI run at commit c61627e (`.ci/run`
on a clean clone with a fresh Python environment), from the bench logs of its
spec check, which every row but the flow's met.
Transistor figures are from the schematic netlists of the drawn leaf cells,
with the floorplan's wire loads between the cells (doc/floorplan.rst),
pre-layout, with no extracted parasitics. ngspice's devices are noiseless in
transient, so a bit count proves no low error rate. The margin is the
model's estimate at 1e-12, which assumes 0.5 ps rms of random jitter in all
between the data and the sampling clock and no other noise.

The table gives each row of the specification and of the project's own
configuration at every corner that it is held at.

| Row | Limit | Figures by corner (aggressor phase, wire scale) | Source |
|---|---|---|---|
| prbs_tt, prbs_bits_tt | 0 errors in at least 127 bits | tt: 0 in 142 | transistors, CI run |
| prbs_all, prbs_bits_all | 0 errors in at least 127 bits | tt 0 in 142; ss_hot 0 in 140; ss_cold 0 in 140; ff_hot 0 in 141; ff_cold 0 in 141 | transistors, CI run |
| prbs_slow, prbs_bits_slow | 0 errors in at least 127 bits | ss_hot 0 in 140 and ss_cold 0 in 140, both at both phases | transistors, CI run |
| eye_width | at least 0.55 UI | ss_hot 0.7299 (0 UI), 0.8603 (0.5 UI); ss_cold 0.7360 (0 UI), 0.8649 (0.5 UI) | transistors, CI run |
| eye_width_stretch | at least 0.65 UI (stretch) | met at both slow corners and phases, least 0.7299 (ss_hot, 0 UI) | transistors, CI run |
| eye_height | at least 90 mV | ss_hot 208.24 (0 UI), 118.95 (0.5 UI); ss_cold 208.28 (0 UI), 113.44 (0.5 UI) | transistors, CI run |
| eye_width_wire2x | at least 0.55 UI | ss_hot 0.6806 (0 UI), 0.7854 (0.5 UI); ss_cold 0.7132 (0 UI), 0.8318 (0.5 UI) | transistors, CI run |
| eye_height_wire2x | at least 90 mV | ss_hot 203.65 (0 UI), 114.59 (0.5 UI); ss_cold 205.71 (0 UI), 111.49 (0.5 UI) | transistors, CI run |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in at least 127 bits | ss_hot 0 in 140 and ss_cold 0 in 140, both at both phases | transistors, CI run |
| energy | at most 1.2 pJ/bit | tt 1.0762 (stretch 0.8 missed): transmitter 0.1881, receiver 0.2471, receive clock path 0.6411 (clock receiver 0.2329, distribution 0.1473, deskew 0.2572, bias 0.0024); clock transmitter 0.2668 apart | transistors, CI run |
| deskew_range | at least 40 ps | tt 54.12; ss_hot 55.67; ss_cold 60.34; ff_hot 44.18; ff_cold 45.21 | transistors, CI run |
| deskew_step | at most 2.5 ps | tt 1.068; ss_hot 1.294; ss_cold 1.275; ff_hot 0.819; ff_cold 0.931 (the first step is read before the start-up has settled and is understated) | transistors, CI run |
| deskew_monotonic | 0 steps | 0 at every corner | transistors, CI run |
| deskew_swing (own row) | at least 0.3 V | tt 0.473; ss_hot 0.349; ss_cold 0.442; ff_hot 0.491; ff_cold 0.525 | transistors, CI run |
| deskew_range/step/swing_wire2x (own rows) | 40 ps, 2.5 ps, 0.3 V | ss_hot 51.99, 1.211, 0.311; ff_hot 42.57, 0.824, 0.479 (the first step is read before the start-up has settled and is understated) | transistors, CI run |
| decoder_errors (own row) | 0 lines | 0 at every corner | transistors, CI run |
| clock_dcd | at most 2.0 ps | tt 0.483; ss_hot 0.883; ss_cold 0.730; ff_hot 0.401; ff_cold 0.394 | transistors, CI run |
| aperture_wire2x (own row) | at most 3.0 ps | 1.00 (the sweep step) at every corner | transistors, CI run |
| offset_wire2x (own row) | at most 15 mV | tt 9.37; ss_hot 9.65; ss_cold 9.12; ff_hot 11.23; ff_cold 10.96 | transistors, CI run |
| dcd_wire2x (own row) | at most 2.0 ps | tt 0.613; ss_hot 1.575; ss_cold 1.106; ff_hot 0.505; ff_cold 0.530 | transistors, CI run |
| latch_swing, latch_swing_wire2x (own rows) | at least 0.3 V | tt 0.364, 0.364; ss_hot 0.339, 0.338; ss_cold 0.382, 0.383; ff_hot 0.306, 0.307; ff_cold 0.352, 0.353 | transistors, CI run |
| selector_swing, selector_swing_wire2x (own rows) | at least 0.3 V | tt 0.419, 0.417; ss_hot 0.337, 0.334; ss_cold 0.411, 0.409; ff_hot 0.404, 0.402; ff_cold 0.468, 0.467 | transistors, CI run |
| vref_kickback (own row) | at most 1.0 mV | tt 0.202; ss_hot 0.140; ss_cold 0.169; ff_hot 0.242; ff_cold 0.289 | transistors, CI run |
| margin | at least 0.20 UI | least over 32 aggressor phases, both offset signs and 8 skew draws at the three worst phases: tt 0.3950; ss_hot 0.3427; ss_cold 0.3183; ff_hot 0.2550; ff_cold 0.3308 | model, CI run |
| margin_wire2x | at least 0.20 UI | the same: tt 0.3600; ss_hot 0.2601; ss_cold 0.3355; ff_hot 0.2377; ff_cold 0.2703 | model, CI run |
| margin_repair, margin_repair_wire2x (own rows) | at least 0.20 UI | the worst two-lane repair pattern at the point of least margin: tt 0.3950, 0.3600; ss_hot 0.3427, 0.2573; ss_cold 0.3183, 0.3355; ff_hot 0.2550, 0.2377; ff_cold 0.3308, 0.2703 | model, CI run |
| margin_rj707, margin_rj707_wire2x (own stretch rows) | at least 0.20 UI (stretch) | the margin with 0.707 ps of random jitter: tt 0.3221, 0.2872; ss_hot 0.2699, 0.1872; ss_cold 0.2454, 0.2626; ff_hot 0.1822, 0.1649; ff_cold 0.2579, 0.1975; missed at ff_hot and with doubled wires at ss_hot and ff_cold | model, CI run |
| model_agreement | at most 20 % | tt 1.38; ss_hot 5.24; ss_cold 3.72; ff_hot 0.32; ff_cold 0.46 | model and transistors, CI run |
| model_agreement_half | at most 20 % | ss_hot 5.12; ss_cold 3.47 | model and transistors, CI run |
| model_agreement_wire2x | at most 20 % | ss_hot 9.24; ss_cold 4.37; ff_hot 0.27 | model and transistors, CI run |
| model_phase, model_phase_half, model_phase_wire2x (own rows) | at most 2.0 ps | tt 0.48; ss_hot 0.80, 0.88, 1.22 and 1.16; ss_cold 0.98, 1.10, 1.25 and 1.32; ff_hot 0.11; ff_cold 0.18 (0 UI, 0.5 UI, then doubled wires at both) | model and transistors, CI run |
| logic_failures | 0 checks | 0, with no listed miss | RTL and model, CI run |
| logic_cases | at least 5 | 89, of which 70 are repair cases (every single lane, 44 seeded pairs, crossed lanes, three failed lanes) | RTL and model, CI run |
| reset_unknown | 0 bits | 0 | RTL in Icarus, CI run |
| flow rows | slack, violations, periods, derate | not built (pending) | flow |

The lane's deskew code at each corner is the code of model lane 0 after the
logic's training on the model at the same corner, wire scale and aggressor
phase, with no sampler offset (43 at tt, 33 at ss_hot, 31 at ss_cold, 11 at
ff_hot and 12 at ff_cold with the aggressors at 0 UI and the wires as drawn).
Its aggressors carry the pair of PRBS7 shifts that the model found worst for
the run's phase, lined up with the victim's bits at the transmit pad after
the victim's measured delay of 18.0 to 19.4 UI, with tanh edges that give
their pads the SST driver's peak slope at the corner (tau 1.08 ps at ff_cold
to 3.87 ps at ss_hot with doubled wires, the model datasheet, section 6.1).
The samplers decide against the measured mid-swing at each corner (0.5231 V
at tt), and the driver's impedance code is the one that the model run's
calibration found (6 at tt, doc/driver.rst). The model's margin is the least
over 32 aggressor phases and both offset signs, with the logic trained at
each offset and judged at its own level, and over eight skew draws at the
three phases of least margin; each lane is judged with the neighbours that
carry data in the bundle (doc/model.rst, section 5). The least margin,
0.2377 UI, is at ff_hot with doubled wires, aggressors at 0.1875 UI, offset
-3 sigma and skew draw 8.

The faults check of the same run caught the crossed decoder lines
(decoder_errors 32 at every corner) and the logic's first-and-last centring
(1127 failed checks in the logic bench),
which sits in the shared chooser of the lean search. The 100 ohm termination
is no longer caught, because the reference at the measured mid-swing follows
its levels (least margin under the fault 0.2678 UI at ss_hot, the model
datasheet, section 11), and it stands in signoff/pending.

The logic bench's centring check takes the model's eye as the samplers
decide it, with the code table's bend in its allowance, on parameter files
copied from the present model bench, and no check of it fails, so its list
of misses is empty. Its repair cases fail lanes of every kind (open, stuck at
0 or 1, 72 bits late, sparse errors, crossed) across the full width, and each
ends with the map, failed lanes and outcome of the repair rules (the logic
datasheet, sections 9 and 11).

The model's margin against the aggressor phase at ff_hot with doubled wires,
the corner of least margin, with the skew draws at its three worst phases
(doc/margin_scan_ff_hot_wire2x.png, made by benches/marginplot.py from the
sweep table of the CI run above), and its bathtub at tt at the phase of
least margin, with lane 0's sampling phases at the codes trained at each
offset sign (doc/bathtub_tt.png, made by benches/bathtubplot.py from the
model runs of the whole CI run at 7a66c79), are in doc/. The eye of the lane
at tt (doc/eye_tt.png) and a training trace (doc/training_tt.png) are from
runs before the drawn cells and the wires between them, and the channel's
loss and crosstalk are in doc/channel_loss.png. The drawn sampler latch is
doc/cmllatch.png. What is not met stands in signoff/pending with its reason,
which CI prints.

The whole CI run took 33.5 minutes of wall time and 148 CPU-minutes on 8
cores at commit fef0a82, where only its ff_cold runs failed, and CI prints
every bench run's CPU and wall time (tools/benchtimes.py; the lane
datasheet, section 8, gives the table of the run at c61627e).

The documents in doc/ describe each part: lane.rst the transistor lane and
its CPU, clock.rst the clock path with the deskew, decoder and duty-cycle
benches, model.rst the real-number model and its margin, logic.rst the logic
and its bench, cells.rst the drawn leaf cells and their units, driver.rst
the SST driver with its impedance code and calibration,
floorplan.rst the slice's floorplan and the wires between the cells,
crossed_corners.rst the block benches at crossed corners,
design_review.rst the review findings with their tests, and
design_failures.rst the failures met, with cause and fix.

## 3. Use

The main job builds the cells and runs the lane once at the typical corner,
with the aggressors on the victim's crossings and the wires as drawn. It says
on standard error which stage it is in (block benches, model and training,
placement transient, lane transient, measurements) and prints its figures:

```
make lane
```

The tests build everything from source and pass the measurement, channel,
clock, decoder, model, training and logic tests (the logic's lint in
Verilator and its read by Yosys among them):

```
make test
```

`make all` also builds the Verilator link bench in build/logic. The model and
lane benches train the logic on it and the logic bench runs its cases on it. A
run whose sources differ from those of that build compiles its own copy (the
logic datasheet, section 12.1). It also maps both die tops to the kit's asap7
cells in Yosys, writes their counts to build/logic/cells.txt and prints them,
which `make logic-cells` does alone (22,538 cells for the receive die and
7,557 for the transmit die, the logic datasheet, section 1.1).

`make all` also routes both die tops through the kit's stock ORFS flow for
asap7 in build/flow, both at once with every core, which `make flow` does
alone (`make flow FLOW_THREADS=N` for fewer threads). A die is routed again
only when the RTL or its files in flow/ change. The flow bench times the
routed dies with OpenSTA, and `make flow-images` draws them (the flow
datasheet) with KLayout's Python module in the kit's Python (PYTHON_EXE in
the Makefile). requirements-images.txt names its version; where it is
missing, `$PYTHON_EXE -m pip install -r requirements-images.txt`
installs it.

`signoff run signoff/cerd2d.toml` runs the whole sign-off. CI runs
`.ci/run`, which installs what it needs, runs `make test` and then the whole
sign-off, and prints signoff/pending. One bench at one corner runs as
`signoff sim signoff/cerd2d.toml BENCH --corner tt` (lane, model, deskew,
decoder, clkdcd, logic, flow).

## 4. Tools

The project needs these tools on the path: ngspice 45 with the BSIM-CMG OSDI
model of the ASAP7 kit in `$PDK_ROOT/asap7`, xschem, Icarus Verilog 13,
Verilator 5, Yosys with read_slang, GNU make, Python 3 with the packages of
requirements.txt (numpy, pytest, matplotlib), and `signoff`, the project's
sign-off command. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

## 5. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one a file, and the device symbols in cells/sym/ |
| spice/ | hand-written SPICE levels: transmitter, clock transmitter, sampler, receiver, clock path, slice |
| rtl/ | SystemVerilog logic: transmit and receive die tops, search, repair, sideband, registers |
| model/ | SystemVerilog real-number model of the lane, its eye and margin |
| channel/ | the channel generator, its generated model, pads and the channel check |
| benches/ | the lane, model, deskew, decoder, clkdcd and logic benches, their measurement code and the block benches |
| tools/ | build helpers: wire loads on leaf netlists, kit cells for ngspice, the logic's cell count, the logic bench's parameter files |
| flow/ | Yosys script of the logic's cell count |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | the datasheet, design review, design-failure notes and plots |
