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
| Follower error (`function_typical`) | fast mode, 0.2 V to VDD − 0.2 V, at typical | 0.184 | 0.184 | 0.184 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Follower error (`function_typical`) | low-power mode, 0.2 V to VDD − 0.2 V, at typical | 0.5126 | 0.5126 | 0.5126 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Follower error (`function`) | fast mode, 0.2 V to VDD − 0.2 V | 0.0575 | 0.184 | 0.3008 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Follower error (`function`) | low-power mode, 0.2 V to VDD − 0.2 V | 0.1591 | 0.5126 | 0.8048 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode settling (`settle_fast`) | fast mode, 0.6 V to 1.8 V step, 4 pF, 1 mV | 103.8 | 137.4 | 167.2 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode settling (`settle_low_power`) | low-power mode, 0.6 V to 1.8 V step, 4 pF, 1 mV | 465.9 | 580.8 | 700.4 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Phase margin (`phase_margin`) | fast mode, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 59.86 | 66.58 | 75.01 | deg | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Phase margin (`phase_margin`) | low-power mode, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 63.92 | 70.89 | 80.98 | deg | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Start-up to 1 mV of the final output (`startup`) | fast mode, after the supply ramp and after enable | 1.795 | 2.066 | 2.359 | us | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Start-up to 1 mV of the final output (`startup`) | low-power mode, after the supply ramp and after enable | 5.566 | 5.708 | 6.864 | us | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Open-loop DC gain (`open_loop_gain`) | fast mode, least over inputs 0.2 V to VDD − 0.2 V | 97.95 | 109.1 | 116.1 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Open-loop DC gain (`open_loop_gain`) | low-power mode, least over inputs 0.2 V to VDD − 0.2 V | 95.6 | 100.7 | 115.7 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR at 10 Hz (`cmrr`) | fast mode, both inputs driven together, inputs 0.4 V and VDD − 0.4 V | 92.4 | 92.4 | 109 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR at 10 Hz (`cmrr`) | low-power mode, both inputs driven together, inputs 0.4 V and VDD − 0.4 V | 87.99 | 95.65 | 133.1 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Share of 40 mismatch samples whose untrimmed follower error stays within 10 mV over the whole range (`follower_error_yield`) | fast mode, at slow_cold | 1 | | 1 | | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Share of 40 mismatch samples whose untrimmed follower error stays within 10 mV over the whole range (`follower_error_yield`) | low-power mode, at slow_cold | 1 | | 1 | | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Supply current (`supply_fast`) | fast mode, largest over the input range, at typical | 230.7 | 230.7 | 230.7 | uA | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Supply current (`supply_low_power`) | low-power mode, largest over the input range, at typical | 47.38 | 47.38 | 47.38 | uA | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode settling time (`model_agreement`) | model against transistors, difference in percent | 7.823 | 7.823 | 13.9 | % | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Input-referred noise density at 100 kHz (`noise`) | fast mode, estimate from .noise | 24.77 | 32.8 | 39.42 | nV/rtHz | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Gain margin of the follower loop where its phase first falls through -180 deg (`gain_margin`) | fast mode, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 12.95 | 13.46 | 22.72 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Gain margin of the follower loop where its phase first falls through -180 deg (`gain_margin`) | low-power mode, 0.5 pF and 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 14.55 | 16.36 | 28.24 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Phase margin across the input pairs' handover (`handover_phase_margin`) | fast mode, 0.5 pF and 4 pF, inputs 0.9 V, 1.1 V, 1.3 V and 1.5 V (60 deg is the design target) | 57.85 | 62.86 | 75.98 | deg | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Phase margin across the input pairs' handover (`handover_phase_margin`) | low-power mode, 0.5 pF and 4 pF, inputs 0.9 V, 1.1 V, 1.3 V and 1.5 V (60 deg is the design target) | 68.41 | 73.09 | 80.89 | deg | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Gain margin across the input pairs' handover (`handover_gain_margin`) | fast mode, 0.5 pF and 4 pF, inputs 0.9 V, 1.1 V, 1.3 V and 1.5 V, at the first -180 deg crossing or, without one below 10 GHz, the least distance under 0 dB where the phase is beyond -170 deg (gain_margin_kind) | 12.84 | 13.46 | 28.9 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Gain margin across the input pairs' handover (`handover_gain_margin`) | low-power mode, 0.5 pF and 4 pF, inputs 0.9 V, 1.1 V, 1.3 V and 1.5 V, at the first -180 deg crossing or, without one below 10 GHz, the least distance under 0 dB where the phase is beyond -170 deg (gain_margin_kind) | 14.69 | 16.45 | 29.75 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode settling (`fall_fast`) | fast mode, 1.8 V to 0.6 V step, 4 pF, 1 mV | 140.5 | 154.8 | 154.8 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode settling (`fall_low_power`) | low-power mode, 1.8 V to 0.6 V step, 4 pF, 1 mV | 643.3 | 732.2 | 836 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Largest excursion of any bias line from its value before the edge (`bias_kick`) | fast mode, during both steps | 10.53 | 11.21 | 13.32 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Largest excursion of any bias line from its value before the edge (`bias_kick`) | low-power mode, during both steps | 10.37 | 11.79 | 12.11 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode settling to 0.4 mV (`fine_settle_fast`) | fast mode, 0.6 V to 1.8 V step and back, 4 pF, the slower direction | 143.9 | 161.8 | 177.3 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode settling to 0.4 mV (`fine_settle_low_power`) | low-power mode, 0.6 V to 1.8 V step and back, 4 pF, the slower direction | 700 | 742.5 | 858.2 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Output at the end of each 0.4 mV settling window against its value after a window five times as long (`fine_window_end`) | fast mode, at typical | 0.0006379 | 0.0006379 | 0.0006379 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Output at the end of each 0.4 mV settling window against its value after a window five times as long (`fine_window_end`) | low-power mode, at typical | 4.5e−06 | 4.5e−06 | 4.5e−06 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Change of the 0.4 mV settling times when reltol is halved from 1e-5 (`fine_tolerance`) | fast mode, at typical | 0.131 | 0.131 | 0.131 | % | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Change of the 0.4 mV settling times when reltol is halved from 1e-5 (`fine_tolerance`) | low-power mode, at typical | 0.3758 | 0.3758 | 0.3758 | % | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode recovery of the sampling capacitor after a hold (`hold_fast`) | fast mode, inn tied ahead of the switch, 1 mV | 85.03 | 155 | 155 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode recovery of the sampling capacitor after a hold (`hold_low_power`) | low-power mode, inn tied ahead of the switch, 1 mV | 339.3 | 578 | 588.7 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Pole of the NMOS mirror's diode side (`mirror_pole`) | fast mode, at least twice the largest loop crossover (23.2 MHz, fast_cold, 0.5 pF) | 59.98 | 66.35 | 74.73 | MHz | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR at 10 Hz in every one of 40 mismatch samples (`cmrr_mismatch`) | fast mode, inputs 0.4 V and VDD − 0.4 V, at typical and slow_hot | 77.26 | 77.26 | 138.3 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR at 10 Hz in every one of 40 mismatch samples (`cmrr_mismatch`) | low-power mode, inputs 0.4 V and VDD − 0.4 V, at typical and slow_hot | 80.96 | 83.47 | 131.3 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Share of 40 mismatch samples whose follower error at VDD − 0.4 V and at 0.4 V differ by at most 2 mV (`offset_step_yield`) | fast mode, read from one DC sweep, at typical and slow_cold | 0.925 | 0.925 | 0.925 | | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Share of 40 mismatch samples whose follower error at VDD − 0.4 V and at 0.4 V differ by at most 2 mV (`offset_step_yield`) | low-power mode, read from one DC sweep, at typical and slow_cold | 0.925 | 0.925 | 0.95 | | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Output against the input at the end of each start-up (`startup_follows`) | fast mode, input moved while disabled | 0.0563 | 0.177 | 0.2955 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Output against the input at the end of each start-up (`startup_follows`) | low-power mode, input moved while disabled | 0.1585 | 0.5079 | 0.7998 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode settling (`fullstep_fast`) | fast mode, 0.2 V to VDD − 0.2 V step and back, 4 pF, 1 mV, slower direction | 288.4 | 372.7 | 392 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode settling (`fullstep_low_power`) | low-power mode, 0.2 V to VDD − 0.2 V step and back, 4 pF, 1 mV, slower direction | 1445 | 1862 | 2025 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode wrong-way jump of out after either edge of the full-range step (above its value before the fall (`fullstep_jump_fast`) | fast mode, below it before the rise), 4 pF, no higher than the worst when the row was set (25.9 mV at fast_cold, extracted), with 50 mV as the aim in both modes | 11.34 | 51.66 | 65.9 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode wrong-way jump of out after either edge of the full-range step (above its value before the fall (`fullstep_jump_low_power`) | low-power mode, below it before the rise), 4 pF, no higher than the worst when the row was set (178.1 mV at fast_cold, extracted), with 50 mV as the aim | 147.9 | 189.6 | 194 | mV | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Supply rejection at 100 kHz (`psrr_100k`) | fast mode, ripple on the vdd pin, input VDD/2, 4 pF | 62.88 | 65.1 | 66.45 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Supply rejection at 100 kHz (`psrr_100k`) | low-power mode, ripple on the vdd pin, input VDD/2, 4 pF | 53.19 | 55.11 | 55.94 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Supply rejection at 1 MHz (`psrr_1m`) | fast mode, ripple on the vdd pin, input VDD/2, 4 pF | 42.75 | 43.84 | 45.37 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Supply rejection at 1 MHz (`psrr_1m`) | low-power mode, ripple on the vdd pin, input VDD/2, 4 pF | 35.79 | 37.18 | 38.58 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Fast-mode recovery to 1 mV after 2 us of the input 0.3 V beyond either rail (`overdrive_fast`) | fast mode, 4 pF | 179.8 | 390.7 | 399.9 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Low-power-mode recovery to 1 mV after 2 us of the input 0.3 V beyond either rail (`overdrive_low_power`) | low-power mode, 4 pF | 842.3 | 1803 | 1878 | ns | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Least distance of the output from VDD/2 toward the overdriven rail (`overdrive_side`) | fast mode, last 0.5 us of the overdrive | 1.345 | 1.647 | 1.8 | V | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Least distance of the output from VDD/2 toward the overdriven rail (`overdrive_side`) | low-power mode, last 0.5 us of the overdrive | 1.349 | 1.649 | 1.8 | V | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Harmonics 2 to 5 against the fundamental (`distortion_fast`) | fast mode, 10 kHz sine from 0.2 V to VDD − 0.2 V, 4 pF, nominal netlist, so the dynamic term alone without the offset step of mismatch | −86.51 | −85.88 | −82.04 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Harmonics 2 to 5 against the fundamental (`distortion_low_power`) | low-power mode, 2 kHz sine from 0.2 V to VDD − 0.2 V, 4 pF, nominal netlist, so the dynamic term alone without the offset step of mismatch | −93.89 | −85.23 | −84.36 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Change of the fast-mode distortion at 10 kHz when the time step is halved from 1000 points a period (`distortion_tolerance_fast`) | fast mode, at typical | 0.008035 | 0.008035 | 0.008035 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Change of the low-power distortion at 2 kHz when the time step is halved from 1000 points a period (`distortion_tolerance_low_power`) | low-power mode, at typical | 0.01918 | 0.01918 | 0.01918 | dB | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| PMOS tail saturation margin at the handover centre (`tail_p_saturation`) | fast mode | 540 | 1362 | 1723 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| PMOS tail saturation margin at the handover centre (`tail_p_saturation`) | low-power mode | 738.3 | 1587 | 1913 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| NMOS tail saturation margin at the handover centre (`tail_n_saturation`) | fast mode | 189.3 | 211.7 | 244.2 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| NMOS tail saturation margin at the handover centre (`tail_n_saturation`) | low-power mode | 220.7 | 242.6 | 276.2 | mV | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| NMOS pair's share of the tail at 0.4 V (`tail_n_off_share`) | fast mode | 1.283e−05 | 0.00135 | 0.002233 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| NMOS pair's share of the tail at 0.4 V (`tail_n_off_share`) | low-power mode | 6.359e−05 | 0.002423 | 0.002826 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| PMOS pair's share of the tail at VDD − 0.4 V (`tail_p_off_share`) | fast mode | 3.962e−10 | 1.464e−07 | 2.373e−06 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| PMOS pair's share of the tail at VDD − 0.4 V (`tail_p_off_share`) | low-power mode | 1.851e−09 | 9.191e−07 | 1.468e−05 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Fast mode: input gm of both pairs (`input_gm_flatness_fast`) | fast mode, least against largest, 0.2 V to VDD − 0.2 V (0.9 is the aim) | 0.8655 | 0.9068 | 0.9068 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Low-power mode: input gm of both pairs (`input_gm_flatness_low_power`) | low-power mode, least against largest, 0.2 V to VDD − 0.2 V (0.9 is the aim) | 0.8511 | 0.8538 | 0.9107 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Output-side NMOS cascode under Cc (`cascode_gm_ratio`) | fast mode, its least gm over the input range against the largest input gm | 3.178 | 3.315 | 3.372 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Output-side NMOS cascode under Cc (`cascode_gm_ratio`) | low-power mode, its least gm over the input range against the largest input gm | 3.244 | 3.292 | 3.457 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Worst error of a bias generator's current against its nominal (`generator_current`) | fast mode | 0.6707 | 0.6865 | 0.8857 | % | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Worst error of a bias generator's current against its nominal (`generator_current`) | low-power mode | 0.6707 | 0.6865 | 0.8857 | % | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Fast-mode against low-power-mode current of each bias line (`line_ratio`) | fast mode, the ratio furthest from 5 | 4.989 | 5.01 | 5.022 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Fast-mode against low-power-mode current of each bias line (`line_ratio`) | low-power mode, the ratio furthest from 5 | 4.989 | 5.01 | 5.022 | | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Least current of the output-side summing cascodes (`output_cascode_current`) | fast mode, from 50 mV of the final output to the next edge, in bias units | 3.889 | 4.217 | 4.456 | units | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Least current of the output-side summing cascodes (`output_cascode_current`) | low-power mode, from 50 mV of the final output to the next edge, in bias units | 3.207 | 3.638 | 3.975 | units | schematic | `signoff run signoff/devices.toml`, 2026-12-26 |
| Settling, rising step (`model_settle_ns`) | fast mode, 0.6 V to 1.8 V, 4 pF, 1 mV | 118.2 | 148.2 | 182.5 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, falling step (`model_fall_ns`) | fast mode, 1.8 V to 0.6 V, 4 pF, 1 mV | 142.5 | 165.3 | 191 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, rising step (`model_settle_lp_ns`) | low-power mode, 0.6 V to 1.8 V, 4 pF, 1 mV | 499 | 616.1 | 749.7 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, falling step (`model_fall_lp_ns`) | low-power mode, 1.8 V to 0.6 V, 4 pF, 1 mV | 711.5 | 809.6 | 919.7 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, rising step, transistors in the model bench (`tran_settle_ns`) | fast mode, 0.6 V to 1.8 V, 4 pF, 1 mV | 103.8 | 137.4 | 167.2 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, falling step, transistors in the model bench (`tran_fall_ns`) | fast mode, 1.8 V to 0.6 V, 4 pF, 1 mV | 140.5 | 154.8 | 154.8 | ns | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, model against transistors (`settle_error_pct`) | fast mode, rising step | 7.823 | 7.823 | 13.9 | % | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Settling, model against transistors (`fall_error_pct`) | fast mode, falling step | 1.403 | 6.759 | 27.06 | % | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Slew rate, tail current into Cc (`model_slew_vus`) | fast mode | 9.851 | 10.84 | 12.04 | V/us | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Slew rate, tail current into Cc (`model_slew_lp_vus`) | low-power mode | 1.97 | 2.167 | 2.409 | V/us | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Loop crossover, largest (`model_crossover_mhz`) | fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 9.345 | 11.67 | 15.16 | MHz | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Loop crossover (`model_crossover_lp_mhz`) | low-power mode, 4 pF, input at VDD/2 | 2.937 | 3.792 | 5.04 | MHz | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Phase margin, least (`model_phase_margin_deg`) | fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 64.89 | 69.31 | 72.04 | deg | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Phase margin (`model_phase_margin_lp_deg`) | low-power mode, 4 pF, input at VDD/2 | 70.85 | 74.7 | 78.2 | deg | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Gain margin, least (`model_gain_margin_db`) | fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V | 17.18 | 19.22 | 20.36 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Gain margin (`model_gain_margin_lp_db`) | low-power mode, 4 pF, input at VDD/2 | 18.48 | 18.93 | 19.87 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Open-loop DC gain, least (`model_gain_db`) | fast mode, inputs 0.2 V to VDD − 0.2 V | 113.5 | 117.6 | 120.9 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Open-loop DC gain, least (`model_gain_lp_db`) | low-power mode, inputs 0.2 V to VDD − 0.2 V | 115.7 | 118.3 | 120.7 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Random offset, sigma (`model_offset_sigma_p_mv`) | fast mode, PMOS pair alone conducting | 1.442 | 1.502 | 1.532 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Random offset, sigma (`model_offset_sigma_n_mv`) | fast mode, NMOS pair alone conducting | 1.486 | 1.49 | 1.516 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Random offset, sigma (`model_offset_sigma_p_lp_mv`) | low-power mode, PMOS pair alone conducting | 1.695 | 1.833 | 1.915 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Random offset, sigma (`model_offset_sigma_n_lp_mv`) | low-power mode, NMOS pair alone conducting | 1.616 | 1.636 | 1.653 | mV | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Input-referred noise density, largest (`model_noise_nv`) | fast mode, 100 kHz, inputs 0.4 V, VDD/2, VDD − 0.4 V | 25.66 | 32.8 | 39.41 | nV/rtHz | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Follower error yield, within 10 mV (`model_yield_follow`) | fast mode, 0.2 V to VDD − 0.2 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| Follower error yield, within 10 mV (`model_yield_follow_lp`) | low-power mode, 0.2 V to VDD − 0.2 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_low`) | fast mode, input 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_high`) | fast mode, input VDD − 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_low_lp`) | low-power mode, input 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR yield, at least 55 dB (`model_yield_cmrr_high_lp`) | low-power mode, input VDD − 0.4 V, 100000 samples | 1 | 1 | 1 | | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_low_db`) | fast mode, input 0.4 V | 75.3 | 75.3 | 102.7 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_high_db`) | fast mode, input VDD − 0.4 V | 84.56 | 87.99 | 87.99 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_low_lp_db`) | low-power mode, input 0.4 V | 72.67 | 72.67 | 99.8 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
| CMRR exceeded by 97.5 % of samples (`model_cmrr_high_lp_db`) | low-power mode, input VDD − 0.4 V | 74.49 | 74.49 | 82.47 | dB | model | `signoff run signoff/buffer.toml`, 2026-12-26 |
<!-- characteristics end -->

