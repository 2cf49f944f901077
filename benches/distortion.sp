* Distortion of a full-scale sine, 4 pF
.include circuit/buffer.spice
.param low_power=0 cload=4p fin=10k halve_step=0
.param amplitude={vdd/2 - 0.2}
.param points=1000

* In low-power mode the switch copy of the vswitch generator is off and its
* drain is held by leakage alone, so the last gmin step fails. A 1 TOhm
* shunt on every node holds that drain and draws a few pA.
.option rshunt=1e12

.csparam fin={fin}
.csparam halve_step={halve_step}
.csparam points={points}
.option method=gear

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* coherent sine from 0.2 V to VDD - 0.2 V through 1 kOhm, starting at VDD/2
vin src 0 dc {vdd/2} sin({vdd/2} {amplitude} {fin})
rin src inp 1k

xdut vdd 0 ibias enable low_power inp out out buffer
cl out 0 {cload}

.control
set num_threads=1
save v(src) v(out)
let period = 1 / fin
let t_end = 3 * period
let half_points = 2 * points

foreach per_period $&points $&half_points
  * One period settles the loop, and the next two are measured. The step
  * is also the largest time step, so linearize only resamples.
  let t_step = period / $per_period
  echo tran with $per_period points a period
  tran $&t_step $&t_end 0 $&t_step
  linearize v(src) v(out)

  * cut two whole periods from the uniform grid
  let first = $per_period
  let last = 3 * $per_period - 1
  let w = 2 * pi * fin * time[first, last]
  let y_out = v(out)[first, last]
  let y_src = v(src)[first, last]

  * Fourier sums of the fundamental and harmonics 2 to 5
  let amp_out = vector(6)
  let amp_src = vector(6)
  let k = 1
  while k le 5
    let c_out = 2 * mean(y_out * cos(k * w))
    let s_out = 2 * mean(y_out * sin(k * w))
    let c_src = 2 * mean(y_src * cos(k * w))
    let s_src = 2 * mean(y_src * sin(k * w))
    let amp_out[k] = sqrt(c_out^2 + s_out^2)
    let amp_src[k] = sqrt(c_src^2 + s_src^2)
    let k = k + 1
  end
  let sum_out = amp_out[2]^2 + amp_out[3]^2 + amp_out[4]^2 + amp_out[5]^2
  let sum_src = amp_src[2]^2 + amp_src[3]^2 + amp_src[4]^2 + amp_src[5]^2
  let thd = 10 * log10(sum_out / amp_out[1]^2)

  * the figures at the bench's step, then the change at half of it
  if $per_period eq points
    let h2_db = db(amp_out[2] / amp_out[1])
    let h3_db = db(amp_out[3] / amp_out[1])
    let h4_db = db(amp_out[4] / amp_out[1])
    let h5_db = db(amp_out[5] / amp_out[1])
    let thd_db = thd
    let floor_db = 10 * log10(sum_src / amp_src[1]^2)
    let fundamental_v = amp_out[1]
    print thd_db floor_db h2_db h3_db h4_db h5_db fundamental_v
    set thd_first = "$&thd"
  else
    let thd_half_step_db = thd
    let step_change_db = abs(thd - ($thd_first))
    print thd_half_step_db step_change_db
  end
  if halve_step eq 0
    break
  end
end
.endc
.end
