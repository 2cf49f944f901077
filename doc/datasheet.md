# kisel-buffer datasheet

kisel-buffer is a rail-to-rail-input unity-gain buffer, delivered as a hard
macro for IHP SG13G2. It drives the sampling capacitor of a microcontroller's
SAR ADC and follows any input level within its input range. It is built from
the kit's sg13_hv MOS devices, MIM capacitors and rppd resistors only. The
supply, temperature, input range, load and reference current that it is
specified for are listed under Operating conditions.

The buffer has a fast mode and a low-power mode, selected by a static pin. In
low-power mode every bias line carries its fast-mode current divided by the
mode ratio (the `line_ratio` lines below), so the buffer draws less supply
current and settles more slowly. The mode sets how many units of the
reference diode are in use, so every line follows from the one reference.
No switch sits on a signal path. The reference current comes from outside,
into the ibias pin, from a source of its own in every figure of this
datasheet: the supply current and the supply rejection below leave out
whatever path your reference source has from vdd.

## Connecting the buffer

Connect out to the ADC's sampling switch, with the sampling capacitor behind
the switch, and tie inn to out on the buffer's side of that switch. Never take
the feedback from the capacitor. While the ADC holds, the switch is open, so
feedback taken at the capacitor opens the loop, out runs to a rail, and the
next sample misses its settling time. The block diagram in the README shows
the wiring and the reasons for it, and `make hold-at-capacitor` runs the hold
testbench with the feedback taken at the capacitor, where the hold rows fail.

| Pin | Direction | Connection |
|---|---|---|
| vdd | supply | analog supply within the supply range below |
| vss | supply | ground |
| ibias | input | reference current below, driven into the pin by an outside source. It flows through the stacked reference diode to vss |
| enable | input | static, vss or VDD. At VDD the buffer runs. At vss every branch is off and out is left at high impedance |
| low_power | input | static, vss or VDD. VDD selects low-power mode, vss fast mode |
| inp | input | non-inverting input, within the input range below |
| inn | input | inverting input, tied to out ahead of the sampling switch |
| out | output | drives the sampling switch and capacitor, within the load range below |

## Placing the macro

The macro is the cell `buffer` of build/layout/buffer.gds, with its abstract
in build/layout/buffer.lef, both written by `make layout`. The LEF's SIZE
gives its outline, and the `buffer` line of the area table below its area.
Every pin is on Metal4 at the macro's
edge: vdd, vss, ibias, enable, low_power, inn and inp on the left edge, and
out alone on the right edge, so that you can run out to the sampling switch
away from the inputs and the reference. Metal5 and TopMetal1 carry the Miller
capacitor over the output stage and are blocked there, and the LEF covers
all other metal of the macro with obstructions.

## Operating conditions

The buffer is specified over the conditions below, and every figure in this
datasheet is simulated at the locked corners in the second table. Supply and
temperature span those corners, and the other conditions are those of the
testbenches.

<!-- conditions begin: written by tools/datasheet.py -->
| Parameter | Min | Typ | Max | Unit | Set by |
| --- | --- | --- | --- | --- | --- |
| Supply, vdd to vss | 2.7 | 3.3 | 3.6 | V | the locked corners |
| Temperature | −40 | 27 | 85 | °C | the locked corners |
| Input level, inp | 0.2 | | VDD − 0.2 | V | the follower sweep |
| Load on out | 0.5 | 4 | 4 | pF | the loads of `phase_margin`, the sampling capacitor of the settling testbench |
| Reference current into ibias | | 5 | | uA | the testbenches' reference source |

| Corner | Process | VDD (V) | Temperature (°C) | Resistors | Capacitors |
| --- | --- | --- | --- | --- | --- |
| typical | tt | 3.3 | 27 | typical | typical |
| slow_cold | ss | 2.7 | −40 | wcs | wcs |
| slow_hot | ss | 2.7 | 85 | wcs | wcs |
| fast_cold | ff | 3.6 | −40 | bcs | bcs |
<!-- conditions end -->

## Electrical characteristics

Every figure comes from the `signoff run` named in the Run column. Min and
Max are the least and the largest value over the locked corners and, for
the mismatch rows, over every sample. Typ is the value at the typical corner.
Where that corner has several values (input levels, loads or mismatch
samples), Typ is the one nearest the row's limit. A row that runs in both
modes has a line for each mode. The limits and their status are in the
README's results table, under the same row names.