## Distortion

The buffer's distortion comes from the handover between its input pairs, in
two terms. The dynamic term is the follower's input error, which grows with
the input frequency, turned into current by an input gm that changes along
the swing, so it rises about 20 dB a decade. The static term is the offset
step. Across the handover the follower's offset moves from the PMOS pair's
to the NMOS pair's, and mismatch makes the two differ. A step of height h at
the handover puts about 0.28 h into harmonics 2 to 5 of a full-scale sine
whatever its frequency, so a 1 mV step alone gives about −74 dB.

The rows `distortion_fast` (10 kHz) and `distortion_low_power` (2 kHz) in the
table above are simulated on the nominal netlist, without mismatch, so they
give the dynamic term alone, and so does the sweep below. On a real part the
offset step adds its own term, the same at every frequency, and it dominates
wherever the dynamic term lies below it. The sentence under the mismatch
table gives that range for each mode. Within it, judge the buffer's
distortion by the mismatch samples rather than by the nominal rows.

### Against frequency and over mismatch samples

![Distortion against frequency](distortion.png)

The sine runs from 0.2 V to VDD − 0.2 V through the testbench's 1 kOhm into
4 pF, and the figure is harmonics 2 to 5 against the fundamental.
`make distortion-sweep` simulates it and draws the plot above, and the first
table below lists it. In low-power mode the figure rises steeply above
50 kHz, because the largest slope of a full-scale sine (1.8 V/us at 200 kHz)
nears that mode's slew rate (`model_slew_lp_vus` above).

