* Target adder of a flying-adder path, sum modulo 4096, written by tools/make_flying_adder.py

.subckt letfa_adder12 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 vdd vss

* generate and propagate
xp0 a0 b0 vss vss vdd vdd s0 sky130_fd_sc_hd__xor2_1
xg0 a0 b0 vss vss vdd vdd g0_0 sky130_fd_sc_hd__and2_1
xp1 a1 b1 vss vss vdd vdd p1 sky130_fd_sc_hd__xor2_1
xg1 a1 b1 vss vss vdd vdd g1_0 sky130_fd_sc_hd__and2_1
xp2 a2 b2 vss vss vdd vdd p2 sky130_fd_sc_hd__xor2_1
xg2 a2 b2 vss vss vdd vdd g2_0 sky130_fd_sc_hd__and2_1
xp3 a3 b3 vss vss vdd vdd p3 sky130_fd_sc_hd__xor2_1
xg3 a3 b3 vss vss vdd vdd g3_0 sky130_fd_sc_hd__and2_1
xp4 a4 b4 vss vss vdd vdd p4 sky130_fd_sc_hd__xor2_1
xg4 a4 b4 vss vss vdd vdd g4_0 sky130_fd_sc_hd__and2_1
xp5 a5 b5 vss vss vdd vdd p5 sky130_fd_sc_hd__xor2_1
xg5 a5 b5 vss vss vdd vdd g5_0 sky130_fd_sc_hd__and2_1
xp6 a6 b6 vss vss vdd vdd p6 sky130_fd_sc_hd__xor2_1
xg6 a6 b6 vss vss vdd vdd g6_0 sky130_fd_sc_hd__and2_1
xp7 a7 b7 vss vss vdd vdd p7 sky130_fd_sc_hd__xor2_1
xg7 a7 b7 vss vss vdd vdd g7_0 sky130_fd_sc_hd__and2_1
xp8 a8 b8 vss vss vdd vdd p8 sky130_fd_sc_hd__xor2_1
xg8 a8 b8 vss vss vdd vdd g8_0 sky130_fd_sc_hd__and2_1
xp9 a9 b9 vss vss vdd vdd p9 sky130_fd_sc_hd__xor2_1
xg9 a9 b9 vss vss vdd vdd g9_0 sky130_fd_sc_hd__and2_1
xp10 a10 b10 vss vss vdd vdd p10 sky130_fd_sc_hd__xor2_1
xg10 a10 b10 vss vss vdd vdd g10_0 sky130_fd_sc_hd__and2_1
xp11 a11 b11 vss vss vdd vdd p11 sky130_fd_sc_hd__xor2_1

* carry level 1, groups of 2
xg1_1 p1 g0_0 g1_0 vss vss vdd vdd g1_1 sky130_fd_sc_hd__a21o_1
xg2_1 p2 g1_0 g2_0 vss vss vdd vdd g2_1 sky130_fd_sc_hd__a21o_1
xp2_1 p2 p1 vss vss vdd vdd p2_1 sky130_fd_sc_hd__and2_1
xg3_1 p3 g2_0 g3_0 vss vss vdd vdd g3_1 sky130_fd_sc_hd__a21o_1
xp3_1 p3 p2 vss vss vdd vdd p3_1 sky130_fd_sc_hd__and2_1
xg4_1 p4 g3_0 g4_0 vss vss vdd vdd g4_1 sky130_fd_sc_hd__a21o_1
xp4_1 p4 p3 vss vss vdd vdd p4_1 sky130_fd_sc_hd__and2_1
xg5_1 p5 g4_0 g5_0 vss vss vdd vdd g5_1 sky130_fd_sc_hd__a21o_1
xp5_1 p5 p4 vss vss vdd vdd p5_1 sky130_fd_sc_hd__and2_1
xg6_1 p6 g5_0 g6_0 vss vss vdd vdd g6_1 sky130_fd_sc_hd__a21o_1
xp6_1 p6 p5 vss vss vdd vdd p6_1 sky130_fd_sc_hd__and2_1
xg7_1 p7 g6_0 g7_0 vss vss vdd vdd g7_1 sky130_fd_sc_hd__a21o_1
xp7_1 p7 p6 vss vss vdd vdd p7_1 sky130_fd_sc_hd__and2_1
xg8_1 p8 g7_0 g8_0 vss vss vdd vdd g8_1 sky130_fd_sc_hd__a21o_1
xp8_1 p8 p7 vss vss vdd vdd p8_1 sky130_fd_sc_hd__and2_1
xg9_1 p9 g8_0 g9_0 vss vss vdd vdd g9_1 sky130_fd_sc_hd__a21o_1
xp9_1 p9 p8 vss vss vdd vdd p9_1 sky130_fd_sc_hd__and2_1
xg10_1 p10 g9_0 g10_0 vss vss vdd vdd g10_1 sky130_fd_sc_hd__a21o_1
xp10_1 p10 p9 vss vss vdd vdd p10_1 sky130_fd_sc_hd__and2_1

