v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -50 40 90 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
L 4 -60 -40 -40 -40 {}
T {vdd} -35 -46 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
T {vss} -35 -26 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=set dir=in}
L 4 -60 0 -40 0 {}
T {set} -35 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=track dir=in}
L 4 -60 20 -40 20 {}
T {track} -35 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=enable dir=in}
L 4 -60 40 -40 40 {}
T {enable} -35 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ext dir=out}
L 4 -60 60 -40 60 {}
T {ext} -35 54 0 0 0.2 0.2 {}
T {@symname} -35 95 0 0 0.25 0.25 {}
T {@name} 45 -50 0 0 0.2 0.2 {}
