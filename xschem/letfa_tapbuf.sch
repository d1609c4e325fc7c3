v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap buffer} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 0 30 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP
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
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 100 0 1 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2.4x n for equal edges into the tap load} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MN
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
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {one size for taps and both lap stages, node load kept small} 580 145 0 0 0.2 0.2 {}
