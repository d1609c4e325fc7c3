* Gated 32:1 tree and its select predecode, written by tools/make_flying_adder.py

.subckt letfa_predecode sum4 sum5 sum6 sum7 sum8 clock row0 row1 row2 row3 col0 col1 col2 col3
+ col4 col5 col6 col7 vdd vss

* invert the next select
xsumn4 sum4 vss vss vdd vdd sumn4 sky130_fd_sc_hd__inv_1 $ four decode inputs
xsumn5 sum5 vss vss vdd vdd sumn5 sky130_fd_sc_hd__inv_1 $ four decode inputs
xsumn6 sum6 vss vss vdd vdd sumn6 sky130_fd_sc_hd__inv_1 $ four decode inputs
xsumn7 sum7 vss vss vdd vdd sumn7 sky130_fd_sc_hd__inv_1 $ two decode inputs
xsumn8 sum8 vss vss vdd vdd sumn8 sky130_fd_sc_hd__inv_1 $ two decode inputs

* decode columns from select bits 0 to 2 and rows from bits 3 and 4
xcolnext0 sumn4 sumn5 sumn6 vss vss vdd vdd colnext0 sky130_fd_sc_hd__and3_1
xcolnext1 sum4 sumn5 sumn6 vss vss vdd vdd colnext1 sky130_fd_sc_hd__and3_1
xcolnext2 sumn4 sum5 sumn6 vss vss vdd vdd colnext2 sky130_fd_sc_hd__and3_1
xcolnext3 sum4 sum5 sumn6 vss vss vdd vdd colnext3 sky130_fd_sc_hd__and3_1
xcolnext4 sumn4 sumn5 sum6 vss vss vdd vdd colnext4 sky130_fd_sc_hd__and3_1
xcolnext5 sum4 sumn5 sum6 vss vss vdd vdd colnext5 sky130_fd_sc_hd__and3_1
xcolnext6 sumn4 sum5 sum6 vss vss vdd vdd colnext6 sky130_fd_sc_hd__and3_1
xcolnext7 sum4 sum5 sum6 vss vss vdd vdd colnext7 sky130_fd_sc_hd__and3_1
xrownext0 sumn7 sumn8 vss vss vdd vdd rownext0 sky130_fd_sc_hd__and2_1
xrownext1 sum7 sumn8 vss vss vdd vdd rownext1 sky130_fd_sc_hd__and2_1
xrownext2 sumn7 sum8 vss vss vdd vdd rownext2 sky130_fd_sc_hd__and2_1
xrownext3 sum7 sum8 vss vss vdd vdd rownext3 sky130_fd_sc_hd__and2_1

* register with the target
* These flops take the same path clock edge as the target bits that feed the
* transmission gates, so the gated input and the gate selects change together.
xcol0 clock colnext0 vss vss vdd vdd col0 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol1 clock colnext1 vss vss vdd vdd col1 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol2 clock colnext2 vss vss vdd vdd col2 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol3 clock colnext3 vss vss vdd vdd col3 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol4 clock colnext4 vss vss vdd vdd col4 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol5 clock colnext5 vss vss vdd vdd col5 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol6 clock colnext6 vss vss vdd vdd col6 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xcol7 clock colnext7 vss vss vdd vdd col7 sky130_fd_sc_hd__dfxtp_1 $ four NAND3 pins and wire
xrow0 clock rownext0 vss vss vdd vdd row0 sky130_fd_sc_hd__dfxtp_1 $ eight NAND3 pins and wire
xrow1 clock rownext1 vss vss vdd vdd row1 sky130_fd_sc_hd__dfxtp_1 $ eight NAND3 pins and wire
xrow2 clock rownext2 vss vss vdd vdd row2 sky130_fd_sc_hd__dfxtp_1 $ eight NAND3 pins and wire
xrow3 clock rownext3 vss vss vdd vdd row3 sky130_fd_sc_hd__dfxtp_1 $ eight NAND3 pins and wire

.ends


* NAND3 as the kit cell nand3_1, pins in its order, with narrower tap transistors
* While the row and column are high, the tap NMOS's drain sits near the supply before
* the tap rises and is pulled down during the edge, so the selected gate draws more charge
* from its tap. A narrow tap NMOS draws less and pulls the drain down later, after the tap
* has crossed mid-supply. As the tap falls, the selected gate's low output likewise
* changes the tap PMOS's charge, which a narrower PMOS reduces.
.subckt letfa_tapnand3 A B C VGND VNB VPB VPWR Y
xpa VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ as the kit cell
xpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ as the kit cell
xpc VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 $ narrower than the kit cell, less select-dependent charge as the tap falls
xna a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as the kit cell
xnb a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as the kit cell
xnc VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ smallest width, least select-dependent charge on the tap
.ends


