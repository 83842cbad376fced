current_design allcells

# The latches are enabled from ports, so the block is timed port to port
# against a virtual clock.
set clk_period 5.0
create_clock -name port_clock -period $clk_period

set_input_delay 0 -clock port_clock [all_inputs]
set_output_delay 0 -clock port_clock [all_outputs]
