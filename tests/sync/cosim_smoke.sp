WINK synchroniser d_cosim smoke test

* The compiled model is found through vvp_file, relative to the run folder.
* Pass another path with ngspice -D vvp=/path/to/wink_sync_cosim.vvp.
.param vvp_file="wink_sync_cosim.vvp"

* SOURCES
vclk clk 0 PULSE(0 1.2 0 100p 100p 12.4n 25n)
ven en 0 PULSE(0 1.2 100n 100p 100p 20u 40u)
vq q 0 0

* LOGIC
aadc [q en clk] [q_d en_d clk_d] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* Vector bits are listed MSB first: din = {q, en, clk},
* dout = {strobe, lock, data, offset[7:0], gain[8:0], slice_clk, quench}
async [q_d en_d clk_d]
+ [strobe_d lock_d data_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d
+ g8_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d slice_d quench_d] sync
.model sync d_cosim simulation="ivlng" sim_args=[{vvp_file}]

adac [strobe_d lock_d data_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d
+ g8_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d slice_d quench_d]
+ [strobe lock data o7 o6 o5 o4 o3 o2 o1 o0
+ g8 g7 g6 g5 g4 g3 g2 g1 g0 slice_clk quench] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.control
set num_threads=1
if $?vvp
  alterparam vvp_file = "$vvp"
  reset
end
save quench slice_clk lock strobe o7 o6 o5 o4 o3 o2 o1 o0 g8 g7 g6 g5 g4 g3 g2 g1 g0
tran 50p 9u

* FIGURES
* A failed measurement keeps its old value, so each starts at a failing one.
let t_first_slice = 0
let hold_area = 0
let t_first_quench = 0
let slice_area = 0
let quench_area = 0
let offset_final = -1
let gain_final = -1
let lock_max = 1
let strobe_max = 1
let offset_code = (128*v(o7) + 64*v(o6) + 32*v(o5) + 16*v(o4) + 8*v(o3) + 4*v(o2) + 2*v(o1) + v(o0)) / 1.2
let gain_code = (256*v(g8) + 128*v(g7) + 64*v(g6) + 32*v(g5) + 16*v(g4) + 8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0)) / 1.2
* The slicer is clocked in the 19 hold-off slots too, so the 20th clock is the
* first offset decision.
meas tran t_first_slice when v(slice_clk)=0.6 rise=20
meas tran t_first_quench when v(quench)=0.6 rise=1
let t_hold_end = t_first_slice - 1n
let t_offset_end = t_first_slice + 474n
meas tran hold_area integ v(slice_clk) from=0 to=$&t_hold_end
meas tran slice_area integ v(slice_clk) from=$&t_hold_end to=$&t_offset_end
meas tran quench_area integ v(quench) from=0 to=9u
meas tran offset_final find offset_code at=8.9u
meas tran gain_final find gain_code at=8.9u
meas tran lock_max max v(lock)
meas tran strobe_max max v(strobe)
let hold_slices = hold_area / (1.2 * 12.5n)
let offset_slices = slice_area / (1.2 * 12.5n)
let windows = quench_area / (1.2 * 37.5n)

* CHECKS
* en rises at 100 ns. With q low the offset search clears every bit and ends
* at 0 + 10, the gain search climbs to 511, and the search runs 29/512 of the
* tail current below it, at 472. The 22 calibration windows are followed by
* search windows from about 2.8 us. Lock and strobe stay low.
let failures = 0
if t_first_slice < 600n
  let failures = failures + 1
end
if abs(hold_slices - 19) > 0.5
  let failures = failures + 1
end
if abs(offset_slices - 19) > 0.5
  let failures = failures + 1
end
if t_first_quench < t_first_slice + 475n
  let failures = failures + 1
end
if abs(offset_final - 10) > 0.1
  let failures = failures + 1
end
if abs(gain_final - 472) > 0.1
  let failures = failures + 1
end
if windows < 125
  let failures = failures + 1
end
if lock_max > 0.6
  let failures = failures + 1
end
if strobe_max > 0.6
  let failures = failures + 1
end
print t_first_slice*1e9 t_first_quench*1e9 hold_slices offset_slices windows offset_final gain_final lock_max strobe_max
echo "cosim_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
