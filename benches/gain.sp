* Open-loop DC gain across the input range
.include circuit/buffer.spice
.param low_power=0 cload=4p
.param levels={floor((vdd-0.4)/0.01+0.5)}
.csparam levels={levels}

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input through its source resistance, quiet for AC
vin src 0 dc 0.2 ac 0
rin src inp 1k

* The loop is closed at DC by a voltage injected between out and inn, and inn
* is a gate, so out = -A v(inn) for AC. With 1 TH in the loop and inn held by
* 1 F, ngspice lost the operating point near the top of the range, and its
* transient fallback returned a railed output.
xdut vdd 0 ibias enable low_power inp inn out buffer
cl out 0 {cload}
vinject inn out dc 0 ac 1

* Every node gets 10 GOhm to ground, because ngspice otherwise falls back on
* a transient operating point at some levels and corners, and that fails
* now and then. It lowers the gain by about 0.2 dB.
.option rshunt=1e10

.control
set num_threads=1
save v(out) v(inn)
let step = 0
let gain_least = 1000
let level_least = 0
while step le levels
  let level = 0.2 + 0.01 * step
  alter vin dc = level
  ac lin 1 1 1
  let gain_here = db(v(out) / v(inn))
  if gain_here lt gain_least
    let gain_least = gain_here
    let level_least = level
  end
  destroy ac1
  let step = step + 1
end
let gain_db = gain_least
let gain_least_at_v = level_least
print gain_db gain_least_at_v
.endc
.end
