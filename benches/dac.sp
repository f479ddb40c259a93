dac: tail DAC current at every code with the steering switch on

* SUPPLY, REFERENCE, ENABLE
* The coil has its own supply, so i(vcoil) is the pair's drain current, the whole tail.
vdd vdd 0 {vdd}
vcoil coil_tap 0 {vdd}
iref vdd iref 10u
ven en 0 {vdd}

* STEERING AND TRACK
vqs qs 0 {vdd}
vqsb qsb 0 0
vtrack track 0 {vdd}

* CODE BITS
* The bits follow vcode, which the dc analysis steps over the 512 codes. The half
* added before each floor keeps a code from rounding down to the one below.
vcode code 0 0
bg0 g0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
bg1 g1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bg2 g2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bg3 g3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bg4 g4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bg5 g5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bg6 g6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bg7 g7 0 v={vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
bg8 g8 0 v={vdd}*(floor((v(code)+0.5)/256)-2*floor((v(code)+0.5)/512))

* BLOCKS
xbias iref en vdd 0 ilna idet iota ith iramp itail ileg bias
xcoil tp tn coil_tap coil
xcore tp tn qs qsb itail ileg g0 g1 g2 g3 g4 g5 g6 g7 g8 track idet env env_ref vdd 0 sro_core
cw_env env 0 15f
cw_ref env_ref 0 15f
.include $ROOT/spice/coil.spice

.option reltol=1e-4
.control
set num_threads=1
save i(vcoil) v(tp) v(tn)
dc vcode 0 511 1
let tail = -i(vcoil)
let points = length(tail)

* SWEEP CHECKS
* The coil ties tp to tn at DC, so an unbalanced pair can only come from a false
* operating point, such as a transient fallback that left the pair latched.
let imbalance_mv = 1e3*vecmax(abs(v(tp)-v(tn)))
if points ne 512
  echo "dac: the sweep holds $&points of 512 codes"
  quit 1
end
if imbalance_mv gt 1
  echo "dac: tank unbalanced by $&imbalance_mv mV"
  quit 1
end

* STEPS AND DNL
let steps = tail[1,511] - tail[0,510]
let lsb = (tail[511] - tail[0])/511
let dnl = abs(steps/lsb - 1)
let dnl_lsb = vecmax(dnl)
let lsb_ua = 1e6*lsb
let base_ua = 1e6*tail[0]
let full_ua = 1e6*tail[511]
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_ua = $&lsb_ua"
echo "base_ua = $&base_ua"
echo "full_ua = $&full_ua"
.endc
.end
