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
 clock lane: same transmitter, 1010 on Q --> 2 pads --[ chan6mm ]-- clkrx ==> ckbuf (18-lane load) ==> ckdeskew (dsk[5:0]) ==+
```

## 2. Results

The figures below come from one run of the lane bench (benches/lane.py) at
the typical corner (tt, 0.7 V, 25 C, aggressors at 0 UI) on the schematic
netlists of the leaf cells, pre-layout, with no extracted parasitics. ngspice's
devices are noiseless in transient, so the bit count proves no low error rate.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at 25 Gb/s | 0 of 157 bits | 0 of at least 127 | lane, tt, transistors |
| Eye width at the sampler input | 0.81 UI | 0.55 UI at ss (stretch 0.65) | lane, tt, transistors |
| Eye height at the sampler input | 222 mV | 90 mV at ss | lane, tt, transistors |
| Energy, data path and receive clock path | 0.99 pJ/bit | 1.2 pJ/bit (stretch 0.8) | lane, tt, transistors |
| Energy of the clock transmitter, apart | 0.26 pJ/bit | none | lane, tt, transistors |
| Channel loss at 12.5 GHz | -3.0 dB | -3 +-0.3 dB | channel/check_channel.py, ngspice .ac of the generated channel netlist |
| Far-end crosstalk at 12.5 GHz, each aggressor | -25.0 dB | about -25 dB | channel/check_channel.py, ngspice .ac of the generated channel netlist |

The whole sign-off run also carried the lane at ss_hot (0.665 V, 125 C) and
ff_hot (0.735 V, 125 C) with no error in 157 bits. At ss_hot the eye at the
sampler input was 0.667 UI and 181 mV with the aggressors at 0 UI, and
0.778 UI and 107 mV with them at 0.5 UI. At ss_cold and ff_cold the lane's
operating point does not solve yet, so those rows stand open. doc/lane.rst
gives every run's figures and CPU time.

The eye at typical is plotted in doc/eye_tt.png, and the channel's loss and
crosstalk in doc/channel_loss.png. The lane runs with a fixed deskew code
(10) until the logic trains it on the model. The slow and fast corners, the
model, the logic, the flow, the deskew and duty-cycle benches and the planted
faults are not done yet, and each stands in signoff/pending with its reason.
doc/lane.rst describes the lane bench and its figures, doc/design_review.rst
the review findings and their tests, and doc/design_failures.rst the failures
met so far.

## 3. Use

The main job builds the cells and runs the lane at the typical corner, which
prints its figures:

```
make lane
```

The tests build everything from source and pass the measurement and channel
tests:

```
make test
```

`signoff run signoff/cerd2d.toml` runs the whole sign-off. CI runs
`.ci/run`, which installs what it needs, runs `make test` and then the whole
sign-off, and prints signoff/pending.

## 4. Tools

The project needs these tools on the path: ngspice 45 with the BSIM-CMG OSDI
model of the ASAP7 kit in `$PDK_ROOT/asap7`, xschem, GNU make, Python 3 with
numpy and pytest, and `signoff`, the project's sign-off command. The last line
of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

## 5. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one a file, and the device symbols in cells/sym/ |
| spice/ | hand-written SPICE levels: transmitter, sampler, receiver, clock path, slice |
| channel/ | the channel generator, its generated model, pads and the channel check |
| benches/ | the lane bench, its measurement library and the block benches |
| tools/ | build helpers: wire loads on leaf netlists, kit cells for ngspice |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases/ for inputs written here, faults/ for planted bugs |
| doc/ | the datasheet, design review, design-failure notes and plots |
