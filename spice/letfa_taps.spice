* Tap buffers

.subckt letfa_taps
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9
+ node10 node11 node12 node13 node14 node15 node16 node17 node18 node19
+ node20 node21 node22 node23 node24 node25 node26 node27 node28 node29
+ node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27
+ tap28 tap29 tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5
+ lt6 lt7 vdd vss

* tree and TDC buffers, tap k from node k+16
xtap0 node16 tap0 vdd vss letfa_tapbuf
xtap1 node17 tap1 vdd vss letfa_tapbuf
xtap2 node18 tap2 vdd vss letfa_tapbuf
xtap3 node19 tap3 vdd vss letfa_tapbuf
xtap4 node20 tap4 vdd vss letfa_tapbuf
xtap5 node21 tap5 vdd vss letfa_tapbuf
xtap6 node22 tap6 vdd vss letfa_tapbuf
xtap7 node23 tap7 vdd vss letfa_tapbuf
xtap8 node24 tap8 vdd vss letfa_tapbuf
xtap9 node25 tap9 vdd vss letfa_tapbuf
xtap10 node26 tap10 vdd vss letfa_tapbuf
xtap11 node27 tap11 vdd vss letfa_tapbuf
xtap12 node28 tap12 vdd vss letfa_tapbuf
xtap13 node29 tap13 vdd vss letfa_tapbuf
xtap14 node30 tap14 vdd vss letfa_tapbuf
xtap15 node31 tap15 vdd vss letfa_tapbuf
xtap16 node0 tap16 vdd vss letfa_tapbuf
xtap17 node1 tap17 vdd vss letfa_tapbuf
xtap18 node2 tap18 vdd vss letfa_tapbuf
xtap19 node3 tap19 vdd vss letfa_tapbuf
xtap20 node4 tap20 vdd vss letfa_tapbuf
xtap21 node5 tap21 vdd vss letfa_tapbuf
xtap22 node6 tap22 vdd vss letfa_tapbuf
xtap23 node7 tap23 vdd vss letfa_tapbuf
xtap24 node8 tap24 vdd vss letfa_tapbuf
xtap25 node9 tap25 vdd vss letfa_tapbuf
xtap26 node10 tap26 vdd vss letfa_tapbuf
xtap27 node11 tap27 vdd vss letfa_tapbuf
xtap28 node12 tap28 vdd vss letfa_tapbuf
xtap29 node13 tap29 vdd vss letfa_tapbuf
xtap30 node14 tap30 vdd vss letfa_tapbuf
xtap31 node15 tap31 vdd vss letfa_tapbuf

* lap-logic buffers, lt j from node 4j through two stages
* The second stage keeps the lap logic's clock pins off the ring, so every node carries the
* same first stage and second-stage input, and a dummy needs no copy of the lap load.
xlapfirst0 node0 lapmid0 vdd vss letfa_tapbuf
xlapsecond0 lapmid0 lt0 vdd vss letfa_tapbuf
xlapfirst1 node4 lapmid1 vdd vss letfa_tapbuf
xlapsecond1 lapmid1 lt1 vdd vss letfa_tapbuf
xlapfirst2 node8 lapmid2 vdd vss letfa_tapbuf
xlapsecond2 lapmid2 lt2 vdd vss letfa_tapbuf
xlapfirst3 node12 lapmid3 vdd vss letfa_tapbuf
xlapsecond3 lapmid3 lt3 vdd vss letfa_tapbuf
xlapfirst4 node16 lapmid4 vdd vss letfa_tapbuf
xlapsecond4 lapmid4 lt4 vdd vss letfa_tapbuf
xlapfirst5 node20 lapmid5 vdd vss letfa_tapbuf
xlapsecond5 lapmid5 lt5 vdd vss letfa_tapbuf
xlapfirst6 node24 lapmid6 vdd vss letfa_tapbuf
xlapsecond6 lapmid6 lt6 vdd vss letfa_tapbuf
xlapfirst7 node28 lapmid7 vdd vss letfa_tapbuf
xlapsecond7 lapmid7 lt7 vdd vss letfa_tapbuf

