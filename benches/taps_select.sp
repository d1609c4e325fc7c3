LETFA tap positions under every select of the gated trees
.include build/header_tt.spice
.include build/xschem/letfa_delay.spice
.include build/xschem/letfa_tapbuf.spice
.include build/xschem/letfa_saff.spice
.include build/xschem/letfa_tgmux2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_ring.spice
.include spice/letfa_taps.spice
.include spice/letfa_tdc.spice
.include spice/letfa_tree32.spice

* select timing
* Select s holds from tstart + s*hold for one hold. Before tstart no row or column is high.
.param tstart=10n hold=7n edge=100p

* supplies
* The trees have their own source, so that their power excludes the ring, taps and TDC.
Vring vdd_ring 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vtree vdd_tree 0 {vdd}
Vload vdd_load 0 {vdd}

* power-down released at 1 ns through 50 ohm
Vpd src_pd 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
Rpd src_pd pd 50

* ring and tap buffers
xring node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13
+ node14 node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26
+ node27 node28 node29 node30 node31 pd vdd_ring 0 letfa_ring
xtaps node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13
+ node14 node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26
+ node27 node28 node29 node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27
+ tap28 tap29 tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 vdd_ring 0 letfa_taps

* lap-logic loads, three buffer inputs of the lap selectors (two where the counters clock)
xlapload0_0 lt0 lapload0_0 vdd_load 0 letfa_tapbuf
xlapload0_1 lt0 lapload0_1 vdd_load 0 letfa_tapbuf
xlapload1_0 lt1 lapload1_0 vdd_load 0 letfa_tapbuf
xlapload1_1 lt1 lapload1_1 vdd_load 0 letfa_tapbuf
xlapload1_2 lt1 lapload1_2 vdd_load 0 letfa_tapbuf
xlapload2_0 lt2 lapload2_0 vdd_load 0 letfa_tapbuf
xlapload2_1 lt2 lapload2_1 vdd_load 0 letfa_tapbuf
xlapload2_2 lt2 lapload2_2 vdd_load 0 letfa_tapbuf
xlapload3_0 lt3 lapload3_0 vdd_load 0 letfa_tapbuf
xlapload3_1 lt3 lapload3_1 vdd_load 0 letfa_tapbuf
xlapload3_2 lt3 lapload3_2 vdd_load 0 letfa_tapbuf
xlapload4_0 lt4 lapload4_0 vdd_load 0 letfa_tapbuf
xlapload4_1 lt4 lapload4_1 vdd_load 0 letfa_tapbuf
xlapload5_0 lt5 lapload5_0 vdd_load 0 letfa_tapbuf
xlapload5_1 lt5 lapload5_1 vdd_load 0 letfa_tapbuf
xlapload5_2 lt5 lapload5_2 vdd_load 0 letfa_tapbuf
xlapload6_0 lt6 lapload6_0 vdd_load 0 letfa_tapbuf
xlapload6_1 lt6 lapload6_1 vdd_load 0 letfa_tapbuf
xlapload6_2 lt6 lapload6_2 vdd_load 0 letfa_tapbuf
xlapload7_0 lt7 lapload7_0 vdd_load 0 letfa_tapbuf
xlapload7_1 lt7 lapload7_1 vdd_load 0 letfa_tapbuf
xlapload7_2 lt7 lapload7_2 vdd_load 0 letfa_tapbuf

