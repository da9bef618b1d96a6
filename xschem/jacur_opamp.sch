v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAIL AND BIAS COPIES} -40 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mtail W=2 L=16 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=p2 lab=vgp}
C {lab_pin.sym} 20 -210 0 1 {name=p3 lab=tail}
C {lab_pin.sym} 20 -240 0 1 {name=p4 lab=vdd}
T {10 core units (W=2 L=16), 0.5 uA tail} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=Mbias W=2 L=16 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 280 -240 0 0 {name=p6 lab=vgp}
C {lab_pin.sym} 320 -210 0 1 {name=p7 lab=vbn}
C {lab_pin.sym} 320 -240 0 1 {name=p8 lab=vdd}
T {6 core units, 0.3 uA into the sink diode} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=Mbias_c W=2 L=16 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} 580 -240 0 0 {name=p66 lab=vgp}
C {lab_pin.sym} 620 -210 0 1 {name=p67 lab=vbc}
C {lab_pin.sym} 620 -240 0 1 {name=p68 lab=vdd}
T {3 core units, 0.15 uA for the cascode bias} 640 -260 0 0 0.2 0.2 {}
T {INPUT PAIR} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=Minp W=28 L=14 nf=1 mult=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p9 lab=tail}
C {lab_pin.sym} -20 -60 0 0 {name=p10 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=fold1}
C {lab_pin.sym} 20 -60 0 1 {name=p12 lab=tail}
T {two W=28 L=14 a side, crossed in the layout: 784 um2 a side gives 0.55 mV of pair offset, and the wide device still leaves node B's pole well above the 60 kHz crossover} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=Minn W=28 L=14 nf=1 mult=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=p13 lab=tail}
C {lab_pin.sym} 280 -60 0 0 {name=p14 lab=inn}
C {lab_pin.sym} 320 -30 0 1 {name=p15 lab=fold2}
C {lab_pin.sym} 320 -60 0 1 {name=p16 lab=tail}
T {matches Minp} 340 -80 0 0 0.2 0.2 {}
T {The pair sits in its own n-well tied to tail. With the well on vdd, its gate capacitance to the well put supply ripple on nodes A and B, which rectified and moved each core by -1% at 50 mV and 1 MHz} 40 0 0 0 0.2 0.2 {}
T {SINKS AND BIAS} -40 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Msink1 W=2 L=20 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p17 lab=fold1}
C {lab_pin.sym} -20 160 0 0 {name=p18 lab=vbn}
C {lab_pin.sym} 20 190 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=p20 lab=vss}
T {4 units of 0.1 uA: W=2 L=20 runs at a low gm/ID, so the sinks add only 0.55 mV at the input} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=Msink2 W=2 L=20 nf=1 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=p21 lab=fold2}
C {lab_pin.sym} 280 160 0 0 {name=p22 lab=vbn}
C {lab_pin.sym} 320 190 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=p24 lab=vss}
T {matches Msink1} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=Mbiasn W=2 L=20 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=p25 lab=vbn}
C {lab_pin.sym} 580 160 0 0 {name=p26 lab=vbn}
C {lab_pin.sym} 620 190 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 620 160 0 1 {name=p28 lab=vss}
T {3 sink units at 0.3 uA} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=Mbiasc W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=p29 lab=vbc}
C {lab_pin.sym} 580 -60 0 0 {name=p30 lab=vbc}
C {lab_pin.sym} 620 -30 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=p32 lab=vss}
T {Weak diode to ground: vbc sits about 0.2 V above the cascodes' own VGS, so the folding nodes rest at 0.16 to 0.27 V at every corner. Stacked on vbn it held them at 0.5 to 0.76 V, the cascodes fell into triode and the input pair had 66 mV left at fs and 125 C} 640 -80 0 0 0.2 0.2 {}
T {FOLDING CASCODES} 860 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=Mcas1 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=p33 lab=mirror}
C {lab_pin.sym} 880 -60 0 0 {name=p34 lab=vbc}
C {lab_pin.sym} 920 -30 0 1 {name=p35 lab=fold1}
C {lab_pin.sym} 920 -60 0 1 {name=p36 lab=vss}
T {wide for a low VGS at 0.25 uA} 940 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=Mcas2 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=p37 lab=out}
C {lab_pin.sym} 1180 -60 0 0 {name=p38 lab=vbc}
C {lab_pin.sym} 1220 -30 0 1 {name=p39 lab=fold2}
C {lab_pin.sym} 1220 -60 0 1 {name=p40 lab=vss}
T {matches Mcas1} 1240 -80 0 0 0.2 0.2 {}
T {LOAD MIRROR} 860 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=Mload1 W=2 L=16 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 880 -240 0 0 {name=p42 lab=mirror}
C {lab_pin.sym} 920 -210 0 1 {name=p43 lab=mirror}
C {lab_pin.sym} 920 -240 0 1 {name=p44 lab=vdd}
T {3 core units at 50 nA each: the diode sits at the core gate voltage, so the output rests at the same VSD and the offset stays near zero over temperature. Fewer units cut the sink current, and with it the sinks' share of the offset} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=Mload2 W=2 L=16 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 1180 -240 0 0 {name=p46 lab=mirror}
C {lab_pin.sym} 1220 -210 0 1 {name=p47 lab=out}
C {lab_pin.sym} 1220 -240 0 1 {name=p48 lab=vdd}
T {matches Mload1} 1240 -220 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p59 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p60 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p61 lab=inp}
C {ipin.sym} -300 -210 0 0 {name=p62 lab=inn}
C {opin.sym} -300 -180 0 0 {name=p63 lab=out}
C {ipin.sym} -300 -150 0 0 {name=p64 lab=vgp}
