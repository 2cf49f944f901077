* Core between its bias block and output stage, swept

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* follower copy, which sets the operating point at each input level
vin src 0 0.2
rin src inp 1k
xcore vdd 0 inp out ncas ptail psource pcas vswitch stage1 mirror_out core
xout vdd 0 nsink stage1 mirror_out out enable output_stage
cl out 0 {cload}

* open-loop copies on the follower's inputs, one with inp raised by delta
* and one with both inputs raised by delta_cm
einp_dm inp_dm_base 0 inp 0 1
vdm inp_dm inp_dm_base {delta}
einn_dm inn_dm 0 out 0 1
xdm vdd 0 inp_dm inn_dm ncas ptail psource pcas vswitch stage1_dm mirror_out_dm core
einp_cm inp_cm_base 0 inp 0 1
vcm_p inp_cm inp_cm_base {delta_cm}
einn_cm inn_cm_base 0 out 0 1
vcm_n inn_cm inn_cm_base {delta_cm}
xcm vdd 0 inp_cm inn_cm ncas ptail psource pcas vswitch stage1_cm mirror_out_cm core
