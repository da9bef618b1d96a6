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
P 4 5 -120 -20 120 -20 120 340 -120 340 -120 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 357.5 2.5 362.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=vgo dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=vco dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=trim5 dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=trim4 dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=trim3 dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=trim2 dir=inout}
B 5 -142.5 117.5 -137.5 122.5 {name=trim1 dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=trim0 dir=inout}
B 5 -142.5 157.5 -137.5 162.5 {name=trimb5 dir=inout}
B 5 -142.5 177.5 -137.5 182.5 {name=trimb4 dir=inout}
B 5 -142.5 197.5 -137.5 202.5 {name=trimb3 dir=inout}
B 5 -142.5 217.5 -137.5 222.5 {name=trimb2 dir=inout}
B 5 -142.5 237.5 -137.5 242.5 {name=trimb1 dir=inout}
B 5 -142.5 257.5 -137.5 262.5 {name=trimb0 dir=inout}
B 5 -142.5 277.5 -137.5 282.5 {name=cal dir=inout}
B 5 -142.5 297.5 -137.5 302.5 {name=calb dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=iout dir=inout}
B 5 137.5 77.5 142.5 82.5 {name=icmp dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -18 0 0 0.15 0.15 {}
L 4 0 340 0 360 {}
T {vss} 5 322 0 0 0.15 0.15 {}
L 4 -140 0 -120 0 {}
T {vgo} -115 -6 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
T {vco} -115 14 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
T {trim5} -115 34 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
T {trim4} -115 54 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
T {trim3} -115 74 0 0 0.15 0.15 {}
L 4 -140 100 -120 100 {}
T {trim2} -115 94 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
T {trim1} -115 114 0 0 0.15 0.15 {}
L 4 -140 140 -120 140 {}
T {trim0} -115 134 0 0 0.15 0.15 {}
L 4 -140 160 -120 160 {}
T {trimb5} -115 154 0 0 0.15 0.15 {}
L 4 -140 180 -120 180 {}
T {trimb4} -115 174 0 0 0.15 0.15 {}
L 4 -140 200 -120 200 {}
T {trimb3} -115 194 0 0 0.15 0.15 {}
L 4 -140 220 -120 220 {}
T {trimb2} -115 214 0 0 0.15 0.15 {}
L 4 -140 240 -120 240 {}
T {trimb1} -115 234 0 0 0.15 0.15 {}
L 4 -140 260 -120 260 {}
T {trimb0} -115 254 0 0 0.15 0.15 {}
L 4 -140 280 -120 280 {}
T {cal} -115 274 0 0 0.15 0.15 {}
L 4 -140 300 -120 300 {}
T {calb} -115 294 0 0 0.15 0.15 {}
L 4 120 40 140 40 {}
T {iout} 115 34 0 1 0.15 0.15 {}
L 4 120 80 140 80 {}
T {icmp} 115 74 0 1 0.15 0.15 {}
T {@symname} -40 -15 0 0 0.2 0.2 {}
T {@name} 125 -30 0 0 0.2 0.2 {}
