v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FIRST CORE, CURVES DOWN} -40 -340 0 0 0.3 0.3 {}
C {jacur_core_dn.sym} 0 -240 0 0 {name=xcore_dn}
C {lab_pin.sym} 0 -300 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 0 -180 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 60 -260 0 1 {name=p3 lab=amp1}
C {lab_pin.sym} 60 -220 0 1 {name=p4 lab=vgp1}
T {SECOND CORE, CURVES UP} -40 -100 0 0 0.3 0.3 {}
C {jacur_core_up.sym} 0 0 0 0 {name=xcore_up}
C {lab_pin.sym} 0 -60 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 0 60 0 1 {name=p6 lab=vss}
C {lab_pin.sym} 60 -20 0 1 {name=p7 lab=amp2}
C {lab_pin.sym} 60 20 0 1 {name=p8 lab=vgp2}
T {SUMMING MIRROR} 360 -340 0 0 0.3 0.3 {}
C {jacur_sum.sym} 500 -180 0 0 {name=xsum}
C {lab_pin.sym} 500 -280 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 500 -80 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 420 -240 0 0 {name=p11 lab=vgp1}
C {lab_pin.sym} 420 -200 0 0 {name=p12 lab=vgp2}
C {lab_pin.sym} 420 -160 0 0 {name=p13 lab=ia}
C {lab_pin.sym} 420 -120 0 0 {name=p14 lab=ib}
C {lab_pin.sym} 580 -240 0 1 {name=p15 lab=isum}
C {lab_pin.sym} 580 -200 0 1 {name=p16 lab=vgo}
C {lab_pin.sym} 580 -160 0 1 {name=p17 lab=vco}
C {iopin.sym} -300 -300 0 0 {name=p18 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p19 lab=vss}
C {opin.sym} -300 -240 0 0 {name=p20 lab=amp1}
C {iopin.sym} -300 -210 0 0 {name=p21 lab=vgp1}
C {opin.sym} -300 -180 0 0 {name=p22 lab=amp2}
C {iopin.sym} -300 -150 0 0 {name=p23 lab=vgp2}
C {iopin.sym} -300 -120 0 0 {name=p24 lab=ia}
C {iopin.sym} -300 -90 0 0 {name=p25 lab=ib}
C {iopin.sym} -300 -60 0 0 {name=p26 lab=isum}
C {opin.sym} -300 -30 0 0 {name=p27 lab=vgo}
C {opin.sym} -300 0 0 0 {name=p28 lab=vco}
