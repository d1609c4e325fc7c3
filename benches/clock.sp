* LETFA clock bench at 300 MHz

.include corner.spice
.include cells.spice
.include ../spice/letfa_ring.spice
.include ../spice/letfa_taps.spice
.include ../spice/letfa_tree32.spice
.include ../spice/letfa_merge.spice
.include ../spice/letfa_fa_path.spice
.include ../spice/letfa_fa.spice

* supply
vsupply vdd 0 {vdd}

* ring released at once, as in the idle core
vpd pd_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
rpd pd_source pd 1k

* ring and taps
xring node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14
+ node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28
+ node29 node30 node31 pd vdd 0 letfa_ring
xtaps node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14
+ node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28
+ node29 node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 vdd 0 letfa_taps

* TDC inputs on each tap, three StrongARM inputs (W 0.5 um) and wire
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

* lap counters of the TDC, and its lap registers on them
.include counters.spice
ccnt0_0_tdc cnt0_0 0 2f
ccnt0_1_tdc cnt0_1 0 2f
ccnt0_2_tdc cnt0_2 0 2f
ccnt0_3_tdc cnt0_3 0 2f
ccnt0_4_tdc cnt0_4 0 2f
ccnt0_5_tdc cnt0_5 0 2f
ccnt16_0_tdc cnt16_0 0 2f
ccnt16_1_tdc cnt16_1 0 2f
ccnt16_2_tdc cnt16_2 0 2f
ccnt16_3_tdc cnt16_3 0 2f
ccnt16_4_tdc cnt16_4 0 2f
ccnt16_5_tdc cnt16_5 0 2f

* run, load clock and increments of the loop logic, through 200 ohm
.include stimulus.spice

* flying adder, one pair for each clock
xlink tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1
+ lt2 lt3 lt4 lt5 lt6 lt7 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2 cnt16_3
+ cnt16_4 cnt16_5 incb0 incb1 incb2 incb3 incb4 incb5 incb6 incb7 incb8 incb9 incb10 incb11 inca0
+ inca1 inca2 inca3 inca4 inca5 inca6 inca7 inca8 inca9 inca10 inca11 run ldclk clk_core vdd 0
+ letfa_fa_pair
xquad tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1
+ lt2 lt3 lt4 lt5 lt6 lt7 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2 cnt16_3
+ cnt16_4 cnt16_5 incqb0 incqb1 incqb2 incqb3 incqb4 incqb5 incqb6 incqb7 incqb8 incqb9 incqb10
+ incqb11 incqa0 incqa1 incqa2 incqa3 incqa4 incqa5 incqa6 incqa7 incqa8 incqa9 incqa10 incqa11 run
+ ldclk clkq_core vdd 0 letfa_fa_pair

* output drivers and pad loads
xdriverclk clk_core clk vdd 0 letfa_driver
xdriverclkq clkq_core clkq vdd 0 letfa_driver
cclk clk 0 0.5p
cclkq clkq 0 0.5p
* the loop logic's clock input on clk_core
cclkcore clk_core 0 10f

* stop time
.include timing.spice

.options method=trap klu bypass=1
.control
set num_threads=1
save v(clk) v(clkq) v(clk_core) v(clkq_core) v(run) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5)
tran 2p $&stop_time 0 16p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock.txt v(clk) v(clkq) v(clk_core) v(clkq_core) v(run) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5)
.endc
.end
