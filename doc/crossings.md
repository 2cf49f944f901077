# Crossings

The buffer was simulated once at each crossing of the specification's ranges that the locked corners leave out, in both modes, with the follow, loop, settle, settle_fine, fullstep, psrr, overdrive, gain, cmrr, devices and cascode benches. The figures below are from these netlists: schematic, whole macro extracted. The Netlist column says which one each row's figures come from.

These figures come from `make crossings` on 2026-12-26 at commit 6324d89. For each crossing it runs `signoff sim crossings/crossings.toml follow loop settle settle_fine fullstep psrr overdrive gain cmrr --corner CROSSING --samples 0` and `signoff sim crossings/devices.toml devices cascode --corner CROSSING --schematic --samples 0`, so no mismatch sample is taken. You can repeat the run with `make crossings`, which rewrites this file.

| Crossing | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| fast_hot_wcs | ff | 2.7 | 85 | wcs |
| fast_hot_bcs | ff | 2.7 | 85 | bcs |
| slow_cold_high | ss | 3.6 | -40 | bcs |
| typical_wcs | tt | 3.3 | 27 | wcs |
| typical_bcs | tt | 3.3 | 27 | bcs |
| sf_cold | sf | 2.7 | -40 | typical |
| sf_hot | sf | 2.7 | 85 | typical |
| fs_cold | fs | 2.7 | -40 | typical |
| fs_hot | fs | 2.7 | 85 | typical |

## Figures

Each cell holds the worst figure of the row at that crossing, over both modes and every input level and load that the row names. A figure marked miss is outside the row's limit.

