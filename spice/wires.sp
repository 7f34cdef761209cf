* ----------------------------------------------------------------------------
* wires.sp  Wire loads of the nets between cells, from the floorplan
* ----------------------------------------------------------------------------

* Lengths in um from the slice's floorplan table. Each net between cells gets
* one capacitor to vss of length x wire_cap_um x wire_scale x cap_scale; the
* nets inside a leaf cell keep their own wire_cap. The load per um is the
* larger of ASAP7's M2 and M3 figures in the kit's OpenROAD platform RC table
* (0.185 and 0.154 fF/um). Wire resistance and coupling are left out.

.param wire_cap_um    = 0.185f

* ---- transmit die
.param len_mux_sel    = 20     $ each 8:1 multiplexer beside the selector
.param len_txclk      = 20     $ transmit clock buffer to the selector
.param len_sel_conv   = 5      $ selector, converter and driver abut
.param len_conv_drv   = 5
.param len_txpad      = 30     $ driver output to its bump, through the ESD

* ---- receive die, data
.param len_rxpad      = 40     $ bump to termination and both samplers
.param len_samp_int   = 5      $ master to slave latch
.param len_samp_conv  = 5      $ sampler to its converter
.param len_conv_dmx   = 15     $ converter to its demultiplexer

* ---- receive die, clock
.param len_ckpad      = 30     $ clock bumps to the clock receiver
.param len_rx_dist    = 10     $ clock receiver to the distribution buffer
.param len_spine      = 540    $ 18 lanes at 30 um, buffer in the middle
.param len_ck_samp    = 30     $ deskew chain's last stage to four latches
