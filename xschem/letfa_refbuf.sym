v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
L 4 -80 0 -60 0 {}
T {ref} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=ref_int dir=out}
L 4 60 0 80 0 {}
T {ref_int} 55 -6 0 1 0.2 0.2 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
L 4 -20 -40 -20 -20 {}
T {vdd} -16 -40 0 0 0.2 0.2 {}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
L 4 20 60 20 40 {}
T {vss} 24 60 0 0 0.2 0.2 {}
T {@symname} -55 70 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
