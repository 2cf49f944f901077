* Core with its stage1 held, through a large input step

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* inp steps with the settle bench's 5 ns edge; inn waits, then follows at
* the expected slew rate, as the output would
vstep_p inp_step 0 pwl(0 {level_from} 10n {level_from} 15n {level_to})
vstep_n inn_step 0 pwl(0 {level_from} {ramp_start} {level_from} {ramp_end} {level_to})
vhold_step stage1_step 0 dc {stage1_level}
xstep vdd 0 inp_step inn_step ncas ptail psource pcas vswitch stage1_step mirror_out_step core

* static copy, inp at the final level and inn swept, for the current that
* the pairs give when fully steered and nothing moves
vstatic_p inp_static 0 {level_to}
vstatic_n inn_static 0 {level_from}
vhold_static stage1_static 0 {stage1_level}
xstatic vdd 0 inp_static inn_static ncas ptail psource pcas vswitch stage1_static mirror_out_static core
