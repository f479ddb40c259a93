* Window search shared by coverage and transfer: the deck includes core.inc and
* this file inside .control. It finds the tail code at which a -60 dBm burst at
* 12.5 ns reaches about 50 mV at quench end, which is where the calibration puts
* a -60 dBm one at the sensitivity peak (8 sigma of a noise whose 5 sigma is the
* 30 mV threshold).
let code_found = 0
let step = 256
while step >= 1
  let trial = code_found + step
  alterparam code = $&trial
  alterparam level = -60
  alterparam phase = 12.5n
  reset
  tran 20p 58n 50n 50p
  let vtank = v(xrx.tp)-v(xrx.tn)
  meas tran window_peak max vtank from=56n to=57.5n
  if window_peak < 50m
    let code_found = trial
  end
  let step = floor(step/2)
end
alterparam code = $&code_found
echo "window_code = $&code_found"
