* ----------------------------------------------------------------------------
* clockpath.sp  Forwarded clock receive path, pads to samplers
* ----------------------------------------------------------------------------

* clockchain is the analog path, with the deskew chain's 63 thermometer lines
* as ports, and clockpath puts the static code decoder in front of it. The
* sign-off's transient benches drive clockchain's lines, because the decoder's
* 390 devices would cost two thirds of every clock path step while they only
* hold rail levels. The decoder bench checks those levels at every code.

* The distribution buffer drives the spine of all 18 lanes. The 17 other
* lanes' deskew inputs are lumped as capacitors of one ckdeskew input each
* (coupling capacitor in series with the first pair's gate), and the spine's
* wire as one capacitor of its whole length (spice/wires.sp).

.subckt clockchain vdd vss ibias padp padn therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33
+ therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51
+ therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 ck ckb vcm vlatch
.param deskew_input_cap=6.8f other_lanes=17

* ---- supply meters, one a block, for the energy by block
vmbias vdd vddbias 0
vmrx   vdd vddrx   0
vmdist vdd vdddist 0
vmdsk  vdd vdddsk  0

* ---- bias and clock receiver, vlatch for the samplers' clock gates
xbias vddbias vss ibias vcm vlatch biasgen
xrx   vddrx vss vcm padp padn rx rxb clkrx

* ---- distribution buffer and the spine
xdist vdddist vss vcm rx rxb spine spineb ckbuf
cspine   spine  vss {len_spine*wire_cap_um*wire_scale*cap_scale}
cspineb  spineb vss {len_spine*wire_cap_um*wire_scale*cap_scale}
clanes   spine  vss {other_lanes*deskew_input_cap*cap_scale}
clanesb  spineb vss {other_lanes*deskew_input_cap*cap_scale}

* ---- this lane's deskew chain
xdsk vdddsk vss vcm spine spineb therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25
+ therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34
+ therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43
+ therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52
+ therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61
+ therm62 therm63 ck ckb ckdeskew

* ---- wires between the cells (spice/wires.sp)
cwpadp   padp   vss {len_ckpad*wire_cap_um*wire_scale*cap_scale}
cwpadn   padn   vss {len_ckpad*wire_cap_um*wire_scale*cap_scale}
cwrx     rx     vss {len_rx_dist*wire_cap_um*wire_scale*cap_scale}
cwrxb    rxb    vss {len_rx_dist*wire_cap_um*wire_scale*cap_scale}
cwck     ck     vss {len_ck_samp*wire_cap_um*wire_scale*cap_scale}
cwckb    ckb    vss {len_ck_samp*wire_cap_um*wire_scale*cap_scale}

.ends clockchain

* ---- the receive clock path with its code decoder
.subckt clockpath vdd vss ibias padp padn dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 ck ckb
+ vcm vlatch
xdec vdd vss dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33
+ therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51
+ therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 dskdec
xchain vdd vss ibias padp padn therm1 therm2 therm3 therm4 therm5 therm6
+ therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25
+ therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34
+ therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43
+ therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52
+ therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61
+ therm62 therm63 ck ckb vcm vlatch clockchain
.ends clockpath
