offset: detector against replica with the tank quiet
.param code=0 tcode=4 level=-60 burst_on=0 tburst=0

* A window at the lowest tail code, far below the critical current, so the tank
* stays quiet. The detector tracks from quench rise and is read 3 to 6 ns in.
vquench quench 0 pulse(0 {vdd} 100n 100p 100p 37.4n 100n)
vslice slice_clk 0 0
.include $ROOT/benches/core.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(env) v(env_ref) v(tp) v(tn)
tran 20p 110n
let vtank = v(tp)-v(tn)
meas tran tank_high max vtank from=103n to=106n
meas tran tank_low min vtank from=103n to=106n
meas tran env_end avg v(env) from=103n to=106n
meas tran ref_end avg v(env_ref) from=103n to=106n
let offset = 1e3*(env_end-ref_end)
let tank_mv = 1e3*(tank_high-tank_low)/2
echo "offset_mv = $&offset"
echo "tank_mv = $&tank_mv"
.endc
.end
