offset_cal: baseband level that the offset calibration trims against that seen by a window
.include $ROOT/spice/coil.spice

* SUPPLY, REFERENCE, ENABLE
vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}

* LOGIC TIMING
* The synchroniser's offset search clocks the slicer every slot with the quench
* idle, so det_rst clears the detector each slot. In operation the slicer decides
* the level held after a window. Eight calibration slots end at 300 ns, then a
* window at the lowest tail code (a quiet tank) runs from 325 ns and is sliced
* at 375 ns. Offset DAC at mid-scale, tail code 0.
vslice slice_clk 0 pulse(0 {vdd} 100n 100p 100p 12.4n 25n 8)
vquench quench 0 pwl(0 0 325n 0 325.1n {vdd} 362.5n {vdd} 362.6n 0)
vlow low 0 0
vhigh high 0 {vdd}

* BLOCKS
* The tank is the coil alone: with the tail far below the critical current no
* other block of the front end moves the detector's operating point.
xbias iref en vdd 0 ilna idet iota ith iramp itail ileg bias
xlna_load ilna ilna 0 0 sg13_lv_nmos w=0.8u l=0.13u
xcoil tp tn vdd coil
xcore tp tn qs qsb itail ileg low low low low low low low low low track idet env env_ref vdd 0 sro_core
xquench quench slice_clk iramp ileg qs qsb track vdd 0 quench_drv
xota env env_ref out out iota en vdd 0 bb_ota
xslicer out env_ref ith slice_clk low low low low low low low high q vdd 0 slicer
cw_env env 0 15f
cw_ref env_ref 0 15f
cw_out out 0 20f
cw_q q 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(xslicer.vth) v(env) v(env_ref) v(slice_clk)
tran 0.5n 380n
meas tran out_calibration find v(out) at=299.5n
meas tran threshold find v(xslicer.vth) at=299.5n
meas tran out_window find v(out) at=374.5n
meas tran env_level find v(env) at=299.5n
meas tran ref_level find v(env_ref) at=299.5n

* FIGURES
* Offsets in steps of the offset DAC (1.5 mV at the slicer input). The summed
* detector and amplifier offset must leave room for the threshold step of ten
* codes inside the DAC's 128 codes either side of mid-scale; the slicer's own
* offset is not in this figure.
let residual_steps = abs(out_window-out_calibration)/1.5m
let summed_steps = (out_calibration-threshold)/1.5m
let in_range = 1
if abs(summed_steps)+10 > 127
  let in_range = 0
end
let detector_offset_mv = 1e3*(env_level-ref_level)
echo "detector_offset_mv = $&detector_offset_mv"
echo "summed_steps = $&summed_steps"
echo "residual_steps = $&residual_steps"
echo "in_range = $&in_range"
.endc
.end
