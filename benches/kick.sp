kick: quench-edge kick through mismatch against a -65 dBm one and against the noise at quench end
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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

* NOMINAL TRIM AND CODE
* The trim code, the calibrated code and the noise at quench end come from
* kick_cal.sp, run once a corner on nominal devices.
.include $KICK_NOMINAL
alterparam tcode = $trim_code
set window_end = 39.5e-9
let record = $window_end - 0.888889e-9
set cal_record = "$&record"

* SAMPLE CODE
* A die calibrates to its own code, and the kick grows faster with the code than
* the burst does, because it regenerates from the quench edge. The sample's
* burst at the nominal code against the nominal burst, over the burst's gain per
* code, gives the sample's shift of the code. Against a full calibration in each
* sample (30 samples at tt, signoff sim on commit 18f55c0) the code came out 4
* high on average, 2 codes rms about that, from the nominal noise draws.
alterparam code = $cal_code
alterparam burst_on = 1
.include $ROOT/benches/phasor.inc
let burst_i = $phasor_i
let burst_q = $phasor_q
let burst_mv = 2.25e12*sqrt(burst_i*burst_i + burst_q*burst_q)
let code_next = floor($cal_code - 20*log10(burst_mv/$cal_burst_mv)/$cal_gain_slope + 0.5)
if code_next > 511
  let code_next = 511
end
if code_next < 0
  let code_next = 0
end
set code = "$&code_next"
echo "cal_code_burst_mv = $&burst_mv"
echo "code = $code"
alterparam code = $code

* QUENCH-END PHASORS
* kick alone
alterparam burst_on = 0
.include $ROOT/benches/phasor.inc
set kick_i = $phasor_i
set kick_q = $phasor_q

* burst
* The burst run carries no noise, because the phase of a regenerated burst
* moves by tens of degrees with the time steps, and a noisy burst less a clean
* one then reads as noise.
alterparam burst_on = 1
.include $ROOT/benches/phasor.inc
set signal_i = $phasor_i
set signal_q = $phasor_q

* FIGURES
* amplitude = 2/T times the phasor magnitude over the T = 0.889 ns record
let kick_i = $kick_i
let kick_q = $kick_q
let signal_i = $signal_i - kick_i
let signal_q = $signal_q - kick_q
let kick_mv = 2.25e12*sqrt(kick_i*kick_i + kick_q*kick_q)
let signal_mv = 2.25e12*sqrt(signal_i*signal_i + signal_q*signal_q)

* noise from the nominal calibration
let noise_mv = $noise_mv
let margin_db = 20*log10(signal_mv/kick_mv)
let noise_margin_db = 20*log10(noise_mv/kick_mv)
echo "kick_mv = $&kick_mv"
echo "signal_mv = $&signal_mv"
echo "noise_mv = $&noise_mv"
echo "margin_db = $&margin_db"
echo "noise_margin_db = $&noise_margin_db"
.endc
.end
