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
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=selb dir=in}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -50 40 0 0 0.2 0.2 {}
T {@name} -50 -80 0 0 0.2 0.2 {}
T {in0} -55 -45 0 0 0.15 0.15 {}
T {in1} -55 -25 0 0 0.15 0.15 {}
T {sel} -55 15 0 0 0.15 0.15 {}
T {selb} -55 35 0 0 0.15 0.15 {}
T {out} 35 -5 0 0 0.15 0.15 {}
