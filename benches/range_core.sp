* LETFA ring, taps and lap counters shared by the range decks

.include ../spice/letfa_ring.spice
.include ../spice/letfa_taps.spice
.include ../spice/letfa_tree32.spice

* supply
vsupply vdd 0 {vdd}

* ring released at once
vpd pd_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
rpd pd_source pd 1k

* ring and taps as in the loop deck
xring node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14
+ node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28
+ node29 node30 node31 pd vdd 0 letfa_ring
xtaps node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14
+ node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28
+ node29 node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 vdd 0 letfa_taps

* TDC as its tap loads, three StrongARM inputs (W 0.5 um) and wire on each tap
ctdc0 tap0 0 5f
ctdc1 tap1 0 5f
ctdc2 tap2 0 5f
ctdc3 tap3 0 5f
ctdc4 tap4 0 5f
ctdc5 tap5 0 5f
ctdc6 tap6 0 5f
ctdc7 tap7 0 5f
ctdc8 tap8 0 5f
ctdc9 tap9 0 5f
ctdc10 tap10 0 5f
ctdc11 tap11 0 5f
ctdc12 tap12 0 5f
ctdc13 tap13 0 5f
ctdc14 tap14 0 5f
ctdc15 tap15 0 5f
ctdc16 tap16 0 5f
ctdc17 tap17 0 5f
ctdc18 tap18 0 5f
ctdc19 tap19 0 5f
ctdc20 tap20 0 5f
ctdc21 tap21 0 5f
ctdc22 tap22 0 5f
ctdc23 tap23 0 5f
ctdc24 tap24 0 5f
ctdc25 tap25 0 5f
ctdc26 tap26 0 5f
ctdc27 tap27 0 5f
ctdc28 tap28 0 5f
ctdc29 tap29 0 5f
ctdc30 tap30 0 5f
ctdc31 tap31 0 5f

* Gray lap counters on lt0 and lt4 as the TDC builds them, reset until the ring runs
vrstb rstb_source 0 pwl(0 0 0.48n 0 0.52n {vdd})
rrstb rstb_source rstb 200
xcount_reset rstb 0 0 vdd vdd rstbl sky130_fd_sc_hd__buf_2
xc_n0 b0 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1
xc_c1 b0 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xc_h1 b1 c1 0 0 vdd vdd c2 n1 sky130_fd_sc_hd__ha_1
xc_h2 b2 c2 0 0 vdd vdd c3 n2 sky130_fd_sc_hd__ha_1
xc_h3 b3 c3 0 0 vdd vdd c4 n3 sky130_fd_sc_hd__ha_1
xc_h4 b4 c4 0 0 vdd vdd c5 n4 sky130_fd_sc_hd__ha_1
xc_h5 b5 c5 0 0 vdd vdd c6 n5 sky130_fd_sc_hd__ha_1
xc_b0 lt0 n0 rstbl 0 0 vdd vdd b0 sky130_fd_sc_hd__dfrtp_1
xc_b1 lt0 n1 rstbl 0 0 vdd vdd b1 sky130_fd_sc_hd__dfrtp_1
xc_b2 lt0 n2 rstbl 0 0 vdd vdd b2 sky130_fd_sc_hd__dfrtp_1
xc_b3 lt0 n3 rstbl 0 0 vdd vdd b3 sky130_fd_sc_hd__dfrtp_1
xc_b4 lt0 n4 rstbl 0 0 vdd vdd b4 sky130_fd_sc_hd__dfrtp_1
xc_b5 lt0 n5 rstbl 0 0 vdd vdd b5 sky130_fd_sc_hd__dfrtp_1
xc_x0 n0 n1 0 0 vdd vdd d0 sky130_fd_sc_hd__xor2_1
xc_x1 n1 n2 0 0 vdd vdd d1 sky130_fd_sc_hd__xor2_1
xc_x2 n2 n3 0 0 vdd vdd d2 sky130_fd_sc_hd__xor2_1
xc_x3 n3 n4 0 0 vdd vdd d3 sky130_fd_sc_hd__xor2_1
xc_x4 n4 n5 0 0 vdd vdd d4 sky130_fd_sc_hd__xor2_1
xc_x5 n5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_1
xc_g0 lt0 d0 rstbl 0 0 vdd vdd cnt0_0 sky130_fd_sc_hd__dfrtp_2
xc_g1 lt0 d1 rstbl 0 0 vdd vdd cnt0_1 sky130_fd_sc_hd__dfrtp_2
xc_g2 lt0 d2 rstbl 0 0 vdd vdd cnt0_2 sky130_fd_sc_hd__dfrtp_2
xc_g3 lt0 d3 rstbl 0 0 vdd vdd cnt0_3 sky130_fd_sc_hd__dfrtp_2
xc_g4 lt0 d4 rstbl 0 0 vdd vdd cnt0_4 sky130_fd_sc_hd__dfrtp_2
xc_g5 lt0 d5 rstbl 0 0 vdd vdd cnt0_5 sky130_fd_sc_hd__dfrtp_2
xc_s0 lt4 cnt0_0 rstbl 0 0 vdd vdd cnt16_0 sky130_fd_sc_hd__dfrtp_2
xc_s1 lt4 cnt0_1 rstbl 0 0 vdd vdd cnt16_1 sky130_fd_sc_hd__dfrtp_2
xc_s2 lt4 cnt0_2 rstbl 0 0 vdd vdd cnt16_2 sky130_fd_sc_hd__dfrtp_2
xc_s3 lt4 cnt0_3 rstbl 0 0 vdd vdd cnt16_3 sky130_fd_sc_hd__dfrtp_2
xc_s4 lt4 cnt0_4 rstbl 0 0 vdd vdd cnt16_4 sky130_fd_sc_hd__dfrtp_2
xc_s5 lt4 cnt0_5 rstbl 0 0 vdd vdd cnt16_5 sky130_fd_sc_hd__dfrtp_2

* lap registers of the TDC on the counters
ccnt0_0 cnt0_0 0 2f
ccnt0_1 cnt0_1 0 2f
ccnt0_2 cnt0_2 0 2f
ccnt0_3 cnt0_3 0 2f
ccnt0_4 cnt0_4 0 2f
ccnt0_5 cnt0_5 0 2f
ccnt16_0 cnt16_0 0 2f
ccnt16_1 cnt16_1 0 2f
ccnt16_2 cnt16_2 0 2f
ccnt16_3 cnt16_3 0 2f
ccnt16_4 cnt16_4 0 2f
ccnt16_5 cnt16_5 0 2f

* quadrature pair as its tap loads: its trees, flop clocks and lap logic
xtreeqb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treeqb vdd 0 letfa_tree32
ctreeqb treeqb 0 5f
xtreeqa tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treeqa vdd 0 letfa_tree32
ctreeqa treeqa 0 5f
clt0 lt0 0 6f
clt1 lt1 0 6f
clt2 lt2 0 6f
clt3 lt3 0 6f
clt4 lt4 0 6f
clt5 lt5 0 6f
clt6 lt6 0 6f
clt7 lt7 0 6f
cq0_0 cnt0_0 0 4f
cq0_1 cnt0_1 0 4f
cq0_2 cnt0_2 0 4f
cq0_3 cnt0_3 0 4f
cq0_4 cnt0_4 0 4f
cq0_5 cnt0_5 0 4f
cq16_0 cnt16_0 0 4f
cq16_1 cnt16_1 0 4f
cq16_2 cnt16_2 0 4f
cq16_3 cnt16_3 0 4f
cq16_4 cnt16_4 0 4f
cq16_5 cnt16_5 0 4f
