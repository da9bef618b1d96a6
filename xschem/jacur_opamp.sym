v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 0 -60 60 -60 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 17.5 -42.5 22.5 -37.5 {name=vgp dir=in}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 70 0 0 0.2 0.2 {}
