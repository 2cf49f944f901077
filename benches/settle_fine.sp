* Settling of the 0.6 V to 1.8 V step and back to 0.4 mV, 4 pF
.include circuit/buffer.spice
.param low_power=0 cload=4p stretch=1 halve_reltol=0
.param fine_reltol=1e-5
.param window={2u + 8u * low_power}
.param span={window * stretch}
.param max_step={5n + 20n * low_power}
.param t_rise=100n t_fall={100n + span} t_end={100n + 2 * span}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
.csparam t_high={t_rise + window - 2n}
.csparam t_low={t_fall + window - 2n}
.csparam t_high_long={t_fall - 2n}
.csparam t_low_long={t_end - 2n}
.csparam max_step={max_step}
.csparam stretch={stretch}
.csparam halve_reltol={halve_reltol}
.csparam fine_reltol={fine_reltol}
.csparam half_reltol={fine_reltol / 2}
.option method=gear

* In low-power mode at typical, the switch copy of the vswitch generator is
* off and its drain is held by leakage alone, so the last gmin step fails and
* ngspice falls back on its transient operating point. A 1 TOhm shunt on every
* node holds that drain, draws a few pA, and gives the same operating point.
.option rshunt=1e12

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input steps through 1 kOhm with 5 ns edges
vin src 0 pwl(0 0.6 {t_rise} 0.6 {t_rise+5n} 1.8 {t_fall} 1.8 {t_fall+5n} 0.6)
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(out)

* Set the tolerance here, over the configuration's 1e-4, which allows
* about 0.18 mV at 1.8 V and is too coarse for a 0.4 mV band.
set pass = 1
foreach tolerance $&fine_reltol $&half_reltol
  option reltol=$tolerance
  echo tran with reltol $tolerance
  tran $&max_step $&t_end 0 $&max_step

  * Take the final values as offsets from the input levels, because meas
  * keeps seven digits, 1 uV of an absolute 1.8 V.
  let offset_high = v(out) - 1.8
  let offset_low = v(out) - 0.6
  meas tran final_high find offset_high at=$&t_high
  meas tran final_low find offset_low at=$&t_low
  let error_high = abs(offset_high - final_high)
  let error_low = abs(offset_low - final_low)

  * last exit from the 0.4 mV band after each edge
  meas tran exit_high when error_high=0.4m cross=last from=$&t_rise to=$&t_high
  meas tran exit_low when error_low=0.4m cross=last from=$&t_fall to=$&t_low
  let rise_ns = (exit_high - t_rise) * 1e9
  let fall_ns = (exit_low - t_fall) * 1e9
  let settle_ns = rise_ns
  if fall_ns gt rise_ns
    let settle_ns = fall_ns
  end
  print rise_ns fall_ns settle_ns

  * drift of each final value over a window stretched five times
  if stretch gt 1
    meas tran long_high find offset_high at=$&t_high_long
    meas tran long_low find offset_low at=$&t_low_long
    let drift_high = abs(final_high - long_high)
    let drift_low = abs(final_low - long_low)
    let window_drift_mv = 1000 * drift_high
    if drift_low gt drift_high
      let window_drift_mv = 1000 * drift_low
    end
    print window_drift_mv
  end

  * the same figures again at half the tolerance, when asked
  if halve_reltol eq 0
    break
  end
  if $pass eq 1
    set first_rise = "$&rise_ns"
    set first_fall = "$&fall_ns"
    set pass = 2
  else
    let change_rise = 100 * abs(rise_ns / $first_rise - 1)
    let change_fall = 100 * abs(fall_ns / $first_fall - 1)
    let reltol_change_pct = change_rise
    if change_fall gt change_rise
      let reltol_change_pct = change_fall
    end
    print reltol_change_pct
  end
end
.endc
.end
