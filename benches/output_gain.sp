* Output stage gain from stage1 to out in the closed follower
.include circuit/bias.spice
.include circuit/core.spice
.param low_power=0 cload=4p vout=0.2

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* Follower with inn on out, so that out sits at the input's level. The loop
* scales stage1 and out alike, so their ratio at 10 Hz is the stage's own gain.
vin src 0 dc {vout} ac 1
rin src inp 1k
xcore vdd 0 inp out ncas ptail psource pcas vswitch stage1 mirror_out core
xout vdd 0 nsink stage1 mirror_out out enable output_stage
cl out 0 {cload}

.control
set num_threads=1
save v(out) v(stage1)

* out's level, then the ratio at 10 Hz
op
let out_dc_v = v(out)
print out_dc_v
ac lin 1 10 10
let output_gain_db = db(abs(v(out)) / abs(v(stage1)))
print output_gain_db
.endc
.end
