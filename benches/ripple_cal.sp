* jacur calibration under supply ripple, then the ripple stopped
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* RIPPLE
* The rows set the frequency and the start phase (degrees of the sine at t = 0) with their own at = {...}.
.param ripple_amplitude = 50m
.param ripple_hz = 43e3
.param ripple_phase = 0
.param waveforms = 0

* WINDOWS
* The ripple window holds whole periods, at least one and at least 40 us, and ends where the ripple stops.
* The stop is the first zero crossing that leaves the whole window after 134 us (the lock is at 132.5 us).
* The quiet window has the same length and starts 20 us after the stop, when the loops have settled.
.param period = {1/ripple_hz}
.param periods = {max(1, ceil(40u*ripple_hz - 1e-6))}
.param window = {periods*period}
.param half_cycles = {ceil(2*((134u + window)*ripple_hz + ripple_phase/360))}
.param stop_time = {(half_cycles/2 - ripple_phase/360)*period}
.param stop_sign = {1 - 2*(half_cycles - 2*floor(half_cycles/2))}
.param quiet_from = {stop_time + 20u}
.param end_time = {quiet_from + window}

* ACTIVE RANGE
* act rises at the end of the quiet window, and the active output is read on the quiet supply 20 us later
.param active_from = {end_time + 20u}
.param active_to = {active_from + 10u}

* The largest step keeps at least 40 points a ripple period: at 1 MHz, 20 points read the mean shift 5%
* larger. Below 100 kHz it is the cal bench's 250 ns.
.param step = {min(50n, period/40)}
.param max_step = {min(250n, period/40)}

.csparam ripple_from = {stop_time - window}
.csparam ripple_to = stop_time
.csparam quiet_from = quiet_from
.csparam quiet_to = end_time
.csparam active_from = active_from
.csparam active_to = active_to
.csparam write_waveforms = waveforms

* SUPPLY
* The ripple is in series with the ramp from t = 0. vstop adds the same sine inverted from the stop, a zero
* crossing of the ripple, with the sign that cancels it, so the supply is quiet from there on.
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})
vripple vdd_ripple vdd_ramp sin(0 {ripple_amplitude} {ripple_hz} 0 0 {ripple_phase})
vstop vdd vdd_ripple sin(0 {-stop_sign*ripple_amplitude} {ripple_hz} {stop_time})

.include $ROOT/benches/cal_rig.spice

.param act_rise = {end_time}

xdut vdd 0 iref iout clk rst_n cal_req act cal_done cal_sat trim5 trim4 trim3 trim2 trim1 trim0 jacur

.include $ROOT/benches/cal_readout.spice

.tran {step} {active_to} 0 {max_step} uic

.control
run
let iout = (v(iout) - v(load))/1k

* MEASURES
* A failed measure leaves its vector as it was, so each starts at a mark that a result cannot take.
let ripple_bits_at = ripple_to - 1u
let quiet_bits_at = quiet_to - 1u
foreach name lock_s ripple_mean quiet_mean code_ripple code active_mean
  let $name = 1e30
end
meas tran lock_s when v(cal_done)=v(half) rise=1
meas tran ripple_mean avg iout from=$&ripple_from to=$&ripple_to
meas tran quiet_mean avg iout from=$&quiet_from to=$&quiet_to
meas tran code_ripple find v(trim_code) at=$&ripple_bits_at
meas tran code find v(trim_code) at=$&quiet_bits_at
meas tran active_mean avg iout from=$&active_from to=$&active_to

* WAVEFORMS
* make sim sets waveforms = 1: the cal bench's vectors, with the rippled supply in v(vdd)
if write_waveforms > 0
  settype current iout
  set filetype=binary
  write jacur_ripple_cal.raw v(vdd) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done) v(xdut.cmp) iout
end

* FIGURES
* They are printed only when every measure holds and the code is the same in both windows.
let ok = 1
foreach name lock_s ripple_mean quiet_mean code_ripple code active_mean
  if $name = 1e30
    echo "ripple_cal: measure $name failed"
    let ok = 0
  end
end
if ok = 0
  quit 1
end
if code_ripple ne code
  echo "ripple_cal: the code moved from $&code_ripple to $&code between the windows"
  quit 1
end
if lock_s gt ripple_from
  echo "ripple_cal: no lock before the ripple window"
  quit 1
end
let lock_us = lock_s*1e6
let shift_pct = (ripple_mean - quiet_mean)/quiet_mean*100
let error_pct = (quiet_mean - 2u)/2u*100
let active_error_pct = (active_mean - 20u)/20u*100
print lock_us code shift_pct error_pct active_error_pct
.endc
.end
