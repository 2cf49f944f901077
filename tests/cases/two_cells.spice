* Two cells with a continuation line

.subckt inner a b vss
* first device
xm1 a b vss vss sg13_hv_nmos w=2u l=1u
xm2 b a vss vss sg13_hv_nmos
+ w=4u l=1u
+ ng=2
.ends inner

.subckt outer a b vss
xi a b vss inner
r1 a b 1k
.ends outer