| Row | Limit | Netlist | fast_hot_wcs | fast_hot_bcs | slow_cold_high | typical_wcs | typical_bcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | ≤ 10 mV | whole macro extracted | 0.3419 | 0.3419 | 0.5969 | 0.5126 | 0.5126 | 0.1718 | 0.3072 | 0.1792 | 0.3199 |
| function | ≤ 10 mV | whole macro extracted | 0.3419 | 0.3419 | 0.5969 | 0.5126 | 0.5126 | 0.1718 | 0.3072 | 0.1792 | 0.3199 |
| settle_fast | ≤ 400 ns | whole macro extracted | 157.8 | 131.6 | 113.7 | 156.4 | 110.9 | 135.1 | 146.6 | 130.4 | 142.6 |
| settle_low_power | ≤ 2500 ns | whole macro extracted | 655.3 | 493.4 | 505.6 | 659.8 | 503.4 | 575.7 | 602.6 | 563.7 | 589.2 |
| phase_margin | ≥ 55 deg | whole macro extracted | 70.2 | 64.63 | 62.45 | 69.79 | 62.78 | 66.17 | 68.31 | 66.63 | 68.73 |
| open_loop_gain | ≥ 60 dB | whole macro extracted | 99.71 | 99.71 | 97.8 | 100.7 | 100.7 | 115.4 | 104.5 | 115.5 | 110.8 |
| cmrr | ≥ 55 dB | whole macro extracted | 86.29 | 86.28 | 102.1 | 92.4 | 92.4 | 105.5 | 87.14 | 102.4 | 92.11 |
| gain_margin | ≥ 10 dB | whole macro extracted | 13.91 | 14.33 | 13.33 | 13.18 | 13.78 | 13.31 | 14.47 | 12.95 | 14.04 |
| handover_phase_margin | ≥ 55 deg | whole macro extracted | 65.89 | 61.46 | 59.54 | 65.31 | 60.27 | 62.24 | 63.26 | 62.43 | 64.14 |
| handover_gain_margin | ≥ 10 dB | whole macro extracted | 13.72 | 14.3 | 13.3 | 13.19 | 13.77 | 12.94 | 14.11 | 12.84 | 13.87 |
| fall_fast | ≤ 400 ns | whole macro extracted | 169 | 155.1 | 135.4 | 159 | 144.8 | 147.4 | 161.1 | 149.7 | 163 |
| fall_low_power | ≤ 2500 ns | whole macro extracted | 860.1 | 719.8 | 615.7 | 799.4 | 663.2 | 681.5 | 770.7 | 693 | 783.7 |
| bias_kick | ≤ 20 mV | whole macro extracted | 12.29 | 13.3 | 11.16 | 11.39 | 12.3 | 10.74 | 13.57 | 10.74 | 12.68 |
| fine_settle_fast | ≤ 400 ns | whole macro extracted | 183.4 | 159.8 | 139.3 | 171.9 | 149 | 152.3 | 169.2 | 154.6 | 171.9 |
| fine_settle_low_power | ≤ 2500 ns | whole macro extracted | 882.1 | 725.8 | 669.4 | 816 | 667.5 | 685.1 | 785.8 | 696.4 | 800.8 |
| fine_window_end | ≤ 0.05 mV | whole macro extracted | 0.0007495 | 0.0006243 | 0.0005357 | 0.000687 | 0.0005823 | 0.000573 | 0.0007845 | 0.0005114 | 0.0006934 |
| fine_tolerance | ≤ 2 % | whole macro extracted | 0.553 | 0.4637 | 0.7681 | 0.5444 | 0.5436 | 0.4893 | 0.5116 | 0.779 | 0.5084 |
| fullstep_fast | ≤ 400 ns | whole macro extracted | 314.4 | 277.6 | 374.2 | 394.4 | 347.3 | 275.5 | 294 | 275.2 | 293.1 |
| fullstep_low_power | ≤ 2500 ns | whole macro extracted | 1615 | 1359 | 1930 | 2011 | 1771 | 1353 | 1467 | 1349 | 1464 |
| fullstep_jump_fast | ≤ 26 mV | whole macro extracted | 25.75 | 27.83 miss | 57.36 miss | 49.77 miss | 53.37 miss | 11.78 | 22.65 | 14.6 | 24.93 |
| fullstep_jump_low_power | ≤ 179 mV | whole macro extracted | 163.1 | 165.5 | 192.6 miss | 189.7 miss | 189.7 miss | 155.5 | 158.1 | 156.7 | 158.5 |
| psrr_100k | ≥ 40 dB | whole macro extracted | 53.82 | 54.12 | 55.78 | 54.99 | 55.22 | 56.29 | 53.55 | 56.49 | 53.74 |
| psrr_1m | ≥ 26 dB | whole macro extracted | 36.49 | 36.71 | 37.93 | 37.03 | 37.34 | 37.54 | 36.14 | 37.77 | 36.33 |
| overdrive_fast | ≤ 400 ns | whole macro extracted | 355.7 | 317.9 | 383.7 | 411.8 miss | 370.4 | 302.7 | 332.3 | 298.7 | 327.9 |
| overdrive_low_power | ≤ 2500 ns | whole macro extracted | 1613 | 1461 | 1788 | 1889 | 1720 | 1376 | 1521 | 1349 | 1492 |
| overdrive_side | ≥ 1 V | whole macro extracted | 1.346 | 1.346 | 1.796 | 1.647 | 1.647 | 1.347 | 1.346 | 1.346 | 1.345 |
| tail_p_saturation | ≥ 50 mV | schematic | 911 | 989.9 | 1517 | 1323 | 1401 | 685.4 | 853.1 | 677.2 | 845.5 |
| tail_n_saturation | ≥ 50 mV | schematic | 237.6 | 175.7 | 184.7 | 242.4 | 181.1 | 212.9 | 200.6 | 219.4 | 207.7 |
| tail_n_off_share | ≤ 0.01 | schematic | 0.002952 | 0.003008 | 6.702e-05 | 0.002423 | 0.002424 | 0.0001372 | 0.002875 | 0.0006007 | 0.002976 |
| tail_p_off_share | ≤ 0.01 | schematic | 2.339e-05 | 2.135e-05 | 2.015e-08 | 9.707e-06 | 8.876e-07 | 8.821e-08 | 9.396e-06 | 1.755e-09 | 4.964e-06 |
| input_gm_flatness_fast | ≥ 0.87 | schematic | 0.894 | 0.8952 | 0.8651 miss | 0.9064 | 0.9073 | 0.856 miss | 0.8904 | 0.8834 | 0.8914 |
| input_gm_flatness_low_power | ≥ 0.85 | schematic | 0.8437 miss | 0.8434 miss | 0.8856 | 0.855 | 0.854 | 0.9097 | 0.8608 | 0.8728 | 0.8341 miss |
| cascode_gm_ratio | ≥ 3 | schematic | 3.312 | 3.31 | 3.179 | 3.293 | 3.291 | 3.15 | 3.336 | 3.225 | 3.336 |
| generator_current | ≤ 3 % | schematic | 0.5587 | 0.5587 | 0.8352 | 0.6865 | 0.6865 | 0.7904 | 0.6116 | 0.8484 | 0.7696 |
| line_ratio | 4.85 to 5.15 | schematic | 5.01 | 5.01 | 5.011 | 5.01 | 5.01 | 5.01 | 5.012 | 5.011 | 5.018 |
| output_cascode_current | ≥ 1 units | schematic | 3.834 | 3.596 | 3.385 | 3.743 | 3.506 | 3.488 | 3.837 | 3.466 | 3.801 |

## Misses

| Row | Limit | Figure | Where |
|---|---|---|---|
| fullstep_jump_fast | ≤ 26 mV | 27.83 | fast_hot_bcs low_power=0 |
| fullstep_jump_fast | ≤ 26 mV | 57.36 | slow_cold_high low_power=0 |
| fullstep_jump_fast | ≤ 26 mV | 49.77 | typical_wcs low_power=0 |
| fullstep_jump_fast | ≤ 26 mV | 53.37 | typical_bcs low_power=0 |
| fullstep_jump_low_power | ≤ 179 mV | 192.6 | slow_cold_high low_power=1 |
| fullstep_jump_low_power | ≤ 179 mV | 189.7 | typical_wcs low_power=1 |
| fullstep_jump_low_power | ≤ 179 mV | 189.7 | typical_bcs low_power=1 |
| overdrive_fast | ≤ 400 ns | 411.8 | typical_wcs low_power=0 side=1 |
| input_gm_flatness_fast | ≥ 0.87 | 0.8651 | slow_cold_high low_power=0 |
| input_gm_flatness_fast | ≥ 0.87 | 0.856 | sf_cold low_power=0 |
| input_gm_flatness_low_power | ≥ 0.85 | 0.8437 | fast_hot_wcs low_power=1 |
| input_gm_flatness_low_power | ≥ 0.85 | 0.8434 | fast_hot_bcs low_power=1 |
| input_gm_flatness_low_power | ≥ 0.85 | 0.8341 | fs_hot low_power=1 |
