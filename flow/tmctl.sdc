# tmctl timing constraints
current_design tmctl

# 10 MHz, the stage's own clock and the fastest that the controller sees (the tester runs it at 0.5 MHz or less);
# every register is on the falling edge
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports: the tester's drive; the stage's switch gates and the tester's pad as load (pF)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# tm and rst_n have no phase to clk: tm enters a two-flop synchroniser and rst_n only clears
# the reset synchroniser, so no clock relation or hold (removal) check applies. The bound keeps
# each pin's path to its first flop within 10 ns (a tenth of the period).
set async_inputs [get_ports {tm rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs launch on the falling edge, which starts p2, and must settle within the first 10 ns of the 50 ns p2,
# well ahead of the clock generator's tsel latch and the tester's strobe at its end
set_output_delay -max [expr {$clk_period / 2 - 10}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
