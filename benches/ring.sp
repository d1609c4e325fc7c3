* Ring and tap buffers with their loads

.include build/header_tt.spice
.include build/xschem/letfa_delay.spice
.include build/xschem/letfa_tapbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_ring.spice
.include spice/letfa_taps.spice

* load of one tap, eight gated-tree inputs and four StrongARM gates
* Every NAND3 has its row and column low, as for a tap that no tree selects, so each tap
* carries the same load.
.subckt tapload tap vdd vss
xnand0 tap vss vss vss vss vdd vdd nand0 sky130_fd_sc_hd__nand3_1
xnand1 tap vss vss vss vss vdd vdd nand1 sky130_fd_sc_hd__nand3_1
xnand2 tap vss vss vss vss vdd vdd nand2 sky130_fd_sc_hd__nand3_1
xnand3 tap vss vss vss vss vdd vdd nand3 sky130_fd_sc_hd__nand3_1
xnand4 tap vss vss vss vss vdd vdd nand4 sky130_fd_sc_hd__nand3_1
xnand5 tap vss vss vss vss vdd vdd nand5 sky130_fd_sc_hd__nand3_1
xnand6 tap vss vss vss vss vdd vdd nand6 sky130_fd_sc_hd__nand3_1
xnand7 tap vss vss vss vss vdd vdd nand7 sky130_fd_sc_hd__nand3_1
xsense0 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xsense1 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xsense2 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xsense3 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
.ends tapload

* earlier load of one tap, four open transmission-gate tree inputs and three StrongARM gates
* The far sides of the tree inputs go to ground, because a floating far side charges through
* leakage from its power-down value and moves the tap's load for hundreds of nanoseconds.
.subckt tapload_open tap vdd vss
xtreen0 tap vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xtreep0 tap vdd vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtreen1 tap vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xtreep1 tap vdd vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtreen2 tap vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xtreep2 tap vdd vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xtreen3 tap vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xtreep3 tap vdd vss vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsense0 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsense1 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsense2 vss tap vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
.ends tapload_open

* load of one lap tap, three buffer inputs
.subckt lapload lap vdd vss
xclocka lap clocka vdd vss letfa_tapbuf
xclockb lap clockb vdd vss letfa_tapbuf
xclockc lap clockc vdd vss letfa_tapbuf
.ends lapload

* supplies, split to measure ring and taps apart
vring vddring 0 {vdd}
vtaps vddtaps 0 {vdd}
vload vddload 0 {vdd}

* power-down, released at 1 ns through 50 ohm
vpd pdsource 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
rpd pdsource pd 50

xring
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9
+ node10 node11 node12 node13 node14 node15 node16 node17 node18 node19
+ node20 node21 node22 node23 node24 node25 node26 node27 node28 node29
+ node30 node31 pd vddring 0 letfa_ring
xtaps
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9
+ node10 node11 node12 node13 node14 node15 node16 node17 node18 node19
+ node20 node21 node22 node23 node24 node25 node26 node27 node28 node29
+ node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27
+ tap28 tap29 tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5
+ lt6 lt7 vddtaps 0 letfa_taps

xtapload0 tap0 vddload 0 tapload
xtapload1 tap1 vddload 0 tapload
xtapload2 tap2 vddload 0 tapload
xtapload3 tap3 vddload 0 tapload
xtapload4 tap4 vddload 0 tapload
xtapload5 tap5 vddload 0 tapload
xtapload6 tap6 vddload 0 tapload
xtapload7 tap7 vddload 0 tapload
xtapload8 tap8 vddload 0 tapload
xtapload9 tap9 vddload 0 tapload
xtapload10 tap10 vddload 0 tapload
xtapload11 tap11 vddload 0 tapload
xtapload12 tap12 vddload 0 tapload
xtapload13 tap13 vddload 0 tapload
xtapload14 tap14 vddload 0 tapload
xtapload15 tap15 vddload 0 tapload
xtapload16 tap16 vddload 0 tapload
xtapload17 tap17 vddload 0 tapload
xtapload18 tap18 vddload 0 tapload
xtapload19 tap19 vddload 0 tapload
xtapload20 tap20 vddload 0 tapload
xtapload21 tap21 vddload 0 tapload
xtapload22 tap22 vddload 0 tapload
xtapload23 tap23 vddload 0 tapload
xtapload24 tap24 vddload 0 tapload
xtapload25 tap25 vddload 0 tapload
xtapload26 tap26 vddload 0 tapload
xtapload27 tap27 vddload 0 tapload
xtapload28 tap28 vddload 0 tapload
xtapload29 tap29 vddload 0 tapload
xtapload30 tap30 vddload 0 tapload
xtapload31 tap31 vddload 0 tapload
xlapload0 lt0 vddload 0 lapload
xlapload1 lt1 vddload 0 lapload
xlapload2 lt2 vddload 0 lapload
xlapload3 lt3 vddload 0 lapload
xlapload4 lt4 vddload 0 lapload
xlapload5 lt5 vddload 0 lapload
xlapload6 lt6 vddload 0 lapload
xlapload7 lt7 vddload 0 lapload

* about 450 steps a ring period
.options method=trap
.tran 2p 30n 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = v(vddring)
let ring_current = -i(vring)
let taps_current = -i(vtaps)
wrdata build/ring_table.txt supply ring_current taps_current v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5) v(lt6) v(lt7)
.endc

.end
