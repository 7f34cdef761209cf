# ----------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the transmit die logic
# ----------------------------------------------------------------------------

current_design cerd2d_tx

# ---- clocks, in ps
# Both come from the same divider, clk16 being the faster, so every path
# between them is timed as synchronous.
set word_period   1280
set serial_period 640
set io_share      0.2

create_clock -name clk   -period $word_period   [get_ports clk]
create_clock -name clk16 -period $serial_period [get_ports clk16]

# ---- inputs and outputs
set_input_delay  [expr $word_period * $io_share]   -clock clk   [get_ports tx_data*]
set_output_delay [expr $serial_period * $io_share] -clock clk16 [get_ports lane_word*]
set_output_delay [expr $word_period * $io_share]   -clock clk \
  [get_ports {tx_ready clock_lane_enable sb_clock_out sb_data_out state* timed_out}]

# ---- asynchronous inputs
# Reset is synchronised in each domain, and the sideband is sampled through
# its own synchronisers, so neither input has a timed path.
set_false_path -from [get_ports {reset sb_clock_in sb_data_in}]

# ---- on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
