* Tail code search of the window bench: the deck includes core.inc and
* this file inside .control. It finds the tail code at which a -60 dBm burst at
* 12.5 ns reaches about 50 mV at quench end, which is where the calibration puts
* a -60 dBm one at the sensitivity peak (8 sigma of a noise whose 5 sigma is the
* 30 mV threshold). The quench-end amplitude in dB is close to linear in the
* code below compression, so a secant search converges in a few runs. Its
* first run, at code 256, reaches near full swing at ff_cold, where the search
* needs all seven runs.
alterparam level = -60
alterparam phase = 12.5n
set code_now = 256
set code_before = 256
set db_before = 0
set slope = 0.5
set iteration = 0
while $iteration < 7
  alterparam code = $code_now
  reset
  tran 20p 58n 50n 50p
  let vtank = v(tp)-v(tn)
  meas tran window_high max vtank from=56n to=57.5n
  meas tran window_low min vtank from=56n to=57.5n
  let db_now = 20*log10((window_high-window_low)/2/50m)
  let slope_now = $slope
  if $iteration > 0
    if $code_now ne $code_before
      let slope_now = (db_now - $db_before)/($code_now - $code_before)
    end
  end
  if slope_now < 0.2
    let slope_now = 0.2
  end
  let step = -db_now/slope_now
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
  set slope = "$&slope_now"
  set code_before = $code_now
  set db_before = "$&db_now"
  set code_now = "$&code_next"
  let iteration_next = $iteration + 1
  set iteration = "$&iteration_next"
end
alterparam code = $code_before
echo "window_code = $code_before"
echo "window_db = $db_before"