* dummy stages on the other nodes, second stage unloaded
xdummyfirst1 node1 dummymid1 vdd vss letfa_tapbuf
xdummysecond1 dummymid1 dummy1 vdd vss letfa_tapbuf
xdummyfirst2 node2 dummymid2 vdd vss letfa_tapbuf
xdummysecond2 dummymid2 dummy2 vdd vss letfa_tapbuf
xdummyfirst3 node3 dummymid3 vdd vss letfa_tapbuf
xdummysecond3 dummymid3 dummy3 vdd vss letfa_tapbuf
xdummyfirst5 node5 dummymid5 vdd vss letfa_tapbuf
xdummysecond5 dummymid5 dummy5 vdd vss letfa_tapbuf
xdummyfirst6 node6 dummymid6 vdd vss letfa_tapbuf
xdummysecond6 dummymid6 dummy6 vdd vss letfa_tapbuf
xdummyfirst7 node7 dummymid7 vdd vss letfa_tapbuf
xdummysecond7 dummymid7 dummy7 vdd vss letfa_tapbuf
xdummyfirst9 node9 dummymid9 vdd vss letfa_tapbuf
xdummysecond9 dummymid9 dummy9 vdd vss letfa_tapbuf
xdummyfirst10 node10 dummymid10 vdd vss letfa_tapbuf
xdummysecond10 dummymid10 dummy10 vdd vss letfa_tapbuf
xdummyfirst11 node11 dummymid11 vdd vss letfa_tapbuf
xdummysecond11 dummymid11 dummy11 vdd vss letfa_tapbuf
xdummyfirst13 node13 dummymid13 vdd vss letfa_tapbuf
xdummysecond13 dummymid13 dummy13 vdd vss letfa_tapbuf
xdummyfirst14 node14 dummymid14 vdd vss letfa_tapbuf
xdummysecond14 dummymid14 dummy14 vdd vss letfa_tapbuf
xdummyfirst15 node15 dummymid15 vdd vss letfa_tapbuf
xdummysecond15 dummymid15 dummy15 vdd vss letfa_tapbuf
xdummyfirst17 node17 dummymid17 vdd vss letfa_tapbuf
xdummysecond17 dummymid17 dummy17 vdd vss letfa_tapbuf
xdummyfirst18 node18 dummymid18 vdd vss letfa_tapbuf
xdummysecond18 dummymid18 dummy18 vdd vss letfa_tapbuf
xdummyfirst19 node19 dummymid19 vdd vss letfa_tapbuf
xdummysecond19 dummymid19 dummy19 vdd vss letfa_tapbuf
xdummyfirst21 node21 dummymid21 vdd vss letfa_tapbuf
xdummysecond21 dummymid21 dummy21 vdd vss letfa_tapbuf
xdummyfirst22 node22 dummymid22 vdd vss letfa_tapbuf
xdummysecond22 dummymid22 dummy22 vdd vss letfa_tapbuf
xdummyfirst23 node23 dummymid23 vdd vss letfa_tapbuf
xdummysecond23 dummymid23 dummy23 vdd vss letfa_tapbuf
xdummyfirst25 node25 dummymid25 vdd vss letfa_tapbuf
xdummysecond25 dummymid25 dummy25 vdd vss letfa_tapbuf
xdummyfirst26 node26 dummymid26 vdd vss letfa_tapbuf
xdummysecond26 dummymid26 dummy26 vdd vss letfa_tapbuf
xdummyfirst27 node27 dummymid27 vdd vss letfa_tapbuf
xdummysecond27 dummymid27 dummy27 vdd vss letfa_tapbuf
xdummyfirst29 node29 dummymid29 vdd vss letfa_tapbuf
xdummysecond29 dummymid29 dummy29 vdd vss letfa_tapbuf
xdummyfirst30 node30 dummymid30 vdd vss letfa_tapbuf
xdummysecond30 dummymid30 dummy30 vdd vss letfa_tapbuf
xdummyfirst31 node31 dummymid31 vdd vss letfa_tapbuf
xdummysecond31 dummymid31 dummy31 vdd vss letfa_tapbuf

* estimated wire loads, 5 fF a tap to the trees and the TDC, 3 fF a lap tap
cwiretap0 tap0 vss 5f
cwiretap1 tap1 vss 5f
cwiretap2 tap2 vss 5f
cwiretap3 tap3 vss 5f
cwiretap4 tap4 vss 5f
cwiretap5 tap5 vss 5f
cwiretap6 tap6 vss 5f
cwiretap7 tap7 vss 5f
cwiretap8 tap8 vss 5f
cwiretap9 tap9 vss 5f
cwiretap10 tap10 vss 5f
cwiretap11 tap11 vss 5f
cwiretap12 tap12 vss 5f
cwiretap13 tap13 vss 5f
cwiretap14 tap14 vss 5f
cwiretap15 tap15 vss 5f
cwiretap16 tap16 vss 5f
cwiretap17 tap17 vss 5f
cwiretap18 tap18 vss 5f
cwiretap19 tap19 vss 5f
cwiretap20 tap20 vss 5f
cwiretap21 tap21 vss 5f
cwiretap22 tap22 vss 5f
cwiretap23 tap23 vss 5f
cwiretap24 tap24 vss 5f
cwiretap25 tap25 vss 5f
cwiretap26 tap26 vss 5f
cwiretap27 tap27 vss 5f
cwiretap28 tap28 vss 5f
cwiretap29 tap29 vss 5f
cwiretap30 tap30 vss 5f
cwiretap31 tap31 vss 5f
cwirelap0 lt0 vss 3f
cwirelap1 lt1 vss 3f
cwirelap2 lt2 vss 3f
cwirelap3 lt3 vss 3f
cwirelap4 lt4 vss 3f
cwirelap5 lt5 vss 3f
cwirelap6 lt6 vss 3f
cwirelap7 lt7 vss 3f

.ends letfa_taps
