* jacur calibration, then supply dips to 1.0 V and 0.6 V, with the SAR through d_cosim
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* The SAR's bridges take their levels from the parameter vdd, so the code cannot move here. The dip bench
* runs the same dips with the SAR as transistor cells.
.include $ROOT/benches/dip_rig.spice

* ACTIVE RANGE
* act_level = 1 holds act high from the start; the dips then come 20 us later, after the active output is valid
.param act_level = 0
.param first_fall = {140u + 20u*act_level}
.param second_fall = {190u + 20u*act_level}

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

.include $ROOT/benches/cal_readout.spice

.include $ROOT/benches/dip_measures.spice
.end
