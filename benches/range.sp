* LETFA output range, ring, taps and link pair open loop

.include corner.spice
.include cells.spice
.include range_core.sp
.include ../spice/letfa_merge.spice
.include ../spice/letfa_fa_path.spice
.include ../spice/letfa_fa.spice

* words, loads and run through 200 ohm, and the stop time
.include stimulus.spice

* link pair
xlink tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 lt0 lt1
+ lt2 lt3 lt4 lt5 lt6 lt7 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0 cnt16_1 cnt16_2 cnt16_3
+ cnt16_4 cnt16_5 incb0 incb1 incb2 incb3 incb4 incb5 incb6 incb7 incb8 incb9 incb10 incb11 inca0
+ inca1 inca2 inca3 inca4 inca5 inca6 inca7 inca8 inca9 inca10 inca11 run ldclk clk_core vdd 0
+ letfa_fa_pair

* driver into the pad load
xdriverclk clk_core clk vdd 0 letfa_driver
cclk clk 0 0.5p
cclkcore clk_core 0 10f

* Run in steps of report_step and print each, so that the script can show progress. The
* breakpoints only pause the run and leave its time points as one tran would.
.options method=trap klu bypass=1
.control
set num_threads=1
option numdgt=7
save v(tap0) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5) v(clk_core) v(run) v(xlink.edge_rise) v(xlink.edge_fall)
let mark = report_step
stop when time > $&mark
tran 2p $&stop_time 0 16p
while mark < stop_time
  echo "progress $&mark"
  delete all
  let mark = mark + report_step
  stop when time > $&mark
  resume
end
echo "progress $&stop_time"
set wr_singlescale
set wr_vecnames
wrdata range.txt v(tap0) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5) v(clk_core) v(run) v(xlink.edge_rise) v(xlink.edge_fall)
.endc
.end
