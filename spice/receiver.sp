* ----------------------------------------------------------------------------
* receiver.sp  Termination, two samplers, converters and demultiplexers
* ----------------------------------------------------------------------------

.subckt receiver vdd vss vlatch pad vref ck ckb
+ phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7
+ pho0 pho1 pho2 pho3 pho4 pho5 pho6 pho7
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7

Xterm vdd vss pad rxterm

* even branch, rising edge of ck
Xsampeven vdd vss vlatch pad vref ck  ckb se seb cmlsamp
Xconveven vdd vss se seb de cml2cmos
Xdmxeven  vdd vss de phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7
+         qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 demux8

* odd branch, falling edge of ck
Xsampodd  vdd vss vlatch pad vref ckb ck  so sob cmlsamp
Xconvodd  vdd vss so sob do cml2cmos
Xdmxodd   vdd vss do pho0 pho1 pho2 pho3 pho4 pho5 pho6 pho7
+         qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 demux8

* wires between the cells (spice/wires.sp)
cwpad pad vss {len_rxpad*wire_cap_um*wire_scale*cap_scale}
cwse  se  vss {len_samp_conv*wire_cap_um*wire_scale*cap_scale}
cwseb seb vss {len_samp_conv*wire_cap_um*wire_scale*cap_scale}
cwso  so  vss {len_samp_conv*wire_cap_um*wire_scale*cap_scale}
cwsob sob vss {len_samp_conv*wire_cap_um*wire_scale*cap_scale}
cwde  de  vss {len_conv_dmx*wire_cap_um*wire_scale*cap_scale}
cwdo  do  vss {len_conv_dmx*wire_cap_um*wire_scale*cap_scale}
.ends
