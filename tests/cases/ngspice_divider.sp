divider
V1 a 0 PULSE(0 1.2 1n 0.1n 0.1n 2n 5n)
R1 a x.n1 1k
R2 x.n1 0 1k
.tran 0.5n 6n
.control
run
set wr_singlescale
set wr_vecnames
wrdata ngspice_divider.txt v(a) v(x.n1)
.endc
.end
