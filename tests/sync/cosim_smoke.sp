WINK synchroniser d_cosim smoke test

* The compiled model is found through vvp_file, relative to the run folder.
* Pass another path with ngspice -D vvp=/path/to/wink_sync_cosim.vvp.
.param vvp_file="wink_sync_cosim.vvp"

* SOURCES
vclk clk 0 PULSE(0 1.2 0 100p 100p 12.4n 25n)
ven en 0 PULSE(0 1.2 100n 100p 100p 10u 20u)
vq q 0 0

* LOGIC
aadc [q en clk] [q_d en_d clk_d] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* Vector bits are listed MSB first: din = {q, en, clk}
async [q_d en_d clk_d] [strobe_d lock_d data_d g4_d g3_d g2_d g1_d g0_d slice_d quench_d] sync
.model sync d_cosim simulation="ivlng" sim_args=[{vvp_file}]

adac [strobe_d lock_d data_d g4_d g3_d g2_d g1_d g0_d slice_d quench_d]
+ [strobe lock data g4 g3 g2 g1 g0 slice_clk quench] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.control
set num_threads=1
if $?vvp
  alterparam vvp_file = "$vvp"
  reset
end
save quench lock g4 g3 g2 g1 g0
tran 50p 3u

* FIGURES
* A failed measurement keeps its old value, so each starts at a failing one.
let t_first_quench = 0
let quench_area = 0
let gain_final = -1
let lock_max = 1
let code = (16*v(g4) + 8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0)) / 1.2
meas tran t_first_quench when v(quench)=0.6 rise=1
meas tran quench_area integ v(quench) from=0 to=3u
meas tran gain_final find code at=2.9u
meas tran lock_max max v(lock)
let quench_pulses = quench_area / (1.2 * 12.5n)

* CHECKS
* en rises at 100 ns, so no window may open before 600 ns; q stays low, so
* the calibration finds no onset and settles at 31 - 8.
let failures = 0
if t_first_quench < 600n
  let failures = failures + 1
end
if quench_pulses < 20
  let failures = failures + 1
end
if abs(gain_final - 23) > 0.1
  let failures = failures + 1
end
if lock_max > 0.6
  let failures = failures + 1
end
print t_first_quench*1e9 quench_pulses gain_final lock_max
echo "cosim_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
