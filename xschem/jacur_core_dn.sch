v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR} -40 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mbranch_a W=2 L=16 nf=1 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=p2 lab=vgp}
C {lab_pin.sym} 20 -210 0 1 {name=p3 lab=node_a}
C {lab_pin.sym} 20 -240 0 1 {name=p4 lab=vdd}
T {40 units of 50 nA, the unit every copy of this core is built from. W=2 L=16: a unit's VT mismatch sets a ratio error that scales with gm/ID and so with 1/T, which shows as slope, so the unit runs at a low gm/ID on 32 um2} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=Mbranch_b W=2 L=16 nf=1 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 280 -240 0 0 {name=p6 lab=vgp}
C {lab_pin.sym} 320 -210 0 1 {name=p7 lab=node_b}
C {lab_pin.sym} 320 -240 0 1 {name=p8 lab=vdd}
T {matches Mbranch_a} 340 -260 0 0 0.2 0.2 {}
T {WEAK-INVERSION PAIR, N = 8} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=Mdiode1 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p9 lab=node_a}
C {lab_pin.sym} -20 -60 0 0 {name=p10 lab=node_a}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=p12 lab=vss}
T {W/L = 10 keeps 1 uA in weak inversion, 40 um2 for matching} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=Mdiode8 W=20 L=2 nf=1 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=p13 lab=node_c}
C {lab_pin.sym} 280 -60 0 0 {name=p14 lab=node_c}
C {lab_pin.sym} 320 -30 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=p16 lab=vss}
T {8 copies of Mdiode1} 340 -80 0 0 0.2 0.2 {}
T {RESISTORS} 560 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -240 0 0 {name=Rptat W=1 L=1760 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -270 0 1 {name=p17 lab=node_b}
C {lab_pin.sym} 600 -210 0 1 {name=p18 lab=node_c}
T {n VT ln8 over 84 kohm gives 0.96 uA at 42.5 C, and the length nulls the branch slope there; 1 um wide so corner width shifts move little} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -60 0 0 {name=Rvgs_a L=2160 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -90 0 1 {name=p19 lab=node_a}
C {lab_pin.sym} 600 -30 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 580 -60 0 0 {name=p21 lab=vss}
T {length sets the VGS share, 1.0 uA of the 2.0 uA branch} 640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -60 0 0 {name=Rvgs_b L=2160 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -90 0 1 {name=p22 lab=node_b}
C {lab_pin.sym} 900 -30 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 880 -60 0 0 {name=p24 lab=vss}
T {matches Rvgs_a} 940 -80 0 0 0.2 0.2 {}
T {LOOP} -40 60 0 0 0.3 0.3 {}
C {jacur_opamp.sym} 100 200 0 0 {name=xamp}
C {lab_pin.sym} 100 140 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 100 260 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 40 180 0 0 {name=p27 lab=node_b}
C {lab_pin.sym} 40 220 0 0 {name=p28 lab=node_a}
C {lab_pin.sym} 160 200 0 1 {name=p29 lab=amp}
C {lab_pin.sym} 120 160 0 1 {name=p30 lab=vgp}
T {node B on inp: its impedance is the higher, so the net return is negative} 200 140 0 0 0.2 0.2 {}
C {jacur_startup.sym} 500 200 0 0 {name=xstart}
C {lab_pin.sym} 500 140 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} 500 260 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 560 200 0 1 {name=p33 lab=vgp}
C {lab_pin.sym} 440 200 0 0 {name=p34 lab=node_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=Ccomp W=25 L=25 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=p35 lab=vgp}
C {lab_pin.sym} 800 230 0 1 {name=p36 lab=vdd}
T {5 pF to vdd in four 25 x 25 um units, the most the kit generator draws is 30 x 30 um: dominant pole on the gate line} 840 180 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p45 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p46 lab=vss}
C {opin.sym} -300 -240 0 0 {name=p47 lab=amp}
C {iopin.sym} -300 -210 0 0 {name=p48 lab=vgp}