* carry level 2, groups of 4
xg2_2 p2_1 g0_0 g2_1 vss vss vdd vdd g2_2 sky130_fd_sc_hd__a21o_1
xg3_2 p3_1 g1_1 g3_1 vss vss vdd vdd g3_2 sky130_fd_sc_hd__a21o_1
xg4_2 p4_1 g2_1 g4_1 vss vss vdd vdd g4_2 sky130_fd_sc_hd__a21o_1
xp4_2 p4_1 p2_1 vss vss vdd vdd p4_2 sky130_fd_sc_hd__and2_1
xg5_2 p5_1 g3_1 g5_1 vss vss vdd vdd g5_2 sky130_fd_sc_hd__a21o_1
xp5_2 p5_1 p3_1 vss vss vdd vdd p5_2 sky130_fd_sc_hd__and2_1
xg6_2 p6_1 g4_1 g6_1 vss vss vdd vdd g6_2 sky130_fd_sc_hd__a21o_1
xp6_2 p6_1 p4_1 vss vss vdd vdd p6_2 sky130_fd_sc_hd__and2_1
xg7_2 p7_1 g5_1 g7_1 vss vss vdd vdd g7_2 sky130_fd_sc_hd__a21o_1
xp7_2 p7_1 p5_1 vss vss vdd vdd p7_2 sky130_fd_sc_hd__and2_1
xg8_2 p8_1 g6_1 g8_1 vss vss vdd vdd g8_2 sky130_fd_sc_hd__a21o_1
xp8_2 p8_1 p6_1 vss vss vdd vdd p8_2 sky130_fd_sc_hd__and2_1
xg9_2 p9_1 g7_1 g9_1 vss vss vdd vdd g9_2 sky130_fd_sc_hd__a21o_1
xp9_2 p9_1 p7_1 vss vss vdd vdd p9_2 sky130_fd_sc_hd__and2_1
xg10_2 p10_1 g8_1 g10_1 vss vss vdd vdd g10_2 sky130_fd_sc_hd__a21o_1
xp10_2 p10_1 p8_1 vss vss vdd vdd p10_2 sky130_fd_sc_hd__and2_1

* carry level 3, groups of 8
xg4_3 p4_2 g0_0 g4_2 vss vss vdd vdd g4_3 sky130_fd_sc_hd__a21o_1
xg5_3 p5_2 g1_1 g5_2 vss vss vdd vdd g5_3 sky130_fd_sc_hd__a21o_1
xg6_3 p6_2 g2_2 g6_2 vss vss vdd vdd g6_3 sky130_fd_sc_hd__a21o_1
xg7_3 p7_2 g3_2 g7_2 vss vss vdd vdd g7_3 sky130_fd_sc_hd__a21o_1
xg8_3 p8_2 g4_2 g8_2 vss vss vdd vdd g8_3 sky130_fd_sc_hd__a21o_1
xp8_3 p8_2 p4_2 vss vss vdd vdd p8_3 sky130_fd_sc_hd__and2_1
xg9_3 p9_2 g5_2 g9_2 vss vss vdd vdd g9_3 sky130_fd_sc_hd__a21o_1
xp9_3 p9_2 p5_2 vss vss vdd vdd p9_3 sky130_fd_sc_hd__and2_1
xg10_3 p10_2 g6_2 g10_2 vss vss vdd vdd g10_3 sky130_fd_sc_hd__a21o_1
xp10_3 p10_2 p6_2 vss vss vdd vdd p10_3 sky130_fd_sc_hd__and2_1

* carry level 4, groups of 16
xg8_4 p8_3 g0_0 g8_3 vss vss vdd vdd g8_4 sky130_fd_sc_hd__a21o_1
xg9_4 p9_3 g1_1 g9_3 vss vss vdd vdd g9_4 sky130_fd_sc_hd__a21o_1
xg10_4 p10_3 g2_2 g10_3 vss vss vdd vdd g10_4 sky130_fd_sc_hd__a21o_1

