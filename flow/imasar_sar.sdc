current_design imasar_sar

# clk is clk_sar, 4 MHz
create_clock -name clk -period 250 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n pd start range comp}]

# 30 fF on every output covers a tree's decoder (about 12 fF on a code bit) and the wire to it
set_load 0.03 [all_outputs]

# comp settles 5.1 ns (ff_hot) to 13.2 ns (ss_cold) ahead of the clk_sar edge that reads it
set_input_delay -clock clk -max [expr {250 - 5.1}] [get_ports comp]
set_input_delay -clock clk -min [expr {250 - 13.2}] [get_ports comp]

# rst_n and start change at the falling edge of clk, 125 ns - td after clk_sar rises,
# with td from 6.2 ns (ff_hot) to 15.2 ns (ss_cold)
set_input_delay -clock clk -max [expr {125 - 6.2}] [get_ports {rst_n start}]
set_input_delay -clock clk -min [expr {125 - 15.2}] [get_ports {rst_n start}]

# pd is asynchronous to clk. it sets the synchroniser at once, and its release reaches the state
# flip-flops only through the synchroniser's two flip-flops, so none of its paths is timed.
set_false_path -from [get_ports pd]

# range is expected to change only while start is low, but may change at any time. it reaches
# only the range register, which compares two registered copies, so a change near an edge is
# taken one clock later and its paths are not timed.
set_false_path -from [get_ports range]

# the next decision is taken at the clk edge 250 - 16 ns after clk_sar at ss_cold, and the
# trees need 200 ns after a select change, so sample, track and code settle within 34 ns
set_output_delay -clock clk -max [expr {250 - 34}] [get_ports {sample track code[*]}]

# data and done are read at the next rising edge of clk, 250 ns - td after clk_sar
set_output_delay -clock clk -max 16 [get_ports {data[*] done}]

# outputs are read at clk edges, td ahead of clk_sar, so any change after the clk_sar edge is safe
set_output_delay -clock clk -min 0 [all_outputs]
