kick_cal: trim code, calibrated code and quench-end noise of the kick bench on nominal devices
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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
* holds the step near 5 ps whatever the ceiling. The burst search starts at code
* 170, the tt code of an earlier ramp (the design of commit 18f55c0 lands at 147
* on nominal devices at tt, signoff sim of the kick bench), and only one noise
* code is run, from which the code is found with the burst's gain per code. The
* four draws of the window benches are kept, because a single draw can carry
* most of the noise power (three quarters at code 169, tt, on the earlier ramp).
set window_end = 39.5e-9
set cal_start_code = 170
set cal_noise_offset_db = 3
set cal_noise_passes = 1
.include $ROOT/benches/cal_code.inc

* NOMINAL KICK AND BURST
* Both at the calibrated code, as in the samples: the kick for the noise below,
* and the burst, kick included, as the reference for each sample's code.
alterparam level = -65
alterparam phase = 12.5n
alterparam burst_on = 0
.include $ROOT/benches/phasor.inc
set kick_i = $phasor_i
set kick_q = $phasor_q

alterparam burst_on = 1
.include $ROOT/benches/phasor.inc
let burst_i = $phasor_i
let burst_q = $phasor_q
let burst_mv = 2.25e12*sqrt(burst_i*burst_i + burst_q*burst_q)
set burst_mv = "$&burst_mv"

* NOISE AT QUENCH END
* Each draw carries the kick. The draws are scaled to the calibrated code by the
* burst's gain per code and the nominal kick phasor at that code is taken off
* each, so the noise power is the mean of |g m - k|^2 over the draws. The
* calibration puts every die's noise at the same fraction of its threshold, so
* a sample at its own code shares this figure. Taking a sample's kick off these
* draws instead would add the difference of the two kicks to the noise.
let kick_i = $kick_i
let kick_q = $kick_q
let gain = 10^($cal_gain_slope*($cal_code - $cal_sigma_code)/20)
let power_sum = $cal_noise_power
let sum_i = $cal_noise_sum_i
let sum_q = $cal_noise_sum_q
let noise_power = (gain*gain*power_sum - 2*gain*(kick_i*sum_i + kick_q*sum_q))/$cal_draws + kick_i*kick_i + kick_q*kick_q
let noise_mv = 2.25e12*sqrt(noise_power)
let kick_mv = 2.25e12*sqrt(kick_i*kick_i + kick_q*kick_q)
echo "noise_code = $cal_sigma_code"
echo "cal_kick_mv = $&kick_mv"
echo "cal_burst_mv = $burst_mv"

* RESULTS FOR THE SAMPLES
set noise_mv = "$&noise_mv"
echo "set trim_code = $best_code"
echo "set cal_code = $cal_code"
echo "set cal_gain_slope = $cal_gain_slope"
echo "set cal_burst_mv = $burst_mv"
echo "set noise_mv = $noise_mv"
.endc
.end
