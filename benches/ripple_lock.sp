* jacur quiet calibration, then supply ripple after the lock
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY AND CONTROLS
* The ripple is 50 mV in amplitude (100 mV peak to peak) at 1 MHz, in series with the ramp. It starts
* at 114 us, after the lock, from a zero crossing.
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd vdd_ramp sin(0 50m 1meg 114u)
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
rsense iout load 1k
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

xdut vdd 0 iref iout clk rst_n cal_req cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

* The 25 ns step keeps 40 points a ripple period: at 50 ns the mean shift read 5% larger.
.tran 25n 144u uic

.control
run
let iout = (v(iout) - v(load))/1k

* WINDOWS
* The quiet window holds the 10 us before the ripple starts (104 to 114 us), after the lock at 102.5 us.
* The ripple window holds ten periods from 134 us, 20 us after the start, when the loops have settled.
* A failed measure leaves its vector as it was, so each starts at a mark that a result cannot take.
foreach name lock_s ripple_mean quiet_mean vdd_ripple vdd_quiet a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0
  let $name = 1e30
end
meas tran lock_s when v(cal_done)=v(half) rise=1
meas tran quiet_mean avg iout from=104u to=114u
meas tran ripple_mean avg iout from=134u to=144u
meas tran vdd_quiet find v(vdd_ramp) at=113u
meas tran vdd_ripple find v(vdd_ramp) at=143u
meas tran a5 find v(trim5) at=113u
meas tran a4 find v(trim4) at=113u
meas tran a3 find v(trim3) at=113u
meas tran a2 find v(trim2) at=113u
meas tran a1 find v(trim1) at=113u
meas tran a0 find v(trim0) at=113u
meas tran b5 find v(trim5) at=143u
meas tran b4 find v(trim4) at=143u
meas tran b3 find v(trim3) at=143u
meas tran b2 find v(trim2) at=143u
meas tran b1 find v(trim1) at=143u
meas tran b0 find v(trim0) at=143u

* The figures are printed only when every measure above holds and the code is the same in both windows.
let ok = 1
foreach name lock_s ripple_mean quiet_mean vdd_ripple vdd_quiet a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0
  if $name = 1e30
    echo "ripple_lock: measure $name failed"
    let ok = 0
  end
end
if ok = 0
  quit 1
end
let half_quiet = vdd_quiet/2
let half_ripple = vdd_ripple/2
let code = 32*(a5 gt half_quiet) + 16*(a4 gt half_quiet) + 8*(a3 gt half_quiet) + 4*(a2 gt half_quiet) + 2*(a1 gt half_quiet) + (a0 gt half_quiet)
let code_ripple = 32*(b5 gt half_ripple) + 16*(b4 gt half_ripple) + 8*(b3 gt half_ripple) + 4*(b2 gt half_ripple) + 2*(b1 gt half_ripple) + (b0 gt half_ripple)
if code_ripple ne code
  echo "ripple_lock: the code moved from $&code to $&code_ripple between the windows"
  quit 1
end
if lock_s gt 104u
  echo "ripple_lock: no lock before the quiet window"
  quit 1
end
let lock_us = lock_s*1e6
let shift_pct = (ripple_mean - quiet_mean)/quiet_mean*100
let error_pct = (quiet_mean - 2u)/2u*100
print lock_us code shift_pct error_pct
.endc
.end
