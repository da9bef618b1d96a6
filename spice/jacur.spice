* jacur top level, hand-written
* The netlist of jacur_core is written by xschem into build/spice (make netlists).

* ANALOG PART
* Everything but the SAR, so that a top level with the SAR as transistor cells can reuse it. Fixed-seed
* mismatch draws follow the device order, so keep this order and add devices after the existing ones.
.subckt jacur_analog vdd vss iref iout cmp sar_eq sar_cal sar_trim5 sar_trim4 sar_trim3 sar_trim2 sar_trim1
+ sar_trim0 trim5 trim4 trim3 trim2 trim1 trim0 sar_act_eff

* CORES, TRIM AND COMPARATOR
* loop breaks and the sum node are joined here; the drawn core keeps them apart for the benches
xcore vdd vss vgp1 vgp1 vgp2 vgp2 isum isum isum vgo vco jacur_core
xtrim vdd vss vgo vco trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal calb itrim icmp jacur_trim
xcmp vdd vss iref icmp cal calb eq cmp jacur_icomp

* GATE DRIVERS
* each SAR output passes two kit inverters, which give both polarities at full swing
xinv_t5a sar_trim5 vss vss vdd vdd trimb5 sky130_fd_sc_hd__inv_1
xinv_t5b trimb5 vss vss vdd vdd trim5 sky130_fd_sc_hd__inv_1
xinv_t4a sar_trim4 vss vss vdd vdd trimb4 sky130_fd_sc_hd__inv_1
xinv_t4b trimb4 vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
xinv_t3a sar_trim3 vss vss vdd vdd trimb3 sky130_fd_sc_hd__inv_1
xinv_t3b trimb3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xinv_t2a sar_trim2 vss vss vdd vdd trimb2 sky130_fd_sc_hd__inv_1
xinv_t2b trimb2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xinv_t1a sar_trim1 vss vss vdd vdd trimb1 sky130_fd_sc_hd__inv_1
xinv_t1b trimb1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xinv_t0a sar_trim0 vss vss vdd vdd trimb0 sky130_fd_sc_hd__inv_1
xinv_t0b trimb0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xinv_cala sar_cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_1
xinv_calb calb vss vss vdd vdd cal sky130_fd_sc_hd__inv_1
xinv_eqa sar_eq vss vss vdd vdd eqb sky130_fd_sc_hd__inv_1
xinv_eqb eqb vss vss vdd vdd eq sky130_fd_sc_hd__inv_1

* OUTPUT RANGE
* after the devices above, so that their mismatch draws keep their seeds
xrange vdd vss itrim iout act actb vgo calb jacur_range
xinv_acta sar_act_eff vss vss vdd vdd actb sky130_fd_sc_hd__inv_1
xinv_actb actb vss vss vdd vdd act sky130_fd_sc_hd__inv_1
.ends jacur_analog

* TOP LEVEL
.subckt jacur vdd vss iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0
xanalog vdd vss iref iout cmp sar_eq sar_cal sar_trim5 sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0
+ trim5 trim4 trim3 trim2 trim1 trim0 sar_act_eff jacur_analog

* SAR LOGIC
* d_cosim runs the RTL through Verilator. The ports are one vector each way, MSB first:
* in = {clk, rst_n, cal_req, cmp, act}, out = {cal_sat, cal_done, eq, cal, trim5 .. trim0, act_eff}.
asar_in [clk rst_n cal_req cmp act] [clk_d rst_n_d cal_req_d cmp_d act_d] jacur_sar_adc
asar [clk_d rst_n_d cal_req_d cmp_d act_d]
+ [cal_sat_d cal_done_d eq_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d act_eff_d] jacur_sar_dc
asar_out [cal_sat_d cal_done_d eq_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d act_eff_d]
+ [cal_sat cal_done sar_eq sar_cal sar_trim5 sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0 sar_act_eff] jacur_sar_dac
.model jacur_sar_dc d_cosim simulation="$ROOT/build/cosim/jacur_sar.so"
.model jacur_sar_adc adc_bridge in_low={0.33*vdd} in_high={0.67*vdd}
.model jacur_sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20n t_fall=20n
.ends jacur