The Source column says what was simulated:

- whole macro extracted: the drawn macro, extracted flat with the
  capacitance of every device and wire, the wiring between the blocks
  included,
- schematic: device operating points on the schematic netlists, because a
  capacitance-only extraction leaves every DC operating point unchanged,
- model: the Python model, whose parameters come from block simulations at
  the same corner.

The noise figures are estimates from ngspice's .noise analysis, because the
kit's devices make no noise in a transient run.

<!-- characteristics begin: written by tools/datasheet.py -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Follower error (`function_typical`) | fast mode, 0.2 V to VDD − 0.2 V, at typical | 0.1128 | 0.1128 | 0.1128 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Follower error (`function_typical`) | low-power mode, 0.2 V to VDD − 0.2 V, at typical | 0.2952 | 0.2952 | 0.2952 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Follower error (`function`) | fast mode, 0.2 V to VDD − 0.2 V | 0.04038 | 0.1128 | 0.2158 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Follower error (`function`) | low-power mode, 0.2 V to VDD − 0.2 V | 0.08483 | 0.2952 | 0.5386 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Fast-mode settling (`settle_fast`) | fast mode, 0.6 V to 1.8 V step, 4 pF, 1 mV | 145.7 | 179.2 | 219.5 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Low-power-mode settling (`settle_low_power`) | low-power mode, 0.6 V to 1.8 V step, 4 pF, 1 mV | 635.3 | 760.3 | 891.8 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Phase margin (`phase_margin`) | fast mode, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 65.76 | 72.2 | 96.69 | deg | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Phase margin (`phase_margin`) | low-power mode, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 66.82 | 71.74 | 93.4 | deg | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Start-up to 1 mV of the final output (`startup`) | fast mode, after the supply ramp and after enable | 1.807 | 1.955 | 2.123 | us | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Start-up to 1 mV of the final output (`startup`) | low-power mode, after the supply ramp and after enable | 6.242 | 6.595 | 7.499 | us | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Open-loop DC gain (`open_loop_gain`) | fast mode, least over inputs 0.2 V to VDD − 0.2 V | 100.9 | 113.2 | 116.3 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Open-loop DC gain (`open_loop_gain`) | low-power mode, least over inputs 0.2 V to VDD − 0.2 V | 97.86 | 103.7 | 116.4 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR at 10 Hz (`cmrr`) | fast mode, both inputs driven together, inputs 0.4 V and VDD − 0.4 V | 98.13 | 98.13 | 114.1 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR at 10 Hz (`cmrr`) | low-power mode, both inputs driven together, inputs 0.4 V and VDD − 0.4 V | 92.29 | 100.8 | 119.9 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Share of 40 mismatch samples whose untrimmed follower error stays within 10 mV over the whole range (`follower_error_yield`) | fast mode, at slow_cold | 1 | | 1 | | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Share of 40 mismatch samples whose untrimmed follower error stays within 10 mV over the whole range (`follower_error_yield`) | low-power mode, at slow_cold | 1 | | 1 | | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Supply current (`supply_fast`) | fast mode, largest over the input range, at typical | 211.2 | 211.2 | 211.2 | uA | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Supply current (`supply_low_power`) | low-power mode, largest over the input range, at typical | 43.46 | 43.46 | 43.46 | uA | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Fast-mode settling time (`model_agreement`) | model against transistors, difference in percent | 0.1013 | 1.184 | 2.874 | % | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Input-referred noise density at 100 kHz (`noise`) | fast mode, estimate from .noise | 22.44 | 32.07 | 38.43 | nV/rtHz | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Fast-mode settling (`fall_fast`) | fast mode, 1.8 V to 0.6 V step, 4 pF, 1 mV | 166.4 | 166.4 | 218 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Low-power-mode settling (`fall_low_power`) | low-power mode, 1.8 V to 0.6 V step, 4 pF, 1 mV | 832 | 975.8 | 1168 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Largest excursion of any bias line from its value before the edge (`bias_kick`) | fast mode, during both steps | 10.07 | 10.89 | 11.04 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Largest excursion of any bias line from its value before the edge (`bias_kick`) | low-power mode, during both steps | 9.656 | 11.21 | 11.48 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Fast-mode recovery of the sampling capacitor after a hold (`hold_fast`) | fast mode, inn tied ahead of the switch, 1 mV | 127.7 | 153.8 | 186.6 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Low-power-mode recovery of the sampling capacitor after a hold (`hold_low_power`) | low-power mode, inn tied ahead of the switch, 1 mV | 493.5 | 561.8 | 639.6 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Pole of the NMOS mirror's diode side (`mirror_pole`) | fast mode, at least twice the largest loop crossover (23.2 MHz, fast_cold, 0.5 pF) | 60.02 | 66.42 | 74.05 | MHz | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR at 10 Hz in every one of 40 mismatch samples (`cmrr_mismatch`) | fast mode, inputs 0.4 V and VDD − 0.4 V, at typical and slow_hot | 74.08 | 74.08 | 134.4 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR at 10 Hz in every one of 40 mismatch samples (`cmrr_mismatch`) | low-power mode, inputs 0.4 V and VDD − 0.4 V, at typical and slow_hot | 76.65 | 78.47 | 128.5 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Output against the input at the end of each start-up (`startup_follows`) | fast mode, input moved while disabled | 0.039 | 0.1096 | 0.2127 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Output against the input at the end of each start-up (`startup_follows`) | low-power mode, input moved while disabled | 0.0845 | 0.2925 | 0.5353 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-25 |
| PMOS tail saturation margin at the handover centre (`tail_p_saturation`) | fast mode | 540 | 1362 | 1723 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| PMOS tail saturation margin at the handover centre (`tail_p_saturation`) | low-power mode | 738.4 | 1587 | 1913 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| NMOS tail saturation margin at the handover centre (`tail_n_saturation`) | fast mode | 191.9 | 209.9 | 247.2 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| NMOS tail saturation margin at the handover centre (`tail_n_saturation`) | low-power mode | 213.8 | 230.7 | 269.4 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| NMOS pair's share of the tail at 0.4 V (`tail_n_off_share`) | fast mode | 1.044e−05 | 0.001191 | 0.002057 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| NMOS pair's share of the tail at 0.4 V (`tail_n_off_share`) | low-power mode | 5.19e−05 | 0.002166 | 0.002632 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| PMOS pair's share of the tail at VDD − 0.4 V (`tail_p_off_share`) | fast mode | 1.895e−10 | 2.185e−08 | 7.201e−07 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| PMOS pair's share of the tail at VDD − 0.4 V (`tail_p_off_share`) | low-power mode | 9.076e−10 | 3.207e−07 | 6.347e−06 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Input gm of both pairs (`input_gm_flatness`) | fast mode, least against largest, 0.2 V to VDD − 0.2 V | 0.7756 | 0.779 | 0.7913 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Input gm of both pairs (`input_gm_flatness`) | low-power mode, least against largest, 0.2 V to VDD − 0.2 V | 0.7989 | 0.7989 | 0.8495 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Worst error of a bias generator's current against its nominal (`generator_current`) | fast mode | 0.6707 | 0.6865 | 0.8857 | % | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Worst error of a bias generator's current against its nominal (`generator_current`) | low-power mode | 0.6707 | 0.6865 | 0.8857 | % | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Fast-mode against low-power-mode current of each bias line (`line_ratio`) | fast mode, the ratio furthest from 5 | 4.989 | 5.01 | 5.022 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Fast-mode against low-power-mode current of each bias line (`line_ratio`) | low-power mode, the ratio furthest from 5 | 4.989 | 5.01 | 5.022 | | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Least current of the output-side summing cascodes (`output_cascode_current`) | fast mode, from 50 mV of the final output to the next edge, in bias units | 2.447 | 2.596 | 2.767 | units | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Least current of the output-side summing cascodes (`output_cascode_current`) | low-power mode, from 50 mV of the final output to the next edge, in bias units | 1.757 | 2.06 | 2.286 | units | schematic | `signoff run signoff/devices.toml`, 2026-12-25 |
| Settling, rising step (`model_settle_ns`) | fast mode, 0.6 V to 1.8 V, 4 pF, 1 mV | 141.5 | 177.1 | 219.7 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, falling step (`model_fall_ns`) | fast mode, 1.8 V to 0.6 V, 4 pF, 1 mV | 164.9 | 197.7 | 237 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, rising step (`model_settle_lp_ns`) | low-power mode, 0.6 V to 1.8 V, 4 pF, 1 mV | 627 | 753.3 | 887.9 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, falling step (`model_fall_lp_ns`) | low-power mode, 1.8 V to 0.6 V, 4 pF, 1 mV | 784 | 906.3 | 1027 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, rising step, transistors in the model bench (`tran_settle_ns`) | fast mode, 0.6 V to 1.8 V, 4 pF, 1 mV | 145.7 | 179.2 | 219.5 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, falling step, transistors in the model bench (`tran_fall_ns`) | fast mode, 1.8 V to 0.6 V, 4 pF, 1 mV | 166.4 | 166.4 | 218 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, model against transistors (`settle_error_pct`) | fast mode, rising step | 0.1013 | 1.184 | 2.874 | % | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Settling, model against transistors (`fall_error_pct`) | fast mode, falling step | 3.189 | 18.83 | 18.83 | % | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Slew rate, tail current into Cc (`model_slew_vus`) | fast mode | 7.888 | 8.681 | 9.652 | V/us | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Slew rate, tail current into Cc (`model_slew_lp_vus`) | low-power mode | 1.579 | 1.738 | 1.933 | V/us | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Loop crossover, largest (`model_crossover_mhz`) | fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 8.163 | 9.885 | 12.39 | MHz | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Loop crossover (`model_crossover_lp_mhz`) | low-power mode, 4 pF, input at VDD/2 | 2.358 | 3.101 | 4.164 | MHz | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Phase margin, least (`model_phase_margin_deg`) | fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 66.48 | 72.63 | 79.91 | deg | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Phase margin (`model_phase_margin_lp_deg`) | low-power mode, 4 pF, input at VDD/2 | 70.46 | 74.35 | 81.71 | deg | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Open-loop DC gain, least (`model_gain_db`) | fast mode, inputs 0.2 V to VDD − 0.2 V | 116.6 | 120.3 | 125 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Open-loop DC gain, least (`model_gain_lp_db`) | low-power mode, inputs 0.2 V to VDD − 0.2 V | 122.4 | 124.6 | 126.1 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Random offset, sigma (`model_offset_sigma_p_mv`) | fast mode, PMOS pair alone conducting | 1.445 | 1.499 | 1.523 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Random offset, sigma (`model_offset_sigma_n_mv`) | fast mode, NMOS pair alone conducting | 1.497 | 1.499 | 1.518 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Random offset, sigma (`model_offset_sigma_p_lp_mv`) | low-power mode, PMOS pair alone conducting | 1.643 | 1.769 | 1.84 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Random offset, sigma (`model_offset_sigma_n_lp_mv`) | low-power mode, NMOS pair alone conducting | 1.585 | 1.597 | 1.606 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Input-referred noise density, largest (`model_noise_nv`) | fast mode, 100 kHz, inputs 0.4 V, VDD/2, VDD − 0.4 V | 25.18 | 32.07 | 38.42 | nV/rtHz | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Follower error yield, within 10 mV (`model_yield_follow`) | fast mode, 0.2 V to VDD − 0.2 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| Follower error yield, within 10 mV (`model_yield_follow_lp`) | low-power mode, 0.2 V to VDD − 0.2 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_low`) | fast mode, input 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_high`) | fast mode, input VDD − 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_low_lp`) | low-power mode, input 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_high_lp`) | low-power mode, input VDD − 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_low_db`) | fast mode, input 0.4 V | 75.04 | 75.04 | 104.4 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_high_db`) | fast mode, input VDD − 0.4 V | 82.81 | 85.76 | 85.76 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_low_lp_db`) | low-power mode, input 0.4 V | 76.32 | 81.39 | 100.1 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_high_lp_db`) | low-power mode, input VDD − 0.4 V | 77.78 | 80.28 | 80.36 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-25 |
<!-- characteristics end -->

