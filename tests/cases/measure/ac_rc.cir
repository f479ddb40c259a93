* series RC port load for the S11 reader tests
vin p 0 dc 0 ac 1
r1 p m 75
c1 m 0 0.5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 11 4g 5g
let zin = -v(p)/i(vin)
wrdata ac_rc.dat zin v(p) i(vin)
.endc
.end
