# irota_ctrl timing constraints

# Clocks
# clk is clk_logic, the 312.5 MHz reference divided by four.
# fb8 is the ring divided by eight, at most 125 MHz, and counts the Gray counter in its own domain.
set period 12.8
create_clock -name clk -period $period [get_ports clk]
create_clock -name fb8 -period 8.0 [get_ports fb8]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%, so the flow repairs against the margins of the final timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set data_inputs [get_ports {k_req[*] start relock_en rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

# Input budgets
# Drive k_req, start, relock_en and the release of rst_n from clk_logic's domain: none is
# synchronised inside. Give the outside 40% of the period, and take its shortest path as 5%, a
# register's clock to output.
set_input_delay -clock clk -max [expr {0.40 * $period}] $data_inputs
set_input_delay -clock clk -min [expr {0.05 * $period}] $data_inputs

# Output budgets
# Every output is a register; the dividers, the bias and the status readers get 40% of the period.
set_output_delay -clock clk -max [expr {0.40 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Gray count crossing into clk
# Bound the crossing to half a fb8 period without clock latency, so the bits of one count arrive
# together at the first synchronising stage. A hold check across unrelated clocks means nothing.
set fb8_registers [all_registers -clock fb8]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fb8] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb8] -to [get_clocks clk]

# Reset release at the fb8 counter
# rst_n is released without regard to fb8, which the counter tolerates because only differences
# of its count are used. Keep a bound of one fb8 period and drop the removal check.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n] -to $fb8_registers
set_false_path -hold -from [get_ports rst_n] -to $fb8_registers