## The model and how far it agrees

The Python model (model/buffer.py) states the buffer as two stages. The first
stage's transconductance is the sum of the two pairs' device gm across the
handover, and its output resistance is that of the two cascode branches. The
second stage is the PMOS driver against the sink. The model slews at the
current that the core gives when fully steered, less what the moving tails
take, and adds the current that the input edge couples through the pairs.
It then settles through the Miller capacitor, which returns out's current
to stage1 through the output-side NMOS cascode. The return node's
conductance and capacitance and the cascode's transfer into stage1 come from
a test current on the held core, and so does the share of the input current
that enters at the return. The roll-off of the first stage seen from inn and
the doublet that out sees through the sink's gate line complete the loop. Offset is referred from each matched device's
gm and current to the input, with the kit's Pelgrom coefficients, and the
yields come from 100000 fixed-seed samples of every matched device. Noise is
the core's own .noise density with the output stage's referred through Cc.

Every parameter comes from block simulations that the model bench runs at
the same corner on the same netlists as the other testbenches: the core
between its bias block and output stage (swept, then held at five input
levels, then through both steps), the output stage with its output held at
the same levels, and the bias block alone. The bench also runs the whole
buffer's settle transient, so the first table compares the model with the
transistors of its own run. Phase margin, noise and gain on the transistor
side come from the loop, noise and gain testbenches at the same corner (fast
mode, 4 pF, least margin and largest noise over the input levels).

