window: quench-end amplitude against burst phase across the slot and against level at the peak
.param code=0 tcode=4 level=-60 burst_on=1 phase=12.5n tburst={20n+phase} quench_on=0
vquench quench 0 pulse({vdd*quench_on} {vdd} 20n 100p 100p 37.4n 100n)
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

* PHASE SWEEP
* Results are kept in control variables, because every tran starts a new plot
* and the vectors of the last one go out of scope.
set peak_mv = 0
set worst_mv = 1e6
set peak_phase = 0
foreach phase_ns 1 5 9 12.5 16 20 24
  let phase_s = $phase_ns*1e-9
  alterparam phase = $&phase_s
  reset
  tran 20p 58n 50n 50p
  let vtank = v(tp)-v(tn)
  meas tran amplitude_high max vtank from=56n to=57.5n
  meas tran amplitude_low min vtank from=56n to=57.5n
  let amplitude_mv = 1e3*(amplitude_high-amplitude_low)/2
  echo "amplitude_mv_at_$phase_ns = $&amplitude_mv"
  let peak_before = $peak_mv
  let worst_before = $worst_mv
  if amplitude_mv > peak_before
    set peak_mv = "$&amplitude_mv"
    set peak_phase = $phase_ns
  end
  if amplitude_mv < worst_before
    set worst_mv = "$&amplitude_mv"
  end
end
let edge_loss_db = 20*log10($peak_mv/$worst_mv)
echo "peak_phase_ns = $peak_phase"
echo "edge_loss_db = $&edge_loss_db"

* LEVEL SWEEP
* The -65 dBm point sets the linear line, so compression is the shortfall of
* -50 dBm against 15 dB above it.
alterparam phase = 12.5n
foreach level_dbm -65 -60 -55 -50
  alterparam level = $level_dbm
  reset
  tran 20p 58n 50n 50p
  let vtank = v(tp)-v(tn)
  meas tran amplitude_high max vtank from=56n to=57.5n
  meas tran amplitude_low min vtank from=56n to=57.5n
  let amplitude_mv = 1e3*(amplitude_high-amplitude_low)/2
  echo "amplitude_mv_at$level_dbm = $&amplitude_mv"
  set last_mv = "$&amplitude_mv"
  if $level_dbm = -65
    set linear_mv = "$&amplitude_mv"
  end
end
let compression_db = 20*log10($linear_mv*10^(15/20)/$last_mv)
echo "compression_db = $&compression_db"
.endc
.end
