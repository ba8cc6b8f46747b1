# Block and macro constraints; tests/test_signoff_spec.py compares them with signoff.yaml.
create_clock -name clk -period 5.0 [get_ports -quiet CLK]
set_clock_uncertainty 0.10 [get_clocks clk]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports -quiet CLK]]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.10 [delete_from_list [all_inputs] [get_ports -quiet CLK]]
set_load 0.010 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]
# The block's clock network is made of its own cells (no clock tree is built): a pulse
# generator's delay is its latches' clock arrival, so the clock is propagated, not ideal.
set_propagated_clock [all_clocks]
