* jacur whole circuit: supply ramp, start-up and calibration
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY AND CONTROLS
vsupply vdd 0 pwl(0 0 10u {vdd})
vclk clk_src 0 pulse(0 {vdd} 2.5u 20n 20n 4.98u 10u)
vrst rst_src 0 pwl(0 0 10u 0 10.02u {vdd})
vreq req_src 0 pwl(0 0 12u 0 12.02u {vdd})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rreq req_src cal_req 1k
ehalf half 0 vdd 0 0.5

* REFERENCE
* Norton model of a cascoded PMIC mirror output
iref 0 iref 2u
rref iref 0 200meg
cref iref 0 1p

* LOAD
* the output is read across 1 kohm: a zero-volt source here stalled ff_hot runs near 0 V of supply
rsense iout load 1k
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

xdut vdd 0 iref iout clk rst_n cal_req cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

* uic: the chip starts unpowered, with every node at 0 V; solving that point instead stalled some ff_hot samples
.tran 50n 150u uic

.control
run
meas tran lock_s when v(cal_done)=v(half) rise=1
let iout = (v(iout) - v(load))/1k
meas tran iout_end avg iout from=140u to=150u
meas tran t5 find v(trim5) at=148u
meas tran t4 find v(trim4) at=148u
meas tran t3 find v(trim3) at=148u
meas tran t2 find v(trim2) at=148u
meas tran t1 find v(trim1) at=148u
meas tran t0 find v(trim0) at=148u
meas tran sat find v(cal_sat) at=148u
meas tran vdd_end find v(vdd) at=148u
let lock_us = lock_s*1e6
let error_pct = (iout_end - 2u)/2u*100
let half = vdd_end/2
let code = 32*(t5 gt half) + 16*(t4 gt half) + 8*(t3 gt half) + 4*(t2 gt half) + 2*(t1 gt half) + (t0 gt half)
let saturated = sat gt half
print lock_us error_pct code saturated

* WAVEFORMS
* for make sim and make plots: supply, code bits, cal_done, comparator output and output current, in a binary ngspice
* raw file in the run's folder (gaw FILE, or xschem raw_read FILE tran); nothing here is printed as a figure
settype current iout
set filetype=binary
write jacur_cal.raw v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(xdut.cmp) iout
.endc
.end
