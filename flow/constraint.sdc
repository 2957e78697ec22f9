# fpd_seq timing constraints (flow and sign-off timing, flow/sta.tcl). Times in ns, loads in pF
# (the kit's Liberty units).
current_design fpd_seq

# Sample clock 10 MHz (FOYPD architecture, section 3: 1 tick = 100 ns)
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# row, rst_n and the test inputs come from the same timing generator as clk: they may change
# from the clock edge itself (min 0) up to 30 % of the period after it (max).
set inputs [get_ports {row rst_n test_en test_a test_b}]
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# The 16 outputs drive the HV level shifters' inputs (fpd_ls: about 4.9 um^2 of HV gate, some
# 8 fF, plus the wire to them): 20 fF each. Their budget: valid 30 % of the period after the edge.
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5 % derate, early and late, on cells and nets (the specification's check)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
