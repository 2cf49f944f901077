# Crossings

The buffer was simulated once at each crossing of the specification's ranges that the locked corners leave out, in both modes, with the follow, loop, settle, gain, cmrr, devices and cascode benches. Every figure below is from the schematic netlists with estimated wire loads.

These figures come from `make crossings` on 2026-12-25 at commit 8c6a91b. For each crossing it runs `signoff sim crossings/crossings.toml follow loop settle gain cmrr devices cascode --corner CROSSING --schematic --samples 0`, so no mismatch sample is taken. You can repeat the run with `make crossings`, which rewrites this file.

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

| Row | Limit | fast_hot_wcs | fast_hot_bcs | slow_cold_high | typical_wcs | typical_bcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | ≤ 10 mV | 0.1706 | 0.1706 | 0.3865 | 0.2977 | 0.2977 | 0.09347 | 0.1512 | 0.098 | 0.1575 |
| function | ≤ 10 mV | 0.1706 | 0.1706 | 0.3865 | 0.2977 | 0.2977 | 0.09347 | 0.1512 | 0.098 | 0.1575 |
| settle_fast | ≤ 400 ns | 210.6 | 152.2 | 158.5 | 209.7 | 154.8 | 185.9 | 188.8 | 184.8 | 187.3 |
| settle_low_power | ≤ 2500 ns | 870.5 | 648.3 | 681.1 | 879.8 | 668.8 | 782.3 | 786.4 | 769.6 | 772.1 |
| phase_margin | ≥ 55 deg | 77.02 | 67.52 | 69.9 | 78.56 | 68.25 | 77.43 | 73.1 | no figure | 72.56 |
| open_loop_gain | ≥ 60 dB | 100.4 | 100.4 | 100.2 | 103.7 | 103.7 | 116.2 | 107 | 116.3 | 114.1 |
| cmrr | ≥ 55 dB | 94.1 | 94.1 | 100.9 | 98.1 | 98.1 | 102.7 | 95.15 | 103 | 97.51 |
| fall_fast | ≤ 400 ns | 219.6 | 194.1 | 163.8 | 210.3 | 181.5 | 178 | 183.8 | 182.9 | 191.3 |
| fall_low_power | ≤ 2500 ns | 980.3 | 977 | 827.6 | 943.8 | 901.9 | 794.8 | 1063 | 803.8 | 1095 |
| bias_kick | ≤ 20 mV | 10.83 | 11.8 | 10.05 | 10.04 | 11.02 | 9.722 | 11.19 | 9.684 | 11.25 |
| tail_p_saturation | ≥ 50 mV | 907.8 | 987.2 | 1513 | 1319 | 1398 | 681 | 850.4 | 673.3 | 843.1 |
| tail_n_saturation | ≥ 50 mV | 233.3 | 171.2 | 190.6 | 242.8 | 181.2 | 219 | 197.4 | 223.9 | 202.9 |
| tail_n_off_share | ≤ 0.01 | 0.002753 | 0.002822 | 5.572e-05 | 0.002166 | 0.002167 | 0.000112 | 0.002668 | 0.0004971 | 0.002792 |
| tail_p_off_share | ≤ 0.01 | 7.669e-06 | 6.533e-06 | 2.098e-08 | 3.356e-07 | 3.073e-07 | 2.552e-08 | 2.363e-06 | 8.086e-10 | 1.003e-06 |
| input_gm_flatness | ≥ 0.75 | 0.7744 | 0.7775 | 0.7885 | 0.7774 | 0.7801 | 0.7987 | 0.7844 | 0.7835 | 0.7684 |
| generator_current | ≤ 3 % | 0.5675 | 0.568 | 0.8357 | 0.6879 | 0.6879 | 0.8517 | 0.5987 | 0.849 | 0.6618 |
| line_ratio | 4.85 to 5.15 | 5.017 | 5.017 | 5.015 | 5.016 | 5.016 | 5.01 | 5.022 | 5.011 | 5.03 |
| output_cascode_current | ≥ 1 units | 2.215 | 2.103 | 1.914 | 2.134 | 2.029 | 1.973 | 2.241 | 1.927 | 2.208 |

## Misses

No row missed its limit at any crossing that ran.

## Runs that failed

These runs left no figure, so they count as failed: phase_margin at fs_cold. The logs are in build/crossings.
