v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ref}
C {devices/opin.sym} 0 30 0 0 {name=p2 lab=ref_int}
C {devices/iopin.sym} 0 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP1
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
C {devices/lab_pin.sym} 320 130 0 0 {name=l1 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 280 100 0 1 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {first stage, small pin load} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 600 100 0 1 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 640 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {first stage, minimum} 580 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 100 0 0 {name=MP2
L=0.15
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 130 0 0 {name=l9 sig_type=std_logic lab=ref_int}
C {devices/lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 960 70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the 50 fF tree input with a 100 ps rise} 900 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MN2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l13 sig_type=std_logic lab=ref_int}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l14 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fanout 5 from stage one} 1220 145 0 0 0.2 0.2 {}
