* Bias distribution with mode-switched cascode reference

.subckt bias vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink
* enable and low_power inverters, thick-oxide lengths for a 3.6 V gate
xmen_n enb enable vss vss sg13_hv_nmos w=1u l=0.6u
xmen_p enb enable vdd vdd sg13_hv_pmos w=2u l=0.5u
xmlp_n lpb low_power vss vss sg13_hv_nmos w=1u l=0.6u
xmlp_p lpb low_power vdd vdd sg13_hv_pmos w=2u l=0.5u
xmlpb_n lp lpb vss vss sg13_hv_nmos w=1u l=0.6u
xmlpb_p lp lpb vdd vdd sg13_hv_pmos w=2u l=0.5u

* stacked reference diode, one unit always on; ibias is the cascode gate
* unit 20u/2u: gm/ID near 14 at 5 uA, L of 2 um against DIBL in every copy
xmref nbias nbias vss vss sg13_hv_nmos w=20u l=2u
xmref_cascode ibias ibias nbias vss sg13_hv_nmos w=20u l=2u

* four more units of each, joined at the gate in low-power mode by small
* transmission gates that carry no DC current
xmref4 nbias gate4 vss vss sg13_hv_nmos w=80u l=2u ng=4
xmref4_cascode ibias cascode4 nbias vss sg13_hv_nmos w=80u l=2u ng=4
xmgate4_n nbias lp gate4 vss sg13_hv_nmos w=2u l=0.6u
xmgate4_p nbias lpb gate4 vdd sg13_hv_pmos w=2u l=0.5u
xmgate4_off gate4 lpb vss vss sg13_hv_nmos w=1u l=0.6u
xmcascode4_n ibias lp cascode4 vss sg13_hv_nmos w=2u l=0.6u
xmcascode4_p ibias lpb cascode4 vdd sg13_hv_pmos w=2u l=0.5u
xmcascode4_off cascode4 lpb vss vss sg13_hv_nmos w=1u l=0.6u

* ptail generator, one cascoded unit into a ptail unit (40u/2u, low overdrive)
xmn_ptail_copy ptail_mid nbias vss vss sg13_hv_nmos w=20u l=2u
xmn_ptail_cascode ptail ibias ptail_mid vss sg13_hv_nmos w=20u l=2u
xmp_ptail_diode ptail ptail vdd vdd sg13_hv_pmos w=40u l=2u ng=4

* psource generator, one cascoded unit into a psource unit (13u/2u, gm/ID near 8)
xmn_psource_copy psource_mid nbias vss vss sg13_hv_nmos w=20u l=2u
xmn_psource_cascode psource ibias psource_mid vss sg13_hv_nmos w=20u l=2u
xmp_psource_diode psource psource vdd vdd sg13_hv_pmos w=13u l=2u ng=2

* pcas generator, one cascoded unit into a narrow diode, so that the folded
* sources keep about 0.35 V of VSD under the PMOS cascodes
xmn_pcas_copy pcas_mid nbias vss vss sg13_hv_nmos w=20u l=2u
xmn_pcas_cascode pcas ibias pcas_mid vss sg13_hv_nmos w=20u l=2u
xmp_pcas_diode pcas pcas vdd vdd sg13_hv_pmos w=2u l=2u

* nsink generator, one psource unit cascoded by pcas into a sink unit (40u/4u)
xmp_nsink_copy nsink_mid psource vdd vdd sg13_hv_pmos w=13u l=2u ng=2
xmp_nsink_cascode nsink pcas nsink_mid vdd sg13_hv_pmos w=11u l=0.5u
xmn_nsink_diode nsink nsink vss vss sg13_hv_nmos w=40u l=4u ng=2

* ncas generator, one psource unit into a replica of a cascode (3u/1u per
* unit) on a long device. Its length splits the room between the mirror's
* VDS,sat and the diode-side cascode's, which at fast process, 85 C and 2.7 V
* is only about 0.1 V; each keeps 45 mV or more at every corner and crossing.
xmp_ncas_copy ncas_mid psource vdd vdd sg13_hv_pmos w=13u l=2u ng=2
xmp_ncas_cascode ncas pcas ncas_mid vdd sg13_hv_pmos w=11u l=0.5u
xmn_ncas_diode ncas ncas ncas_low vss sg13_hv_nmos w=3u l=1u
xmn_ncas_low ncas_low ncas vss vss sg13_hv_nmos w=1u l=6u

