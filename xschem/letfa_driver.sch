v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock driver} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 30 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP1
L=0.15
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 280 100 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {stage 1, about 3 fF on the toggle flop} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {stage 1, 2.4x smaller n for a mid-rail threshold} 580 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MP2
L=0.15
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 130 0 0 {name=l9 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 960 70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {stage 2, minimum load on stage 1} 900 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MN2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l13 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l14 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {stage 2, p/n as stage 1} 1220 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP3
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 330 0 0 {name=l17 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 280 300 0 1 {name=l18 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {stage 3, fanout near the output stage so their skews cancel over corners} 260 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MN3
L=0.15
W=0.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 270 0 0 {name=l21 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 600 300 0 1 {name=l22 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 640 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {stage 3, n trimmed for 50% duty} 580 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 300 0 0 {name=MP4
L=0.15
W=18
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 330 0 0 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 300 0 1 {name=l26 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 960 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {output, 3x n for equal edges} 900 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MN4
L=0.15
W=6.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l30 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output, 0.5 pF with about 250 ps edges, sized to the power line} 1220 345 0 0 0.2 0.2 {}
