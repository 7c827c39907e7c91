wrdata format of ngspice, recorded for the table reader
.options num_threads=1
va a 0 pulse(0 1.8 10n 1n 1n 20n 50n)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 1n 100n
let clk = v(a)
let vb = v(b)
wrdata wrdata_pulse.txt clk vb
.endc
.end
