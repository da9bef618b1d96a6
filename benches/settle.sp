* jacur MSB settling: current into the comparator at the MSB sample against its settled value
.include $ROOT/build/spice/jacur_core.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 10u {vdd})

* REFERENCE
iref 0 iref 2u
rref iref 0 200meg
cref iref 0 1p

* CODE AND MODE DRIVERS
* code 32 steered to the comparator with eq low, as the SAR leaves the lines at the MSB sample
rtrim5 vdd trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rtrimb5 0 trimb5 1k
rtrimb4 vdd trimb4 1k
rtrimb3 vdd trimb3 1k
rtrimb2 vdd trimb2 1k
rtrimb1 vdd trimb1 1k
rtrimb0 vdd trimb0 1k
rcal vdd cal 1k
rcalb 0 calb 1k
req 0 eq 1k

* ANALOG PATH
xcore vdd 0 vgp1 vgp1 vgp2 vgp2 isum isum isum vgo vco jacur_core
xtrim vdd 0 vgo vco trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal calb iout icmp_trim jacur_trim

* the comparator's input current is read across 1 kohm (zero-volt sources stalled ff_hot power-ups)
rsense_cmp icmp_trim icmp 1k
xcmp vdd 0 iref icmp cal calb eq cmp jacur_icomp

* LOAD
rsense iout load 1k
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* uic: the chip starts unpowered, with every node at 0 V
.tran 50n 300u 0 250n uic

.control
run
let icmp_in = (v(icmp_trim) - v(icmp))/1k
* the MSB sample of the cal bench, and a time long after it
meas tran icmp_msb find icmp_in at=57.4u
meas tran icmp_end find icmp_in at=300u
let icmp_msb_ua = icmp_msb*1e6
let icmp_end_ua = icmp_end*1e6
let msb_settle_pct = abs(icmp_msb - icmp_end)/icmp_end*100
print icmp_msb_ua icmp_end_ua msb_settle_pct
.endc
.end
