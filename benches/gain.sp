* Open-loop DC gain across the input range
.include circuit/buffer.spice
.param low_power=0 cload=4p delta=2u
.param vstop={vdd-0.2}
.csparam vstop={vstop}
.csparam delta={delta}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* follower copy, which sets the operating point at each input level
vin src 0 0.2
rin src inp 1k
xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

* Two open-loop copies on the follower's inputs, inp moved up and down by
* delta. An AC analysis would need a fresh operating point at every level,
* which ngspice often misses with these models, so the gain comes from one
* DC sweep that starts each point from the last.
ib_up 0 ibias_up 5u
ib_down 0 ibias_down 5u
einp inp_copy 0 inp 0 1
vup inp_up inp_copy {delta}
vdown inp_copy inp_down {delta}
einn inn_open 0 out 0 1
xup vdd 0 ibias_up enable low_power inp_up inn_open out_up buffer
xdown vdd 0 ibias_down enable low_power inp_down inn_open out_down buffer
cl_up out_up 0 {cload}
cl_down out_down 0 {cload}

.control
set num_threads=1
save v(inp) v(out) v(out_up) v(out_down)

* start two steps low and judge from 0.2 V, because the first point can
* come from ngspice's transient fallback
dc vin 0.18 $&vstop 0.01
let gain = abs(v(out_up) - v(out_down)) / (2 * delta)
let gain_all_db = db(gain)
meas dc gain_db min gain_all_db from=0.2 to=$&vstop
meas dc gain_largest_db max gain_all_db from=0.2 to=$&vstop
print gain_db gain_largest_db

* gain curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata gain.txt v(inp) gain_all_db
.endc
.end
