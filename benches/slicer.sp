WINK slicer decision time and offset

.param vref = 0.35
.param vth_nominal = {vref + 0.1}
.param overdrive = 20m
.param period = 10n
.csparam half_vdd = {vdd / 2}

* SOURCES
* inp is driven like the amplifier output (about 500 ohm and 50 fF at the clock edge).
vsupply vdd 0 {vdd}
ith vdd ith 5u
vclk clk 0 pulse(0 {vdd} {period / 2} 50p 50p {period / 2 - 50p} {period})
vrefsrc refsrc 0 {vref}
rref refsrc ref 3k
cref ref 0 2p

* Three fixed decisions, then a 1 mV per decision ramp through the threshold.
vin insrc 0 pwl(0 {vth_nominal + overdrive} 10n {vth_nominal + overdrive} 10.1n {vth_nominal - overdrive}
+ 20n {vth_nominal - overdrive} 20.1n {vth_nominal + overdrive} 30n {vth_nominal + overdrive}
+ 30.1n {vth_nominal - 30m} 630n {vth_nominal + 30m})
rin insrc inp 500
cin inp 0 50f

xslicer inp ref ith clk q vdd 0 slicer
cload q 0 10f

.option method=gear reltol=1e-4
.save v(clk) v(q) v(inp) v(xslicer.vth) v(ref) i(vsupply)
.tran 10p 640n

.control
set num_threads=1
run
meas tran rise_delay trig v(clk) val=$&half_vdd rise=3 targ v(q) val=$&half_vdd rise=1 td=25n
meas tran fall_delay trig v(clk) val=$&half_vdd rise=2 targ v(q) val=$&half_vdd fall=1 td=15n
let decision_ns = rise_delay * 1e9
if fall_delay gt rise_delay
  let decision_ns = fall_delay * 1e9
end
echo "decision_ns = $&decision_ns"

meas tran t_trip when v(q) = $&half_vdd rise=1 td=36n
let t_edge = floor((t_trip - 5n) / 10n) * 10n + 5n
meas tran vin_trip find v(inp) at=t_edge
meas tran vth_trip find v(xslicer.vth) at=t_edge
meas tran ref_trip find v(ref) at=t_edge
let offset_mv = (vin_trip - vth_trip) * 1e3
let threshold_mv = (vth_trip - ref_trip) * 1e3
let effective_mv = (vin_trip - ref_trip) * 1e3
echo "offset_mv = $&offset_mv"
echo "threshold_mv = $&threshold_mv"
echo "effective_threshold_mv = $&effective_mv"

meas tran supply avg i(vsupply) from=40n to=630n
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
