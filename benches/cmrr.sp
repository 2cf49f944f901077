* Common-mode rejection at 10 Hz, both inputs driven together
.include circuit/buffer.spice
.param low_power=0 cload=4p vin=0.4

* supplies, one reference for each copy, and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib_dm 0 ibias_dm 5u
ib_cm 0 ibias_cm 5u

* Each loop is closed at DC by a voltage injected between out and inn, and
* each inn is a gate. With 1 TH in the loop and inn held by 1 F, ngspice lost
* the operating point in fast mode near VDD - 0.4 V.

* differential copy: input quiet, so out = -A v(inn)
vin_dm src_dm 0 dc {vin} ac 0
rin_dm src_dm inp_dm 1k
xdm vdd 0 ibias_dm enable low_power inp_dm inn_dm out_dm buffer
cl_dm out_dm 0 {cload}
vinject_dm inn_dm out_dm dc 0 ac 1

* common-mode copy: 1 V on inp and 1 V on inn above out, so that
* out = Acm / (1 + A) with both inputs driven together
vin_cm src_cm 0 dc {vin} ac 1
rin_cm src_cm inp_cm 1k
xcm vdd 0 ibias_cm enable low_power inp_cm inn_cm out_cm buffer
cl_cm out_cm 0 {cload}
vinject_cm inn_cm out_cm dc 0 ac 1

* Start the operating point with each output at its input. Without this the
* drawn macro at typical in fast mode near VDD - 0.4 V found none.
.nodeset v(out_dm)={vin} v(out_cm)={vin}
.option rshunt=1e12

.control
set num_threads=1
save v(out_dm) v(inn_dm) v(out_cm) v(inp_cm) v(inn_cm)
ac lin 1 10 10
let gain_dm = -v(out_dm) / v(inn_dm)
let gain_cm = v(out_cm) * (1 + gain_dm)
let cmrr_db = db(gain_dm) - db(gain_cm)
let dm_db = db(gain_dm)
let cm_db = db(gain_cm)
print cmrr_db dm_db cm_db
.endc
.end
