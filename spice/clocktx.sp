* ----------------------------------------------------------------------------
* clocktx.sp  Forwarded clock transmitter, held selectors on the Q clock
* ----------------------------------------------------------------------------

* Each pad has the data transmitter's full-rate path without the 8:1
* multiplexers. The selector's data gates are tied to the rails, the levels
* that the multiplexers' CMOS outputs drive, so it passes its clock with the
* data selector's own clock-to-output delay.

.subckt clocktx vdd vss vcm ck ckb padp padn cal0 cal1 cal2 cal3

* ---- positive pad: even input high, odd input low
xselp  vdd vss vcm vdd vss vss vdd ck ckb serp serpb cmlsel2
xconvp vdd vss serp serpb cmosp cml2cmos
xdrvp  vdd vss cmosp padp cal0 cal1 cal2 cal3 sstdrv

* ---- negative pad: even input low, odd input high
xseln  vdd vss vcm vss vdd vdd vss ck ckb sern sernb cmlsel2
xconvn vdd vss sern sernb cmosn cml2cmos
xdrvn  vdd vss cmosn padn cal0 cal1 cal2 cal3 sstdrv

* ---- wires between the cells (spice/wires.sp)
cwck    ck    vss {len_txclk*wire_cap_um*wire_scale*cap_scale}
cwckb   ckb   vss {len_txclk*wire_cap_um*wire_scale*cap_scale}
cwserp  serp  vss {len_sel_conv*wire_cap_um*wire_scale*cap_scale}
cwserpb serpb vss {len_sel_conv*wire_cap_um*wire_scale*cap_scale}
cwsern  sern  vss {len_sel_conv*wire_cap_um*wire_scale*cap_scale}
cwsernb sernb vss {len_sel_conv*wire_cap_um*wire_scale*cap_scale}
cwcmosp cmosp vss {len_conv_drv*wire_cap_um*wire_scale*cap_scale}
cwcmosn cmosn vss {len_conv_drv*wire_cap_um*wire_scale*cap_scale}
cwpadp  padp  vss {len_txpad*wire_cap_um*wire_scale*cap_scale}
cwpadn  padn  vss {len_txpad*wire_cap_um*wire_scale*cap_scale}

.ends clocktx
