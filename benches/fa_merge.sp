* flying-adder edge merge, delay from each input
.include build/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_merge.spice

* supplies
vss vss 0 0
vdd vdd vss {vdd}

* tree outputs through 200 ohm, sub-path 0's edge at 1 ns and sub-path 1's at 3 ns
vtree0 tree0_src vss PWL(0 0 0.98n 0 1.02n {vdd} 1.48n {vdd} 1.52n 0)
vtree1 tree1_src vss PWL(0 0 2.98n 0 3.02n {vdd} 3.48n {vdd} 3.52n 0)
rtree0 tree0_src tree0 200
rtree1 tree1_src tree1 200

* edge gates as in the sub-paths, each with its tree's restoring inverter
xrestore0 tree0 vss vss vdd vdd treen0 sky130_fd_sc_hd__inv_2
xrestore1 tree1 vss vss vdd vdd treen1 sky130_fd_sc_hd__inv_2
xinvert0 treen0 vss vss vdd vdd out0 sky130_fd_sc_hd__inv_2
xinvert1 treen1 vss vss vdd vdd out1 sky130_fd_sc_hd__inv_2
xedge0 vdd out0 vdd vss vss vdd vdd edgen0 sky130_fd_sc_hd__nand3_1
xedge1 vdd out1 vdd vss vss vdd vdd edgen1 sky130_fd_sc_hd__nand3_1

* symmetric merge and the kit's nand2_2 beside it, each into the toggle's mux input
xmerge edgen0 edgen1 edge vdd vss letfa_edge_merge
xpick edge vss vdd vss vss vdd vdd tick sky130_fd_sc_hd__mux2_1
xedgen0_kit vdd out0 vdd vss vss vdd vdd edgenk0 sky130_fd_sc_hd__nand3_1
xedgen1_kit vdd out1 vdd vss vss vdd vdd edgenk1 sky130_fd_sc_hd__nand3_1
xkit edgenk0 edgenk1 vss vss vdd vdd edgek sky130_fd_sc_hd__nand2_2
xpickk edgek vss vdd vss vss vdd vdd tickk sky130_fd_sc_hd__mux2_1

.options method=trap klu
* delays at half the supply
.meas tran rise_a trig v(edgen0) val='vdd/2' fall=1 targ v(edge) val='vdd/2' rise=1
.meas tran rise_b trig v(edgen1) val='vdd/2' fall=1 targ v(edge) val='vdd/2' rise=2
.meas tran fall_a trig v(edgen0) val='vdd/2' rise=1 targ v(edge) val='vdd/2' fall=1
.meas tran fall_b trig v(edgen1) val='vdd/2' rise=1 targ v(edge) val='vdd/2' fall=2
.meas tran kit_rise_a trig v(edgenk0) val='vdd/2' fall=1 targ v(edgek) val='vdd/2' rise=1
.meas tran kit_rise_b trig v(edgenk1) val='vdd/2' fall=1 targ v(edgek) val='vdd/2' rise=2
.meas tran tree_to_edge_a trig v(tree0) val='vdd/2' rise=1 targ v(edge) val='vdd/2' rise=1
.meas tran tree_to_edge_b trig v(tree1) val='vdd/2' rise=1 targ v(edge) val='vdd/2' rise=2

.control
set num_threads=1
tran 0.5p 4.5n
rusage all
.endc
.end
