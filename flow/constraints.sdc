# Phenda calibration logic constraints

# Set the budgets in ns
# ORFS reads clk_period from this line for ABC, so it stays first and keeps its name.
set clk_period 5.0
# The decision flop takes cmp_out at the falling edge of the cycle after the comparator fires, so
# cmp_out is timed from the falling edge of its own hold phase. The input delay is the end of that
# cycle, 2.5 ns after the falling edge, because the trim_yield bench reads each decision at the next
# rising edge. On residues of 1 mV or more cmp_out settles up to 4.39 ns after the rising edge
# (calibrate bench at slow_cold, nominal and 8 mismatch samples, cmp_arrival_ns), which leaves the
# tenth of the half period that the arrival rows keep. The comparator's own offset moves the point
# that it resolves slowest away from a zero residue, so the mismatch samples arrive later than the
# nominal one. cmp_out moves no earlier than 3.05 ns after the rising edge (calibrate bench at
# fast_hot, cmp_earliest_ns), which bounds the hold check at 0.4 ns after the falling edge. Smaller
# residues resolve later and may miss the decision flop's setup, which only the decision flop sees,
# and a wrong decision there moves a search by one LSB at most.
set cmp_out_arrival 2.5
set cmp_out_earliest 0.4
# The DAC takes 1.55 ns to settle within 0.25 mV (calibrate bench at slow_cold, dac_settle_ns),
# so code and swap must be out 0.95 ns after the rising edge, ahead of the hold edge at 2.5 ns.
set dac_output_delay 4.05
# rst_n is released between edges (1.07 ns after a rising edge in the bench), so it is timed from 1.0 ns to half a period
set reset_early 1.0
set reset_late 2.5
# done only leaves the IP, so it gets half a period
set done_output_delay 2.5
# Each output drives a kit sg13g2_buf_1 (2.3 fF) in phenda_top and up to 8 fF of wire
set output_load 0.010

# Create the clock
create_clock -name clk -period $clk_period [get_ports clk]

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports cmp_out]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_load $output_load [all_outputs]

# Delay the inputs
set_input_delay -max $cmp_out_arrival -clock clk -clock_fall [get_ports cmp_out]
set_input_delay -min $cmp_out_earliest -clock clk -clock_fall [get_ports cmp_out]
set_input_delay -max $reset_late -clock clk [get_ports rst_n]
set_input_delay -min $reset_early -clock clk [get_ports rst_n]

# Delay the outputs
set_output_delay $dac_output_delay -clock clk [get_ports {code[*] swap short_en cmp_en}]
set_output_delay $done_output_delay -clock clk [get_ports done]

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
