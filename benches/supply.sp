* Supply current at three input levels
.include circuit/buffer.spice
.param low_power=0 cload=4p
.option method=gear

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input at 0.2 V, VDD/2 and VDD - 0.2 V, 20 us each
vin src 0 pwl(0 0.2 20u 0.2 20.005u {vdd/2} 40u {vdd/2} 40.005u {vdd-0.2})
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save i(vdd) v(out)
tran 5n 60u 0 20n

* average over the last 5 us of each level, current into the vdd pin
meas tran i_low avg i(vdd) from=15u to=20u
meas tran i_mid avg i(vdd) from=35u to=40u
meas tran i_high avg i(vdd) from=55u to=60u
let ua_low = -1e6 * i_low
let ua_mid = -1e6 * i_mid
let ua_high = -1e6 * i_high
let supply_ua = ua_low
if ua_mid gt supply_ua
  let supply_ua = ua_mid
end
if ua_high gt supply_ua
  let supply_ua = ua_high
end
print ua_low ua_mid ua_high supply_ua
.endc
.end
