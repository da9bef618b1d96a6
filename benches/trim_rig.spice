* jacur analog path with a static trim code, for the trim searches
.param code=32 calmode=1 act=0
vsupply vdd 0 {vdd}

* REFERENCE
iref 0 iref 2u
rref iref 0 200meg
cref iref 0 1p

* CODE AND MODE DRIVERS
* the bench's stand-in for the SAR and the kit inverters, each through 1 kohm
vcode code_v 0 {code}
bbit5 bit5_v 0 v = floor(v(code_v)/32 + 1e-6) - 2*floor(v(code_v)/64 + 1e-6) > 0.5 ? v(vdd) : 0
bbit4 bit4_v 0 v = floor(v(code_v)/16 + 1e-6) - 2*floor(v(code_v)/32 + 1e-6) > 0.5 ? v(vdd) : 0
bbit3 bit3_v 0 v = floor(v(code_v)/8 + 1e-6) - 2*floor(v(code_v)/16 + 1e-6) > 0.5 ? v(vdd) : 0
bbit2 bit2_v 0 v = floor(v(code_v)/4 + 1e-6) - 2*floor(v(code_v)/8 + 1e-6) > 0.5 ? v(vdd) : 0
bbit1 bit1_v 0 v = floor(v(code_v)/2 + 1e-6) - 2*floor(v(code_v)/4 + 1e-6) > 0.5 ? v(vdd) : 0
bbit0 bit0_v 0 v = floor(v(code_v) + 1e-6) - 2*floor(v(code_v)/2 + 1e-6) > 0.5 ? v(vdd) : 0
bbitb5 bitb5_v 0 v = v(vdd) - v(bit5_v)
bbitb4 bitb4_v 0 v = v(vdd) - v(bit4_v)
bbitb3 bitb3_v 0 v = v(vdd) - v(bit3_v)
bbitb2 bitb2_v 0 v = v(vdd) - v(bit2_v)
bbitb1 bitb1_v 0 v = v(vdd) - v(bit1_v)
bbitb0 bitb0_v 0 v = v(vdd) - v(bit0_v)
* calmode is a source, so that a search can leave cal without a reset and a second netlist load
vcalmode calmode_v 0 {calmode}
bcal cal_v 0 v = v(calmode_v)*v(vdd)
bcalb calb_v 0 v = (1 - v(calmode_v))*v(vdd)
rbit5 bit5_v trim5 1k
rbit4 bit4_v trim4 1k
rbit3 bit3_v trim3 1k
rbit2 bit2_v trim2 1k
rbit1 bit1_v trim1 1k
rbit0 bit0_v trim0 1k
rbitb5 bitb5_v trimb5 1k
rbitb4 bitb4_v trimb4 1k
rbitb3 bitb3_v trimb3 1k
rbitb2 bitb2_v trimb2 1k
rbitb1 bitb1_v trimb1 1k
rbitb0 bitb0_v trimb0 1k
rcal cal_v cal 1k
rcalb calb_v calb 1k
* act is a source as well, so that a sweep can follow the sleep range's in the same session
vactmode actmode_v 0 {act}
bact act_v 0 v = v(actmode_v)*v(vdd)
bactb actb_v 0 v = (1 - v(actmode_v))*v(vdd)
ract act_v act 1k
ractb actb_v actb 1k
* eq is low at operating points. A transient raises it from there and releases it at teq, as the SAR
* does in a trial; the model bench's timed trip reads cmp half a clock later.
.param teq=5u
veq eq_v 0 dc 0 pwl(0 0 20n {vdd} {teq} {vdd} {teq + 20n} 0)
req eq_v eq 1k

* ANALOG PATH
* each core's copy and the comparator's input are read by zero-volt sources, at operating points only
xcore vdd 0 vgp1 vgp1 vgp2 vgp2 ia ib isum vgo vco jacur_core
vsense_a ia isum 0
vsense_b ib isum 0
xtrim vdd 0 vgo vco trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal calb itrim icmp_trim jacur_trim
vsense_cmp icmp_trim icmp 0
* test current into the comparator, zero but in the model's trip search
itest 0 icmp 0
xcmp vdd 0 iref icmp cal calb eq cmp jacur_icomp
xcmp_load cmp 0 0 vdd vdd cmp_next sky130_fd_sc_hd__inv_1

* LOAD
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* OUTPUT RANGE
* after every other device, so that their mismatch draws keep their seeds
xrange vdd 0 itrim iout act actb vgo calb jacur_range

.nodeset v(vgp1)=0.8 v(vgp2)=0.8

* At the default reltol of 1e-3 Newton stopped with a core's nodes A and B up to 4 mV apart and both cores
* 1 to 2% low (fs_cold, one mismatch sample), which flipped a trial; at 1e-4 every trial gives the same cores.
.option reltol=1e-4

* Newton from the previous point or from the junction guesses failed at nearly every operating point and at
* 33 of the 34 points of the tc sweep (tt), so noopiter goes to gmin stepping directly. Gmin stepping starts
* from zero either way, so the points that failed before give the same solution.
.option noopiter

* With the range cell in the rig every operating point took about twice the iterations of gmin stepping, mostly
* on the keep-alive stack, which carries a few nA through six devices in series. A limit of 20 iterations (50 by
* default) for the attempt from the previous sweep point and for each gmin step took the tc bench from 45 to 35 s
* at tt, and every printed figure stayed the same at the seven corners and over 16 samples at tt and ss_cold.
.option itl2=20
