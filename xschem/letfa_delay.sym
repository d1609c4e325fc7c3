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
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ina dir=in}
L 4 -80 0 -60 0 {}
T {ina} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=outa dir=out}
L 4 60 0 80 0 {}
T {outa} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inb dir=in}
L 4 -80 20 -60 20 {}
T {inb} -55 14 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
L 4 60 20 80 20 {}
T {outb} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
L 4 -80 40 -60 40 {}
T {pd} -55 34 0 0 0.2 0.2 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
L 4 -20 -40 -20 -20 {}
T {vdd} -16 -40 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 100 20 80 {}
T {vss} 24 100 0 0 0.2 0.2 {}
T {@symname} -55 110 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
