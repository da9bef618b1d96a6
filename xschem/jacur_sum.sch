v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE COPIES, a:b = 5:14} -40 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=Mcopy_a W=2 L=16 nf=1 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -240 0 0 {name=p2 lab=vgp1}
C {lab_pin.sym} 20 -210 0 1 {name=p3 lab=ia}
C {lab_pin.sym} 20 -240 0 1 {name=p4 lab=vdd}
T {5 of the first core's 40 units: cancels the second core's upward curvature} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=Mcopy_b W=2 L=16 nf=1 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 280 -240 0 0 {name=p6 lab=vgp2}
C {lab_pin.sym} 320 -210 0 1 {name=p7 lab=ib}
C {lab_pin.sym} 320 -240 0 1 {name=p8 lab=vdd}
T {14 of the second core's 40 units} 340 -260 0 0 0.2 0.2 {}
T {SUM MIRROR} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=Msum_cas W=40 L=4 nf=1 mult=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=p9 lab=isum}
C {lab_pin.sym} -20 -60 0 0 {name=p10 lab=isum}
C {lab_pin.sym} 20 -30 0 1 {name=p11 lab=sum_low}
C {lab_pin.sym} 20 -60 0 1 {name=p12 lab=vss}
T {self-biased cascode: 40 times the W/L of Msum holds Msum just in saturation. L=4 for gain: with L=2, vgo's swing with the supply reached copy_low and gave 1.0 %/V at ss, -40 C with low resistors} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Msum W=4 L=16 nf=1 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p13 lab=sum_low}
C {lab_pin.sym} -20 100 0 0 {name=p14 lab=isum}
C {lab_pin.sym} 20 130 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p16 lab=vss}
T {10 units of 0.1 uA, W=4 L=16 (640 um2 a side) for a sum ratio within 0.3%} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=Mcopy_cas W=40 L=4 nf=1 mult=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=p17 lab=copy_high}
C {lab_pin.sym} 280 -60 0 0 {name=p18 lab=isum}
C {lab_pin.sym} 320 -30 0 1 {name=p19 lab=copy_low}
C {lab_pin.sym} 320 -60 0 1 {name=p20 lab=vss}
T {holds the copy's drain at the sum side's level; without it the ratio drifted 1.6% over temperature} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mcopy W=4 L=16 nf=1 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=p21 lab=copy_low}
C {lab_pin.sym} 280 100 0 0 {name=p22 lab=isum}
C {lab_pin.sym} 320 130 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=p24 lab=vss}
T {matches Msum} 340 80 0 0 0.2 0.2 {}
T {OUTPUT DIODE} 560 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=Mout W=2 L=16 nf=1 mult=59 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 580 -240 0 0 {name=p26 lab=vgo}
C {lab_pin.sym} 620 -210 0 1 {name=p27 lab=out_low}
C {lab_pin.sym} 620 -240 0 1 {name=p28 lab=vdd}
T {59 trim units (W=2 L=16): 0.93 uA sets 15.8 nA a unit, so the slow and fast corners with 3 sigma of mismatch leave equal margins to codes 63 and 0} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mout_cas W=1 L=2 nf=1 mult=59 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=p29 lab=out_low}
C {lab_pin.sym} 580 -60 0 0 {name=p30 lab=vco}
C {lab_pin.sym} 620 -30 0 1 {name=p31 lab=vgo}
C {lab_pin.sym} 620 -60 0 1 {name=p32 lab=vdd}
T {the trim cascode, one per unit} 640 -80 0 0 0.2 0.2 {}
T {SHIELD} 260 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=Mshield W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=p60 lab=vgo}
C {lab_pin.sym} 280 -420 0 0 {name=p61 lab=vsh}
C {lab_pin.sym} 320 -390 0 1 {name=p62 lab=copy_high}
C {lab_pin.sym} 320 -420 0 1 {name=p63 lab=vss}
T {common gate between the copy's cascode and the output diode: the W=400 um cascode's drain and overlap put 0.5 pF to ground on vgo, which the 14 uS diode turned into -21 dB of supply rejection at 10 kHz. Only this device's 20 um edge faces vgo, and copy_high stays at 0.19 to 0.28 V} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=Msh_bias W=2 L=16 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=p64 lab=vdd}
C {lab_pin.sym} 580 -420 0 0 {name=p65 lab=vgp1}
C {lab_pin.sym} 620 -390 0 1 {name=p66 lab=vsh}
C {lab_pin.sym} 620 -420 0 1 {name=p67 lab=vdd}
T {3 of the first core's units, 0.15 uA} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -420 0 0 {name=Msh_diode W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=p68 lab=vsh}
C {lab_pin.sym} 880 -420 0 0 {name=p69 lab=vsh}
C {lab_pin.sym} 920 -390 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 920 -420 0 1 {name=p71 lab=vss}
T {weak diode, as the op-amps' cascode bias: vsh sits a weak-inversion VGS above the shield's gate-source drop} 940 -440 0 0 0.2 0.2 {}
T {CASCODE BIAS} 860 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=Mvco_diode W=1 L=20 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 880 -240 0 0 {name=p34 lab=vco}
C {lab_pin.sym} 920 -210 0 1 {name=p35 lab=vco}
C {lab_pin.sym} 920 -240 0 1 {name=p36 lab=vdd}
T {weak long diode: vco sits 0.26 V below vgo, so each unit keeps 0.28 V across it} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=Mvco_cas W=4 L=1 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=p37 lab=vco}
C {lab_pin.sym} 880 -60 0 0 {name=p38 lab=isum}
C {lab_pin.sym} 920 -30 0 1 {name=p39 lab=vco_low}
C {lab_pin.sym} 920 -60 0 1 {name=p40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mvco W=4 L=16 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=p41 lab=vco_low}
C {lab_pin.sym} 880 100 0 0 {name=p42 lab=isum}
C {lab_pin.sym} 920 130 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=p44 lab=vss}
T {2 sum units, 0.19 uA} 940 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p51 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p52 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p53 lab=vgp1}
C {ipin.sym} -300 -210 0 0 {name=p54 lab=vgp2}
C {iopin.sym} -300 -180 0 0 {name=p55 lab=ia}
C {iopin.sym} -300 -150 0 0 {name=p56 lab=ib}
C {iopin.sym} -300 -120 0 0 {name=p57 lab=isum}
C {opin.sym} -300 -90 0 0 {name=p58 lab=vgo}
C {opin.sym} -300 -60 0 0 {name=p59 lab=vco}
