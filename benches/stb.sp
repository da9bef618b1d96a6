* jacur core loops: phase margin by Tian's method at both loop breaks
.include $ROOT/build/spice/jacur_core.spice

.param v1=0 i1=0 v2=0 i2=0
vsupply vdd 0 {vdd}

* LOOP BREAKS
vbreak1 vgp1 amp1 dc 0 ac {v1}
iinject1 0 vgp1 dc 0 ac {i1}
vbreak2 vgp2 amp2 dc 0 ac {v2}
iinject2 0 vgp2 dc 0 ac {i2}

xcore vdd 0 amp1 vgp1 amp2 vgp2 isum isum isum vgo vco jacur_core

* NEXT STAGE
* the trim array at mid code, output steered to its load
rcode5 vdd code5 1k
rcode0 0 code0 1k
rcal 0 cal 1k
rcalb vdd calb 1k
xtrim vdd 0 vgo vco code5 code0 code0 code0 code0 code0 code0 code5 code5 code5 code5 code5
+ cal calb iout icmp jacur_trim
xload iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1
xload_cmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

.nodeset v(vgp1)=0.8 v(vgp2)=0.8 v(amp1)=0.8 v(amp2)=0.8
.ac dec 20 1 100meg

.control
* ac1, ac2: first loop; ac3, ac4: second loop
alterparam v1=1
reset
run
alterparam v1=0
alterparam i1=1
reset
run
alterparam i1=0
alterparam v2=1
reset
run
alterparam v2=0
alterparam i2=1
reset
run

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage injection, Ti from the current injection
let tv1 = -ac1.v(amp1)/ac1.v(vgp1)
let ix1 = ac2.i(vbreak1)
let ti1 = ix1/(1 - ix1)
let loop1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac3.v(amp2)/ac3.v(vgp2)
let ix2 = ac4.i(vbreak2)
let ti2 = ix2/(1 - ix2)
let loop2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let gain1 = db(loop1)
let gain2 = db(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac dc1_db find gain1 at=1
meas ac dc2_db find gain2 at=1
meas ac unity1 when gain1=0 fall=1
meas ac unity2 when gain2=0 fall=1
meas ac lag1 find phase1 when gain1=0 fall=1
meas ac lag2 find phase2 when gain2=0 fall=1
let pm1_deg = 180 + lag1
let pm2_deg = 180 + lag2
let unity1_khz = unity1/1k
let unity2_khz = unity2/1k
print pm1_deg pm2_deg unity1_khz unity2_khz dc1_db dc2_db

* LOOP GAIN CURVES
* for make plots: frequency, then each loop's gain in dB and phase in degrees; nothing here is printed as a figure
set wr_singlescale
set wr_vecnames
wrdata loops.txt gain1 phase1 gain2 phase2
.endc
.end
