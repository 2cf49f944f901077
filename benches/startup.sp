* Start-up after the supply ramp and after enable
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param v_low=0.4 v_high={vdd-0.4}
.csparam v_low={v_low}
.csparam v_high={v_high}
.option method=gear

* supply ramp of 10 us with enable high, enable low from 25 us to 30 us
vdd vdd 0 pwl(0 0 10u {vdd})
ven enable 0 pwl(0 0 10u {vdd} 25u {vdd} 25.005u 0 30u 0 30.005u {vdd})
vlp low_power 0 pwl(0 0 10u {low_power*vdd})
ib 0 ibias 5u

* input moves from 0.4 V to VDD - 0.4 V while enable is low
vin src 0 pwl(0 {v_low} 27u {v_low} 27.005u {v_high})
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(out) v(inp)
tran 2n 50u 0 10n

* final values, and each against the input it must follow
meas tran final_ramp find v(out) at=24.99u
meas tran final_enable find v(out) at=49.99u
let error_ramp = abs(v(out) - final_ramp)
let error_enable = abs(v(out) - final_enable)
let miss_ramp_mv = 1000 * abs(final_ramp - v_low)
let miss_enable_mv = 1000 * abs(final_enable - v_high)

* last exit from 1 mV of the final value
meas tran exit_ramp when error_ramp=1m cross=last from=10u to=24.99u
meas tran exit_enable when error_enable=1m cross=last from=30u to=49.99u
let ramp_us = (exit_ramp - 10u) * 1e6
let enable_us = (exit_enable - 30u) * 1e6
let settle_us = ramp_us
if enable_us gt ramp_us
  let settle_us = enable_us
end
let final_error_mv = miss_ramp_mv
if miss_enable_mv gt miss_ramp_mv
  let final_error_mv = miss_enable_mv
end
print ramp_us enable_us settle_us final_error_mv
.endc
.end
