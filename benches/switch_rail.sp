Switch rail start-up, capture droop, recovery and power-down

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* POWER-DOWN
* Held for 2 us, then released.
vpd pd 0 pwl(0 {dvdd} 2u {dvdd} 2.0002u 0)

xrail pd vsw avdd dvdd 0 switch_rail

* LOAD
* A full-scale capture takes about 11 pC from vsw within 3 ns: 255 cells, each charging a
* switch gate and its driver's nodes. The first two captures are 100 ns apart, and from
* 5 us every cycle is a full-scale capture, which is the largest average load. The cells'
* leakage is lumped into a resistor.
icapture1 vsw 0 pulse(0 5.5m 4u 1n 1n 1n 100u)
icapture2 vsw 0 pulse(0 5.5m 4.1u 1n 1n 1n 100u)
iloaded vsw 0 pulse(0 5.5m 5u 1n 1n 1n 100n)
rleak vsw 0 10meg

.control
save v(vsw) v(pd) v(avdd) v(dvdd) i(vavdd)
+ v(xrail.gate) v(xrail.reference) v(xrail.bias) v(xrail.common) v(xrail.pass_drain)
+ v(xrail.bias_source) v(xrail.bias_switch) v(xrail.tail_source) v(xrail.tail_switch) v(xrail.pd_b)
tran 0.2n 6.5u 0 2n

* POWER-DOWN
meas tran pd_avdd avg i(vavdd) from=1.5u to=1.95u
meas tran vsw_pd_v avg v(vsw) from=1.5u to=1.95u
let pd_avdd_na = -pd_avdd*1e9

* START-UP
* Time from the release of pd until vsw stays within 20 mV of its level before the captures.
meas tran vsw_v avg v(vsw) from=3.9u to=3.99u
let band = vsw_v - 0.02
meas tran started when v(vsw)=$&band rise=1
let start_ns = (started - 2u)*1e9

* CAPTURE
meas tran bottom min v(vsw) from=4u to=4.05u
meas tran before_next avg v(vsw) from=4.095u to=4.1u
* The drop left just before the next capture, either way, and the largest rise above the
* level, which a loop with too little phase margin would show.
meas tran peak max v(vsw) from=4.003u to=4.1u
let droop_mv = (vsw_v - bottom)*1e3
let residual_mv = abs(vsw_v - before_next)*1e3
let overshoot_mv = max(peak - vsw_v, 0)*1e3
meas tran quiet_avdd avg i(vavdd) from=3.9u to=3.99u
let quiet_ua = -quiet_avdd*1e6

* EVERY CYCLE A FULL-SCALE CAPTURE
meas tran loaded_v avg v(vsw) from=6.0u to=6.5u
meas tran loaded_bottom min v(vsw) from=6.0u to=6.5u
meas tran loaded_avdd avg i(vavdd) from=6.0u to=6.5u
let loaded_ua = -loaded_avdd*1e6

* OXIDE
* Largest gate-to-source and gate-to-drain voltage over the hv devices of the rail, in pd,
* at start-up and under load.
let oxide_v = 0
let oxide_v = max(oxide_v, vecmax(abs(v(xrail.bias) - v(xrail.bias_source))))   ; xbias
let oxide_v = max(oxide_v, max(vecmax(abs(v(dvdd) - v(xrail.bias_switch))), vecmax(abs(v(dvdd) - v(xrail.bias_source)))))   ; xbias_cascode
let oxide_v = max(oxide_v, max(vecmax(abs(v(xrail.pd_b) - 0)), vecmax(abs(v(xrail.pd_b) - v(xrail.bias_switch)))))   ; xbias_enable
let oxide_v = max(oxide_v, max(vecmax(abs(v(xrail.bias) - v(xrail.tail_source))), vecmax(abs(v(xrail.bias) - v(xrail.common)))))   ; xtail
let oxide_v = max(oxide_v, max(vecmax(abs(v(dvdd) - v(xrail.tail_switch))), vecmax(abs(v(dvdd) - v(xrail.tail_source)))))   ; xtail_cascode
let oxide_v = max(oxide_v, max(vecmax(abs(v(xrail.pd_b) - 0)), vecmax(abs(v(xrail.pd_b) - v(xrail.tail_switch)))))   ; xtail_enable
let oxide_v = max(oxide_v, max(vecmax(abs(v(xrail.reference) - v(xrail.common))), vecmax(abs(v(xrail.reference) - v(xrail.gate)))))   ; xinput_reference
let oxide_v = max(oxide_v, vecmax(abs(v(vsw) - v(xrail.common))))   ; xinput_rail
let oxide_v = max(oxide_v, vecmax(abs(v(xrail.gate) - v(avdd))))   ; xmirror
let oxide_v = max(oxide_v, max(vecmax(abs(v(xrail.gate) - v(avdd))), vecmax(abs(v(xrail.gate) - v(xrail.pass_drain)))))   ; xpass
let oxide_v = max(oxide_v, max(vecmax(abs(v(dvdd) - v(xrail.pass_drain))), vecmax(abs(v(dvdd) - v(vsw)))))   ; xpass_cascode
let oxide_v = max(oxide_v, max(vecmax(abs(v(pd) - 0)), vecmax(abs(v(pd) - v(vsw)))))   ; xclamp

print oxide_v pd_avdd_na vsw_pd_v start_ns vsw_v droop_mv residual_mv overshoot_mv quiet_ua loaded_v loaded_bottom loaded_ua
.endc
.end
