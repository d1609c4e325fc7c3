* LETFA closed loop on transistors

.include corner.spice
.include cells.spice
.include loop_core.sp
.include ../spice/letfa_tree32.spice
.include ../spice/letfa_merge.spice
.include ../spice/letfa_fa_path.spice
.include ../spice/letfa_fa.spice

* reference source through 50 ohm, and the stop time
.include reference.spice
rref ref_source ref 50

* flying adder, one pair for each clock
xlink tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1
+ lt2 lt3 lt4 lt5 lt6 lt7 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2 cnt16_3
+ cnt16_4 cnt16_5 incb0 incb1 incb2 incb3 incb4 incb5 incb6 incb7 incb8 incb9 incb10 incb11 inca0
+ inca1 inca2 inca3 inca4 inca5 inca6 inca7 inca8 inca9 inca10 inca11 run ldclk clk_core vdd 0
+ letfa_fa_pair
xquad tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1
+ lt2 lt3 lt4 lt5 lt6 lt7 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2 cnt16_3
+ cnt16_4 cnt16_5 incqb0 incqb1 incqb2 incqb3 incqb4 incqb5 incqb6 incqb7 incqb8 incqb9 incqb10
+ incqb11 incqa0 incqa1 incqa2 incqa3 incqa4 incqa5 incqa6 incqa7 incqa8 incqa9 incqa10 incqa11 run
+ ldclk clkq_core vdd 0 letfa_fa_pair

* output drivers and pad loads
xdriverclk clk_core clk vdd 0 letfa_driver
xdriverclkq clkq_core clkq vdd 0 letfa_driver
cclk clk 0 0.5p
cclkq clkq 0 0.5p
cclkcore clk_core 0 10f

* loop logic through d_cosim, pins in the order of rtl/letfa_ctrl_cosim.sv
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asense [ref_int clk_core code31 code30 code29 code28 code27 code26 code25 code24 code23 code22
+ code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 lap0_5 lap0_4 lap0_3 lap0_2 lap0_1 lap0_0 lap16_5
+ lap16_4 lap16_3 lap16_2 lap16_1 lap16_0] [d_ref_int d_clk_core d_code31 d_code30 d_code29 d_code28
+ d_code27 d_code26 d_code25 d_code24 d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17
+ d_code16 d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_lap0_5 d_lap0_4 d_lap0_3 d_lap0_2 d_lap0_1
+ d_lap0_0 d_lap16_5 d_lap16_4 d_lap16_3 d_lap16_2 d_lap16_1 d_lap16_0] sense
vreset reset_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
areset [reset_source] [d_rst_n] sense
.model high d_pullup load=1f
.model low d_pulldown load=1f
a_start d_start high
.include preset.spice
.include logic.spice
actrl [d_ref_int d_clk_core d_rst_n d_start d_preset_lock d_cfg_word10 d_cfg_word9 d_cfg_word8
+ d_cfg_word7 d_cfg_word6 d_cfg_word5 d_cfg_word4 d_cfg_word3 d_cfg_word2 d_cfg_word1 d_cfg_word0
+ d_cfg_n8 d_cfg_n7 d_cfg_n6 d_cfg_n5 d_cfg_n4 d_cfg_n3 d_cfg_n2 d_cfg_n1 d_cfg_n0 d_code31 d_code30
+ d_code29 d_code28 d_code27 d_code26 d_code25 d_code24 d_code23 d_code22 d_code21 d_code20 d_code19
+ d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_lap0_5 d_lap0_4 d_lap0_3
+ d_lap0_2 d_lap0_1 d_lap0_0 d_lap16_5 d_lap16_4 d_lap16_3 d_lap16_2 d_lap16_1 d_lap16_0] [d_incb11
+ d_incb10 d_incb9 d_incb8 d_incb7 d_incb6 d_incb5 d_incb4 d_incb3 d_incb2 d_incb1 d_incb0 d_inca11
+ d_inca10 d_inca9 d_inca8 d_inca7 d_inca6 d_inca5 d_inca4 d_inca3 d_inca2 d_inca1 d_inca0 d_incqb11
+ d_incqb10 d_incqb9 d_incqb8 d_incqb7 d_incqb6 d_incqb5 d_incqb4 d_incqb3 d_incqb2 d_incqb1
+ d_incqb0 d_incqa11 d_incqa10 d_incqa9 d_incqa8 d_incqa7 d_incqa6 d_incqa5 d_incqa4 d_incqa3
+ d_incqa2 d_incqa1 d_incqa0 d_run d_ldclk d_pd d_enhanced_on] ctrl
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p
adrive [d_incb11 d_incb10 d_incb9 d_incb8 d_incb7 d_incb6 d_incb5 d_incb4 d_incb3 d_incb2 d_incb1
+ d_incb0 d_inca11 d_inca10 d_inca9 d_inca8 d_inca7 d_inca6 d_inca5 d_inca4 d_inca3 d_inca2 d_inca1
+ d_inca0 d_incqb11 d_incqb10 d_incqb9 d_incqb8 d_incqb7 d_incqb6 d_incqb5 d_incqb4 d_incqb3
+ d_incqb2 d_incqb1 d_incqb0 d_incqa11 d_incqa10 d_incqa9 d_incqa8 d_incqa7 d_incqa6 d_incqa5
+ d_incqa4 d_incqa3 d_incqa2 d_incqa1 d_incqa0 d_run d_ldclk d_pd d_enhanced_on] [incb11 incb10
+ incb9 incb8 incb7 incb6 incb5 incb4 incb3 incb2 incb1 incb0 inca11 inca10 inca9 inca8 inca7 inca6
+ inca5 inca4 inca3 inca2 inca1 inca0 incqb11 incqb10 incqb9 incqb8 incqb7 incqb6 incqb5 incqb4
+ incqb3 incqb2 incqb1 incqb0 incqa11 incqa10 incqa9 incqa8 incqa7 incqa6 incqa5 incqa4 incqa3
+ incqa2 incqa1 incqa0 run ldclk pd enhanced_on] drive

* Run in steps of report_step and print each, so that the script can show progress. The
* breakpoints only pause the run and leave its time points as one tran would.
.options method=trap klu bypass=1
.control
set num_threads=1
* Save the probes and the TDC's held outputs alone, since a .control run keeps every node
* otherwise. The partial records carry the probes only.
set probes = ( v(ref_int) v(clk) v(clkq) v(tap0) v(pd) v(ldclk) v(run) v(enhanced_on) i(vsupply) )
set sampled = ( v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25) v(code26) v(code27)
+ v(code28) v(code29) v(code30) v(code31) v(lap0_0) v(lap0_1) v(lap0_2) v(lap0_3) v(lap0_4)
+ v(lap0_5) v(lap16_0) v(lap16_1) v(lap16_2) v(lap16_3) v(lap16_4) v(lap16_5) )
save $probes $sampled
let mark = report_step
let writes = 0
stop when time > $&mark
tran 2p $&stop_time 0 16p
set wr_singlescale
set wr_vecnames
while mark < stop_time
  echo "progress $&mark"
  * every fourth pause, the waveforms so far, so that a run cut short still leaves a record
  let writes = writes + 1
  if writes = 4
    wrdata loop_partial.txt $probes
    let writes = 0
  end
  delete all
  let mark = mark + report_step
  stop when time > $&mark
  resume
end
echo "progress $&stop_time"
wrdata loop.txt $probes $sampled
.endc
.end
