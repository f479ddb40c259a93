* Receiver bench body shared by rx_60 and rx_55; the deck sets level (dBm peak) and phase (burst peak after its slot starts) first
.include $ROOT/spice/wink_rx.spice
.include $ROOT/spice/coil.spice
.include $ROOT/spice/package.spice

* PACKET TIMING
* en rises at 100 ns. The logic holds off for 0.5 us, calibrates the slicer
* offset (0.475 us) and the tail code (1.5 us, ending at 2.575 us), leaves one
* bit idle and opens its first search window at 2.826 us. The search runs for
* one bit with no input, then the preamble 1111 and the payload 10110010 follow,
* each pulse in slot 0 of its bit. With the 22-slot search pattern that slot is
* first tested in the third preamble bit, so the bench sees the worst alignment
* of the search.
.param sigma=0.966n tbit=250n
.csparam burst_phase={phase}
.param t_pre={3075n+phase} t_pay={4075n+phase}
.param amp={2*sqrt(2*50*1e-3*pow(10,level/10))}

* SUPPLY, REFERENCE, CLOCK, ENABLE, TRIM
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref bench iref 10u
* The clock's high time is duty x 25 ns. From clock n_switch on it becomes
* duty_late x 25 ns, which the duty runs use to change it after calibration.
.param duty=0.5 duty_late={duty} n_switch=1e6
vclk clk_early 0 pulse(0 {vdd} 0 100p 100p {duty*25n-100p} 25n {n_switch})
vclk_late clk clk_early pulse(0 {vdd} {n_switch*25n} 100p 100p {duty_late*25n-100p} 25n)
* en starts high and drops before the packet run, because the transient could not
* leave an operating point solved with en low (doc/failures.md)
ven en_source 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.1n 0 100n 0 100.1n {vdd})
ren en_source en 1k
.param tcode=4
vt0 t0_source 0 {vdd*(tcode%2)}
vt1 t1_source 0 {vdd*(floor(tcode/2)%2)}
vt2 t2_source 0 {vdd*floor(tcode/4)}
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k

* RF SOURCE: preamble 1111, payload 10110010
.func burst_at(t0) {exp(-(time-t0)*(time-t0)/(2*sigma*sigma))*sin(2*3.14159265*4.5e9*(time-t0))}
brf burst 0 v={amp*(burst_at(t_pre) + burst_at(t_pre+tbit) + burst_at(t_pre+2*tbit) + burst_at(t_pre+3*tbit)
+ + burst_at(t_pay) + burst_at(t_pay+2*tbit) + burst_at(t_pay+3*tbit) + burst_at(t_pay+6*tbit))}
.include $ROOT/benches/noise.inc
xpkg rf pad src 0 package

* RECEIVER
xrx pad src iref en t0 t1 t2 quench slice_clk g0 g1 g2 g3 g4 g5 g6 g7 g8
+ o0 o1 o2 o3 o4 o5 o6 o7 q vdd 0 wink_rx

* SYNCHRONISER
* A d_cosim model runs only once, so the trim search parses the deck with the
* logic outputs held idle, and the packet run parses it again with the model.
.param cosim=0 quench_on=0
.if (cosim == 1)
.include $ROOT/benches/cosim.inc
.else
* logic outputs held idle through 1 ohm, offset at mid-scale
vidle idle 0 0
vmid mid 0 {vdd}
vquench_idle quench_level 0 {vdd*quench_on}
ridle_q quench_level quench 1
ridle_s idle slice_clk 1
ridle_g0 idle g0 1
ridle_g1 idle g1 1
ridle_g2 idle g2 1
ridle_g3 idle g3 1
ridle_g4 idle g4 1
ridle_g5 idle g5 1
ridle_g6 idle g6 1
ridle_g7 idle g7 1
ridle_g8 idle g8 1
ridle_o0 idle o0 1
ridle_o1 idle o1 1
ridle_o2 idle o2 1
ridle_o3 idle o3 1
ridle_o4 idle o4 1
ridle_o5 idle o5 1
ridle_o6 idle o6 1
ridle_o7 mid o7 1
.endif

* gear damps the tank numerically, so RF runs use trapezoidal integration.
* ngspice lowers trtol to 1 whenever XSPICE models are present unless xtrtol
* is set. trtol=7 ran 2.5 us of this deck 1.8 times faster than trtol=1; in the
* window bench at tt it moved the window code by 1 (0.5 dB) against trtol=4 and
* by 3 against a reltol=1e-5 run (doc/failures.md). reltol=1e-3 moved it by 16
* codes, so reltol stays 1e-4.
.option method=trap reltol=1e-4 trtol=7 chgtol=1e-20

.control
set num_threads=1
set xtrtol=7

* TRIM SEARCH
set tank_p = xrx.tp
set tank_n = xrx.tn
.include $ROOT/benches/trim_search.inc

