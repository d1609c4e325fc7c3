LETFA TDC read-rule bench on the ring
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

* reference timing, about 16.25 taps a period at tt
.param tref=0.9078n tfirst=3n
* The reference stays high for all but tlow of each period. At slow a flop deciding near its
* boundary needs up to 1 ns after its clock, which a half-period high phase would cut short,
* while the 100 MHz reference of the product stays high for 5 ns.
.param tlow=0.35n

* supplies
* The TDC has its own supply source, so that its power excludes the ring and the loads.
Vring vdd_ring 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vload vdd_load 0 {vdd}

* power-down released at 1 ns through 50 ohm
Vpd src_pd 0 PWL(0 {vdd} 1n {vdd} 1.04n 0)
Rpd src_pd pd 50

* ring and tap buffers
xring node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14 node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28 node29 node30 node31 pd vdd_ring 0 letfa_ring
xtaps node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14 node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28 node29 node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 vdd_ring 0 letfa_taps

* flying-adder trees as in the idle core, two a path, each set to tap 0
* Row 0 and column 0 are held high as the predecode flops hold them, so the gate of input 0
* in every tree switches on tap 16.
xtreeb0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treeb0 vdd_load 0 letfa_tree32
ctreeb0 treeb0 0 5f
xtreeb1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treeb1 vdd_load 0 letfa_tree32
ctreeb1 treeb1 0 5f
xtreea0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treea0 vdd_load 0 letfa_tree32
ctreea0 treea0 0 5f
xtreea1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treea1 vdd_load 0 letfa_tree32
ctreea1 treea1 0 5f
xtreeqb0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treeqb0 vdd_load 0 letfa_tree32
ctreeqb0 treeqb0 0 5f
xtreeqb1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treeqb1 vdd_load 0 letfa_tree32
ctreeqb1 treeqb1 0 5f
xtreeqa0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treeqa0 vdd_load 0 letfa_tree32
ctreeqa0 treeqa0 0 5f
xtreeqa1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd_load 0 0 0 vdd_load 0 0 0 0 0 0 0 treeqa1 vdd_load 0 letfa_tree32
ctreeqa1 treeqa1 0 5f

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

* reference, as the reference buffer gives it
Vref src_ref 0 PULSE(0 {vdd} {tfirst} 40p 40p {tref-tlow-40p} {tref})
Rref src_ref ref_int 50

* device under test
Xtdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt4
+ ref_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27
+ code28 code29 code30 code31 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2
+ cnt16_3 cnt16_4 cnt16_5 lap0_0 lap0_1 lap0_2 lap0_3 lap0_4 lap0_5 lap16_0 lap16_1 lap16_2 lap16_3
+ lap16_4 lap16_5 vdd_tdc 0 letfa_tdc

