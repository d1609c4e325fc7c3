* Flying-adder path, written by tools/make_flying_adder.py

.subckt letfa_fa_path tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0 lapa1 lapa2 lapb0 lapb1 lapb2 inc0 inc1 inc2
+ inc3 inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 run ldclk enable edge vdd vss

* path clock
xpclk edge ldclk vss vss vdd vdd pclk sky130_fd_sc_hd__or2_4 $ clocks 24 flops
* estimated wire load of the path clock
cwire_pclk pclk vss 15f

* local run
xrunbuf run vss vss vdd vdd runl sky130_fd_sc_hd__buf_2 $ twelve adder gates
xruninv run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1

* word register
xw0 pclk inc0 vss vss vdd vdd w0 sky130_fd_sc_hd__dfxtp_1
xw1 pclk inc1 vss vss vdd vdd w1 sky130_fd_sc_hd__dfxtp_1
xw2 pclk inc2 vss vss vdd vdd w2 sky130_fd_sc_hd__dfxtp_1
xw3 pclk inc3 vss vss vdd vdd w3 sky130_fd_sc_hd__dfxtp_1
xw4 pclk inc4 vss vss vdd vdd w4 sky130_fd_sc_hd__dfxtp_1
xw5 pclk inc5 vss vss vdd vdd w5 sky130_fd_sc_hd__dfxtp_1
xw6 pclk inc6 vss vss vdd vdd w6 sky130_fd_sc_hd__dfxtp_1
xw7 pclk inc7 vss vss vdd vdd w7 sky130_fd_sc_hd__dfxtp_1
xw8 pclk inc8 vss vss vdd vdd w8 sky130_fd_sc_hd__dfxtp_1
xw9 pclk inc9 vss vss vdd vdd w9 sky130_fd_sc_hd__dfxtp_1
xw10 pclk inc10 vss vss vdd vdd w10 sky130_fd_sc_hd__dfxtp_1
xw11 pclk inc11 vss vss vdd vdd w11 sky130_fd_sc_hd__dfxtp_1

* clear the target while run is low
xhold0 t0 runl vss vss vdd vdd a0 sky130_fd_sc_hd__and2_0
xhold1 t1 runl vss vss vdd vdd a1 sky130_fd_sc_hd__and2_0
xhold2 t2 runl vss vss vdd vdd a2 sky130_fd_sc_hd__and2_0
xhold3 t3 runl vss vss vdd vdd a3 sky130_fd_sc_hd__and2_0
xhold4 t4 runl vss vss vdd vdd a4 sky130_fd_sc_hd__and2_0
xhold5 t5 runl vss vss vdd vdd a5 sky130_fd_sc_hd__and2_0
xhold6 t6 runl vss vss vdd vdd a6 sky130_fd_sc_hd__and2_0
xhold7 t7 runl vss vss vdd vdd a7 sky130_fd_sc_hd__and2_0
xhold8 t8 runl vss vss vdd vdd a8 sky130_fd_sc_hd__and2_0
xhold9 t9 runl vss vss vdd vdd a9 sky130_fd_sc_hd__and2_0
xhold10 t10 runl vss vss vdd vdd a10 sky130_fd_sc_hd__and2_0
xhold11 t11 runl vss vss vdd vdd a11 sky130_fd_sc_hd__and2_0

* add the word
xadd0 a0 w0 vss vss vdd vdd c1 sum0 sky130_fd_sc_hd__ha_1
xadd1 a1 w1 c1 vss vss vdd vdd c2 sum1 sky130_fd_sc_hd__fa_1
xadd2 a2 w2 c2 vss vss vdd vdd c3 sum2 sky130_fd_sc_hd__fa_1
xadd3 a3 w3 c3 vss vss vdd vdd c4 sum3 sky130_fd_sc_hd__fa_1
xadd4 a4 w4 c4 vss vss vdd vdd c5 sum4 sky130_fd_sc_hd__fa_1
xadd5 a5 w5 c5 vss vss vdd vdd c6 sum5 sky130_fd_sc_hd__fa_1
xadd6 a6 w6 c6 vss vss vdd vdd c7 sum6 sky130_fd_sc_hd__fa_1
xadd7 a7 w7 c7 vss vss vdd vdd c8 sum7 sky130_fd_sc_hd__fa_1
xadd8 a8 w8 c8 vss vss vdd vdd c9 sum8 sky130_fd_sc_hd__fa_1
xadd9 a9 w9 c9 vss vss vdd vdd c10 sum9 sky130_fd_sc_hd__fa_1
xadd10 a10 w10 c10 vss vss vdd vdd c11 sum10 sky130_fd_sc_hd__fa_1
xadd11 a11 w11 c11 vss vss vdd vdd c12 sum11 sky130_fd_sc_hd__fa_1

* target register
xt0 pclk sum0 vss vss vdd vdd t0 sky130_fd_sc_hd__dfxtp_1
xt1 pclk sum1 vss vss vdd vdd t1 sky130_fd_sc_hd__dfxtp_1
xt2 pclk sum2 vss vss vdd vdd t2 sky130_fd_sc_hd__dfxtp_1
xt3 pclk sum3 vss vss vdd vdd t3 sky130_fd_sc_hd__dfxtp_1
xt4 pclk sum4 vss vss vdd vdd t4 sky130_fd_sc_hd__dfxtp_1
xt5 pclk sum5 vss vss vdd vdd t5 sky130_fd_sc_hd__dfxtp_1
xt6 pclk sum6 vss vss vdd vdd t6 sky130_fd_sc_hd__dfxtp_1
xt7 pclk sum7 vss vss vdd vdd t7 sky130_fd_sc_hd__dfxtp_1
xt8 pclk sum8 vss vss vdd vdd t8 sky130_fd_sc_hd__dfxtp_1
xt9 pclk sum9 vss vss vdd vdd t9 sky130_fd_sc_hd__dfxtp_1
xt10 pclk sum10 vss vss vdd vdd t10 sky130_fd_sc_hd__dfxtp_1
xt11 pclk sum11 vss vss vdd vdd t11 sky130_fd_sc_hd__dfxtp_1

