v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vgp1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vgp2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ia dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=ib dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=isum dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vgo dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vco dir=out}
T {@symname} -40 -120 0 0 0.2 0.2 {}
T {@name} -40 110 0 0 0.2 0.2 {}