* sum
xs1 p1 g0_0 vss vss vdd vdd s1 sky130_fd_sc_hd__xor2_1
xs2 p2 g1_1 vss vss vdd vdd s2 sky130_fd_sc_hd__xor2_1
xs3 p3 g2_2 vss vss vdd vdd s3 sky130_fd_sc_hd__xor2_1
xs4 p4 g3_2 vss vss vdd vdd s4 sky130_fd_sc_hd__xor2_1
xs5 p5 g4_3 vss vss vdd vdd s5 sky130_fd_sc_hd__xor2_1
xs6 p6 g5_3 vss vss vdd vdd s6 sky130_fd_sc_hd__xor2_1
xs7 p7 g6_3 vss vss vdd vdd s7 sky130_fd_sc_hd__xor2_1
xs8 p8 g7_3 vss vss vdd vdd s8 sky130_fd_sc_hd__xor2_1
xs9 p9 g8_4 vss vss vdd vdd s9 sky130_fd_sc_hd__xor2_1
xs10 p10 g9_4 vss vss vdd vdd s10 sky130_fd_sc_hd__xor2_1
xs11 p11 g10_4 vss vss vdd vdd s11 sky130_fd_sc_hd__xor2_1

.ends

* Flying-adder sub-path, written by tools/make_flying_adder.py

.subckt letfa_fa_sub tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0 lapa1 lapa2 lapb0 lapb1 lapb2 sum4 sum5 sum6
+ sum7 sum8 sum9 sum10 sum11 sclk other armed enable gate edgen vdd vss

* target copy
xt4 sclk sum4 vss vss vdd vdd t4 sky130_fd_sc_hd__dfxtp_1
xt5 sclk sum5 vss vss vdd vdd t5 sky130_fd_sc_hd__dfxtp_1
xt6 sclk sum6 vss vss vdd vdd t6 sky130_fd_sc_hd__dfxtp_1
xt7 sclk sum7 vss vss vdd vdd t7 sky130_fd_sc_hd__dfxtp_1
xt8 sclk sum8 vss vss vdd vdd t8 sky130_fd_sc_hd__dfxtp_1
xt9 sclk sum9 vss vss vdd vdd t9 sky130_fd_sc_hd__dfxtp_1
xt10 sclk sum10 vss vss vdd vdd t10 sky130_fd_sc_hd__dfxtp_1
xt11 sclk sum11 vss vss vdd vdd t11 sky130_fd_sc_hd__dfxtp_1

* predecode the select
xpredecode sum4 sum5 sum6 sum7 sum8 sclk row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6
+ col7 vdd vss letfa_predecode

* select the tap
xtree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 t4 t5
+ t6 t7 t8 row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 tree vdd vss letfa_tree32

* Gray bits that the counter shows one lap before the target lap
xlow t9 t10 vss vss vdd vdd lowboth sky130_fd_sc_hd__and2_1
xnone t9 t10 vss vss vdd vdd lownone sky130_fd_sc_hd__nor2_1
xwant1 t11 lowboth vss vss vdd vdd want1 sky130_fd_sc_hd__xor2_1
xwant2 t11 lownone vss vss vdd vdd want2 sky130_fd_sc_hd__xor2_1

* Gray bits of the target lap itself
xown0 t9 t10 vss vss vdd vdd own0 sky130_fd_sc_hd__xor2_1
xown1 t10 t11 vss vss vdd vdd own1 sky130_fd_sc_hd__xor2_1

* compare the lap
xeqa0 t10 lapa0 vss vss vdd vdd eqa0 sky130_fd_sc_hd__xnor2_1
xeqb0 t10 lapb0 vss vss vdd vdd eqb0 sky130_fd_sc_hd__xnor2_1
xeqa1 want1 lapa1 vss vss vdd vdd eqa1 sky130_fd_sc_hd__xnor2_1
xeqb1 want1 lapb1 vss vss vdd vdd eqb1 sky130_fd_sc_hd__xnor2_1
xeqa2 want2 lapa2 vss vss vdd vdd eqa2 sky130_fd_sc_hd__xnor2_1
xeqb2 want2 lapb2 vss vss vdd vdd eqb2 sky130_fd_sc_hd__xnor2_1
xeqo0 own0 lapa0 vss vss vdd vdd eqo0 sky130_fd_sc_hd__xnor2_1
xeqo1 own1 lapa1 vss vss vdd vdd eqo1 sky130_fd_sc_hd__xnor2_1
xeqo2 t11 lapa2 vss vss vdd vdd eqo2 sky130_fd_sc_hd__xnor2_1
xeqa eqa0 eqa1 eqa2 vss vss vdd vdd eqa sky130_fd_sc_hd__and3_1
xeqb eqb0 eqb1 eqb2 vss vss vdd vdd eqb sky130_fd_sc_hd__and3_1
xeqo eqo0 eqo1 eqo2 vss vss vdd vdd eqo sky130_fd_sc_hd__and3_1

