* jacur supply current in the 10x range: output delivered, comparator and logic off, clock stopped
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY AND CONTROLS
* As benches/sleep.sp with act high: the clock never runs and cal stays low, so act_eff follows act.
* d_cosim starts the SAR's flops at zero and applies the asynchronous reset only on a falling edge of rst_n,
* so rst_n is pulsed once after the ramp to give the power-up code (32) that the silicon's reset holds.
vsupply vdd 0 pwl(0 0 10u {vdd})
vrst rst_v 0 pwl(0 0 20u 0 20.1u {vdd} 21u {vdd} 21.1u 0)
rclk 0 clk 1k
rrst rst_v rst_n 1k
rreq 0 cal_req 1k
ract vdd act 1k

* REFERENCE
rref iref 0 200meg
cref iref 0 1p

* LOAD
rsense iout load 1k
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

* CODE
btrim_code trim_code 0 v = (32*(v(trim5) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2)
+ + 4*(v(trim2) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + (v(trim0) > v(vdd)/2))

.tran 0.1u 200u uic

.control
run
meas tran supply avg i(vsupply) from=150u to=200u
let iout = (v(iout) - v(load))/1k
meas tran delivered avg iout from=150u to=200u
meas tran delivered_start avg iout from=140u to=150u
let idd_ua = -supply*1e6
let iout_ua = delivered*1e6
let drift_pct = 100*(delivered - delivered_start)/delivered
meas tran code find v(trim_code) at=199u
print idd_ua iout_ua drift_pct code
.endc
.end