The second table gives the median and the worst over the fixed-seed mismatch
samples of `make distortion-mismatch`, in fast mode at 10 kHz. Worst sample
is the number of the sample with the highest figure, and the record of that
target lists every sample.

<!-- distortion begin: written by tools/datasheet.py -->
| Frequency (kHz) | Fast mode (dB) | Low-power mode (dB) |
| --- | --- | --- |
| 1 | −96.7 | −85.6 |
| 2 | −94.9 | −85.2 |
| 5 | −91.1 | −83.6 |
| 10 | −85.9 | −80.1 |
| 20 | −80.1 | −74.5 |
| 50 | −72.2 | −63.4 |
| 100 | −66 | −51.1 |
| 200 | −59.3 | −23 |

Nominal netlist at typical, simulated on the whole extracted macro by `make distortion-sweep` on 2026-12-26.

| Corner | Samples | Median (dB) | Worst (dB) | Worst sample | Source | Run |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 40 | −74.3 | −66.8 | 20 | whole extracted macro | `make distortion-mismatch`, 2026-12-26 |
| slow_hot | 40 | −73.9 | −66.4 | 20 | whole extracted macro | `make distortion-mismatch`, 2026-12-26 |

At typical the median over the mismatch samples (−74.3 dB) lies above the nominal figure up to 20 kHz in fast mode and up to 20 kHz in low-power mode.
<!-- distortion end -->

