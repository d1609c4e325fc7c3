* Flying adder pair, written by tools/make_flying_adder.py

* One pair makes one clock: its rising path and falling path are interlocked by the
* toggle flop. The flying adder is two pairs, paths B and A for clk_core and paths QB
* and QA for clkq_core. Two pairs keep each subcircuit under the 99 ports that
* ngspice 45 reads correctly.

.subckt letfa_fa_pair tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 cnt0_0 cnt0_1 cnt0_2 cnt0_3 cnt0_4 cnt0_5 cnt16_0
+ cnt16_1 cnt16_2 cnt16_3 cnt16_4 cnt16_5 rise0 rise1 rise2 rise3 rise4 rise5 rise6 rise7 rise8
+ rise9 rise10 rise11 fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall7 fall8 fall9 fall10 fall11
+ run ldclk clk_out vdd vss

* The paths compare Gray bits 0 and 1 and binary bit 2 of each counter with bits that
* they derive from their own target. Counter 0 feeds two comparators in each sub-path,
* counter 16 one.
* Bit 2 through three xor levels reached the gate flops on lap taps 4 and 20 after
* their clock at slow, so each pair registers the next lap's bit 2 on the counter's
* own clock tap. The register's input has most of a lap to settle.
* lap bits of counter 0
xgx0_54 cnt0_5 cnt0_4 vss vss vdd vdd x0_54 sky130_fd_sc_hd__xor2_1
xgx0_32 cnt0_3 cnt0_2 vss vss vdd vdd x0_32 sky130_fd_sc_hd__xor2_1
xbin0_2 x0_54 x0_32 vss vss vdd vdd b0_2 sky130_fd_sc_hd__xor2_1
* next binary bit 2 of counter 0
xbin0_1 cnt0_1 b0_2 vss vss vdd vdd b0_1 sky130_fd_sc_hd__xor2_1
xbin0_0 cnt0_0 b0_1 vss vss vdd vdd b0_0 sky130_fd_sc_hd__xor2_1
xcarry0 b0_0 b0_1 vss vss vdd vdd carry0 sky130_fd_sc_hd__and2_1
xnext0 b0_2 carry0 vss vss vdd vdd next0_2 sky130_fd_sc_hd__xor2_1
* Each sub-path of the two paths has its own buffers and bit 2 register, so the
* gate flops on lap taps 4 and 20 see no more load than with one tree a path.
xlapa0_s0 cnt0_0 vss vss vdd vdd lapa0_s0 sky130_fd_sc_hd__buf_2 $ four comparators
xlapa1_s0 cnt0_1 vss vss vdd vdd lapa1_s0 sky130_fd_sc_hd__buf_2 $ four comparators
xlapa2_s0 lt0 next0_2 vss vss vdd vdd lapa2_s0 sky130_fd_sc_hd__dfxtp_2 $ four comparators
xlapa0_s1 cnt0_0 vss vss vdd vdd lapa0_s1 sky130_fd_sc_hd__buf_2 $ four comparators
xlapa1_s1 cnt0_1 vss vss vdd vdd lapa1_s1 sky130_fd_sc_hd__buf_2 $ four comparators
xlapa2_s1 lt0 next0_2 vss vss vdd vdd lapa2_s1 sky130_fd_sc_hd__dfxtp_2 $ four comparators

* lap bits of counter 16
xgx16_54 cnt16_5 cnt16_4 vss vss vdd vdd x16_54 sky130_fd_sc_hd__xor2_1
xgx16_32 cnt16_3 cnt16_2 vss vss vdd vdd x16_32 sky130_fd_sc_hd__xor2_1
xbin16_2 x16_54 x16_32 vss vss vdd vdd b16_2 sky130_fd_sc_hd__xor2_1
* next binary bit 2 of counter 16
xbin16_1 cnt16_1 b16_2 vss vss vdd vdd b16_1 sky130_fd_sc_hd__xor2_1
xbin16_0 cnt16_0 b16_1 vss vss vdd vdd b16_0 sky130_fd_sc_hd__xor2_1
xcarry16 b16_0 b16_1 vss vss vdd vdd carry16 sky130_fd_sc_hd__and2_1
xnext16 b16_2 carry16 vss vss vdd vdd next16_2 sky130_fd_sc_hd__xor2_1
* Each sub-path of the two paths has its own buffers and bit 2 register, so the
* gate flops on lap taps 4 and 20 see no more load than with one tree a path.
xlapb0_s0 cnt16_0 vss vss vdd vdd lapb0_s0 sky130_fd_sc_hd__buf_2 $ two comparators
xlapb1_s0 cnt16_1 vss vss vdd vdd lapb1_s0 sky130_fd_sc_hd__buf_2 $ two comparators
xlapb2_s0 lt4 next16_2 vss vss vdd vdd lapb2_s0 sky130_fd_sc_hd__dfxtp_2 $ two comparators
xlapb0_s1 cnt16_0 vss vss vdd vdd lapb0_s1 sky130_fd_sc_hd__buf_2 $ two comparators
xlapb1_s1 cnt16_1 vss vss vdd vdd lapb1_s1 sky130_fd_sc_hd__buf_2 $ two comparators
xlapb2_s1 lt4 next16_2 vss vss vdd vdd lapb2_s1 sky130_fd_sc_hd__dfxtp_2 $ two comparators

