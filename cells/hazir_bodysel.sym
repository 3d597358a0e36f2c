v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=x dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=xb dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=hi dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=well dir=inout}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {x} -35 -25 0 0 0.15 0.15 {}
T {xb} -35 15 0 0 0.15 0.15 {}
T {hi} 35 -25 0 1 0.15 0.15 {}
T {well} 35 15 0 1 0.15 0.15 {}
