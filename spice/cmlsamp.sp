* ----------------------------------------------------------------------------
* cmlsamp.sp  Master-slave CML sampler, samples at the rising ck edge
* ----------------------------------------------------------------------------

* The master gets the clocks swapped, so it tracks while ck is low and the
* slave passes its decision on from the rising edge of ck. The odd sampler is
* this subcircuit with ck and ckb swapped at the instance. The master is
* cmlmaster, cmllatch at four times its fins and current, because the
* master's two pairs set the input offset. The slave decides on the master's
* regenerated output and stays a cmllatch.
.subckt cmlsamp vdd vss vcm d db ck ckb q qb
Xmaster vdd vss vcm d      db      ckb ck  master masterb cmlmaster
Xslave  vdd vss vcm master masterb ck  ckb q      qb      cmllatch
cwm     master  vss {len_samp_int*wire_cap_um*wire_scale*cap_scale}
cwmb    masterb vss {len_samp_int*wire_cap_um*wire_scale*cap_scale}
.ends
