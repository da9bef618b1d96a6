* jacur range cell alone: headroom in the 10x range, own supply current in the 1x range
* The cell is fed as the trim array feeds it at the locked code: 2.0 uA into iin from an ideal source, and
* vgo from one trim unit (W=2 L=16) as a diode at the unit current of that code, 2.0 uA / 128 = 15.6 nA.
* Only the cell's vdd pin is on vcell, so i(vcell) is the cell's own supply current.

* SUPPLIES
vsupply vdd 0 {vdd}
vcell vdd_cell 0 {vdd}

* INPUT AND GATE LINE
iin 0 iin 2u
iunit vgo 0 15.625n
xunit vgo vgo vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* RANGE
* full-swing complements through 1 kohm, as the kit inverters give them; vact is altered below
vact act_level 0 1
bact act_v 0 v = v(act_level)*v(vdd)
bactb actb_v 0 v = (1 - v(act_level))*v(vdd)
ract act_v act 1k
ractb actb_v actb 1k

* OUTPUT
* at the top of the compliance range
vforce iout 0 {vdd - 0.5}

* cal low: the pre-charge is off
rcalb vdd calb 1k
xrange vdd_cell 0 iin iout act actb vgo calb jacur_range

.control
let least = 0
let margin = 0
let vds = 0
let vdsat = 0
let supply = 0
let trough = 0

* HEADROOM
* |VDS| - |VDSAT| of every device in the signal path: mirror units, cascodes and both cascode bias branches.
* Of each pair of equal devices in series on one gate (NMOS units, bias sinks, PMOS bias diodes), the
* rail-side member is left out: the pair acts as one long device, whose drain-side member carries its
* saturation while the rail-side member sits in triode by design.
set devices = ( xmnd_c.msky130_fd_pr__nfet_01v8_lvt xmnd_a.msky130_fd_pr__nfet_01v8
+ xmno_c.msky130_fd_pr__nfet_01v8_lvt xmno_a.msky130_fd_pr__nfet_01v8
+ xmnb_a.msky130_fd_pr__nfet_01v8 xmnbo_a.msky130_fd_pr__nfet_01v8
+ xmpb_b.msky130_fd_pr__pfet_01v8 xmpbo_b.msky130_fd_pr__pfet_01v8
+ xmpd.msky130_fd_pr__pfet_01v8 xmpd_c.msky130_fd_pr__pfet_01v8
+ xmpo.msky130_fd_pr__pfet_01v8 xmpo_c.msky130_fd_pr__pfet_01v8 )
op
let supply = v(vdd)
let least = 10
foreach device $devices
  let vds = abs(@m.xrange.{$device}[vds])
  let vdsat = abs(@m.xrange.{$device}[vdsat])
  let margin = vds - vdsat
  echo "headroom $device: $&margin V"
  if margin < least
    let least = margin
    set limiting = $device
  end
end
let headroom_mv = least*1e3
let output_active_ua = i(vforce)*1e6
echo "headroom limited by $limiting"
print headroom_mv output_active_ua
set active_reading = "$&output_active_ua"

* HEADROOM AT THE RIPPLE'S TROUGH
* the supply 50 mV lower (1.65 V at ss_cold) with the load still at the top of the compliance range
let trough = supply - 0.05
alter vsupply dc = $&trough
alter vcell dc = $&trough
op
let least = 10
foreach device $devices
  let vds = abs(@m.xrange.{$device}[vds])
  let vdsat = abs(@m.xrange.{$device}[vdsat])
  let margin = vds - vdsat
  if margin < least
    let least = margin
    set limiting = $device
  end
end
let headroom_trough_mv = least*1e3
echo "headroom at the trough limited by $limiting"
print headroom_trough_mv

* SLEEP CURRENT
* 1x range at the bottom of the compliance range, where the cut output cascodes see the most VDS
alter vsupply dc = $&supply
alter vcell dc = $&supply
alter vact dc = 0
alter vforce dc = 0.2
op
let range_sleep_na = -i(vcell)*1e9
let output_sleep_ua = i(vforce)*1e6
print range_sleep_na output_sleep_ua

* RATIO
* both readings at the same 2.0 uA input and the same output voltage
let ratio_error_pct = ($active_reading/output_sleep_ua/10 - 1)*100
print ratio_error_pct
.endc
.end