### Offset step

The offset step is the follower error at VDD − 0.4 V minus that at 0.4 V,
read from the follow testbench's DC sweep on each mismatch sample of the
`offset_step_yield` row. The table gives its spread over the samples, at
each corner and mode of that row, and the row's own figure, the share of
samples whose step lies within the row's bound.

<!-- offset_step begin: written by tools/datasheet.py -->
| Corner | Mode | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Largest (mV) | `offset_step_yield` | Source | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | fast mode | 40 | −0.03909 | 1.125 | −2.389 | 2.063 | 0.925 | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| typical | low-power mode | 40 | −0.2662 | 1.169 | −2.419 | 2.129 | 0.925 | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| slow_cold | fast mode | 40 | 0.02999 | 1.133 | −2.374 | 2.342 | 0.925 | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
| slow_cold | low-power mode | 40 | −0.05782 | 1.14 | −2.275 | 2.255 | 0.95 | whole macro extracted | `signoff run signoff/buffer.toml`, 2026-12-26 |
<!-- offset_step end -->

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
| typical | 148.2 against 137.4, 7.823 % | 165.3 against 154.8, 6.759 % | 69.31 against 66.58 | 32.8 against 32.8 | 117.6 against 109.1 |
| slow_cold | 172.4 against 157.2, 9.693 % | 170.8 against 153.5, 11.32 % | 69.88 against 67.18 | 26.61 against 26.61 | 120.9 against 116.1 |
| slow_hot | 182.5 against 167.2, 9.11 % | 191 against 150.3, 27.06 % | 72.04 against 70.26 | 39.41 against 39.42 | 113.5 against 111.8 |
| fast_cold | 118.2 against 103.8, 13.9 % | 142.5 against 140.5, 1.403 % | 64.89 against 59.86 | 25.66 against 25.66 | 119.8 against 97.95 |

