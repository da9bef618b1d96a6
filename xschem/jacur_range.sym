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
P 4 5 -120 -20 120 -20 120 120 -120 120 -120 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=iin dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=iout dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=act dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=actb dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=vgo dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=calb dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
T {vss} 5 102 0 0 0.15 0.15 {}
L 4 -140 0 -120 0 {}
T {iin} -115 -6 0 0 0.15 0.15 {}
L 4 120 40 140 40 {}
T {iout} 115 34 0 1 0.15 0.15 {}
L 4 -140 20 -120 20 {}
T {act} -115 14 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
T {actb} -115 34 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
T {vgo} -115 54 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
T {calb} -115 74 0 0 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} 125 -30 0 0 0.2 0.2 {}
