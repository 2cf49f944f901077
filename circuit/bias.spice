* Bias distribution with mode-switched cascode reference

.subckt bias vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink lp lpb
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
xmp_ptail_diode ptail ptail vdd vdd sg13_hv_pmos w=40u l=2u

* psource generator, one cascoded unit into a psource unit (13u/2u, gm/ID near 8)
xmn_psource_copy psource_mid nbias vss vss sg13_hv_nmos w=20u l=2u
xmn_psource_cascode psource ibias psource_mid vss sg13_hv_nmos w=20u l=2u
xmp_psource_diode psource psource vdd vdd sg13_hv_pmos w=13u l=2u

* pcas generator, one cascoded unit into a narrow diode, so that the folded
* sources keep about 0.35 V of VSD under the PMOS cascodes
xmn_pcas_copy pcas_mid nbias vss vss sg13_hv_nmos w=20u l=2u
xmn_pcas_cascode pcas ibias pcas_mid vss sg13_hv_nmos w=20u l=2u
xmp_pcas_diode pcas pcas vdd vdd sg13_hv_pmos w=2u l=2u

* nsink generator, one psource unit cascoded by pcas into a sink unit (20u/2u)
xmp_nsink_copy nsink_mid psource vdd vdd sg13_hv_pmos w=13u l=2u
xmp_nsink_cascode nsink pcas nsink_mid vdd sg13_hv_pmos w=11u l=0.5u
xmn_nsink_diode nsink nsink vss vss sg13_hv_nmos w=20u l=2u

* ncas generator, one psource unit into a replica of a cascode (3u/1u per
* unit) on a long device that sets the mirror's VDS near 0.45 V
xmp_ncas_copy ncas_mid psource vdd vdd sg13_hv_pmos w=13u l=2u
xmp_ncas_cascode ncas pcas ncas_mid vdd sg13_hv_pmos w=11u l=0.5u
xmn_ncas_diode ncas ncas ncas_low vss sg13_hv_nmos w=3u l=1u
xmn_ncas_low ncas_low ncas vss vss sg13_hv_nmos w=1u l=5u

* vswitch generator: an NMOS VGS at one unit plus the drop of a current that
* is 2 uA in both modes across 200 kOhm. The fixed current is 0.4 psource
* unit always on and 1.6 units joined at the gate in low-power mode.
xmp_switch_copy switch_mid psource vdd vdd sg13_hv_pmos w=13u l=2u
xmp_switch_cascode switch_ref pcas switch_mid vdd sg13_hv_pmos w=11u l=0.5u
xmn_switch_diode switch_ref switch_ref vss vss sg13_hv_nmos w=20u l=2u
xmp_fixed_copy fixed_mid psource vdd vdd sg13_hv_pmos w=5.2u l=2u
xmp_fixed4_copy fixed_mid fixed_gate vdd vdd sg13_hv_pmos w=20.8u l=2u ng=2
xmp_fixed_cascode vswitch pcas fixed_mid vdd sg13_hv_pmos w=5u l=0.5u
xmfixed_gate_n psource lp fixed_gate vss sg13_hv_nmos w=2u l=0.6u
xmfixed_gate_p psource lpb fixed_gate vdd sg13_hv_pmos w=2u l=0.5u
xmfixed_gate_off fixed_gate lp vdd vdd sg13_hv_pmos w=1u l=0.5u
xr_offset vswitch switch_ref vss rppd w=0.5u l=385u

* decoupling of every line to its own rail
xc_ptail ptail vdd cap_cmim w=36.5u l=36.5u
xc_psource psource vdd cap_cmim w=36.5u l=36.5u
xc_pcas pcas vdd cap_cmim w=36.5u l=36.5u
xc_vswitch vswitch vdd cap_cmim w=36.5u l=36.5u
xc_ncas ncas vss cap_cmim w=36.5u l=36.5u
xc_nsink nsink vss cap_cmim w=36.5u l=36.5u

* power-down, lines to their off rail and the reference current to vss;
* only xmoff_nbias carries current (the 5 uA reference), at a few mV
xmoff_nbias nbias enb vss vss sg13_hv_nmos w=2u l=0.6u
xmoff_ncas ncas enb vss vss sg13_hv_nmos w=1u l=0.6u
xmoff_nsink nsink enb vss vss sg13_hv_nmos w=1u l=0.6u
xmoff_ptail ptail enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_psource psource enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_pcas pcas enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_vswitch vswitch enable vdd vdd sg13_hv_pmos w=1u l=0.5u
.ends bias
