[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.7
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"

[[cell]]
name = "core"
layout = "build/layout/core.mag"

[[spec]]
name = "settle_fast"
about = "Fast-mode settling, 0.6 V to 1.8 V step, 4 pF, 1 mV"
figure = "settle.settle_ns"
max = 400
unit = "ns"
at = {low_power = 0}

[[spec]]
name = "settle_low_power"
about = "Low-power-mode settling, 0.6 V to 1.8 V step, 4 pF, 1 mV"
figure = "settle.settle_ns"
max = 2500
unit = "ns"
at = {low_power = 1}

[[spec]]
name = "phase_margin"
about = "Phase margin, both modes, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD - 0.4 V"
figure = "loop.phase_margin_deg"
min = 55
unit = "deg"
at = {low_power = [0, 1], cload = ["0.5p", "4p"], vin = ["0.4", "{vdd-0.4}"]}

[[spec]]
name = "open_loop_gain"
about = "Open-loop DC gain, least over inputs 0.2 V to VDD - 0.2 V"
figure = "gain.gain_db"
min = 60
unit = "dB"
at = {low_power = [0, 1]}

[[spec]]
name = "follower_error_yield"
about = "Share of 40 mismatch samples whose untrimmed follower error stays within 10 mV over the whole range"
figure = "follow.within"
min = 0.975
samples = 40
statistic = "mean"
at = {low_power = [0, 1]}
corners = ["slow_cold"]

[[spec]]
name = "cmrr_mismatch"
about = "CMRR at 10 Hz in every one of 40 mismatch samples, inputs 0.4 V and VDD - 0.4 V"
figure = "cmrr.cmrr_db"
min = 55
unit = "dB"
samples = 40
at = {low_power = [0, 1], vin = ["0.4", "{vdd-0.4}"]}
corners = ["typical", "slow_hot"]

[[spec]]
name = "model_agreement"
about = "Fast-mode settling time, model against transistors, difference in percent"
figure = "model.settle_error_pct"
max = 20
unit = "%"

[[spec]]
name = "noise"
about = "Input-referred noise density at 100 kHz, fast mode, estimate from .noise"
figure = "noise.density_nv"
max = 40
unit = "nV/rtHz"
stretch = true
at = {low_power = 0, vin = ["0.4", "{vdd-0.4}"]}

[[spec]]
name = "fall_fast"
about = "Fast-mode settling, 1.8 V to 0.6 V step, 4 pF, 1 mV"
figure = "settle.fall_ns"
max = 400
unit = "ns"
at = {low_power = 0}

[[spec]]
name = "fall_low_power"
about = "Low-power-mode settling, 1.8 V to 0.6 V step, 4 pF, 1 mV"
figure = "settle.fall_ns"
max = 2500
unit = "ns"
at = {low_power = 1}

[library]
cells = ["bias", "core", "output_stage"]
schematic = "circuit/{cell}.spice"
