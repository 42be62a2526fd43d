# Sequencer on the macro's selected clock, 20 MHz, with a 5 % derate

create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and REG are asynchronous and enter through two-flip-flop synchronisers, so only the
# synchronisers' own paths are timed.
set_false_path -from [get_ports {en REG}]

# reset and flags, a fifth of the period each side
set_input_delay 10.0 -clock clk [get_ports rst_n]
set_output_delay 10.0 -clock clk [get_ports {pass done}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
