* Follower DC sweep
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param vstop={vdd-0.2} n_from=1.1 p_to={vdd-1.1} unit_ua={5-4*low_power}
.csparam vstop={vstop}
.csparam n_from={n_from}
.csparam p_to={p_to}
.csparam unit_ua={unit_ua}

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
save v(inp) v(out)
+ @n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vdss] @n.xdut.xcore.xmn_tail.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vdss] @n.xdut.xcore.xmp_tail.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vdss]
+ @n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vdss]
+ @n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vds] @n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vdss]
+ @n.xdut.xout.xmp_drv.nsg13_hv_pmos[vds] @n.xdut.xout.xmp_drv.nsg13_hv_pmos[vdss]
+ @n.xdut.xout.xmn_sink.nsg13_hv_nmos[vds] @n.xdut.xout.xmn_sink.nsg13_hv_nmos[vdss] @n.xdut.xout.xmn_sink.nsg13_hv_nmos[ids]
dc vin 0.2 $&vstop 0.01

* follower error over the whole range
let error = abs(v(out) - v(inp))
meas dc error_max max error
let error_mv = error_max * 1000
let within = error_mv le 10
print error_mv within

* saturation margins, VDS less VDS,sat, in mV
let m_tail_n = 1000 * (abs(@n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_tail.nsg13_hv_nmos[vdss]))
let m_tail_p = 1000 * (abs(@n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_tail.nsg13_hv_pmos[vdss]))
let m_src_in = 1000 * (abs(@n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_src_in.nsg13_hv_pmos[vdss]))
let m_src_out = 1000 * (abs(@n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_src_out.nsg13_hv_pmos[vdss]))
let m_pcas_in = 1000 * (abs(@n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_cas_in.nsg13_hv_pmos[vdss]))
let m_pcas_out = 1000 * (abs(@n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xmp_cas_out.nsg13_hv_pmos[vdss]))
let m_ncas_in = 1000 * (abs(@n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_cas_in.nsg13_hv_nmos[vdss]))
let m_ncas_out = 1000 * (abs(@n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_cas_out.nsg13_hv_nmos[vdss]))
let m_mir_in = 1000 * (abs(@n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_mir_in.nsg13_hv_nmos[vdss]))
let m_mir_out = 1000 * (abs(@n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xmn_mir_out.nsg13_hv_nmos[vdss]))
let m_driver = 1000 * (abs(@n.xdut.xout.xmp_drv.nsg13_hv_pmos[vds]) - abs(@n.xdut.xout.xmp_drv.nsg13_hv_pmos[vdss]))
let m_sink = 1000 * (abs(@n.xdut.xout.xmn_sink.nsg13_hv_nmos[vds]) - abs(@n.xdut.xout.xmn_sink.nsg13_hv_nmos[vdss]))

* each tail over its own pair's range, the rest over the whole range
meas dc tail_n_margin_mv min m_tail_n from=$&n_from to=$&vstop
meas dc tail_p_margin_mv min m_tail_p from=0.2 to=$&p_to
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

* tail currents as a share of three units over each pair's range
let i_tail_n = abs(@n.xdut.xcore.xmn_tail.nsg13_hv_nmos[ids]) / (3e-6 * unit_ua)
let i_tail_p = abs(@n.xdut.xcore.xmp_tail.nsg13_hv_pmos[ids]) / (3e-6 * unit_ua)
meas dc tail_n_share min i_tail_n from=$&n_from to=$&vstop
meas dc tail_p_share min i_tail_p from=0.2 to=$&p_to

* sink current spread across the output range
let i_sink = abs(@n.xdut.xout.xmn_sink.nsg13_hv_nmos[ids])
meas dc sink_max max i_sink
meas dc sink_min min i_sink
let sink_spread_pct = 100 * (sink_max - sink_min) / sink_min
print sink_spread_pct
.endc
.end