* TDC as the taps' third load
* The reference is held low, so the flops stay in reset and no kickback lands on a tap.
Vref src_ref 0 0
Rref src_ref ref_int 50
Xtdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0
+ lt4 ref_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25
+ code26 code27 code28 code29 code30 code31 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0
+ cnt16_1 cnt16_2 cnt16_3 cnt16_4 cnt16_5 lap0_0 lap0_1 lap0_2 lap0_3 lap0_4 lap0_5 lap16_0
+ lap16_1 lap16_2 lap16_3 lap16_4 lap16_5 vdd_tdc 0 letfa_tdc
* counters into the lap selectors, one gate and 10 fF of wire each
Xload_cnt0_0 cnt0_0 0 0 vdd_load vdd_load load_cnt0_0 sky130_fd_sc_hd__inv_1
Cwire_cnt0_0 cnt0_0 0 10f
Xload_cnt0_1 cnt0_1 0 0 vdd_load vdd_load load_cnt0_1 sky130_fd_sc_hd__inv_1
Cwire_cnt0_1 cnt0_1 0 10f
Xload_cnt0_2 cnt0_2 0 0 vdd_load vdd_load load_cnt0_2 sky130_fd_sc_hd__inv_1
Cwire_cnt0_2 cnt0_2 0 10f
Xload_cnt0_3 cnt0_3 0 0 vdd_load vdd_load load_cnt0_3 sky130_fd_sc_hd__inv_1
Cwire_cnt0_3 cnt0_3 0 10f
Xload_cnt0_4 cnt0_4 0 0 vdd_load vdd_load load_cnt0_4 sky130_fd_sc_hd__inv_1
Cwire_cnt0_4 cnt0_4 0 10f
Xload_cnt0_5 cnt0_5 0 0 vdd_load vdd_load load_cnt0_5 sky130_fd_sc_hd__inv_1
Cwire_cnt0_5 cnt0_5 0 10f
Xload_cnt16_0 cnt16_0 0 0 vdd_load vdd_load load_cnt16_0 sky130_fd_sc_hd__inv_1
Cwire_cnt16_0 cnt16_0 0 10f
Xload_cnt16_1 cnt16_1 0 0 vdd_load vdd_load load_cnt16_1 sky130_fd_sc_hd__inv_1
Cwire_cnt16_1 cnt16_1 0 10f
Xload_cnt16_2 cnt16_2 0 0 vdd_load vdd_load load_cnt16_2 sky130_fd_sc_hd__inv_1
Cwire_cnt16_2 cnt16_2 0 10f
Xload_cnt16_3 cnt16_3 0 0 vdd_load vdd_load load_cnt16_3 sky130_fd_sc_hd__inv_1
Cwire_cnt16_3 cnt16_3 0 10f
Xload_cnt16_4 cnt16_4 0 0 vdd_load vdd_load load_cnt16_4 sky130_fd_sc_hd__inv_1
Cwire_cnt16_4 cnt16_4 0 10f
Xload_cnt16_5 cnt16_5 0 0 vdd_load vdd_load load_cnt16_5 sky130_fd_sc_hd__inv_1
Cwire_cnt16_5 cnt16_5 0 10f