<!-- agreement begin: written by tools/datasheet.py -->
| Corner | Rising step (ns) | Falling step (ns) | Phase margin (deg) | Noise (nV/rtHz) | Open-loop gain (dB) |
| --- | --- | --- | --- | --- | --- |
| typical | 177.1 against 179.2, 1.184 % | 197.7 against 166.4, 18.83 % | 72.63 against 72.2 | 32.07 against 32.07 | 120.3 against 113.2 |
| slow_cold | 217 against 214.6, 1.146 % | 219.3 against 205.2, 6.868 % | 79.91 against 79.25 | 26.14 against 26.14 | 125 against 116.3 |
| slow_hot | 219.7 against 219.5, 0.1013 % | 237 against 218, 8.724 % | 77.3 against 76.91 | 38.42 against 38.43 | 116.6 against 115.6 |
| fast_cold | 141.5 against 145.7, 2.874 % | 164.9 against 170.4, 3.189 % | 66.48 against 65.76 | 25.18 against 25.18 | 122.5 against 100.9 |

| Corner | Mode | Figure | Model, 100000 samples | Transistors, 40 samples |
| --- | --- | --- | --- | --- |
| slow_cold | fast mode | follower error yield, within 10 mV | 1 | 1 |
| typical | fast mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 75.04 dB | 1, 74.08 dB |
| typical | fast mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 85.76 dB | 1, 82.5 dB |
| slow_hot | fast mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 77.97 dB | 1, 76.94 dB |
| slow_hot | fast mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 84.42 dB | 1, 81.25 dB |
| slow_cold | low-power mode | follower error yield, within 10 mV | 1 | 1 |
| typical | low-power mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 81.39 dB | 1, 81.01 dB |
| typical | low-power mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 80.28 dB | 1, 78.47 dB |
| slow_hot | low-power mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 90.84 dB | 1, 90.69 dB |
| slow_hot | low-power mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 78.49 dB | 1, 76.65 dB |
<!-- agreement end -->

