cerd2d deskew chain bench, all 64 codes in one transient
* ----------------------------------------------------------------------------
* deskew.sp  Delay of ckdeskew at every code, stepped in one run
* ----------------------------------------------------------------------------
* Run from the repository root:
*   python3 benches/blocks/blockbench.py deskew run [NAME=VALUE ...]
* which writes the corner into build/blocks and runs this deck there.

* models, supply, temperature and passive spread from blockbench.py
.include ../../build/blocks/corner.inc

.include ../../build/kit/stdcells.sp
.include ../../build/cells/biasgen.spice
.include ../../build/cells/ckdeskew.spice
.include ../../build/cells/dskdec.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param period=80p edge=20p
.param start=1.2n dwell=400p settle=240p
* sampler_cap: both samplers' clock pins, 19.4 fF a side small-signal at tt
.param sampler_cap=20f ck_low=0.25 ck_high=0.65

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdsk  vdd  0  {vdd}
vkit  vdk  0  {vdd}
vss   vss  0  0
ibias 0    ibias  50u
xbias vdd vss ibias vcm vlatch biasgen

* ----------------------------------------------------------------------------
* Input clock, 12.5 GHz through 50 ohm, ckbuf levels
* ----------------------------------------------------------------------------
vckp  ckp  0  pulse({ck_low} {ck_high} 0 {edge} {edge} {period/2-edge} {period})
vckn  ckn  0  pulse({ck_high} {ck_low} 0 {edge} {edge} {period/2-edge} {period})
rckp  ckp  a   50
rckn  ckn  ab  50

* ----------------------------------------------------------------------------
* Code, binary through kit inverters, one code a dwell
* ----------------------------------------------------------------------------
* Each source is the complement of its bit because the inverter turns it over.
vb0  nb0  0  pulse({vdd} 0 {start+1*dwell}  10p 10p {1*dwell-10p}  {2*dwell})
vb1  nb1  0  pulse({vdd} 0 {start+2*dwell}  10p 10p {2*dwell-10p}  {4*dwell})
vb2  nb2  0  pulse({vdd} 0 {start+4*dwell}  10p 10p {4*dwell-10p}  {8*dwell})
vb3  nb3  0  pulse({vdd} 0 {start+8*dwell}  10p 10p {8*dwell-10p}  {16*dwell})
vb4  nb4  0  pulse({vdd} 0 {start+16*dwell} 10p 10p {16*dwell-10p} {32*dwell})
vb5  nb5  0  pulse({vdd} 0 {start+32*dwell} 10p 10p {32*dwell-10p} {64*dwell})
xinv0 vss vdk nb0 dsk0 INVx2_ASAP7_75t_R
xinv1 vss vdk nb1 dsk1 INVx2_ASAP7_75t_R
xinv2 vss vdk nb2 dsk2 INVx2_ASAP7_75t_R
xinv3 vss vdk nb3 dsk3 INVx2_ASAP7_75t_R
xinv4 vss vdk nb4 dsk4 INVx2_ASAP7_75t_R
xinv5 vss vdk nb5 dsk5 INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Code decoder, deskew chain and the samplers' clock inputs
* ----------------------------------------------------------------------------
xdec vdd vss dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33
+ therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51
+ therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 dskdec
xdsk vdd vss vcm a ab therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17
+ therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26
+ therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35
+ therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44
+ therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53
+ therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62
+ therm63 q qb ckdeskew
cq   q   vss  {sampler_cap*cap_scale}
cqb  qb  vss  {sampler_cap*cap_scale}

.option maxstep=1p
* Stacked logic nodes float at -40 C and stop the operating point. Shunts of
* 1 Gohm on every node fix it and draw under 1 nA each.
.option rshunt=1e9
.tran 0.5p {start+64*dwell}

* ----------------------------------------------------------------------------
* Delay table
* ----------------------------------------------------------------------------
* The delay is taken from an input edge to the next output edge, so it is known
* modulo one period. It is unwrapped against the previous code, which holds for
* any step below half a period.
.control
set noaskquit
run
let start = 1.2e-9
let dwell = 400e-12
let settle = 240e-12
let period_ps = 80
let delay = vector(64)
let swing = vector(64)
let misses = 0
let wrap = 0
let code = 0
while code lt 64
  let t_from = start + code*dwell + settle
  let t_to = start + (code+1)*dwell
  let t_in = -1
  let t_out = -1
  let swing_p = -1
  let swing_n = -1
  meas tran t_in when v(a)=v(ab) rise=1 from=$&t_from to=$&t_to
  if t_in gt 0
    meas tran t_out when v(q)=v(qb) rise=1 from=$&t_in to=$&t_to
  end
  meas tran swing_p pp v(q) from=$&t_from to=$&t_to
  meas tran swing_n pp v(qb) from=$&t_from to=$&t_to
  if t_out gt 0
    let this = (t_out - t_in)*1e12 + wrap
    if code gt 0
      if this lt delay[code-1] - period_ps/2
        let wrap = wrap + period_ps
        let this = this + period_ps
      end
      if this gt delay[code-1] + period_ps/2
        let wrap = wrap - period_ps
        let this = this - period_ps
      end
    end
    let delay[code] = this
  else
    let misses = misses + 1
    let delay[code] = 0
  end
  if swing_p lt 0
    let misses = misses + 1
  end
  if swing_n lt 0
    let misses = misses + 1
  end
  let swing[code] = swing_p
  if swing_n lt swing_p
    let swing[code] = swing_n
  end
  let delay_now = delay[code]
  let swing_now = swing[code]
  echo code $&code delay_ps $&delay_now swing_v $&swing_now
  let code = code + 1
end

let max_step = 0
let nonmono = 0
let code = 1
while code lt 64
  let step = delay[code] - delay[code-1]
  if abs(step) gt max_step
    let max_step = abs(step)
  end
  if step le 0
    let nonmono = nonmono + 1
  end
  let code = code + 1
end
let range = delay[63] - delay[0]
let swing_min = vecmin(swing)
let delay_first = delay[0]
let delay_last = delay[63]

* A missed edge or swing reading makes every figure fail.
if misses gt 0
  let range = 0
  let max_step = 1e3
  let nonmono = 64
  let swing_min = 0
end
echo failed_measurements = $&misses
echo range_ps = $&range
echo max_step_ps = $&max_step
echo nonmonotonic_steps = $&nonmono
echo swing_min_v = $&swing_min
echo delay_code0_ps = $&delay_first
echo delay_code63_ps = $&delay_last
echo deskew transient done
.endc

.end
