* Pole of the summing stage's NMOS mirror
.include circuit/buffer.spice
.param low_power=0 cload=4p vin={vdd-0.4}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* follower in place, test current into the diode side of the mirror
vin src 0 {vin}
rin src inp 1k
xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}
itest 0 xdut.xcore.mirror_gate dc 0 ac 1

.control
set num_threads=1
save v(xdut.xcore.mirror_gate)
ac dec 50 10k 1g
let impedance_db = db(v(xdut.xcore.mirror_gate))
meas ac impedance_low_db find impedance_db at=100k
let corner_db = impedance_low_db - 3
meas ac mirror_pole when impedance_db=corner_db fall=1
let mirror_pole_mhz = mirror_pole / 1e6
print mirror_pole_mhz
.endc
.end
