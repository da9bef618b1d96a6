* DIPS
* Each dip falls in 1 us, stays low for 20 us and rises in 1 us. The output is back once the supply has
* risen above 1.7 V (at the end of the rise where vdd is 1.7 V), and it is judged from 20 us later.
.param first_low = 1.0
.param second_low = 0.6
.param first_fall = 140u
.param second_fall = 190u
.param first_back = {first_fall + 21u + 1u*min(1, (1.7 - first_low)/(vdd - first_low))}
.param second_back = {second_fall + 21u + 1u*min(1, (1.7 - second_low)/(vdd - second_low))}
.param end_time = {second_back + 25u}

.csparam first_fall = first_fall
.csparam second_fall = second_fall
.csparam first_back = first_back
.csparam second_back = second_back
.csparam end_time = end_time
.csparam nominal_vdd = vdd

* SUPPLY
vsupply vdd 0 pwl(0 0 10u {vdd}
+ {first_fall} {vdd} {first_fall + 1u} {first_low} {first_fall + 21u} {first_low} {first_fall + 22u} {vdd}
+ {second_fall} {vdd} {second_fall + 1u} {second_low} {second_fall + 21u} {second_low} {second_fall + 22u} {vdd})

* rst_n and cal_req come from the always-on domain and stay high through the dips. The clock stops low
* after the pulse that locks the code, as it does when the chip returns to sleep.
.include $ROOT/benches/cal_rig.spice
.param clock_pulses = 14
