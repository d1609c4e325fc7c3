LETFA ring impulse sensitivity

.include corner.spice
.include cells.spice
.include ../spice/letfa_ring.spice
.include ../spice/letfa_taps.spice
.include model_loads.sp

* supplies and power-down, released at 0.2 ns through 50 ohm
vring vddring 0 {vdd}
vtaps vddtaps 0 {vdd}
vload vddload 0 {vdd}
vpd pdsource 0 pwl(0 {vdd} 0.2n {vdd} 0.24n 0)
rpd pdsource pd 50

xring
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9
+ node10 node11 node12 node13 node14 node15 node16 node17 node18 node19
+ node20 node21 node22 node23 node24 node25 node26 node27 node28 node29
+ node30 node31 pd vddring 0 letfa_ring
xtaps
+ node0 node1 node2 node3 node4 node5 node6 node7 node8 node9
+ node10 node11 node12 node13 node14 node15 node16 node17 node18 node19
+ node20 node21 node22 node23 node24 node25 node26 node27 node28 node29
+ node30 node31 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27
+ tap28 tap29 tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5
+ lt6 lt7 vddtaps 0 letfa_taps

* tap and lap-tap loads
xtapload0 tap0 vddload 0 tapload
xtapload1 tap1 vddload 0 tapload
xtapload2 tap2 vddload 0 tapload
xtapload3 tap3 vddload 0 tapload
xtapload4 tap4 vddload 0 tapload
xtapload5 tap5 vddload 0 tapload
xtapload6 tap6 vddload 0 tapload
xtapload7 tap7 vddload 0 tapload
xtapload8 tap8 vddload 0 tapload
xtapload9 tap9 vddload 0 tapload
xtapload10 tap10 vddload 0 tapload
xtapload11 tap11 vddload 0 tapload
xtapload12 tap12 vddload 0 tapload
xtapload13 tap13 vddload 0 tapload
xtapload14 tap14 vddload 0 tapload
xtapload15 tap15 vddload 0 tapload
xtapload16 tap16 vddload 0 tapload
xtapload17 tap17 vddload 0 tapload
xtapload18 tap18 vddload 0 tapload
xtapload19 tap19 vddload 0 tapload
xtapload20 tap20 vddload 0 tapload
xtapload21 tap21 vddload 0 tapload
xtapload22 tap22 vddload 0 tapload
xtapload23 tap23 vddload 0 tapload
xtapload24 tap24 vddload 0 tapload
xtapload25 tap25 vddload 0 tapload
xtapload26 tap26 vddload 0 tapload
xtapload27 tap27 vddload 0 tapload
xtapload28 tap28 vddload 0 tapload
xtapload29 tap29 vddload 0 tapload
xtapload30 tap30 vddload 0 tapload
xtapload31 tap31 vddload 0 tapload
xlapload0 lt0 vddload 0 lapload
xlapload1 lt1 vddload 0 lapload
xlapload2 lt2 vddload 0 lapload
xlapload3 lt3 vddload 0 lapload
xlapload4 lt4 vddload 0 lapload
xlapload5 lt5 vddload 0 lapload
xlapload6 lt6 vddload 0 lapload
xlapload7 lt7 vddload 0 lapload

* Charge kicks into node0, a triangle of kick_width each side. The first run holds them off
* to time the ring, and the second places one every 1 + 1/40 periods, 40 in all.
.param kick_start=1 kick_spacing=1n kick_charge=2f kick_width=10p
ikick 0 node0 pulse(0 {kick_charge/kick_width} {kick_start} {kick_width} {kick_width} 0 {kick_spacing})

.options method=trap klu bypass=1
.control
set num_threads=1
save v(node0) v(node8) v(node15) v(node16) v(node31)

* Time the free-running ring. Both runs step at most 12 ps, because the ring's simulated period
* moves by a few ps with the largest step.
tran 2p 10n 0 12p
meas tran first when v(node0)=0.9 rise=2
meas tran last when v(node0)=0.9 rise=4
let period = (last - first) / 2

* kicks from 16 ns on, after the ring has settled
let start = 16n
let spacing = period * (1 + 1 / 40)
let stop = start + 40 * spacing + 2 * period
print period start spacing
alterparam kick_start = $&start
alterparam kick_spacing = $&spacing
reset
tran 2p $&stop 0 12p
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(node0) v(node8) v(node15) v(node16) v(node31)
.endc
.end
