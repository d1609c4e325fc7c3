* 32:1 tree delay
.include build/header_tt.spice
.include build/xschem/letfa_tgmux2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_tree32.spice

* supplies
vss vss 0 0
vdd vdd vss {vdd}
.param delta=55p

* selected tap through the tap-buffer impedance, other taps idle low
vtap13 tap13_src vss PULSE(0 {vdd} '1n-20p' 40p 40p '16*delta-40p' '32*delta')
rtap13 tap13_src tap13 200
cwire_tap13 tap13 vss 10f
ridle idle vss 200

* select tap 13 (01101)
vs0 s0 vss {vdd}
vs1 s1 vss 0
vs2 s2 vss {vdd}
vs3 s3 vss {vdd}
vs4 s4 vss 0

* tree under test, loaded by an edge gate input
xtree idle idle idle idle idle idle idle idle idle idle idle idle idle tap13 idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle s0 s1 s2 s3 s4 out vdd vss letfa_tree32
xgate out vdd vdd vss vss vdd vdd edge sky130_fd_sc_hd__and3_2

.options method=trap
.control
set num_threads=1
tran 1p 4n 0 5p
meas tran tap_rise when v(tap13)=0.9 rise=1
meas tran out_rise when v(out)=0.9 rise=1
meas tran tap_fall when v(tap13)=0.9 fall=1
meas tran out_fall when v(out)=0.9 fall=1
meas tran edge_rise when v(edge)=0.9 rise=1
let tree_rise_ps = (out_rise - tap_rise) * 1e12
let tree_fall_ps = (out_fall - tap_fall) * 1e12
let gate_rise_ps = (edge_rise - tap_rise) * 1e12
print tree_rise_ps tree_fall_ps gate_rise_ps
.endc
.end
