hangover: tank residue at the nearest next window after a -50 dBm one
.param code=511 tcode=4 level=-50 burst_on=1 tburst=112.5n

* two windows two slots apart, the closest the search places them, at the top
* tail code, so the one reaches full swing at every corner before it must decay
vquench quench 0 pulse(0 {vdd} 100n 100p 100p 37.4n 50n 2)
vslice slice_clk 0 0
.include $ROOT/benches/core.inc

* gear damps the tank numerically, so RF runs use trapezoidal integration; the
* 25 ps ceiling keeps eight points a carrier period for the envelope measurement
.option method=trap reltol=1e-4 trtol=4 chgtol=1e-20
.control
set num_threads=1
save v(tp) v(tn)
tran 5p 152n 95n 25p
let vtank = v(tp)-v(tn)
set wr_singlescale
set wr_vecnames
wrdata hangover.dat vtank
.endc
.end
