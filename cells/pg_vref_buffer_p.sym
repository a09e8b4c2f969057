v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -70 40 50 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
L 4 -60 -40 -40 -40 {}
T {vdd} -35 -46 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
T {vss} -35 -26 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
L 4 -60 0 -40 0 {}
T {in} -35 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=fb dir=in}
L 4 -60 20 -40 20 {}
T {fb} -35 14 0 0 0.2 0.2 {}
B 5 57.5 -42.5 62.5 -37.5 {name=out dir=out}
L 4 40 -40 60 -40 {}
T {out} 35 -46 0 1 0.2 0.2 {}
T {@symname} -35 55 0 0 0.25 0.25 {}
T {@name} 45 -70 0 0 0.2 0.2 {}
