* Core with its stage1 held, at one input level at a time

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* held copies at the follower's DC levels, set from the sweep at each level.
* Their stage1 is held, so the currents in vhold_gm and vhold_gn give the
* transconductance from inp and from inn, and the current in vhold_y the
* output admittance. The inn side reaches stage1 only through the NMOS
* mirror, so the two differ in phase. They take no signal from the follower,
* whose own noise would otherwise add in.
vheld_p inp_held 0 dc {vdd/2} ac 1
vheld_n inn_held 0 dc {vdd/2}
vhold_gm stage1_gm 0 dc {vdd-1}
xheld_gm vdd 0 inp_held inn_held ncas ptail psource pcas vswitch stage1_gm mirror_out_gm core
hsense held_current 0 vhold_gm 1
vheld_np inp_n 0 dc {vdd/2}
vheld_nn inn_n 0 dc {vdd/2} ac 1
vhold_gn stage1_gn 0 dc {vdd-1}
xheld_gn vdd 0 inp_n inn_n ncas ptail psource pcas vswitch stage1_gn mirror_out_gn core
vheld_yp inp_y 0 dc {vdd/2}
vheld_yn inn_y 0 dc {vdd/2}
vhold_y stage1_y 0 dc {vdd-1} ac 1
xheld_y vdd 0 inp_y inn_y ncas ptail psource pcas vswitch stage1_y mirror_out_y core
