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
series-source-terminated driver puts the bit on a 6 mm coupled substrate
trace. The receiver terminates the line in 50 ohm to VDD and samples it with
two half-rate CML samplers against a mid-swing reference. Two CMOS 1:8
demultiplexers return 16 bits at 1.5625 GHz. A 12.5 GHz clock is forwarded on
its own lane and reaches the samplers through a clock receiver, a
distribution buffer and a per-lane deskew chain with switched loads, which a
code decoder sets through 63 thermometer lines.

The selector and the four sampler latches use the current-source-free CML
latch: the clock pair sits at the sources of the data pairs, with no tail
device, so that one load resistor and two transistors share the 0.7 V supply.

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

Every figure below comes from the whole CI run at commit 40389e1 (`.ci/run`
on a clean clone with a fresh Python environment), from the bench logs of its
spec check, which every row but the flow's and offset_wire2x met.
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
| prbs_all, prbs_bits_all | 0 errors in at least 127 bits | tt 0 in 142; ss_hot 0 in 140; ss_cold 0 in 140; ff_hot 0 in 141; ff_cold 0 in 141 | transistors, CI run |
| prbs_slow, prbs_bits_slow | 0 errors in at least 127 bits | ss_hot 0 in 140 and ss_cold 0 in 140, both at both phases | transistors, CI run |
| eye_width | at least 0.55 UI | ss_hot 0.6305 (0 UI), 0.7198 (0.5 UI); ss_cold 0.7400 (0 UI), 0.8801 (0.5 UI) | transistors, CI run |
| eye_width_stretch | at least 0.65 UI (stretch) | missed at ss_hot (0 UI), 0.6305; met elsewhere | transistors, CI run |
| eye_height | at least 90 mV | ss_hot 183.61 (0 UI), 99.62 (0.5 UI); ss_cold 196.41 (0 UI), 119.84 (0.5 UI) | transistors, CI run |
| eye_width_wire2x | at least 0.55 UI | ss_hot 0.7094 (0 UI), 0.5977 (0.5 UI); ss_cold 0.6947 (0 UI), 0.8254 (0.5 UI) | transistors, CI run |
| eye_height_wire2x | at least 90 mV | ss_hot 136.31 (0 UI), 146.14 (0.5 UI); ss_cold 195.59 (0 UI), 128.57 (0.5 UI) | transistors, CI run |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in at least 127 bits | ss_hot 0 in 140 and ss_cold 0 in 140, both at both phases | transistors, CI run |
| energy | at most 1.2 pJ/bit | tt 0.9720 (stretch 0.8 missed): transmitter 0.1866, receiver 0.1622, receive clock path 0.6231 (clock receiver 0.2212, distribution 0.1455, deskew 0.2550); clock transmitter 0.2597 apart | transistors, CI run |
| deskew_range | at least 40 ps | tt 53.80; ss_hot 55.28; ss_cold 59.98; ff_hot 43.90; ff_cold 44.89 | transistors, CI run |
| deskew_step | at most 2.5 ps | tt 1.058; ss_hot 1.279; ss_cold 1.234; ff_hot 0.832; ff_cold 0.805 | transistors, CI run |
| deskew_monotonic | 0 steps | 0 at every corner | transistors, CI run |
| deskew_swing (own row) | at least 0.3 V | tt 0.522; ss_hot 0.393; ss_cold 0.493; ff_hot 0.537; ff_cold 0.570 | transistors, CI run |
| deskew_range/step/swing_wire2x (own rows) | 40 ps, 2.5 ps, 0.3 V | ss_hot 51.73, 1.201, 0.354; ff_hot 42.33, 0.833, 0.528 | transistors, CI run |
| decoder_errors (own row) | 0 lines | 0 at every corner | transistors, CI run |
| clock_dcd | at most 2.0 ps | tt 0.439; ss_hot 0.823; ss_cold 0.742; ff_hot 0.367; ff_cold 0.381 | transistors, CI run |
| aperture_wire2x (own row) | at most 3.0 ps | 1.00 (the sweep step) at every corner | transistors, CI run |
| offset_wire2x (own row) | at most 15 mV | tt 21.71; ss_hot 26.96; ss_cold 19.48; ff_hot 29.87; ff_cold 19.97 (missed, pending) | transistors, CI run |
| dcd_wire2x (own row) | at most 2.0 ps | tt 0.491; ss_hot 1.493; ss_cold 1.057; ff_hot 0.401; ff_cold 0.419 | transistors, CI run |
| margin | at least 0.20 UI | tt 0.3677; ss_hot 0.2023; ss_cold 0.4005; ff_hot 0.2589; ff_cold 0.2939 | model, CI run |
| margin_wire2x | at least 0.20 UI | tt 0.3087; ss_hot 0.2898; ss_cold 0.2568; ff_hot 0.2484; ff_cold 0.2684 | model, CI run |
| model_agreement | at most 20 % | tt 1.99; ss_hot 4.37; ss_cold 0.28; ff_hot 3.56; ff_cold 0.38 | model and transistors, CI run |
| logic_failures | 0 checks | 0, with 59 listed misses | RTL and model, CI run |
| logic_cases | at least 5 | 18 | RTL and model, CI run |
| reset_unknown | 0 bits | 0 | RTL in Icarus, CI run |
| flow rows | slack, violations, periods, derate | not built (pending) | flow |

The lane's deskew code at each corner is the code of model lane 0 after the
logic's training on the model at the same corner and wire scale (41 at tt,
31 at ss_hot, 30 at ss_cold, 11 at ff_hot and 11 at ff_cold with the
aggressors at 0 UI and the wires as drawn), and its aggressors carry the
PRBS7 shifts that the model found worst. The margin at ss_hot, 0.2023 UI, is
thin.

Since that run the samplers' master latch is cmlmaster, four times cmllatch
with an eight-times latching pair, and the latches' clock gates are biased
from an RVT replica (vlatch). Runs outside CI on branch sampler, on the
schematic with doubled wires, gave offset_wire2x within 15 mV at every corner
(10.10 to 13.04 mV) and a held master swing of at least 0.321 V. The leaf cell
sheets (doc/cells.rst, section 4) give those runs and the clock rows that the larger
master moved. The table above was not rerun.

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
