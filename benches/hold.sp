* Recovery when the ADC's sampling switch closes after a hold
.include circuit/buffer.spice
.param low_power=0 cload=4p tap=0
.param window={1u + 4u * low_power}
.param t_open1=100n t_step1=200n t_close1={t_step1 + window}
.param t_open2={t_close1 + window} t_step2={t_open2 + 100n} t_close2={t_step2 + window}
.param t_end={t_close2 + window}
.csparam t_close1={t_close1}
.csparam t_last1={t_open2-2n}
.csparam t_close2={t_close2}
.csparam t_last2={t_end-2n}
.csparam t_end={t_end}
.option method=gear

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input steps up and then down, each while the switch is open
vin src 0 pwl(0 0.6 {t_step1} 0.6 {t_step1+5n} 1.8 {t_step2} 1.8 {t_step2+5n} 0.6)
rin src inp 1k

* Sampling switch of the ADC, 100 Ohm when closed. The capacitor keeps the
* previous sample while the switch is open. With tap=0 inn is tied to out
* ahead of the switch, with tap=1 at the capacitor.
xdut vdd 0 ibias enable low_power inp inn out buffer
vsample sample 0 pwl(0 1 {t_open1} 1 {t_open1+1n} 0 {t_close1} 0 {t_close1+1n} 1
+ {t_open2} 1 {t_open2+1n} 0 {t_close2} 0 {t_close2+1n} 1)
ssample out cap sample 0 sample_switch
.model sample_switch sw vt=0.5 vh=0 ron=100 roff=1e12
cl cap 0 {cload}
rtap_out out inn {1m + tap * 1e15}
rtap_cap cap inn {1e15 - tap * (1e15 - 1m)}
cwire out 0 50f

.control
set num_threads=1
save v(out) v(cap) v(inp)
tran 0.2n $&t_end 0 1n

* last exit of the capacitor from 1 mV of its final value after each closing
meas tran final_high find v(cap) at=$&t_last1
meas tran final_low find v(cap) at=$&t_last2
let error_high = abs(v(cap) - final_high)
let error_low = abs(v(cap) - final_low)
meas tran exit_high when error_high=1m cross=last from=$&t_close1 to=$&t_last1
meas tran exit_low when error_low=1m cross=last from=$&t_close2 to=$&t_last2
let rise_ns = (exit_high - t_close1) * 1e9
let fall_ns = (exit_low - t_close2) * 1e9
let hold_ns = rise_ns
if fall_ns gt rise_ns
  let hold_ns = fall_ns
end
print rise_ns fall_ns hold_ns
.endc
.end
