v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist hazir"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 30 -80 30 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rfp dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=rfn dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=vout dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=pg dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -75 -85 0 0 0.2 0.2 {}
T {rfp} -75 -35 0 0 0.15 0.15 {}
T {rfn} -75 25 0 0 0.15 0.15 {}
T {vout} 75 -35 0 1 0.15 0.15 {}
T {pg} 75 25 0 1 0.15 0.15 {}
T {gnd} -10 40 0 0 0.15 0.15 {}