* select the tap
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 t4 t5
+ t6 t7 t8 tree vdd vss letfa_tree32

* Gray bits that the counter shows one lap before the target lap
xlow t9 t10 vss vss vdd vdd lowboth sky130_fd_sc_hd__and2_1
xnone t9 t10 vss vss vdd vdd lownone sky130_fd_sc_hd__nor2_1
xwant1 t11 lowboth vss vss vdd vdd want1 sky130_fd_sc_hd__xor2_1
xwant2 t11 lownone vss vss vdd vdd want2 sky130_fd_sc_hd__xor2_1

* compare the lap
xeqa0 t10 lapa0 vss vss vdd vdd eqa0 sky130_fd_sc_hd__xnor2_1
xeqb0 t10 lapb0 vss vss vdd vdd eqb0 sky130_fd_sc_hd__xnor2_1
xeqa1 want1 lapa1 vss vss vdd vdd eqa1 sky130_fd_sc_hd__xnor2_1
xeqb1 want1 lapb1 vss vss vdd vdd eqb1 sky130_fd_sc_hd__xnor2_1
xeqa2 want2 lapa2 vss vss vdd vdd eqa2 sky130_fd_sc_hd__xnor2_1
xeqb2 want2 lapb2 vss vss vdd vdd eqb2 sky130_fd_sc_hd__xnor2_1
xeqa eqa0 eqa1 eqa2 vss vss vdd vdd eqa sky130_fd_sc_hd__and3_1
xeqb eqb0 eqb1 eqb2 vss vss vdd vdd eqb sky130_fd_sc_hd__and3_1

* decode the group
xtn6 t6 vss vss vdd vdd tn6 sky130_fd_sc_hd__inv_1
xtn7 t7 vss vss vdd vdd tn7 sky130_fd_sc_hd__inv_1
xtn8 t8 vss vss vdd vdd tn8 sky130_fd_sc_hd__inv_1
* Flop j serves targets 12 to 15 taps after lt j, because its clock to output and the
* OR take about 8 taps, so the gate opens 4 to 7 taps before the target.
xmatch0 t6 t7 tn8 eqa vss vss vdd vdd match0 sky130_fd_sc_hd__and4_1
xmatch1 tn6 tn7 t8 eqb vss vss vdd vdd match1 sky130_fd_sc_hd__and4_1
xmatch2 t6 tn7 t8 eqb vss vss vdd vdd match2 sky130_fd_sc_hd__and4_1
xmatch3 tn6 t7 t8 eqb vss vss vdd vdd match3 sky130_fd_sc_hd__and4_1
xmatch4 t6 t7 t8 eqb vss vss vdd vdd match4 sky130_fd_sc_hd__and4_1
xmatch5 tn6 tn7 tn8 eqa vss vss vdd vdd match5 sky130_fd_sc_hd__and4_1
xmatch6 t6 tn7 tn8 eqa vss vss vdd vdd match6 sky130_fd_sc_hd__and4_1
xmatch7 tn6 t7 tn8 eqa vss vss vdd vdd match7 sky130_fd_sc_hd__and4_1

* gate flops
xgate0 lt0 match0 gateclear vss vss vdd vdd g0 sky130_fd_sc_hd__dfrtp_1
xgate1 lt1 match1 gateclear vss vss vdd vdd g1 sky130_fd_sc_hd__dfrtp_1
xgate2 lt2 match2 gateclear vss vss vdd vdd g2 sky130_fd_sc_hd__dfrtp_1
xgate3 lt3 match3 gateclear vss vss vdd vdd g3 sky130_fd_sc_hd__dfrtp_1
xgate4 lt4 match4 gateclear vss vss vdd vdd g4 sky130_fd_sc_hd__dfrtp_1
xgate5 lt5 match5 gateclear vss vss vdd vdd g5 sky130_fd_sc_hd__dfrtp_1
xgate6 lt6 match6 gateclear vss vss vdd vdd g6 sky130_fd_sc_hd__dfrtp_1
xgate7 lt7 match7 gateclear vss vss vdd vdd g7 sky130_fd_sc_hd__dfrtp_1

* close the gate on the own edge
xclear edge runb vss vss vdd vdd gateclear sky130_fd_sc_hd__nor2_2 $ eight reset inputs

* open the edge gate
xgatelow g0 g1 g2 g3 vss vss vdd vdd gatel sky130_fd_sc_hd__nor4_1
xgatehigh g4 g5 g6 g7 vss vss vdd vdd gateh sky130_fd_sc_hd__nor4_1
xgate gatel gateh vss vss vdd vdd gate sky130_fd_sc_hd__nand2_1
xedge gate tree enable vss vss vdd vdd edge sky130_fd_sc_hd__and3_2 $ drives the toggle mux, path clock and clear

.ends