* run and load clock
xrunbuf run vss vss vdd vdd runs sky130_fd_sc_hd__buf_4 $ two paths, the toggle, arming and phase flops
xldbuf ldclk vss vss vdd vdd ldclks sky130_fd_sc_hd__buf_4 $ two path clocks
* estimated wire loads across the two paths
cwire_runs runs vss 10f
cwire_ldclks ldclks vss 10f

* start pulse
* Run is synchronised on lap tap 0 and lap tap 16, and the pulse lasts from lap tap 16 to
* lap tap 24, half a lap to a lap and a half after run rises, when the adders have settled
* on the first targets. It loads each path's second target into its second sub-path and
* ends before the first edge.
* Their clocks stop once the pulse has ended and start again when run resets them.
* The end flop gates its own clock, which falls only after its output has switched.
xstartclock0 lt0 startopen vss vss vdd vdd startclock0 sky130_fd_sc_hd__and2_1
xstartclock1 lt4 startopen vss vss vdd vdd startclock1 sky130_fd_sc_hd__and2_1
xstartclock2 lt6 startopen vss vss vdd vdd startclock2 sky130_fd_sc_hd__and2_1
xstartsync0 startclock0 runs runs vss vss vdd vdd startsync0 sky130_fd_sc_hd__dfrtp_1
xstartsync1 startclock1 startsync0 runs vss vss vdd vdd startsync1 sky130_fd_sc_hd__dfrtp_1
xstartend startclock2 startsync1 runs vss vss vdd vdd startended startopen
+ sky130_fd_sc_hd__dfrbp_1
xstart startsync1 startopen vss vss vdd vdd start sky130_fd_sc_hd__and2_1 $ two path clocks and two sub-path clocks

* sub-path phase
* Each path's phase flop moves when its own register clock falls, so a steered clock
* has always fallen before its select changes. Both paths fire first with their first
* sub-path.
xownnrise clkb vss vss vdd vdd ownnrise sky130_fd_sc_hd__inv_1
xownnfall fallclock vss vss vdd vdd ownnfall sky130_fd_sc_hd__inv_1
xphaserise ownnrise phasenrise runs vss vss vdd vdd phaserise phasenrise sky130_fd_sc_hd__dfrbp_1
xphasefall ownnfall phasenfall runs vss vss vdd vdd phasefall phasenfall sky130_fd_sc_hd__dfrbp_1

* rise path
xpath_rise tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0_s0 lapa1_s0 lapa2_s0 lapb0_s0 lapb1_s0 lapb2_s0 lapa0_s1
+ lapa1_s1 lapa2_s1 lapb0_s1 lapb1_s1 lapb2_s1 rise0 rise1 rise2 rise3 rise4 rise5 rise6 rise7
+ rise8 rise9 rise10 rise11 runs ldclks start clkb clknb phasenrise phaserise clkn edge_rise vdd
+ vss letfa_fa_path

* fall path
xpath_fall tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lapa0_s0 lapa1_s0 lapa2_s0 lapb0_s0 lapb1_s0 lapb2_s0 lapa0_s1
+ lapa1_s1 lapa2_s1 lapb0_s1 lapb1_s1 lapb2_s1 fall0 fall1 fall2 fall3 fall4 fall5 fall6 fall7
+ fall8 fall9 fall10 fall11 runs ldclks start fallclock clkb phasenfall phasefall clkp edge_fall
+ vdd vss letfa_fa_path

* toggle
* Each edge gate takes the toggle output that its own edge changes, so the edge pulse
* ends when the flop has switched. The paths' registers and gate holds take the
* flop's transitions, never the edge pulse, so a runt that does not switch the flop
* clocks nothing.
xpick edge_rise edge_fall clkp vss vss vdd vdd tick sky130_fd_sc_hd__mux2_1
xtoggle tick clkn runs vss vss vdd vdd clkp clkn sky130_fd_sc_hd__dfrbp_2 $ mux select, an edge gate and two buffers
xbufp clkp vss vss vdd vdd clkb sky130_fd_sc_hd__buf_4 $ nine pins and the output
xbufn clkn vss vss vdd vdd clknb sky130_fd_sc_hd__buf_2 $ fall path clock gate and two seen flops
cwire_clkb clkb vss 10f

* register clock of the fall path
* The fall path takes clk_core falling, but not the toggle's reset state when run rises,
* so its clock and its gate hold wait for the first rising edge.
xarm clkb vdd runs vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
xfallclock clknb armed vss vss vdd vdd fallclock sky130_fd_sc_hd__and2_2 $ five pins

* output
* The output gate is an and2 with both inputs on clkb rather than a buffer. Its output
* rises later than it falls by about as much as the toggle flop and bufp fall later than
* they rise, so the rising and falling edges of clk_core see equal latency at every corner.
xout clkb clkb vss vss vdd vdd clk_out sky130_fd_sc_hd__and2_2 $ driver input and loop logic, rise and fall balanced

.ends
