* jacur output compliance: output current against the voltage on iout in both ranges, code held
.include $ROOT/spice/jacur.spice
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY
* the rows set vdd to 1.7 V at every corner, the bottom of the supply range
vsupply vdd 0 {vdd}

* CODE AND MODE DRIVERS
* the SAR's pins driven through 1 kohm as in benches/trim_rig.spice; vcode and vact are altered below
vcode code_v 0 32
bbit5 bit5_v 0 v = floor(v(code_v)/32 + 1e-6) - 2*floor(v(code_v)/64 + 1e-6) > 0.5 ? v(vdd) : 0
bbit4 bit4_v 0 v = floor(v(code_v)/16 + 1e-6) - 2*floor(v(code_v)/32 + 1e-6) > 0.5 ? v(vdd) : 0
bbit3 bit3_v 0 v = floor(v(code_v)/8 + 1e-6) - 2*floor(v(code_v)/16 + 1e-6) > 0.5 ? v(vdd) : 0
bbit2 bit2_v 0 v = floor(v(code_v)/4 + 1e-6) - 2*floor(v(code_v)/8 + 1e-6) > 0.5 ? v(vdd) : 0
bbit1 bit1_v 0 v = floor(v(code_v)/2 + 1e-6) - 2*floor(v(code_v)/4 + 1e-6) > 0.5 ? v(vdd) : 0
bbit0 bit0_v 0 v = floor(v(code_v) + 1e-6) - 2*floor(v(code_v)/2 + 1e-6) > 0.5 ? v(vdd) : 0
rbit5 bit5_v sar_trim5 1k
rbit4 bit4_v sar_trim4 1k
rbit3 bit3_v sar_trim3 1k
rbit2 bit2_v sar_trim2 1k
rbit1 bit1_v sar_trim1 1k
rbit0 bit0_v sar_trim0 1k
vact act_level 0 0
bact act_v 0 v = v(act_level)*v(vdd)
ract act_v sar_act_eff 1k
rcal 0 sar_cal 1k
req 0 sar_eq 1k

* REFERENCE
* cal is low, so the comparator is off and only the reference's source impedance is left on the pin
rref iref 0 200meg
cref iref 0 1p

* OUTPUT
vforce iout 0 0.6

xdut vdd 0 iref iout cmp sar_eq sar_cal sar_trim5 sar_trim4 sar_trim3 sar_trim2 sar_trim1 sar_trim0
+ trim5 trim4 trim3 trim2 trim1 trim0 sar_act_eff jacur_analog

.nodeset v(xdut.vgp1)=0.8 v(xdut.vgp2)=0.8

* the trim searches' settings (benches/trim_rig.spice): a tight reltol keeps the cores' operating points
* alike from one solution to the next, and noopiter goes straight to gmin stepping
.option reltol=1e-4
.option noopiter

.control
let target = 2e-6
let code = 0
let weight = 32
let trial = 0
let top = 0

* CODE
* The code is found as the SAR finds it, bit by bit from the MSB, with the output at 0.6 V in the sleep
* range: each bit stays set if the output is then at most 2.0 uA. The untrimmed mid code is 13% low or
* 20% high at the resistor corners, and the headroom at the top of the sweep depends on the current.
while weight >= 1
  let trial = code + weight
  alter vcode dc = $&trial
  op
  if i(vforce) <= target
    let code = trial
  end
  let weight = floor(weight/2)
end
alter vcode dc = $&code
op
let top = v(vdd) - 0.5
let output_sleep_ua = i(vforce)*1e6
print code output_sleep_ua

* SLEEP RANGE
* Every step of the sweep ends in gmin stepping, about 0.3 s a point, so the steps are 50 mV.
dc vforce 0.2 $&top 0.05
meas dc reference_sleep find i(vforce) at=0.6
let deviation = 100*(i(vforce) - reference_sleep)/reference_sleep
let worst = vecmax(abs(deviation))
let peak = abs(deviation) eq worst
let compliance_sleep_pct = vecmax(peak*deviation) + vecmin(peak*deviation)
let worst_sleep_v = vecmax(peak*v(iout))
print compliance_sleep_pct worst_sleep_v

* ACTIVE RANGE
alter vact dc = 1
dc vforce 0.2 $&top 0.05
meas dc reference_active find i(vforce) at=0.6
let deviation = 100*(i(vforce) - reference_active)/reference_active
let worst = vecmax(abs(deviation))
let peak = abs(deviation) eq worst
let compliance_active_pct = vecmax(peak*deviation) + vecmin(peak*deviation)
let worst_active_v = vecmax(peak*v(iout))
let output_active_ua = reference_active*1e6
print compliance_active_pct worst_active_v output_active_ua
.endc
.end
