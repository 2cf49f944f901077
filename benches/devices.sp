* Device operating points over the follower's input range
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param vstop={vdd-0.2} v_high_off={vdd-0.4}
.csparam vstop={vstop}
.csparam v_high_off={v_high_off}
.csparam supply={vdd}
.csparam low_power={low_power}
.csparam tail_nominal={4e-6*(5-4*low_power)}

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

* generator currents in both modes, nominal 5 uA and 1 uA a unit. The
* vswitch line is read at its first diode, which runs at one unit in either
* mode; its copy carries 0.6 unit in fast mode and nothing in low power.
let unit = vector(2)
let unit[0] = 5e-6
let unit[1] = 1e-6
let i_ptail = vector(2)
let i_psource = vector(2)
let i_pcas = vector(2)
let i_nsink = vector(2)
let i_ncas = vector(2)
let i_switch_ref = vector(2)
let i_fixed = vector(2)
let mode = 0
while mode lt 2
  let level = mode * supply
  alter vlp dc = $&level
  op
  let i_ptail[mode] = abs(@n.xdut.xbias.xmn_ptail_cascode.nsg13_hv_nmos[ids])
  let i_psource[mode] = abs(@n.xdut.xbias.xmn_psource_cascode.nsg13_hv_nmos[ids])
  let i_pcas[mode] = abs(@n.xdut.xbias.xmn_pcas_cascode.nsg13_hv_nmos[ids])
  let i_nsink[mode] = abs(@n.xdut.xbias.xmp_nsink_cascode.nsg13_hv_pmos[ids])
  let i_ncas[mode] = abs(@n.xdut.xbias.xmp_ncas_cascode.nsg13_hv_pmos[ids])
  let i_switch_ref[mode] = abs(@n.xdut.xbias.xmn_switch_diode.nsg13_hv_nmos[ids])
  let i_fixed[mode] = abs(@n.xdut.xbias.xmp_fixed_cascode.nsg13_hv_pmos[ids])
  destroy
  let mode = mode + 1
end
let level = low_power * supply
alter vlp dc = $&level

* error of each line against its unit, and its fast-to-low-power ratio
let error_ptail_pct = 100 * vecmax(abs(i_ptail / unit - 1))
let error_psource_pct = 100 * vecmax(abs(i_psource / unit - 1))
let error_pcas_pct = 100 * vecmax(abs(i_pcas / unit - 1))
let error_nsink_pct = 100 * vecmax(abs(i_nsink / unit - 1))
let error_ncas_pct = 100 * vecmax(abs(i_ncas / unit - 1))
let error_vswitch_pct = 100 * vecmax(abs(i_switch_ref / unit - 1))
let error_fixed_pct = 100 * vecmax(abs(i_fixed / 2e-6 - 1))
let errors = vector(7)
let errors[0] = error_ptail_pct
let errors[1] = error_psource_pct
let errors[2] = error_pcas_pct
let errors[3] = error_nsink_pct
let errors[4] = error_ncas_pct
let errors[5] = error_vswitch_pct
let errors[6] = error_fixed_pct
let generator_error_pct = vecmax(errors)
let ratios = vector(6)
let ratios[0] = i_ptail[0] / i_ptail[1]
let ratios[1] = i_psource[0] / i_psource[1]
let ratios[2] = i_pcas[0] / i_pcas[1]
let ratios[3] = i_nsink[0] / i_nsink[1]
let ratios[4] = i_ncas[0] / i_ncas[1]
let ratios[5] = i_switch_ref[0] / i_switch_ref[1]
let ratio_ptail = ratios[0]
let ratio_psource = ratios[1]
let ratio_pcas = ratios[2]
let ratio_nsink = ratios[3]
let ratio_ncas = ratios[4]
let ratio_vswitch = ratios[5]
let ratio_least = vecmin(ratios)
let ratio_largest = vecmax(ratios)
let ratio_worst = ratio_least
if ratio_largest - 5 gt 5 - ratio_least
  let ratio_worst = ratio_largest
end
print error_ptail_pct error_psource_pct error_pcas_pct error_nsink_pct error_ncas_pct error_vswitch_pct error_fixed_pct generator_error_pct
print ratio_ptail ratio_psource ratio_pcas ratio_nsink ratio_ncas ratio_vswitch ratio_worst

* follower sweep over the whole input range
save v(inp) v(out)
+ @n.xdut.xcore.xmp_tail.nsg13_hv_pmos[ids] @n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_switch.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xmn_tail.nsg13_hv_nmos[ids] @n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_inp.nsg13_hv_nmos[gm] @n.xdut.xcore.xmp_inp.nsg13_hv_pmos[gm]
+ @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[gm] @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[gmb]
+ @n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vdss]
+ @n.xdut.xout.xmp_driver.nsg13_hv_pmos[vds] @n.xdut.xout.xmp_driver.nsg13_hv_pmos[vdss]
+ @n.xdut.xout.xmn_sink.nsg13_hv_nmos[ids] @n.xdut.xout.xmn_sink.nsg13_hv_nmos[vds] @n.xdut.xout.xmn_sink.nsg13_hv_nmos[vdss]
dc vin 0.2 $&vstop 0.01

