* jacur whole circuit: supply ramp, start-up and calibration
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 10u {vdd})

.include $ROOT/benches/cal_rig.spice

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

.include $ROOT/benches/cal_readout.spice

* RANGE CHANGES
* After the lock and the sleep range's reading, act rises and later falls. Each edge of the act source is a
* breakpoint, so the step is cut to a few ns through the steering edges.
.param act_rise = 150u
.param act_fall = 175u

* uic: the chip starts unpowered, with every node at 0 V; solving that point instead stalled some ff_hot samples
* The step is capped at 250 ns, not at the 50 ns print step: it halves the time points and gives the same codes,
* lock times and errors at the seven corners and under mismatch.
.tran 50n 200u 0 250n uic

.control
run
meas tran lock_s when v(cal_done)=v(half) rise=1
let iout = (v(iout) - v(load))/1k
meas tran iout_end avg iout from=140u to=150u
meas tran code find v(trim_code) at=148u
meas tran sat find v(cal_sat) at=148u
meas tran vdd_end find v(vdd) at=148u
let lock_us = lock_s*1e6
let error_pct = (iout_end - 2u)/2u*100
let saturated = sat gt vdd_end/2
print lock_us error_pct code saturated

* ACTIVE RANGE
* the final value of each range is the mean of the last 5 us before the next edge; benches/range_edges.py
* judges each change's settling from the waveforms below
meas tran active_end avg iout from=170u to=175u
meas tran sleep_end avg iout from=195u to=200u
let active_ua = active_end*1e6
let active_error_pct = (active_end - 20u)/20u*100
let ratio = active_end/iout_end
print active_ua active_error_pct ratio

* WAVEFORMS
* for make sim, make plots and benches/range_edges.py: supply, code bits, cal_done, comparator output, act and
* output current, in a binary ngspice raw file in the run's folder (gaw FILE, or xschem raw_read FILE tran)
settype current iout
set filetype=binary
write jacur_cal.raw v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(xdut.cmp) v(act) iout
.endc
.end
