# ----------------------------------------------------------------------------
# sar_ctrl.sdc
# Timing constraints of sar_ctrl at 16 MHz
# ----------------------------------------------------------------------------
current_design sar_ctrl

set period     62.5
set half       [expr {$period / 2.0}]
set out_budget 5.0

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {comp_p comp_n}]
set_load 0.05 [all_outputs]

# ---------------------------------------------------------------- comparator
# comp_n moves between 1 and 20 ns after the clk rise that raises comp_clk,
# which holds the comparator's decision time and the clock gate in front of
# it. The decision registers take it at the following clk fall.
set_input_delay -clock clk -max 20.0 [get_ports {comp_p comp_n}]
set_input_delay -clock clk -min 1.0 [get_ports {comp_p comp_n}]

# ---------------------------------------------------------------- reset
# rst_n is released asynchronously. The two-stage synchroniser takes care
# of the release, and every other register holds its reset value until the
# synchroniser output rises, so only a bound to the reset pins is kept.
# rst_n has no input delay, so its path through the AND gate to comp_clk
# is not timed.
set reset_pins [all_registers -async_pins]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n] -to $reset_pins
set_false_path -hold -from [get_ports rst_n] -to $reset_pins

# ---------------------------------------------------------------- outputs
# Every output must settle within out_budget of the clk edge that moves it,
# because the array, the bootstrap switches and the comparator use the rest
# of the half period. A delay against both edges holds the outputs of the
# rising-edge registers and those of the falling-edge registers alike.
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$half - $out_budget}] $outputs
set_output_delay -clock clk -clock_fall -max [expr {$half - $out_budget}] -add_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs
