v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Written by jacur_trim_gen.py; edit the script, not this file} -600 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1200 0 0 {name=p100 lab=vdd}
C {devices/iopin.sym} -600 -1170 0 0 {name=p101 lab=vss}
C {devices/ipin.sym} -600 -1140 0 0 {name=p102 lab=vgo}
C {devices/ipin.sym} -600 -1110 0 0 {name=p103 lab=vco}
C {devices/ipin.sym} -600 -1080 0 0 {name=p104 lab=trim5}
C {devices/ipin.sym} -600 -1050 0 0 {name=p105 lab=trim4}
C {devices/ipin.sym} -600 -1020 0 0 {name=p106 lab=trim3}
C {devices/ipin.sym} -600 -990 0 0 {name=p107 lab=trim2}
C {devices/ipin.sym} -600 -960 0 0 {name=p108 lab=trim1}
C {devices/ipin.sym} -600 -930 0 0 {name=p109 lab=trim0}
C {devices/ipin.sym} -600 -900 0 0 {name=p110 lab=trimb5}
C {devices/ipin.sym} -600 -870 0 0 {name=p111 lab=trimb4}
C {devices/ipin.sym} -600 -840 0 0 {name=p112 lab=trimb3}
C {devices/ipin.sym} -600 -810 0 0 {name=p113 lab=trimb2}
C {devices/ipin.sym} -600 -780 0 0 {name=p114 lab=trimb1}
C {devices/ipin.sym} -600 -750 0 0 {name=p115 lab=trimb0}
C {devices/ipin.sym} -600 -720 0 0 {name=p116 lab=cal}
C {devices/ipin.sym} -600 -690 0 0 {name=p117 lab=calb}
C {devices/opin.sym} -600 -660 0 0 {name=p118 lab=iout}
C {devices/opin.sym} -600 -630 0 0 {name=p119 lab=icmp}
T {UNIT LEGS} 0 -1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=Msrc_base
W=2
L=16
nf=1
mult=96
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=p2 lab=mid_base}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=p3 lab=vgo}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=p4 lab=vdd}
T {96 units of W=2 L=16, the unit of the
reference diode} 110 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=Mcas_base
W=1
L=2
nf=1
mult=96
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -930 0 1 {name=p5 lab=mid_base}
C {devices/lab_pin.sym} 20 -870 0 1 {name=p6 lab=bus}
C {devices/lab_pin.sym} -20 -900 0 0 {name=p7 lab=vco}
C {devices/lab_pin.sym} 20 -900 0 1 {name=p8 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 110 -880 0 0 0.2 0.2 {}
T {base leg always on the bus} 0 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1100 0 0 {name=Msrc_b0
W=2
L=16
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1130 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 920 -1070 0 1 {name=p10 lab=mid_b0}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=p11 lab=vgo}
C {devices/lab_pin.sym} 920 -1100 0 1 {name=p12 lab=vdd}
T {1 unit of W=2 L=16 for bit 0} 1010 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -900 0 0 {name=Mcas_b0
W=1
L=2
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -930 0 1 {name=p13 lab=mid_b0}
C {devices/lab_pin.sym} 920 -870 0 1 {name=p14 lab=leg_b0}
C {devices/lab_pin.sym} 880 -900 0 0 {name=p15 lab=vco}
C {devices/lab_pin.sym} 920 -900 0 1 {name=p16 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 1010 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -650 0 0 {name=Mon_b0
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -680 0 1 {name=p17 lab=leg_b0}
C {devices/lab_pin.sym} 920 -620 0 1 {name=p18 lab=bus}
C {devices/lab_pin.sym} 880 -650 0 0 {name=p19 lab=trimb0}
C {devices/lab_pin.sym} 920 -650 0 1 {name=p20 lab=vdd}
T {regular VT, off at VSG -0.35 V at the
top of compliance, low-VT leaked 1 nA
each at ff hot} 1010 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -650 0 0 {name=Mdump_b0
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 -680 0 1 {name=p21 lab=leg_b0}
C {devices/lab_pin.sym} 1340 -620 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 1300 -650 0 0 {name=p23 lab=trim0}
C {devices/lab_pin.sym} 1340 -650 0 1 {name=p24 lab=vdd}
T {same as the bus switch, so the leg node
and supply current do not move with the
bit} 1430 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 -900 0 0 {name=Cleg_b0
m=1
value=5f
}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=p25 lab=leg_b0}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=p26 lab=vdd}
T {wire estimate, over the n-well (vdd)} 1360 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1100 0 0 {name=Msrc_b1
W=2
L=16
nf=1
mult=2
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1130 0 1 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 1820 -1070 0 1 {name=p28 lab=mid_b1}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=p29 lab=vgo}
C {devices/lab_pin.sym} 1820 -1100 0 1 {name=p30 lab=vdd}
T {2 units of W=2 L=16 for bit 1} 1910 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=Mcas_b1
W=1
L=2
nf=1
mult=2
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=p31 lab=mid_b1}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=p32 lab=leg_b1}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=p33 lab=vco}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=p34 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 1910 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -650 0 0 {name=Mon_b1
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=p35 lab=leg_b1}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=p36 lab=bus}
C {devices/lab_pin.sym} 1780 -650 0 0 {name=p37 lab=trimb1}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=p38 lab=vdd}
T {regular VT, off at VSG -0.35 V at the
top of compliance, low-VT leaked 1 nA
each at ff hot} 1910 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -650 0 0 {name=Mdump_b1
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2240 -680 0 1 {name=p39 lab=leg_b1}
C {devices/lab_pin.sym} 2240 -620 0 1 {name=p40 lab=vss}
C {devices/lab_pin.sym} 2200 -650 0 0 {name=p41 lab=trim1}
C {devices/lab_pin.sym} 2240 -650 0 1 {name=p42 lab=vdd}
T {same as the bus switch, so the leg node
and supply current do not move with the
bit} 2330 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} 2220 -900 0 0 {name=Cleg_b1
m=1
value=5f
}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=p43 lab=leg_b1}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=p44 lab=vdd}
T {wire estimate, over the n-well (vdd)} 2260 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1100 0 0 {name=Msrc_b2
W=2
L=16
nf=1
mult=4
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -1130 0 1 {name=p45 lab=vdd}
C {devices/lab_pin.sym} 2720 -1070 0 1 {name=p46 lab=mid_b2}
C {devices/lab_pin.sym} 2680 -1100 0 0 {name=p47 lab=vgo}
C {devices/lab_pin.sym} 2720 -1100 0 1 {name=p48 lab=vdd}
T {4 units of W=2 L=16 for bit 2} 2810 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=Mcas_b2
W=1
L=2
nf=1
mult=4
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -930 0 1 {name=p49 lab=mid_b2}
C {devices/lab_pin.sym} 2720 -870 0 1 {name=p50 lab=leg_b2}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=p51 lab=vco}
C {devices/lab_pin.sym} 2720 -900 0 1 {name=p52 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 2810 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -650 0 0 {name=Mon_b2
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=p53 lab=leg_b2}
C {devices/lab_pin.sym} 2720 -620 0 1 {name=p54 lab=bus}
C {devices/lab_pin.sym} 2680 -650 0 0 {name=p55 lab=trimb2}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=p56 lab=vdd}
T {regular VT, off at VSG -0.35 V at the
top of compliance, low-VT leaked 1 nA
each at ff hot} 2810 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -650 0 0 {name=Mdump_b2
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3140 -680 0 1 {name=p57 lab=leg_b2}
C {devices/lab_pin.sym} 3140 -620 0 1 {name=p58 lab=vss}
C {devices/lab_pin.sym} 3100 -650 0 0 {name=p59 lab=trim2}
C {devices/lab_pin.sym} 3140 -650 0 1 {name=p60 lab=vdd}
T {same as the bus switch, so the leg node
and supply current do not move with the
bit} 3230 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 -900 0 0 {name=Cleg_b2
m=1
value=5f
}
C {devices/lab_pin.sym} 3120 -930 0 1 {name=p61 lab=leg_b2}
C {devices/lab_pin.sym} 3120 -870 0 1 {name=p62 lab=vdd}
T {wire estimate, over the n-well (vdd)} 3160 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1100 0 0 {name=Msrc_b3
W=2
L=16
nf=1
mult=8
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -1130 0 1 {name=p63 lab=vdd}
C {devices/lab_pin.sym} 3620 -1070 0 1 {name=p64 lab=mid_b3}
C {devices/lab_pin.sym} 3580 -1100 0 0 {name=p65 lab=vgo}
C {devices/lab_pin.sym} 3620 -1100 0 1 {name=p66 lab=vdd}
T {8 units of W=2 L=16 for bit 3} 3710 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -900 0 0 {name=Mcas_b3
W=1
L=2
nf=1
mult=8
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -930 0 1 {name=p67 lab=mid_b3}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=p68 lab=leg_b3}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=p69 lab=vco}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=p70 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 3710 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -650 0 0 {name=Mon_b3
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -680 0 1 {name=p71 lab=leg_b3}
C {devices/lab_pin.sym} 3620 -620 0 1 {name=p72 lab=bus}
C {devices/lab_pin.sym} 3580 -650 0 0 {name=p73 lab=trimb3}
C {devices/lab_pin.sym} 3620 -650 0 1 {name=p74 lab=vdd}
T {regular VT, off at VSG -0.35 V at the
top of compliance, low-VT leaked 1 nA
each at ff hot} 3710 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4020 -650 0 0 {name=Mdump_b3
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4040 -680 0 1 {name=p75 lab=leg_b3}
C {devices/lab_pin.sym} 4040 -620 0 1 {name=p76 lab=vss}
C {devices/lab_pin.sym} 4000 -650 0 0 {name=p77 lab=trim3}
C {devices/lab_pin.sym} 4040 -650 0 1 {name=p78 lab=vdd}
T {same as the bus switch, so the leg node
and supply current do not move with the
bit} 4130 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} 4020 -900 0 0 {name=Cleg_b3
m=1
value=5f
}
C {devices/lab_pin.sym} 4020 -930 0 1 {name=p79 lab=leg_b3}
C {devices/lab_pin.sym} 4020 -870 0 1 {name=p80 lab=vdd}
T {wire estimate, over the n-well (vdd)} 4060 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -1100 0 0 {name=Msrc_b4
W=2
L=16
nf=1
mult=16
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -1130 0 1 {name=p81 lab=vdd}
C {devices/lab_pin.sym} 4520 -1070 0 1 {name=p82 lab=mid_b4}
C {devices/lab_pin.sym} 4480 -1100 0 0 {name=p83 lab=vgo}
C {devices/lab_pin.sym} 4520 -1100 0 1 {name=p84 lab=vdd}
T {16 units of W=2 L=16 for bit 4} 4610 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -900 0 0 {name=Mcas_b4
W=1
L=2
nf=1
mult=16
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -930 0 1 {name=p85 lab=mid_b4}
C {devices/lab_pin.sym} 4520 -870 0 1 {name=p86 lab=leg_b4}
C {devices/lab_pin.sym} 4480 -900 0 0 {name=p87 lab=vco}
C {devices/lab_pin.sym} 4520 -900 0 1 {name=p88 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 4610 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -650 0 0 {name=Mon_b4
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -680 0 1 {name=p89 lab=leg_b4}
C {devices/lab_pin.sym} 4520 -620 0 1 {name=p90 lab=bus}
C {devices/lab_pin.sym} 4480 -650 0 0 {name=p91 lab=trimb4}
C {devices/lab_pin.sym} 4520 -650 0 1 {name=p92 lab=vdd}
T {regular VT, off at VSG -0.35 V at the
top of compliance, low-VT leaked 1 nA
each at ff hot} 4610 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -650 0 0 {name=Mdump_b4
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4940 -680 0 1 {name=p93 lab=leg_b4}
C {devices/lab_pin.sym} 4940 -620 0 1 {name=p94 lab=vss}
C {devices/lab_pin.sym} 4900 -650 0 0 {name=p95 lab=trim4}
C {devices/lab_pin.sym} 4940 -650 0 1 {name=p96 lab=vdd}
T {same as the bus switch, so the leg node
and supply current do not move with the
bit} 5030 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} 4920 -900 0 0 {name=Cleg_b4
m=1
value=5f
}
C {devices/lab_pin.sym} 4920 -930 0 1 {name=p97 lab=leg_b4}
C {devices/lab_pin.sym} 4920 -870 0 1 {name=p98 lab=vdd}
T {wire estimate, over the n-well (vdd)} 4960 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -1100 0 0 {name=Msrc_b5
W=2
L=16
nf=1
mult=32
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -1130 0 1 {name=p99 lab=vdd}
C {devices/lab_pin.sym} 5420 -1070 0 1 {name=p100 lab=mid_b5}
C {devices/lab_pin.sym} 5380 -1100 0 0 {name=p101 lab=vgo}
C {devices/lab_pin.sym} 5420 -1100 0 1 {name=p102 lab=vdd}
T {32 units of W=2 L=16 for bit 5} 5510 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -900 0 0 {name=Mcas_b5
W=1
L=2
nf=1
mult=32
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -930 0 1 {name=p103 lab=mid_b5}
C {devices/lab_pin.sym} 5420 -870 0 1 {name=p104 lab=leg_b5}
C {devices/lab_pin.sym} 5380 -900 0 0 {name=p105 lab=vco}
C {devices/lab_pin.sym} 5420 -900 0 1 {name=p106 lab=vdd}
T {W=1 L=2 a unit, weak inversion,
saturated with 0.13 V at ss cold} 5510 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -650 0 0 {name=Mon_b5
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5420 -680 0 1 {name=p107 lab=leg_b5}
C {devices/lab_pin.sym} 5420 -620 0 1 {name=p108 lab=bus}
C {devices/lab_pin.sym} 5380 -650 0 0 {name=p109 lab=trimb5}
C {devices/lab_pin.sym} 5420 -650 0 1 {name=p110 lab=vdd}
T {regular VT, off at VSG -0.35 V at the
top of compliance, low-VT leaked 1 nA
each at ff hot} 5510 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5820 -650 0 0 {name=Mdump_b5
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5840 -680 0 1 {name=p111 lab=leg_b5}
C {devices/lab_pin.sym} 5840 -620 0 1 {name=p112 lab=vss}
C {devices/lab_pin.sym} 5800 -650 0 0 {name=p113 lab=trim5}
C {devices/lab_pin.sym} 5840 -650 0 1 {name=p114 lab=vdd}
T {same as the bus switch, so the leg node
and supply current do not move with the
bit} 5930 -630 0 0 0.2 0.2 {}
C {devices/capa.sym} 5820 -900 0 0 {name=Cleg_b5
m=1
value=5f
}
C {devices/lab_pin.sym} 5820 -930 0 1 {name=p115 lab=leg_b5}
C {devices/lab_pin.sym} 5820 -870 0 1 {name=p116 lab=vdd}
T {wire estimate, over the n-well (vdd)} 5860 -910 0 0 0.2 0.2 {}
T {HALF UNIT} 0 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=Mhalf_src
W=1
L=16
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -380 0 1 {name=p117 lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 1 {name=p118 lab=half_mid}
C {devices/lab_pin.sym} -20 -350 0 0 {name=p119 lab=vgo}
C {devices/lab_pin.sym} 20 -350 0 1 {name=p120 lab=vdd}
T {half unit, half the W of the unit at its
L: two units in series gave 0.53 to 0.55
units} 110 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=Mhalf_cas
W=1
L=4
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -380 0 1 {name=p121 lab=half_mid}
C {devices/lab_pin.sym} 920 -320 0 1 {name=p122 lab=leg_half}
C {devices/lab_pin.sym} 880 -350 0 0 {name=p123 lab=vco}
C {devices/lab_pin.sym} 920 -350 0 1 {name=p124 lab=vdd}
T {W=1 L=4 keeps the current density of the
unit cascode} 1010 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 0 {name=Mhalf_on
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=p125 lab=leg_half}
C {devices/lab_pin.sym} 1820 -320 0 1 {name=p126 lab=bus}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=p127 lab=cal}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=p128 lab=vdd}
T {half unit to the bus while cal is low,
centres the search truncation} 1910 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=Mhalf_dump
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=p129 lab=leg_half}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=p130 lab=vss}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=p131 lab=calb}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=p132 lab=vdd}
T {half unit to dump while cal is high} 1910 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 -250 0 0 {name=Cleg_half
m=1
value=5f
}
C {devices/lab_pin.sym} 2400 -280 0 1 {name=p133 lab=leg_half}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=p134 lab=vdd}
T {wire estimate, over the n-well (vdd)} 2440 -260 0 0 0.2 0.2 {}
T {OUTPUT SELECT} 3600 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -350 0 0 {name=Mout
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -380 0 1 {name=p135 lab=bus}
C {devices/lab_pin.sym} 3620 -320 0 1 {name=p136 lab=iout}
C {devices/lab_pin.sym} 3580 -350 0 0 {name=p137 lab=cal}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=p138 lab=vdd}
T {W=4 L=0.5 passes 2.5 uA with the bus at
1.26 V at ss cold, 0.24 V under the
cascode source} 3710 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=Mcmp
W=4
L=0.5
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=p139 lab=bus}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=p140 lab=icmp}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=p141 lab=calb}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=p142 lab=vdd}
T {same as Mout, so the bus sits alike in
both modes} 3710 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 -250 0 0 {name=Cbus
m=1
value=10f
}
C {devices/lab_pin.sym} 4200 -280 0 1 {name=p143 lab=bus}
C {devices/lab_pin.sym} 4200 -220 0 1 {name=p144 lab=vss}
T {wire estimate} 4240 -260 0 0 0.2 0.2 {}
