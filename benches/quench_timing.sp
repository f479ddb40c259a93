quench_timing: tail ramp, track and det_rst edges of quench_drv
vdd vdd 0 {vdd}
iramp vdd iramp 20u
vquench quench 0 pulse(0 {vdd} 10n 100p 100p 12.4n 50n)
vslice slice_clk 0 pulse(0 {vdd} 35n 100p 100p 12.4n 50n)
xdut quench slice_clk iramp vramp track vdd 0 quench_drv

* tail gates of the DAC at the full code
cramp vramp 0 150f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10p 60n
meas tran quench_fall when v(quench)={vdd/2} fall=1
meas tran ramp_off when v(vramp)=0.05 fall=1
meas tran track_fall when v(track)={vdd/2} fall=1
meas tran slice_rise when v(slice_clk)={vdd/2} rise=1
meas tran reset_start when v(track)={vdd/2} rise=2
meas tran reset_end when v(track)={vdd/2} fall=2
let ramp_off_ns = 1e9*(ramp_off-quench_fall)
let hold_delay_ns = 1e9*(track_fall-quench_fall)
let reset_delay_ns = 1e9*(reset_start-slice_rise)
let reset_width_ns = 1e9*(reset_end-reset_start)
echo "ramp_off_ns = $&ramp_off_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "reset_width_ns = $&reset_width_ns"
.endc
.end
