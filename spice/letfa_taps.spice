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

* lap-logic buffers, lt j from node 4j+16
xlap0 node16 lt0 vdd vss letfa_tapbuf
xlap1 node20 lt1 vdd vss letfa_tapbuf
xlap2 node24 lt2 vdd vss letfa_tapbuf
xlap3 node28 lt3 vdd vss letfa_tapbuf
xlap4 node0 lt4 vdd vss letfa_tapbuf
xlap5 node4 lt5 vdd vss letfa_tapbuf
xlap6 node8 lt6 vdd vss letfa_tapbuf
xlap7 node12 lt7 vdd vss letfa_tapbuf

* dummy second buffers on the other nodes
xdummy1 node1 dummy1 vdd vss letfa_tapbuf
xdummy2 node2 dummy2 vdd vss letfa_tapbuf
xdummy3 node3 dummy3 vdd vss letfa_tapbuf
xdummy5 node5 dummy5 vdd vss letfa_tapbuf
xdummy6 node6 dummy6 vdd vss letfa_tapbuf
xdummy7 node7 dummy7 vdd vss letfa_tapbuf
xdummy9 node9 dummy9 vdd vss letfa_tapbuf
xdummy10 node10 dummy10 vdd vss letfa_tapbuf
xdummy11 node11 dummy11 vdd vss letfa_tapbuf
xdummy13 node13 dummy13 vdd vss letfa_tapbuf
xdummy14 node14 dummy14 vdd vss letfa_tapbuf
xdummy15 node15 dummy15 vdd vss letfa_tapbuf
xdummy17 node17 dummy17 vdd vss letfa_tapbuf
xdummy18 node18 dummy18 vdd vss letfa_tapbuf
xdummy19 node19 dummy19 vdd vss letfa_tapbuf
xdummy21 node21 dummy21 vdd vss letfa_tapbuf
xdummy22 node22 dummy22 vdd vss letfa_tapbuf
xdummy23 node23 dummy23 vdd vss letfa_tapbuf
xdummy25 node25 dummy25 vdd vss letfa_tapbuf
xdummy26 node26 dummy26 vdd vss letfa_tapbuf
xdummy27 node27 dummy27 vdd vss letfa_tapbuf
xdummy29 node29 dummy29 vdd vss letfa_tapbuf
xdummy30 node30 dummy30 vdd vss letfa_tapbuf
xdummy31 node31 dummy31 vdd vss letfa_tapbuf

