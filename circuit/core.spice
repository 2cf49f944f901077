* Complementary input pairs and folded-cascode summing stage

.subckt core vdd vss inp inn nbias ncas ptail psource pcas stage1
* NMOS pair, 7.5 uA a side at gm/ID near 15, 64 um2 each for offset
xmn_inp fold_out inp tail_n vss sg13_hv_nmos w=32u l=2u ng=4
xmn_inn fold_in inn tail_n vss sg13_hv_nmos w=32u l=2u ng=4

* NMOS tail, three nbias units in one device
xmn_tail tail_n nbias vss vss sg13_hv_nmos w=60u l=2u ng=3

* PMOS pair in its own n-well tied to its common source, gm/ID near 14
xmp_inp mirror_out inp tail_p tail_p sg13_hv_pmos w=48u l=1u ng=4
xmp_inn mirror_in inn tail_p tail_p sg13_hv_pmos w=48u l=1u ng=4

* PMOS tail, three ptail units
xmp_tail tail_p ptail vdd vdd sg13_hv_pmos w=120u l=2u ng=3

* folded sources, seven psource units each (both tails plus one unit),
* 182 um2 each because their offset is referred to the input times 2.5
xmp_src_in fold_in psource vdd vdd sg13_hv_pmos w=91u l=2u ng=7
xmp_src_out fold_out psource vdd vdd sg13_hv_pmos w=91u l=2u ng=7

* PMOS cascodes, wide and short for a small VSD,sat under the driver
xmp_cas_in mirror_gate pcas fold_in vdd sg13_hv_pmos w=60u l=0.5u ng=6
xmp_cas_out stage1 pcas fold_out vdd sg13_hv_pmos w=60u l=0.5u ng=6

* NMOS low-voltage cascode mirror, cascodes at L = 2 um so that the
* mirror sees the same VDS on both sides in either pair's range
xmn_cas_in mirror_gate ncas mirror_in vss sg13_hv_nmos w=40u l=2u ng=4
xmn_cas_out stage1 ncas mirror_out vss sg13_hv_nmos w=40u l=2u ng=4

* mirror, 27.5 uA to 42.5 uA a side at gm/ID near 6.5, 90 um2 for offset
xmn_mir_in mirror_in mirror_gate vss vss sg13_hv_nmos w=30u l=3u ng=3
xmn_mir_out mirror_out mirror_gate vss vss sg13_hv_nmos w=30u l=3u ng=3
.ends core
