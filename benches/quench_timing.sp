quench_timing: steering edges, tail ramp, track and det_rst of quench_drv
vdd vdd 0 {vdd}
iramp vdd iramp 4.8u
vquench quench 0 pulse(0 {vdd} 10n 100p 100p 37.4n 100n)
vslice slice_clk 0 pulse(0 {vdd} 60n 100p 100p 12.4n 100n)
xdut quench slice_clk iramp ramp qs qsb track vdd 0 quench_drv

* LOADS
* the steering gates of sro_core and its code-leg diode
cqs qs 0 70f
cqsb qsb 0 80f
vramp ramp ramp_diode 0
xdiode ramp_diode ramp_diode 0 0 sg13_lv_nmos w=1u l=0.5u m=20

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 10p 75n
let half = vdd/2
meas tran quench_rise when v(quench)=half rise=1
meas tran quench_fall when v(quench)=half fall=1
meas tran qs_low when v(qs)=0.1*vdd rise=1
meas tran qs_high when v(qs)=0.9*vdd rise=1
meas tran qs_off when v(qs)=0.1*vdd fall=1
meas tran track_fall when v(track)=half fall=1
meas tran slice_rise when v(slice_clk)=half rise=1
meas tran reset_start when v(track)=half rise=2
meas tran reset_end when v(track)=half fall=2
meas tran ramp_start find i(vramp) at=11n
meas tran ramp_middle find i(vramp) at=29n
meas tran ramp_end find i(vramp) at=47n
let qs_edge_ns = 1e9*(qs_high-qs_low)
let tail_off_ns = 1e9*(qs_off-quench_fall)
let hold_delay_ns = 1e9*(track_fall-quench_fall)
let reset_delay_ns = 1e9*(reset_start-slice_rise)
let reset_width_ns = 1e9*(reset_end-reset_start)
let ramp_start_ua = -1e6*ramp_start
let ramp_end_ua = -1e6*ramp_end
let ramp_linearity = (ramp_middle-ramp_start)/(ramp_end-ramp_start)
echo "qs_edge_ns = $&qs_edge_ns"
echo "tail_off_ns = $&tail_off_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "reset_width_ns = $&reset_width_ns"
echo "ramp_start_ua = $&ramp_start_ua"
echo "ramp_end_ua = $&ramp_end_ua"
echo "ramp_linearity = $&ramp_linearity"
.endc
.end
