LETFA TDC read-rule bench
.include build/header_tt.spice
.include build/xschem/letfa_saff.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_tdc.spice

* ring timing
.param delta=55p tring={32*delta} sharp=6 tstart=0.1n
.param tref=0.89375n tfirst=2n
* The reference stays high for all but tlow of each period. At slow a flop deciding near its
* boundary needs up to 1 ns after its clock, which a half-period high phase would cut short,
* while the 100 MHz reference of the product stays high for 5 ns.
.param tlow=0.35n

* supplies
* The TDC has its own supply source, so that its power excludes the loads.
Vtdc vdd_tdc 0 {vdd}
Vload vdd_load 0 {vdd}

* taps
* Stand-in for the tap buffers through 200 ohm, tap k rising at tstart + k*delta. The edges
* are a clipped sine, 10 to 90% in about 100 ps as the tap buffers give (sharp=18 gives
* 35 ps). A clipped sine sets no breakpoints, where PULSE corners would set 136 a period.
Btap0 src0 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-0*delta)/tring)))
Rtap0 src0 tap0 200
Btap1 src1 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-1*delta)/tring)))
Rtap1 src1 tap1 200
Btap2 src2 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-2*delta)/tring)))
Rtap2 src2 tap2 200
Btap3 src3 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-3*delta)/tring)))
Rtap3 src3 tap3 200
Btap4 src4 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-4*delta)/tring)))
Rtap4 src4 tap4 200
Btap5 src5 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-5*delta)/tring)))
Rtap5 src5 tap5 200
Btap6 src6 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-6*delta)/tring)))
Rtap6 src6 tap6 200
Btap7 src7 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-7*delta)/tring)))
Rtap7 src7 tap7 200
Btap8 src8 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-8*delta)/tring)))
Rtap8 src8 tap8 200
Btap9 src9 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-9*delta)/tring)))
Rtap9 src9 tap9 200
Btap10 src10 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-10*delta)/tring)))
Rtap10 src10 tap10 200
Btap11 src11 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-11*delta)/tring)))
Rtap11 src11 tap11 200
Btap12 src12 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-12*delta)/tring)))
Rtap12 src12 tap12 200
Btap13 src13 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-13*delta)/tring)))
Rtap13 src13 tap13 200
Btap14 src14 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-14*delta)/tring)))
Rtap14 src14 tap14 200
Btap15 src15 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-15*delta)/tring)))
Rtap15 src15 tap15 200
Btap16 src16 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-16*delta)/tring)))
Rtap16 src16 tap16 200
Btap17 src17 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-17*delta)/tring)))
Rtap17 src17 tap17 200
Btap18 src18 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-18*delta)/tring)))
Rtap18 src18 tap18 200
Btap19 src19 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-19*delta)/tring)))
Rtap19 src19 tap19 200
Btap20 src20 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-20*delta)/tring)))
Rtap20 src20 tap20 200
Btap21 src21 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-21*delta)/tring)))
Rtap21 src21 tap21 200
Btap22 src22 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-22*delta)/tring)))
Rtap22 src22 tap22 200
Btap23 src23 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-23*delta)/tring)))
Rtap23 src23 tap23 200
Btap24 src24 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-24*delta)/tring)))
Rtap24 src24 tap24 200
Btap25 src25 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-25*delta)/tring)))
Rtap25 src25 tap25 200
Btap26 src26 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-26*delta)/tring)))
Rtap26 src26 tap26 200
Btap27 src27 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-27*delta)/tring)))
Rtap27 src27 tap27 200
Btap28 src28 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-28*delta)/tring)))
Rtap28 src28 tap28 200
Btap29 src29 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-29*delta)/tring)))
Rtap29 src29 tap29 200
Btap30 src30 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-30*delta)/tring)))
Rtap30 src30 tap30 200
Btap31 src31 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-31*delta)/tring)))
Rtap31 src31 tap31 200

* lap-logic taps
Blt0 src_lt0 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart)/tring)))
Rlt0 src_lt0 lt0 200
Blt4 src_lt4 0 V=vdd/2*(1+tanh(sharp*sin(2*pi*(time-tstart-16*delta)/tring)))
Rlt4 src_lt4 lt4 200

* reference, as the reference buffer gives it, 16.25 taps a period
Vref src_ref 0 PULSE(0 {vdd} {tfirst} 40p 40p {tref-tlow-40p} {tref})
Rref src_ref ref_int 50

* device under test
Xtdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt4
+ ref_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25 code26 code27
+ code28 code29 code30 code31 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2
+ cnt16_3 cnt16_4 cnt16_5 lap0_0 lap0_1 lap0_2 lap0_3 lap0_4 lap0_5 lap16_0 lap16_1 lap16_2 lap16_3
+ lap16_4 lap16_5 vdd_tdc 0 letfa_tdc

