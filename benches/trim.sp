trim: free-running frequency at each trim code
.param code=511 tcode=0 level=-60 burst_on=1 tburst=5n

* tail held on at the top gain code, started by a small burst
vquench quench 0 pulse(0 {vdd} 1n 100p 100p 1u 2u)
vslice slice_clk 0 0
.include $ROOT/benches/core.inc

* gear damps the tank numerically, so RF runs use trapezoidal integration
.option method=trap reltol=1e-4 chgtol=1e-20
.control
set num_threads=1
save v(tp) v(tn)
let best_error = 1e12
let best_code = -1
let code = 0
while code < 8
  alterparam tcode = $&code
  reset
  tran 5p 36n 0 5p
  let vtank = v(tp)-v(tn)
  * 30 periods fit the 10 ns after 26 ns down to 3.1 GHz. A code whose tank
  * has not started by 26 ns (code 7 at ss_hot) prints 0 and is not a candidate.
  let first = 0
  let last = 0
  meas tran first when vtank=0 rise=1 from=26n
  meas tran last when vtank=0 rise=31 from=26n
  let error_mhz = 1e12
  let f_mhz = 0
  if last > first
    let frequency = 30/(last-first)
    let error_mhz = abs(frequency-4.5e9)/1e6
    let f_mhz = frequency/1e6
  end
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
