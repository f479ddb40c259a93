* Tail code search of the window bench: the deck includes core.inc and
* this file inside .control. It finds the tail code at which a -60 dBm burst at
* 12.5 ns reaches about 50 mV at quench end, which is where the calibration puts
* a -60 dBm one at the sensitivity peak (8 sigma of a noise whose 5 sigma is the
* 30 mV threshold). The quench-end amplitude in dB is close to linear in the
* code below compression, so a secant search converges in a few runs and never
* drives the tank to full swing.
alterparam level = -60
alterparam phase = 12.5n
let code_last = 256
let db_last = 0
let slope = 0.5
let iteration = 0
while iteration < 7
  alterparam code = $&code_last
  reset
  tran 20p 58n 50n 50p
  let vtank = v(tp)-v(tn)
  meas tran window_high max vtank from=56n to=57.5n
  meas tran window_low min vtank from=56n to=57.5n
  let window_peak = (window_high-window_low)/2
  let db_now = 20*log10(window_peak/50m)
  if iteration > 0
    if abs(code_last-code_before) > 0
      let slope = (db_now-db_before)/(code_last-code_before)
    end
    if slope < 0.2
      let slope = 0.2
    end
  end
  let step = -db_now/slope
  if step > 128
    let step = 128
  end
  if step < -128
    let step = -128
  end
  let code_before = code_last
  let db_before = db_now
  let code_last = floor(code_last+step+0.5)
  if code_last > 511
    let code_last = 511
  end
  if code_last < 0
    let code_last = 0
  end
  let iteration = iteration + 1
end
let code_found = code_before
alterparam code = $&code_found
echo "window_code = $&code_found"
echo "window_db = $&db_before"
