* Settling of the full-range step and back, 4 pF
.include circuit/buffer.spice
.param low_power=0 cload=4p
* Take the final value 3 us after a fast-mode edge and 15 us after a low-power
* one. A slow tail still moves out by about 0.2 mV 1 us after the falling step
* (fast, extracted), so a 1 us window read the fall 60 ns short.
.param window={3u + 12u * low_power}
.param t_rise=100n t_fall={100n + window} t_end={100n + 2 * window}
.param step_limit={2n + 8n * low_power}
.csparam t_rise={t_rise}
.csparam t_high={t_fall-2n}
.csparam t_low={t_end-2n}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
.csparam step_limit={step_limit}
.option method=gear

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input steps from 0.2 V to VDD - 0.2 V and back through 1 kOhm, 5 ns edges
vin src 0 pwl(0 0.2 {t_rise} 0.2 {t_rise+5n} {vdd-0.2} {t_fall} {vdd-0.2} {t_fall+5n} 0.2)
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(inp) v(out)
tran 0.2n $&t_end 0 $&step_limit

* final values just before the next edge
meas tran final_high find v(out) at=$&t_high
meas tran final_low find v(out) at=$&t_low
let error_high = abs(v(out) - final_high)
let error_low = abs(v(out) - final_low)

* last exit from the 1 mV band after each edge
meas tran exit_high when error_high=1m cross=last from=$&t_rise to=$&t_fall
meas tran exit_low when error_low=1m cross=last from=$&t_fall to=$&t_end
let rise_ns = (exit_high - t_rise) * 1e9
let fall_ns = (exit_low - t_fall) * 1e9

* slower of the two directions
let settle_ns = rise_ns
if fall_ns gt rise_ns
  let settle_ns = fall_ns
end
print rise_ns fall_ns settle_ns

* Wrong-way jump at each edge: out rising above its pre-edge value after the
* falling edge, and falling below it after the rising edge.
meas tran before_fall find v(out) at=$&t_fall
meas tran top_after_fall max v(out) from=$&t_fall to=$&t_end
meas tran before_rise find v(out) at=$&t_rise
meas tran bottom_after_rise min v(out) from=$&t_rise to=$&t_fall
let jump_fall_mv = 1000 * (top_after_fall - before_fall)
let jump_rise_mv = 1000 * (before_rise - bottom_after_rise)
* Step-to-step resolution can put the window's first point a few uV under
* the pre-edge value, so a jump of less than nothing reads as none.
if jump_fall_mv lt 0
  let jump_fall_mv = 0
end
if jump_rise_mv lt 0
  let jump_rise_mv = 0
end
let jump_mv = jump_fall_mv
if jump_rise_mv gt jump_fall_mv
  let jump_mv = jump_rise_mv
end
print jump_fall_mv jump_rise_mv jump_mv

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata step.txt v(inp) v(out)
.endc
.end
