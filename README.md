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
distribution buffer and a per-lane deskew chain with switched loads.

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
 clock lane: Q clock --> cmlsel2 (inputs held) ==> cml2cmos --> sstdrv, one a pad --[ chan6mm ]-- clkrx ==> ckbuf (18-lane load) ==> ckdeskew (dsk[5:0]) ==+
```

## 2. Results

Every figure below comes from the whole sign-off run of .ci/run on a clean
clone at commit ac1f9aa, from the bench logs of that run. Transistor figures
are from the schematic netlists of the leaf cells, pre-layout, with no
extracted parasitics. ngspice's devices are noiseless in transient, so a bit
count proves no low error rate. The margin is the model's estimate at 1e-12,
which assumes 0.5 ps rms random jitter and no other noise.

The table gives each row of the specification and of the project's own
configuration at every corner that it is held at.

| Row | Limit | Figures by corner (aggressor phase, wire scale) | Source |
|---|---|---|---|
| prbs_tt, prbs_bits_tt | 0 errors in at least 127 bits | tt: 0 in 142 | transistors |
| prbs_all, prbs_bits_all | 0 errors in at least 127 bits | tt 0 in 142; ss_cold 0 in 142; ff_hot 0 in 141; ff_cold 0 in 141; ss_hot no figure (pending) | transistors |
| prbs_slow, prbs_bits_slow | 0 errors in at least 127 bits | ss_cold 0 in 142 (0 UI), 0 in 140 (0.5 UI); ss_hot no figure (pending) | transistors |
| eye_width | at least 0.55 UI | ss_cold 0.7552 (0 UI), 0.8913 (0.5 UI); ss_hot no figure (pending) | transistors |
| eye_height | at least 90 mV | ss_cold 199.80 (0 UI), 121.93 (0.5 UI); ss_hot no figure (pending) | transistors |
| eye_width_wire2x | at least 0.55 UI | ss_cold 0.7423 (0 UI), 0.8847 (0.5 UI); ss_hot no figure (pending) | transistors |
| eye_height_wire2x | at least 90 mV | ss_cold 197.09 (0 UI), 120.40 (0.5 UI); ss_hot no figure (pending) | transistors |
| prbs_wire2x, prbs_bits_wire2x | 0 errors in at least 127 bits | ss_cold 0 in 140 at both phases; ss_hot no figure (pending) | transistors |
| energy | at most 1.2 pJ/bit | tt 0.9364 (stretch 0.8 missed) | transistors |
| deskew_range | at least 40 ps | tt 54.15; ss_hot 57.05; ss_cold 61.52; ff_hot 43.79; ff_cold 42.87 | transistors |
| deskew_step | at most 2.5 ps | tt 1.09; ss_hot 1.49; ss_cold 1.48; ff_hot 0.84; ff_cold 0.76 | transistors |
| deskew_monotonic | 0 steps | 0 at every corner | transistors |
| deskew_swing (own row) | at least 0.3 V | tt 0.325; ss_hot 0.062; ss_cold 0.310; ff_hot 0.241; ff_cold 0.432 (pending) | transistors |
| clock_dcd | at most 2.0 ps | tt 0.912; ss_cold 1.436; ff_hot 1.012; ff_cold 0.695; ss_hot no figure (pending) | transistors |
| margin | at least 0.20 UI | tt 0.3032; ss_cold 0.3442; ff_hot 0.3978; ff_cold 0.3620; ss_hot no figure (pending) | model |
| margin_wire2x | at least 0.20 UI | tt 0.3300; ss_cold 0.2992; ff_hot 0.3026; ff_cold 0.3650; ss_hot no figure (pending) | model |
| model_agreement | at most 20 % | tt 2.27; ss_cold 1.55; ff_hot 3.39; ff_cold 0.81; ss_hot no figure (pending) | model and transistors |
| logic_failures | 0 checks | 0, with 103 listed misses | RTL and model |
| logic_cases | at least 5 | 18 | RTL and model |
| reset_unknown | 0 bits | 0 | RTL, Icarus |
| flow rows | slack, violations, periods, derate | not built (pending) | flow |

The lane's deskew code at each corner is the code of model lane 0 after the
logic's training on the model at the same corner, and its aggressors carry the
PRBS7 shifts that the model found worst. The eye at typical is plotted in
doc/eye_tt.png, the model's bathtub at tt with lane 0's sampling phases in
doc/bathtub_tt.png (benches/bathtubplot.py on the tt model run of that
sign-off), a training trace in doc/training_tt.png, and the channel's
loss and crosstalk in doc/channel_loss.png. What is not met stands in
signoff/pending with its reason, which CI prints.

The documents in doc/ describe each part: lane.rst the transistor lane and
its CPU, clock.rst the clock path with the deskew and duty-cycle benches,
model.rst the real-number model and its margin, logic.rst the logic and its
bench, crossed_corners.rst the block benches at crossed corners,
design_review.rst the review findings with their tests, and
design_failures.rst the failures met, with cause and fix.

## 3. Use

The main job builds the cells and runs the lane at the typical corner, which
prints its figures:

```
make lane
```

The tests build everything from source and pass the measurement, channel,
clock, model and logic tests (the logic's lint in Verilator and its read by
Yosys among them):

```
make test
```

`signoff run signoff/cerd2d.toml` runs the whole sign-off. CI runs
`.ci/run`, which installs what it needs, runs `make test` and then the whole
sign-off, and prints signoff/pending. One bench at one corner runs as
`signoff sim signoff/cerd2d.toml BENCH --corner tt` (lane, model, deskew,
clkdcd, logic).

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
| benches/ | the lane, model, deskew, clkdcd and logic benches, their measurement code and the block benches |
| tools/ | build helpers: wire loads on leaf netlists, kit cells for ngspice |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | the datasheet, design review, design-failure notes and plots |
