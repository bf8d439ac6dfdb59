# ============================================================================
# refdrive_cal.sdc -- 100 MHz calibration clock, ports and derate
# ============================================================================

current_design refdrive_cal

set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {rst_n cmp}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cmp}]
set_load 0.01 [all_outputs]

# Derate of every path at every corner
set_timing_derate -early 0.95
set_timing_derate -late  1.05
