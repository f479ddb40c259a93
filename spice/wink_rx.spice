* WINK receiver macro: analog blocks, tank coil and wire loads; wink_sync joins at the logic ports
.subckt wink_rx pad src_pad iref en t0 t1 t2 quench slice_clk g0 g1 g2 g3 g4 g5 g6 g7 g8
+ o0 o1 o2 o3 o4 o5 o6 o7 q vdd vss

* BIAS
xbias iref en vdd vss ilna idet iota ith iramp itail ileg bias

* FRONT END AND TANK
xlna pad src_pad tp tn ilna vdd vss lna
xcoil tp tn vdd coil
xtrim tp tn t0 t1 t2 vdd vss trim_bank
xcore tp tn qs qsb itail ileg g0 g1 g2 g3 g4 g5 g6 g7 g8 track idet env env_ref vdd vss sro_core
xquench quench slice_clk iramp ileg qs qsb track vdd vss quench_drv

* BASEBAND
xota env env_ref out out iota en vdd vss bb_ota
xslicer out env_ref ith slice_clk o0 o1 o2 o3 o4 o5 o6 o7 q vdd vss slicer

* WIRE LOADS BETWEEN BLOCKS
cw_env env vss 15f
cw_ref env_ref vss 15f
cw_out out vss 20f
cw_track track vss 10f
cw_qs qs vss 10f
cw_qsb qsb vss 10f
cw_itail itail vss 20f
cw_ileg ileg vss 20f
cw_q q vss 10f
.ends wink_rx
