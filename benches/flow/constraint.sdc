current_design intank_seq

set clk_period 31.25
create_clock -name ref_clock -period $clk_period [get_ports clk]

# Port environment
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.05 [all_outputs]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The inputs come from registers of the chip's 32 MHz reference domain on the same clock tree as
# ours, and ready goes back to it, so the delays count from the mean clock arrival at our
# registers once the tree is built. Late, the outside logic takes a fifth of the period on each
# side. Early, we credit the outside registers no clock-to-Q and no wire delay, so both minimums
# are 0. The core's control pins take the same output budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clock]
set_input_delay {*}$outside -max [expr {$clk_period * 0.2}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * 0.2}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
