coverage: quench-end amplitude of a -60 dBm burst at seven phases across the slot
.param code=0 tcode=4 level=-60 burst_on=1 phase=12.5n tburst={20n+phase}
vquench quench 0 pulse(0 {vdd} 20n 100p 100p 37.4n 100n)
vslice slice_clk 0 0
.include $ROOT/benches/core.inc

* gear damps the tank numerically, so RF runs use trapezoidal integration
.option method=trap reltol=1e-4 trtol=4
.control
set num_threads=1
save v(xrx.tp) v(xrx.tn)
.include $ROOT/benches/window.inc

* PHASE SWEEP
let peak_mv = 0
let worst_mv = 1e6
let best_phase = 0
foreach p 1n 5n 9n 12.5n 16n 20n 24n
  alterparam phase = $p
  reset
  tran 20p 58n 50n 50p
  let vtank = v(xrx.tp)-v(xrx.tn)
  meas tran amplitude max vtank from=56n to=57.5n
  let amplitude_mv = 1e3*amplitude
  echo "amplitude_mv_at_$p = $&amplitude_mv"
  if amplitude_mv > peak_mv
    let peak_mv = amplitude_mv
    let best_phase = $p
  end
  if amplitude_mv < worst_mv
    let worst_mv = amplitude_mv
  end
end
let edge_loss_db = 20*log10(peak_mv/worst_mv)
echo "peak_phase_ns = $&best_phase"
echo "edge_loss_db = $&edge_loss_db"
.endc
.end
