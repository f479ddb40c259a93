offset: detector against replica with the tank quiet
.include $ROOT/spice/wink_rx.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/package.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}
vzero zero 0 0
vslice slice_clk 0 0

* Windows at the lowest gain code. The detector tracks from quench rise, and the
* offset is read 3 to 6 ns into a window, before the tail carries current.
vquench quench 0 pulse(0 {vdd} 100n 100p 100p 12.4n 50n)
xrx pad src iref en t0 t1 t2 quench slice_clk zero zero zero zero zero q vdd 0 wink_rx
xpkg rf pad src 0 package
rsource rf 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xrx.env) v(xrx.env_ref) v(xrx.tp) v(xrx.tn)
tran 20p 160n
let vtank = v(xrx.tp)-v(xrx.tn)
meas tran tank_high max vtank from=153n to=156n
meas tran tank_low min vtank from=153n to=156n
meas tran env_end avg v(xrx.env) from=153n to=156n
meas tran ref_end avg v(xrx.env_ref) from=153n to=156n
let offset = 1e3*(env_end-ref_end)
let tank_mv = 1e3*(tank_high-tank_low)/2
echo "offset_mv = $&offset"
echo "tank_mv = $&tank_mv"
.endc
.end
