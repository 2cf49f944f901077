* Settling of the 0.6 V to 1.8 V step and back, 4 pF
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param window={1u + 4u * low_power}
.param t_rise=100n t_fall={100n + window} t_end={100n + 2 * window}
.csparam t_rise={t_rise}
.csparam t_high={t_fall-2n}
.csparam t_low={t_end-2n}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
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
save v(out) v(inp) v(xdut.ptail) v(xdut.psource) v(xdut.pcas) v(xdut.ncas) v(xdut.vswitch) v(xdut.nsink)
tran 0.2n $&t_end 0 1n

* final values just before the next edge
meas tran final_high find v(out) at=$&t_high
meas tran final_low find v(out) at=$&t_low
let error_high = abs(v(out) - final_high)
let error_low = abs(v(out) - final_low)

* last exit from the 1 mV band after each edge
meas tran exit_high when error_high=1m cross=last from=$&t_rise to=$&t_fall
meas tran exit_low when error_low=1m cross=last from=$&t_fall to=$&t_end
let settle_ns = (exit_high - t_rise) * 1e9
let fall_ns = (exit_low - t_fall) * 1e9

* slew rates early and late in the rising step, and falling
meas tran t_070 when v(out)=0.7 rise=1
meas tran t_100 when v(out)=1.0 rise=1
meas tran t_150 when v(out)=1.5 rise=1
meas tran t_170 when v(out)=1.7 rise=1
meas tran t_160f when v(out)=1.6 fall=1
meas tran t_080f when v(out)=0.8 fall=1
let slew_rise_early = 0.3 / (t_100 - t_070) / 1e6
let slew_rise_late = 0.2 / (t_170 - t_150) / 1e6
let slew_fall = 0.8 / (t_080f - t_160f) / 1e6

* largest excursion of each bias line from its value just before each edge
let bias_kick_mv = 0
foreach line ptail psource pcas ncas vswitch nsink
  meas tran before_rise find v(xdut.$line) at=$&t_rise
  meas tran before_fall find v(xdut.$line) at=$&t_fall
  let away_rise = abs(v(xdut.$line) - before_rise)
  let away_fall = abs(v(xdut.$line) - before_fall)
  meas tran kick_rise max away_rise from=$&t_rise to=$&t_fall
  meas tran kick_fall max away_fall from=$&t_fall to=$&t_end
  let kick = 1000 * kick_rise
  if kick_fall gt kick_rise
    let kick = 1000 * kick_fall
  end
  let {$line}_kick_mv = kick
  if kick gt bias_kick_mv
    let bias_kick_mv = kick
  end
end
print settle_ns fall_ns slew_rise_early slew_rise_late slew_fall
print ptail_kick_mv psource_kick_mv pcas_kick_mv ncas_kick_mv vswitch_kick_mv nsink_kick_mv bias_kick_mv

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata step.txt v(inp) v(out)
.endc
.end
