Surestair output load, resistance of each side

* Half of full scale into each side, the current of mid code
.param current=0.35m

xload outp outn 0 load
ip 0 outp {current}
in 0 outn {current}

.control
op
let rp_ohm = v(outp) / 0.35e-3
let rn_ohm = v(outn) / 0.35e-3
let difference_pct = 200 * (rp_ohm - rn_ohm) / (rp_ohm + rn_ohm)
print rp_ohm rn_ohm difference_pct
.endc

.end
