* First-stage gain of the core between its own bias block and output stage
.include circuit/bias.spice
.include circuit/output_stage.spice
.param low_power=0 cload=4p delta=10u
.param vstop={vdd-0.2}
.csparam vstop={vstop}
.csparam delta={delta}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* follower copy, which sets the operating point at each input level
vin src 0 0.2
rin src inp 1k
xdut vdd 0 inp out ncas ptail psource pcas vswitch stage1 mirror_out core
xout vdd 0 nsink stage1 mirror_out out enable output_stage
cl out 0 {cload}

* open-loop copy on the follower's own inputs, inp raised by delta; an
* AC analysis would need a fresh operating point at every level, and
* ngspice often finds the unbiased state there, so the gain is taken
* from this DC sweep instead
einp inp_copy 0 inp 0 1
vdelta inp_open inp_copy {delta}
einn inn_open 0 out 0 1
xopen vdd 0 inp_open inn_open ncas ptail psource pcas vswitch stage1_open mirror_out_open core
xout_open vdd 0 nsink stage1_open mirror_out_open out_open enable output_stage
cl_open out_open 0 {cload}

.control
set num_threads=1
save v(inp) v(out) v(stage1) v(stage1_open)

* start two steps low and judge from 0.2 V, because the first point can
* come from ngspice's transient fallback, which leaves it unsettled
dc vin 0.1 $&vstop 0.05
let gain = abs(v(stage1_open) - v(stage1)) / delta
let gain_db_all = db(gain)
meas dc stage1_gain_db min gain_db_all from=0.2 to=$&vstop
meas dc stage1_gain_largest_db max gain_db_all from=0.2 to=$&vstop
print stage1_gain_db stage1_gain_largest_db
.endc
.end
