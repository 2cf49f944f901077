* Line currents of the bias block through replica loads, in both modes
.include circuit/bias.spice
.csparam supply={vdd}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 0
ib 0 ibias 5u
xbias vdd 0 ibias enable low_power ncas ptail psource pcas vswitch nsink bias

* current lines into one unit each, its drain on an ammeter at a voltage
* that the line's own devices see, 1 V under vdd for the tail, 0.4 V under
* vdd for the folded sources and 1 V for the sink
vd_ptail d_ptail 0 {vdd-1}
vm_ptail d_ptail r_ptail 0
xr_ptail r_ptail ptail vdd vdd sg13_hv_pmos w=40u l=2u ng=4
vd_psource d_psource 0 {vdd-0.4}
vm_psource d_psource r_psource 0
xr_psource r_psource psource vdd vdd sg13_hv_pmos w=13u l=2u ng=2
vd_nsink d_nsink 0 1
vm_nsink d_nsink r_nsink 0
xr_nsink r_nsink nsink 0 0 sg13_hv_nmos w=40u l=4u ng=2

* diode lines into a replica of their diode, the drain at the line's voltage
e_pcas h_pcas 0 pcas 0 1
vm_pcas h_pcas r_pcas 0
xr_pcas r_pcas pcas vdd vdd sg13_hv_pmos w=2u l=2u
e_ncas h_ncas 0 ncas 0 1
vm_ncas h_ncas r_ncas 0
xr_ncas r_ncas ncas r_ncas_low 0 sg13_hv_nmos w=3u l=1u
xr_ncas_low r_ncas_low ncas 0 0 sg13_hv_nmos w=1u l=6u
e_switch h_switch 0 xbias.switch_ref 0 1
vm_switch h_switch r_switch 0
xr_switch r_switch xbias.switch_ref 0 0 sg13_hv_nmos w=20u l=2u

.control
set num_threads=1

* read every line in both modes, one unit being 5 uA and 1 uA
let unit = vector(2)
let unit[0] = 5e-6
let unit[1] = 1e-6
let i_ptail = vector(2)
let i_psource = vector(2)
let i_nsink = vector(2)
let i_pcas = vector(2)
let i_ncas = vector(2)
let i_vswitch = vector(2)
let mode = 0
while mode lt 2
  let level = mode * supply
  alter vlp dc = $&level
  op
  let i_ptail[mode] = abs(i(vm_ptail))
  let i_psource[mode] = abs(i(vm_psource))
  let i_nsink[mode] = abs(i(vm_nsink))
  let i_pcas[mode] = abs(i(vm_pcas))
  let i_ncas[mode] = abs(i(vm_ncas))
  let i_vswitch[mode] = abs(i(vm_switch))
  destroy
  let mode = mode + 1
end

* print the currents in uA, so that a dead line shows
let ptail_fast_ua = 1e6 * i_ptail[0]
let ptail_low_ua = 1e6 * i_ptail[1]
let psource_fast_ua = 1e6 * i_psource[0]
let psource_low_ua = 1e6 * i_psource[1]
let pcas_fast_ua = 1e6 * i_pcas[0]
let pcas_low_ua = 1e6 * i_pcas[1]
let nsink_fast_ua = 1e6 * i_nsink[0]
let nsink_low_ua = 1e6 * i_nsink[1]
let ncas_fast_ua = 1e6 * i_ncas[0]
let ncas_low_ua = 1e6 * i_ncas[1]
let vswitch_fast_ua = 1e6 * i_vswitch[0]
let vswitch_low_ua = 1e6 * i_vswitch[1]
print ptail_fast_ua ptail_low_ua psource_fast_ua psource_low_ua pcas_fast_ua pcas_low_ua
print nsink_fast_ua nsink_low_ua ncas_fast_ua ncas_low_ua vswitch_fast_ua vswitch_low_ua

* compare each replica with its unit, in either mode
let errors = vector(6)
let errors[0] = vecmax(abs(i_ptail / unit - 1))
let errors[1] = vecmax(abs(i_psource / unit - 1))
let errors[2] = vecmax(abs(i_pcas / unit - 1))
let errors[3] = vecmax(abs(i_nsink / unit - 1))
let errors[4] = vecmax(abs(i_ncas / unit - 1))
let errors[5] = vecmax(abs(i_vswitch / unit - 1))
let generator_error_pct = 100 * vecmax(errors)
print generator_error_pct

* fast-to-low-power ratio of each line, and the one furthest from 5
let ratios = vector(6)
let ratios[0] = i_ptail[0] / i_ptail[1]
let ratios[1] = i_psource[0] / i_psource[1]
let ratios[2] = i_pcas[0] / i_pcas[1]
let ratios[3] = i_nsink[0] / i_nsink[1]
let ratios[4] = i_ncas[0] / i_ncas[1]
let ratios[5] = i_vswitch[0] / i_vswitch[1]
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
print ratio_ptail ratio_psource ratio_pcas ratio_nsink ratio_ncas ratio_vswitch ratio_worst
.endc
.end
