* ----------------------------------------------------------------------------
* pads.sp  Pad and ESD load at each channel end
* ----------------------------------------------------------------------------

* cap_scale is the deck's corner parameter. A default in the subckt header
* would shadow it, so none is given and every deck must define it.
.subckt chanpad n
C1 n 0 {120f*cap_scale}
.ends chanpad
