* LETFA idle core for the ring's rate

.include corner.spice
.include cells.spice
.include loop_core.sp

* reference through 50 ohm with 40 ps edges
vref ref_source 0 pulse(0 {vdd} 5n 40p 40p 4.96n 10n)
rref ref_source ref 50

* Tap loads of the idle flying adder: its four trees, each set to tap 0 (row 0 and column 0
* high), and the gate flop clocks and lap logic that the lap taps and counters drive.
xtreeb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treeb vdd 0 letfa_tree32
ctreeb treeb 0 5f
xtreea tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treea vdd 0 letfa_tree32
ctreea treea 0 5f
xtreeqb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treeqb vdd 0 letfa_tree32
ctreeqb treeqb 0 5f
xtreeqa tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treeqa vdd 0 letfa_tree32
ctreeqa treeqa 0 5f
clt0 lt0 0 12f
clt1 lt1 0 12f
clt2 lt2 0 12f
clt3 lt3 0 12f
clt4 lt4 0 12f
clt5 lt5 0 12f
clt6 lt6 0 12f
clt7 lt7 0 12f
ccnt0_0 cnt0_0 0 8f
ccnt0_1 cnt0_1 0 8f
ccnt0_2 cnt0_2 0 8f
ccnt0_3 cnt0_3 0 8f
ccnt0_4 cnt0_4 0 8f
ccnt0_5 cnt0_5 0 8f
ccnt16_0 cnt16_0 0 8f
ccnt16_1 cnt16_1 0 8f
ccnt16_2 cnt16_2 0 8f
ccnt16_3 cnt16_3 0 8f
ccnt16_4 cnt16_4 0 8f
ccnt16_5 cnt16_5 0 8f
.include ../spice/letfa_tree32.spice

* ring released at once
vpd pd_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
rpd pd_source pd 1k

.options method=trap klu bypass=1
.control
set num_threads=1
save v(tap0)
tran 2p 12n 0 16p
set wr_singlescale
set wr_vecnames
wrdata idle.txt v(tap0)
.endc
.end
