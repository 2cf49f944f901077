* Class-A output stage with switched nulling resistor

.subckt output_stage vdd vss nsink stage1 out enable lp lpb
* PMOS driver, 100 uA at gm/ID near 12, VSD,sat near 0.14 V
xmp_driver out stage1 vdd vdd sg13_hv_pmos w=200u l=0.5u ng=20

* NMOS sink, twenty nsink units, L of 4 um so that DIBL moves its current by
* at most 13.3 % across the output range; 20 um fingers between substrate
* tie strips, because a 40 um finger tied at both ends has points 20.2 um
* from a tie, past the 20 um of LU.b
xmn_sink out nsink vss vss sg13_hv_nmos w=800u l=4u ng=40

* Miller capacitor, 2.3 pF, bottom plate on the low-impedance output
xcc comp_cap out cap_cmim w=39.2u l=39.2u

* nulling resistor, 2.5 kOhm in fast mode and 8.5 kOhm in low-power mode,
* each above 1/gm of the driver in its mode for a left-half-plane zero
xrz_fast stage1 comp_mid vss rppd w=1u l=9.5u
xrz_low comp_mid comp_cap vss rppd w=1u l=23u

* bypass of the low-power section in fast mode, under 1 kOhm when on
xmbypass_p comp_mid lp comp_cap vdd sg13_hv_pmos w=10u l=0.5u
xmbypass_n comp_mid lpb comp_cap vss sg13_hv_nmos w=5u l=0.6u

* power-down clamp, driver off and out at high impedance, sized only to
* outrun the leakage of stage 1
xmclamp stage1 enable vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends output_stage