* Load each dummy with three buffer inputs and 3 fF, about the lap logic's clock pins and
* wire, so that the dummy's Miller load on its node matches a lap-logic buffer's.
xdummyload1a dummy1 dummyload1a vdd vss letfa_tapbuf
xdummyload1b dummy1 dummyload1b vdd vss letfa_tapbuf
xdummyload1c dummy1 dummyload1c vdd vss letfa_tapbuf
cdummy1 dummy1 vss 3f
xdummyload2a dummy2 dummyload2a vdd vss letfa_tapbuf
xdummyload2b dummy2 dummyload2b vdd vss letfa_tapbuf
xdummyload2c dummy2 dummyload2c vdd vss letfa_tapbuf
cdummy2 dummy2 vss 3f
xdummyload3a dummy3 dummyload3a vdd vss letfa_tapbuf
xdummyload3b dummy3 dummyload3b vdd vss letfa_tapbuf
xdummyload3c dummy3 dummyload3c vdd vss letfa_tapbuf
cdummy3 dummy3 vss 3f
xdummyload5a dummy5 dummyload5a vdd vss letfa_tapbuf
xdummyload5b dummy5 dummyload5b vdd vss letfa_tapbuf
xdummyload5c dummy5 dummyload5c vdd vss letfa_tapbuf
cdummy5 dummy5 vss 3f
xdummyload6a dummy6 dummyload6a vdd vss letfa_tapbuf
xdummyload6b dummy6 dummyload6b vdd vss letfa_tapbuf
xdummyload6c dummy6 dummyload6c vdd vss letfa_tapbuf
cdummy6 dummy6 vss 3f
xdummyload7a dummy7 dummyload7a vdd vss letfa_tapbuf
xdummyload7b dummy7 dummyload7b vdd vss letfa_tapbuf
xdummyload7c dummy7 dummyload7c vdd vss letfa_tapbuf
cdummy7 dummy7 vss 3f
xdummyload9a dummy9 dummyload9a vdd vss letfa_tapbuf
xdummyload9b dummy9 dummyload9b vdd vss letfa_tapbuf
xdummyload9c dummy9 dummyload9c vdd vss letfa_tapbuf
cdummy9 dummy9 vss 3f
xdummyload10a dummy10 dummyload10a vdd vss letfa_tapbuf
xdummyload10b dummy10 dummyload10b vdd vss letfa_tapbuf
xdummyload10c dummy10 dummyload10c vdd vss letfa_tapbuf
cdummy10 dummy10 vss 3f
xdummyload11a dummy11 dummyload11a vdd vss letfa_tapbuf
xdummyload11b dummy11 dummyload11b vdd vss letfa_tapbuf
xdummyload11c dummy11 dummyload11c vdd vss letfa_tapbuf
cdummy11 dummy11 vss 3f
xdummyload13a dummy13 dummyload13a vdd vss letfa_tapbuf
xdummyload13b dummy13 dummyload13b vdd vss letfa_tapbuf
xdummyload13c dummy13 dummyload13c vdd vss letfa_tapbuf
cdummy13 dummy13 vss 3f
xdummyload14a dummy14 dummyload14a vdd vss letfa_tapbuf
xdummyload14b dummy14 dummyload14b vdd vss letfa_tapbuf
xdummyload14c dummy14 dummyload14c vdd vss letfa_tapbuf
cdummy14 dummy14 vss 3f
xdummyload15a dummy15 dummyload15a vdd vss letfa_tapbuf
xdummyload15b dummy15 dummyload15b vdd vss letfa_tapbuf
xdummyload15c dummy15 dummyload15c vdd vss letfa_tapbuf
cdummy15 dummy15 vss 3f
xdummyload17a dummy17 dummyload17a vdd vss letfa_tapbuf
xdummyload17b dummy17 dummyload17b vdd vss letfa_tapbuf
xdummyload17c dummy17 dummyload17c vdd vss letfa_tapbuf
cdummy17 dummy17 vss 3f
xdummyload18a dummy18 dummyload18a vdd vss letfa_tapbuf
xdummyload18b dummy18 dummyload18b vdd vss letfa_tapbuf
xdummyload18c dummy18 dummyload18c vdd vss letfa_tapbuf
cdummy18 dummy18 vss 3f
xdummyload19a dummy19 dummyload19a vdd vss letfa_tapbuf
xdummyload19b dummy19 dummyload19b vdd vss letfa_tapbuf
xdummyload19c dummy19 dummyload19c vdd vss letfa_tapbuf
cdummy19 dummy19 vss 3f
xdummyload21a dummy21 dummyload21a vdd vss letfa_tapbuf
xdummyload21b dummy21 dummyload21b vdd vss letfa_tapbuf
xdummyload21c dummy21 dummyload21c vdd vss letfa_tapbuf
cdummy21 dummy21 vss 3f
xdummyload22a dummy22 dummyload22a vdd vss letfa_tapbuf
xdummyload22b dummy22 dummyload22b vdd vss letfa_tapbuf
xdummyload22c dummy22 dummyload22c vdd vss letfa_tapbuf
cdummy22 dummy22 vss 3f
xdummyload23a dummy23 dummyload23a vdd vss letfa_tapbuf
xdummyload23b dummy23 dummyload23b vdd vss letfa_tapbuf
xdummyload23c dummy23 dummyload23c vdd vss letfa_tapbuf
cdummy23 dummy23 vss 3f
xdummyload25a dummy25 dummyload25a vdd vss letfa_tapbuf
xdummyload25b dummy25 dummyload25b vdd vss letfa_tapbuf
xdummyload25c dummy25 dummyload25c vdd vss letfa_tapbuf
cdummy25 dummy25 vss 3f
xdummyload26a dummy26 dummyload26a vdd vss letfa_tapbuf
xdummyload26b dummy26 dummyload26b vdd vss letfa_tapbuf
xdummyload26c dummy26 dummyload26c vdd vss letfa_tapbuf
cdummy26 dummy26 vss 3f
xdummyload27a dummy27 dummyload27a vdd vss letfa_tapbuf
xdummyload27b dummy27 dummyload27b vdd vss letfa_tapbuf
xdummyload27c dummy27 dummyload27c vdd vss letfa_tapbuf
cdummy27 dummy27 vss 3f
xdummyload29a dummy29 dummyload29a vdd vss letfa_tapbuf
xdummyload29b dummy29 dummyload29b vdd vss letfa_tapbuf
xdummyload29c dummy29 dummyload29c vdd vss letfa_tapbuf
cdummy29 dummy29 vss 3f
xdummyload30a dummy30 dummyload30a vdd vss letfa_tapbuf
xdummyload30b dummy30 dummyload30b vdd vss letfa_tapbuf
xdummyload30c dummy30 dummyload30c vdd vss letfa_tapbuf
cdummy30 dummy30 vss 3f
xdummyload31a dummy31 dummyload31a vdd vss letfa_tapbuf
xdummyload31b dummy31 dummyload31b vdd vss letfa_tapbuf
xdummyload31c dummy31 dummyload31c vdd vss letfa_tapbuf
cdummy31 dummy31 vss 3f

* estimated wire loads, 5 fF a tap to four trees and the TDC, 3 fF a lap tap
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