* loads
* Code and lap outputs drive one register input of the loop logic, the counters also feed
* the lap selectors of the flying adder (estimated here as one gate and 10 fF of wire).
Xload_code0 code0 0 0 vdd_load vdd_load load_code0 sky130_fd_sc_hd__inv_1
Xload_code1 code1 0 0 vdd_load vdd_load load_code1 sky130_fd_sc_hd__inv_1
Xload_code2 code2 0 0 vdd_load vdd_load load_code2 sky130_fd_sc_hd__inv_1
Xload_code3 code3 0 0 vdd_load vdd_load load_code3 sky130_fd_sc_hd__inv_1
Xload_code4 code4 0 0 vdd_load vdd_load load_code4 sky130_fd_sc_hd__inv_1
Xload_code5 code5 0 0 vdd_load vdd_load load_code5 sky130_fd_sc_hd__inv_1
Xload_code6 code6 0 0 vdd_load vdd_load load_code6 sky130_fd_sc_hd__inv_1
Xload_code7 code7 0 0 vdd_load vdd_load load_code7 sky130_fd_sc_hd__inv_1
Xload_code8 code8 0 0 vdd_load vdd_load load_code8 sky130_fd_sc_hd__inv_1
Xload_code9 code9 0 0 vdd_load vdd_load load_code9 sky130_fd_sc_hd__inv_1
Xload_code10 code10 0 0 vdd_load vdd_load load_code10 sky130_fd_sc_hd__inv_1
Xload_code11 code11 0 0 vdd_load vdd_load load_code11 sky130_fd_sc_hd__inv_1
Xload_code12 code12 0 0 vdd_load vdd_load load_code12 sky130_fd_sc_hd__inv_1
Xload_code13 code13 0 0 vdd_load vdd_load load_code13 sky130_fd_sc_hd__inv_1
Xload_code14 code14 0 0 vdd_load vdd_load load_code14 sky130_fd_sc_hd__inv_1
Xload_code15 code15 0 0 vdd_load vdd_load load_code15 sky130_fd_sc_hd__inv_1
Xload_code16 code16 0 0 vdd_load vdd_load load_code16 sky130_fd_sc_hd__inv_1
Xload_code17 code17 0 0 vdd_load vdd_load load_code17 sky130_fd_sc_hd__inv_1
Xload_code18 code18 0 0 vdd_load vdd_load load_code18 sky130_fd_sc_hd__inv_1
Xload_code19 code19 0 0 vdd_load vdd_load load_code19 sky130_fd_sc_hd__inv_1
Xload_code20 code20 0 0 vdd_load vdd_load load_code20 sky130_fd_sc_hd__inv_1
Xload_code21 code21 0 0 vdd_load vdd_load load_code21 sky130_fd_sc_hd__inv_1
Xload_code22 code22 0 0 vdd_load vdd_load load_code22 sky130_fd_sc_hd__inv_1
Xload_code23 code23 0 0 vdd_load vdd_load load_code23 sky130_fd_sc_hd__inv_1
Xload_code24 code24 0 0 vdd_load vdd_load load_code24 sky130_fd_sc_hd__inv_1
Xload_code25 code25 0 0 vdd_load vdd_load load_code25 sky130_fd_sc_hd__inv_1
Xload_code26 code26 0 0 vdd_load vdd_load load_code26 sky130_fd_sc_hd__inv_1
Xload_code27 code27 0 0 vdd_load vdd_load load_code27 sky130_fd_sc_hd__inv_1
Xload_code28 code28 0 0 vdd_load vdd_load load_code28 sky130_fd_sc_hd__inv_1
Xload_code29 code29 0 0 vdd_load vdd_load load_code29 sky130_fd_sc_hd__inv_1
Xload_code30 code30 0 0 vdd_load vdd_load load_code30 sky130_fd_sc_hd__inv_1
Xload_code31 code31 0 0 vdd_load vdd_load load_code31 sky130_fd_sc_hd__inv_1
Xload_lap0_0 lap0_0 0 0 vdd_load vdd_load load_lap0_0 sky130_fd_sc_hd__inv_1
Xload_lap0_1 lap0_1 0 0 vdd_load vdd_load load_lap0_1 sky130_fd_sc_hd__inv_1
Xload_lap0_2 lap0_2 0 0 vdd_load vdd_load load_lap0_2 sky130_fd_sc_hd__inv_1
Xload_lap0_3 lap0_3 0 0 vdd_load vdd_load load_lap0_3 sky130_fd_sc_hd__inv_1
Xload_lap0_4 lap0_4 0 0 vdd_load vdd_load load_lap0_4 sky130_fd_sc_hd__inv_1
Xload_lap0_5 lap0_5 0 0 vdd_load vdd_load load_lap0_5 sky130_fd_sc_hd__inv_1
Xload_lap16_0 lap16_0 0 0 vdd_load vdd_load load_lap16_0 sky130_fd_sc_hd__inv_1
Xload_lap16_1 lap16_1 0 0 vdd_load vdd_load load_lap16_1 sky130_fd_sc_hd__inv_1
Xload_lap16_2 lap16_2 0 0 vdd_load vdd_load load_lap16_2 sky130_fd_sc_hd__inv_1
Xload_lap16_3 lap16_3 0 0 vdd_load vdd_load load_lap16_3 sky130_fd_sc_hd__inv_1
Xload_lap16_4 lap16_4 0 0 vdd_load vdd_load load_lap16_4 sky130_fd_sc_hd__inv_1
Xload_lap16_5 lap16_5 0 0 vdd_load vdd_load load_lap16_5 sky130_fd_sc_hd__inv_1
Xload_cnt0_0 cnt0_0 0 0 vdd_load vdd_load load_cnt0_0 sky130_fd_sc_hd__inv_1
Cwire_cnt0_0 cnt0_0 0 10f
Xload_cnt0_1 cnt0_1 0 0 vdd_load vdd_load load_cnt0_1 sky130_fd_sc_hd__inv_1
Cwire_cnt0_1 cnt0_1 0 10f
Xload_cnt0_2 cnt0_2 0 0 vdd_load vdd_load load_cnt0_2 sky130_fd_sc_hd__inv_1
Cwire_cnt0_2 cnt0_2 0 10f
Xload_cnt0_3 cnt0_3 0 0 vdd_load vdd_load load_cnt0_3 sky130_fd_sc_hd__inv_1
Cwire_cnt0_3 cnt0_3 0 10f
Xload_cnt0_4 cnt0_4 0 0 vdd_load vdd_load load_cnt0_4 sky130_fd_sc_hd__inv_1
Cwire_cnt0_4 cnt0_4 0 10f
Xload_cnt0_5 cnt0_5 0 0 vdd_load vdd_load load_cnt0_5 sky130_fd_sc_hd__inv_1
Cwire_cnt0_5 cnt0_5 0 10f
Xload_cnt16_0 cnt16_0 0 0 vdd_load vdd_load load_cnt16_0 sky130_fd_sc_hd__inv_1
Cwire_cnt16_0 cnt16_0 0 10f
Xload_cnt16_1 cnt16_1 0 0 vdd_load vdd_load load_cnt16_1 sky130_fd_sc_hd__inv_1
Cwire_cnt16_1 cnt16_1 0 10f
Xload_cnt16_2 cnt16_2 0 0 vdd_load vdd_load load_cnt16_2 sky130_fd_sc_hd__inv_1
Cwire_cnt16_2 cnt16_2 0 10f
Xload_cnt16_3 cnt16_3 0 0 vdd_load vdd_load load_cnt16_3 sky130_fd_sc_hd__inv_1
Cwire_cnt16_3 cnt16_3 0 10f
Xload_cnt16_4 cnt16_4 0 0 vdd_load vdd_load load_cnt16_4 sky130_fd_sc_hd__inv_1
Cwire_cnt16_4 cnt16_4 0 10f
Xload_cnt16_5 cnt16_5 0 0 vdd_load vdd_load load_cnt16_5 sky130_fd_sc_hd__inv_1
Cwire_cnt16_5 cnt16_5 0 10f

