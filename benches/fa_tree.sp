* 32:1 gated tree delay
.include build/header_tt.spice
.include build/xschem/letfa_tgmux2.spice
.include build/xschem/letfa_tapbuf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_tree32.spice

* supplies
* The tree has its own source, so that its power excludes the edge gate.
vss vss 0 0
vdd vdd vss {vdd}
vtree vdd_tree vss {vdd}
.param delta=55p

* Select 13 takes tap 29, which falls where tap 13 rises. Its tap buffer is fed from a ring
* node through 200 ohm. The other taps idle low.
vnode29 node29_src vss PULSE(0 {vdd} '1n-20p' 40p 40p '16*delta-40p' '32*delta')
rnode29 node29_src node29 200
xtapbuf29 node29 tap29 vdd vss letfa_tapbuf
cwire_tap29 tap29 vss 10f
ridle idle vss 200

* select 13 (01101), row 1 and column 5 as the predecode holds them
vs0 s0 vss {vdd}
vs1 s1 vss 0
vs2 s2 vss {vdd}
vs3 s3 vss {vdd}
vs4 s4 vss 0
vsel selected vss {vdd}
vidle unselected vss 0

* tree under test, loaded by an edge gate input
xtree idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle tap29 idle idle s0 s1 s2 s3 s4
+ unselected selected unselected unselected
+ unselected unselected unselected unselected unselected selected unselected unselected
+ out vdd_tree vss letfa_tree32
xgate out vdd vdd vss vss vdd vdd edge sky130_fd_sc_hd__and3_2

.options method=trap
.control
set num_threads=1
tran 1p 5n 0 5p
meas tran tap_rise when v(tap29)=0.9 fall=1
meas tran out_rise when v(out)=0.9 rise=1
meas tran tap_fall when v(tap29)=0.9 rise=1
meas tran out_fall when v(out)=0.9 fall=1
meas tran edge_rise when v(edge)=0.9 rise=1
* two whole periods of the 55 ps tap
meas tran tree_current avg i(vtree) from=0.98n to=4.50n
meas tran tree_supply avg v(vdd_tree) from=0.98n to=4.50n
let tree_rise_ps = (out_rise - tap_rise) * 1e12
let tree_fall_ps = (out_fall - tap_fall) * 1e12
let gate_rise_ps = (edge_rise - tap_rise) * 1e12
let tree_power_uw = -tree_current * tree_supply * 1e6
print tree_rise_ps tree_fall_ps gate_rise_ps tree_power_uw
.endc
.end
