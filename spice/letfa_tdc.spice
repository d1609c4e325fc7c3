* LETFA half-tap TDC

.subckt letfa_tdc tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 lt0 lt4 ref_int code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ code12 code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25
+ code26 code27 code28 code29 code30 code31 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1
+ cnt16_2 cnt16_3 cnt16_4 cnt16_5 lap0_0 lap0_1 lap0_2 lap0_3 lap0_4 lap0_5 lap16_0 lap16_1 lap16_2
+ lap16_3 lap16_4 lap16_5 vdd vss

* reference tree
* One root and four flop branches of equal depth and equal load (eight flops each), so that
* every flop sees the rising ref_int edge at the same instant.
Xroot ref_int vss vss vdd vdd ref_root sky130_fd_sc_hd__clkbuf_8  ; drive 8: five branch inputs and the trunk
Cref_root ref_root vss 20f  ; estimated trunk wire, about 150 um
Xbranch0 ref_root vss vss vdd vdd ref_clk0 sky130_fd_sc_hd__clkbuf_8  ; drive 8: eight flop clocks, about 50 fF
Cref_clk0 ref_clk0 vss 15f  ; estimated branch wire, about 100 um
Xbranch1 ref_root vss vss vdd vdd ref_clk1 sky130_fd_sc_hd__clkbuf_8  ; drive 8: eight flop clocks, about 50 fF
Cref_clk1 ref_clk1 vss 15f  ; estimated branch wire, about 100 um
Xbranch2 ref_root vss vss vdd vdd ref_clk2 sky130_fd_sc_hd__clkbuf_8  ; drive 8: eight flop clocks, about 50 fF
Cref_clk2 ref_clk2 vss 15f  ; estimated branch wire, about 100 um
Xbranch3 ref_root vss vss vdd vdd ref_clk3 sky130_fd_sc_hd__clkbuf_8  ; drive 8: eight flop clocks, about 50 fF
Cref_clk3 ref_clk3 vss 15f  ; estimated branch wire, about 100 um
Xbranch_lap ref_root vss vss vdd vdd ref_lap sky130_fd_sc_hd__clkbuf_4  ; drive 4: twelve register clocks, about 25 fF
Cref_lap ref_lap vss 10f  ; estimated branch wire, about 70 um

* tap wires
* Every tap runs to four flop inputs, so every tap carries the same estimated wire.
Ctap0 tap0 vss 5f  ; estimated wire, about 40 um
Ctap1 tap1 vss 5f  ; estimated wire, about 40 um
Ctap2 tap2 vss 5f  ; estimated wire, about 40 um
Ctap3 tap3 vss 5f  ; estimated wire, about 40 um
Ctap4 tap4 vss 5f  ; estimated wire, about 40 um
Ctap5 tap5 vss 5f  ; estimated wire, about 40 um
Ctap6 tap6 vss 5f  ; estimated wire, about 40 um
Ctap7 tap7 vss 5f  ; estimated wire, about 40 um
Ctap8 tap8 vss 5f  ; estimated wire, about 40 um
Ctap9 tap9 vss 5f  ; estimated wire, about 40 um
Ctap10 tap10 vss 5f  ; estimated wire, about 40 um
Ctap11 tap11 vss 5f  ; estimated wire, about 40 um
Ctap12 tap12 vss 5f  ; estimated wire, about 40 um
Ctap13 tap13 vss 5f  ; estimated wire, about 40 um
Ctap14 tap14 vss 5f  ; estimated wire, about 40 um
Ctap15 tap15 vss 5f  ; estimated wire, about 40 um
Ctap16 tap16 vss 5f  ; estimated wire, about 40 um
Ctap17 tap17 vss 5f  ; estimated wire, about 40 um
Ctap18 tap18 vss 5f  ; estimated wire, about 40 um
Ctap19 tap19 vss 5f  ; estimated wire, about 40 um
Ctap20 tap20 vss 5f  ; estimated wire, about 40 um
Ctap21 tap21 vss 5f  ; estimated wire, about 40 um
Ctap22 tap22 vss 5f  ; estimated wire, about 40 um
Ctap23 tap23 vss 5f  ; estimated wire, about 40 um
Ctap24 tap24 vss 5f  ; estimated wire, about 40 um
Ctap25 tap25 vss 5f  ; estimated wire, about 40 um
Ctap26 tap26 vss 5f  ; estimated wire, about 40 um
Ctap27 tap27 vss 5f  ; estimated wire, about 40 um
Ctap28 tap28 vss 5f  ; estimated wire, about 40 um
Ctap29 tap29 vss 5f  ; estimated wire, about 40 um
Ctap30 tap30 vss 5f  ; estimated wire, about 40 um
Ctap31 tap31 vss 5f  ; estimated wire, about 40 um