* decode the group
xtn6 t6 vss vss vdd vdd tn6 sky130_fd_sc_hd__inv_1
xtn7 t7 vss vss vdd vdd tn7 sky130_fd_sc_hd__inv_1
xtn8 t8 vss vss vdd vdd tn8 sky130_fd_sc_hd__inv_1
* Flop j serves the targets 4 to 7 taps after lt j. Its clock to output and the and2
* place the gate inside the low half that the tree output shows one tree latency after
* the target tap.
* Flops on lt1 to lt4 read counter 16 and the others counter 0, settled 10 taps after
* its clock. Only the flops on lt5 and lt6 see the target lap itself on counter 0.
xmatch0 t6 tn7 tn8 eqa vss vss vdd vdd match0 sky130_fd_sc_hd__and4_1
xmatch1 tn6 t7 tn8 eqb vss vss vdd vdd match1 sky130_fd_sc_hd__and4_1
xmatch2 t6 t7 tn8 eqb vss vss vdd vdd match2 sky130_fd_sc_hd__and4_1
xmatch3 tn6 tn7 t8 eqb vss vss vdd vdd match3 sky130_fd_sc_hd__and4_1
xmatch4 t6 tn7 t8 eqb vss vss vdd vdd match4 sky130_fd_sc_hd__and4_1
xmatch5 tn6 t7 t8 eqo vss vss vdd vdd match5 sky130_fd_sc_hd__and4_1
xmatch6 t6 t7 t8 eqo vss vss vdd vdd match6 sky130_fd_sc_hd__and4_1
xmatch7 tn6 tn7 tn8 eqa vss vss vdd vdd match7 sky130_fd_sc_hd__and4_1

* register the group one-hot with the target copy
xsumn6 sum6 vss vss vdd vdd sumn6 sky130_fd_sc_hd__inv_1
xsumn7 sum7 vss vss vdd vdd sumn7 sky130_fd_sc_hd__inv_1
xsumn8 sum8 vss vss vdd vdd sumn8 sky130_fd_sc_hd__inv_1
xgroupnext0 sumn6 sumn7 sumn8 vss vss vdd vdd groupnext0 sky130_fd_sc_hd__and3_1
xgroupnext1 sum6 sumn7 sumn8 vss vss vdd vdd groupnext1 sky130_fd_sc_hd__and3_1
xgroupnext2 sumn6 sum7 sumn8 vss vss vdd vdd groupnext2 sky130_fd_sc_hd__and3_1
xgroupnext3 sum6 sum7 sumn8 vss vss vdd vdd groupnext3 sky130_fd_sc_hd__and3_1
xgroupnext4 sumn6 sumn7 sum8 vss vss vdd vdd groupnext4 sky130_fd_sc_hd__and3_1
xgroupnext5 sum6 sumn7 sum8 vss vss vdd vdd groupnext5 sky130_fd_sc_hd__and3_1
xgroupnext6 sumn6 sum7 sum8 vss vss vdd vdd groupnext6 sky130_fd_sc_hd__and3_1
xgroupnext7 sum6 sum7 sum8 vss vss vdd vdd groupnext7 sky130_fd_sc_hd__and3_1
xgroup0 sclk groupnext0 vss vss vdd vdd group0 sky130_fd_sc_hd__dfxtp_1
xgroup1 sclk groupnext1 vss vss vdd vdd group1 sky130_fd_sc_hd__dfxtp_1
xgroup2 sclk groupnext2 vss vss vdd vdd group2 sky130_fd_sc_hd__dfxtp_1
xgroup3 sclk groupnext3 vss vss vdd vdd group3 sky130_fd_sc_hd__dfxtp_1
xgroup4 sclk groupnext4 vss vss vdd vdd group4 sky130_fd_sc_hd__dfxtp_1
xgroup5 sclk groupnext5 vss vss vdd vdd group5 sky130_fd_sc_hd__dfxtp_1
xgroup6 sclk groupnext6 vss vss vdd vdd group6 sky130_fd_sc_hd__dfxtp_1
xgroup7 sclk groupnext7 vss vss vdd vdd group7 sky130_fd_sc_hd__dfxtp_1

