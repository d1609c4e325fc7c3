* LETFA idle ring and lap counters for the range bench's frame

.include corner.spice
.include cells.spice
.include range_core.sp

* link pair as its tap loads, as the loop bench's idle core holds it
xtreeb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treeb vdd 0 letfa_tree32
ctreeb treeb 0 5f
xtreea tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 0 0 0 0
+ 0 vdd 0 0 0 vdd 0 0 0 0 0 0 0 treea vdd 0 letfa_tree32
ctreea treea 0 5f
clinklt0 lt0 0 6f
clinklt1 lt1 0 6f
clinklt2 lt2 0 6f
clinklt3 lt3 0 6f
clinklt4 lt4 0 6f
clinklt5 lt5 0 6f
clinklt6 lt6 0 6f
clinklt7 lt7 0 6f
clink0_0 cnt0_0 0 4f
clink0_1 cnt0_1 0 4f
clink0_2 cnt0_2 0 4f
clink0_3 cnt0_3 0 4f
clink0_4 cnt0_4 0 4f
clink0_5 cnt0_5 0 4f
clink16_0 cnt16_0 0 4f
clink16_1 cnt16_1 0 4f
clink16_2 cnt16_2 0 4f
clink16_3 cnt16_3 0 4f
clink16_4 cnt16_4 0 4f
clink16_5 cnt16_5 0 4f

.options method=trap klu bypass=1
.control
set num_threads=1
option numdgt=7
save v(tap0) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5)
tran 2p 10n 0 16p
echo "progress 10e-9"
set wr_singlescale
set wr_vecnames
wrdata range.txt v(tap0) v(cnt0_0) v(cnt0_1) v(cnt0_2) v(cnt0_3) v(cnt0_4) v(cnt0_5)
.endc
.end