.subckt letfa_tree32 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 s0 s1 s2 s3 s4 row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 out vdd
+ vss

* gate the taps
* Input k takes tap k + 16, so the inversion puts its edges at tap k. Every tap sees one
* NAND3 pin whatever is selected, and only the selected input switches. The tap goes on C,
* next to ground. On A or B the selected pin loaded its tap visibly more than the others.
xgate0 row0 col0 tap16 vss vss vdd vdd in0 letfa_tapnand3
xgate1 row0 col1 tap17 vss vss vdd vdd in1 letfa_tapnand3
xgate2 row0 col2 tap18 vss vss vdd vdd in2 letfa_tapnand3
xgate3 row0 col3 tap19 vss vss vdd vdd in3 letfa_tapnand3
xgate4 row0 col4 tap20 vss vss vdd vdd in4 letfa_tapnand3
xgate5 row0 col5 tap21 vss vss vdd vdd in5 letfa_tapnand3
xgate6 row0 col6 tap22 vss vss vdd vdd in6 letfa_tapnand3
xgate7 row0 col7 tap23 vss vss vdd vdd in7 letfa_tapnand3
xgate8 row1 col0 tap24 vss vss vdd vdd in8 letfa_tapnand3
xgate9 row1 col1 tap25 vss vss vdd vdd in9 letfa_tapnand3
xgate10 row1 col2 tap26 vss vss vdd vdd in10 letfa_tapnand3
xgate11 row1 col3 tap27 vss vss vdd vdd in11 letfa_tapnand3
xgate12 row1 col4 tap28 vss vss vdd vdd in12 letfa_tapnand3
xgate13 row1 col5 tap29 vss vss vdd vdd in13 letfa_tapnand3
xgate14 row1 col6 tap30 vss vss vdd vdd in14 letfa_tapnand3
xgate15 row1 col7 tap31 vss vss vdd vdd in15 letfa_tapnand3
xgate16 row2 col0 tap0 vss vss vdd vdd in16 letfa_tapnand3
xgate17 row2 col1 tap1 vss vss vdd vdd in17 letfa_tapnand3
xgate18 row2 col2 tap2 vss vss vdd vdd in18 letfa_tapnand3
xgate19 row2 col3 tap3 vss vss vdd vdd in19 letfa_tapnand3
xgate20 row2 col4 tap4 vss vss vdd vdd in20 letfa_tapnand3
xgate21 row2 col5 tap5 vss vss vdd vdd in21 letfa_tapnand3
xgate22 row2 col6 tap6 vss vss vdd vdd in22 letfa_tapnand3
xgate23 row2 col7 tap7 vss vss vdd vdd in23 letfa_tapnand3
xgate24 row3 col0 tap8 vss vss vdd vdd in24 letfa_tapnand3
xgate25 row3 col1 tap9 vss vss vdd vdd in25 letfa_tapnand3
xgate26 row3 col2 tap10 vss vss vdd vdd in26 letfa_tapnand3
xgate27 row3 col3 tap11 vss vss vdd vdd in27 letfa_tapnand3
xgate28 row3 col4 tap12 vss vss vdd vdd in28 letfa_tapnand3
xgate29 row3 col5 tap13 vss vss vdd vdd in29 letfa_tapnand3
xgate30 row3 col6 tap14 vss vss vdd vdd in30 letfa_tapnand3
xgate31 row3 col7 tap15 vss vss vdd vdd in31 letfa_tapnand3

* estimated wire loads of the predecode lines
cwire_row0 row0 vss 4f
cwire_row1 row1 vss 4f
cwire_row2 row2 vss 4f
cwire_row3 row3 vss 4f
cwire_col0 col0 vss 3f
cwire_col1 col1 vss 3f
cwire_col2 col2 vss 3f
cwire_col3 col3 vss 3f
cwire_col4 col4 vss 3f
cwire_col5 col5 vss 3f
cwire_col6 col6 vss 3f
cwire_col7 col7 vss 3f

* buffer the selects
xisolate0 s0 vss vss vdd vdd sn0 sky130_fd_sc_hd__inv_1 $ keeps the register output light
xsel0 sn0 vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_4 $ 16 muxes
xselb0 sel0 vss vss vdd vdd selb0 sky130_fd_sc_hd__inv_4 $ 16 muxes
xisolate1 s1 vss vss vdd vdd sn1 sky130_fd_sc_hd__inv_1 $ keeps the register output light
xsel1 sn1 vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_2 $ 8 muxes
xselb1 sel1 vss vss vdd vdd selb1 sky130_fd_sc_hd__inv_2 $ 8 muxes
xisolate2 s2 vss vss vdd vdd sn2 sky130_fd_sc_hd__inv_1 $ keeps the register output light
xsel2 sn2 vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_2 $ 4 muxes
xselb2 sel2 vss vss vdd vdd selb2 sky130_fd_sc_hd__inv_2 $ 4 muxes
xisolate3 s3 vss vss vdd vdd sn3 sky130_fd_sc_hd__inv_1 $ keeps the register output light
xsel3 sn3 vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1 $ 2 muxes
xselb3 sel3 vss vss vdd vdd selb3 sky130_fd_sc_hd__inv_1 $ 2 muxes
xisolate4 s4 vss vss vdd vdd sn4 sky130_fd_sc_hd__inv_1 $ keeps the register output light
xsel4 sn4 vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1 $ one mux
xselb4 sel4 vss vss vdd vdd selb4 sky130_fd_sc_hd__inv_1 $ one mux
* estimated wire load of the widest select pair
cwire_sel0 sel0 vss 6f
cwire_selb0 selb0 vss 6f

