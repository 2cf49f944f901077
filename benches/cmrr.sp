* Common-mode rejection at 10 Hz, both inputs driven together
.include circuit/buffer.spice
.param low_power=0 cload=4p vin=0.4

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* differential copy: AC on inp only, inn held for AC by 1 F
vin_dm src_dm 0 dc {vin} ac 1
rin_dm src_dm inp_dm 1k
xdm vdd 0 ibias enable low_power inp_dm inn_dm out_dm buffer
cl_dm out_dm 0 {cload}
lfb_dm out_dm inn_dm 1T
chold_dm inn_dm 0 1

* common-mode copy: the same AC on inp and, through the 1 F, on inn
vin_cm src_cm 0 dc {vin} ac 1
rin_cm src_cm inp_cm 1k
vcm_ac cm_ac 0 dc 0 ac 1
xcm vdd 0 ibias enable low_power inp_cm inn_cm out_cm buffer
cl_cm out_cm 0 {cload}
lfb_cm out_cm inn_cm 1T
chold_cm inn_cm cm_ac 1

.control
set num_threads=1
save v(out_dm) v(inp_dm) v(out_cm) v(inp_cm) v(inn_cm)
ac lin 1 10 10
let gain_dm = v(out_dm) / v(inp_dm)
let gain_cm = v(out_cm) / v(inp_cm)
let cmrr_db = db(gain_dm) - db(gain_cm)
let dm_db = db(gain_dm)
let cm_db = db(gain_cm)
print cmrr_db dm_db cm_db
.endc
.end
