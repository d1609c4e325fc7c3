v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM flop: two inputs a side, sense amplifier, buffers and NOR set-reset latch} -200 -400 0 0 0.4 0.4 {}
T {A side drives its node with the sum of its two inputs. Full-tap flops tie both to one tap,} -200 -360 0 0 0.25 0.25 {}
T {half-tap flops take two adjacent taps, so the decision falls halfway between their crossings.} -200 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=inpa}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=inpb}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=inna}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=innb}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MTAIL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail 2u: twice the width of one side} 60 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -250 0 0 {name=MINPA L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l5 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l6 sig_type=std_logic lab=inpa}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input 0.5u: half of the left side} 320 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=MINPB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -280 0 0 {name=l9 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l10 sig_type=std_logic lab=inpb}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input 0.5u: matches MINPA} 580 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -250 0 0 {name=MINNA L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l13 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l14 sig_type=std_logic lab=inna}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input 0.5u: matches MINPA} 840 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -250 0 0 {name=MINNB L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -280 0 0 {name=l17 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l18 sig_type=std_logic lab=innb}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input 0.5u: matches MINPA} 1100 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MNL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l21 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l22 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l23 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {latch n 1u: fast regeneration} 1360 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=MNR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l25 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 80 -50 0 0 {name=l26 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l27 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l28 sig_type=std_logic lab=vss}
T {latch n 1u: matches MNL} 60 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -50 0 0 {name=MPL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l30 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l31 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {latch p 1u: restores the losing side} 320 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -50 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l34 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 640 -20 0 0 {name=l35 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {latch p 1u: matches MPL} 580 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -50 0 0 {name=MRL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -50 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l39 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 900 -50 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {reset 0.5u: precharge within the low clock phase} 840 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -50 0 0 {name=MRR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1160 -20 0 0 {name=l43 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {reset 0.5u: matches MRL} 1100 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=MRDL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l47 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {reset 0.5u: clears input-pair memory} 1360 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=MRDR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 120 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 150 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 180 0 0 {name=l51 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 120 150 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {reset 0.5u: matches MRDL} 60 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 150 0 0 {name=MSLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 0 {name=l53 sig_type=std_logic lab=setl}
C {devices/lab_pin.sym} 340 150 0 0 {name=l54 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 380 180 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 150 0 1 {name=l56 sig_type=std_logic lab=vss}
T {buffer n 0.5u: constant load on outl} 320 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 150 0 0 {name=MSLP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 120 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 150 0 0 {name=l58 sig_type=std_logic lab=outl}
C {devices/lab_pin.sym} 640 180 0 0 {name=l59 sig_type=std_logic lab=setl}
C {devices/lab_pin.sym} 640 150 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {buffer p 1u: constant load on outl} 580 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 150 0 0 {name=MSRN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 0 0 {name=l61 sig_type=std_logic lab=setr}
C {devices/lab_pin.sym} 860 150 0 0 {name=l62 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 900 180 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 150 0 1 {name=l64 sig_type=std_logic lab=vss}
T {buffer n 0.5u: matches outl side} 840 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 150 0 0 {name=MSRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l66 sig_type=std_logic lab=outr}
C {devices/lab_pin.sym} 1160 180 0 0 {name=l67 sig_type=std_logic lab=setr}
C {devices/lab_pin.sym} 1160 150 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {buffer p 1u: matches outl side} 1100 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MQN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l70 sig_type=std_logic lab=setr}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l72 sig_type=std_logic lab=vss}
T {latch nor n 0.5u: parallel pull-down} 1360 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MQN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 320 0 0 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 350 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 120 380 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 350 0 1 {name=l76 sig_type=std_logic lab=vss}
T {latch nor n 0.5u: parallel pull-down} 60 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 350 0 0 {name=MQP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 320 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 350 0 0 {name=l78 sig_type=std_logic lab=setr}
C {devices/lab_pin.sym} 380 380 0 0 {name=l79 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 380 350 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {latch nor p 3u: two in series, sets the q rise} 320 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 350 0 0 {name=MQP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 320 0 0 {name=l81 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 600 350 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 640 380 0 0 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 640 350 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {latch nor p 3u: two in series, sets the q rise} 580 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 350 0 0 {name=MBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 320 0 0 {name=l85 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 350 0 0 {name=l86 sig_type=std_logic lab=setl}
C {devices/lab_pin.sym} 900 380 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 350 0 1 {name=l88 sig_type=std_logic lab=vss}
T {latch nor n 0.5u: matches q side} 840 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 350 0 0 {name=MBN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 320 0 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l90 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 350 0 1 {name=l92 sig_type=std_logic lab=vss}
T {latch nor n 0.5u: matches q side} 1100 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=MBP1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l94 sig_type=std_logic lab=setl}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l95 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {latch nor p 3u: matches q side} 1360 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 550 0 0 {name=MBP2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 520 0 0 {name=l97 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 80 550 0 0 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 580 0 0 {name=l99 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 120 550 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {latch nor p 3u: matches q side} 60 595 0 0 0.2 0.2 {}
