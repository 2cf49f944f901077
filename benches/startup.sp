* Start-up after the supply ramp and after enable
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param v_low=0.4 v_high={vdd-0.4}
.param t_ramp=10u t_off=51u t_move=53u t_on=56u t_hold=40.5u
.param t_final_ramp={t_ramp+t_hold} t_final_on={t_on+t_hold} t_end={t_final_on+0.5u}
.csparam v_low={v_low}
.csparam v_high={v_high}
.csparam t_ramp={t_ramp}
.csparam t_on={t_on}
.csparam t_final_ramp={t_final_ramp}
.csparam t_final_on={t_final_on}
.csparam t_end={t_end}
.option method=gear

* supply ramp of 10 us with enable high, then enable low and high again
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
ven enable 0 pwl(0 0 {t_ramp} {vdd} {t_off} {vdd} {t_off+5n} 0 {t_on} 0 {t_on+5n} {vdd})
vlp low_power 0 pwl(0 0 {t_ramp} {low_power*vdd})
ib 0 ibias 5u

* input moves from 0.4 V to VDD - 0.4 V while enable is low
vin src 0 pwl(0 {v_low} {t_move} {v_low} {t_move+5n} {v_high})
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(out) v(inp)
tran 2n $&t_end 0 10n
rusage time

* final values, and each against the input it must follow
meas tran final_ramp find v(out) at=$&t_final_ramp
meas tran final_enable find v(out) at=$&t_final_on
let error_ramp = abs(v(out) - final_ramp)
let error_enable = abs(v(out) - final_enable)
let miss_ramp_mv = 1000 * abs(final_ramp - v_low)
let miss_enable_mv = 1000 * abs(final_enable - v_high)

* last exit from 1 mV of the final value
* The output can be within 1 mV before the ramp ends, and a crossing search
* then fails, so the search runs only where the error is larger somewhere.
meas tran worst_ramp max error_ramp from=$&t_ramp to=$&t_final_ramp
meas tran worst_enable max error_enable from=$&t_on to=$&t_final_on
let exit_ramp = t_ramp
if worst_ramp gt 1m
  meas tran exit_ramp when error_ramp=1m cross=last from=$&t_ramp to=$&t_final_ramp
end
let exit_enable = t_on
if worst_enable gt 1m
  meas tran exit_enable when error_enable=1m cross=last from=$&t_on to=$&t_final_on
end
let ramp_us = (exit_ramp - t_ramp) * 1e6
let enable_us = (exit_enable - t_on) * 1e6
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
