* Rail-to-rail unity-gain buffer

.include bias.spice
.include core.spice
.include output_stage.spice

* The ibias pin is the reference's cascode gate: the testbench's 5 uA flows
* into the stacked reference diode inside the bias block.
.subckt buffer vdd vss ibias enable low_power inp inn out
xbias vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink lp lpb bias
xcore vdd vss inp inn ncas ptail psource pcas vswitch stage1 core
xout vdd vss nsink stage1 out enable lp lpb output_stage

* estimated wire loads between the blocks; the core's own wiring comes from
* its extraction once its layout is set
xw_ibias ibias vss cparasitic c=20f
xw_ncas ncas vss cparasitic c=20f
xw_ptail ptail vss cparasitic c=20f
xw_psource psource vss cparasitic c=20f
xw_pcas pcas vss cparasitic c=20f
xw_vswitch vswitch vss cparasitic c=20f
xw_nsink nsink vss cparasitic c=40f
xw_stage1 stage1 vss cparasitic c=30f
xw_out out vss cparasitic c=50f
xw_inn inn vss cparasitic c=20f
.ends buffer
