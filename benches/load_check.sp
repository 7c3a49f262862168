load resistance
xload outp outn 0 load
vp outp 0 0.5
vn outn 0 0.5
.control
op
let rp = 0.5/(-i(vp))
print rp
.endc
.end
