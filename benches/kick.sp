kick: quench-edge kick through mismatch against a -65 dBm one and against the noise at quench end
* The window opens at 2 ns, because the transient starts from the idle
* operating point and needs no settling time before it.
.param code=0 tcode=3 level=-65 burst_on=0 quench_on=0 tquench=2n phase=12.5n tburst={tquench+phase}
vquench quench 0 pulse({vdd*quench_on} {vdd} {tquench} 100p 100p 37.4n 100n)
vslice slice_clk 0 0
.include $ROOT/benches/core.inc

* gear damps the tank numerically, so RF runs use trapezoidal integration
* chgtol lets the step control follow the tank down to its first microvolts
.option method=trap reltol=1e-4 trtol=4 chgtol=1e-20
.control
set num_threads=1
save v(tp) v(tn)

* TRIM
set tank_p = tp
set tank_n = tn
.include $ROOT/benches/trim_search.inc
alterparam quench_on = 0

* CALIBRATED CODE
* Every transient here costs 10 to 20 CPU-seconds, because the error control
* holds the step near 5 ps whatever the ceiling. To save runs the burst search
* starts at code 170, the tt code of the earlier ramp (the landed ramp
* calibrates near 100 at tt, so the search takes a step or two more), and only
* one noise code is run, from which the code is found with the burst's gain per
* code. The noise figure below reuses its draws. The bench keeps the four draws
* of the window benches, because a single draw can carry most of the noise
* power (three quarters at code 169, tt, on the earlier ramp).
set window_end = 39.5e-9
set cal_start_code = 170
set cal_noise_offset_db = 3
set cal_noise_passes = 1
.include $ROOT/benches/cal_code.inc
echo "code = $cal_code"
alterparam level = -65
alterparam phase = 12.5n

* QUENCH-END PHASORS
* Each run demodulates the last four carrier periods of the window at 4.5 GHz
* after taking off their mean, as cal_code does, with the same step ceiling.
* The tank sits a few mV apart at DC, and a record of a fractional number of
* periods turns that offset into a phasor near 1 mV.

* kick alone
alterparam burst_on = 0
reset
tran 20p $window_end $cal_record 50p
let vtank = v(tp)-v(tn)
meas tran vtank_dc avg vtank from=$cal_record to=$window_end
let centred = vtank - vtank_dc
let in_phase = centred*cos(2*3.14159265*4.5e9*time)
let quadrature = centred*sin(2*3.14159265*4.5e9*time)
meas tran kick_i integ in_phase from=$cal_record to=$window_end
meas tran kick_q integ quadrature from=$cal_record to=$window_end
set kick_i = "$&kick_i"
set kick_q = "$&kick_q"

* burst
* The burst run carries no noise, because the phase of a regenerated burst
* moves by tens of degrees with the time steps, and a noisy burst less a clean
* one then reads as noise.
alterparam burst_on = 1
reset
tran 20p $window_end $cal_record 50p
let vtank = v(tp)-v(tn)
meas tran vtank_dc avg vtank from=$cal_record to=$window_end
let centred = vtank - vtank_dc
let in_phase = centred*cos(2*3.14159265*4.5e9*time)
let quadrature = centred*sin(2*3.14159265*4.5e9*time)
meas tran signal_i integ in_phase from=$cal_record to=$window_end
meas tran signal_q integ quadrature from=$cal_record to=$window_end
set signal_i = "$&signal_i"
set signal_q = "$&signal_q"

* FIGURES
* amplitude = 2/T times the phasor magnitude over the T = 0.889 ns record
let kick_i = $kick_i
let kick_q = $kick_q
let signal_i = $signal_i - kick_i
let signal_q = $signal_q - kick_q
let kick_mv = 2.25e12*sqrt(kick_i*kick_i + kick_q*kick_q)
let signal_mv = 2.25e12*sqrt(signal_i*signal_i + signal_q*signal_q)

* noise from the calibration's own draws
* Each draw of the last noise code carries the kick. The draws are scaled to the
* final code by the burst's gain per code and the kick-only phasor is taken off
* each, so the noise power is the mean of |g m - k|^2 over the draws.
let gain = 10^($cal_gain_slope*($cal_code - $cal_sigma_code)/20)
let power_sum = $cal_noise_power
let sum_i = $cal_noise_sum_i
let sum_q = $cal_noise_sum_q
let noise_power = (gain*gain*power_sum - 2*gain*(kick_i*sum_i + kick_q*sum_q))/$cal_draws + kick_i*kick_i + kick_q*kick_q
let noise_mv = 2.25e12*sqrt(noise_power)
let margin_db = 20*log10(signal_mv/kick_mv)
let noise_margin_db = 20*log10(noise_mv/kick_mv)
echo "noise_code = $cal_sigma_code"
echo "kick_mv = $&kick_mv"
echo "signal_mv = $&signal_mv"
echo "noise_mv = $&noise_mv"
echo "margin_db = $&margin_db"
echo "noise_margin_db = $&noise_margin_db"
.endc
.end
