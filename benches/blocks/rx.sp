cerd2d receiver: PRBS7 at 25 Gb/s through both samplers and demultiplexers
* ----------------------------------------------------------------------------
* rx.sp  Receiver bench, PRBS7 words checked against the bits sent
* ----------------------------------------------------------------------------

* Run from the repository root:
*   python3 benches/blocks/rxstim.py run
* which writes the stimulus into build/blocks and runs this deck there.
* Includes are relative to this deck.

* models, supply, temperature and passive spread from blockbench.py
.include ../../build/blocks/corner.inc

.include ../../build/kit/stdcells.sp
.include ../../spice/wires.sp
.include ../../build/cells/rxterm.spice
.include ../../build/cells/cmllatch.spice
.include ../../build/cells/cmlmaster.spice
.include ../../build/cells/cml2cmos.spice
.include ../../build/cells/demux8.spice
.include ../../spice/cmlsamp.sp
.include ../../spice/receiver.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Bit n is centred at n*40 ps. The rising edge of ck at 80*m ps samples bit 2m.
* phase_delay places the rising edge of phe0 against the edge that samples
* bit 0; inv_delay takes out the kit inverter, and phe0_edge_ps reports the
* edge as measured at the pin.
.param ui=40p period=80p word=640p
.param phase_delay=0p
.param inv_delay=5p
.param vcm_level=0.45 clock_swing=0.4
.csparam vdd_level={vdd}
.csparam phase_delay_value={phase_delay}
.csparam term_ohms={50*res_scale}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vphs  vddph 0 {vdd}
Vcm   vcmsrc 0 {vcm_level}
Rcm   vcmsrc vcm 50
Vref  vref  0 {0.75*vdd}

* ----------------------------------------------------------------------------
* Line: 50 ohm source, PRBS7 from rxstim.py
* ----------------------------------------------------------------------------
.include ../../build/blocks/rxstim.inc
Rline linesrc pad 50

* ----------------------------------------------------------------------------
* Clock: 12.5 GHz sine pair through 50 ohm, rising ck at 0 ps
* ----------------------------------------------------------------------------
Vck   cksrc  0 SIN({vcm_level} {clock_swing/2}  12.5g)
Vckb  ckbsrc 0 SIN({vcm_level} {-clock_swing/2} 12.5g)
Rck   cksrc  ck  50
Rckb  ckbsrc ckb 50

