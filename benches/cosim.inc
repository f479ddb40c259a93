* wink_sync in Icarus through d_cosim, with 100 ps bridges
* ngspice lowercases netlist text, so a path from $ROOT would lose its capitals;
* the deck copies the compiled model into the run folder and names it from there.
.param vvp_file="wink_sync_cosim.vvp"
aadc [q en clk] [q_d en_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
async [q_d en_d clk_d]
+ [strobe_d lock_d data_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d
+ g8_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d slice_d quench_d] sync
* d_cosim delays its outputs by 1 ns unless told otherwise, which would open every
* window a nanosecond late against the bit frame. A flip-flop and an OR gate of
* the kit's cells take a few hundred ps, so 0.3 ns stands in for them.
.model sync d_cosim simulation="ivlng" sim_args=[{vvp_file}] delay=300p
adac [strobe_d lock_d data_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d
+ g8_d g7_d g6_d g5_d g4_d g3_d g2_d g1_d g0_d slice_d quench_d]
+ [strobe lock data o7 o6 o5 o4 o3 o2 o1 o0
+ g8 g7 g6 g5 g4 g3 g2 g1 g0 slice_clk quench] bridge_out
* The logic is unknown until en first falls at 20 ns, and an unknown output
* drives the analog blocks low.
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