* full-tap flops, tap k against tap k+16
* Both inputs of a side take the same tap, so these flops load and time like the half-tap ones.
Xflop0 tap0 tap0 tap16 tap16 ref_clk0 code0 codeb0 vdd vss letfa_saff
Xflop1 tap1 tap1 tap17 tap17 ref_clk0 code1 codeb1 vdd vss letfa_saff
Xflop2 tap2 tap2 tap18 tap18 ref_clk0 code2 codeb2 vdd vss letfa_saff
Xflop3 tap3 tap3 tap19 tap19 ref_clk0 code3 codeb3 vdd vss letfa_saff
Xflop4 tap4 tap4 tap20 tap20 ref_clk1 code4 codeb4 vdd vss letfa_saff
Xflop5 tap5 tap5 tap21 tap21 ref_clk1 code5 codeb5 vdd vss letfa_saff
Xflop6 tap6 tap6 tap22 tap22 ref_clk1 code6 codeb6 vdd vss letfa_saff
Xflop7 tap7 tap7 tap23 tap23 ref_clk1 code7 codeb7 vdd vss letfa_saff
Xflop8 tap8 tap8 tap24 tap24 ref_clk2 code8 codeb8 vdd vss letfa_saff
Xflop9 tap9 tap9 tap25 tap25 ref_clk2 code9 codeb9 vdd vss letfa_saff
Xflop10 tap10 tap10 tap26 tap26 ref_clk2 code10 codeb10 vdd vss letfa_saff
Xflop11 tap11 tap11 tap27 tap27 ref_clk2 code11 codeb11 vdd vss letfa_saff
Xflop12 tap12 tap12 tap28 tap28 ref_clk3 code12 codeb12 vdd vss letfa_saff
Xflop13 tap13 tap13 tap29 tap29 ref_clk3 code13 codeb13 vdd vss letfa_saff
Xflop14 tap14 tap14 tap30 tap30 ref_clk3 code14 codeb14 vdd vss letfa_saff
Xflop15 tap15 tap15 tap31 tap31 ref_clk3 code15 codeb15 vdd vss letfa_saff

* half-tap flops, taps k and k+1 against taps k+16 and k+17
* The sums of the two sides cross halfway between the crossings of the full-tap flops k and k+1,
* at the mid-rail common mode. With these pairs every tap drives exactly four inputs.
Xflop16 tap0 tap1 tap16 tap17 ref_clk0 code16 codeb16 vdd vss letfa_saff
Xflop17 tap1 tap2 tap17 tap18 ref_clk0 code17 codeb17 vdd vss letfa_saff
Xflop18 tap2 tap3 tap18 tap19 ref_clk0 code18 codeb18 vdd vss letfa_saff
Xflop19 tap3 tap4 tap19 tap20 ref_clk0 code19 codeb19 vdd vss letfa_saff
Xflop20 tap4 tap5 tap20 tap21 ref_clk1 code20 codeb20 vdd vss letfa_saff
Xflop21 tap5 tap6 tap21 tap22 ref_clk1 code21 codeb21 vdd vss letfa_saff
Xflop22 tap6 tap7 tap22 tap23 ref_clk1 code22 codeb22 vdd vss letfa_saff
Xflop23 tap7 tap8 tap23 tap24 ref_clk1 code23 codeb23 vdd vss letfa_saff
Xflop24 tap8 tap9 tap24 tap25 ref_clk2 code24 codeb24 vdd vss letfa_saff
Xflop25 tap9 tap10 tap25 tap26 ref_clk2 code25 codeb25 vdd vss letfa_saff
Xflop26 tap10 tap11 tap26 tap27 ref_clk2 code26 codeb26 vdd vss letfa_saff
Xflop27 tap11 tap12 tap27 tap28 ref_clk2 code27 codeb27 vdd vss letfa_saff
Xflop28 tap12 tap13 tap28 tap29 ref_clk3 code28 codeb28 vdd vss letfa_saff
Xflop29 tap13 tap14 tap29 tap30 ref_clk3 code29 codeb29 vdd vss letfa_saff
Xflop30 tap14 tap15 tap30 tap31 ref_clk3 code30 codeb30 vdd vss letfa_saff
Xflop31 tap15 tap16 tap31 tap0 ref_clk3 code31 codeb31 vdd vss letfa_saff

* Gray lap counter on tap 0
* The state is held in Gray code, so exactly one output changes per lap and every output
* comes straight from a flop. The increment needs no reset because every state is valid.
Xparity_a cnt0_0 cnt0_1 vss vss vdd vdd parity_a sky130_fd_sc_hd__xor2_1
Xparity_b cnt0_2 cnt0_3 vss vss vdd vdd parity_b sky130_fd_sc_hd__xor2_1
Xparity_c cnt0_4 cnt0_5 vss vss vdd vdd parity_c sky130_fd_sc_hd__xor2_1
Xparity_ab parity_a parity_b vss vss vdd vdd parity_ab sky130_fd_sc_hd__xor2_1
Xparity parity_ab parity_c vss vss vdd vdd parity sky130_fd_sc_hd__xor2_1

