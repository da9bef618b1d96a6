current_design jacur_sar

set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter and skew margin beyond the built tree.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.3 [get_clocks clk]

# cal_req and rst_n are asynchronous to clk (two-flop synchroniser, asynchronous
# reset); cmp comes from the comparator and is sampled a whole period after eq
# falls, on either edge. All are timed against clk with a fifth of the period,
# as are the outputs, which drive kit inverters and analog switches; paths
# between the rising-edge and falling-edge flops get half the period.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay  $io_delay -clock clk [list [get_ports rst_n] [get_ports cal_req] [get_ports cmp]]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# act is a static range pin, asynchronous to clk and given no input delay. Its one path, the gate
# into act_eff, is bounded by a clock period less the output delay rather than made false, so that
# it stays timed and short after placement.
set_max_delay $clk_period -from [get_ports act] -to [get_ports act_eff]

# 5% on every delay: late paths 5% slower, early paths 5% faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
