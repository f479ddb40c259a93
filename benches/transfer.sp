transfer: quench-end amplitude against burst level at the sensitivity peak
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

* LEVEL SWEEP
* The -65 dBm point sets the linear line, so compression is the shortfall of
* -50 dBm against 15 dB above it.
alterparam phase = 12.5n
foreach dbm -65 -60 -55 -50
  alterparam level = $dbm
  reset
  tran 20p 58n 50n 50p
  let vtank = v(xrx.tp)-v(xrx.tn)
  meas tran amplitude max vtank from=56n to=57.5n
  let amplitude_mv = 1e3*amplitude
  echo "amplitude_mv_at_$dbm = $&amplitude_mv"
  if $dbm = -65
    let linear_mv = amplitude_mv
  end
end
let compression_db = 20*log10(linear_mv*10^(15/20)/amplitude_mv)
echo "compression_db = $&compression_db"
.endc
.end
