v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=qb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -50 40 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
T {inp} -55 -45 0 0 0.15 0.15 {}
T {inn} -55 -25 0 0 0.15 0.15 {}
T {clk} -55 15 0 0 0.15 0.15 {}
T {q} 45 -45 0 0 0.15 0.15 {}
T {qb} 40 -25 0 0 0.15 0.15 {}
