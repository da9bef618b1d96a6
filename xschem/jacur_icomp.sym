v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=icmp dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=cal dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=calb dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=eq dir=in}
B 5 117.5 37.5 122.5 42.5 {name=cmp dir=out}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.15 0.15 {}
L 4 0 140 0 160 {}
T {vss} 5 122 0 0 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {iref} -95 -6 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
T {icmp} -95 34 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
T {cal} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {calb} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
T {eq} -95 114 0 0 0.15 0.15 {}
L 4 100 40 120 40 {}
T {cmp} 95 34 0 1 0.15 0.15 {}
T {@symname} 0 50 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -35 0 0 0.2 0.2 {}
