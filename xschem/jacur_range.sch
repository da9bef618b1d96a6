v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Written by jacur_range_gen.py; edit the script, not this file} -600 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -600 -1170 0 0 {name=p101 lab=vss}
C {devices/iopin.sym} -600 -1140 0 0 {name=p102 lab=iin}
C {devices/iopin.sym} -600 -1110 0 0 {name=p103 lab=iout}
C {devices/ipin.sym} -600 -1080 0 0 {name=p104 lab=act}
C {devices/ipin.sym} -600 -1050 0 0 {name=p105 lab=actb}
C {devices/ipin.sym} -600 -1020 0 0 {name=p106 lab=vgo}
C {devices/ipin.sym} -600 -990 0 0 {name=p107 lab=calb}
T {SLOW GATE EDGES} 0 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1150 0 0 {name=Msp_act
W=0.42
L=10
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1180 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 20 -1120 0 1 {name=p2 lab=actd}
C {devices/lab_pin.sym} -20 -1150 0 0 {name=p3 lab=actb}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=p4 lab=vdd}
T {long devices give edges of 8 to 25 ns on the
steering gates, so the charge that they
inject stays small against 2 uA} 110 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=Msn_act
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=p5 lab=actd}
C {devices/lab_pin.sym} 20 -970 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=p7 lab=actb}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1150 0 0 {name=Msp_actb
W=0.42
L=10
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1180 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 720 -1120 0 1 {name=p10 lab=actbd}
C {devices/lab_pin.sym} 680 -1150 0 0 {name=p11 lab=act}
C {devices/lab_pin.sym} 720 -1150 0 1 {name=p12 lab=vdd}
T {same for the complement} 810 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1000 0 0 {name=Msn_actb
W=0.42
L=16
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1030 0 1 {name=p13 lab=actbd}
C {devices/lab_pin.sym} 720 -970 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=p15 lab=act}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=p16 lab=vss}
T {STEERING} 1400 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1150 0 0 {name=Msleep_n
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1180 0 1 {name=p17 lab=iout}
C {devices/lab_pin.sym} 1420 -1120 0 1 {name=p18 lab=iin}
C {devices/lab_pin.sym} 1380 -1150 0 0 {name=p19 lab=actbd}
C {devices/lab_pin.sym} 1420 -1150 0 1 {name=p20 lab=vss}
T {sleep switch, transmission gate so that the
whole compliance range passes} 1510 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=Msleep_p
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=p21 lab=iin}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=p22 lab=iout}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=p23 lab=actd}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=p24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1150 0 0 {name=Mact_n
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -1180 0 1 {name=p25 lab=ni}
C {devices/lab_pin.sym} 2120 -1120 0 1 {name=p26 lab=iin}
C {devices/lab_pin.sym} 2080 -1150 0 0 {name=p27 lab=actd}
C {devices/lab_pin.sym} 2120 -1150 0 1 {name=p28 lab=vss}
T {active switch into the NMOS diode} 2210 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=Mact_p
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=p29 lab=iin}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=p30 lab=ni}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=p31 lab=actbd}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=p32 lab=vdd}
T {KEEP-ALIVE AND PRE-CHARGE} 2800 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1150 0 0 {name=Mkeep0
W=2
L=20
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1180 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 2820 -1120 0 1 {name=p34 lab=k1}
C {devices/lab_pin.sym} 2780 -1150 0 0 {name=p35 lab=vgo}
C {devices/lab_pin.sym} 2820 -1150 0 1 {name=p36 lab=vdd}
T {six trim units in series, about 2.5 nA from
the trim's own gate line} 2910 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1000 0 0 {name=Mkeep1
W=2
L=20
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=p37 lab=k1}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=p38 lab=k2}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=p39 lab=vgo}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=p40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -850 0 0 {name=Mkeep2
W=2
L=20
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -880 0 1 {name=p41 lab=k2}
C {devices/lab_pin.sym} 2820 -820 0 1 {name=p42 lab=k3}
C {devices/lab_pin.sym} 2780 -850 0 0 {name=p43 lab=vgo}
C {devices/lab_pin.sym} 2820 -850 0 1 {name=p44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -700 0 0 {name=Mkeep3
W=2
L=20
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -730 0 1 {name=p45 lab=k3}
C {devices/lab_pin.sym} 2820 -670 0 1 {name=p46 lab=k4}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=p47 lab=vgo}
C {devices/lab_pin.sym} 2820 -700 0 1 {name=p48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -550 0 0 {name=Mkeep4
W=2
L=20
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -580 0 1 {name=p49 lab=k4}
C {devices/lab_pin.sym} 2820 -520 0 1 {name=p50 lab=k5}
C {devices/lab_pin.sym} 2780 -550 0 0 {name=p51 lab=vgo}
C {devices/lab_pin.sym} 2820 -550 0 1 {name=p52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=Mkeep5
W=2
L=20
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=p53 lab=k5}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=p54 lab=ni}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=p55 lab=vgo}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=p56 lab=vdd}
C {devices/capa.sym} 4200 -1150 0 0 {name=Ckeep0
m=1
value=5f
}
C {devices/lab_pin.sym} 4200 -1180 0 1 {name=p57 lab=k1}
C {devices/lab_pin.sym} 4200 -1120 0 1 {name=p58 lab=vdd}
T {wire and well estimate, to vdd} 4240 -1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 4450 -1150 0 0 {name=Ckeep1
m=1
value=5f
}
C {devices/lab_pin.sym} 4450 -1180 0 1 {name=p59 lab=k2}
C {devices/lab_pin.sym} 4450 -1120 0 1 {name=p60 lab=vdd}
C {devices/capa.sym} 4700 -1150 0 0 {name=Ckeep2
m=1
value=5f
}
C {devices/lab_pin.sym} 4700 -1180 0 1 {name=p61 lab=k3}
C {devices/lab_pin.sym} 4700 -1120 0 1 {name=p62 lab=vdd}
C {devices/capa.sym} 4950 -1150 0 0 {name=Ckeep3
m=1
value=5f
}
C {devices/lab_pin.sym} 4950 -1180 0 1 {name=p63 lab=k4}
C {devices/lab_pin.sym} 4950 -1120 0 1 {name=p64 lab=vdd}
C {devices/capa.sym} 5200 -1150 0 0 {name=Ckeep4
m=1
value=5f
}
C {devices/lab_pin.sym} 5200 -1180 0 1 {name=p65 lab=k5}
C {devices/lab_pin.sym} 5200 -1120 0 1 {name=p66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -1150 0 0 {name=Mprecharge
W=1
L=20
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -1180 0 1 {name=p67 lab=vdd}
C {devices/lab_pin.sym} 3520 -1120 0 1 {name=p68 lab=ni}
C {devices/lab_pin.sym} 3480 -1150 0 0 {name=p69 lab=calb}
C {devices/lab_pin.sym} 3520 -1150 0 1 {name=p70 lab=vdd}
T {about 1 uA while cal is high, gate on calb
and not on the trim's gate line, so that
cal_done leaves the trim undisturbed} 3610 -1130 0 0 0.2 0.2 {}
T {NMOS MIRROR 1:2} 0 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -450 0 0 {name=Mnd_c
W=40
L=1
nf=1
mult=1
ad=11.6 as=11.6 pd=80.58 ps=80.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=p71 lab=ni}
C {devices/lab_pin.sym} 20 -420 0 1 {name=p72 lab=nd1}
C {devices/lab_pin.sym} -20 -450 0 0 {name=p73 lab=ni}
C {devices/lab_pin.sym} 20 -450 0 1 {name=p74 lab=vss}
T {low-VT cascode on the shared gate, its lower
VT leaves the units 0.21 V or more of VDS} 110 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mnd_a
W=24
L=20
nf=1
mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=p75 lab=nd1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p76 lab=nd2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p77 lab=ni}
C {devices/lab_pin.sym} 20 -300 0 1 {name=p78 lab=vss}
T {unit of two W=24 L=20 in series, 960 um2 for
the ratio's mismatch, weak to moderate
inversion for headroom} 110 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mnd_b
W=24
L=20
nf=1
mult=1
ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=p79 lab=nd2}
C {devices/lab_pin.sym} 20 -120 0 1 {name=p80 lab=vss}
C {devices/lab_pin.sym} -20 -150 0 0 {name=p81 lab=ni}
C {devices/lab_pin.sym} 20 -150 0 1 {name=p82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -450 0 0 {name=Mno_c
W=40
L=1
nf=1
mult=2
ad=11.6 as=11.6 pd=80.58 ps=80.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -480 0 1 {name=p83 lab=pg}
C {devices/lab_pin.sym} 720 -420 0 1 {name=p84 lab=no1}
C {devices/lab_pin.sym} 680 -450 0 0 {name=p85 lab=ni}
C {devices/lab_pin.sym} 720 -450 0 1 {name=p86 lab=vss}
T {two units, same as the diode side} 810 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=Mno_a
W=24
L=20
nf=1
mult=2
ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 1 {name=p87 lab=no1}
C {devices/lab_pin.sym} 720 -270 0 1 {name=p88 lab=no2}
C {devices/lab_pin.sym} 680 -300 0 0 {name=p89 lab=ni}
C {devices/lab_pin.sym} 720 -300 0 1 {name=p90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=Mno_b
W=24
L=20
nf=1
mult=2
ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -180 0 1 {name=p91 lab=no2}
C {devices/lab_pin.sym} 720 -120 0 1 {name=p92 lab=vss}
C {devices/lab_pin.sym} 680 -150 0 0 {name=p93 lab=ni}
C {devices/lab_pin.sym} 720 -150 0 1 {name=p94 lab=vss}
T {CASCODE BIAS} 1400 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mnb_a
W=2.4
L=20
nf=1
mult=1
ad=0.696 as=0.696 pd=5.38 ps=5.38
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=p95 lab=pb}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=p96 lab=nb2}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=p97 lab=ni}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=p98 lab=vss}
T {a tenth of an NMOS unit, 0.2 uA} 1510 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=Mnb_b
W=2.4
L=20
nf=1
mult=1
ad=0.696 as=0.696 pd=5.38 ps=5.38
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=p99 lab=nb2}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=p100 lab=vss}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=p101 lab=ni}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=p102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=Mpb_a
W=3
L=20
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=p103 lab=vdd}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=p104 lab=pb1}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=p105 lab=pb}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=p106 lab=vdd}
T {two W=3 L=20 in series, wide enough that its
VT matches the cascode's and the diode side
conducts in sleep} 1510 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -450 0 0 {name=Mpb_b
W=3
L=20
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=p107 lab=pb1}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=p108 lab=pb}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=p109 lab=pb}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=p110 lab=vdd}
C {devices/capa.sym} 2100 -150 0 0 {name=Cpb
m=1
value=5f
}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=p111 lab=pb1}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=p112 lab=vdd}
T {wire and well estimate, to vdd} 2140 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 -150 0 0 {name=Cpbo
m=1
value=5f
}
C {devices/lab_pin.sym} 3500 -180 0 1 {name=p113 lab=pbo1}
C {devices/lab_pin.sym} 3500 -120 0 1 {name=p114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=Mnbo_a
W=2.4
L=20
nf=1
mult=1
ad=0.696 as=0.696 pd=5.38 ps=5.38
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=p115 lab=pbo}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=p116 lab=nbo2}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=p117 lab=ni}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=p118 lab=vss}
T {the output cascodes have their own bias, so
that cutting them leaves the diode side
undisturbed} 2910 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=Mnbo_b
W=2.4
L=20
nf=1
mult=1
ad=0.696 as=0.696 pd=5.38 ps=5.38
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=p119 lab=nbo2}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=p120 lab=vss}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=p121 lab=ni}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=p122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -450 0 0 {name=Mpbo_a
W=3
L=20
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -480 0 1 {name=p123 lab=vdd}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=p124 lab=pbo1}
C {devices/lab_pin.sym} 2780 -450 0 0 {name=p125 lab=pbo}
C {devices/lab_pin.sym} 2820 -450 0 1 {name=p126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -450 0 0 {name=Mpbo_b
W=3
L=20
nf=1
mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -480 0 1 {name=p127 lab=pbo1}
C {devices/lab_pin.sym} 3520 -420 0 1 {name=p128 lab=pbo}
C {devices/lab_pin.sym} 3480 -450 0 0 {name=p129 lab=pbo}
C {devices/lab_pin.sym} 3520 -450 0 1 {name=p130 lab=vdd}
T {PMOS MIRROR 1:5} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mpd
W=100
L=16
nf=1
mult=1
ad=29 as=29 pd=200.58 ps=200.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=p131 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 1 {name=p132 lab=pd1}
C {devices/lab_pin.sym} -20 150 0 0 {name=p133 lab=pg}
C {devices/lab_pin.sym} 20 150 0 1 {name=p134 lab=vdd}
T {W=100 L=16, 1600 um2 a unit for the ratio's
mismatch, VSG 1.27 V at ss cold leaves the
NMOS side 0.43 V} 110 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mpd_c
W=10
L=0.5
nf=1
mult=1
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=p135 lab=pd1}
C {devices/lab_pin.sym} 20 330 0 1 {name=p136 lab=pg}
C {devices/lab_pin.sym} -20 300 0 0 {name=p137 lab=pb}
C {devices/lab_pin.sym} 20 300 0 1 {name=p138 lab=vdd}
T {diode taken at the cascode's drain, so the
units see the same VSD on both sides} 110 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=Mpo
W=100
L=16
nf=1
mult=5
ad=29 as=29 pd=200.58 ps=200.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 120 0 1 {name=p139 lab=vdd}
C {devices/lab_pin.sym} 720 180 0 1 {name=p140 lab=po1}
C {devices/lab_pin.sym} 680 150 0 0 {name=p141 lab=pg}
C {devices/lab_pin.sym} 720 150 0 1 {name=p142 lab=vdd}
T {five units} 810 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mpo_c
W=10
L=0.5
nf=1
mult=5
ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 1 {name=p143 lab=po1}
C {devices/lab_pin.sym} 720 330 0 1 {name=p144 lab=iout}
C {devices/lab_pin.sym} 680 300 0 0 {name=p145 lab=pcg}
C {devices/lab_pin.sym} 720 300 0 1 {name=p146 lab=vdd}
T {regular VT so that it cuts the output with
its gate at vdd: low-VT cascodes leaked 25
nA at ff hot; small so that its gate's swing
couples little into iout} 810 320 0 0 0.2 0.2 {}
T {OUTPUT CUT} 1400 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mhold
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 270 0 1 {name=p147 lab=pd1}
C {devices/lab_pin.sym} 2120 330 0 1 {name=p148 lab=po1}
C {devices/lab_pin.sym} 2080 300 0 0 {name=p149 lab=actd}
C {devices/lab_pin.sym} 2120 300 0 1 {name=p150 lab=vdd}
T {off in the active range, where both ends sit
at the same VSD} 2210 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=Mcut_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 120 0 1 {name=p151 lab=pcg}
C {devices/lab_pin.sym} 1420 180 0 1 {name=p152 lab=pbo}
C {devices/lab_pin.sym} 1380 150 0 0 {name=p153 lab=actd}
C {devices/lab_pin.sym} 1420 150 0 1 {name=p154 lab=vss}
T {output cascodes' gate to their bias} 1510 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=Mcut_p
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 0 1 {name=p155 lab=pbo}
C {devices/lab_pin.sym} 1420 330 0 1 {name=p156 lab=pcg}
C {devices/lab_pin.sym} 1380 300 0 0 {name=p157 lab=actbd}
C {devices/lab_pin.sym} 1420 300 0 1 {name=p158 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=Mcut
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 120 0 1 {name=p159 lab=vdd}
C {devices/lab_pin.sym} 2120 180 0 1 {name=p160 lab=pcg}
C {devices/lab_pin.sym} 2080 150 0 0 {name=p161 lab=actd}
C {devices/lab_pin.sym} 2120 150 0 1 {name=p162 lab=vdd}
T {or to vdd in sleep} 2210 170 0 0 0.2 0.2 {}
T {SUPPLY FEEDFORWARD} 1400 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -150 0 0 {name=Cff W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -180 0 1 {name=p163 lab=no1}
C {devices/lab_pin.sym} 1050 -120 0 1 {name=p164 lab=vdd}
T {0.25 pF, 0.22 to 0.28 pF over the cap
corners; cuts the cell's own share at 40 kHz
by 3 to 13 dB over corners} 1090 -160 0 0 0.2 0.2 {}
T {OUTPUT BLEED} 2800 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 150 0 0 {name=Mbleed
W=1
L=20
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 120 0 1 {name=p165 lab=vdd}
C {devices/lab_pin.sym} 2820 180 0 1 {name=p166 lab=bl}
C {devices/lab_pin.sym} 2780 150 0 0 {name=p167 lab=vgo}
C {devices/lab_pin.sym} 2820 150 0 1 {name=p168 lab=vdd}
T {11 to 13 nA over corners at the locked code,
which leaves 6 nA or more into the load
while pcg falls} 2910 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 150 0 0 {name=Mbleed_on
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 120 0 1 {name=p169 lab=bl}
C {devices/lab_pin.sym} 3520 180 0 1 {name=p170 lab=iout}
C {devices/lab_pin.sym} 3480 150 0 0 {name=p171 lab=actbd}
C {devices/lab_pin.sym} 3520 150 0 1 {name=p172 lab=vdd}
T {on in the active range} 3610 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=Mbleed_off
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 270 0 1 {name=p173 lab=vdd}
C {devices/lab_pin.sym} 2820 330 0 1 {name=p174 lab=bl}
C {devices/lab_pin.sym} 2780 300 0 0 {name=p175 lab=actd}
C {devices/lab_pin.sym} 2820 300 0 1 {name=p176 lab=vdd}
T {holds the bleed's drain at vdd in sleep} 2910 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=Mbleed_dummy
W=1
L=6
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 270 0 1 {name=p177 lab=act}
C {devices/lab_pin.sym} 3520 330 0 1 {name=p178 lab=act}
C {devices/lab_pin.sym} 3480 300 0 0 {name=p179 lab=vgo}
C {devices/lab_pin.sym} 3520 300 0 1 {name=p180 lab=vdd}
T {charge cancellation, tuned for the least
sleep output step after act falls at seven
corners} 3610 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 150 0 0 {name=Cbleed
m=1
value=5f
}
C {devices/lab_pin.sym} 4200 120 0 1 {name=p181 lab=bl}
C {devices/lab_pin.sym} 4200 180 0 1 {name=p182 lab=vdd}
T {wire and well estimate, to vdd} 4240 140 0 0 0.2 0.2 {}