* probes
.save v(ref_int) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27)
+ v(code28) v(code29) v(code30) v(code31) v(lap0_0) v(lap0_1) v(lap0_2) v(lap0_3) v(lap0_4)
+ v(lap0_5) v(lap16_0) v(lap16_1) v(lap16_2) v(lap16_3) v(lap16_4) v(lap16_5) v(cnt0_0) v(cnt0_1)
+ v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5) v(cnt16_0) v(cnt16_1) v(cnt16_2) v(cnt16_3) v(cnt16_4)
+ v(cnt16_5) v(tap0) i(vtdc)

.options method=trap klu bypass=1
.control
set num_threads=1
tran 5p 235n 0 10p
meas tran tdc_supply_current avg i(Vtdc) from=10n to=235n
set wr_singlescale
set wr_vecnames
linearize
wrdata tdc_read.txt v(ref_int) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27) v(code28) v(code29) v(code30) v(code31) v(lap0_0) v(lap0_1) v(lap0_2) v(lap0_3) v(lap0_4) v(lap0_5) v(lap16_0) v(lap16_1) v(lap16_2) v(lap16_3) v(lap16_4) v(lap16_5) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5) v(cnt16_0) v(cnt16_1) v(cnt16_2) v(cnt16_3) v(cnt16_4) v(cnt16_5) v(tap0)
.endc
.end