* tail split: the switch's share of the PMOS tail, and each pair's share
let i_tail_p = abs(@n.xdut.xcore.xmp_tail.nsg13_hv_pmos[ids])
let i_tail_n = abs(@n.xdut.xcore.xmn_tail.nsg13_hv_nmos[ids])
let switch_share = abs(@n.xdut.xcore.xmp_switch.nsg13_hv_pmos[ids]) / i_tail_p
let share_p = 1 - switch_share
let share_n = i_tail_n / i_tail_p

* handover centre, where the switch takes half the tail
meas dc handover_v when switch_share=0.5 cross=1
let centre = handover_v

* saturation margins, VDS less VDS,sat, in mV
let m_tail_p = 1000 * (abs(@n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vdss]))
let m_tail_n = 1000 * (abs(@n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vdss]))
let m_src_in = 1000 * (abs(@n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vdss]))
let m_src_out = 1000 * (abs(@n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vdss]))
let m_pcas_in = 1000 * (abs(@n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vdss]))
let m_pcas_out = 1000 * (abs(@n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vdss]))
let m_ncas_in = 1000 * (abs(@n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vdss]))
let m_ncas_out = 1000 * (abs(@n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vdss]))
let m_mir_in = 1000 * (abs(@n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vdss]))
let m_mir_out = 1000 * (abs(@n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vdss]))
let m_driver = 1000 * (abs(@n.xdut.xout.xmp_driver.nsg13_hv_pmos[vds]) - abs(@n.xdut.xout.xmp_driver.nsg13_hv_pmos[vdss]))
let m_sink = 1000 * (abs(@n.xdut.xout.xmn_sink.nsg13_hv_nmos[vds]) - abs(@n.xdut.xout.xmn_sink.nsg13_hv_nmos[vdss]))

* each tail over the range where its pair must conduct, and at the centre
meas dc tail_p_margin_mv min m_tail_p from=0.2 to=$&centre
meas dc tail_n_margin_mv min m_tail_n from=$&centre to=$&vstop
meas dc tail_p_centre_mv find m_tail_p at=$&centre
meas dc tail_n_centre_mv find m_tail_n at=$&centre
let units_p = i_tail_p / tail_nominal
let units_n = i_tail_n / tail_nominal
meas dc tail_p_share min units_p from=0.2 to=$&centre
meas dc tail_n_share min units_n from=$&centre to=$&vstop

* Share of the tail in the pair that should be off, taken as a magnitude,
* because the difference of two near-equal currents can fall a few ppb below zero.
meas dc tail_n_off_share find share_n at=0.4
meas dc share_p_high find share_p at=$&v_high_off
let tail_p_off_share = abs(share_p_high)

* input gm, least against largest
let gm_input = @n.xdut.xcore.xmn_inp.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmp_inp.nsg13_hv_pmos[gm]
meas dc gm_least min gm_input
meas dc gm_largest max gm_input
let gm_ratio = gm_least / gm_largest

* output-side cascode under Cc against the largest input gm
let gm_cascode = @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[gm] + @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[gmb]
meas dc gm_cascode_least min gm_cascode
let cascode_gm_ratio = gm_cascode_least / gm_largest

* summing stage and output stage over the whole range
let m_src = m_src_in
let m_src = (m_src_out lt m_src) * m_src_out + (m_src_out ge m_src) * m_src
meas dc source_margin_mv min m_src
let m_cas = m_pcas_in
let m_cas = (m_pcas_out lt m_cas) * m_pcas_out + (m_pcas_out ge m_cas) * m_cas
let m_cas = (m_ncas_in lt m_cas) * m_ncas_in + (m_ncas_in ge m_cas) * m_cas
let m_cas = (m_ncas_out lt m_cas) * m_ncas_out + (m_ncas_out ge m_cas) * m_cas
meas dc cascode_margin_mv min m_cas
let m_mir = m_mir_in
let m_mir = (m_mir_out lt m_mir) * m_mir_out + (m_mir_out ge m_mir) * m_mir
meas dc mirror_margin_mv min m_mir
meas dc driver_margin_mv min m_driver
meas dc sink_margin_mv min m_sink

* sink current spread across the output range
let i_sink = abs(@n.xdut.xout.xmn_sink.nsg13_hv_nmos[ids])
meas dc sink_max max i_sink
meas dc sink_min min i_sink
let sink_spread_pct = 100 * (sink_max - sink_min) / sink_min

print handover_v tail_p_centre_mv tail_n_centre_mv tail_p_margin_mv tail_n_margin_mv tail_p_share tail_n_share
print tail_n_off_share tail_p_off_share gm_ratio cascode_gm_ratio
print source_margin_mv cascode_margin_mv mirror_margin_mv driver_margin_mv sink_margin_mv sink_spread_pct
.endc
.end
