# Rows of the datasheet plots: the buffer rows and the fifth step's

include = "tests/cases/buffer_rows.toml"

[[spec]]
name = "psrr_100k"
about = "Supply rejection at 100 kHz, ripple on the vdd pin, input VDD/2, 4 pF"
figure = "psrr.psrr_100k_db"
min = 40
unit = "dB"
at = {low_power = [0, 1]}

[[spec]]
name = "psrr_1m"
about = "Supply rejection at 1 MHz, ripple on the vdd pin, input VDD/2, 4 pF"
figure = "psrr.psrr_1m_db"
min = 26
unit = "dB"
at = {low_power = [0, 1]}

[[spec]]
name = "fullstep_fast"
about = "Fast-mode settling of the 0.2 V to VDD - 0.2 V step and back, 4 pF, 1 mV"
figure = "fullstep.settle_ns"
max = 400
unit = "ns"
at = {low_power = 0}

[[spec]]
name = "fullstep_low_power"
about = "Low-power-mode settling of the 0.2 V to VDD - 0.2 V step and back, 4 pF, 1 mV"
figure = "fullstep.settle_ns"
max = 2500
unit = "ns"
at = {low_power = 1}

[[spec]]
name = "overdrive_fast"
about = "Fast-mode recovery to 1 mV after the input sat 0.3 V beyond a rail for 2 us"
figure = "overdrive.recovery_ns"
max = 400
unit = "ns"
at = {low_power = 0, side = [-1, 1]}

[[spec]]
name = "overdrive_low_power"
about = "Low-power-mode recovery to 1 mV after the input sat 0.3 V beyond a rail for 2 us"
figure = "overdrive.recovery_ns"
max = 2500
unit = "ns"
at = {low_power = 1, side = [-1, 1]}
