v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring delay cell} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ina}
C {devices/opin.sym} 0 30 0 0 {name=p2 lab=outa}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=inb}
C {devices/opin.sym} 0 90 0 0 {name=p4 lab=outb}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} 0 150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPA
L=0.15
W=4.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 280 100 0 1 {name=l2 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdrive}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {ring inverter a, 2x n for equal edges} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MNA
L=0.15
W=2.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=ina}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {ring inverter a, 55 ps with taps and wire, L 0.18 gave 66 ps} 580 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MPB
L=0.15
W=4.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 130 0 0 {name=l9 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 960 70 0 0 {name=l11 sig_type=std_logic lab=vdrive}
C {devices/lab_pin.sym} 960 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {ring inverter b, equal to a} 900 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MNB
L=0.15
W=2.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l13 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l15 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {ring inverter b, equal to a} 1220 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPH
L=0.15
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 330 0 0 {name=l17 sig_type=std_logic lab=vdrive}
C {devices/lab_pin.sym} 280 300 0 1 {name=l18 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 320 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {header, shared by a and b, 3x the inverter p for a light starve} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MNF
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 270 0 0 {name=l21 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 600 300 0 1 {name=l22 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 640 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {footer, shared by a and b, 3x the inverter n} 580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 300 0 0 {name=MPKA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 330 0 0 {name=l25 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 920 300 0 1 {name=l26 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 960 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {keeper, minimum, 2x slowed the ring to 63 ps} 900 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MNKA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l29 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l30 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {keeper, minimum, 2x slowed the ring to 63 ps} 1220 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPKB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 530 0 0 {name=l33 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 280 500 0 1 {name=l34 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 320 470 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {keeper, minimum, 2x slowed the ring to 63 ps} 260 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=MNKB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 470 0 0 {name=l37 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 600 500 0 1 {name=l38 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 640 530 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 500 0 0 {name=l40 sig_type=std_logic lab=vss}
T {keeper, minimum, 2x slowed the ring to 63 ps} 580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 500 0 0 {name=MNPA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 470 0 0 {name=l41 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 920 500 0 1 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 960 530 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 500 0 0 {name=l44 sig_type=std_logic lab=vss}
T {power-down pull of outa low, minimum, no fight} 900 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500 0 0 {name=MPPB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l45 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l46 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {power-down pull of outb high, minimum, no fight} 1220 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNDB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 670 0 0 {name=l49 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 280 700 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 730 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l52 sig_type=std_logic lab=vss}
T {off dummy, matches MNPA drain on outb} 260 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=MPDA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 730 0 0 {name=l53 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 600 700 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 670 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 700 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {off dummy, matches MPPB drain on outa} 580 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 700 0 0 {name=MPI
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 730 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 920 700 0 1 {name=l58 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 960 670 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 700 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {first pd inverter, drives the footer} 900 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MNI
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 670 0 0 {name=l61 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l62 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1280 730 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l64 sig_type=std_logic lab=vss}
T {first pd inverter, minimum} 1220 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPD
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 930 0 0 {name=l65 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 280 900 0 1 {name=l66 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 320 870 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 900 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {second pd inverter, drives the header, so pd sees no header gate} 260 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 900 0 0 {name=MND
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 870 0 0 {name=l69 sig_type=std_logic lab=pdd}
C {devices/lab_pin.sym} 600 900 0 1 {name=l70 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 640 930 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 900 0 0 {name=l72 sig_type=std_logic lab=vss}
T {second pd inverter, minimum} 580 945 0 0 0.2 0.2 {}