The rising step, which the row model_agreement judges, agrees within the
row's 20 % at every corner, and the model reads 13 % to 14 % slow. The phase
margin agrees within about 1°. The model's gain margin reads 5 dB to 12 dB
below the loop testbench's, because its first-stage roll-off of one zero and
two poles, fitted up to five times the crossover, does not follow the notch
that the NMOS mirror puts into Gm between 50 MHz and 200 MHz, where the
phase crosses −180°. Judge the gain margin by the testbench's row. The
falling step agrees less well than the rising one. The
model's open-loop gain comes from the cascode equation of the stage1
resistance and reads above the gain testbench at every corner. Part of the
difference lies in the equation: at fast_cold the core's own sweep in the
model bench, which parameters.json records as block_gain_db, lies much
closer to the testbench. The rest lies between that sweep and the testbench
and was not traced. It was left as it is, because the gain row has a wide
margin.

The model refers offset to the input in small signal, from the same
matched devices that the mismatch runs draw, so its yields estimate the
tails that 40 samples cannot reach. Every sample passes in both, so the
yields agree only in that. The CMRR that 97.5 % of the model's samples
exceed is the figure that the least of 40 samples should land near, and it
lies a few dB above the transistors' least at every level, mode and corner
in the table.

## Area

The macro and each of its three blocks are drawn, so every area below is
measured on the layout by signoff's LVS check. You find the macro's area in
the run of signoff/macro.toml, and each block's in the run of its own
configuration. The macro's area also covers the wiring between the blocks,
so it exceeds the sum of the three.

