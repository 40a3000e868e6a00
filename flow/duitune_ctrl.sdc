set clk_period 100.0

# REF runs at 10 MHz at most, so the logic is held to a 100 ns period
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on every cell and wire delay, at every step of the flow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slicer decision
# The slicer evaluates on both edges of REF and dec is sampled on the
# opposite edge, so it is constrained from both. The decision comes about
# 7 ns after the edge at tt, so a quarter period covers the slow corner and
# 3 ns is taken as the earliest.
set_input_delay -clock clk -max [expr 0.25 * $clk_period] [get_ports dec]
set_input_delay -clock clk -min [expr 0.03 * $clk_period] [get_ports dec]
set_input_delay -clock clk -clock_fall -add_delay -max [expr 0.25 * $clk_period] [get_ports dec]
set_input_delay -clock clk -clock_fall -add_delay -min [expr 0.03 * $clk_period] [get_ports dec]

# system inputs
# en clears its synchroniser asynchronously, start passes two REF flops,
# q_code is static and rst_n reaches the held flops directly. All of them
# are budgeted as outputs of system logic on REF's rising edge, so the
# recovery checks of the asynchronous clears stay in the report.
set system_inputs [get_ports {rst_n start en q_code[*]}]
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $system_inputs
set_input_delay -clock clk -min [expr 0.02 * $clk_period] $system_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# outputs
# The slicer clock is REF ? sen : sfall, so sfall must settle before REF
# falls and sen before REF rises. The code, Q and trim lines and the status
# flags are read by the filter and the system on REF's rising edge.
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max [expr 0.2 * $clk_period] [get_ports sfall]
set_output_delay -clock clk -clock_fall -min 0 [get_ports sfall]
set_load 0.01 [all_outputs]
