v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -1140 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -1110 0 0 {name=p4 lab=icmp}
C {devices/ipin.sym} -400 -1080 0 0 {name=p5 lab=cal}
C {devices/ipin.sym} -400 -1050 0 0 {name=p6 lab=calb}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=eq}
C {devices/opin.sym} -400 -990 0 0 {name=p8 lab=cmp}
T {REFERENCE DIODE} -20 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1000 0 0 {name=MDC
W=20
L=1
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=p11 lab=iref}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=p12 lab=iref}
C {devices/lab_pin.sym} 20 -970 0 1 {name=p13 lab=dc}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=p14 lab=vss}
T {low-VT and wide, so it runs in weak
inversion and leaves the stack 0.34 to
0.49 V of drain, saturated, at every corner} 110 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=MD1
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -930 0 1 {name=p15 lab=dc}
C {devices/lab_pin.sym} -20 -900 0 0 {name=p16 lab=iref}
C {devices/lab_pin.sym} 20 -870 0 1 {name=p17 lab=d1}
C {devices/lab_pin.sym} 20 -900 0 1 {name=p18 lab=vss}
T {1 of 8 in series, 3200 um2 a side:
L=20 is the longest model bin. The
pin stays under 0.95 V, so gm/ID is 5
to 6.5 and sigma(offset) about 0.05%} 110 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MD2
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=p19 lab=d1}
C {devices/lab_pin.sym} -20 -800 0 0 {name=p20 lab=iref}
C {devices/lab_pin.sym} 20 -770 0 1 {name=p21 lab=d2}
C {devices/lab_pin.sym} 20 -800 0 1 {name=p22 lab=vss}
T {2 of 8, as MD1} 110 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MD3
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 1 {name=p23 lab=d2}
C {devices/lab_pin.sym} -20 -700 0 0 {name=p24 lab=iref}
C {devices/lab_pin.sym} 20 -670 0 1 {name=p25 lab=d3}
C {devices/lab_pin.sym} 20 -700 0 1 {name=p26 lab=vss}
T {3 of 8, as MD1} 110 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MD4
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=p27 lab=d3}
C {devices/lab_pin.sym} -20 -600 0 0 {name=p28 lab=iref}
C {devices/lab_pin.sym} 20 -570 0 1 {name=p29 lab=d4}
C {devices/lab_pin.sym} 20 -600 0 1 {name=p30 lab=vss}
T {4 of 8, as MD1} 110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MD5
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=p31 lab=d4}
C {devices/lab_pin.sym} -20 -500 0 0 {name=p32 lab=iref}
C {devices/lab_pin.sym} 20 -470 0 1 {name=p33 lab=d5}
C {devices/lab_pin.sym} 20 -500 0 1 {name=p34 lab=vss}
T {5 of 8, as MD1} 110 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MD6
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=p35 lab=d5}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p36 lab=iref}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p37 lab=d6}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p38 lab=vss}
T {6 of 8, as MD1} 110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MD7
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=p39 lab=d6}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p40 lab=iref}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p41 lab=d7}
C {devices/lab_pin.sym} 20 -300 0 1 {name=p42 lab=vss}
T {7 of 8, as MD1} 110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MD8
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p43 lab=d7}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p44 lab=iref}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p45 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p46 lab=vss}
T {8 of 8, as MD1} 110 -210 0 0 0.2 0.2 {}
T {COPY INTO ICMP} 580 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1000 0 0 {name=MCC
W=20
L=1
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=p47 lab=icmp}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=p48 lab=iref}
C {devices/lab_pin.sym} 620 -970 0 1 {name=p49 lab=cc}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=p50 lab=vss}
T {equal to MDC, so both stacks see the
same drain voltage whatever the trip
point, and icmp is decoupled from it} 710 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MC1
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -930 0 1 {name=p51 lab=cc}
C {devices/lab_pin.sym} 580 -900 0 0 {name=p52 lab=iref}
C {devices/lab_pin.sym} 620 -870 0 1 {name=p53 lab=c1}
C {devices/lab_pin.sym} 620 -900 0 1 {name=p54 lab=vss}
T {1 of 8 in series, 1:1 copy of the
diode stack, same 3200 um2 for matching} 710 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MC2
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 1 {name=p55 lab=c1}
C {devices/lab_pin.sym} 580 -800 0 0 {name=p56 lab=iref}
C {devices/lab_pin.sym} 620 -770 0 1 {name=p57 lab=c2}
C {devices/lab_pin.sym} 620 -800 0 1 {name=p58 lab=vss}
T {2 of 8, as MC1} 710 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MC3
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -730 0 1 {name=p59 lab=c2}
C {devices/lab_pin.sym} 580 -700 0 0 {name=p60 lab=iref}
C {devices/lab_pin.sym} 620 -670 0 1 {name=p61 lab=c3}
C {devices/lab_pin.sym} 620 -700 0 1 {name=p62 lab=vss}
T {3 of 8, as MC1} 710 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MC4
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 1 {name=p63 lab=c3}
C {devices/lab_pin.sym} 580 -600 0 0 {name=p64 lab=iref}
C {devices/lab_pin.sym} 620 -570 0 1 {name=p65 lab=c4}
C {devices/lab_pin.sym} 620 -600 0 1 {name=p66 lab=vss}
T {4 of 8, as MC1} 710 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MC5
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -530 0 1 {name=p67 lab=c4}
C {devices/lab_pin.sym} 580 -500 0 0 {name=p68 lab=iref}
C {devices/lab_pin.sym} 620 -470 0 1 {name=p69 lab=c5}
C {devices/lab_pin.sym} 620 -500 0 1 {name=p70 lab=vss}
T {5 of 8, as MC1} 710 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MC6
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=p71 lab=c5}
C {devices/lab_pin.sym} 580 -400 0 0 {name=p72 lab=iref}
C {devices/lab_pin.sym} 620 -370 0 1 {name=p73 lab=c6}
C {devices/lab_pin.sym} 620 -400 0 1 {name=p74 lab=vss}
T {6 of 8, as MC1} 710 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MC7
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=p75 lab=c6}
C {devices/lab_pin.sym} 580 -300 0 0 {name=p76 lab=iref}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p77 lab=c7}
C {devices/lab_pin.sym} 620 -300 0 1 {name=p78 lab=vss}
T {7 of 8, as MC1} 710 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MC8
W=20
L=20
nf=1
mult=1
ad=5.8 as=5.8 pd=40.58 ps=40.58
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=p79 lab=c7}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p80 lab=iref}
C {devices/lab_pin.sym} 620 -170 0 1 {name=p81 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=p82 lab=vss}
T {8 of 8, as MC1} 710 -210 0 0 0.2 0.2 {}
T {FIRST STAGE, EQUALISED} 1180 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MH1
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1030 0 1 {name=p83 lab=vdd}
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=p84 lab=calb}
C {devices/lab_pin.sym} 1220 -970 0 1 {name=p85 lab=h1}
C {devices/lab_pin.sym} 1220 -1000 0 1 {name=p86 lab=vdd}
T {header, cuts the stage off while cal is
low; L=0.5 for leakage, and it still drops
only millivolts at a few uA} 1310 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MP1
W=2
L=1
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=p87 lab=h1}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=p88 lab=icmp}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=p89 lab=n1}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=p90 lab=vdd}
T {L=1 for a gain near 30 and a few uA
when equalised; W=2 puts the trip point
at 0.65 to 0.84 V, inside the copy's and
the trim's compliance} 1310 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MN1
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=p91 lab=n1}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=p92 lab=icmp}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=p93 lab=vss}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=p94 lab=vss}
T {minimum width, L=1, as MP1} 1310 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MZ1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=p95 lab=n1}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=p96 lab=calb}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=p97 lab=vss}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=p98 lab=vss}
T {holds n1 low while cal is low, so the
clamps carry nothing and cmp rests at 0} 1310 -710 0 0 0.2 0.2 {}
T {SECOND STAGE} 1780 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MH2
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=p99 lab=vdd}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=p100 lab=calb}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=p101 lab=h2}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=p102 lab=vdd}
T {as MH1, so the second stage trips where
the first one is equalised} 1910 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=MP2
W=2
L=1
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -930 0 1 {name=p103 lab=h2}
C {devices/lab_pin.sym} 1780 -900 0 0 {name=p104 lab=n1}
C {devices/lab_pin.sym} 1820 -870 0 1 {name=p105 lab=n2}
C {devices/lab_pin.sym} 1820 -900 0 1 {name=p106 lab=vdd}
T {as MP1} 1910 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -800 0 0 {name=MN2
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=p107 lab=n2}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=p108 lab=n1}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=p109 lab=vss}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=p110 lab=vss}
T {as MN1} 1910 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=MZ2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=p111 lab=n2}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=p112 lab=calb}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=p113 lab=vss}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=p114 lab=vss}
T {holds n2 low while cal is low} 1910 -710 0 0 0.2 0.2 {}
T {OUTPUT STAGES} 2380 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1000 0 0 {name=MP3
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -1030 0 1 {name=p115 lab=vdd}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=p116 lab=n2}
C {devices/lab_pin.sym} 2420 -970 0 1 {name=p117 lab=n3}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=p118 lab=vdd}
T {L=0.5 limits the crowbar current while
n2 rests near mid-rail during eq} 2510 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -900 0 0 {name=MN3
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -930 0 1 {name=p119 lab=n3}
C {devices/lab_pin.sym} 2380 -900 0 0 {name=p120 lab=n2}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=p121 lab=vss}
C {devices/lab_pin.sym} 2420 -900 0 1 {name=p122 lab=vss}
T {as MP3} 2510 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -800 0 0 {name=MP4
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=p123 lab=vdd}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=p124 lab=n3}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=p125 lab=cmp}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=p126 lab=vdd}
T {drives one logic gate within 5 us, so L=0.5
to cut the off leakage at 125 C} 2510 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=MN4
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=p127 lab=cmp}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=p128 lab=n3}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=p129 lab=vss}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=p130 lab=vss}
T {as MP4} 2510 -710 0 0 0.2 0.2 {}
T {EQUALISER AND CLAMPS} 2980 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1000 0 0 {name=MTN
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=p131 lab=icmp}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=p132 lab=eqi}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=p133 lab=n1}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=p134 lab=vss}
T {L=0.5 keeps the off leakage at 125 C and
the charge injected into icmp small} 3110 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=MTP
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -930 0 1 {name=p135 lab=icmp}
C {devices/lab_pin.sym} 2980 -900 0 0 {name=p136 lab=eqb}
C {devices/lab_pin.sym} 3020 -870 0 1 {name=p137 lab=n1}
C {devices/lab_pin.sym} 3020 -900 0 1 {name=p138 lab=vdd}
T {as MTN, and its injection opposes MTN's} 3110 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -800 0 0 {name=MKD
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=p139 lab=n1}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=p140 lab=n1}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=p141 lab=icmp}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=p142 lab=vss}
T {clamp: stops icmp falling more than
tens of mV below the trip point. Without
it the copy's cascode leaves saturation,
the gate line takes a kick that decays
over microseconds and the next decision
moves by 0.12%. It carries no current at
balance (see Cmiller under ripple); L=1 keeps its leakage small} 3110 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MKU
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=p143 lab=icmp}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=p144 lab=icmp}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=p145 lab=n1}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=p146 lab=vss}
T {the clamp for icmp rising, as MKD; it
also keeps the trim output in compliance} 3110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 -420 0 0 {name=Cmiller W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -450 0 1 {name=p189 lab=icmp}
C {devices/lab_pin.sym} 3020 -390 0 1 {name=p190 lab=n1}
T {0.3 pF across the first stage. Supply ripple moves the trip point,
and without it n1 swung 0.8 V at 1 MHz near balance, so MKD conducted
on the peaks and moved the decision by 1.5% at 50 mV of ripple. The
stage now holds icmp on its trip point at 1 MHz and still integrates
the difference current over the 5 us decision} 3110 -440 0 0 0.2 0.2 {}
T {EQUALISE ONLY WITH CAL} 3780 -1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1000 0 0 {name=MPA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -1030 0 1 {name=p147 lab=vdd}
C {devices/lab_pin.sym} 3780 -1000 0 0 {name=p148 lab=eq}
C {devices/lab_pin.sym} 3820 -970 0 1 {name=p149 lab=eqb}
C {devices/lab_pin.sym} 3820 -1000 0 1 {name=p150 lab=vdd}
T {NAND of eq and cal, minimum size:
it drives two small gates} 3910 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -900 0 0 {name=MPB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -930 0 1 {name=p151 lab=vdd}
C {devices/lab_pin.sym} 3780 -900 0 0 {name=p152 lab=cal}
C {devices/lab_pin.sym} 3820 -870 0 1 {name=p153 lab=eqb}
C {devices/lab_pin.sym} 3820 -900 0 1 {name=p154 lab=vdd}
T {as MPA} 3910 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -800 0 0 {name=MNA
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -830 0 1 {name=p155 lab=eqb}
C {devices/lab_pin.sym} 3780 -800 0 0 {name=p156 lab=eq}
C {devices/lab_pin.sym} 3820 -770 0 1 {name=p157 lab=na}
C {devices/lab_pin.sym} 3820 -800 0 1 {name=p158 lab=vss}
T {as MPA} 3910 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -700 0 0 {name=MNB
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -730 0 1 {name=p159 lab=na}
C {devices/lab_pin.sym} 3780 -700 0 0 {name=p160 lab=cal}
C {devices/lab_pin.sym} 3820 -670 0 1 {name=p161 lab=vss}
C {devices/lab_pin.sym} 3820 -700 0 1 {name=p162 lab=vss}
T {as MPA} 3910 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -600 0 0 {name=MPI
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=p163 lab=vdd}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=p164 lab=eqb}
C {devices/lab_pin.sym} 3820 -570 0 1 {name=p165 lab=eqi}
C {devices/lab_pin.sym} 3820 -600 0 1 {name=p166 lab=vdd}
T {inverter for the switch's NMOS gate,
L=0.5 as MP4} 3910 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -500 0 0 {name=MNI
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=p167 lab=eqi}
C {devices/lab_pin.sym} 3780 -500 0 0 {name=p168 lab=eqb}
C {devices/lab_pin.sym} 3820 -470 0 1 {name=p169 lab=vss}
C {devices/lab_pin.sym} 3820 -500 0 1 {name=p170 lab=vss}
T {as MPI} 3910 -510 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 4380 -1150 0 0 0.4 0.4 {}
C {devices/capa.sym} 4400 -1000 0 0 {name=Cw_iref
m=1
value=10f
}
C {devices/lab_pin.sym} 4400 -1030 0 1 {name=p171 lab=iref}
C {devices/lab_pin.sym} 4400 -970 0 1 {name=p172 lab=vss}
T {wire estimate, the gate line along both stacks} 4480 -1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -900 0 0 {name=Cw_icmp
m=1
value=5f
}
C {devices/lab_pin.sym} 4400 -930 0 1 {name=p173 lab=icmp}
C {devices/lab_pin.sym} 4400 -870 0 1 {name=p174 lab=vss}
T {wire estimate} 4480 -910 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -800 0 0 {name=Cw_dc
m=1
value=2f
}
C {devices/lab_pin.sym} 4400 -830 0 1 {name=p175 lab=dc}
C {devices/lab_pin.sym} 4400 -770 0 1 {name=p176 lab=vss}
T {wire estimate} 4480 -810 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -700 0 0 {name=Cw_cc
m=1
value=2f
}
C {devices/lab_pin.sym} 4400 -730 0 1 {name=p177 lab=cc}
C {devices/lab_pin.sym} 4400 -670 0 1 {name=p178 lab=vss}
T {wire estimate} 4480 -710 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -600 0 0 {name=Cw_n1
m=1
value=5f
}
C {devices/lab_pin.sym} 4400 -630 0 1 {name=p179 lab=n1}
C {devices/lab_pin.sym} 4400 -570 0 1 {name=p180 lab=vss}
T {wire estimate} 4480 -610 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -500 0 0 {name=Cw_n2
m=1
value=2f
}
C {devices/lab_pin.sym} 4400 -530 0 1 {name=p181 lab=n2}
C {devices/lab_pin.sym} 4400 -470 0 1 {name=p182 lab=vss}
T {wire estimate} 4480 -510 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -400 0 0 {name=Cw_n3
m=1
value=2f
}
C {devices/lab_pin.sym} 4400 -430 0 1 {name=p183 lab=n3}
C {devices/lab_pin.sym} 4400 -370 0 1 {name=p184 lab=vss}
T {wire estimate} 4480 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -300 0 0 {name=Cw_eqb
m=1
value=2f
}
C {devices/lab_pin.sym} 4400 -330 0 1 {name=p185 lab=eqb}
C {devices/lab_pin.sym} 4400 -270 0 1 {name=p186 lab=vss}
T {wire estimate} 4480 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 -200 0 0 {name=Cw_eqi
m=1
value=2f
}
C {devices/lab_pin.sym} 4400 -230 0 1 {name=p187 lab=eqi}
C {devices/lab_pin.sym} 4400 -170 0 1 {name=p188 lab=vss}
T {wire estimate} 4480 -210 0 0 0.2 0.2 {}
