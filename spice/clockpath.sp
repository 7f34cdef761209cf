* ----------------------------------------------------------------------------
* clockpath.sp  Forwarded clock receive path, pads to samplers
* ----------------------------------------------------------------------------

* The distribution buffer drives the spine of all 18 lanes. The 17 other
* lanes' deskew inputs are lumped as capacitors of one ckdeskew input each
* (coupling capacitor in series with the first pair's gate, plus its wire).

.subckt clockpath vdd vss ibias padp padn dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 ck ckb
+ vcm
.param deskew_input_cap=3.4f spine_cap=75f other_lanes=17

* ---- bias and clock receiver
xbias vdd vss ibias vcm biasgen
xrx   vdd vss vcm padp padn rx rxb clkrx

* ---- distribution buffer and the spine
xdist vdd vss vcm rx rxb spine spineb ckbuf
cspine   spine  vss {spine_cap*cap_scale}
cspineb  spineb vss {spine_cap*cap_scale}
clanes   spine  vss {other_lanes*deskew_input_cap*cap_scale}
clanesb  spineb vss {other_lanes*deskew_input_cap*cap_scale}

* ---- this lane's deskew chain
xdsk vdd vss vcm spine spineb dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 ck ckb ckdeskew

.ends clockpath
