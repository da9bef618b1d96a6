* jacur top level with the SAR as sky130_fd_sc_hd transistor cells, hand-written
* The SAR's netlist is generated from the RTL into build/spice (make all). The ports are jacur's.

.subckt jacur_cells vdd vss iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0
xanalog vdd vss iref iout cmp sar_eq sar_cal sar_trim5 sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0
+ trim5 trim4 trim3 trim2 trim1 trim0 sar_act_eff jacur_analog

* SAR LOGIC
* Powered from the chip's own supply, so that a dip reaches its flops. The clock pins take clk directly and
* need edges of a few ns: on 20 ns edges the bare flops stalled, and with a clkbuf_16 in front of them
* state flops still moved on a falling edge.
xsar vdd vss clk rst_n cal_req cmp act cal_sat cal_done sar_eq sar_cal sar_trim5 sar_trim4 sar_trim3 sar_trim2
+ sar_trim1 sar_trim0 sar_act_eff jacur_sar_cells
.ends jacur_cells