* clock only the gate flop of the registered group
* A group bit moves a clock to output after the sub-path clock, while the hold below
* already clears the gate flops and before the new match settles. A bit that rises
* while its lap tap is high therefore gives a clock edge that the reset overrides, and
* one that falls gives only a falling edge.
xgateclock0 lt0 group1 vss vss vdd vdd gateclock0 sky130_fd_sc_hd__and2_1
xgateclock1 lt1 group2 vss vss vdd vdd gateclock1 sky130_fd_sc_hd__and2_1
xgateclock2 lt2 group3 vss vss vdd vdd gateclock2 sky130_fd_sc_hd__and2_1
xgateclock3 lt3 group4 vss vss vdd vdd gateclock3 sky130_fd_sc_hd__and2_1
xgateclock4 lt4 group5 vss vss vdd vdd gateclock4 sky130_fd_sc_hd__and2_1
xgateclock5 lt5 group6 vss vss vdd vdd gateclock5 sky130_fd_sc_hd__and2_1
xgateclock6 lt6 group7 vss vss vdd vdd gateclock6 sky130_fd_sc_hd__and2_1
xgateclock7 lt7 group0 vss vss vdd vdd gateclock7 sky130_fd_sc_hd__and2_1

* gate flops
xgate0 gateclock0 match0 gateclear vss vss vdd vdd g0 sky130_fd_sc_hd__dfrtp_1
xgate1 gateclock1 match1 gateclear vss vss vdd vdd g1 sky130_fd_sc_hd__dfrtp_1
xgate2 gateclock2 match2 gateclear vss vss vdd vdd g2 sky130_fd_sc_hd__dfrtp_1
xgate3 gateclock3 match3 gateclear vss vss vdd vdd g3 sky130_fd_sc_hd__dfrtp_1
xgate4 gateclock4 match4 gateclear vss vss vdd vdd g4 sky130_fd_sc_hd__dfrtp_1
xgate5 gateclock5 match5 gateclear vss vss vdd vdd g5 sky130_fd_sc_hd__dfrtp_1
xgate6 gateclock6 match6 gateclear vss vss vdd vdd g6 sky130_fd_sc_hd__dfrtp_1
xgate7 gateclock7 match7 gateclear vss vss vdd vdd g7 sky130_fd_sc_hd__dfrtp_1

* settling replica
* A toggle flop on the sub-path clock and a copy of the deepest match input, five gates
* from t9 to a match, show when the match of the new target has settled.
xreplica sclk replican armed vss vss vdd vdd replica sky130_fd_sc_hd__dfrtp_1
xreplicainv replica vss vss vdd vdd replican sky130_fd_sc_hd__inv_1
xreplica1 replica vdd vss vss vdd vdd replica1 sky130_fd_sc_hd__and2_1 $ lowboth
xreplica2 replica1 vss vss vss vdd vdd replica2 sky130_fd_sc_hd__xor2_1 $ want1
xreplica3 replica2 vdd vss vss vdd vdd replica3 sky130_fd_sc_hd__xnor2_1 $ eqa1
xreplica4 replica3 vdd vdd vss vss vdd vdd replica4 sky130_fd_sc_hd__and3_1 $ eqa
xreplica5 replica4 vdd vdd vdd vss vss vdd vdd settled sky130_fd_sc_hd__and4_1 $ match
xseen other replica armed vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1
xfresh settled seen vss vss vdd vdd fresh sky130_fd_sc_hd__xnor2_1

* hold the gate flops from the sub-path's own edge until the match has settled
xholdgate sclk fresh vss vss vdd vdd holdn sky130_fd_sc_hd__nand2_1
xrelease holdn armed vss vss vdd vdd release sky130_fd_sc_hd__and2_1
xclear release vss vss vdd vdd gateclear sky130_fd_sc_hd__buf_2 $ eight reset inputs

