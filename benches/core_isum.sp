* jacur_core sum current with both loops closed
vsupply vdd 0 {vdd}

* the top level joins each loop break and the three sum nodes; the sum is read through a 0 V source
xcore vdd 0 vgp1 vgp1 vgp2 vgp2 iab iab isum vgo vco jacur_core
vsense iab isum 0

.nodeset v(vgp1)=0.8 v(vgp2)=0.8
.op

.control
run
let isum_ua = i(vsense)*1e6
print isum_ua
.endc
.end
