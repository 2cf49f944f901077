* Follower DC sweep
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param vstop={vdd-0.2} vhigh={vdd-0.4}
.csparam vstop={vstop}
.csparam vhigh={vhigh}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input through its source resistance
vin src 0 0.2
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(inp) v(out)
dc vin 0.2 $&vstop 0.01

* follower error over the whole range
let error = abs(v(out) - v(inp))
meas dc error_max max error
let error_mv = error_max * 1000
let within = error_mv le 10
print error_mv within

* offset step across the pair handover, signed
let signed_error = v(out) - v(inp)
meas dc error_low find signed_error at=0.4
meas dc error_high find signed_error at=$&vhigh
let step_mv = (error_high - error_low) * 1000
let step_within = abs(step_mv) le 2
print step_mv step_within

* follower curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata follow.txt v(inp) v(out)
.endc
.end
