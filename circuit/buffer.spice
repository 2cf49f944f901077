* Rail-to-rail unity-gain buffer

.include bias.spice
.include core.spice
.include output_stage.spice

* The ibias pin is the reference's cascode gate: the testbench's 5 uA flows
* into the stacked reference diode inside the bias block. The wiring between
* the blocks is drawn in the macro's layout and comes from its extraction.
.subckt buffer vdd vss ibias enable low_power inp inn out
xbias vdd vss ibias enable low_power ncas ptail psource pcas vswitch nsink bias
xcore vdd vss inp inn ncas ptail psource pcas vswitch stage1 mirror_out core
xout vdd vss nsink stage1 mirror_out out enable output_stage
.ends buffer
