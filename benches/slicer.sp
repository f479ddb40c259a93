WINK slicer decision time, offset and offset DAC

.param vref = 0.35
.param period = 25n
.param base = {vref}
.param overdrive = 0
.param span = 24m
.param ramp_start = 400n
.param ramp_stop = 1200n
.param dac_start = 0
.csparam half_vdd = {vdd / 2}
.csparam period = {period}

* SOURCES
* inp is driven like the amplifier output (about 500 ohm and 50 fF at the clock edge).
vsupply vdd 0 {vdd}
ith vdd ith 5u
vclk clk 0 pulse(0 {vdd} {period} 50p 50p {period / 2 - 50p} {period})
vrefsrc refsrc 0 {vref}
rref refsrc ref 3k
cref ref 0 2p

* Decisions at 25, 50, 75 and 100 ns alternate around base by the overdrive, then a
* ramp of 2 span runs through the threshold.
vin insrc 0 pwl(0 {base - overdrive} 20n {base - overdrive} 20.1n {base + overdrive}
+ 45n {base + overdrive} 45.1n {base - overdrive} 70n {base - overdrive} 70.1n {base + overdrive}
+ 95n {base + overdrive} 95.1n {base - overdrive} {ramp_start - 10n} {base - span}
+ {ramp_start} {base - span} {ramp_stop} {base + span})
rin insrc inp 500
cin inp 0 50f

* OFFSET CODE
* One code a slot, changed 2 ns after the decision: 128 0 255 255 1 63 64 126 127 128 129
* 130 191 192 254, then 128. Bits 2 to 5 share one pattern.
vo0 code0 0 pwl(0 0 {dac_start + 52n} 0 {dac_start + 52.1n} {vdd} {dac_start + 152n} {vdd}
+ {dac_start + 152.1n} 0 {dac_start + 202n} 0 {dac_start + 202.1n} {vdd} {dac_start + 227n} {vdd}
+ {dac_start + 227.1n} 0 {dac_start + 252n} 0 {dac_start + 252.1n} {vdd} {dac_start + 277n} {vdd}
+ {dac_start + 277.1n} 0 {dac_start + 302n} 0 {dac_start + 302.1n} {vdd} {dac_start + 327n} {vdd}
+ {dac_start + 327.1n} 0)
vo1 code1 0 pwl(0 0 {dac_start + 52n} 0 {dac_start + 52.1n} {vdd} {dac_start + 102n} {vdd}
+ {dac_start + 102.1n} 0 {dac_start + 127n} 0 {dac_start + 127.1n} {vdd} {dac_start + 152n} {vdd}
+ {dac_start + 152.1n} 0 {dac_start + 177n} 0 {dac_start + 177.1n} {vdd} {dac_start + 227n} {vdd}
+ {dac_start + 227.1n} 0 {dac_start + 277n} 0 {dac_start + 277.1n} {vdd} {dac_start + 327n} {vdd}
+ {dac_start + 327.1n} 0 {dac_start + 352n} 0 {dac_start + 352.1n} {vdd} {dac_start + 377n} {vdd}
+ {dac_start + 377.1n} 0)
vo2 code2 0 pwl(0 0 {dac_start + 52n} 0 {dac_start + 52.1n} {vdd} {dac_start + 102n} {vdd}
+ {dac_start + 102.1n} 0 {dac_start + 127n} 0 {dac_start + 127.1n} {vdd} {dac_start + 152n} {vdd}
+ {dac_start + 152.1n} 0 {dac_start + 177n} 0 {dac_start + 177.1n} {vdd} {dac_start + 227n} {vdd}
+ {dac_start + 227.1n} 0 {dac_start + 302n} 0 {dac_start + 302.1n} {vdd} {dac_start + 327n} {vdd}
+ {dac_start + 327.1n} 0 {dac_start + 352n} 0 {dac_start + 352.1n} {vdd} {dac_start + 377n} {vdd}
+ {dac_start + 377.1n} 0)
vo6 code6 0 pwl(0 0 {dac_start + 52n} 0 {dac_start + 52.1n} {vdd} {dac_start + 102n} {vdd}
+ {dac_start + 102.1n} 0 {dac_start + 152n} 0 {dac_start + 152.1n} {vdd} {dac_start + 227n} {vdd}
+ {dac_start + 227.1n} 0 {dac_start + 327n} 0 {dac_start + 327.1n} {vdd} {dac_start + 377n} {vdd}
+ {dac_start + 377.1n} 0)
vo7 code7 0 pwl(0 {vdd} {dac_start + 27n} {vdd} {dac_start + 27.1n} 0 {dac_start + 52n} 0
+ {dac_start + 52.1n} {vdd} {dac_start + 102n} {vdd} {dac_start + 102.1n} 0 {dac_start + 227n} 0
+ {dac_start + 227.1n} {vdd})
ro0 code0 o0 1k
ro1 code1 o1 1k
ro2 code2 o2 1k
ro3 code2 o3 1k
ro4 code2 o4 1k
ro5 code2 o5 1k
ro6 code6 o6 1k
ro7 code7 o7 1k

