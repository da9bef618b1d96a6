* jacur calibration, then supply dips to 1.0 V and 0.6 V, with the SAR as transistor cells
.include $ROOT/spice/jacur.spice
.include $ROOT/spice/jacur_cells.spice
.include $ROOT/build/spice/jacur_core.spice
.include $ROOT/build/spice/jacur_sar_cells.spice

.include $ROOT/benches/dip_rig.spice

* the cells' clock pins need fast edges
.param clock_edge = 1n

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur_cells

.include $ROOT/benches/cal_readout.spice

* A cell's inner node holds about a femtocoulomb: under the default chgtol of 10 fC the step control let a
* falling-edge flop lose its state in the search.
.options chgtol=1e-15

.include $ROOT/benches/dip_measures.spice
.end
