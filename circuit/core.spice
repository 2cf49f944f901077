* Complementary input pairs, current switch and folded-cascode summing stage

.subckt core vdd vss inp inn ncas ptail psource pcas vswitch stage1
* PMOS tail, four ptail units
xmp_tail tail_p ptail vdd vdd sg13_hv_pmos w=160u l=2u ng=4

* PMOS pair in its own n-well tied to the common source
xmp_inp mirror_out inp tail_p tail_p sg13_hv_pmos w=48u l=1u ng=4
xmp_inn mirror_in inn tail_p tail_p sg13_hv_pmos w=48u l=1u ng=4

* current switch, twice a pair device, so that half the tail moves at inp = vswitch
xmp_switch switch_drain vswitch tail_p tail_p sg13_hv_pmos w=96u l=1u ng=8

* NMOS tail mirror, 1:1 and small so that it follows the switch within a few ns
xmn_tail_in switch_drain switch_drain vss vss sg13_hv_nmos w=30u l=1u ng=2
xmn_tail tail_n switch_drain vss vss sg13_hv_nmos w=30u l=1u ng=2

* NMOS pair
xmn_inp fold_out inp tail_n vss sg13_hv_nmos w=40u l=2u ng=4
xmn_inn fold_in inn tail_n vss sg13_hv_nmos w=40u l=2u ng=4

* folded sources, one tail plus 1.5 units each (5.5 psource units)
xmp_src_in fold_in psource vdd vdd sg13_hv_pmos w=71.5u l=2u ng=11
xmp_src_out fold_out psource vdd vdd sg13_hv_pmos w=71.5u l=2u ng=11

* PMOS cascodes, wide and short for a small VSD,sat under the driver
xmp_cas_in mirror_gate pcas fold_in vdd sg13_hv_pmos w=60u l=0.5u ng=6
xmp_cas_out stage1 pcas fold_out vdd sg13_hv_pmos w=60u l=0.5u ng=6

* NMOS cascodes of the low-voltage mirror
xmn_cas_in mirror_gate ncas mirror_in vss sg13_hv_nmos w=40u l=2u ng=4
xmn_cas_out stage1 ncas mirror_out vss sg13_hv_nmos w=40u l=2u ng=4

* NMOS mirror
xmn_mir_in mirror_in mirror_gate vss vss sg13_hv_nmos w=30u l=3u ng=3
xmn_mir_out mirror_out mirror_gate vss vss sg13_hv_nmos w=30u l=3u ng=3
.ends core
