* Trim search, included in a .control block: the tank resonance seen from the
* input with the tail on at the deck's DC tail code (quench_on = 1), which is
* close to the bias during regeneration. The deck sets tank_p and tank_n to
* the tank nodes and has parameters tcode and quench_on; the best code is left
* in tcode, and quench_on stays 1 for the deck to clear.
alterparam quench_on = 1
set best_code = 4
set best_error = 1e12
let code = 0
while code < 8
  alterparam tcode = $&code
  reset
  ac lin 201 3.5e9 5.5e9
  let tank = mag(v($tank_p)-v($tank_n))
  let tank_peak = vecmax(tank)
  let f_low = 0
  let f_high = 0
  meas ac f_low when tank=0.9*tank_peak rise=1
  meas ac f_high when tank=0.9*tank_peak fall=1
  let error_mhz = abs((f_low+f_high)/2-4.5e9)/1e6
  let best = $best_error
  if error_mhz < best
    set best_error = "$&error_mhz"
    set best_code = "$&code"
  end
  let code = code + 1
end
echo "trim_code = $best_code"
echo "trim_error_mhz = $best_error"
alterparam tcode = $best_code
