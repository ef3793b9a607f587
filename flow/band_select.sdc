current_design band_select

# CLOCKS
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name div16 -period 6.0 [get_ports div16]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The window enable enters the div16 domain through a two-flop synchroniser,
# and clk_ref reads the count only after it has frozen, so the two clocks
# have no timed path between them.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div16]

# PORTS
set inputs [get_ports {rst_n start chan_mhz[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk_ref -max 6.0 $inputs
set_input_delay -clock clk_ref -min 0.5 $inputs
set_output_delay -clock clk_ref -max 6.0 $outputs
set_output_delay -clock clk_ref -min 0.0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
