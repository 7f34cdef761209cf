cerd2d transmitter block bench, PRBS7 at 25 Gb/s into the 6 mm channel
* ----------------------------------------------------------------------------
* tx.sp  Transmitter into channel and termination, bits checked
* ----------------------------------------------------------------------------
* Run from the repository root:
*   python3 benches/blocks/txstim.py run
* which writes the stimulus into build/blocks and runs this deck there, so the
* data files and the log land in build/blocks.

* models, supply, temperature and passive spread from blockbench.py
.include ../../build/blocks/corner.inc
.param vcm_level=0.45 ck_delay=43p ck_swing=0.4 pad_cap=120f

.include ../../build/kit/stdcells.sp
.include ../../spice/wires.sp
.include ../../build/cells/txmux8.spice
.include ../../build/cells/cmlsel2.spice
.include ../../build/cells/cml2cmos.spice
.include ../../build/cells/sstdrv.spice
.include ../../spice/transmitter.sp
.include ../../channel/chan6mm.sp
.include ../../build/blocks/txstim.inc
.include ../../build/blocks/txcode.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vtx   vdd   0  {vdd}
vkit  vdk   0  {vdd}
vterm vdt   0  {vdd}
vss   vss   0  0
vbias vcms  0  {vcm_level}
rbias vcms  vcm  50

* ----------------------------------------------------------------------------
* Clock, 12.5 GHz from 50 ohm
* ----------------------------------------------------------------------------
* The sine starts at ck_delay, so its first rising crossing is phe0 + ck_delay.
vck  cks  0  sin(0.45 {ck_swing/2} 12.5g {200p+ck_delay})
vckb ckbs 0  sin(0.45 {-ck_swing/2} 12.5g {200p+ck_delay})
rck  cks  ck  50
rckb ckbs ckb 50

* ----------------------------------------------------------------------------
* Words and phases through kit inverters
* ----------------------------------------------------------------------------
xide0 vss vdk sde0 de0 INVx1_ASAP7_75t_R
xide1 vss vdk sde1 de1 INVx1_ASAP7_75t_R
xide2 vss vdk sde2 de2 INVx1_ASAP7_75t_R
xide3 vss vdk sde3 de3 INVx1_ASAP7_75t_R
xide4 vss vdk sde4 de4 INVx1_ASAP7_75t_R
xide5 vss vdk sde5 de5 INVx1_ASAP7_75t_R
xide6 vss vdk sde6 de6 INVx1_ASAP7_75t_R
xide7 vss vdk sde7 de7 INVx1_ASAP7_75t_R
xido0 vss vdk sdo0 do0 INVx1_ASAP7_75t_R
xido1 vss vdk sdo1 do1 INVx1_ASAP7_75t_R
xido2 vss vdk sdo2 do2 INVx1_ASAP7_75t_R
xido3 vss vdk sdo3 do3 INVx1_ASAP7_75t_R
xido4 vss vdk sdo4 do4 INVx1_ASAP7_75t_R
xido5 vss vdk sdo5 do5 INVx1_ASAP7_75t_R
xido6 vss vdk sdo6 do6 INVx1_ASAP7_75t_R
xido7 vss vdk sdo7 do7 INVx1_ASAP7_75t_R
xipe0 vss vdk sphe0 phe0 INVx2_ASAP7_75t_R
xipe1 vss vdk sphe1 phe1 INVx2_ASAP7_75t_R
xipe2 vss vdk sphe2 phe2 INVx2_ASAP7_75t_R
xipe3 vss vdk sphe3 phe3 INVx2_ASAP7_75t_R
xipe4 vss vdk sphe4 phe4 INVx2_ASAP7_75t_R
xipe5 vss vdk sphe5 phe5 INVx2_ASAP7_75t_R
xipe6 vss vdk sphe6 phe6 INVx2_ASAP7_75t_R
xipe7 vss vdk sphe7 phe7 INVx2_ASAP7_75t_R
xipo0 vss vdk spho0 pho0 INVx2_ASAP7_75t_R
xipo1 vss vdk spho1 pho1 INVx2_ASAP7_75t_R
xipo2 vss vdk spho2 pho2 INVx2_ASAP7_75t_R
xipo3 vss vdk spho3 pho3 INVx2_ASAP7_75t_R
xipo4 vss vdk spho4 pho4 INVx2_ASAP7_75t_R
xipo5 vss vdk spho5 pho5 INVx2_ASAP7_75t_R
xipo6 vss vdk spho6 pho6 INVx2_ASAP7_75t_R
xipo7 vss vdk spho7 pho7 INVx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Transmitter, pads, channel and termination
* ----------------------------------------------------------------------------
xtx vdd vss vcm de0 de1 de2 de3 de4 de5 de6 de7
+ do0 do1 do2 do3 do4 do5 do6 do7
+ phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7
+ pho0 pho1 pho2 pho3 pho4 pho5 pho6 pho7
+ ck ckb pad cal0 cal1 cal2 cal3 transmitter

cpad  pad  0  {cap_scale*pad_cap}
xch   qa pad qb fara far farb chan6mm
cfar  far  0  {cap_scale*pad_cap}
rfar  vdt  far  {res_scale*50}

* quiet aggressors, held high through 50 ohm at both ends
rqa   vdt  qa   {res_scale*50}
rqb   vdt  qb   {res_scale*50}
rfa   vdt  fara {res_scale*50}
rfb   vdt  farb {res_scale*50}

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.options maxstep=0.5p
.tran 0.5p 7.2n

.control
* A failed run leaves tend at 0, and the deck exits 1.
let tend = 0
run
let tend = time[length(time) - 1]
if tend < 7.19e-9
  echo tx run stopped early
  quit 1
end
meas tran itx  avg i(vtx)   from=1.16n to=7.16n
meas tran iterm avg i(vterm) from=1.16n to=7.16n
meas tran vsup avg v(vdd) from=1.16n to=7.16n
let tx_power_mw = -itx * vsup * 1e3
let line_power_mw = -iterm * vsup * 1e3
echo "tx_power_mw      = $&tx_power_mw"
echo "line_power_mw    = $&line_power_mw"
set wr_singlescale
set wr_vecnames
linearize v(pad) v(far) v(ck) v(ckb) v(xtx.ser) v(xtx.serb) v(xtx.cmos) v(xtx.ee) v(xtx.oo) v(phe0) v(de0)
wrdata tx.dat v(far) v(pad)
wrdata txall.dat v(pad) v(far) v(ck) v(ckb) v(xtx.ser) v(xtx.serb) v(xtx.cmos) v(xtx.ee) v(xtx.oo) v(phe0) v(de0)
echo "tx transient done"
quit
.endc
.end
