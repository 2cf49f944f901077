* Complementary input pairs, current switch and folded-cascode summing stage

.subckt core vdd vss inp inn ncas ptail psource pcas vswitch stage1 mirror_out
* PMOS tail, four ptail units of 40u/2u
xmp_tail tail_p ptail vdd vdd sg13_hv_pmos w=160u l=2u ng=16

* PMOS pair in its own n-well tied to tail_p, 150 um2 each. Its width
* balances its gm against the NMOS pair's, which it exceeds cold and trails
* hot, so it is sized from both modes at every corner together.
xmp_inp mirror_out inp tail_p tail_p sg13_hv_pmos w=100u l=1.5u ng=8
xmp_inn mirror_in inn tail_p tail_p sg13_hv_pmos w=100u l=1.5u ng=8

* handover shunt, an unsummed pair whose current the limiter caps at a copy of
* the switch's, so it takes tail current only while both pairs conduct
xmp_shunt_p shunt inp tail_p tail_p sg13_hv_pmos w=40u l=1.5u ng=4
xmp_shunt_n shunt inn tail_p tail_p sg13_hv_pmos w=40u l=1.5u ng=4

* The limiter is short on purpose. Against the 3 um diode it conducts less
* than its W/L in weak inversion, so the cut shrinks in low-power mode, where
* the pairs' gm has little peak and a full cut digs a dip instead. Wider and
* longer limiters at the same W/L flatten gm less in fast mode.
xmn_shunt shunt switch_drain vss vss sg13_hv_nmos w=1.2u l=0.6u

* current switch in the pair's well, half a pair device in W/L. Its gate
* charge follows tail_p through every step and kicks vswitch, so it is kept
* small; that puts the handover centre 25 mV to 55 mV above vswitch.
xmp_switch switch_drain vswitch tail_p tail_p sg13_hv_pmos w=40u l=1u ng=4

* NMOS tail mirror, 1:1 and 45 um2 a side so that it still follows the
* switch within a few ns; L of 3 um holds the NMOS pair's gm within about
* 8 % up to VDD - 0.2 V in low-power mode
xmn_tail_in switch_drain switch_drain vss vss sg13_hv_nmos w=15u l=3u ng=2
xmn_tail tail_n switch_drain vss vss sg13_hv_nmos w=15u l=3u ng=2

* keep-alive current of about 1/80 unit into the tail mirror's diode, so that
* the diode never floats while the switch is off; without it ngspice's
* operating point fails at several corners. 1.2 um wide, the least finger
* that takes its two tracks in the folded sources' row.
xmp_keepalive switch_drain ptail vdd vdd sg13_hv_pmos w=1.2u l=4.8u

* NMOS pair, 125 um2 each for the offset step across the handover, at the
* W/L of 20 that holds its gm near 150 uS. Larger pairs cut the step
* further but their drain capacitance at the folded nodes costs gain margin
* at 0.5 pF, and the core has no height left for taller fingers.
xmn_inp fold_out inp tail_n vss sg13_hv_nmos w=50u l=2.5u ng=4
xmn_inn fold_in inn tail_n vss sg13_hv_nmos w=50u l=2.5u ng=4

* folded sources, one tail plus 3.5 units each (7.5 psource units). The
* extra two units are for the NMOS cascodes, which carry Cc's return and
* need a gm of three times the input pair's for the gain margin. Ten
* fingers of 9.75 um keep the row within the core's width.
xmp_src_in fold_in psource vdd vdd sg13_hv_pmos w=97.5u l=2u ng=10
xmp_src_out fold_out psource vdd vdd sg13_hv_pmos w=97.5u l=2u ng=10

* PMOS cascodes, wide and short for a small VSD,sat under the driver
xmp_cas_in mirror_gate pcas fold_in vdd sg13_hv_pmos w=60u l=0.5u ng=6
xmp_cas_out stage1 pcas fold_out vdd sg13_hv_pmos w=60u l=0.5u ng=6

* NMOS cascodes of the low-voltage mirror. xmn_cas_out carries Cc's return
* at its source, and its gm must stay above three times the input pair's, or
* it forms a complex pole pair with the output stage that eats the gain
* margin. 60u/1u reaches gm/ID near 20 in fast mode; the input side matches.
xmn_cas_in mirror_gate ncas mirror_in vss sg13_hv_nmos w=60u l=1u ng=6
xmn_cas_out stage1 ncas mirror_out vss sg13_hv_nmos w=60u l=1u ng=6

* NMOS mirror, 9.5 units a side in the PMOS pair's range. Long and narrow
* (gm/ID near 5 in fast mode) so that its offset is referred to the input
* by about 1.5 in low-power mode. 145 um2 each at the same W/L to cut its
* flicker at 0.4 V. A larger mirror costs about 2 deg of phase margin per
* 20 % of area through its diode-side pole (fast_cold, 4 pF, 1.1 V).
xmn_mir_in mirror_in mirror_gate vss vss sg13_hv_nmos w=22u l=6.6u ng=2
xmn_mir_out mirror_out mirror_gate vss vss sg13_hv_nmos w=22u l=6.6u ng=2
.ends core
