.subckt load outp outn vss
xrp outp vss vss rsil w=2u l=204.45u
xrn outn vss vss rsil w=2u l=204.45u
.ends load
