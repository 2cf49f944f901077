# Crossings

The buffer was simulated once at each crossing of the specification's ranges that the locked corners leave out, in both modes, with the follow, loop, settle, settle_fine, fullstep, psrr, overdrive, gain, cmrr, devices and cascode benches. The figures below are from these netlists: schematic, whole macro extracted. The Netlist column says which one each row's figures come from.

These figures come from `make crossings` on 2026-12-25 at commit 62708b6. For each crossing it runs `signoff sim crossings/crossings.toml follow loop settle settle_fine fullstep psrr overdrive gain cmrr --corner CROSSING --samples 0` and `signoff sim crossings/devices.toml devices cascode --corner CROSSING --schematic --samples 0`, so no mismatch sample is taken. You can repeat the run with `make crossings`, which rewrites this file.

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
| function_typical | ≤ 10 mV | whole macro extracted | 0.3661 | 0.3661 | 0.6377 | 0.5469 | 0.5469 | 0.188 | 0.3291 | 0.1962 | 0.3429 |
| function | ≤ 10 mV | whole macro extracted | 0.3661 | 0.3661 | 0.6377 | 0.5469 | 0.5469 | 0.188 | 0.3291 | 0.1962 | 0.3429 |
| settle_fast | ≤ 400 ns | whole macro extracted | 133.1 | 96.24 | 99.74 | 133 | 98.18 | 115.5 | 120.5 | 112.6 | 117.1 |
| settle_low_power | ≤ 2500 ns | whole macro extracted | 589.7 | 445.3 | 450 | 589 | 465.3 | 515.2 | 540.4 | 503.7 | 528.2 |
| phase_margin | ≥ 55 deg | whole macro extracted | 71.47 | 66.9 | 65.84 | 71.36 | 66.22 | 67.83 | 69.59 | 68.26 | 70.02 |
| open_loop_gain | ≥ 60 dB | whole macro extracted | 98.22 | 98.23 | 97.44 | 100.4 | 100.4 | 114.8 | 103.8 | 114.8 | 110 |
| cmrr | ≥ 55 dB | whole macro extracted | 86.48 | 86.46 | 100.9 | 91.91 | 91.91 | 104.4 | 87.25 | 102.7 | 91.98 |
| gain_margin | ≥ 10 dB | whole macro extracted | 15.22 | 13.58 | 12.62 | 14.93 | 13.29 | 13.24 | 14.41 | 13.48 | 14.69 |
| fall_fast | ≤ 400 ns | whole macro extracted | 135 | 128.1 | 112.3 | 128.4 | 119.8 | 121.4 | 128.6 | 122.3 | 118.8 |
| fall_low_power | ≤ 2500 ns | whole macro extracted | 722.9 | 588.9 | 490.5 | 675.4 | 540.3 | 567.1 | 645.4 | 575.5 | 655.4 |
| bias_kick | ≤ 20 mV | whole macro extracted | 12.97 | 13.68 | 11.97 | 12.29 | 13.03 | 12.45 | 14.95 | 11.48 | 13.25 |
| fine_settle_fast | ≤ 400 ns | whole macro extracted | 138.2 | 133.4 | 115.9 | 133.8 | 124.4 | 127.2 | 140.6 | 128.9 | 141.7 |
| fine_settle_low_power | ≤ 2500 ns | whole macro extracted | 744.8 | 598.9 | 544.7 | 694.1 | 548.2 | 574.6 | 664 | 583.2 | 673.6 |
| fine_window_end | ≤ 0.05 mV | whole macro extracted | 0.0004195 | 0.000331 | 0.0002709 | 0.0003718 | 0.0003044 | 0.0002896 | 0.0004387 | 0.0002552 | 0.0003815 |
| fine_tolerance | ≤ 2 % | whole macro extracted | 1.406 | 1.84 | 1.601 | 1.615 | 1.726 | 1.008 | 1.44 | 1.071 | 1.076 |
| fullstep_fast | ≤ 400 ns | whole macro extracted | 247.7 | 226.4 | 306.2 | 311.5 | 280.5 | 227.1 | 239.7 | 226.7 | 237.5 |
| fullstep_low_power | ≤ 2500 ns | whole macro extracted | 1313 | 1170 | 1662 | 1617 | 1515 | 1176 | 1167 | 1179 | 1162 |
| psrr_100k | ≥ 40 dB | whole macro extracted | 53.93 | 54.2 | 55.86 | 55.1 | 55.3 | 56.36 | 53.64 | 56.58 | 53.84 |
| psrr_1m | ≥ 26 dB | whole macro extracted | 36.29 | 36.48 | 37.93 | 36.96 | 37.23 | 37.47 | 35.92 | 37.71 | 36.12 |
| overdrive_fast | ≤ 400 ns | whole macro extracted | 293.1 | 254.2 | 303.5 | 334.4 | 292 | 251.6 | 273.7 | 247 | 268.7 |
| overdrive_low_power | ≤ 2500 ns | whole macro extracted | 1305 | 1156 | 1391 | 1504 | 1340 | 1120 | 1228 | 1094 | 1201 |
| overdrive_side | ≥ 1 V | whole macro extracted | 1.346 | 1.346 | 1.796 | 1.647 | 1.647 | 1.347 | 1.346 | 1.346 | 1.345 |
| tail_p_saturation | ≥ 50 mV | schematic | 911 | 990 | 1517 | 1323 | 1401 | 685.4 | 853.2 | 677.2 | 845.5 |
| tail_n_saturation | ≥ 50 mV | schematic | 231.2 | 169.5 | 188.4 | 240.6 | 179.4 | 216.2 | 195.7 | 221.3 | 201.2 |
| tail_n_off_share | ≤ 0.01 | schematic | 0.002754 | 0.002825 | 5.588e-05 | 0.002168 | 0.002168 | 0.0001124 | 0.002669 | 0.0004977 | 0.002793 |
| tail_p_off_share | ≤ 0.01 | schematic | 7.404e-06 | 6.284e-06 | 2.152e-08 | 3.226e-07 | 2.949e-07 | 2.417e-08 | 2.274e-06 | 7.965e-10 | 9.704e-07 |
| input_gm_flatness | ≥ 0.75 | schematic | 0.7704 | 0.7734 | 0.7888 | 0.7776 | 0.7803 | 0.799 | 0.7805 | 0.7837 | 0.7676 |
| generator_current | ≤ 3 % | schematic | 0.5587 | 0.5587 | 0.8352 | 0.6865 | 0.6865 | 0.7904 | 0.6116 | 0.8484 | 0.7696 |
| line_ratio | 4.85 to 5.15 | schematic | 5.01 | 5.01 | 5.011 | 5.01 | 5.01 | 5.01 | 5.012 | 5.011 | 5.018 |
| output_cascode_current | ≥ 1 units | schematic | 4.013 | 3.882 | 3.666 | 3.927 | 3.784 | 3.705 | 4.039 | 3.657 | 4.001 |

## Misses

No row missed its limit at any crossing that ran.
