* flying-adder path adder settling
.include build/header_tt.spice
.include build/xschem/letfa_tgmux2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_tree32.spice
.include spice/letfa_merge.spice
.include spice/letfa_fa_path.spice

* supplies
vss vss 0 0
vdd vdd vss {vdd}

* idle taps and lap inputs
rtaps tapidle vss 200
rtap0 tap0 tapidle 1
rtap1 tap1 tapidle 1
rtap2 tap2 tapidle 1
rtap3 tap3 tapidle 1
rtap4 tap4 tapidle 1
rtap5 tap5 tapidle 1
rtap6 tap6 tapidle 1
rtap7 tap7 tapidle 1
rtap8 tap8 tapidle 1
rtap9 tap9 tapidle 1
rtap10 tap10 tapidle 1
rtap11 tap11 tapidle 1
rtap12 tap12 tapidle 1
rtap13 tap13 tapidle 1
rtap14 tap14 tapidle 1
rtap15 tap15 tapidle 1
rtap16 tap16 tapidle 1
rtap17 tap17 tapidle 1
rtap18 tap18 tapidle 1
rtap19 tap19 tapidle 1
rtap20 tap20 tapidle 1
rtap21 tap21 tapidle 1
rtap22 tap22 tapidle 1
rtap23 tap23 tapidle 1
rtap24 tap24 tapidle 1
rtap25 tap25 tapidle 1
rtap26 tap26 tapidle 1
rtap27 tap27 tapidle 1
rtap28 tap28 tapidle 1
rtap29 tap29 tapidle 1
rtap30 tap30 tapidle 1
rtap31 tap31 tapidle 1
rlt0 lt0 tapidle 1
rlt1 lt1 tapidle 1
rlt2 lt2 tapidle 1
rlt3 lt3 tapidle 1
rlt4 lt4 tapidle 1
rlt5 lt5 tapidle 1
rlt6 lt6 tapidle 1
rlt7 lt7 tapidle 1
rlap lapidle vss 200
rlaplapa0 lapa0 lapidle 1
rlaplapa1 lapa1 lapidle 1
rlaplapa2 lapa2 lapidle 1
rlaplapb0 lapb0 lapidle 1
rlaplapb1 lapb1 lapidle 1
rlaplapb2 lapb2 lapidle 1

* word 0, then 1, then 4095 so that the last sum carries through all twelve bits
vinc0 inc0_src vss PWL(0 0 1.48n 0 1.52n {vdd} 2.98n {vdd} 3.02n {vdd})
rinc0 inc0_src inc0 200
vinc1 inc1_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc1 inc1_src inc1 200
vinc2 inc2_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc2 inc2_src inc2 200
vinc3 inc3_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc3 inc3_src inc3 200
vinc4 inc4_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc4 inc4_src inc4 200
vinc5 inc5_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc5 inc5_src inc5 200
vinc6 inc6_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc6 inc6_src inc6 200
vinc7 inc7_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc7 inc7_src inc7 200
vinc8 inc8_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc8 inc8_src inc8 200
vinc9 inc9_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc9 inc9_src inc9 200
vinc10 inc10_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc10 inc10_src inc10 200
vinc11 inc11_src vss PWL(0 0 1.48n 0 1.52n 0 2.98n 0 3.02n {vdd})
rinc11 inc11_src inc11 200

* load clock and run
vld ld_src vss PWL(0 0 1n 0 1.04n {vdd} 1.3n {vdd} 1.34n 0 2.5n 0 2.54n {vdd} 2.8n {vdd} 2.84n 0 4n 0 4.04n {vdd} 4.3n {vdd} 4.34n 0)
rld ld_src ldclk 200
vrun run_src vss PWL(0 0 3.28n 0 3.32n {vdd})
rrun run_src run 200
venable enable vss 0

* path under test
x1 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0 lapa1 lapa2 lapb0 lapb1 lapb2 inc0 inc1 inc2 inc3 inc4 inc5 inc6 inc7 inc8 inc9 inc10 inc11 run ldclk vss vss vss enable edge vdd vss letfa_fa_path

.options method=trap
.control
set num_threads=1
tran 1p 7n 0 5p
meas tran clock when v(x1.pclk)=0.9 rise=3
meas tran word when v(x1.w11)=0.9 rise=1
meas tran settled when v(x1.sum11)=0.9 fall=last
let adder_delay_ps = (settled - clock) * 1e12
let ripple_ps = (settled - word) * 1e12
print adder_delay_ps ripple_ps
.endc
.end
