* LETFA core shared by the loop decks

.include ../spice/letfa_ring.spice
.include ../spice/letfa_taps.spice
.include ../spice/letfa_tdc.spice

* supply
vsupply vdd 0 {vdd}

* ring and taps
xring node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14
+ node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28
+ node29 node30 node31 pd vdd 0 letfa_ring
xtaps node0 node1 node2 node3 node4 node5 node6 node7 node8 node9 node10 node11 node12 node13 node14
+ node15 node16 node17 node18 node19 node20 node21 node22 node23 node24 node25 node26 node27 node28
+ node29 node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 vdd 0 letfa_taps

* reference buffer
xrefbuf ref ref_int vdd 0 letfa_refbuf

* time-to-digital converter
xtdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt4
+ ref_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27
+ code28 code29 code30 code31 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2
+ cnt16_3 cnt16_4 cnt16_5 lap0_0 lap0_1 lap0_2 lap0_3 lap0_4 lap0_5 lap16_0 lap16_1 lap16_2 lap16_3
+ lap16_4 lap16_5 vdd 0 letfa_tdc

* logic input loads, a flop pin and wire each
crefint ref_int 0 5f
ccode0 code0 0 2f
ccode1 code1 0 2f
ccode2 code2 0 2f
ccode3 code3 0 2f
ccode4 code4 0 2f
ccode5 code5 0 2f
ccode6 code6 0 2f
ccode7 code7 0 2f
ccode8 code8 0 2f
ccode9 code9 0 2f
ccode10 code10 0 2f
ccode11 code11 0 2f
ccode12 code12 0 2f
ccode13 code13 0 2f
ccode14 code14 0 2f
ccode15 code15 0 2f
ccode16 code16 0 2f
ccode17 code17 0 2f
ccode18 code18 0 2f
ccode19 code19 0 2f
ccode20 code20 0 2f
ccode21 code21 0 2f
ccode22 code22 0 2f
ccode23 code23 0 2f
ccode24 code24 0 2f
ccode25 code25 0 2f
ccode26 code26 0 2f
ccode27 code27 0 2f
ccode28 code28 0 2f
ccode29 code29 0 2f
ccode30 code30 0 2f
ccode31 code31 0 2f
clap0_0 lap0_0 0 2f
clap0_1 lap0_1 0 2f
clap0_2 lap0_2 0 2f
clap0_3 lap0_3 0 2f
clap0_4 lap0_4 0 2f
clap0_5 lap0_5 0 2f
clap16_0 lap16_0 0 2f
clap16_1 lap16_1 0 2f
clap16_2 lap16_2 0 2f
clap16_3 lap16_3 0 2f
clap16_4 lap16_4 0 2f
clap16_5 lap16_5 0 2f