* loads
* Code and lap outputs drive one register input of the loop logic, the counters also feed
* the lap selectors of the flying adder (estimated here as one gate and 10 fF of wire).
Xload_code0 code0 0 0 vdd_load vdd_load load_code0 sky130_fd_sc_hd__inv_1
Xload_code1 code1 0 0 vdd_load vdd_load load_code1 sky130_fd_sc_hd__inv_1
Xload_code2 code2 0 0 vdd_load vdd_load load_code2 sky130_fd_sc_hd__inv_1
Xload_code3 code3 0 0 vdd_load vdd_load load_code3 sky130_fd_sc_hd__inv_1
Xload_code4 code4 0 0 vdd_load vdd_load load_code4 sky130_fd_sc_hd__inv_1
Xload_code5 code5 0 0 vdd_load vdd_load load_code5 sky130_fd_sc_hd__inv_1
Xload_code6 code6 0 0 vdd_load vdd_load load_code6 sky130_fd_sc_hd__inv_1
Xload_code7 code7 0 0 vdd_load vdd_load load_code7 sky130_fd_sc_hd__inv_1
Xload_code8 code8 0 0 vdd_load vdd_load load_code8 sky130_fd_sc_hd__inv_1
Xload_code9 code9 0 0 vdd_load vdd_load load_code9 sky130_fd_sc_hd__inv_1
Xload_code10 code10 0 0 vdd_load vdd_load load_code10 sky130_fd_sc_hd__inv_1
Xload_code11 code11 0 0 vdd_load vdd_load load_code11 sky130_fd_sc_hd__inv_1
Xload_code12 code12 0 0 vdd_load vdd_load load_code12 sky130_fd_sc_hd__inv_1
Xload_code13 code13 0 0 vdd_load vdd_load load_code13 sky130_fd_sc_hd__inv_1
Xload_code14 code14 0 0 vdd_load vdd_load load_code14 sky130_fd_sc_hd__inv_1
Xload_code15 code15 0 0 vdd_load vdd_load load_code15 sky130_fd_sc_hd__inv_1
Xload_code16 code16 0 0 vdd_load vdd_load load_code16 sky130_fd_sc_hd__inv_1
Xload_code17 code17 0 0 vdd_load vdd_load load_code17 sky130_fd_sc_hd__inv_1
Xload_code18 code18 0 0 vdd_load vdd_load load_code18 sky130_fd_sc_hd__inv_1
Xload_code19 code19 0 0 vdd_load vdd_load load_code19 sky130_fd_sc_hd__inv_1
Xload_code20 code20 0 0 vdd_load vdd_load load_code20 sky130_fd_sc_hd__inv_1
Xload_code21 code21 0 0 vdd_load vdd_load load_code21 sky130_fd_sc_hd__inv_1
Xload_code22 code22 0 0 vdd_load vdd_load load_code22 sky130_fd_sc_hd__inv_1
Xload_code23 code23 0 0 vdd_load vdd_load load_code23 sky130_fd_sc_hd__inv_1
Xload_code24 code24 0 0 vdd_load vdd_load load_code24 sky130_fd_sc_hd__inv_1
Xload_code25 code25 0 0 vdd_load vdd_load load_code25 sky130_fd_sc_hd__inv_1
Xload_code26 code26 0 0 vdd_load vdd_load load_code26 sky130_fd_sc_hd__inv_1
Xload_code27 code27 0 0 vdd_load vdd_load load_code27 sky130_fd_sc_hd__inv_1
Xload_code28 code28 0 0 vdd_load vdd_load load_code28 sky130_fd_sc_hd__inv_1
Xload_code29 code29 0 0 vdd_load vdd_load load_code29 sky130_fd_sc_hd__inv_1
Xload_code30 code30 0 0 vdd_load vdd_load load_code30 sky130_fd_sc_hd__inv_1
Xload_code31 code31 0 0 vdd_load vdd_load load_code31 sky130_fd_sc_hd__inv_1
Xload_lap0_0 lap0_0 0 0 vdd_load vdd_load load_lap0_0 sky130_fd_sc_hd__inv_1
Xload_lap0_1 lap0_1 0 0 vdd_load vdd_load load_lap0_1 sky130_fd_sc_hd__inv_1
Xload_lap0_2 lap0_2 0 0 vdd_load vdd_load load_lap0_2 sky130_fd_sc_hd__inv_1
Xload_lap0_3 lap0_3 0 0 vdd_load vdd_load load_lap0_3 sky130_fd_sc_hd__inv_1
Xload_lap0_4 lap0_4 0 0 vdd_load vdd_load load_lap0_4 sky130_fd_sc_hd__inv_1
Xload_lap0_5 lap0_5 0 0 vdd_load vdd_load load_lap0_5 sky130_fd_sc_hd__inv_1
Xload_lap16_0 lap16_0 0 0 vdd_load vdd_load load_lap16_0 sky130_fd_sc_hd__inv_1
Xload_lap16_1 lap16_1 0 0 vdd_load vdd_load load_lap16_1 sky130_fd_sc_hd__inv_1
Xload_lap16_2 lap16_2 0 0 vdd_load vdd_load load_lap16_2 sky130_fd_sc_hd__inv_1
Xload_lap16_3 lap16_3 0 0 vdd_load vdd_load load_lap16_3 sky130_fd_sc_hd__inv_1
Xload_lap16_4 lap16_4 0 0 vdd_load vdd_load load_lap16_4 sky130_fd_sc_hd__inv_1
Xload_lap16_5 lap16_5 0 0 vdd_load vdd_load load_lap16_5 sky130_fd_sc_hd__inv_1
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

* probes
.save v(ref_int) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27)
+ v(code28) v(code29) v(code30) v(code31) v(lap0_0) v(lap0_1) v(lap0_2) v(lap0_3) v(lap0_4)
+ v(lap0_5) v(lap16_0) v(lap16_1) v(lap16_2) v(lap16_3) v(lap16_4) v(lap16_5) v(tap0) v(tap1)
+ v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23)
+ v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(xtdc.ref_clk0)
+ v(xtdc.ref_clk1) v(xtdc.ref_clk2) v(xtdc.ref_clk3) v(xtdc.ref_lap) i(vtdc)

.options method=trap klu bypass=1
.control
set num_threads=1
tran 5p 240n 0 10p
meas tran tdc_supply_current avg i(Vtdc) from=10n to=240n
set wr_singlescale
set wr_vecnames
linearize
wrdata tdc_ring.txt v(ref_int) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27) v(code28) v(code29) v(code30) v(code31) v(lap0_0) v(lap0_1) v(lap0_2) v(lap0_3) v(lap0_4) v(lap0_5) v(lap16_0) v(lap16_1) v(lap16_2) v(lap16_3) v(lap16_4) v(lap16_5) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(xtdc.ref_clk0) v(xtdc.ref_clk1) v(xtdc.ref_clk2) v(xtdc.ref_clk3) v(xtdc.ref_lap)
.endc
.end