* level 0
xm0_0 in0 in1 sel0 selb0 l0_0 vdd vss letfa_tgmux2
xm0_1 in2 in3 sel0 selb0 l0_1 vdd vss letfa_tgmux2
xm0_2 in4 in5 sel0 selb0 l0_2 vdd vss letfa_tgmux2
xm0_3 in6 in7 sel0 selb0 l0_3 vdd vss letfa_tgmux2
xm0_4 in8 in9 sel0 selb0 l0_4 vdd vss letfa_tgmux2
xm0_5 in10 in11 sel0 selb0 l0_5 vdd vss letfa_tgmux2
xm0_6 in12 in13 sel0 selb0 l0_6 vdd vss letfa_tgmux2
xm0_7 in14 in15 sel0 selb0 l0_7 vdd vss letfa_tgmux2
xm0_8 in16 in17 sel0 selb0 l0_8 vdd vss letfa_tgmux2
xm0_9 in18 in19 sel0 selb0 l0_9 vdd vss letfa_tgmux2
xm0_10 in20 in21 sel0 selb0 l0_10 vdd vss letfa_tgmux2
xm0_11 in22 in23 sel0 selb0 l0_11 vdd vss letfa_tgmux2
xm0_12 in24 in25 sel0 selb0 l0_12 vdd vss letfa_tgmux2
xm0_13 in26 in27 sel0 selb0 l0_13 vdd vss letfa_tgmux2
xm0_14 in28 in29 sel0 selb0 l0_14 vdd vss letfa_tgmux2
xm0_15 in30 in31 sel0 selb0 l0_15 vdd vss letfa_tgmux2

* level 1
xm1_0 l0_0 l0_1 sel1 selb1 l1_0 vdd vss letfa_tgmux2
xm1_1 l0_2 l0_3 sel1 selb1 l1_1 vdd vss letfa_tgmux2
xm1_2 l0_4 l0_5 sel1 selb1 l1_2 vdd vss letfa_tgmux2
xm1_3 l0_6 l0_7 sel1 selb1 l1_3 vdd vss letfa_tgmux2
xm1_4 l0_8 l0_9 sel1 selb1 l1_4 vdd vss letfa_tgmux2
xm1_5 l0_10 l0_11 sel1 selb1 l1_5 vdd vss letfa_tgmux2
xm1_6 l0_12 l0_13 sel1 selb1 l1_6 vdd vss letfa_tgmux2
xm1_7 l0_14 l0_15 sel1 selb1 l1_7 vdd vss letfa_tgmux2

* restore after two levels
* The gates are weaker than the tap buffers, so they drive two levels and the
* restoring inverters three.
xrestore0 l1_0 vss vss vdd vdd r0 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore1 l1_1 vss vss vdd vdd r1 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore2 l1_2 vss vss vdd vdd r2 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore3 l1_3 vss vss vdd vdd r3 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore4 l1_4 vss vss vdd vdd r4 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore5 l1_5 vss vss vdd vdd r5 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore6 l1_6 vss vss vdd vdd r6 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore7 l1_7 vss vss vdd vdd r7 sky130_fd_sc_hd__inv_1 $ one mux input

* level 2
xm2_0 r0 r1 sel2 selb2 l2_0 vdd vss letfa_tgmux2
xm2_1 r2 r3 sel2 selb2 l2_1 vdd vss letfa_tgmux2
xm2_2 r4 r5 sel2 selb2 l2_2 vdd vss letfa_tgmux2
xm2_3 r6 r7 sel2 selb2 l2_3 vdd vss letfa_tgmux2

* level 3
xm3_0 l2_0 l2_1 sel3 selb3 l3_0 vdd vss letfa_tgmux2
xm3_1 l2_2 l2_3 sel3 selb3 l3_1 vdd vss letfa_tgmux2

* level 4
xm4_0 l3_0 l3_1 sel4 selb4 mid vdd vss letfa_tgmux2

* restore the edge
xrestore mid vss vss vdd vdd out sky130_fd_sc_hd__inv_2 $ edge gate input and wire

.ends
