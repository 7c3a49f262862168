.subckt load outp outn vss

* Each side is eight equal rsil segments in series, interleaved with the other side's
* in the drawing. Every segment adds two heads of about 2.25 ohm, so the length is set
* for 713 ohm a side at tt with all sixteen heads included.
xrp1 outp p1 vss rsil w=2u l=24.42u
xrp2 p1 p2 vss rsil w=2u l=24.42u
xrp3 p2 p3 vss rsil w=2u l=24.42u
xrp4 p3 p4 vss rsil w=2u l=24.42u
xrp5 p4 p5 vss rsil w=2u l=24.42u
xrp6 p5 p6 vss rsil w=2u l=24.42u
xrp7 p6 p7 vss rsil w=2u l=24.42u
xrp8 p7 vss vss rsil w=2u l=24.42u
xrn1 outn n1 vss rsil w=2u l=24.42u
xrn2 n1 n2 vss rsil w=2u l=24.42u
xrn3 n2 n3 vss rsil w=2u l=24.42u
xrn4 n3 n4 vss rsil w=2u l=24.42u
xrn5 n4 n5 vss rsil w=2u l=24.42u
xrn6 n5 n6 vss rsil w=2u l=24.42u
xrn7 n6 n7 vss rsil w=2u l=24.42u
xrn8 n7 vss vss rsil w=2u l=24.42u
.ends load
