# Crossings

The buffer was simulated once at each crossing of the specification's ranges that the locked corners leave out, in both modes, with the follow, loop, settle, gain, cmrr, devices and cascode benches. Every figure below is from the schematic netlists with estimated wire loads.

These figures come from `make crossings` on 2026-12-25 at commit 4c95ab8. For each crossing it runs `signoff sim crossings/crossings.toml follow loop settle gain cmrr devices cascode --corner CROSSING --schematic --samples 0`, so no mismatch sample is taken. You can repeat the run with `make crossings`, which rewrites this file.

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
| function_typical | ≤ 10 mV | 0.1707 | 0.1707 | 0.387 | 0.2979 | 0.2979 | 0.09351 | 0.1512 | 0.09804 | 0.1575 |
| function | ≤ 10 mV | 0.1707 | 0.1707 | 0.387 | 0.2979 | 0.2979 | 0.09351 | 0.1512 | 0.09804 | 0.1575 |
| settle_fast | ≤ 400 ns | 205.6 | 224.5 | 156.3 | 205.2 | 211.9 | 182.5 | 251.7 | 181.3 | 250.5 |
| settle_low_power | ≤ 2500 ns | 858.2 | 879.5 | 675.5 | 869.2 | 823.7 | 774.8 | 991.5 | 762.2 | 988.5 |
| phase_margin | ≥ 55 deg | 77.52 | 68.15 | 70.72 | 79.17 | 68.9 | 78.02 | 73.63 | no figure | 73.12 |
| open_loop_gain | ≥ 60 dB | 100 | 100 | 99.19 | 102.6 | 102.6 | 116.2 | 106.4 | 116.2 | 113.3 |
| cmrr | ≥ 55 dB | 94.16 | 94.16 | 101.3 | 98.09 | 98.09 | 102.8 | 95.14 | 102.4 | 97.54 |
| fall_fast | ≤ 400 ns | 304.1 | 258.1 | 206.1 | 273 | 238.1 | 173.7 | 282.9 | 178.3 | 291.3 |
| fall_low_power | ≤ 2500 ns | 1327 | 1163 | 900.4 | 1184 | 1037 | 958.6 | 1230 | 989.9 | 1256 |
| bias_kick | ≤ 20 mV | 11.41 | 12.47 | 11.31 | 10.89 | 11.95 | 10.76 | 11.92 | 10.73 | 11.88 |
| tail_p_saturation | ≥ 50 mV | 907.8 | 987.2 | 1513 | 1319 | 1398 | 681 | 850.4 | 673.3 | 843.1 |
| tail_n_saturation | ≥ 50 mV | 233.3 | 171.2 | 190.6 | 242.8 | 181.2 | 219 | 197.4 | 223.9 | 202.9 |
| tail_n_off_share | ≤ 0.01 | 0.002753 | 0.002822 | 5.572e-05 | 0.002166 | 0.002167 | 0.000112 | 0.002668 | 0.0004971 | 0.002792 |
| tail_p_off_share | ≤ 0.01 | 7.669e-06 | 6.533e-06 | 2.098e-08 | 3.356e-07 | 3.073e-07 | 2.552e-08 | 2.363e-06 | 8.055e-10 | 1.003e-06 |
| input_gm_flatness | ≥ 0.75 | 0.7744 | 0.7775 | 0.7885 | 0.7774 | 0.7801 | 0.7987 | 0.7844 | 0.7835 | 0.7684 |
| generator_current | ≤ 3 % | 0.5675 | 0.568 | 0.8357 | 0.6879 | 0.6879 | 0.8517 | 0.5987 | 0.849 | 0.6618 |
| line_ratio | 4.85 to 5.15 | 5.017 | 5.017 | 5.015 | 5.016 | 5.016 | 5.01 | 5.022 | 5.011 | 5.03 |
| output_cascode_current | ≥ 1 units | 2.211 | 2.116 | 1.938 | 2.132 | 2.048 | 1.97 | 2.236 | 1.911 | 2.202 |

## Misses

No row missed its limit at any crossing that ran.

## Runs that failed

These runs left no figure, so they count as failed: phase_margin at fs_cold. The logs are in build/crossings.
