core_offset: sro_core alone, detector against replica with the tank quiet
.include $ROOT/spice/coil.spice

* SUPPLY AND BIAS CURRENTS
* The bias block's outputs into sro_core's diodes, from an ngspice operating point
* of the bias and sro_core schematics of commit 2d31851 at tt (quench low, code 0).
vdd vdd 0 {vdd}
itail vdd itail 39.2u
ileg vdd ileg 39.2u
idet vdd idet 9.78u

* QUENCH, TRACK, CODE
* The steering switch sends the DAC to vdd and the tail carries no current, so
* the tank stays quiet. Track is held on, so env follows the detector.
vqs qs 0 0
vqsb qsb 0 {vdd}
vtrack track 0 {vdd}
vlow low 0 0

* CORE AND LOADS
xcoil tp tn vdd coil
xcore tp tn qs qsb itail ileg low low low low low low low low low track idet env env_ref vdd 0 sro_core
cw_env env 0 15f
cw_ref env_ref 0 15f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(env) v(env_ref) v(tp) v(tn)
tran 20p 30n
let vtank = v(tp)-v(tn)
meas tran tank_high max vtank from=10n to=30n
meas tran tank_low min vtank from=10n to=30n
meas tran env_level avg v(env) from=10n to=30n
meas tran ref_level avg v(env_ref) from=10n to=30n
let offset_mv = 1e3*(env_level-ref_level)
let tank_mv = 1e3*(tank_high-tank_low)/2
echo "offset_mv = $&offset_mv"
echo "tank_mv = $&tank_mv"
.endc
.end
