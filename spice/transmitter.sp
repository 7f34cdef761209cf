* ----------------------------------------------------------------------------
* transmitter.sp  Two 8:1 muxes, selector, converter and SST driver
* ----------------------------------------------------------------------------

.subckt transmitter vdd vss vcm de0 de1 de2 de3 de4 de5 de6 de7 do0 do1 do2 do3
+ do4 do5 do6 do7 phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7 pho0 pho1 pho2 pho3
+ pho4 pho5 pho6 pho7 ck ckb pad cal0 cal1 cal2 cal3

* half-rate branches
xmuxe vdd vss de0 de1 de2 de3 de4 de5 de6 de7 phe0 phe1 phe2 phe3 phe4 phe5
+ phe6 phe7 ee eeb txmux8
xmuxo vdd vss do0 do1 do2 do3 do4 do5 do6 do7 pho0 pho1 pho2 pho3 pho4 pho5
+ pho6 pho7 oo oob txmux8

* full-rate path
xsel  vdd vss vcm ee eeb oo oob ck ckb ser serb cmlsel2
xconv vdd vss ser serb cmos cml2cmos
xdrv  vdd vss cmos pad cal0 cal1 cal2 cal3 sstdrv

* wires between the cells (spice/wires.sp)
cwee   ee   vss {len_mux_sel*wire_cap_um*wire_scale*cap_scale}
cweeb  eeb  vss {len_mux_sel*wire_cap_um*wire_scale*cap_scale}
cwoo   oo   vss {len_mux_sel*wire_cap_um*wire_scale*cap_scale}
cwoob  oob  vss {len_mux_sel*wire_cap_um*wire_scale*cap_scale}
cwck   ck   vss {len_txclk*wire_cap_um*wire_scale*cap_scale}
cwckb  ckb  vss {len_txclk*wire_cap_um*wire_scale*cap_scale}
cwser  ser  vss {len_sel_conv*wire_cap_um*wire_scale*cap_scale}
cwserb serb vss {len_sel_conv*wire_cap_um*wire_scale*cap_scale}
cwcmos cmos vss {len_conv_drv*wire_cap_um*wire_scale*cap_scale}
cwpad  pad  vss {len_txpad*wire_cap_um*wire_scale*cap_scale}

.ends transmitter