* select lines, stepped through selects 0 to 31
* Columns decode select bits 0 to 2 and rows bits 3 and 4, as the predecode does.
Vcol0 src_col0 0 PULSE(0 {vdd} {tstart+0*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol1 src_col1 0 PULSE(0 {vdd} {tstart+1*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol2 src_col2 0 PULSE(0 {vdd} {tstart+2*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol3 src_col3 0 PULSE(0 {vdd} {tstart+3*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol4 src_col4 0 PULSE(0 {vdd} {tstart+4*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol5 src_col5 0 PULSE(0 {vdd} {tstart+5*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol6 src_col6 0 PULSE(0 {vdd} {tstart+6*hold} {edge} {edge} {hold-edge} {8*hold})
Vcol7 src_col7 0 PULSE(0 {vdd} {tstart+7*hold} {edge} {edge} {hold-edge} {8*hold})
Vrow0 src_row0 0 PULSE(0 {vdd} {tstart+0*hold} {edge} {edge} {8*hold-edge} {32*hold})
Vrow1 src_row1 0 PULSE(0 {vdd} {tstart+8*hold} {edge} {edge} {8*hold-edge} {32*hold})
Vrow2 src_row2 0 PULSE(0 {vdd} {tstart+16*hold} {edge} {edge} {8*hold-edge} {32*hold})
Vrow3 src_row3 0 PULSE(0 {vdd} {tstart+24*hold} {edge} {edge} {8*hold-edge} {32*hold})
Vs0 src_s0 0 PULSE(0 {vdd} {tstart+1*hold} {edge} {edge} {1*hold-edge} {2*hold})
Vs1 src_s1 0 PULSE(0 {vdd} {tstart+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vs2 src_s2 0 PULSE(0 {vdd} {tstart+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vs3 src_s3 0 PULSE(0 {vdd} {tstart+8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vs4 src_s4 0 PULSE(0 {vdd} {tstart+16*hold} {edge} {edge} {16*hold-edge} {32*hold})

* eight trees, two a path, each fed through 2 kohm like a register output and loaded by
* its edge gate as in the sub-path (gate and enable held high, so the gate follows the tree)
Rs0_b0 src_s0 s0_b0 2k
Rs1_b0 src_s1 s1_b0 2k
Rs2_b0 src_s2 s2_b0 2k
Rs3_b0 src_s3 s3_b0 2k
Rs4_b0 src_s4 s4_b0 2k
Rrow0_b0 src_row0 row0_b0 2k
Rrow1_b0 src_row1 row1_b0 2k
Rrow2_b0 src_row2 row2_b0 2k
Rrow3_b0 src_row3 row3_b0 2k
Rcol0_b0 src_col0 col0_b0 2k
Rcol1_b0 src_col1 col1_b0 2k
Rcol2_b0 src_col2 col2_b0 2k
Rcol3_b0 src_col3 col3_b0 2k
Rcol4_b0 src_col4 col4_b0 2k
Rcol5_b0 src_col5 col5_b0 2k
Rcol6_b0 src_col6 col6_b0 2k
Rcol7_b0 src_col7 col7_b0 2k
xtreeb0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_b0
+ s1_b0 s2_b0 s3_b0 s4_b0 row0_b0 row1_b0 row2_b0 row3_b0 col0_b0 col1_b0 col2_b0 col3_b0 col4_b0
+ col5_b0 col6_b0 col7_b0 treeb0 vdd_tree 0 letfa_tree32
xedgeb0 vdd_load treeb0 vdd_load 0 0 vdd_load vdd_load edgeb0 sky130_fd_sc_hd__nand3_1

Rs0_b1 src_s0 s0_b1 2k
Rs1_b1 src_s1 s1_b1 2k
Rs2_b1 src_s2 s2_b1 2k
Rs3_b1 src_s3 s3_b1 2k
Rs4_b1 src_s4 s4_b1 2k
Rrow0_b1 src_row0 row0_b1 2k
Rrow1_b1 src_row1 row1_b1 2k
Rrow2_b1 src_row2 row2_b1 2k
Rrow3_b1 src_row3 row3_b1 2k
Rcol0_b1 src_col0 col0_b1 2k
Rcol1_b1 src_col1 col1_b1 2k
Rcol2_b1 src_col2 col2_b1 2k
Rcol3_b1 src_col3 col3_b1 2k
Rcol4_b1 src_col4 col4_b1 2k
Rcol5_b1 src_col5 col5_b1 2k
Rcol6_b1 src_col6 col6_b1 2k
Rcol7_b1 src_col7 col7_b1 2k
xtreeb1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_b1
+ s1_b1 s2_b1 s3_b1 s4_b1 row0_b1 row1_b1 row2_b1 row3_b1 col0_b1 col1_b1 col2_b1 col3_b1 col4_b1
+ col5_b1 col6_b1 col7_b1 treeb1 vdd_tree 0 letfa_tree32
xedgeb1 vdd_load treeb1 vdd_load 0 0 vdd_load vdd_load edgeb1 sky130_fd_sc_hd__nand3_1

Rs0_a0 src_s0 s0_a0 2k
Rs1_a0 src_s1 s1_a0 2k
Rs2_a0 src_s2 s2_a0 2k
Rs3_a0 src_s3 s3_a0 2k
Rs4_a0 src_s4 s4_a0 2k
Rrow0_a0 src_row0 row0_a0 2k
Rrow1_a0 src_row1 row1_a0 2k
Rrow2_a0 src_row2 row2_a0 2k
Rrow3_a0 src_row3 row3_a0 2k
Rcol0_a0 src_col0 col0_a0 2k
Rcol1_a0 src_col1 col1_a0 2k
Rcol2_a0 src_col2 col2_a0 2k
Rcol3_a0 src_col3 col3_a0 2k
Rcol4_a0 src_col4 col4_a0 2k
Rcol5_a0 src_col5 col5_a0 2k
Rcol6_a0 src_col6 col6_a0 2k
Rcol7_a0 src_col7 col7_a0 2k
xtreea0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_a0
+ s1_a0 s2_a0 s3_a0 s4_a0 row0_a0 row1_a0 row2_a0 row3_a0 col0_a0 col1_a0 col2_a0 col3_a0 col4_a0
+ col5_a0 col6_a0 col7_a0 treea0 vdd_tree 0 letfa_tree32
xedgea0 vdd_load treea0 vdd_load 0 0 vdd_load vdd_load edgea0 sky130_fd_sc_hd__nand3_1

Rs0_a1 src_s0 s0_a1 2k
Rs1_a1 src_s1 s1_a1 2k
Rs2_a1 src_s2 s2_a1 2k
Rs3_a1 src_s3 s3_a1 2k
Rs4_a1 src_s4 s4_a1 2k
Rrow0_a1 src_row0 row0_a1 2k
Rrow1_a1 src_row1 row1_a1 2k
Rrow2_a1 src_row2 row2_a1 2k
Rrow3_a1 src_row3 row3_a1 2k
Rcol0_a1 src_col0 col0_a1 2k
Rcol1_a1 src_col1 col1_a1 2k
Rcol2_a1 src_col2 col2_a1 2k
Rcol3_a1 src_col3 col3_a1 2k
Rcol4_a1 src_col4 col4_a1 2k
Rcol5_a1 src_col5 col5_a1 2k
Rcol6_a1 src_col6 col6_a1 2k
Rcol7_a1 src_col7 col7_a1 2k
xtreea1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_a1
+ s1_a1 s2_a1 s3_a1 s4_a1 row0_a1 row1_a1 row2_a1 row3_a1 col0_a1 col1_a1 col2_a1 col3_a1 col4_a1
+ col5_a1 col6_a1 col7_a1 treea1 vdd_tree 0 letfa_tree32
xedgea1 vdd_load treea1 vdd_load 0 0 vdd_load vdd_load edgea1 sky130_fd_sc_hd__nand3_1

Rs0_qb0 src_s0 s0_qb0 2k
Rs1_qb0 src_s1 s1_qb0 2k
Rs2_qb0 src_s2 s2_qb0 2k
Rs3_qb0 src_s3 s3_qb0 2k
Rs4_qb0 src_s4 s4_qb0 2k
Rrow0_qb0 src_row0 row0_qb0 2k
Rrow1_qb0 src_row1 row1_qb0 2k
Rrow2_qb0 src_row2 row2_qb0 2k
Rrow3_qb0 src_row3 row3_qb0 2k
Rcol0_qb0 src_col0 col0_qb0 2k
Rcol1_qb0 src_col1 col1_qb0 2k
Rcol2_qb0 src_col2 col2_qb0 2k
Rcol3_qb0 src_col3 col3_qb0 2k
Rcol4_qb0 src_col4 col4_qb0 2k
Rcol5_qb0 src_col5 col5_qb0 2k
Rcol6_qb0 src_col6 col6_qb0 2k
Rcol7_qb0 src_col7 col7_qb0 2k
xtreeqb0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_qb0
+ s1_qb0 s2_qb0 s3_qb0 s4_qb0 row0_qb0 row1_qb0 row2_qb0 row3_qb0 col0_qb0 col1_qb0 col2_qb0
+ col3_qb0 col4_qb0 col5_qb0 col6_qb0 col7_qb0 treeqb0 vdd_tree 0 letfa_tree32
xedgeqb0 vdd_load treeqb0 vdd_load 0 0 vdd_load vdd_load edgeqb0 sky130_fd_sc_hd__nand3_1

Rs0_qb1 src_s0 s0_qb1 2k
Rs1_qb1 src_s1 s1_qb1 2k
Rs2_qb1 src_s2 s2_qb1 2k
Rs3_qb1 src_s3 s3_qb1 2k
Rs4_qb1 src_s4 s4_qb1 2k
Rrow0_qb1 src_row0 row0_qb1 2k
Rrow1_qb1 src_row1 row1_qb1 2k
Rrow2_qb1 src_row2 row2_qb1 2k
Rrow3_qb1 src_row3 row3_qb1 2k
Rcol0_qb1 src_col0 col0_qb1 2k
Rcol1_qb1 src_col1 col1_qb1 2k
Rcol2_qb1 src_col2 col2_qb1 2k
Rcol3_qb1 src_col3 col3_qb1 2k
Rcol4_qb1 src_col4 col4_qb1 2k
Rcol5_qb1 src_col5 col5_qb1 2k
Rcol6_qb1 src_col6 col6_qb1 2k
Rcol7_qb1 src_col7 col7_qb1 2k
xtreeqb1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_qb1
+ s1_qb1 s2_qb1 s3_qb1 s4_qb1 row0_qb1 row1_qb1 row2_qb1 row3_qb1 col0_qb1 col1_qb1 col2_qb1
+ col3_qb1 col4_qb1 col5_qb1 col6_qb1 col7_qb1 treeqb1 vdd_tree 0 letfa_tree32
xedgeqb1 vdd_load treeqb1 vdd_load 0 0 vdd_load vdd_load edgeqb1 sky130_fd_sc_hd__nand3_1

Rs0_qa0 src_s0 s0_qa0 2k
Rs1_qa0 src_s1 s1_qa0 2k
Rs2_qa0 src_s2 s2_qa0 2k
Rs3_qa0 src_s3 s3_qa0 2k
Rs4_qa0 src_s4 s4_qa0 2k
Rrow0_qa0 src_row0 row0_qa0 2k
Rrow1_qa0 src_row1 row1_qa0 2k
Rrow2_qa0 src_row2 row2_qa0 2k
Rrow3_qa0 src_row3 row3_qa0 2k
Rcol0_qa0 src_col0 col0_qa0 2k
Rcol1_qa0 src_col1 col1_qa0 2k
Rcol2_qa0 src_col2 col2_qa0 2k
Rcol3_qa0 src_col3 col3_qa0 2k
Rcol4_qa0 src_col4 col4_qa0 2k
Rcol5_qa0 src_col5 col5_qa0 2k
Rcol6_qa0 src_col6 col6_qa0 2k
Rcol7_qa0 src_col7 col7_qa0 2k
xtreeqa0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_qa0
+ s1_qa0 s2_qa0 s3_qa0 s4_qa0 row0_qa0 row1_qa0 row2_qa0 row3_qa0 col0_qa0 col1_qa0 col2_qa0
+ col3_qa0 col4_qa0 col5_qa0 col6_qa0 col7_qa0 treeqa0 vdd_tree 0 letfa_tree32
xedgeqa0 vdd_load treeqa0 vdd_load 0 0 vdd_load vdd_load edgeqa0 sky130_fd_sc_hd__nand3_1

Rs0_qa1 src_s0 s0_qa1 2k
Rs1_qa1 src_s1 s1_qa1 2k
Rs2_qa1 src_s2 s2_qa1 2k
Rs3_qa1 src_s3 s3_qa1 2k
Rs4_qa1 src_s4 s4_qa1 2k
Rrow0_qa1 src_row0 row0_qa1 2k
Rrow1_qa1 src_row1 row1_qa1 2k
Rrow2_qa1 src_row2 row2_qa1 2k
Rrow3_qa1 src_row3 row3_qa1 2k
Rcol0_qa1 src_col0 col0_qa1 2k
Rcol1_qa1 src_col1 col1_qa1 2k
Rcol2_qa1 src_col2 col2_qa1 2k
Rcol3_qa1 src_col3 col3_qa1 2k
Rcol4_qa1 src_col4 col4_qa1 2k
Rcol5_qa1 src_col5 col5_qa1 2k
Rcol6_qa1 src_col6 col6_qa1 2k
Rcol7_qa1 src_col7 col7_qa1 2k
xtreeqa1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 s0_qa1
+ s1_qa1 s2_qa1 s3_qa1 s4_qa1 row0_qa1 row1_qa1 row2_qa1 row3_qa1 col0_qa1 col1_qa1 col2_qa1
+ col3_qa1 col4_qa1 col5_qa1 col6_qa1 col7_qa1 treeqa1 vdd_tree 0 letfa_tree32
xedgeqa1 vdd_load treeqa1 vdd_load 0 0 vdd_load vdd_load edgeqa1 sky130_fd_sc_hd__nand3_1
.options method=trap klu bypass=1
.control
set num_threads=1
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
+ v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20)
+ v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30)
+ v(tap31) v(row0_b0) v(col0_b0) v(s0_b0) v(treeb0) vtree#branch vring#branch
tran 5p 234n 0 10p
set wr_singlescale
set wr_vecnames
linearize
wrdata taps_select.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18)
+ v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28)
+ v(tap29) v(tap30) v(tap31) v(row0_b0) v(col0_b0) v(s0_b0) v(treeb0) vtree#branch vring#branch
meas tran tree_current avg i(Vtree) from=10n to=234n
meas tran ring_current avg i(Vring) from=10n to=234n
.endc
.end
