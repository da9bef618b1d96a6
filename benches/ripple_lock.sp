* jacur quiet calibration, then supply ripple at two frequencies in turn after the lock
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* RIPPLE
* The rows set both frequencies with their own at = {...}. The code is held after the lock, so one
* calibration serves both, and the start phase cannot move a mean over whole periods.
.param ripple_amplitude = 50m
.param ripple_hz = 43e3
.param ripple_second_hz = 141e3

* WINDOWS
* The quiet window is the clock period before the first ripple starts at 144 us (the lock is at 132.5 us).
* Each ripple window starts 20 us after its ripple, when the loops have settled, and holds whole periods,
* at least one and at least 40 us. The first ripple stops at its first zero crossing after its window,
* and the second starts there.
.param first_start = 144u
.param first_periods = {max(1, ceil(40u*ripple_hz - 1e-6))}
.param first_from = {first_start + 20u}
.param first_to = {first_from + first_periods/ripple_hz}
.param first_half_cycles = {ceil(2*(first_to - first_start)*ripple_hz)}
.param first_stop_sign = {1 - 2*(first_half_cycles - 2*floor(first_half_cycles/2))}
.param second_start = {first_start + first_half_cycles/(2*ripple_hz)}
.param second_periods = {max(1, ceil(40u*ripple_second_hz - 1e-6))}
.param second_from = {second_start + 20u}
.param second_to = {second_from + second_periods/ripple_second_hz}

* The step keeps at least 40 points a period of either ripple: at 1 MHz, 20 points read the mean shift 5%
* larger. It is never above the cal bench's 50 ns, because larger steps saved no time in ripple_cal.
.param step = {min(50n, 1/(40*max(ripple_hz, ripple_second_hz)))}

.csparam first_hz = ripple_hz
.csparam first_from = first_from
.csparam first_to = first_to
.csparam second_hz = ripple_second_hz
.csparam second_from = second_from
.csparam second_to = second_to

* SUPPLY AND CONTROLS
* Each ripple is in series with the ramp and starts on a zero crossing. vstop adds the first sine
* inverted from its stop, a zero crossing, with the sign that cancels it.
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vfirst vdd_first vdd_ramp sin(0 {ripple_amplitude} {ripple_hz} {first_start})
vstop vdd_stop vdd_first sin(0 {-first_stop_sign*ripple_amplitude} {ripple_hz} {second_start})
vsecond vdd vdd_stop sin(0 {ripple_amplitude} {ripple_second_hz} {second_start})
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

.tran {step} {second_to} uic

.control
run
let iout = (v(iout) - v(load))/1k

* MEASURES
* A failed measure leaves its vector as it was, so each starts at a mark that a result cannot take.
* The code is read 1 us before the end of each window.
let quiet_bits_at = 143u
let first_bits_at = first_to - 1u
let second_bits_at = second_to - 1u
foreach name lock_s quiet_mean first_mean second_mean vdd_quiet vdd_first vdd_second q5 q4 q3 q2 q1 q0 f5 f4 f3 f2 f1 f0 s5 s4 s3 s2 s1 s0
  let $name = 1e30
end
meas tran lock_s when v(cal_done)=v(half) rise=1
meas tran quiet_mean avg iout from=134u to=144u
meas tran first_mean avg iout from=$&first_from to=$&first_to
meas tran second_mean avg iout from=$&second_from to=$&second_to
meas tran vdd_quiet find v(vdd_ramp) at=$&quiet_bits_at
meas tran vdd_first find v(vdd_ramp) at=$&first_bits_at
meas tran vdd_second find v(vdd_ramp) at=$&second_bits_at
meas tran q5 find v(trim5) at=$&quiet_bits_at
meas tran q4 find v(trim4) at=$&quiet_bits_at
meas tran q3 find v(trim3) at=$&quiet_bits_at
meas tran q2 find v(trim2) at=$&quiet_bits_at
meas tran q1 find v(trim1) at=$&quiet_bits_at
meas tran q0 find v(trim0) at=$&quiet_bits_at
meas tran f5 find v(trim5) at=$&first_bits_at
meas tran f4 find v(trim4) at=$&first_bits_at
meas tran f3 find v(trim3) at=$&first_bits_at
meas tran f2 find v(trim2) at=$&first_bits_at
meas tran f1 find v(trim1) at=$&first_bits_at
meas tran f0 find v(trim0) at=$&first_bits_at
meas tran s5 find v(trim5) at=$&second_bits_at
meas tran s4 find v(trim4) at=$&second_bits_at
meas tran s3 find v(trim3) at=$&second_bits_at
meas tran s2 find v(trim2) at=$&second_bits_at
meas tran s1 find v(trim1) at=$&second_bits_at
meas tran s0 find v(trim0) at=$&second_bits_at

* FIGURES
* They are printed only when every measure holds and the code is the same in all three windows.
let ok = 1
foreach name lock_s quiet_mean first_mean second_mean vdd_quiet vdd_first vdd_second q5 q4 q3 q2 q1 q0 f5 f4 f3 f2 f1 f0 s5 s4 s3 s2 s1 s0
  if $name = 1e30
    echo "ripple_lock: measure $name failed"
    let ok = 0
  end
end
if ok = 0
  quit 1
end
let half_quiet = vdd_quiet/2
let code = 32*(q5 gt half_quiet) + 16*(q4 gt half_quiet) + 8*(q3 gt half_quiet) + 4*(q2 gt half_quiet) + 2*(q1 gt half_quiet) + (q0 gt half_quiet)
let half_first = vdd_first/2
let code_first = 32*(f5 gt half_first) + 16*(f4 gt half_first) + 8*(f3 gt half_first) + 4*(f2 gt half_first) + 2*(f1 gt half_first) + (f0 gt half_first)
let half_second = vdd_second/2
let code_second = 32*(s5 gt half_second) + 16*(s4 gt half_second) + 8*(s3 gt half_second) + 4*(s2 gt half_second) + 2*(s1 gt half_second) + (s0 gt half_second)
if code_first ne code
  echo "ripple_lock: the code moved from $&code to $&code_first under the first ripple"
  quit 1
end
if code_second ne code
  echo "ripple_lock: the code moved from $&code to $&code_second under the second ripple"
  quit 1
end
if lock_s gt 134u
  echo "ripple_lock: no lock before the quiet window"
  quit 1
end
let lock_us = lock_s*1e6
let error_pct = (quiet_mean - 2u)/2u*100
print lock_us code error_pct

* Both shifts print as shift_pct, so that one row judges both; the line above each names its frequency.
echo "ripple_lock: first ripple, $&first_hz Hz"
let shift_pct = (first_mean - quiet_mean)/quiet_mean*100
print shift_pct
echo "ripple_lock: second ripple, $&second_hz Hz"
let shift_pct = (second_mean - quiet_mean)/quiet_mean*100
print shift_pct
.endc
.end
