* CONTROLS
* Driven from the parameter vdd, not from the supply node, so that the supply's ramp, ripple or dips
* reach the circuit through its supply pin alone. clock_pulses = 0 runs the clock throughout.
.param clock_pulses = 0
.param clock_edge = 20n
vclk clk_src 0 pulse(0 {vdd} 2.5u {clock_edge} {clock_edge} {5u - clock_edge} 10u {clock_pulses})
vrst rst_src 0 pwl(0 0 10u 0 10.02u {vdd})
vreq req_src 0 pwl(0 0 12u 0 12.02u {vdd})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rreq req_src cal_req 1k

* RANGE
* act starts at act_level (0 sleep, 1 active), rises at act_rise and falls at act_fall; the defaults lie
* beyond every run's end
.param act_level = 0
.param act_rise = 1
.param act_fall = 2
vact act_src 0 pwl(0 {act_level*vdd} {act_rise} {act_level*vdd} {act_rise + 1n} {vdd} {act_fall} {vdd}
+ {act_fall + 1n} 0)
ract act_src act 1k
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