| Corner | Mode | Figure | Model, 100000 samples | Transistors, 40 samples |
| --- | --- | --- | --- | --- |
| slow_cold | fast mode | follower error yield, within 10 mV | 1 | 1 |
| typical | fast mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 75.3 dB | 1, 77.26 dB |
| typical | fast mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 87.99 dB | 1, 87.97 dB |
| slow_hot | fast mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 78.36 dB | 1, 80.24 dB |
| slow_hot | fast mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 86.07 dB | 1, 86.68 dB |
| slow_cold | low-power mode | follower error yield, within 10 mV | 1 | 1 |
| typical | low-power mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 72.67 dB | 1, 83.47 dB |
| typical | low-power mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 74.49 dB | 1, 83.59 dB |
| slow_hot | low-power mode | CMRR at 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 93.01 dB | 1, 93.85 dB |
| slow_hot | low-power mode | CMRR at VDD − 0.4 V: yield at 55 dB, and the least (transistors) against the level that 97.5 % exceed (model) | 1, 79.86 dB | 1, 80.96 dB |
<!-- agreement end -->

The rising step, which the row model_agreement judges, agrees within the
row's limit at every corner, and the model reads 8 % to 14 % slower than
the transistors. Its roll-off is fitted only up to an octave below the notch
that the inn-side gm shows in the NMOS pair's range, because a fit through
the notch made the model ring at fast_cold. Its step puts the whole
first-stage current into stage1 and slews at the tail current over Cc,
while part of that current enters at the Miller return and the transistors
slew a little faster. The agreement table above gives the figures. The
falling step agrees less well than the rising one. The phase margin agrees
closely. The model's least gain margin reads a few dB above the loop
testbench's least at every corner, and below the testbench where the NMOS
pair conducts, because its first-stage roll-off of one zero and two poles,
fitted up to five times the crossover, does not follow the notch that the
NMOS mirror puts into Gm between 50 MHz and 200 MHz, where the phase
crosses −180°. Judge the gain margin by the testbench's row.

The model's open-loop gain comes from the cascode equation of the stage1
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
| buffer, the whole macro | 29931 | buffer.area_um2 | `signoff run signoff/macro.toml`, 2026-12-26 |
| core | 6262 | core.area_um2 | `signoff run signoff/core.toml`, 2026-12-26 |
| bias | 13871 | bias.area_um2 | `signoff run signoff/bias.toml`, 2026-12-26 |
| output_stage | 5699 | output_stage.area_um2 | `signoff run signoff/output_stage.toml`, 2026-12-26 |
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
own configuration for the areas, the
model's figures and curves (build/signoff/buffer/spec/model/CORNER/), and
the distortion records that `make distortion-sweep` and
`make distortion-mismatch` write. The offset step comes from the follow
testbench's mismatch runs in the same `signoff run` of signoff/buffer.toml.
The plot of distortion against frequency is drawn by `make distortion-sweep`
alone. `make datasheet` fails when a run, a model file, a record, a sample or
a column is missing or garbled, instead of leaving a blank. `python3 -m tools.datasheet --check` reads every input and
writes nothing, and `--block` writes one part alone.
