# Argel trim search (module trim_search): timing constraints for the OpenROAD flow.
# Times in ns, loads in pF (the kit's Liberty units). Budgets count from the edge of clk at the
# block's clk port, which is the converter's CLK pin: the plan's budgets are stated from it.

current_design trim_search

# The converter's CLK, 200 MS/s
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs are driven as by a strong kit buffer, outputs load 10 fF (assumption: short wires
# to the macro's static trim pins and to the tester's pads, each behind its own buffer)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# therm[6:0], from the comparators' latches (the macro's THERM pins): settled at most 2.6 ns
# after CLK rises, and still for 0.15 ns after it at the fast corner (the plan's budgets)
set_input_delay -clock clk -max 2.6  [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.15 [get_ports {therm[*]}]

# stair[7:0] and start come from the tester (assumption: 1.0 ns late at most, 0.1 ns early)
set_input_delay -clock clk -max 1.0 [get_ports {stair[*] start}]
set_input_delay -clock clk -min 0.1 [get_ports {stair[*] start}]

# rst_n asserts asynchronously but releases in step with clk, so its release is timed
# (recovery and removal at the registers) with the tester's budget, not false-pathed
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# trim[27:0], busy and done go to the macro's static trim pins and to the tester
# (assumption: 1.0 ns before the next edge for setup, held past the edge for hold)
set_output_delay -clock clk -max 1.0 [get_ports {trim[*] busy done}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] busy done}]

# On-chip variation: 5 % on every cell and net delay, data and clock paths, late and early,
# so that the flow repairs and reports with it
set_timing_derate -late  1.05
set_timing_derate -early 0.95