* NOISE ESTIMATE FROM 4.4 TO 4.6 GHZ
reset
* rms of the input-referred spectrum; ngspice's integrated inoise_total
* came out near zero at ff_cold (doc/failures.md)
noise v(xrx.tp,xrx.tn) vac lin 5 4.4e9 4.6e9
setplot previous
let density = sqrt(mean(inoise_spectrum*inoise_spectrum))
let density_nv = 1e9*density
echo "input_noise_nv = $&density_nv"
set noise_density = "$&density"
alterparam noise_density = $noise_density
alterparam quench_on = 0
alterparam cosim = 1
* control lines keep their case, so the copy works in any checkout path
shell cp $ROOT/build/rtl/wink_sync_cosim.vvp wink_sync_cosim.vvp
reset

* PACKET
save v(vdd) v(data) v(strobe) v(lock) v(q) v(quench) i(vdd) v(xrx.tp) v(xrx.tn)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8)
+ v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
tran 10p 6.085u 0 200p
let vdd_level = v(vdd)[0]

* CODES
let gain_code = (256*v(g8) + 128*v(g7) + 64*v(g6) + 32*v(g5) + 16*v(g4) + 8*v(g3) + 4*v(g2) + 2*v(g1) + v(g0))/vdd_level
let offset_value = (128*v(o7) + 64*v(o6) + 32*v(o5) + 16*v(o4) + 8*v(o3) + 4*v(o2) + 2*v(o1) + v(o0))/vdd_level
meas tran offset_code find offset_value at=2.7u
meas tran search_code find gain_code at=2.925u
meas tran locked_code find gain_code at=6.025u
let phase_ns = burst_phase*1e9
echo "burst_phase_ns = $&phase_ns"

* FIRING RATE
* The three tally steps of the gain search open 4, 6 and 7 windows at codes a
* few dB apart near the 20% point; each decision is held on q from 57 ns after
* its window opens. fire_rate_pct is the last step's, tally_fire_pct all three's.
let ones = 0
let last_ones = 0
let window = 0
while window < 17
  let t_read = 1600.3n + 50n*window + 57n
  if window > 3
    let t_read = 1850.3n + 50n*(window-4) + 57n
  end
  if window > 9
    let t_read = 2200.3n + 50n*(window-10) + 57n
  end
  meas tran q_read find v(q) at=$&t_read
  if q_read > vdd_level/2
    let ones = ones + 1
    if window > 9
      let last_ones = last_ones + 1
    end
  end
  let window = window + 1
end
let fire_rate_pct = 100*last_ones/7
let tally_fire_pct = 100*ones/17
echo "fire_rate_pct = $&fire_rate_pct"
echo "tally_fire_pct = $&tally_fire_pct"

* ONE AT QUENCH END
* first payload one, its window closes 37.5 ns after the bit starts
let vtank = v(xrx.tp)-v(xrx.tn)
meas tran one_high max vtank from=4110n to=4112.5n
meas tran one_low min vtank from=4110n to=4112.5n
let one_amp_mv = 1e3*(one_high-one_low)/2
echo "one_amp_mv = $&one_amp_mv"

* SLOT RECORD
* For each 25 ns slot from the first search window to the end: the gain code at
* its start, whether quench rose in it, the largest tank swing in it and q at
* its end, written to slots.txt for reading a failed run
echo "slot_start_ns gain_code quench_max tank_max_mv q_end" > slots.txt
let slot = 0
while slot < 129
  let t_slot = 2825n + 25n*slot
  let t_slot_end = t_slot + 25n
  meas tran slot_code find gain_code at=$&t_slot
  meas tran slot_quench max v(quench) from=$&t_slot to=$&t_slot_end
  meas tran slot_tank max vtank from=$&t_slot to=$&t_slot_end
  meas tran slot_q find v(q) at=$&t_slot_end
  let slot_ns = t_slot*1e9
  let slot_tank_mv = slot_tank*1e3
  echo "$&slot_ns $&slot_code $&slot_quench $&slot_tank_mv $&slot_q" >> slots.txt
  let slot = slot + 1
end

* POWER WHILE LOCKED
* The payload follows the preamble, so a receiver that meets the lock row is locked throughout
let supply_power = -v(vdd)*i(vdd)
meas tran mean_power avg supply_power from=4075n to=6075n
let power_mw = 1e3*mean_power
let energy_nj = power_mw/4
echo "power_mw = $&power_mw"
echo "energy_nj = $&energy_nj"

set wr_singlescale
set wr_vecnames
wrdata rx.dat v(data) v(strobe) v(lock)
echo "vdd = $&vdd_level" > bits.txt
echo "bit_starts = 3075e-9 3325e-9 3575e-9 3825e-9 4075e-9 4325e-9 4575e-9 4825e-9 5075e-9 5325e-9 5575e-9 5825e-9" >> bits.txt
echo "payload = 10110010" >> bits.txt
.endc
