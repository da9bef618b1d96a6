* jacur whole circuit with act high from the start: the search runs in the sleep range, the output then leaves in the active range
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 10u {vdd})

.include $ROOT/benches/cal_rig.spice
.param act_level = 1
.param act_rise = 1
.param act_fall = 2

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

.include $ROOT/benches/cal_readout.spice

* uic and the 250 ns step as in the cal deck
.tran 50n 160u 0 250n uic

.control
run
meas tran lock_s when v(cal_done)=v(half) rise=1
meas tran code find v(trim_code) at=150u
let lock_us = lock_s*1e6

* ACTIVE OUTPUT
* read 20 to 25 us after cal_done, when the output is valid
let read_from = lock_s + 20u
let read_to = lock_s + 25u
let iout = (v(iout) - v(load))/1k
meas tran active_end avg iout from=$&read_from to=$&read_to
let active_ua = active_end*1e6
let active_error_pct = (active_end - 20u)/20u*100
print lock_us code active_ua active_error_pct

* WAVEFORMS
* for make sim ACT=1, as in the cal deck, with act
settype current iout
set filetype=binary
write jacur_cal_act.raw v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(xdut.cmp) v(act) iout
.endc
.end
