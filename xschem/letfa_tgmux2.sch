v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate 2:1 mux} -200 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=selb}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MN0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l1 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l4 sig_type=std_logic lab=vss}
T {n 0.65u: about 1.3 kohm, five in series settle in 150 ps} 60 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -250 0 0 {name=MP0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l5 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l6 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {p 1u: evens the rise against MN0} 320 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=MN1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l9 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l10 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {n 0.65u: matches MN0} 580 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -250 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l13 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l14 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {p 1u: matches MP0} 840 -205 0 0 0.2 0.2 {}
