# ----------------------------------------------------------------------------
# constraint.sdc   Timing constraints of the calibration controller
# ----------------------------------------------------------------------------
set period      1000.0
set io_budget   200.0
set cmp_arrival 100.0

create_clock -name clk -period $period [get_ports clk]

# cmp answers the latch, which fires on the falling edge
set_input_delay  $cmp_arrival -clock clk -clock_fall [get_ports cmp]
set_output_delay $io_budget   -clock clk [all_outputs]

# en is asynchronous and reaches only the resets, the synchroniser and the
# output gating
set_false_path -from [get_ports en]

set_load 0.01 [all_outputs]
