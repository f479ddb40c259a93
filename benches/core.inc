* Core bench body: the tank-side blocks with fixed logic levels; the deck sets the quench
* and slice_clk sources, code (tail), tcode (trim), level (dBm peak, or burst_on = 0)
* and tburst (burst peak), then includes this file.
.include $ROOT/spice/coil.spice
.include $ROOT/spice/package.spice
.param sigma=0.966n
.param amp={burst_on*2*sqrt(2*50*1e-3*pow(10,level/10))}

* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}

* LOGIC LEVELS
* trim and tail codes from parameters
vt0 t0 0 {vdd*(tcode%2)}
vt1 t1 0 {vdd*(floor(tcode/2)%2)}
vt2 t2 0 {vdd*floor(tcode/4)}
vg0 g0 0 {vdd*(code%2)}
vg1 g1 0 {vdd*(floor(code/2)%2)}
vg2 g2 0 {vdd*(floor(code/4)%2)}
vg3 g3 0 {vdd*(floor(code/8)%2)}
vg4 g4 0 {vdd*(floor(code/16)%2)}
vg5 g5 0 {vdd*(floor(code/32)%2)}
vg6 g6 0 {vdd*(floor(code/64)%2)}
vg7 g7 0 {vdd*(floor(code/128)%2)}
vg8 g8 0 {vdd*(floor(code/256)%2)}
* BLOCKS
* The macro without its slicer, whose input is the 20 fF on out: these benches
* read the tank and the detector, and the slicer's 80 devices would double
* their run time.
xbias iref en vdd 0 ilna idet iota ith iramp itail ileg bias
xlna pad src tp tn ilna vdd 0 lna
xcoil tp tn vdd coil
xtrim tp tn t0 t1 t2 vdd 0 trim_bank
xcore tp tn qs qsb itail ileg g0 g1 g2 g3 g4 g5 g6 g7 g8 track idet env env_ref vdd 0 sro_core
xquench quench slice_clk iramp ileg qs qsb track vdd 0 quench_drv
xota env env_ref out out iota en vdd 0 bb_ota
cslicer_input out 0 20f
cw_env env 0 15f
cw_ref env_ref 0 15f
cw_out out 0 20f
cw_track track 0 10f
cw_qs qs 0 10f
cw_qsb qsb 0 10f
cw_itail itail 0 20f
cw_ileg ileg 0 20f
xpkg rf pad src 0 package

* BURST SOURCE
brf burst 0 v={amp*exp(-(time-tburst)*(time-tburst)/(2*sigma*sigma))*sin(2*3.14159265*4.5e9*(time-tburst))}
.include $ROOT/benches/noise.inc
