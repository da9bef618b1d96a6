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
* With act high from the start (act_level = 1) both come 20 us later, once the active output is valid.
* Each ripple window starts 20 us after its ripple, when the loops have settled, and holds whole periods,
* at least one and at least 40 us. The first ripple stops at its first zero crossing after its window,
* and the second starts there.
.param act_level = 0
.param settle_active = {20u*act_level}
.param quiet_from = {134u + settle_active}
.param first_start = {144u + settle_active}
.param first_periods = {max(1, ceil(40u*ripple_hz - 1e-6))}
.param first_from = {first_start + 20u}
.param first_to = {first_from + first_periods/ripple_hz}
.param first_half_cycles = {ceil(2*(first_to - first_start)*ripple_hz)}
.param first_stop_sign = {1 - 2*(first_half_cycles - 2*floor(first_half_cycles/2))}
.param second_start = {first_start + first_half_cycles/(2*ripple_hz)}
.param second_periods = {max(1, ceil(40u*ripple_second_hz - 1e-6))}
.param second_from = {second_start + 20u}
.param second_to = {second_from + second_periods/ripple_second_hz}

* The largest step keeps at least 40 points a period of either ripple: at 1 MHz, 20 points read the mean
* shift 5% larger. It is never above the cal bench's 250 ns.
.param step = {min(50n, 1/(40*max(ripple_hz, ripple_second_hz)))}
.param max_step = {min(250n, 1/(40*max(ripple_hz, ripple_second_hz)))}

.csparam quiet_from = quiet_from
.csparam quiet_to = first_start
.csparam nominal = {2u*(1 + 9*act_level)}
.csparam first_hz = ripple_hz
.csparam first_from = first_from
.csparam first_to = first_to
.csparam second_hz = ripple_second_hz
.csparam second_from = second_from
.csparam second_to = second_to

* SUPPLY
* Each ripple is in series with the ramp and starts on a zero crossing. vstop adds the first sine
* inverted from its stop, a zero crossing, with the sign that cancels it.
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vfirst vdd_first vdd_ramp sin(0 {ripple_amplitude} {ripple_hz} {first_start})
vstop vdd_stop vdd_first sin(0 {-first_stop_sign*ripple_amplitude} {ripple_hz} {second_start})
vsecond vdd vdd_stop sin(0 {ripple_amplitude} {ripple_second_hz} {second_start})

.include $ROOT/benches/cal_rig.spice

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

.include $ROOT/benches/cal_readout.spice

.tran {step} {second_to} 0 {max_step} uic

.control
run
let iout = (v(iout) - v(load))/1k

* MEASURES
* A failed measure leaves its vector as it was, so each starts at a mark that a result cannot take.
* The code is read 1 us before the end of each window.
let quiet_bits_at = quiet_to - 1u
let first_bits_at = first_to - 1u
let second_bits_at = second_to - 1u
foreach name lock_s quiet_mean first_mean second_mean code code_first code_second
  let $name = 1e30
end
meas tran lock_s when v(cal_done)=v(half) rise=1
meas tran quiet_mean avg iout from=$&quiet_from to=$&quiet_to
meas tran first_mean avg iout from=$&first_from to=$&first_to
meas tran second_mean avg iout from=$&second_from to=$&second_to
meas tran code find v(trim_code) at=$&quiet_bits_at
meas tran code_first find v(trim_code) at=$&first_bits_at
meas tran code_second find v(trim_code) at=$&second_bits_at

* FIGURES
* They are printed only when every measure holds and the code is the same in all three windows.
let ok = 1
foreach name lock_s quiet_mean first_mean second_mean code code_first code_second
  if $name = 1e30
    echo "ripple_lock: measure $name failed"
    let ok = 0
  end
end
if ok = 0
  quit 1
end
if code_first ne code
  echo "ripple_lock: the code moved from $&code to $&code_first under the first ripple"
  quit 1
end
if code_second ne code
  echo "ripple_lock: the code moved from $&code to $&code_second under the second ripple"
  quit 1
end
if lock_s gt quiet_from
  echo "ripple_lock: no lock before the quiet window"
  quit 1
end
let lock_us = lock_s*1e6
let error_pct = (quiet_mean - nominal)/nominal*100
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