* ----------------------------------------------------------------------------
* Demultiplexer phases through kit inverters
* ----------------------------------------------------------------------------
* A source pulse is low while its phase is high. Even phase k rises at
* 80*k + phase_delay, odd phases 40 ps later; the first pulses land in word 1.
.param pe={word + phase_delay - inv_delay}
Vpe0 pes0 0 PULSE({vdd} 0 {pe+0*period}  4p 4p 76p {word})
Vpe1 pes1 0 PULSE({vdd} 0 {pe+1*period}  4p 4p 76p {word})
Vpe2 pes2 0 PULSE({vdd} 0 {pe+2*period}  4p 4p 76p {word})
Vpe3 pes3 0 PULSE({vdd} 0 {pe+3*period}  4p 4p 76p {word})
Vpe4 pes4 0 PULSE({vdd} 0 {pe+4*period}  4p 4p 76p {word})
Vpe5 pes5 0 PULSE({vdd} 0 {pe+5*period}  4p 4p 76p {word})
Vpe6 pes6 0 PULSE({vdd} 0 {pe+6*period}  4p 4p 76p {word})
Vpe7 pes7 0 PULSE({vdd} 0 {pe+7*period}  4p 4p 76p {word})
Vpo0 pos0 0 PULSE({vdd} 0 {pe+0*period+ui} 4p 4p 76p {word})
Vpo1 pos1 0 PULSE({vdd} 0 {pe+1*period+ui} 4p 4p 76p {word})
Vpo2 pos2 0 PULSE({vdd} 0 {pe+2*period+ui} 4p 4p 76p {word})
Vpo3 pos3 0 PULSE({vdd} 0 {pe+3*period+ui} 4p 4p 76p {word})
Vpo4 pos4 0 PULSE({vdd} 0 {pe+4*period+ui} 4p 4p 76p {word})
Vpo5 pos5 0 PULSE({vdd} 0 {pe+5*period+ui} 4p 4p 76p {word})
Vpo6 pos6 0 PULSE({vdd} 0 {pe+6*period+ui} 4p 4p 76p {word})
Vpo7 pos7 0 PULSE({vdd} 0 {pe+7*period+ui} 4p 4p 76p {word})
Xie0 0 vddph pes0 phe0 INVx2_ASAP7_75t_R
Xie1 0 vddph pes1 phe1 INVx2_ASAP7_75t_R
Xie2 0 vddph pes2 phe2 INVx2_ASAP7_75t_R
Xie3 0 vddph pes3 phe3 INVx2_ASAP7_75t_R
Xie4 0 vddph pes4 phe4 INVx2_ASAP7_75t_R
Xie5 0 vddph pes5 phe5 INVx2_ASAP7_75t_R
Xie6 0 vddph pes6 phe6 INVx2_ASAP7_75t_R
Xie7 0 vddph pes7 phe7 INVx2_ASAP7_75t_R
Xio0 0 vddph pos0 pho0 INVx2_ASAP7_75t_R
Xio1 0 vddph pos1 pho1 INVx2_ASAP7_75t_R
Xio2 0 vddph pos2 pho2 INVx2_ASAP7_75t_R
Xio3 0 vddph pos3 pho3 INVx2_ASAP7_75t_R
Xio4 0 vddph pos4 pho4 INVx2_ASAP7_75t_R
Xio5 0 vddph pos5 pho5 INVx2_ASAP7_75t_R
Xio6 0 vddph pos6 pho6 INVx2_ASAP7_75t_R
Xio7 0 vddph pos7 pho7 INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Receiver and word loads
* ----------------------------------------------------------------------------
Xrx vdd 0 vcm pad vref ck ckb
+ phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7
+ pho0 pho1 pho2 pho3 pho4 pho5 pho6 pho7
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 receiver

Xle0 0 vddph qe0 nle0 INVx1_ASAP7_75t_R
Xle1 0 vddph qe1 nle1 INVx1_ASAP7_75t_R
Xle2 0 vddph qe2 nle2 INVx1_ASAP7_75t_R
Xle3 0 vddph qe3 nle3 INVx1_ASAP7_75t_R
Xle4 0 vddph qe4 nle4 INVx1_ASAP7_75t_R
Xle5 0 vddph qe5 nle5 INVx1_ASAP7_75t_R
Xle6 0 vddph qe6 nle6 INVx1_ASAP7_75t_R
Xle7 0 vddph qe7 nle7 INVx1_ASAP7_75t_R
Xlo0 0 vddph qo0 nlo0 INVx1_ASAP7_75t_R
Xlo1 0 vddph qo1 nlo1 INVx1_ASAP7_75t_R
Xlo2 0 vddph qo2 nlo2 INVx1_ASAP7_75t_R
Xlo3 0 vddph qo3 nlo3 INVx1_ASAP7_75t_R
Xlo4 0 vddph qo4 nlo4 INVx1_ASAP7_75t_R
Xlo5 0 vddph qo5 nlo5 INVx1_ASAP7_75t_R
Xlo6 0 vddph qo6 nlo6 INVx1_ASAP7_75t_R
Xlo7 0 vddph qo7 nlo7 INVx1_ASAP7_75t_R

* Nodes of the demultiplexers have no DC path at -40 C on slow devices, and
* the operating point fails. Shunts of 1 Gohm on every node fix it and draw
* under 0.74 nA each, against about 0.4 mA in each sampler latch.
.option rshunt=1e9
.tran 0.5p 9.2n

* ----------------------------------------------------------------------------
* Word check
* ----------------------------------------------------------------------------
* Words 3 to 11 are checked (144 bits). The word captured in word w is read in
* word w+1, 150 ps and 560 ps after the rising edge of phe1 (pho1 for odd bits),
* so a word that changes more than once a word is a miss.
.control
run
set first_word = 3
set last_word  = 11
let word = 640e-12
let pdelay = phase_delay_value
let threshold = vdd_level / 2

* PRBS7 register, same polynomial and seed as the stimulus
let reg = vector(7) * 0 + 1
let errors = 0
let bits = 0
let swing_min = 1
let ckq_max = 0
let ckq_sum = 0
let ckq_count = 0
let cmos_sum = 0
let last_even = -1

