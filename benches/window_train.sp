window_train: kick and regeneration of windows 50 ns apart against a window after a long pause
.param code=0 tcode=4 level=-60 burst_on=1 phase=12.5n tburst={20n+phase} quench_on=0

* Three windows 50 ns apart, as the search and the calibration run them, and a
* fourth 250 ns after the third, by which time every node has settled. The first
* window is also the isolated window of the code search.
vquench quench 0 pwl(0 {vdd*quench_on} 20n {vdd*quench_on} 20.1n {vdd} 57.5n {vdd} 57.6n 0
+ 70n 0 70.1n {vdd} 107.5n {vdd} 107.6n 0
+ 120n 0 120.1n {vdd} 157.5n {vdd} 157.6n 0
+ 370n 0 370.1n {vdd} 407.5n {vdd} 407.6n 0)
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

* TAIL CODE
set window_end = 57.5e-9
.include $ROOT/benches/cal_code.inc

* KICK ONLY
* Each quench end is demodulated at 4.5 GHz over its last four periods, with
* their mean taken off: the tank sits about 7 mV apart at DC, which a record of
* a fractional number of periods turns into a phasor near 1 mV. The phasors stay
* in control variables, because every tran starts a new plot.
alterparam burst_on = 0
reset
tran 20p 408n 56n 50p
let vtank = v(tp)-v(tn)
let kick_max_mv = 0
foreach window 1 2 3 4
  if $window = 4
    let quench_end = 407.5e-9
  else
    let quench_end = 7.5e-9 + 50e-9*$window
  end
  let record_start = quench_end - 0.888889e-9
  meas tran vtank_dc avg vtank from=$&record_start to=$&quench_end
  let centred = vtank - vtank_dc
  let in_phase = centred*cos(2*3.14159265*4.5e9*time)
  let quadrature = centred*sin(2*3.14159265*4.5e9*time)
  meas tran kick_i integ in_phase from=$&record_start to=$&quench_end
  meas tran kick_q integ quadrature from=$&record_start to=$&quench_end
  set kick_i_$window = "$&kick_i"
  set kick_q_$window = "$&kick_q"
  let kick_mv = 2.25e12*sqrt(kick_i*kick_i + kick_q*kick_q)
  echo "kick_mv_$window = $&kick_mv"
  if kick_mv > kick_max_mv
    let kick_max_mv = kick_mv
  end
end
echo "kick_max_mv = $&kick_max_mv"

* BURST IN THE THIRD AND THE FOURTH WINDOW
* The no-input phasor of the same window is taken off, as in the kick bench.
alterparam burst_on = 1
foreach window 3 4
  if $window = 3
    alterparam tburst = 132.5n
    set quench_end = 157.5n
    set record_start = 156.611111n
  else
    alterparam tburst = 382.5n
    set quench_end = 407.5n
    set record_start = 406.611111n
  end
  reset
  tran 20p $quench_end $record_start 50p
  let vtank = v(tp)-v(tn)
  meas tran vtank_dc avg vtank from=$record_start to=$quench_end
  let centred = vtank - vtank_dc
  let in_phase = centred*cos(2*3.14159265*4.5e9*time)
  let quadrature = centred*sin(2*3.14159265*4.5e9*time)
  meas tran signal_i integ in_phase from=$record_start to=$quench_end
  meas tran signal_q integ quadrature from=$record_start to=$quench_end
  if $window = 3
    let burst_i = signal_i - $kick_i_3
    let burst_q = signal_q - $kick_q_3
  else
    let burst_i = signal_i - $kick_i_4
    let burst_q = signal_q - $kick_q_4
  end
  let burst_mv = 2.25e12*sqrt(burst_i*burst_i + burst_q*burst_q)
  echo "burst_mv_$window = $&burst_mv"
  set burst_mv_$window = "$&burst_mv"
end
let train_db = abs(20*log10($burst_mv_3/$burst_mv_4))
echo "train_db = $&train_db"
.endc
.end
