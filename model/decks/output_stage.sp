* Output stage between its bias block and a held output

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* stage1 driven, out held at a level; the currents in vdrive and vload give
* the stage's admittances and, through hsense, its output noise current
vdrive stage1 0 dc {vdd-1} ac 0
vload out 0 dc {vdd/2} ac 0
* Cc returns to the core's mirror_out, a low-impedance node near 0.5 V,
* so it is held there for AC as well
vreturn mirror_out 0 dc 0.5 ac 0
xout vdd 0 nsink stage1 mirror_out out enable output_stage
hsense out_current 0 vload 1