let n = 0
while n < 16 * ($last_word + 1)
  let bit = abs(reg[6] - reg[5])
  let reg[6] = reg[5]
  let reg[5] = reg[4]
  let reg[4] = reg[3]
  let reg[3] = reg[2]
  let reg[2] = reg[1]
  let reg[1] = reg[0]
  let reg[0] = bit
  let w = floor(n / 16)
  let j = n - 16 * w
  let k = floor(j / 2)
  let odd = j - 2 * k

  if w >= $first_word
    let tread = (w + 1) * word + 80e-12 + pdelay + odd * 40e-12
    let tearly = tread + 150e-12
    let tlate = tread + 560e-12
    if odd
      meas tran vearly find v(qo$&k) at=$&tearly
      meas tran vlate  find v(qo$&k) at=$&tlate
    else
      meas tran vearly find v(qe$&k) at=$&tearly
      meas tran vlate  find v(qe$&k) at=$&tlate
    end
    let got_early = vearly gt threshold
    let got_late  = vlate  gt threshold
    if (got_early ne bit) or (got_late ne bit)
      let errors = errors + 1
      echo "miss: bit $&n of word $&w sent $&bit read $&got_early $&got_late"
    end
    let bits = bits + 1

    * even sampler: held swing and clock-to-output delay
    if odd eq 0
      let thold = n * 40e-12 + 70e-12
      meas tran vse  find v(xrx.se)  at=$&thold
      meas tran vseb find v(xrx.seb) at=$&thold
      let held = abs(vse - vseb)
      if held < swing_min
        let swing_min = held
      end
      if (last_even ge 0) and (bit ne last_even)
        let tstart = n * 40e-12 - 20e-12
        meas tran tclock when v(ck)=v(ckb) rise=1 td=$&tstart
        meas tran tout when v(xrx.se)=v(xrx.seb) cross=1 td=$&tclock
        meas tran tcmos when v(xrx.de)=threshold cross=1 td=$&tclock
        let ckq = tout - tclock
        let cmos_sum = cmos_sum + tcmos - tclock
        let ckq_sum = ckq_sum + ckq
        let ckq_count = ckq_count + 1
        if ckq > ckq_max
          let ckq_max = ckq
        end
      end
    end
  end
  if odd eq 0
    let last_even = bit
  end
  let n = n + 1
end

* power over the checked words, termination apart
let tfrom = $first_word * word
let tto = ($last_word + 1) * word
meas tran isupply avg i(vdd) from=$&tfrom to=$&tto
meas tran vpadavg avg v(pad) from=$&tfrom to=$&tto
meas tran tphase when v(phe0)=threshold rise=1

* A run cut short counts every bit as a miss, because a failed measurement
* keeps its previous value.
let tlast = time[length(time) - 1]
let rx_complete = tlast ge (tto + word + pdelay + 680e-12)
let rx_errors = errors + bits * (1 - rx_complete)
let rx_bits = bits
let sampler_swing_mv = swing_min * 1000
let sampler_ckq_ps = ckq_sum / ckq_count * 1e12
let sampler_ckq_max_ps = ckq_max * 1e12
let term_current = (vdd_level - vpadavg) / term_ohms
let rx_power_mw = (vdd_level * (-isupply - term_current)) * 1000
let rxterm_power_mw = vdd_level * term_current * 1000
let phe0_edge_ps = (tphase - word) * 1e12
let ck_to_cmos_ps = cmos_sum / ckq_count * 1e12

echo "rx_complete = $&rx_complete"
echo "rx_errors = $&rx_errors"
echo "rx_bits = $&rx_bits"
echo "sampler_swing_mv = $&sampler_swing_mv"
echo "sampler_ckq_ps = $&sampler_ckq_ps"
echo "sampler_ckq_max_ps = $&sampler_ckq_max_ps"
echo "rx_power_mw = $&rx_power_mw"
echo "rxterm_power_mw = $&rxterm_power_mw"
echo "ck_to_cmos_ps = $&ck_to_cmos_ps"
echo "phe0_edge_ps = $&phe0_edge_ps"
echo "rx transient done"
.endc

.end