<!-- area begin: written by tools/datasheet.py -->
| Block | Area (um²) | Figure | Run |
| --- | --- | --- | --- |
| buffer, the whole macro | 28752 | buffer.area_um2 | `signoff run signoff/macro.toml`, 2026-12-25 |
| core | 5598 | core.area_um2 | `signoff run signoff/core.toml`, 2026-12-25 |
| bias | 13871 | bias.area_um2 | `signoff run signoff/bias.toml`, 2026-12-25 |
| output_stage | 5816 | output_stage.area_um2 | `signoff run signoff/output_stage.toml`, 2026-12-25 |
<!-- area end -->

## Plots

### Settling

![Settling error](settling_error.png)

Each panel shows how far out lies from its final value after the rising and
the falling step of the settle testbench, against the settling band, in one
mode. The corner is the one at which a settling row lies nearest its limit,
and the dotted lines mark where each step enters the band for good.

### Loop gain

![Loop gain](loop_gain.png)

The follower's loop gain is measured by Tian's two injections with every load
in place, at the corner, load, mode and input level of the least phase
margin. The dotted line marks the crossover, and the dashed line the phase at
which the phase margin would meet its limit.

### Gain and offset

![Gain and offset](gain_offset.png)

Open-loop DC gain and offset against the input level at the typical corner in
fast mode. The transistor curves come from the gain and follow testbenches,
without mismatch. The model's gain and systematic offset are drawn beside
them, with the band of its random offset.

### CMRR with mismatch

![CMRR of every mismatch sample](cmrr_samples.png)

CMRR of every mismatch sample of the `cmrr_mismatch` row, at both input
levels, in both modes and at both of its corners, against the limit.

### Noise

![Input-referred noise](noise.png)

Input-referred noise density of the follower in fast mode, at the typical
corner and at the corner and input level of the largest density in the noise
row. The marker is the stretch limit at the frequency where the row is
judged.

### Supply rejection

![Supply rejection](supply_rejection.png)

Rejection of a ripple on the vdd pin at out, with the input at VDD/2 and
4 pF on out, in both modes, at the typical corner and at the corner where a
supply-rejection row lies nearest its limit. The markers are the limits at
100 kHz and 1 MHz. The reference current comes from its own source, so a
reference that you derive from vdd adds its own path. The curves come from
the psrr testbench of the `signoff run signoff/buffer.toml` in the table
above, on the whole extracted macro.

### Full-range step

![Full-range step](full_step.png)

The input steps from 0.2 V to VDD − 0.2 V and back through 1 kOhm into
4 pF, in both modes, at the corner where a full-range row lies nearest its
limit. The output slews at the tail current into Cc. The waveforms come
from the fullstep testbench of the same run, on the whole extracted macro.

### Overdrive recovery

![Overdrive recovery](overdrive.png)

The input is driven 0.3 V beyond each rail through 1 kOhm for 2 us, then
returned to VDD/2, at the corner where an overdrive row lies nearest its
limit. The waveforms come from the overdrive testbench of the same run, on
the whole extracted macro. The output stays on the overdriven side with no
phase reversal and recovers within the overdrive rows' limits. The netlist holds no
ESD devices, so the figures are the circuit's own behaviour. Your pad's
clamps will limit the current into inp, and how far beyond the rail the pin
can go.

### Layout

![Macro layout](buffer_layout.png)

The bias block lies at the bottom, and the core (left) and the output stage
(right) lie above the routing channel, upside down, so that every port of
the three blocks faces the channel. The Miller capacitor sits over the sink,
in the output stage's upper part. The picture shows the layers up to
Metal4 and the MIM, and the README describes how each block is drawn.

## Logic

The buffer contains no synthesised logic. enable and low_power are decoded by
transistor inverters inside the bias block, so there is no reset test and no
digital flow.

## Regenerating this datasheet

`make datasheet` writes the tables between the marker comments and every
plot from the last `signoff run` of signoff/buffer.toml and
signoff/devices.toml, the reports of signoff/macro.toml and of each block's
own configuration for the areas, and the
model's figures and curves (build/signoff/buffer/spec/model/CORNER/). It
fails when a run, a model file or a column is missing or garbled, instead of
leaving a blank. `python3 -m tools.datasheet --check` reads every input and
writes nothing, and `--block` writes one part alone.
