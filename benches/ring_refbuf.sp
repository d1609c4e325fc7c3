* Reference buffer into the reference tree input

.include build/header_tt.spice
.include build/xschem/letfa_refbuf.spice

* supply
vrefbuf vddrefbuf 0 {vdd}

* 100 MHz reference, 40 ps edges, 50 ohm source
.param period=10n edge=40p
vreference source 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rsource source in 50

xrefbuf in out vddrefbuf 0 letfa_refbuf

* estimated reference tree input and its wire
cload out 0 50f

* 4 periods, 5 ps steps for the edges
.options method=trap
.tran 1p 40.5n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = v(vddrefbuf)
let block_current = -i(vrefbuf)
wrdata build/refbuf_table.txt supply block_current v(in) v(out)
.endc

.end
