WINK bias start-up after a supply ramp

.param ramp_us = 0.1
.param ramp = {ramp_us * 1u}
.param t_en = {ramp + 0.2u}
.param t_check = {t_en + 0.5u}
.param t_final = {t_en + 5u}
.csparam t_check = {t_check}
.csparam t_final = {t_final}

* SUPPLY AND ENABLE
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
venable en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
iref 0 iref 10u

xbias iref en vdd 0 ilna idet iota ith iramp itail ileg bias

* CONSUMER DIODES
vlna ilna lna_d 0
vdet idet det_d 0
vota iota ota_d 0
vth ith th_d 0
vramp iramp ramp_d 0
vtail itail tail_d 0
vleg ileg leg_d 0
xmlna lna_d lna_d 0 0 sg13_lv_nmos w=4u l=0.5u
xmdet det_d det_d 0 0 sg13_lv_nmos w=2u l=0.5u
xmota ota_d ota_d 0 0 sg13_lv_nmos w=4u l=0.5u
xmth th_d th_d 0 0 sg13_lv_nmos w=1u l=0.5u
xmramp ramp_d ramp_d 0 0 sg13_lv_nmos w=2u l=1u
xmtail tail_d tail_d 0 0 sg13_lv_nmos w=1u l=0.5u m=20
xmleg leg_d leg_d 0 0 sg13_lv_nmos w=1u l=0.5u m=20

.option method=gear reltol=1e-4
.save i(vlna) i(vdet) i(vota) i(vth) i(vramp) i(vtail) i(vleg) i(vsupply)
.tran 10n {t_final + 0.2u}

.control
set num_threads=1
run
let ok = 1
foreach name vlna vdet vota vth vramp vtail vleg
  let early = 0
  let late = 0
  meas tran early find i($name) at=$&t_check
  meas tran late find i($name) at=$&t_final
  if late = 0
    let ok = 0
    let late = 1
  end
  let ratio = early / late
  let final_ua = late * 1e6
  if abs(ratio - 1) gt 0.05
    let ok = 0
  end
  echo "ratio_$name = $&ratio"
  echo "final_ua_$name = $&final_ua"
end
meas tran supply find i(vsupply) at=$&t_final
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
echo "started = $&ok"
.endc
.end
