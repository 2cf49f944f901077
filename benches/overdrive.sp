* Recovery from the input driven 0.3 V beyond a rail
.include circuit/buffer.spice
.param low_power=0 cload=4p side=1
.param lead={1u + 2u * low_power}
* The fast-mode window is 2 us, not 1 us. At 1 us a slow tail still moves out
* by about 0.1 mV after the return from the low side, which read 25 ns short.
.param window={2u + 3u * low_power}
.param t_over={lead} t_return={lead + 2u} t_end={lead + 2u + window}
.param step_limit={2n + 8n * low_power}

* In low-power mode the switch copy of the vswitch generator is off and its
* drain is held by leakage alone, so the last gmin step fails. A 1 TOhm
* shunt on every node holds that drain and draws a few pA.
.option rshunt=1e12
.csparam side={side}
.csparam middle={vdd/2}
.csparam t_away={t_return - 0.5u}
.csparam t_return={t_return}
.csparam t_last={t_end-2n}
.csparam t_end={t_end}
.csparam step_limit={step_limit}
.option method=gear

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* Input at VDD/2, then 2 us at -0.3 V (side=-1) or VDD + 0.3 V (side=1),
* then back. The 1 kOhm source resistance stays in the path, because the
* netlist has no ESD devices to limit the current into inp.
vin src 0 pwl(0 {vdd/2} {t_over} {vdd/2} {t_over+5n} {vdd/2 + side*(vdd/2 + 0.3)}
+ {t_return} {vdd/2 + side*(vdd/2 + 0.3)} {t_return+5n} {vdd/2})
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(inp) v(out)
tran 0.2n $&t_end 0 $&step_limit

* least distance from VDD/2 on the overdriven side, last 0.5 us of the overdrive
let away = side * (v(out) - middle)
meas tran away_least min away from=$&t_away to=$&t_return
let away_v = away_least

* last exit from the 1 mV band after the return
meas tran final find v(out) at=$&t_last
let error = abs(v(out) - final)
meas tran exit when error=1m cross=last from=$&t_return to=$&t_end
let recovery_ns = (exit - t_return) * 1e9
print away_v recovery_ns

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata overdrive.txt v(inp) v(out)
.endc
.end
