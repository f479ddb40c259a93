* Calibrated tail code, included inside .control after core.inc. The deck sets
* window_end (quench end of a window that opens at 20 ns, in s) and has the
* parameters code, level, phase, burst_on, quench_on, noise_density and
* noise_draw. The code is the one at which the in-phase noise sigma at quench
* end is the threshold over 5.07, the 20% firing point backed off by 9 dB. It
* is left in code, with the burst at -60 dBm mid-slot and the noise off.
*
* A deck may set cal_draws (noise draws a code, 4 if unset), cal_start_code
* (first code of the burst search, 200), cal_noise_offset_db (first noise code
* above the burst's code, 0 dB) and cal_noise_passes (noise codes run, 2). The
* last noise code is left in cal_sigma_code, with its sigma in cal_sigma_mv and
* the sums over its draws (kick included) in cal_noise_power, cal_noise_sum_i
* and cal_noise_sum_q. The burst's gain per code is left in cal_gain_slope (dB).

* THRESHOLD STEP
* Ten offset DAC steps at the OTA output. The slicer bench gives 1.65 to 1.76 mV
* a step over the corners. Every tran starts a new plot, so times and results
* are kept in control variables.
set threshold_step = 17.5e-3
if $?cal_draws = 0
  set cal_draws = 4
end
if $?cal_start_code = 0
  set cal_start_code = 200
end
if $?cal_noise_offset_db = 0
  set cal_noise_offset_db = 0
end
if $?cal_noise_passes = 0
  set cal_noise_passes = 2
end
let record = $window_end - 0.888889e-9
set cal_record = "$&record"
let read = $window_end + 12e-9
set cal_read = "$&read"

* INPUT NOISE DENSITY
* rms of the input-referred spectrum with the tail on at the lowest code, as in
* the receiver bench
alterparam quench_on = 1
alterparam code = 0
reset
noise v(tp,tn) vac lin 5 4.4e9 4.6e9
setplot previous
let density = sqrt(mean(inoise_spectrum*inoise_spectrum))
set cal_density = "$&density"
alterparam quench_on = 0
save v(tp) v(tn) v(out)

* QUIET DETECTOR LEVEL
* Code 0 stays below the crossing at every corner. The kick at the calibrated
* code is far below the threshold, so this level serves every code.
alterparam burst_on = 0
alterparam noise_density = 0
alterparam level = -60
alterparam phase = 12.5n
alterparam code = 0
reset
tran 20p $cal_read $cal_record 50p
meas tran quiet_out find v(out) at=$cal_read
set quiet_out = "$&quiet_out"

* BURST SEARCH
* A secant on the held detector step (square law, so 10 log) finds the code at
* which a -60 dBm burst mid-slot reaches the threshold. The last run also gives
* the threshold amplitude T and the gain per code. A tank near full swing or
* below the detector's offset says nothing of the slope, so those runs move the
* code by a fixed step. The step follows the tank's gain per code, because the
* detector step is square law only away from the OTA's limits (ss_cold).
alterparam burst_on = 1
set code_now = $cal_start_code
set code_before = $cal_start_code
set gain_slope = 0.5
set gain_before = 0
set in_range_before = 0
set iteration = 0
while $iteration < 8
  alterparam code = $code_now
  reset
  tran 20p $cal_read $cal_record 50p
  let vtank = v(tp)-v(tn)
  meas tran vtank_dc avg vtank from=$cal_record to=$window_end
  let centred = vtank - vtank_dc
  let in_phase = centred*cos(2*3.14159265*4.5e9*time)
  let quadrature = centred*sin(2*3.14159265*4.5e9*time)
  meas tran burst_i integ in_phase from=$cal_record to=$window_end
  meas tran burst_q integ quadrature from=$cal_record to=$window_end
  meas tran burst_out find v(out) at=$cal_read
  let burst_mv = 2.25e12*sqrt(burst_i*burst_i + burst_q*burst_q)
  let out_step = abs(burst_out - $quiet_out)
  let db_now = 10*log10(out_step/$threshold_step)
  let threshold_mv = burst_mv*sqrt($threshold_step/out_step)
  set threshold_mv = "$&threshold_mv"
  echo "cal_burst_$code_now = $&burst_mv mV, detector step $&out_step V"
  let in_range = 1
  if burst_mv > 150
    let in_range = 0
    let step = -40
  end
  if burst_mv < 5
    let in_range = 0
    let step = 64
  end
  let gain_db = 20*log10(burst_mv)
  let gain_slope = $gain_slope
  if $iteration > 0
    if $code_now ne $code_before
      if $in_range_before > 0
        let gain_slope = (gain_db - $gain_before)/($code_now - $code_before)
      end
    end
  end
  if gain_slope < 0.1
    let gain_slope = 0.1
  end
  if in_range > 0
    set gain_slope = "$&gain_slope"
  end
  set in_range_before = "$&in_range"
  set code_before = $code_now
  set gain_before = "$&gain_db"
  if abs(db_now) < 0.5
    set iteration = 8
  else
    if in_range > 0
      let step = -db_now/gain_slope
    end
    if step > 128
      let step = 128
    end
    if step < -128
      let step = -128
    end
    let code_next = floor($code_now + step + 0.5)
    if code_next > 511
      let code_next = 511
    end
    if code_next < 0
      let code_next = 0
    end
    set code_now = "$&code_next"
    let iteration_next = $iteration + 1
    set iteration = "$&iteration_next"
  end
end

* NOISE AT QUENCH END
* cal_draws draws a code. The burst and the noise regenerate alike, so the secant
* starts from the burst's gain per code; a second code is run when the first
* misses by more than 1 dB, and the code is interpolated in dB between the two.
alterparam burst_on = 0
alterparam noise_density = $cal_density
let code_next = floor($code_before + $cal_noise_offset_db/$gain_slope + 0.5)
if code_next > 511
  let code_next = 511
end
if code_next < 0
  let code_next = 0
end
set noise_code = "$&code_next"
set code_last = $code_before
set db_last = 0
set pass = 0
while $pass < $cal_noise_passes
  alterparam code = $noise_code
  set noise_power = 0
  set noise_sum_i = 0
  set noise_sum_q = 0
  set draw = 0
  while $draw < $cal_draws
    alterparam noise_draw = $draw
    reset
    tran 20p $window_end $cal_record 50p
    let vtank = v(tp)-v(tn)
    meas tran vtank_dc avg vtank from=$cal_record to=$window_end
    let centred = vtank - vtank_dc
    let in_phase = centred*cos(2*3.14159265*4.5e9*time)
    let quadrature = centred*sin(2*3.14159265*4.5e9*time)
    meas tran noise_i integ in_phase from=$cal_record to=$window_end
    meas tran noise_q integ quadrature from=$cal_record to=$window_end
    let noise_power = $noise_power + noise_i*noise_i + noise_q*noise_q
    set noise_power = "$&noise_power"
    let noise_sum_i = $noise_sum_i + noise_i
    let noise_sum_q = $noise_sum_q + noise_q
    set noise_sum_i = "$&noise_sum_i"
    set noise_sum_q = "$&noise_sum_q"
    let draw_next = $draw + 1
    set draw = "$&draw_next"
  end

  * in-phase sigma is the rms amplitude over the square root of two
  let sigma_mv = 2.25e12*sqrt($noise_power/$cal_draws/2)
  let db_now = 20*log10(5.07*sigma_mv/$threshold_mv)
  echo "cal_sigma_$noise_code = $&sigma_mv mV, $&db_now dB"
  set cal_sigma_mv = "$&sigma_mv"
  set cal_sigma_code = $noise_code
  set cal_noise_power = $noise_power
  set cal_noise_sum_i = $noise_sum_i
  set cal_noise_sum_q = $noise_sum_q
  let slope_now = $gain_slope
  if $pass > 0
    if $noise_code ne $code_last
      let slope_now = (db_now - $db_last)/($noise_code - $code_last)
    end
  end
  if slope_now < 0.2
    let slope_now = 0.2
  end
  let code_found = $noise_code - db_now/slope_now
  set cal_found = "$&code_found"
  set code_last = $noise_code
  set db_last = "$&db_now"
  if abs(db_now) < 1
    set pass = $cal_noise_passes
  else
    let code_next = floor(code_found + 0.5)
    if code_next > 511
      let code_next = 511
    end
    if code_next < 0
      let code_next = 0
    end
    set noise_code = "$&code_next"
    let pass_next = $pass + 1
    set pass = "$&pass_next"
  end
end

* CODE
let cal_code = floor($cal_found + 0.5)
if cal_code > 511
  let cal_code = 511
end
if cal_code < 0
  let cal_code = 0
end
set cal_code = "$&cal_code"
set cal_gain_slope = $gain_slope
echo "cal_code = $cal_code"
echo "threshold_mv = $threshold_mv"
alterparam code = $cal_code
alterparam noise_density = 0
alterparam noise_draw = 0
alterparam burst_on = 1
alterparam level = -60
alterparam phase = 12.5n
