* Ring oscillator

.subckt letfa_ring
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9
+ node10 node11 node12 node13 node14 node15 node16 node17 node18 node19
+ node20 node21 node22 node23 node24 node25 node26 node27 node28 node29
+ node30 node31 pd vdd vss

* delay cells, node j driven from node j+15 mod 32
* Cells 1 to 15 take the previous cell's outputs crossed and cell 0 takes them straight, which
* gives the ring its one inversion. Power-down holds node0 to node15 low and node16 to node31
* high, which is a running ring's state with its wavefront at cell 0, so release starts one edge.
xcell0 node15 node0 node31 node16 pd vdd vss letfa_delay
xcell1 node16 node1 node0 node17 pd vdd vss letfa_delay
xcell2 node17 node2 node1 node18 pd vdd vss letfa_delay
xcell3 node18 node3 node2 node19 pd vdd vss letfa_delay
xcell4 node19 node4 node3 node20 pd vdd vss letfa_delay
xcell5 node20 node5 node4 node21 pd vdd vss letfa_delay
xcell6 node21 node6 node5 node22 pd vdd vss letfa_delay
xcell7 node22 node7 node6 node23 pd vdd vss letfa_delay
xcell8 node23 node8 node7 node24 pd vdd vss letfa_delay
xcell9 node24 node9 node8 node25 pd vdd vss letfa_delay
xcell10 node25 node10 node9 node26 pd vdd vss letfa_delay
xcell11 node26 node11 node10 node27 pd vdd vss letfa_delay
xcell12 node27 node12 node11 node28 pd vdd vss letfa_delay
xcell13 node28 node13 node12 node29 pd vdd vss letfa_delay
xcell14 node29 node14 node13 node30 pd vdd vss letfa_delay
xcell15 node30 node15 node14 node31 pd vdd vss letfa_delay

* estimated wire loads, 3 fF a node until the coiled layout is drawn
cwire0 node0 vss 3f
cwire1 node1 vss 3f
cwire2 node2 vss 3f
cwire3 node3 vss 3f
cwire4 node4 vss 3f
cwire5 node5 vss 3f
cwire6 node6 vss 3f
cwire7 node7 vss 3f
cwire8 node8 vss 3f
cwire9 node9 vss 3f
cwire10 node10 vss 3f
cwire11 node11 vss 3f
cwire12 node12 vss 3f
cwire13 node13 vss 3f
cwire14 node14 vss 3f
cwire15 node15 vss 3f
cwire16 node16 vss 3f
cwire17 node17 vss 3f
cwire18 node18 vss 3f
cwire19 node19 vss 3f
cwire20 node20 vss 3f
cwire21 node21 vss 3f
cwire22 node22 vss 3f
cwire23 node23 vss 3f
cwire24 node24 vss 3f
cwire25 node25 vss 3f
cwire26 node26 vss 3f
cwire27 node27 vss 3f
cwire28 node28 vss 3f
cwire29 node29 vss 3f
cwire30 node30 vss 3f
cwire31 node31 vss 3f

.ends letfa_ring
