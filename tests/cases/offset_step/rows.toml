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

[library]
cells = ["bias", "core", "output_stage", "buffer"]
schematic = "circuit/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[spec]]
name = "offset_step_yield"
about = "Share of 3 mismatch samples whose follower error at VDD - 0.4 V and at 0.4 V differ by at most 2 mV"
figure = "follow.step_within"
min = 0.95
samples = 3
statistic = "mean"
at = {low_power = [0, 1]}
corners = ["typical", "slow_cold"]
