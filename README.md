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

Every figure below comes from the whole CI run at commit 4c3ab2a (`.ci/run`
on a clean clone with a fresh Python environment), from the bench logs of its
spec check, which every row but the flow's and model_agreement_half met.
Transistor figures are from the schematic netlists of the drawn leaf cells,
with the floorplan's wire loads between the cells (doc/floorplan.rst),
pre-layout, with no extracted parasitics. ngspice's devices are noiseless in
transient, so a bit count proves no low error rate. The margin is the
model's estimate at 1e-12, which assumes 0.5 ps rms random jitter and no
other noise.

The table gives each row of the specification and of the project's own
configuration at every corner that it is held at.

| Row | Limit | Figures by corner (aggressor phase, wire scale) | Source |
|---|---|---|---|
| prbs_tt, prbs_bits_tt | 0 errors in at least 127 bits | tt: 0 in 142 | transistors, CI run |
| prbs_all, prbs_bits_all | 0 errors in at least 127 bits | tt 0 in 142; ss_hot 0 in 140; ss_cold 0 in 140; ff_hot 0 in 142; ff_cold 0 in 141 | transistors, CI run |
| prbs_slow, prbs_bits_slow | 0 errors in at least 127 bits | ss_hot 0 in 140 and ss_cold 0 in 140, both at both phases | transistors, CI run |
| eye_width | at least 0.55 UI | ss_hot 0.7450 (0 UI), 0.8685 (0.5 UI); ss_cold 0.7386 (0 UI), 0.8636 (0.5 UI) | transistors, CI run |
| eye_width_stretch | at least 0.65 UI (stretch) | met at both slow corners and phases, least 0.7386 (ss_cold, 0 UI) | transistors, CI run |
| eye_height | at least 90 mV | ss_hot 209.15 (0 UI), 136.24 (0.5 UI); ss_cold 209.74 (0 UI), 134.28 (0.5 UI) | transistors, CI run |
| eye_width_wire2x | at least 0.55 UI | ss_hot 0.7022 (0 UI), 0.7110 (0.5 UI); ss_cold 0.7059 (0 UI), 0.8239 (0.5 UI) | transistors, CI run |
| eye_height_wire2x | at least 90 mV | ss_hot 177.04 (0 UI), 184.62 (0.5 UI); ss_cold 205.96 (0 UI), 138.54 (0.5 UI) | transistors, CI run |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in at least 127 bits | ss_hot 0 in 140 and ss_cold 0 in 140, both at both phases | transistors, CI run |
| energy | at most 1.2 pJ/bit | tt 1.0766 (stretch 0.8 missed): transmitter 0.1881, receiver 0.2470, receive clock path 0.6415 (clock receiver 0.2330, distribution 0.1472, deskew 0.2574, bias 0.0024); clock transmitter 0.2670 apart | transistors, CI run |
| deskew_range | at least 40 ps | tt 54.12; ss_hot 55.66; ss_cold 60.33; ff_hot 44.18; ff_cold 45.22 | transistors, CI run |
| deskew_step | at most 2.5 ps | tt 1.069; ss_hot 1.296; ss_cold 1.277; ff_hot 0.822; ff_cold 0.932 | transistors, CI run |
| deskew_monotonic | 0 steps | 0 at every corner | transistors, CI run |
| deskew_swing (own row) | at least 0.3 V | tt 0.473; ss_hot 0.349; ss_cold 0.442; ff_hot 0.491; ff_cold 0.525 | transistors, CI run |
| deskew_range/step/swing_wire2x (own rows) | 40 ps, 2.5 ps, 0.3 V | ss_hot 51.98, 1.214, 0.311; ff_hot 42.57, 0.829, 0.479 | transistors, CI run |
| decoder_errors (own row) | 0 lines | 0 at every corner | transistors, CI run |
| clock_dcd | at most 2.0 ps | tt 0.483; ss_hot 0.883; ss_cold 0.730; ff_hot 0.401; ff_cold 0.394 | transistors, CI run |
| aperture_wire2x (own row) | at most 3.0 ps | 1.00 (the sweep step) at every corner | transistors, CI run |
| offset_wire2x (own row) | at most 15 mV | tt 9.37; ss_hot 9.64; ss_cold 9.13; ff_hot 11.24; ff_cold 10.97 | transistors, CI run |
| dcd_wire2x (own row) | at most 2.0 ps | tt 0.613; ss_hot 1.575; ss_cold 1.106; ff_hot 0.505; ff_cold 0.530 | transistors, CI run |
| latch_swing, latch_swing_wire2x (own rows) | at least 0.3 V | tt 0.364, 0.364; ss_hot 0.339, 0.338; ss_cold 0.382, 0.383; ff_hot 0.306, 0.307; ff_cold 0.352, 0.353 | transistors, CI run |
| selector_swing, selector_swing_wire2x (own rows) | at least 0.3 V | tt 0.419, 0.417; ss_hot 0.337, 0.334; ss_cold 0.411, 0.409; ff_hot 0.404, 0.402; ff_cold 0.468, 0.467 | transistors, CI run |
| vref_kickback (own row) | at most 1.0 mV | tt 0.198; ss_hot 0.141; ss_cold 0.167; ff_hot 0.227; ff_cold 0.283 | transistors, CI run |
| margin | at least 0.20 UI | tt 0.4215; ss_hot 0.3954; ss_cold 0.4030; ff_hot 0.2816; ff_cold 0.3511 | model, CI run |
| margin_wire2x | at least 0.20 UI | tt 0.3583; ss_hot 0.3764; ss_cold 0.3216; ff_hot 0.2835; ff_cold 0.3025 | model, CI run |
| model_agreement | at most 20 % | tt 0.29; ss_hot 2.84; ss_cold 3.24; ff_hot 3.44; ff_cold 0.49 | model and transistors, CI run |
| model_agreement_half | at most 20 % | not printed: the lane runs at 0.5 UI with the model's height-worst shifts, which the model's eye width does not belong to (pending) | model and transistors |
| logic_failures | 0 checks | 0, with 59 listed misses | RTL and model, CI run |
| logic_cases | at least 5 | 18 | RTL and model, CI run |
| reset_unknown | 0 bits | 0 | RTL in Icarus, CI run |
| flow rows | slack, violations, periods, derate | not built (pending) | flow |

