* jacur sleep supply current: output delivered, comparator and logic off, clock stopped
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY AND CONTROLS
* cal_req stays low and the clock never runs, so the code holds at its power-up value. d_cosim starts the
* SAR's flops at zero and applies the asynchronous reset only on a falling edge of rst_n, so rst_n is pulsed
* once after the ramp to give the power-up code (32) that the silicon's reset holds.
vsupply vdd 0 pwl(0 0 10u {vdd})
vrst rst_v 0 pwl(0 0 20u 0 20.1u {vdd} 21u {vdd} 21.1u 0)
rclk 0 clk 1k
rrst rst_v rst_n 1k
rreq 0 cal_req 1k
ract 0 act 1k

* REFERENCE
* the PMIC reference sleeps: only its source impedance is left on the pin
rref iref 0 200meg
cref iref 0 1p

* LOAD
* the output is read across 1 kohm: a zero-volt source here stalled ff_hot runs near 0 V of supply
rsense iout load 1k
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

* uic: the chip starts unpowered, with every node at 0 V
.tran 0.1u 200u uic

.control
run
meas tran supply avg i(vsupply) from=150u to=200u
let iout = (v(iout) - v(load))/1k
meas tran delivered avg iout from=150u to=200u
let idd_ua = -supply*1e6
let iout_ua = delivered*1e6
print idd_ua iout_ua
.endc
.end
