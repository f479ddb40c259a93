s11: input match of the enabled receiver with the quench idle
.include $ROOT/spice/wink_rx.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/package.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 {vdd}
vlogic idle 0 0
xrx pad src iref en t0 t1 t2 idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle q vdd 0 wink_rx
xpkg rf pad src 0 package
vport rf 0 dc 0 ac 1

.control
set num_threads=1
ac lin 51 4.25e9 4.75e9
let zin = -v(rf)/i(vport)
set wr_singlescale
set wr_vecnames
wrdata s11.dat zin
.endc
.end