xslicer inp ref ith clk o0 o1 o2 o3 o4 o5 o6 o7 q vdd 0 slicer
cload q 0 10f

.option method=gear reltol=1e-4
* Check the name here after any edit of the sheet.
.save v(clk) v(q) v(insrc) v(xslicer.vth) v(ref) i(vsupply)

.control
set num_threads=1

* DAC CODES AND COARSE RAMP
* Each code is read 0.3 ns before the next decision, so it has had 22.7 ns to settle.
tran 100p 1210n
let dv = (v(xslicer.vth) - v(ref)) * 1e3
meas tran c0 find dv at=49.7n
meas tran c255_early find dv at=74.7n
meas tran c255 find dv at=99.7n
meas tran c1 find dv at=124.7n
meas tran c63 find dv at=149.7n
meas tran c64 find dv at=174.7n
meas tran c126 find dv at=199.7n
meas tran c127 find dv at=224.7n
meas tran c128 find dv at=249.7n
meas tran c129 find dv at=274.7n
meas tran c130 find dv at=299.7n
meas tran c191 find dv at=324.7n
meas tran c192 find dv at=349.7n
meas tran c254 find dv at=374.7n
meas tran ref_low find v(ref) at=49.7n
meas tran ref_high find v(ref) at=99.7n

let codes = vector(13)
let codes[0] = c0
let codes[1] = c1
let codes[2] = c63
let codes[3] = c64
let codes[4] = c126
let codes[5] = c127
let codes[6] = c128
let codes[7] = c129
let codes[8] = c130
let codes[9] = c191
let codes[10] = c192
let codes[11] = c254
let codes[12] = c255
let dac_monotonic = 1
let dac_min_step_mv = 1e3
let index = 1
while index lt 13
  let step = codes[index] - codes[index - 1]
  if step le 0
    let dac_monotonic = 0
  end
  if step lt dac_min_step_mv
    let dac_min_step_mv = step
  end
  let index = index + 1
end
let dac_step_mv = (c130 - c126) / 4
let dac_low_mv = c0
let dac_high_mv = c255
let dac_zero_mv = c128
let dac_settle_mv = c255_early - c255
let ref_move_mv = (ref_high - ref_low) * 1e3
echo "dac_step_mv = $&dac_step_mv"
echo "dac_low_mv = $&dac_low_mv"
echo "dac_high_mv = $&dac_high_mv"
echo "dac_zero_mv = $&dac_zero_mv"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_min_step_mv = $&dac_min_step_mv"
echo "dac_settle_mv = $&dac_settle_mv"
echo "ref_move_mv = $&ref_move_mv"

meas tran supply avg i(vsupply) from=400n to=1200n
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"

* The coarse ramp moves 1.5 mV a decision, and the threshold lies half a step below the
* input at the first decision that reads one.
meas tran t_coarse when v(q) = $&half_vdd rise=1 td=401n
let edge = floor(t_coarse / period) * period
meas tran vin_coarse find v(insrc) at=edge
let trip_coarse = vin_coarse - 0.75m

* FINE RAMP
* 0.1 mV a decision through the coarse threshold.
alterparam base = $&trip_coarse
alterparam span = 1m
alterparam ramp_start = 130n
alterparam ramp_stop = 630n
alterparam dac_start = 3u
reset
tran 100p 640n
meas tran t_fine when v(q) = $&half_vdd rise=1 td=131n
let edge = floor(t_fine / period) * period
meas tran vin_fine find v(insrc) at=edge
let before = edge - 0.3n
meas tran vth_fine find v(xslicer.vth) at=before
let trip = vin_fine - 0.05m
let offset_mv = (trip - vth_fine) * 1e3
echo "offset_mv = $&offset_mv"

* DECISIONS AT THE THRESHOLD PLUS AND MINUS 2 MV
alterparam base = $&trip
alterparam overdrive = 2m
alterparam ramp_start = 1u
alterparam ramp_stop = 2u
reset
tran 100p 110n
meas tran rise_delay trig v(clk) val=$&half_vdd rise=3 targ v(q) val=$&half_vdd rise=1 td=70n
meas tran fall_delay trig v(clk) val=$&half_vdd rise=4 targ v(q) val=$&half_vdd fall=1 td=95n
meas tran q_low find v(q) at=70n
meas tran q_high find v(q) at=95n
let decisions_ok = (q_low lt half_vdd) & (q_high gt half_vdd)
let decision_ns = rise_delay * 1e9
if fall_delay gt rise_delay
  let decision_ns = fall_delay * 1e9
end
echo "decisions_ok = $&decisions_ok"
echo "decision_ns = $&decision_ns"
.endc
.end
