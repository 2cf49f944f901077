* Bias distribution with mode-switched reference

* The reference diode is one unit in fast mode and five units in low-power
* mode, so every mirror unit on nbias carries 5 uA or 1 uA. The extra four
* units are switched at their gate only, so no switch carries bias current.
* The ibias pin of the buffer is the nbias line itself.
.subckt bias vdd vss enable low_power nbias ncas ptail psource pcas lp lpb
* enable and low_power inverters, thick-oxide lengths for a 3.6 V gate
xmen_n enb enable vss vss sg13_hv_nmos w=1u l=0.6u
xmen_p enb enable vdd vdd sg13_hv_pmos w=2u l=0.5u
xmlp_n lpb low_power vss vss sg13_hv_nmos w=1u l=0.6u
xmlp_p lpb low_power vdd vdd sg13_hv_pmos w=2u l=0.5u
xmlpb_n lp lpb vss vss sg13_hv_nmos w=1u l=0.6u
xmlpb_p lp lpb vdd vdd sg13_hv_pmos w=2u l=0.5u

* reference diode, one unit always on
* unit 20u/2u: gm/ID near 14 at 5 uA, L of 2 um against DIBL in every copy
xmref nbias nbias vss vss sg13_hv_nmos w=20u l=2u

* four more units, joined at the gate in low-power mode by a small
* transmission gate that carries no DC current
xmref4 nbias gate4 vss vss sg13_hv_nmos w=80u l=2u ng=4
xmsw_n nbias lp gate4 vss sg13_hv_nmos w=2u l=0.6u
xmsw_p nbias lpb gate4 vdd sg13_hv_pmos w=2u l=0.5u
xmoff4 gate4 lpb vss vss sg13_hv_nmos w=1u l=0.6u

* ptail generator, one unit into a ptail unit (40u/2u, low overdrive)
xmgt ptail nbias vss vss sg13_hv_nmos w=20u l=2u
xmdt ptail ptail vdd vdd sg13_hv_pmos w=40u l=2u

* psource generator, one unit into a psource unit (13u/2u, gm/ID near 8)
xmgs psource nbias vss vss sg13_hv_nmos w=20u l=2u
xmds psource psource vdd vdd sg13_hv_pmos w=13u l=2u

* pcas generator, one unit into a narrow diode, so that the folded sources
* keep about 0.35 V of VSD under the PMOS cascodes
xmgp pcas nbias vss vss sg13_hv_nmos w=20u l=2u
xmdp pcas pcas vdd vdd sg13_hv_pmos w=2u l=2u

* ncas generator, one psource unit into a replica of a cascode (3u/1u per
* unit) on a long device that sets the mirror's VDS near 0.45 V
xmgn ncas psource vdd vdd sg13_hv_pmos w=13u l=2u
xmdn ncas ncas ncas_low vss sg13_hv_nmos w=3u l=1u
xmdn_low ncas_low ncas vss vss sg13_hv_nmos w=1u l=5u

* power-down, lines to their off rail and the reference current to vss;
* only xmoff_nb carries current (the 5 uA reference), at a few mV
xmoff_nb nbias enb vss vss sg13_hv_nmos w=2u l=0.6u
xmoff_nc ncas enb vss vss sg13_hv_nmos w=1u l=0.6u
xmoff_pt ptail enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_ps psource enable vdd vdd sg13_hv_pmos w=1u l=0.5u
xmoff_pc pcas enable vdd vdd sg13_hv_pmos w=1u l=0.5u
.ends bias
