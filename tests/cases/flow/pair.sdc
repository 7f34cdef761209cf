create_clock -name clk -period 300 [get_ports clk]
create_clock -name half -period 600
set_timing_derate -early 0.95
set_timing_derate -late 1.05
