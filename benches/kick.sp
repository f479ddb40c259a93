kick: quench-edge kick through mismatch against a -65 dBm one and against the noise at quench end
* Kick, burst and noise regenerate alike, so their ratios hold at any tail code
* below compression. The window opens at 2 ns, because the transient starts
* from the idle operating point and needs no settling time before it.
.param code=170 tcode=3 level=-65 burst_on=0 tquench=2n phase=12.5n tburst={tquench+phase}
vquench quench 0 pulse(0 {vdd} {tquench} 100p 100p 37.4n 100n)
vslice slice_clk 0 0
.include $ROOT/benches/core.inc

* gear damps the tank numerically, so RF runs use trapezoidal integration
.option method=trap reltol=1e-4 trtol=4
.control
set num_threads=1

* INPUT NOISE DENSITY
* rms of the input-referred spectrum; ngspice's integrated inoise_total
* came out near zero at ff_cold (doc/failures.md)
noise v(tp,tn) vac lin 5 4.4e9 4.6e9
setplot previous
let density = sqrt(mean(inoise_spectrum*inoise_spectrum))
set noise_density = "$&density"

* CALIBRATED CODE
* Every run below takes its tail and trim codes from this block, which the
* calibration's own code search can replace. It leaves them in tail_code and
* trim_code. Trim code 3 is the trim search's choice at tt, and at code 170 a
* -65 dBm burst reaches about 30 mV at quench end there, below compression.
set tail_code = 170
set trim_code = 3

alterparam code = $tail_code
alterparam tcode = $trim_code
echo "code = $tail_code"
echo "trim_code = $trim_code"

* QUENCH-END PHASORS
* Each run demodulates the last four carrier periods of the window (0.889 ns)
* at 4.5 GHz, after taking off their mean. The tank sits a few mV apart at DC,
* and a record of 4.5 periods turned that offset into a phasor of about 1 mV.
* The kick, the burst and the noise add linearly at these amplitudes, so the
* burst or a noise record alone is the difference of two phasors. The phasors
* are kept in control variables, because each tran starts a new plot.
save v(tp) v(tn)

* kick alone
* Every run keeps its step under 10 ps, because the kick and the noise stay
* small and the step would otherwise rise to the ceiling. With a 50 ps ceiling
* the kick read 4 dB low and the noise 11 dB low, and with 20 ps the noise still
* read 5 dB low, while 10 and 5 ps agreed within 0.6 dB.
reset
tran 5p 39.5n 38.5n 10p
let vtank = v(tp)-v(tn)
meas tran vtank_dc avg vtank from=38.6111n to=39.5n
let vtank = vtank - vtank_dc
let in_phase = vtank*cos(2*3.14159265*4.5e9*time)
let quadrature = vtank*sin(2*3.14159265*4.5e9*time)
meas tran kick_i integ in_phase from=38.6111n to=39.5n
meas tran kick_q integ quadrature from=38.6111n to=39.5n
set kick_i = "$&kick_i"
set kick_q = "$&kick_q"

* burst
alterparam burst_on = 1
reset
tran 5p 39.5n 38.5n 10p
let vtank = v(tp)-v(tn)
meas tran vtank_dc avg vtank from=38.6111n to=39.5n
let vtank = vtank - vtank_dc
let in_phase = vtank*cos(2*3.14159265*4.5e9*time)
let quadrature = vtank*sin(2*3.14159265*4.5e9*time)
meas tran signal_i integ in_phase from=38.6111n to=39.5n
meas tran signal_q integ quadrature from=38.6111n to=39.5n
set signal_i = "$&signal_i"
set signal_q = "$&signal_q"

* four noise records
* One record alone is Rayleigh distributed and reads low in a few percent of
* runs. The noise never shares a run with the burst, because the phase of a
* regenerated burst at quench end moves by tens of degrees with the time steps,
* and a difference of two such runs then reads as noise.
alterparam burst_on = 0
alterparam noise_density = $noise_density
set noise_power = 0
set draw = 0
while $draw < 4
  alterparam noise_draw = $draw
  reset
  tran 5p 39.5n 38.5n 10p
  let vtank = v(tp)-v(tn)
  meas tran vtank_dc avg vtank from=38.6111n to=39.5n
  let vtank = vtank - vtank_dc
  let in_phase = vtank*cos(2*3.14159265*4.5e9*time)
  let quadrature = vtank*sin(2*3.14159265*4.5e9*time)
  meas tran noisy_i integ in_phase from=38.6111n to=39.5n
  meas tran noisy_q integ quadrature from=38.6111n to=39.5n
  let kick_iv = $kick_i
  let kick_qv = $kick_q
  let noise_i = noisy_i - kick_iv
  let noise_q = noisy_q - kick_qv
  let noise_power = $noise_power + noise_i*noise_i + noise_q*noise_q
  set noise_power = "$&noise_power"
  let draw_next = $draw + 1
  set draw = "$&draw_next"
end

* FIGURES
* amplitude = 2/T times the phasor magnitude over the T = 0.889 ns record
let kick_i = $kick_i
let kick_q = $kick_q
let signal_i = $signal_i - kick_i
let signal_q = $signal_q - kick_q
let kick_mv = 2.25e12*sqrt(kick_i*kick_i + kick_q*kick_q)
let signal_mv = 2.25e12*sqrt(signal_i*signal_i + signal_q*signal_q)
let noise_mv = 2.25e12*sqrt($noise_power/4)
let margin_db = 20*log10(signal_mv/kick_mv)
let noise_margin_db = 20*log10(noise_mv/kick_mv)
echo "kick_mv = $&kick_mv"
echo "signal_mv = $&signal_mv"
echo "noise_mv = $&noise_mv"
echo "margin_db = $&margin_db"
echo "noise_margin_db = $&noise_margin_db"
.endc
.end
