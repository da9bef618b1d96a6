* jacur core start-up: current after a fast and a slow supply ramp, as a share of the running state
.include $ROOT/build/spice/jacur_core.spice

.param mc_mm_switch=1
.param ramp=10u
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* each core's share of the sum is read apart, across 1 kohm
* (zero-volt sources here stalled the ff_hot runs near 0 V of supply)
rshare1 ia isum 1k
rshare2 ib isum 1k
xcore vdd 0 vgp1 vgp1 vgp2 vgp2 ia ib isum vgo vco jacur_core

* NEXT STAGE
rcode5 vdd code5 1k
rcode0 0 code0 1k
rcal 0 cal 1k
rcalb vdd calb 1k
xtrim vdd 0 vgo vco code5 code0 code0 code0 code0 code0 code0 code5 code5 code5 code5 code5
+ cal calb iout icmp jacur_trim
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1
xload_cmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* Under uic ngspice loads the nodesets as the initial state, which left the gate lines at 0.8 V with the supply
* at 0 V. The nodesets are therefore zero during the ramps and take their values only for the running state.
.param running=0
* Only the gate lines are set: the extracted core is flat, so hierarchical inner nodes do not exist.
.nodeset v(vgp1)={0.8*running} v(vgp2)={0.8*running}
* uic: the chip starts unpowered, with every node at 0 V; solving that point instead stalled some ff_hot samples
.tran 10n 40u 0 250n uic

.control
* FAST RAMP
* 30 us after the 10 us ramp, the time the calibration waits before its MSB trial
run
let share1 = (v(ia) - v(isum))/1k
let share2 = (v(ib) - v(isum))/1k
meas tran fast1 find share1 at=40u
meas tran fast2 find share2 at=40u

* SLOW RAMP
alterparam ramp=1m
reset
tran 0.1u 1.03m 0 2u uic
let share1 = (v(ia) - v(isum))/1k
let share2 = (v(ib) - v(isum))/1k
meas tran slow1 find share1 at=1.03m
meas tran slow2 find share2 at=1.03m

* RUNNING STATE
* solved last, from the nodeset, so that no transient starts from a powered state
alterparam running=1
reset
op

* the ramp results sit in the plots tran1 and tran2
let run1 = (v(ia) - v(isum))/1k
let run2 = (v(ib) - v(isum))/1k
let fast1_pct = tran1.fast1/run1*100
let fast2_pct = tran1.fast2/run2*100
let slow1_pct = tran2.slow1/run1*100
let slow2_pct = tran2.slow2/run2*100
let core1_pct = fast1_pct
if slow1_pct < fast1_pct
  let core1_pct = slow1_pct
end
let core2_pct = fast2_pct
if slow2_pct < fast2_pct
  let core2_pct = slow2_pct
end
let run1_ua = run1*1e6
let run2_ua = run2*1e6
print run1_ua run2_ua fast1_pct fast2_pct slow1_pct slow2_pct core1_pct core2_pct
.endc
.end
