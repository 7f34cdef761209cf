* ----------------------------------------------------------------------------
* slice.sp  One data lane and its forwarded clock path
* ----------------------------------------------------------------------------

* The transmit die holds the data transmitter and the clock transmitter, whose
* pads carry the data path's full-rate half on the Q clock. The receive die
* holds the clock path and the receiver. Each group has its own supply so
* that the bench can meter the lane's data path and receive clock buffers
* apart from the clock transmitter. slicecore takes the deskew chain's
* thermometer lines, which the lane bench holds at DC, and slice adds the
* receive die's code decoder in front of them. drvcal0 to drvcal3 are the
* transmit die's static driver impedance code, shared by all three drivers.

.subckt slicecore vddtx vddctx vddrx vddrxck vss ibiastx ibiasrx wd0 wd1 wd2
+ wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 tphe0 tphe1 tphe2
+ tphe3 tphe4 tphe5 tphe6 tphe7 tpho0 tpho1 tpho2 tpho3 tpho4 tpho5 tpho6
+ tpho7 cki ckib ckq ckqb txpad ctxpadp ctxpadn rxpad crxpadp crxpadn vref
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37
+ therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46
+ therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55
+ therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 rphe0 rphe1
+ rphe2 rphe3 rphe4 rphe5 rphe6 rphe7 rpho0 rpho1 rpho2 rpho3 rpho4 rpho5
+ rpho6 rpho7 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7
+ drvcal0 drvcal1 drvcal2 drvcal3

* ---- transmit die: bias and clock buffers
xbiastx vddtx vss ibiastx vcmtx vlatchtx biasgen
xckbuftx vddtx vss vcmtx cki ckib cktx cktxb ckbuf
xckbufctx vddctx vss vcmtx ckq ckqb ckctx ckctxb ckbuf

* ---- data transmitter

xtx vddtx vss vcmtx wd0 wd2 wd4 wd6 wd8 wd10 wd12 wd14 wd1 wd3 wd5 wd7 wd9
+ wd11 wd13 wd15 tphe0 tphe1 tphe2 tphe3 tphe4 tphe5 tphe6 tphe7 tpho0 tpho1
+ tpho2 tpho3 tpho4 tpho5 tpho6 tpho7 cktx cktxb txpad drvcal0 drvcal1 drvcal2
+ drvcal3 transmitter

* ---- clock transmitter, Q clock half a UI after the data's I clock

xctx vddctx vss vcmtx ckctx ckctxb ctxpadp ctxpadn drvcal0 drvcal1 drvcal2
+ drvcal3 clocktx

* ---- receive die: clock path

xckpath vddrxck vss ibiasrx crxpadp crxpadn therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33
+ therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42
+ therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51
+ therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 ckrx ckrxb vcmrx vlatchrx clockchain

* ---- receiver

xrx vddrx vss vlatchrx rxpad vref ckrx ckrxb rphe0 rphe1 rphe2 rphe3 rphe4 rphe5
+ rphe6 rphe7 rpho0 rpho1 rpho2 rpho3 rpho4 rpho5 rpho6 rpho7 qe0 qe1 qe2 qe3
+ qe4 qe5 qe6 qe7 qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 receiver
.ends slicecore

* ---- the slice with the receive die's code decoder
.subckt slice vddtx vddctx vddrx vddrxck vss ibiastx ibiasrx wd0 wd1 wd2 wd3
+ wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 tphe0 tphe1 tphe2
+ tphe3 tphe4 tphe5 tphe6 tphe7 tpho0 tpho1 tpho2 tpho3 tpho4 tpho5 tpho6
+ tpho7 cki ckib ckq ckqb txpad ctxpadp ctxpadn rxpad crxpadp crxpadn vref
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 rphe0 rphe1 rphe2 rphe3 rphe4 rphe5 rphe6
+ rphe7 rpho0 rpho1 rpho2 rpho3 rpho4 rpho5 rpho6 rpho7 qe0 qe1 qe2 qe3 qe4
+ qe5 qe6 qe7 qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 drvcal0 drvcal1 drvcal2 drvcal3
xdec vddrxck vss dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 therm1 therm2 therm3 therm4
+ therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41
+ therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50
+ therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59
+ therm60 therm61 therm62 therm63 dskdec
xcore vddtx vddctx vddrx vddrxck vss ibiastx ibiasrx wd0 wd1 wd2 wd3 wd4 wd5
+ wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 tphe0 tphe1 tphe2 tphe3 tphe4
+ tphe5 tphe6 tphe7 tpho0 tpho1 tpho2 tpho3 tpho4 tpho5 tpho6 tpho7 cki ckib
+ ckq ckqb txpad ctxpadp ctxpadn rxpad crxpadp crxpadn vref therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39
+ therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57
+ therm58 therm59 therm60 therm61 therm62 therm63 rphe0 rphe1 rphe2 rphe3
+ rphe4 rphe5 rphe6 rphe7 rpho0 rpho1 rpho2 rpho3 rpho4 rpho5 rpho6 rpho7 qe0
+ qe1 qe2 qe3 qe4 qe5 qe6 qe7 qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 drvcal0 drvcal1
+ drvcal2 drvcal3 slicecore
.ends slice
