* Clock driver into 0.5 pF

.include build/header_tt.spice
.include build/xschem/letfa_driver.spice

* supply
vdriver vdddriver 0 {vdd}

* 300 MHz square wave, 40 ps edges, 50 ohm source
.param period=3.33333n edge=40p
vclock source 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rsource source in 50

xdriver in out vdddriver 0 letfa_driver

* link clock load
cload out 0 0.5p

* 7 periods, 5 ps steps for the edges
.options method=trap
.tran 1p 23.8n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = v(vdddriver)
let block_current = -i(vdriver)
wrdata build/driver_table.txt supply block_current v(in) v(out)
.endc

.end
