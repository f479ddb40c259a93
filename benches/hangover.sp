hangover: tank residue at the nearest next window after a -50 dBm one
.include $ROOT/spice/wink_rx.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/package.spice
.param code=16 tburst=108n amp={2*sqrt(2*50*1e-3*pow(10,-50/10))} sigma=0.966n

vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}
vg0 g0 0 {vdd*(code%2)}
vg1 g1 0 {vdd*(floor(code/2)%2)}
vg2 g2 0 {vdd*(floor(code/4)%2)}
vg3 g3 0 {vdd*(floor(code/8)%2)}
vg4 g4 0 {vdd*(floor(code/16)%2)}
vslice slice_clk 0 0

* two windows in neighbouring slots, as at the odd-to-even bit boundary
vquench quench 0 pulse(0 {vdd} 100n 100p 100p 12.4n 25n 2)
xrx pad src iref en t0 t1 t2 quench slice_clk g0 g1 g2 g3 g4 q vdd 0 wink_rx
xpkg rf pad src 0 package

* BURST SOURCE
brf burst 0 v={amp*exp(-(time-tburst)*(time-tburst)/(2*sigma*sigma))*sin(2*3.14159265*4.5e9*(time-tburst))}
rsource burst rf 50

* gear damps the tank numerically, so RF runs use trapezoidal integration
.option method=trap reltol=1e-4
.control
set num_threads=1
save v(xrx.tp) v(xrx.tn)
tran 5p 140n 90n 5p
let vtank = v(xrx.tp)-v(xrx.tn)
set wr_singlescale
set wr_vecnames
wrdata hangover.dat vtank
.endc
.end
