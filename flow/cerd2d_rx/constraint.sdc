# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the receive die logic
# ----------------------------------------------------------------------------

current_design cerd2d_rx

# ---- clocks, in ps
set word_period   1280
set serial_period 640
set io_share      0.2

create_clock -name clk       -period $word_period   [get_ports clk]
create_clock -name fwd_clk16 -period $serial_period [get_ports fwd_clk16]
create_clock -name fwd_clk32 -period $word_period   [get_ports fwd_clk32]

# ---- crossings between the local and the forwarded clocks
# The two sides have no phase relation. The groups keep -allow_paths because
# a plain asynchronous group in this OpenSTA overrides set_max_delay, so the
# handshaken crossings (op_request, op_code, map and link_up one way, op_fail,
# op_done and clock_toggle the other) would go untimed. Every path between
# the sides is held to one word period of data delay, and its hold check,
# which has no meaning between unrelated clocks, is dropped.
set local     [get_clocks clk]
set forwarded [get_clocks {fwd_clk16 fwd_clk32}]

set_clock_groups -asynchronous -allow_paths -group $local -group $forwarded
set_max_delay $word_period -ignore_clock_latency -from $local -to $forwarded
set_max_delay $word_period -ignore_clock_latency -from $forwarded -to $local
set_false_path -hold -from $local -to $forwarded
set_false_path -hold -from $forwarded -to $local

# ---- inputs and outputs
set_input_delay  [expr $serial_period * $io_share] -clock fwd_clk16 [get_ports lane_word*]
set_input_delay  [expr $word_period * $io_share]   -clock clk       [get_ports reg_*]
set_output_delay [expr $word_period * $io_share]   -clock fwd_clk32 [get_ports {rx_data* rx_valid}]
set_output_delay [expr $word_period * $io_share]   -clock clk \
  [get_ports {lane_code* reg_read_data* link_up training_failed sb_clock_out sb_data_out}]

# ---- asynchronous inputs
# Reset is synchronised in each domain, and the sideband is sampled through
# its own synchronisers, so neither input has a timed path.
set_false_path -from [get_ports {reset sb_clock_in sb_data_in}]

# ---- on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
