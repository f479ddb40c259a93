* damped 4.5 GHz ring for the envelope reader tests
v1 a 0 dc 0.6 sin(0.6 0.2 4.5g 1n 2e8)
r1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 12n 0 10p
wrdata tran_ring.dat v(a)
.endc
.end
