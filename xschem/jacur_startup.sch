v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RELEASE SENSE} -40 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=Rbias L=3700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -270 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 0 -210 0 1 {name=p2 lab=release}
C {lab_pin.sym} -20 -240 0 0 {name=p3 lab=vss}
T {3.4 Mohm: the sense copy must sink 30% of the diode's nominal current to pull release below the pull-down's threshold} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=Msense W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p4 lab=release}
C {lab_pin.sym} -20 -60 0 0 {name=p5 lab=va}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=p7 lab=vss}
T {same size as the single diode, so it copies the diode's own current} 40 -80 0 0 0.2 0.2 {}
T {GATE LINE PULL-DOWN} 260 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=Mpull W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=p8 lab=vgp}
C {lab_pin.sym} 280 -60 0 0 {name=p9 lab=release}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=p11 lab=vss}
T {L=20 limits the pull to about 6 uA, a tenth of L=2: with L=2 the gate line overshot by 150 mV after a supply dip before the op-amp could take over} 340 -80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p15 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p16 lab=vgp}
C {ipin.sym} -300 -210 0 0 {name=p17 lab=va}
