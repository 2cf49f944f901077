* Supply rejection of the follower, input at VDD/2
.include circuit/buffer.spice
.param low_power=0 cload=4p

* In low-power mode the switch copy of the vswitch generator is off and its
* drain is held by leakage alone, so the last gmin step fails. A 1 TOhm
* shunt on every node holds that drain and draws a few pA.
.option rshunt=1e12

* supplies, reference and mode; the ripple is on the vdd source itself
vdd vdd 0 dc {vdd} ac 1
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input at VDD/2 through its source resistance
vin src 0 {vdd/2}
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(out) v(vdd)
ac dec 20 100 100meg

* rejection as minus the gain from vdd to out
let rejection = -db(v(out) / v(vdd))
meas ac psrr_1k_db find rejection at=1e3
meas ac psrr_100k_db find rejection at=1e5
meas ac psrr_1m_db find rejection at=1e6
print psrr_1k_db psrr_100k_db psrr_1m_db

* rejection curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
