* predecode power at 300 MHz
.include build/header_tt.spice
.include build/xschem/letfa_tgmux2.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/letfa_tree32.spice

* supplies
* The predecode has its own source, so that its power excludes its tree.
vss vss 0 0
vdd vdd vss {vdd}
vpredecode vdd_predecode vss {vdd}

* path clock at 300 MHz through an or2_4 output impedance
vclock clock_src vss PULSE(0 {vdd} 1n 0.08n 0.08n 1.5867n 3.3333n)
rclock clock_src clock 300

* next select from the adder, 1 ns after each clock edge, for a word of 60.5 taps
* selects 28 25 21 18 14 11 7 4 0 29 25 22 18 15 11 8 4
vsum4 sum4_src vss PWL(0 {0*vdd} 2.0000n {0*vdd} 2.0800n {1*vdd} 8.6667n {1*vdd} 8.7467n {0*vdd}
+ 15.3333n {0*vdd} 15.4133n {1*vdd} 22.0000n {1*vdd} 22.0800n {0*vdd} 28.6667n {0*vdd} 28.7467n
+ {1*vdd} 35.3333n {1*vdd} 35.4133n {0*vdd} 42.0000n {0*vdd} 42.0800n {1*vdd} 48.6667n {1*vdd}
+ 48.7467n {0*vdd})
rsum4 sum4_src sum4 1k
vsum5 sum5_src vss PWL(0 {0*vdd} 8.6667n {0*vdd} 8.7467n {1*vdd} 22.0000n {1*vdd} 22.0800n {0*vdd}
+ 35.3333n {0*vdd} 35.4133n {1*vdd} 48.6667n {1*vdd} 48.7467n {0*vdd})
rsum5 sum5_src sum5 1k
vsum6 sum6_src vss PWL(0 {1*vdd} 2.0000n {1*vdd} 2.0800n {0*vdd} 5.3333n {0*vdd} 5.4133n {1*vdd}
+ 8.6667n {1*vdd} 8.7467n {0*vdd} 12.0000n {0*vdd} 12.0800n {1*vdd} 15.3333n {1*vdd} 15.4133n
+ {0*vdd} 18.6667n {0*vdd} 18.7467n {1*vdd} 25.3333n {1*vdd} 25.4133n {0*vdd} 28.6667n {0*vdd}
+ 28.7467n {1*vdd} 32.0000n {1*vdd} 32.0800n {0*vdd} 35.3333n {0*vdd} 35.4133n {1*vdd} 38.6667n
+ {1*vdd} 38.7467n {0*vdd} 42.0000n {0*vdd} 42.0800n {1*vdd} 45.3333n {1*vdd} 45.4133n {0*vdd}
+ 52.0000n {0*vdd} 52.0800n {1*vdd})
rsum6 sum6_src sum6 1k
vsum7 sum7_src vss PWL(0 {1*vdd} 5.3333n {1*vdd} 5.4133n {0*vdd} 12.0000n {0*vdd} 12.0800n {1*vdd}
+ 18.6667n {1*vdd} 18.7467n {0*vdd} 28.6667n {0*vdd} 28.7467n {1*vdd} 35.3333n {1*vdd} 35.4133n
+ {0*vdd} 42.0000n {0*vdd} 42.0800n {1*vdd} 52.0000n {1*vdd} 52.0800n {0*vdd})
rsum7 sum7_src sum7 1k
vsum8 sum8_src vss PWL(0 {1*vdd} 12.0000n {1*vdd} 12.0800n {0*vdd} 28.6667n {0*vdd} 28.7467n
+ {1*vdd} 42.0000n {1*vdd} 42.0800n {0*vdd})
rsum8 sum8_src sum8 1k

* predecode under test, loaded by its tree with the taps held low
xpredecode sum4 sum5 sum6 sum7 sum8 clock row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6
+ col7 vdd_predecode vss letfa_predecode
xtree vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ sum4 sum5 sum6 sum7 sum8 row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 out vdd vss
+ letfa_tree32

.options method=trap
.control
set num_threads=1
tran 2p 55.333n 0 10p
* twelve whole periods after the first four
meas tran predecode_current avg i(vpredecode) from=14.3333n to=54.3333n
meas tran predecode_supply avg v(vdd_predecode) from=14.3333n to=54.3333n
meas tran row_rise when v(row1)=0.9 rise=1
let predecode_power_uw = -predecode_current * predecode_supply * 1e6
print predecode_power_uw row_rise
.endc
.end
