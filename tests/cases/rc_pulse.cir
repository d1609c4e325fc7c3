RC low-pass driven by a pulse, reader test input
* Run from tests/cases with: ngspice -b rc_pulse.cir
vin in 0 PULSE(0 1.8 1n 50p 50p 2n 4n)
r1 in out 1k
c1 out 0 1p
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 8n
wrdata rc_pulse.txt v(in) v(out)
quit
.endc
.end