The lane's deskew code at each corner is the code of model lane 0 after the
logic's training on the model at the same corner and wire scale (41 at tt,
30 at ss_hot, 29 at ss_cold, 53 at ff_hot and 10 at ff_cold with the
aggressors at 0 UI and the wires as drawn), and its aggressors carry the
PRBS7 shifts that the model found worst. The samplers decide against the
measured mid-swing at each corner (0.5231 V at tt, 0.4973 V at ss_hot,
0.4976 V at ss_cold, 0.5642 V at ff_hot and 0.5541 V at ff_cold), and the
driver's impedance code is 6 at tt, 12 at ss_hot, 5 at ss_cold and 0 at both
fast corners (doc/driver.rst). The margins hold at the aggressor phase of each
row only: the model's margin is not yet swept over the aggressor phase, and
its training does not yet see the samplers' offset.

The faults check of the same run caught the crossed decoder lines
(decoder_errors 32 at every corner) and the logic's first-and-last centring
(333 failed checks). The 100 ohm termination is no longer caught, because the
reference at the measured mid-swing follows its levels (the model datasheet,
section 11), and it stands in signoff/pending.

In the whole CI run at ad5b145, before the drawn cells and the wires between
them, the model's margin at ss_hot with the aggressors at 0.5 UI (a phase at
which no row holds the model) was -0.2642 UI, while the transistor lane at
the same corner, phase and code carried PRBS7 with no error in 140 bits. The
cause is not found, it was not rerun here, and the finding stands in
signoff/pending as model-half-ui. The 59 listed misses of the logic bench are
centring checks on the parameter files of tests/cases, which come from the
first deskew chain, and they stand in signoff/pending as logic-misses.

The eye of the lane at tt (doc/eye_tt.png), the model's bathtub at tt with
lane 0's sampling phases (doc/bathtub_tt.png, made by benches/bathtubplot.py)
and a training trace (doc/training_tt.png) are from runs before the drawn
cells and the wires between them, and the channel's loss and crosstalk are
in doc/channel_loss.png. The drawn sampler latch is doc/cmllatch.png. What is
not met stands in signoff/pending with its reason, which CI prints.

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

The main job builds the cells and runs the lane at the typical corner, which
prints its figures:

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
logic datasheet, section 12.1).

`signoff run signoff/cerd2d.toml` runs the whole sign-off. CI runs
`.ci/run`, which installs what it needs, runs `make test` and then the whole
sign-off, and prints signoff/pending. One bench at one corner runs as
`signoff sim signoff/cerd2d.toml BENCH --corner tt` (lane, model, deskew,
decoder, clkdcd, logic).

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
| tools/ | build helpers: wire loads on leaf netlists, kit cells for ngspice |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | the datasheet, design review, design-failure notes and plots |
