* jacur output current against supply: small-signal .ac of the core, the trim array and the range cell at mid code
* An estimate only: the code is held and the output taken at its operating point, so the clocked
* comparator and SAR are left out, and nothing that rectifies the supply shows here.
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY
* the ac source is in series with the dc supply, 1 V, so the output's ac current is its change per volt
vsupply vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 ac 1

* CORE
* both loops closed as in the top level
xcore vdd 0 vgp1 vgp1 vgp2 vgp2 isum isum isum vgo vco jacur_core

* TRIM ARRAY, RANGE CELL AND LOAD
* as in benches/noise.sp: mid code (32), output steered to its load, here through the range cell as in the
* top level. vsense reads the trim's own output, which is the current that a decision sees; vsense_out reads
* the cell's output in the 10x range.
rcode5 vdd code5 1k
rcode0 0 code0 1k
rcal 0 cal 1k
rcalb vdd calb 1k
xtrim vdd 0 vgo vco code5 code0 code0 code0 code0 code0 code0 code5 code5 code5 code5 code5
+ cal calb itrim icmp jacur_trim
vsense itrim iin 0
xrange vdd 0 iin iout act actb vgo calb jacur_range
vsense_out iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1
xload_cmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* RANGE
* act and actb follow the supply as the kit inverters' outputs do; vact is altered for the 10x range
vact act_level 0 0
bact act_v 0 v = v(act_level)*v(vdd)
bactb actb_v 0 v = (1 - v(act_level))*v(vdd)
ract act_v act 1k
ractb actb_v actb 1k

.nodeset v(vgp1)=0.8 v(vgp2)=0.8

* DECISION WINDOW
* cmp is sampled a whole 100 kHz period after eq falls, so each decision integrates iout - iref
* over T = 10 us: |H(f)| = |sin(pi f T)/(pi f T)|
.control
let window = 10e-6
let output_active = 0

* OUTPUT AT MID CODE
* Every path that moves the output scales with the trim units in use, so the rejection is taken as a
* share of the output's own current: that is the figure of a part whose search has brought it to 2.0 uA,
* where the untrimmed mid code is 13% low or 20% high at the resistor corners.
op
let output = i(vsense)
let output_ua = output*1e6
print output_ua

* PSRR
* output current change per volt of supply as a share of the output: 0 dB is 100% per volt,
* and -40 dB is 1% per volt
ac dec 200 10k 3meg
let frequency_hz = real(frequency)
let angle = pi*frequency_hz*window
let window_gain = abs(sin(angle)/angle)
let weighted_db = db(abs(i(vsense))*window_gain/op1.output)
let psrr_weighted_db = vecmax(weighted_db)
let peak = vecmax(weighted_db) eq weighted_db
let psrr_peak_khz = vecmax(peak*frequency_hz)/1e3
print psrr_weighted_db psrr_peak_khz

ac dec 20 10 10meg
let psrr_db = db(i(vsense)/op1.output)
meas ac psrr_10hz_db find psrr_db at=10
meas ac psrr_10khz_db find psrr_db at=10k
meas ac psrr_100khz_db find psrr_db at=100k
meas ac psrr_1mhz_db find psrr_db at=1meg
print psrr_10hz_db psrr_10khz_db psrr_100khz_db psrr_1mhz_db

* CURVE
* for make plots: frequency in Hz and PSRR in dB, one line a point; not printed as a figure
let frequency_hz = real(frequency)
let points = length(frequency_hz)
echo "# output current change per volt of supply as a share of the output, in dB, from .ac at the operating point" > psrr_curve.csv
echo "frequency_hz,psrr_db" >> psrr_curve.csv
let k = 0
while k < points
  let f = frequency_hz[k]
  let p = psrr_db[k]
  echo "$&f,$&p" >> psrr_curve.csv
  let k = k + 1
end

* 10X RANGE
* The same weighted figure against the 10x output (20 uA/V against 2.0 uA/V), with the plain points.
* act_eff is low while cal is high, so no decision is made in this range; the window only weights the
* output's own rejection alike in both ranges.
alter vact dc = 1
op
let output_active = i(vsense_out)
let output_active_ua = output_active*1e6
print output_active_ua

ac dec 200 10k 3meg
let frequency_hz = real(frequency)
let angle = pi*frequency_hz*window
let window_gain = abs(sin(angle)/angle)
let weighted_db = db(abs(i(vsense_out))*window_gain/output_active)
let psrr_weighted_active_db = vecmax(weighted_db)
let peak = vecmax(weighted_db) eq weighted_db
let psrr_peak_active_khz = vecmax(peak*frequency_hz)/1e3
let psrr_db = db(i(vsense_out)/output_active)
meas ac psrr_active_10khz_db find psrr_db at=10k
meas ac psrr_active_100khz_db find psrr_db at=100k
meas ac psrr_active_1mhz_db find psrr_db at=1meg
print psrr_weighted_active_db psrr_peak_active_khz
print psrr_active_10khz_db psrr_active_100khz_db psrr_active_1mhz_db
.endc
.end
