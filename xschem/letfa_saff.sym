v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inpa dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inpb dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inna dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=innb dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=q dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=qb dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -50 60 0 0 0.2 0.2 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
T {inpa} -55 -65 0 0 0.15 0.15 {}
T {inpb} -55 -45 0 0 0.15 0.15 {}
T {inna} -55 -25 0 0 0.15 0.15 {}
T {innb} -55 -5 0 0 0.15 0.15 {}
T {clk} -55 35 0 0 0.15 0.15 {}
T {q} 45 -65 0 0 0.15 0.15 {}
T {qb} 40 -45 0 0 0.15 0.15 {}
