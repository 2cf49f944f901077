* One drawn cell and one estimated, each with a known device area

.subckt drawn a b vss
* 20 um2
xm1 a b vss vss sg13_hv_nmos w=10u l=1u ng=2
xm2 b a vss vss sg13_hv_pmos w=5u l=2u
.ends drawn

.subckt estimated a b vss
* 130 um2, with a MIM capacitor, a resistor and the drawn cell inside
xc a b cap_cmim w=10u l=10u
xr a b vss rppd w=1u
+ l=20u
xm a b vss vss sg13_hv_nmos w=2u l=5u
.ends estimated

.subckt nested a b vss
* the drawn cell's 20 um2 and 10 um2 of its own
xd a b vss drawn
xm a b vss vss sg13_hv_pmos w=10u l=1u
.ends nested
