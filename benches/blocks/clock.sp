cerd2d clock path bench, pads to the samplers' clock at codes 0, 32 and 63
* ----------------------------------------------------------------------------
* clock.sp  Delay, swing, duty cycle and power of the clock path
* ----------------------------------------------------------------------------
* Run from the repository root:
*   python3 benches/blocks/blockbench.py clock run [NAME=VALUE ...]
* which writes the corner into build/blocks and runs this deck there.

* models, supply, temperature and passive spread from blockbench.py
.include ../../build/blocks/corner.inc

.include ../../build/kit/stdcells.sp
.include ../../spice/wires.sp
.include ../../build/cells/biasgen.spice
.include ../../build/cells/clkrx.spice
.include ../../build/cells/ckbuf.spice
.include ../../build/cells/ckdeskew.spice
.include ../../build/cells/dskdec.spice
.include ../../spice/clockpath.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* sampler_cap: both samplers' clock pins, 19.4 fF a side small-signal at tt
.param period=80p edge=15p pad_cap=120f sampler_cap=20f
.param code32_at=5n code63_at=6n stop=7n window=400p

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vpath vdd  0  {vdd}
vkit  vdk  0  {vdd}
vss   vss  0  0
ibias 0    ibias  50u

* ----------------------------------------------------------------------------
* Forwarded clock at the pads
* ----------------------------------------------------------------------------
* A rail-to-rail source behind 50 ohm, like the SST driver, so that the pads
* swing between vdd/2 and vdd against the receiver's termination.
vsrcp srcp 0  pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vsrcn srcn 0  pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rsrcp srcp padp 50
rsrcn srcn padn 50
cpadp padp vss {pad_cap*cap_scale}
cpadn padn vss {pad_cap*cap_scale}

* ----------------------------------------------------------------------------
* Code 0, then 32, then 63, through kit inverters
* ----------------------------------------------------------------------------
vnb5  nb5  0  pwl(0 {vdd} {code32_at} {vdd} {code32_at+10p} 0)
vnb04 nb04 0  pwl(0 {vdd} {code63_at} {vdd} {code63_at+10p} 0)
xinv0 vss vdk nb04 dsk0 INVx2_ASAP7_75t_R
xinv1 vss vdk nb04 dsk1 INVx2_ASAP7_75t_R
xinv2 vss vdk nb04 dsk2 INVx2_ASAP7_75t_R
xinv3 vss vdk nb04 dsk3 INVx2_ASAP7_75t_R
xinv4 vss vdk nb04 dsk4 INVx2_ASAP7_75t_R
xinv5 vss vdk nb5  dsk5 INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Clock path and the samplers' clock inputs
* ----------------------------------------------------------------------------
xpath vdd vss ibias padp padn dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 ck ckb vcm vlatch clockpath
cck  ck  vss {sampler_cap*cap_scale}
cckb ckb vss {sampler_cap*cap_scale}

* Open readout of res_scale for the termination current below
vscale scale 0 {res_scale}

.option maxstep=1p
* Stacked logic nodes float at -40 C and stop the operating point. Shunts of
* 1 Gohm on every node fix it and draw under 1 nA each.
.option rshunt=1e9
.tran 0.5p {stop}

* ----------------------------------------------------------------------------
* Figures, one window at the end of each code
* ----------------------------------------------------------------------------
* Power is the clock path's supply less the pad termination current, which
* belongs to the clock transmitter's line current and is printed apart.

* Each delay is known modulo one period. Code 0 is taken below one period and
* each later code within 10 ps below to 70 ps above the code before it. The
* window timing below repeats code32_at, code63_at, stop and window.
.control
set noaskquit
run
let period_ps = 80
let window = 400e-12
let ends = vector(3)
let ends[0] = 5e-9
let ends[1] = 6e-9
let ends[2] = 7e-9
let delay = vector(3)
let duty = vector(3)
let swing = vector(3)
let power = vector(3)
let misses = 0
let slot = 0
while slot lt 3
  let t_from = ends[slot] - window
  let t_to = ends[slot]
  let t_pad = -1
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  let swing_p = -1
  let swing_n = -1
  let i_path = 1
  let v_padp = -1
  let v_padn = -1
  meas tran t_pad when v(padp)=v(padn) rise=1 from=$&t_from to=$&t_to
  if t_pad gt 0
    meas tran t_rise when v(ck)=v(ckb) rise=1 from=$&t_pad to=$&t_to
  end
  if t_rise gt 0
    meas tran t_fall when v(ck)=v(ckb) fall=1 from=$&t_rise to=$&t_to
  end
  if t_fall gt 0
    meas tran t_next when v(ck)=v(ckb) rise=1 from=$&t_fall to=$&t_to
  end
  meas tran swing_p pp v(ck) from=$&t_from to=$&t_to
  meas tran swing_n pp v(ckb) from=$&t_from to=$&t_to
  meas tran i_path avg i(vpath) from=$&t_from to=$&t_to
  meas tran v_padp avg v(padp) from=$&t_from to=$&t_to
  meas tran v_padn avg v(padn) from=$&t_from to=$&t_to
  let i_term = (2*v(vdd)[0] - v_padp - v_padn)/(50*v(scale)[0])
  let power[slot] = v(vdd)[0]*(-i_path - i_term)*1e3
  let swing[slot] = swing_p
  if swing_n lt swing_p
    let swing[slot] = swing_n
  end
  if swing_n lt 0
    let misses = misses + 1
  end
  if t_next gt 0
    let delay[slot] = (t_rise - t_pad)*1e12
    let duty[slot] = 100*(t_fall - t_rise)/(t_next - t_rise)
  else
    let misses = misses + 1
  end
  let slot = slot + 1
end
let delay0 = delay[0]
let delay32 = delay[1]
while delay32 lt delay0 - 10
  let delay32 = delay32 + period_ps
end
let delay63 = delay[2]
while delay63 lt delay32 - 10
  let delay63 = delay63 + period_ps
end
let power_term = v(vdd)[0]*i_term*1e3
let duty0 = duty[0]
let duty32 = duty[1]
let duty63 = duty[2]
let swing0 = swing[0]
let swing32 = swing[1]
let swing63 = swing[2]
let power0 = power[0]
let power32 = power[1]
let power63 = power[2]
let vcm_level = mean(v(vcm))

* A missed edge makes every figure fail.
if misses gt 0
  let delay0 = 0
  let delay32 = 0
  let delay63 = 0
  let swing0 = 0
  let swing32 = 0
  let swing63 = 0
end
echo failed_measurements = $&misses
echo delay_code0_ps = $&delay0
echo delay_code32_ps = $&delay32
echo delay_code63_ps = $&delay63
echo swing_code0_v = $&swing0
echo swing_code32_v = $&swing32
echo swing_code63_v = $&swing63
echo duty_code0_pct = $&duty0
echo duty_code32_pct = $&duty32
echo duty_code63_pct = $&duty63
echo power_code0_mw = $&power0
echo power_code32_mw = $&power32
echo power_code63_mw = $&power63
echo power_termination_mw = $&power_term
echo vcm_v = $&vcm_level
echo clock transient done
.endc

.end