* vswitch generator, an NMOS VGS at the unit density plus 2 uA through
* 200 kOhm in both modes. The 2 uA is 0.4 unit in fast mode and 2 units in
* low-power mode, so 0.6 unit more goes straight into the diode in fast
* mode, and the diode doubles in low-power mode to stay at one unit per 20 um.
* Every part of the 2 uA uses 5.2 um fingers, because a copy narrower than the
* 13 um unit reads a few percent high and only matching fingers keep the two
* modes equal.
xmp_fixed_copy fixed_mid psource vdd vdd sg13_hv_pmos w=5.2u l=2u
xmp_fixed4_copy fixed_mid fixed_gate vdd vdd sg13_hv_pmos w=20.8u l=2u ng=4
xmp_fixed_cascode vswitch pcas fixed_mid vdd sg13_hv_pmos w=9u l=0.5u
xmp_switch_copy switch_mid switch_gate vdd vdd sg13_hv_pmos w=7.8u l=2u
xmp_switch_cascode switch_ref pcas switch_mid vdd sg13_hv_pmos w=6.6u l=0.5u
xmn_switch_diode switch_ref switch_ref vss vss sg13_hv_nmos w=20u l=2u
xmn_switch_diode2 switch_ref diode_gate vss vss sg13_hv_nmos w=20u l=2u
xr_offset vswitch switch_ref vss rppd w=0.5u l=385u

* mode selection of the vswitch parts, gate switches without DC current
xmfixed_gate_n psource lp fixed_gate vss sg13_hv_nmos w=2u l=0.6u
xmfixed_gate_p psource lpb fixed_gate vdd sg13_hv_pmos w=2u l=0.5u
xmfixed_gate_off fixed_gate lp vdd vdd sg13_hv_pmos w=1u l=0.5u
xmswitch_gate_n psource lpb switch_gate vss sg13_hv_nmos w=2u l=0.6u
xmswitch_gate_p psource lp switch_gate vdd sg13_hv_pmos w=2u l=0.5u
xmswitch_gate_off switch_gate lpb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmdiode_gate_n switch_ref lp diode_gate vss sg13_hv_nmos w=2u l=0.6u
xmdiode_gate_p switch_ref lpb diode_gate vdd sg13_hv_pmos w=2u l=0.5u
xmdiode_gate_off diode_gate lpb vss vss sg13_hv_nmos w=1u l=0.6u

* decoupling, MOS capacitors in inversion to each line's own rail
* The switch gate moves about 0.1 pC into vswitch as the input crosses the
* handover, so vswitch gets 6.5 pF. With 200 kOhm that is a 1.3 us time
* constant, which lets vswitch settle within 10 us of enable and within the
* 10 us pseudo-transient that ngspice falls back on when an op fails.
xc_ptail vdd ptail vdd vdd sg13_hv_pmos w=40u l=10u ng=2
xc_psource vdd psource vdd vdd sg13_hv_pmos w=25u l=10u ng=2
xc_pcas vdd pcas vdd vdd sg13_hv_pmos w=25u l=10u ng=2
xc_vswitch vss vswitch vss vss sg13_hv_nmos w=160u l=10u ng=8
xc_ncas vss ncas vss vss sg13_hv_nmos w=100u l=10u ng=5

* nsink sits near threshold (0.56 V to 0.76 V), so its capacitor is only
* partly inverted, near 8 pF. Each output step reaches nsink through the
* sink's drain, and the line's recovery leaves a tail of about 150 ns in the
* settling; at this size the tail peaks near 0.5 mV, clear of the 1 mV band.
* Thirteen fingers of 21.5 um, so that it and xc_ptail fit side by side
* under the bus within the block's width; its guard ring ties both ends.
xc_nsink vss nsink vss vss sg13_hv_nmos w=280u l=10u ng=13

* power-down, lines to their off rail and the reference current to vss
* Only xmoff_nbias carries current (the 5 uA reference), at a few mV. vswitch
* goes to vss, because a pull-up would drive 13 uA through the offset resistor.
xmoff_nbias nbias enb vss vss sg13_hv_nmos w=2u l=0.6u
xmoff_ncas ncas enb vss vss sg13_hv_nmos w=1u l=0.6u
xmoff_nsink nsink enb vss vss sg13_hv_nmos w=1u l=0.6u
xmoff_ptail ptail enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_psource psource enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_pcas pcas enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_vswitch vswitch enb vss vss sg13_hv_nmos w=1u l=0.6u
.ends bias
