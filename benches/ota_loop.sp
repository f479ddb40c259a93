WINK baseband amplifier loop gain and step settling

.param vin = 0.35
.param step = 20m
.param t_step = 20n

* SOURCES
* The slicer and the bias currents draw from their own supply, so vsupply reads the amplifier alone.
vsupply vdd 0 {vdd}
vother vdd_other 0 {vdd}
venable en 0 {vdd}
vclk clk 0 0
ibias vdd_other ibias 20u
ith vdd_other ith 5u
vsig sig 0 dc {vin} pwl(0 {vin} {t_step} {vin} {t_step + 0.1n} {vin + step})
vref refsrc 0 {vin}

* SOURCE IMPEDANCES
rsig sig env 3k
csig env 0 0.2p
rref refsrc env_ref 3k
cref env_ref 0 2p

xota env env_ref fb_top out ibias en vdd 0 bb_ota
xslicer out env_ref ith clk low low low low low low low high q vdd_other 0 slicer
vlow low 0 0
vhigh high 0 {vdd}

* LOOP BREAK
vinj fb_top out dc 0 ac 0
iinj 0 fb_top dc 0 ac 0

.option method=gear reltol=1e-4
.save v(out) v(fb_top) v(xota.fbn) i(vinj) i(vsupply)

.control
set num_threads=1

* VOLTAGE INJECTION
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10k 10g
let tv = -v(out) / v(fb_top)
let open_db = db(v(out) / v(xota.fbn))
meas ac open_db_20meg find open_db at=20meg
let gbw_mhz = 20 * 10^(open_db_20meg / 20)
echo "gbw_mhz = $&gbw_mhz"

* CURRENT INJECTION
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 10g
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db = 0 cross=1
meas ac phase_at_unity find loop_deg at=unity_hz
meas ac loop_dc find loop_db at=10k
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "dc_loop_gain_db = $&loop_dc"

* STEP RESPONSE
tran 20p 80n
meas tran out_start find v(out) at=19n
meas tran out_end find v(out) at=80n
meas tran supply find i(vsupply) at=19n
let swing = out_end - out_start
let band = 0.05 * abs(swing)
let outside = abs(v(out) - out_end) gt band
let t_last = vecmax(time * outside)
let settle_ns = (t_last - 20n) * 1e9
let closed_gain = swing / 20m
let supply_ua = -supply * 1e6
echo "settle_ns = $&settle_ns"
echo "closed_loop_gain = $&closed_gain"
echo "supply_ua = $&supply_ua"
.endc
.end
