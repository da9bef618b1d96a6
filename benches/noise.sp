* jacur output noise current: small-signal .noise of the core and the trim array at mid code
* An estimate only: ngspice has no periodic noise analysis, so the clocked comparator and SAR are left out
* and the output is taken at its operating point with the code held. Run by scripts/datasheet.toml, not in CI.
.include $ROOT/build/spice/jacur_core.spice

vsupply vdd 0 dc {vdd} ac 1

* CORE
* both loops closed as in the top level
xcore vdd 0 vgp1 vgp1 vgp2 vgp2 isum isum isum vgo vco jacur_core

* TRIM ARRAY AND LOAD
* as in benches/stb.sp: mid code (32), output steered to its load
rcode5 vdd code5 1k
rcode0 0 code0 1k
rcal 0 cal 1k
rcalb vdd calb 1k
xtrim vdd 0 vgo vco code5 code0 code0 code0 code0 code0 code0 code5 code5 code5 code5 code5
+ cal calb iout icmp jacur_trim
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1
xload_cmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* NOISE SENSE
* The output current is referred through a current-controlled voltage source of 1 kohm on a zero-volt
* source in series with the load: v(nsense) = 1k * i(vsense). A sense resistor would add its own
* 4 pA/sqrt(Hz) of thermal noise; the controlled source adds none. Noise of v(nsense) / 1k is the
* output noise current in A/sqrt(Hz).
vsense iout load 0
hsense nsense 0 vsense 1k

.nodeset v(vgp1)=0.8 v(vgp2)=0.8

* SOLVER
* ngspice's noise analysis is not supported under KLU, which the sign-off options may select: this deck
* selects Sparse 1.3 itself, after the options of the configuration
.options sparse

.control
set num_threads=1
* vsupply is only the nominal input; the input-referred noise is not used.
* noise1, noise2: density 0.1 Hz to 1 MHz; noise3, noise4: the same from 0.1 Hz to 10 kHz, for its total
noise v(nsense) vsupply dec 20 0.1 1meg
noise v(nsense) vsupply dec 20 0.1 10k
setplot noise1
let in_rms_pa = noise4.onoise_total/1k*1e12
let in_density = onoise_spectrum/1k
settype current in_density
* 1 Hz and 1 kHz lie on the grid (20 points a decade from 0.1 Hz): pick the nearest point
let at1 = abs(frequency - 1) eq vecmin(abs(frequency - 1))
let at1k = abs(frequency - 1k) eq vecmin(abs(frequency - 1k))
let in_1hz_pa = vecmax(at1*in_density)*1e12
let in_1khz_pa = vecmax(at1k*in_density)*1e12
print in_1hz_pa in_1khz_pa in_rms_pa

* DENSITY
* for make plots: frequency in Hz, then the output noise current in A/sqrt(Hz); not printed as a figure
set wr_singlescale
set wr_vecnames
wrdata noise.txt in_density
.endc
.end
