* uic: the chip starts unpowered, with every node at 0 V
* Steps of up to 250 ns between events: the recovery figures at tt moved by less than 0.003% against 50 ns.
.tran 50n {end_time} 0 250n uic

.control
run
let iout = (v(iout) - v(load))/1k

* MEASURES
* A failed measure leaves its vector as it was, so each starts at a mark that a result cannot take.
let first_before_from = first_fall - 5u
let second_before_from = second_fall - 5u
let first_from = first_back + 20u
let first_to = first_back + 25u
let second_from = second_back + 20u
let second_to = second_back + 25u
let first_read = first_to
let second_read = end_time - 0.5u
let lock_read = first_fall - 1u
foreach name lock_s first_before second_before first_high first_low first_peak second_high second_low second_peak code code_first code_second done done_first done_second
  let $name = 1e30
end
* from cal_req's rise: the cells' outputs can cross half the supply early in its ramp
meas tran lock_s when v(cal_done)=v(half) rise=1 from=12u
meas tran first_before avg iout from=$&first_before_from to=$&first_fall
meas tran second_before avg iout from=$&second_before_from to=$&second_fall
meas tran first_high max iout from=$&first_from to=$&first_to
meas tran first_low min iout from=$&first_from to=$&first_to
meas tran first_peak max iout from=$&first_back to=$&first_from
meas tran second_high max iout from=$&second_from to=$&second_to
meas tran second_low min iout from=$&second_from to=$&second_to
meas tran second_peak max iout from=$&second_back to=$&second_from
meas tran code find v(trim_code) at=$&lock_read
meas tran code_first find v(trim_code) at=$&first_read
meas tran code_second find v(trim_code) at=$&second_read
meas tran done find v(cal_done) at=$&lock_read
meas tran done_first find v(cal_done) at=$&first_read
meas tran done_second find v(cal_done) at=$&second_read

* WAVEFORMS
* supply, output, code and cal_done, in a binary raw file in the run's folder; nothing here is a figure
settype current iout
set filetype=binary
write jacur_dip.raw v(vdd) iout v(trim_code) v(cal_done)

* FIGURES
let ok = 1
foreach name lock_s first_before second_before first_high first_low first_peak second_high second_low second_peak code code_first code_second done done_first done_second
  if $name = 1e30
    echo "dip: measure $name failed"
    let ok = 0
  end
end
if ok = 0
  quit 1
end
if lock_s gt lock_read
  echo "dip: no lock before the first dip"
  quit 1
end

* the worst deviation in each judged window, signed, against the mean before that dip
let first_up = (first_high - first_before)/first_before*100
let first_down = (first_low - first_before)/first_before*100
let recovery_1v0_pct = first_up
if abs(first_down) gt abs(first_up)
  let recovery_1v0_pct = first_down
end
let second_up = (second_high - second_before)/second_before*100
let second_down = (second_low - second_before)/second_before*100
let recovery_0v6_pct = second_up
if abs(second_down) gt abs(second_up)
  let recovery_0v6_pct = second_down
end
let overshoot_1v0_pct = (first_peak - first_before)/first_before*100
let overshoot_0v6_pct = (second_peak - second_before)/second_before*100

* a reading differs when the code or cal_done is not what it was at the lock
let half_done = nominal_vdd/2
let code_changes = (code_first ne code) + (code_second ne code) + ((done_first gt half_done) ne (done gt half_done)) + ((done_second gt half_done) ne (done gt half_done))
let lock_us = lock_s*1e6
print lock_us code code_changes recovery_1v0_pct recovery_0v6_pct overshoot_1v0_pct overshoot_0v6_pct
.endc