* toggle enables
Xlow01 cnt0_0 cnt0_1 vss vss vdd vdd low01 sky130_fd_sc_hd__nor2_1
Xlow012 cnt0_0 cnt0_1 cnt0_2 vss vss vdd vdd low012 sky130_fd_sc_hd__nor3_1
Xlow0123 cnt0_0 cnt0_1 cnt0_2 cnt0_3 vss vss vdd vdd low0123 sky130_fd_sc_hd__nor4_1
Xupper cnt0_4 cnt0_5 vss vss vdd vdd upper sky130_fd_sc_hd__or2_1
Xtoggle1 parity cnt0_0 vss vss vdd vdd toggle1 sky130_fd_sc_hd__and2_1
Xtoggle2 cnt0_0 parity cnt0_1 vss vss vdd vdd toggle2 sky130_fd_sc_hd__and3b_1
Xtoggle3 parity cnt0_2 low01 vss vss vdd vdd toggle3 sky130_fd_sc_hd__and3_1
Xtoggle4 parity cnt0_3 low012 vss vss vdd vdd toggle4 sky130_fd_sc_hd__and3_1
Xtoggle5 parity upper low0123 vss vss vdd vdd toggle5 sky130_fd_sc_hd__and3_1

* next state
Xnext0 cnt0_0 parity vss vss vdd vdd next0 sky130_fd_sc_hd__xnor2_1
Xnext1 cnt0_1 toggle1 vss vss vdd vdd next1 sky130_fd_sc_hd__xor2_1
Xnext2 cnt0_2 toggle2 vss vss vdd vdd next2 sky130_fd_sc_hd__xor2_1
Xnext3 cnt0_3 toggle3 vss vss vdd vdd next3 sky130_fd_sc_hd__xor2_1
Xnext4 cnt0_4 toggle4 vss vss vdd vdd next4 sky130_fd_sc_hd__xor2_1
Xnext5 cnt0_5 toggle5 vss vss vdd vdd next5 sky130_fd_sc_hd__xor2_1

* counter flops
Xcnt0_reg0 lt0 next0 vss vss vdd vdd cnt0_0 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt0_reg1 lt0 next1 vss vss vdd vdd cnt0_1 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt0_reg2 lt0 next2 vss vss vdd vdd cnt0_2 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt0_reg3 lt0 next3 vss vss vdd vdd cnt0_3 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt0_reg4 lt0 next4 vss vss vdd vdd cnt0_4 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt0_reg5 lt0 next5 vss vss vdd vdd cnt0_5 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors

* copy on tap 16
Xcnt16_reg0 lt4 cnt0_0 vss vss vdd vdd cnt16_0 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt16_reg1 lt4 cnt0_1 vss vss vdd vdd cnt16_1 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt16_reg2 lt4 cnt0_2 vss vss vdd vdd cnt16_2 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt16_reg3 lt4 cnt0_3 vss vss vdd vdd cnt16_3 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt16_reg4 lt4 cnt0_4 vss vss vdd vdd cnt16_4 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors
Xcnt16_reg5 lt4 cnt0_5 vss vss vdd vdd cnt16_5 sky130_fd_sc_hd__dfxtp_2  ; drive 2: also feeds the lap selectors

* lap registers on the reference edge
Xlap0_reg0 ref_lap cnt0_0 vss vss vdd vdd lap0_0 sky130_fd_sc_hd__dfxtp_1
Xlap0_reg1 ref_lap cnt0_1 vss vss vdd vdd lap0_1 sky130_fd_sc_hd__dfxtp_1
Xlap0_reg2 ref_lap cnt0_2 vss vss vdd vdd lap0_2 sky130_fd_sc_hd__dfxtp_1
Xlap0_reg3 ref_lap cnt0_3 vss vss vdd vdd lap0_3 sky130_fd_sc_hd__dfxtp_1
Xlap0_reg4 ref_lap cnt0_4 vss vss vdd vdd lap0_4 sky130_fd_sc_hd__dfxtp_1
Xlap0_reg5 ref_lap cnt0_5 vss vss vdd vdd lap0_5 sky130_fd_sc_hd__dfxtp_1
Xlap16_reg0 ref_lap cnt16_0 vss vss vdd vdd lap16_0 sky130_fd_sc_hd__dfxtp_1
Xlap16_reg1 ref_lap cnt16_1 vss vss vdd vdd lap16_1 sky130_fd_sc_hd__dfxtp_1
Xlap16_reg2 ref_lap cnt16_2 vss vss vdd vdd lap16_2 sky130_fd_sc_hd__dfxtp_1
Xlap16_reg3 ref_lap cnt16_3 vss vss vdd vdd lap16_3 sky130_fd_sc_hd__dfxtp_1
Xlap16_reg4 ref_lap cnt16_4 vss vss vdd vdd lap16_4 sky130_fd_sc_hd__dfxtp_1
Xlap16_reg5 ref_lap cnt16_5 vss vss vdd vdd lap16_5 sky130_fd_sc_hd__dfxtp_1

.ends letfa_tdc
