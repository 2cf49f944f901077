* Class-A output stage with cascode Miller return

.subckt output_stage vdd vss nsink stage1 mirror_out out enable
* PMOS driver, 100 uA at gm/ID near 12, VSD,sat near 0.14 V
xmp_driver out stage1 vdd vdd sg13_hv_pmos w=200u l=0.5u ng=20

* NMOS sink, twenty nsink units, L of 4 um so that DIBL moves its current by
* at most 13.3 % across the output range; 20 um fingers between substrate
* tie strips, because a 40 um finger tied at both ends has points 20.2 um
* from a tie, past the 20 um of LU.b
xmn_sink out nsink vss vss sg13_hv_nmos w=800u l=4u ng=40

* Miller capacitor, 1.84 pF, returned to the core's mirror_out, the source
* of the output-side NMOS cascode. The cascode's gate line ncas is decoupled
* to vss, so the driver's gate follows vdd above the dominant pole instead
* of out. It grew from 1.64 pF when the handover shunt, the wider PMOS pair
* and the larger NMOS pair and mirror took the phase margin at fast_cold,
* 4 pF, to about 55 deg on the schematic; more costs gain margin at 0.5 pF.
xcc mirror_out out cap_cmim w=35u l=35u

* power-down clamp, driver off and out at high impedance, sized only to
* outrun the leakage of stage 1
xmclamp stage1 enable vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends output_stage
