* Output-side summing cascode currents through the 0.6 V to 1.8 V step and back
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param window={1u + 4u * low_power} unit={1e-6 * (5 - 4 * low_power)}
.param t_rise=100n t_fall={100n + window} t_end={100n + 2 * window}
.csparam t_rise={t_rise}
.csparam t_high={t_fall-2n}
.csparam t_low={t_end-2n}
.csparam t_fall={t_fall}
.csparam t_end={t_end}
.csparam unit={unit}
.option method=gear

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
save v(out) @n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[ids] @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[ids]
tran 0.2n $&t_end 0 1n

* currents in bias units, and the lesser of the two
let i_pcas = abs(@n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[ids]) / unit
let i_ncas = abs(@n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[ids]) / unit
let i_least = (i_pcas lt i_ncas) * i_pcas + (i_pcas ge i_ncas) * i_ncas

* last time out is 50 mV from its final value after each edge
meas tran final_high find v(out) at=$&t_high
meas tran final_low find v(out) at=$&t_low
let error_high = abs(v(out) - final_high)
let error_low = abs(v(out) - final_low)
meas tran near_high when error_high=50m cross=last from=$&t_rise to=$&t_high
meas tran near_low when error_low=50m cross=last from=$&t_fall to=$&t_low

* least current from there to the next edge
meas tran least_high min i_least from=$&near_high to=$&t_fall
meas tran least_low min i_least from=$&near_low to=$&t_end
let cascode_least_units = least_high
if least_low lt least_high
  let cascode_least_units = least_low
end

* time either cascode carries under 0.1 unit after each edge
let cut_off = i_least lt 0.1
meas tran cut_rise integ cut_off from=$&t_rise to=$&t_fall
meas tran cut_fall integ cut_off from=$&t_fall to=$&t_end
let cutoff_rise_ns = cut_rise * 1e9
let cutoff_fall_ns = cut_fall * 1e9
let cutoff_ns = cutoff_rise_ns
if cutoff_fall_ns gt cutoff_rise_ns
  let cutoff_ns = cutoff_fall_ns
end
print least_high least_low cascode_least_units cutoff_rise_ns cutoff_fall_ns cutoff_ns
.endc
.end
