* 32:1 transmission-gate tree, written by tools/make_flying_adder.py

.subckt letfa_tree32 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 s0 s1 s2 s3 s4 out vdd vss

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
xm0_0 tap0 tap1 sel0 selb0 l0_0 vdd vss letfa_tgmux2
xm0_1 tap2 tap3 sel0 selb0 l0_1 vdd vss letfa_tgmux2
xm0_2 tap4 tap5 sel0 selb0 l0_2 vdd vss letfa_tgmux2
xm0_3 tap6 tap7 sel0 selb0 l0_3 vdd vss letfa_tgmux2
xm0_4 tap8 tap9 sel0 selb0 l0_4 vdd vss letfa_tgmux2
xm0_5 tap10 tap11 sel0 selb0 l0_5 vdd vss letfa_tgmux2
xm0_6 tap12 tap13 sel0 selb0 l0_6 vdd vss letfa_tgmux2
xm0_7 tap14 tap15 sel0 selb0 l0_7 vdd vss letfa_tgmux2
xm0_8 tap16 tap17 sel0 selb0 l0_8 vdd vss letfa_tgmux2
xm0_9 tap18 tap19 sel0 selb0 l0_9 vdd vss letfa_tgmux2
xm0_10 tap20 tap21 sel0 selb0 l0_10 vdd vss letfa_tgmux2
xm0_11 tap22 tap23 sel0 selb0 l0_11 vdd vss letfa_tgmux2
xm0_12 tap24 tap25 sel0 selb0 l0_12 vdd vss letfa_tgmux2
xm0_13 tap26 tap27 sel0 selb0 l0_13 vdd vss letfa_tgmux2
xm0_14 tap28 tap29 sel0 selb0 l0_14 vdd vss letfa_tgmux2
xm0_15 tap30 tap31 sel0 selb0 l0_15 vdd vss letfa_tgmux2

* level 1
xm1_0 l0_0 l0_1 sel1 selb1 l1_0 vdd vss letfa_tgmux2
xm1_1 l0_2 l0_3 sel1 selb1 l1_1 vdd vss letfa_tgmux2
xm1_2 l0_4 l0_5 sel1 selb1 l1_2 vdd vss letfa_tgmux2
xm1_3 l0_6 l0_7 sel1 selb1 l1_3 vdd vss letfa_tgmux2
xm1_4 l0_8 l0_9 sel1 selb1 l1_4 vdd vss letfa_tgmux2
xm1_5 l0_10 l0_11 sel1 selb1 l1_5 vdd vss letfa_tgmux2
xm1_6 l0_12 l0_13 sel1 selb1 l1_6 vdd vss letfa_tgmux2
xm1_7 l0_14 l0_15 sel1 selb1 l1_7 vdd vss letfa_tgmux2

* level 2
xm2_0 l1_0 l1_1 sel2 selb2 l2_0 vdd vss letfa_tgmux2
xm2_1 l1_2 l1_3 sel2 selb2 l2_1 vdd vss letfa_tgmux2
xm2_2 l1_4 l1_5 sel2 selb2 l2_2 vdd vss letfa_tgmux2
xm2_3 l1_6 l1_7 sel2 selb2 l2_3 vdd vss letfa_tgmux2

* restore after three levels
* Five transmission gates in series give a 0.7 ns rise, so the tree is split here.
xrestore0 l2_0 vss vss vdd vdd r0 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore1 l2_1 vss vss vdd vdd r1 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore2 l2_2 vss vss vdd vdd r2 sky130_fd_sc_hd__inv_1 $ one mux input
xrestore3 l2_3 vss vss vdd vdd r3 sky130_fd_sc_hd__inv_1 $ one mux input

* level 3
xm3_0 r0 r1 sel3 selb3 l3_0 vdd vss letfa_tgmux2
xm3_1 r2 r3 sel3 selb3 l3_1 vdd vss letfa_tgmux2

* level 4
xm4_0 l3_0 l3_1 sel4 selb4 mid vdd vss letfa_tgmux2

* restore the edge
xrestore mid vss vss vdd vdd out sky130_fd_sc_hd__inv_2 $ edge gate input and wire

.ends
