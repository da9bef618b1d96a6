jacur comparator offset under mismatch
.param mc_mm_switch=1
.param vdd=1.8
.param x=0

* SUPPLY AND LOGIC
Vdd vdd 0 {vdd}
Vcal cal_drive 0 {vdd}
Rcal cal_drive cal 1k
Vcalb calb_drive 0 0
Rcalb calb_drive calb 1k
Veq eq_drive 0 pwl(0 {vdd} 5u {vdd} 5.02u 0 10u 0 10.02u {vdd} 15u {vdd} 15.02u 0)
Req eq_drive eq 1k

* REFERENCE, NORTON MODEL OF THE PMIC MIRROR
Iref 0 iref 2u
Rref iref 0 200Meg
Cref iref 0 1p

* TEST CURRENT, STANDS IN FOR THE TRIM OUTPUT
* A trial 25% low from 5 to 10 us leaves icmp at its low rail, as the SAR's
* previous bit does, so the timed decision from 15 to 25 us starts from there.
Itest 0 icmp pwl(0 {2u*(1+x/100)} 5u {2u*(1+x/100)} 5.02u {2u*(0.75+x/100)} 10u {2u*(0.75+x/100)} 10.02u {2u*(1+x/100)})
Ctest icmp 0 50f

xdut vdd 0 iref icmp cal calb eq cmp jacur_icomp
xnext cmp 0 0 vdd vdd cmp_next sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let low = -2
let high = 2
let fault = 0
let unresolved = 0
let middle = 0
let step = 0

* BRACKET
alterparam x = $&low
reset
tran 20n 25.2u
meas tran cmp_low find v(cmp) at=25u
if cmp_low > v(vdd)[0]/2
  echo "offset search: cmp is high at x = $&low"
  let fault = 1
end
alterparam x = $&high
reset
tran 20n 25.2u
meas tran cmp_high find v(cmp) at=25u
if cmp_high < v(vdd)[0]/2
  echo "offset search: cmp is low at x = $&high"
  let fault = 1
end

* BISECTION, 4% / 2^9 < 0.01%
while step < 9
  let middle = (low + high)/2
  alterparam x = $&middle
  reset
  tran 20n 25.2u
  meas tran cmp_read find v(cmp) at=25u
  meas tran pin_read find v(iref) at=25u
  if cmp_read > v(vdd)[0]/2
    let high = middle
  else
    let low = middle
  end
  if cmp_read > 0.1*v(vdd)[0] and cmp_read < 0.9*v(vdd)[0]
    let unresolved = unresolved + 1
  end
  let step = step + 1
end

if fault > 0
  let offset = 100
else
  let offset = (low + high)/2
end
echo "offset_pct = $&offset"
echo "iref_pin_v = $&pin_read"
echo "unresolved_steps = $&unresolved"
.endc
.end
