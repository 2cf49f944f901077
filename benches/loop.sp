* Follower loop gain by Tian's two injections
.include circuit/buffer.spice
.param low_power=0 cload=4p vin={vdd/2}

* On the schematic at fast_cold, fast mode, 0.5 pF and VDD - 0.4 V, gmin and
* source stepping fail and the transient fallback stops on a time step too
* small. A 1 TOhm shunt on every node lets the operating point converge and
* draws at most 3.6 pA.
.option rshunt=1e12

* supplies, reference and mode
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vlp low_power 0 {low_power*vdd}
ib 0 ibias 5u

* input through its source resistance
vin src 0 {vin}
rin src inp 1k

* The loop is broken between out and inn. The load stays on out and the
* input wiring on inn, so both sides keep their loads.
xdut vdd 0 ibias enable low_power inp inn out buffer
cl out 0 {cload}
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
save v(out) i(vprobe)
ac dec 50 1k 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 10g

* return ratio from the two injections
let i_v = ac1.i(vprobe)
let v_v = ac1.v(out)
let i_i = ac2.i(vprobe)
let v_i = ac2.v(out)
let tian = 2 * (i_v * v_i - v_v * i_i) + v_v + i_i
let loop_gain = -1 / (1 - 1 / tian)
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
settype decibel loop_db
settype notype loop_deg
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg when loop_db=0 fall=1
let crossover_mhz = crossover / 1e6
let phase_margin_deg = 180 + phase_at_crossover
meas ac dc_loop_db find loop_db at=1e3

* Gain margin where the phase first falls through -180 deg (kind 1). Where
* it never does below 10 GHz, take the least distance of the loop gain under
* 0 dB wherever the phase lies beyond -170 deg (kind 2), and where it never
* reaches -170 deg, within 10 deg of its least value (kind 3). The crossing's
* measure would fail and void the run, so it runs only where a crossing exists.
let least_phase_deg = vecmin(loop_deg)
if least_phase_deg le -180
  meas ac phase_crossover when loop_deg=-180 fall=1
  meas ac loop_db_at_phase_crossover find loop_db at=phase_crossover
  let phase_crossover_mhz = phase_crossover / 1e6
  let gain_margin_db = -loop_db_at_phase_crossover
  let gain_margin_kind = 1
  print phase_crossover_mhz
else
  let threshold_deg = -170
  let gain_margin_kind = 2
  if least_phase_deg gt -170
    let threshold_deg = least_phase_deg + 10
    let gain_margin_kind = 3
  end
  let beyond = loop_deg le threshold_deg
  let masked_db = loop_db * beyond - 1000 * (1 - beyond)
  let gain_margin_db = -vecmax(masked_db)
end
print crossover_mhz phase_margin_deg gain_margin_db gain_margin_kind least_phase_deg

* loop gain curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_db loop_deg
.endc
.end
