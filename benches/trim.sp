trim: free-running frequency at each trim code
.include $ROOT/spice/wink_rx.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/package.spice
.param tcode=0 amp=1m sigma=0.966n

vdd vdd 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}
vt0 t0 0 {vdd*(tcode%2)}
vt1 t1 0 {vdd*(floor(tcode/2)%2)}
vt2 t2 0 {vdd*(floor(tcode/4)%2)}
vhigh high 0 {vdd}
vslice slice_clk 0 0

* tail held on at the top gain code, started by a small burst
vquench quench 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
xrx pad src iref en t0 t1 t2 quench slice_clk high high high high high q vdd 0 wink_rx
xpkg rf pad src 0 package
brf burst 0 v={amp*exp(-(time-5n)*(time-5n)/(2*sigma*sigma))*sin(2*3.14159265*4.5e9*(time-5n))}
rsource burst rf 50

* gear damps the tank numerically, so RF runs use trapezoidal integration
.option method=trap reltol=1e-4
.control
set num_threads=1
save v(xrx.tp) v(xrx.tn)
let best_error = 1e12
let best_code = -1
let code = 0
while code < 8
  alterparam tcode = $&code
  reset
  tran 5p 60n 0 5p
  let vtank = v(xrx.tp)-v(xrx.tn)
  meas tran first when vtank=0 rise=1 from=40n
  meas tran last when vtank=0 rise=41 from=40n
  let frequency = 40/(last-first)
  let error_mhz = abs(frequency-4.5e9)/1e6
  let f_mhz = frequency/1e6
  echo "code$&code = $&f_mhz"
  if error_mhz < best_error
    let best_error = error_mhz
    let best_code = code
  end
  let code = code + 1
end
echo "best_code = $&best_code"
echo "f_error_mhz = $&best_error"
.endc
.end