* open the edge gate, and close it at the sub-path's own steered clock
* The hold clears the gate flops 0.65 to 0.90 ns after the steered clock at slow. On a
* falling path at CN 15 the other path's edge returns the enable before that, and a
* tree that reselects into a high tap fired a runt. The steered clock on B1 closes the
* gate one gate delay after it; it falls again only with the other path's edge, CN
* later, when the flops have long been cleared.
xgatelow g0 g1 g2 g3 vss vss vdd vdd gatel sky130_fd_sc_hd__nor4_1
xgatehigh g4 g5 g6 g7 vss vss vdd vdd gateh sky130_fd_sc_hd__nor4_1
xgateany gatel gateh sclk vss vss vdd vdd gate sky130_fd_sc_hd__a21oi_1 $ edge gate input and the arming buffer
* The gate flops' clock and2 delays the opening by about as much as the and2 of the gate
* with itself that it replaced, which centred the gate in the low half that the tree
* output shows.
xedge gate tree enable vss vss vdd vdd edgen sky130_fd_sc_hd__nand3_1 $ merge gate input

.ends

* Flying-adder path, written by tools/make_flying_adder.py

.subckt letfa_fa_path tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0_s0 lapa1_s0 lapa2_s0 lapb0_s0 lapb1_s0
+ lapb2_s0 lapa0_s1 lapa1_s1 lapa2_s1 lapb0_s1 lapb1_s1 lapb2_s1 inc0 inc1 inc2 inc3 inc4 inc5
+ inc6 inc7 inc8 inc9 inc10 inc11 run ldclk start clock other sel0 sel1 enable edge vdd vss

* path clock
xpclk clock ldclk start vss vss vdd vdd pclk sky130_fd_sc_hd__or3_4 $ clocks 24 flops and the adder's wire
* estimated wire load of the path clock
cwire_pclk pclk vss 10f

* local run
xrunbuf run vss vss vdd vdd runl sky130_fd_sc_hd__buf_2 $ twelve adder gates and two sub-paths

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
xadd a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 sum0 sum1 sum2
+ sum3 sum4 sum5 sum6 sum7 sum8 sum9 sum10 sum11 vdd vss letfa_adder12

* target register, one edge ahead of the sub-paths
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

* steer the edge to the sub-path that fired
* The selects move a clock to output after the own clock falls, so a steered clock has
* no glitch. The load pulses go to the first sub-path and the start pulse to the second.
xsclk0 clock sel0 ldclk vss vss vdd vdd sclk0 sky130_fd_sc_hd__a21o_2 $ 21 flop clocks and wire
xsclk1 clock sel1 start vss vss vdd vdd sclk1 sky130_fd_sc_hd__a21o_2 $ 21 flop clocks and wire
cwire_sclk0 sclk0 vss 8f
cwire_sclk1 sclk1 vss 8f

* arm the second sub-path when the first edge gate opens
* Its first target lies up to 3.5 CN ahead of the ring when the start pulse loads it,
* past 256 taps at fast, so its gate flops wait for the first sub-path's gate. The path
* clock came too late for the first gate flop clock at CN 16 at slow. The gate is tapped
* through a buf_1 because it is off the edge's timing path, whereas a load on edgen0
* would delay the first sub-path's edges against the second's.
xarmclock gate0 vss vss vdd vdd armclock sky130_fd_sc_hd__buf_1 $ keeps the gate light
xarmdummy gate1 vss vss vdd vdd armdummy sky130_fd_sc_hd__buf_1 $ same load on the second sub-path's gate
xbegun armclock vdd runl vss vss vdd vdd begun sky130_fd_sc_hd__dfrtp_1
xarmed1 begun runl vss vss vdd vdd armed1 sky130_fd_sc_hd__and2_1

* sub-path 0
xsub0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0
+ lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0_s0 lapa1_s0 lapa2_s0 lapb0_s0 lapb1_s0 lapb2_s0 sum4 sum5 sum6
+ sum7 sum8 sum9 sum10 sum11 sclk0 other runl enable gate0 edgen0 vdd vss letfa_fa_sub

* sub-path 1
xsub1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0
+ lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0_s1 lapa1_s1 lapa2_s1 lapb0_s1 lapb1_s1 lapb2_s1 sum4 sum5 sum6
+ sum7 sum8 sum9 sum10 sum11 sclk1 other armed1 enable gate1 edgen1 vdd vss letfa_fa_sub

* merge the two edges, each through the same stack position
xedge edgen0 edgen1 edge vdd vss letfa_edge_merge $ toggle mux input

.ends
