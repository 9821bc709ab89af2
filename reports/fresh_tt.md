# Fresh constraints at the typical corner

This report was written by `yagelib report` from run 013eb92-e23b4a9e of `yagelib run` with the configuration `config/full.toml`, and from the `signoff run` of `yagelib-full` that followed it.

## Runs

| figure | value |
|---|---|
| points | 4628 |
| points bisected | 4449 |
| points limited by their edges | 179 |
| points failed | 0 |
| ngspice runs | 0 |
| runs answered from the cache | 25653 |
| runs per bisected point, mean | 5.7 |
| runs per bisected point, largest | 23 |
| seconds per run | no run |

## Sign-off

`signoff run` ended with the verdict PASS. Its median error of the constraints against the kit's typical tables is 8.41% (the specification's bound is 25%).

## Error against the kit by arc class

The entries are the rows of signoff's comparison file, so every `when` group counts as well as the unconditional one. Relative error is taken against the kit's value.

| class | entries | median | <= 1 % | <= 2 % | <= 5 % | <= 10 % | <= 25 % | > 25 % |
|---|---|---|---|---|---|---|---|---|
| min_pulse_width fall_constraint | 224 | 4.34 % | 68 | 35 | 11 | 5 | 40 | 65 |
| min_pulse_width rise_constraint | 133 | 8.82 % | 40 | 19 | 5 | 4 | 21 | 44 |
| recovery_falling rise_constraint | 100 | 21.63 % | 0 | 2 | 2 | 6 | 49 | 41 |
| recovery_rising rise_constraint | 1329 | 7.35 % | 102 | 73 | 307 | 295 | 322 | 230 |
| removal_falling rise_constraint | 100 | 15.89 % | 1 | 0 | 5 | 12 | 57 | 25 |
| removal_rising rise_constraint | 1329 | 8.06 % | 93 | 105 | 279 | 280 | 390 | 182 |

| class | entries | median | <= 1 ps | <= 3 ps | <= 5 ps | <= 10 ps | <= 25 ps | > 25 ps |
|---|---|---|---|---|---|---|---|---|
| min_pulse_width fall_constraint | 224 | 38.43 ps | 5 | 6 | 5 | 38 | 44 | 126 |
| min_pulse_width rise_constraint | 133 | 26.42 ps | 2 | 2 | 0 | 29 | 32 | 68 |
| recovery_falling rise_constraint | 100 | 21.48 ps | 3 | 2 | 1 | 17 | 45 | 32 |
| recovery_rising rise_constraint | 1329 | 12.06 ps | 59 | 121 | 113 | 270 | 566 | 200 |
| removal_falling rise_constraint | 100 | 18.19 ps | 1 | 5 | 7 | 12 | 49 | 26 |
| removal_rising rise_constraint | 1329 | 10.18 ps | 47 | 180 | 131 | 293 | 572 | 106 |

## Slew index

Every state of an arc shares its index. Slews are in ns. The index is the one committed in each cell's description.

| cell | arc | constrained or pulse slew | related slew |
|---|---|---|---|
| sg13g2_dfrbp_1 | recovery | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dfrbp_1 | removal | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dfrbp_1 | clock_high | 0.0186, 0.033912, 0.049224, 0.073858, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dfrbp_1 | clock_low | 0.0186, 0.051312, 0.084025, 0.089569, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dfrbp_1 | reset_b_pulse | 0.0186, 0.046064, 0.073529, 0.126288, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dfrbpq_2 | recovery | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dfrbpq_2 | removal | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dfrbpq_2 | clock_high | 0.0186, 0.032454, 0.046308, 0.060539, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dfrbpq_2 | clock_low | 0.0186, 0.051411, 0.084222, 0.088597, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dfrbpq_2 | reset_b_pulse | 0.0186, 0.030631, 0.042662, 0.066724, 0.123806, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dlhrq_1 | recovery | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dlhrq_1 | removal | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dlhrq_1 | enable_high | 0.0186, 0.030115, 0.04163, 0.053976, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dlhrq_1 | reset_b_pulse | 0.0186, 0.040911, 0.063221, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dllrq_1 | recovery | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dllrq_1 | removal | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_dllrq_1 | enable_low | 0.0186, 0.041068, 0.052302, 0.063536, 0.066579, 0.51636, 1.263, 2.5074 |  |
| sg13g2_dllrq_1 | reset_b_pulse | 0.0186, 0.040911, 0.063221, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfbbp_1 | reset_b_recovery | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_sdfbbp_1 | reset_b_removal | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_sdfbbp_1 | set_b_recovery | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 |
| sg13g2_sdfbbp_1 | set_b_removal | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 |
| sg13g2_sdfbbp_1 | clock_high | 0.0186, 0.040678, 0.062755, 0.069937, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfbbp_1 | clock_low | 0.0186, 0.048501, 0.078402, 0.104962, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfbbp_1 | reset_b_pulse | 0.0186, 0.055933, 0.074599, 0.093266, 0.100165, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfbbp_1 | set_b_pulse | 0.0186, 0.054105, 0.08961, 0.092072, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfrbp_2 | recovery | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_sdfrbp_2 | removal | 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074 |
| sg13g2_sdfrbp_2 | clock_high | 0.0186, 0.038031, 0.057463, 0.094577, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfrbp_2 | clock_low | 0.0186, 0.050542, 0.082484, 0.08961, 0.51636, 1.263, 2.5074 |  |
| sg13g2_sdfrbp_2 | reset_b_pulse | 0.0186, 0.048827, 0.079054, 0.12702, 0.51636, 1.263, 2.5074 |  |

## Between grid points

`yagelib check grid` read build/lib/yagelib_tt_1p20V_25C_fresh.lib at two points of every table, 37% into the first interval and 63% into the last interval of every axis, and ran every state there in 0 ngspice runs, with 2302 more answered from the cache. The unconditional table is held to the worst state.

| cell | arc | group | point (ns) | table (ps) | direct (ps) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock_high | unconditional | 0.024265 | 109.64 | 109.49 | 0.16 | 5.47 |
| sg13g2_dfrbp_1 | clock_high | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | clock_high | unconditional | 0.068161 | 120.90 | 119.96 | 0.94 | 6.00 |
| sg13g2_dfrbp_1 | clock_high | unconditional | 0.237584 | 395.97 | 395.97 | 0.00 | 19.80 |
| sg13g2_dfrbp_1 | clock_high | !D | 0.024265 | 70.55 | 70.10 | 0.45 | 3.51 |
| sg13g2_dfrbp_1 | clock_high | !D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | clock_high | !D | 0.043946 | 79.01 | 78.54 | 0.47 | 3.93 |
| sg13g2_dfrbp_1 | clock_high | !D | 0.058339 | 97.23 | 97.23 | 0.00 | 4.86 |
| sg13g2_dfrbp_1 | clock_high | D | 0.024265 | 109.64 | 109.49 | 0.16 | 5.47 |
| sg13g2_dfrbp_1 | clock_high | D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | clock_high | D | 0.068161 | 120.90 | 119.96 | 0.94 | 6.00 |
| sg13g2_dfrbp_1 | clock_high | D | 0.237584 | 395.97 | 395.97 | 0.00 | 19.80 |
| sg13g2_dfrbp_1 | clock_low | unconditional | 0.030703 | 148.81 | 148.89 | 0.08 | 7.44 |
| sg13g2_dfrbp_1 | clock_low | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | clock_low | unconditional | 0.088807 | 149.11 | 148.56 | 0.55 | 7.43 |
| sg13g2_dfrbp_1 | clock_low | unconditional | 0.247482 | 412.47 | 412.47 | 0.00 | 20.62 |
| sg13g2_dfrbp_1 | clock_low | !D | 0.030703 | 148.81 | 148.89 | 0.08 | 7.44 |
| sg13g2_dfrbp_1 | clock_low | !D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | clock_low | !D | 0.088807 | 149.11 | 148.56 | 0.55 | 7.43 |
| sg13g2_dfrbp_1 | clock_low | !D | 0.247482 | 412.47 | 412.47 | 0.00 | 20.62 |
| sg13g2_dfrbp_1 | clock_low | D | 0.030703 | 133.62 | 133.19 | 0.44 | 6.66 |
| sg13g2_dfrbp_1 | clock_low | D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | clock_low | D | 0.079832 | 139.15 | 137.97 | 1.17 | 6.90 |
| sg13g2_dfrbp_1 | clock_low | D | 0.086076 | 143.46 | 143.46 | 0.00 | 7.17 |
| sg13g2_dfrbp_1 | recovery | unconditional | 0.064643/0.041621 | 137.51 | 136.34 | 1.17 | 3.00 |
| sg13g2_dfrbp_1 | recovery | unconditional | 2.27719/2.27719 | 373.10 | 373.26 | 0.16 | 3.00 |
| sg13g2_dfrbp_1 | removal | unconditional | 0.064643/0.041621 | -111.39 | -110.07 | 1.33 | 3.00 |
| sg13g2_dfrbp_1 | removal | unconditional | 2.27719/2.27719 | -362.27 | -362.74 | 0.47 | 3.00 |
| sg13g2_dfrbp_1 | reset_b_pulse | unconditional | 0.028762 | 121.97 | 121.81 | 0.16 | 6.09 |
| sg13g2_dfrbp_1 | reset_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | reset_b_pulse | unconditional | 0.096826 | 183.06 | 182.67 | 0.39 | 9.13 |
| sg13g2_dfrbp_1 | reset_b_pulse | unconditional | 0.270615 | 451.02 | 451.03 | 0.00 | 22.55 |
| sg13g2_dfrbp_1 | reset_b_pulse | !CLK | 0.028762 | 99.89 | 98.92 | 0.96 | 4.95 |
| sg13g2_dfrbp_1 | reset_b_pulse | !CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | reset_b_pulse | !CLK | 0.063276 | 116.17 | 115.15 | 1.02 | 5.76 |
| sg13g2_dfrbp_1 | reset_b_pulse | !CLK | 0.09305 | 155.08 | 155.08 | 0.00 | 7.75 |
| sg13g2_dfrbp_1 | reset_b_pulse | CLK | 0.028762 | 121.97 | 121.81 | 0.16 | 6.09 |
| sg13g2_dfrbp_1 | reset_b_pulse | CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbp_1 | reset_b_pulse | CLK | 0.096826 | 183.06 | 182.67 | 0.39 | 9.13 |
| sg13g2_dfrbp_1 | reset_b_pulse | CLK | 0.270615 | 451.02 | 451.03 | 0.00 | 22.55 |
| sg13g2_dfrbpq_2 | clock_high | unconditional | 0.023726 | 84.04 | 83.81 | 0.23 | 4.19 |
| sg13g2_dfrbpq_2 | clock_high | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | clock_high | unconditional | 0.055168 | 97.52 | 96.97 | 0.55 | 4.85 |
| sg13g2_dfrbpq_2 | clock_high | unconditional | 0.229193 | 381.99 | 381.99 | 0.00 | 19.10 |
| sg13g2_dfrbpq_2 | clock_high | !D | 0.023726 | 63.52 | 63.03 | 0.49 | 3.15 |
| sg13g2_dfrbpq_2 | clock_high | !D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | clock_high | !D | 0.040474 | 73.09 | 72.69 | 0.39 | 3.63 |
| sg13g2_dfrbpq_2 | clock_high | !D | 0.051573 | 85.95 | 85.95 | 0.00 | 4.30 |
| sg13g2_dfrbpq_2 | clock_high | D | 0.023726 | 84.04 | 83.81 | 0.23 | 4.19 |
| sg13g2_dfrbpq_2 | clock_high | D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | clock_high | D | 0.055168 | 97.52 | 96.97 | 0.55 | 4.85 |
| sg13g2_dfrbpq_2 | clock_high | D | 0.229193 | 381.99 | 381.99 | 0.00 | 19.10 |
| sg13g2_dfrbpq_2 | clock_low | unconditional | 0.03074 | 146.52 | 146.60 | 0.08 | 7.33 |
| sg13g2_dfrbpq_2 | clock_low | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | clock_low | unconditional | 0.08755 | 147.24 | 146.39 | 0.86 | 7.32 |
| sg13g2_dfrbpq_2 | clock_low | unconditional | 0.246869 | 411.45 | 411.45 | 0.00 | 20.57 |
| sg13g2_dfrbpq_2 | clock_low | !D | 0.03074 | 146.52 | 146.60 | 0.08 | 7.33 |
| sg13g2_dfrbpq_2 | clock_low | !D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | clock_low | !D | 0.08755 | 147.24 | 146.39 | 0.86 | 7.32 |
| sg13g2_dfrbpq_2 | clock_low | !D | 0.246869 | 411.45 | 411.45 | 0.00 | 20.57 |
| sg13g2_dfrbpq_2 | clock_low | D | 0.03074 | 135.66 | 135.27 | 0.39 | 6.76 |
| sg13g2_dfrbpq_2 | clock_low | D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | clock_low | D | 0.080821 | 139.78 | 139.16 | 0.62 | 6.96 |
| sg13g2_dfrbpq_2 | clock_low | D | 0.085841 | 143.07 | 143.07 | 0.00 | 7.15 |
| sg13g2_dfrbpq_2 | recovery | unconditional | 0.064643/0.041621 | 139.57 | 138.47 | 1.09 | 3.00 |
| sg13g2_dfrbpq_2 | recovery | unconditional | 2.27719/2.27719 | 375.23 | 375.47 | 0.23 | 3.00 |
| sg13g2_dfrbpq_2 | removal | unconditional | 0.064643/0.041621 | -109.18 | -107.93 | 1.25 | 3.00 |
| sg13g2_dfrbpq_2 | removal | unconditional | 2.27719/2.27719 | -358.30 | -358.76 | 0.47 | 3.00 |
| sg13g2_dfrbpq_2 | reset_b_pulse | unconditional | 0.023051 | 114.15 | 114.07 | 0.08 | 5.70 |
| sg13g2_dfrbpq_2 | reset_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | reset_b_pulse | unconditional | 0.091615 | 176.09 | 175.54 | 0.55 | 8.78 |
| sg13g2_dfrbpq_2 | reset_b_pulse | unconditional | 0.269051 | 448.42 | 448.42 | 0.00 | 22.42 |
| sg13g2_dfrbpq_2 | reset_b_pulse | !CLK | 0.023051 | 83.17 | 82.90 | 0.26 | 4.15 |
| sg13g2_dfrbpq_2 | reset_b_pulse | !CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | reset_b_pulse | !CLK | 0.055746 | 102.86 | 102.16 | 0.70 | 5.11 |
| sg13g2_dfrbpq_2 | reset_b_pulse | !CLK | 0.087844 | 146.41 | 146.41 | 0.00 | 7.32 |
| sg13g2_dfrbpq_2 | reset_b_pulse | CLK | 0.023051 | 114.15 | 114.07 | 0.08 | 5.70 |
| sg13g2_dfrbpq_2 | reset_b_pulse | CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dfrbpq_2 | reset_b_pulse | CLK | 0.091615 | 176.09 | 175.54 | 0.55 | 8.78 |
| sg13g2_dfrbpq_2 | reset_b_pulse | CLK | 0.269051 | 448.42 | 448.42 | 0.00 | 22.42 |
| sg13g2_dlhrq_1 | enable_high | unconditional | 0.022861 | 80.13 | 79.97 | 0.16 | 4.00 |
| sg13g2_dlhrq_1 | enable_high | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dlhrq_1 | enable_high | unconditional | 0.050771 | 88.57 | 88.37 | 0.20 | 4.42 |
| sg13g2_dlhrq_1 | enable_high | unconditional | 0.225058 | 375.10 | 375.10 | 0.00 | 18.75 |
| sg13g2_dlhrq_1 | enable_high | !D | 0.022861 | 62.84 | 62.63 | 0.21 | 3.13 |
| sg13g2_dlhrq_1 | enable_high | !D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dlhrq_1 | enable_high | !D | 0.038501 | 67.97 | 67.61 | 0.36 | 3.38 |
| sg13g2_dlhrq_1 | enable_high | !D | 0.046198 | 77.00 | 77.00 | 0.00 | 3.85 |
| sg13g2_dlhrq_1 | enable_high | D | 0.022861 | 80.13 | 79.97 | 0.16 | 4.00 |
| sg13g2_dlhrq_1 | enable_high | D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dlhrq_1 | enable_high | D | 0.050771 | 88.57 | 88.37 | 0.20 | 4.42 |
| sg13g2_dlhrq_1 | enable_high | D | 0.225058 | 375.10 | 375.10 | 0.00 | 18.75 |
| sg13g2_dlhrq_1 | recovery | unconditional | 0.041621/0.041621 | -10.44 | -10.13 | 0.31 | 3.00 |
| sg13g2_dlhrq_1 | recovery | unconditional | 2.27719/2.27719 | -99.59 | -99.82 | 0.23 | 3.00 |
| sg13g2_dlhrq_1 | removal | unconditional | 0.041621/0.041621 | 23.30 | 22.36 | 0.94 | 3.00 |
| sg13g2_dlhrq_1 | removal | unconditional | 2.27719/2.27719 | 127.80 | 128.04 | 0.23 | 3.00 |
| sg13g2_dlhrq_1 | reset_b_pulse | unconditional | 0.026855 | 81.08 | 80.53 | 0.55 | 4.03 |
| sg13g2_dlhrq_1 | reset_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dlhrq_1 | reset_b_pulse | unconditional | 0.053545 | 98.37 | 98.06 | 0.31 | 4.90 |
| sg13g2_dlhrq_1 | reset_b_pulse | unconditional | 0.230882 | 384.80 | 384.80 | 0.00 | 19.24 |
| sg13g2_dllrq_1 | enable_low | unconditional | 0.026913 | 103.73 | 103.65 | 0.08 | 5.18 |
| sg13g2_dllrq_1 | enable_low | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dllrq_1 | enable_low | unconditional | 0.065083 | 109.74 | 109.57 | 0.17 | 5.48 |
| sg13g2_dllrq_1 | enable_low | unconditional | 0.232998 | 388.33 | 388.33 | 0.00 | 19.42 |
| sg13g2_dllrq_1 | enable_low | !D | 0.026913 | 89.84 | 88.80 | 1.04 | 4.44 |
| sg13g2_dllrq_1 | enable_low | !D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dllrq_1 | enable_low | !D | 0.065083 | 109.74 | 109.57 | 0.17 | 5.48 |
| sg13g2_dllrq_1 | enable_low | !D | 0.232998 | 388.33 | 388.33 | 0.00 | 19.42 |
| sg13g2_dllrq_1 | enable_low | D | 0.026913 | 103.73 | 103.65 | 0.08 | 5.18 |
| sg13g2_dllrq_1 | enable_low | D | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dllrq_1 | enable_low | D | 0.06159 | 105.33 | 104.60 | 0.73 | 5.23 |
| sg13g2_dllrq_1 | enable_low | D | 0.064662 | 107.77 | 107.77 | 0.00 | 5.39 |
| sg13g2_dllrq_1 | recovery | unconditional | 0.041621/0.041621 | -16.53 | -17.00 | 0.47 | 3.00 |
| sg13g2_dllrq_1 | recovery | unconditional | 2.27719/2.27719 | -78.58 | -78.81 | 0.23 | 3.00 |
| sg13g2_dllrq_1 | removal | unconditional | 0.041621/0.041621 | 40.62 | 40.07 | 0.55 | 3.00 |
| sg13g2_dllrq_1 | removal | unconditional | 2.27719/2.27719 | 90.55 | 90.78 | 0.23 | 3.00 |
| sg13g2_dllrq_1 | reset_b_pulse | unconditional | 0.026855 | 81.18 | 80.71 | 0.47 | 4.04 |
| sg13g2_dllrq_1 | reset_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_dllrq_1 | reset_b_pulse | unconditional | 0.053582 | 98.43 | 98.19 | 0.23 | 4.91 |
| sg13g2_dllrq_1 | reset_b_pulse | unconditional | 0.230882 | 384.80 | 384.80 | 0.00 | 19.24 |
| sg13g2_sdfbbp_1 | clock_high | unconditional | 0.026769 | 106.13 | 105.90 | 0.23 | 5.29 |
| sg13g2_sdfbbp_1 | clock_high | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_high | unconditional | 0.067724 | 115.43 | 114.98 | 0.44 | 5.75 |
| sg13g2_sdfbbp_1 | clock_high | unconditional | 0.235114 | 391.86 | 391.86 | 0.00 | 19.59 |
| sg13g2_sdfbbp_1 | clock_high | !D&!SCE | 0.026769 | 106.13 | 105.90 | 0.23 | 5.29 |
| sg13g2_sdfbbp_1 | clock_high | !D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_high | !D&!SCE | 0.067724 | 115.43 | 114.98 | 0.44 | 5.75 |
| sg13g2_sdfbbp_1 | clock_high | !D&!SCE | 0.235114 | 391.86 | 391.86 | 0.00 | 19.59 |
| sg13g2_sdfbbp_1 | clock_high | !SCD&SCE | 0.026769 | 106.13 | 105.90 | 0.23 | 5.29 |
| sg13g2_sdfbbp_1 | clock_high | !SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_high | !SCD&SCE | 0.067724 | 115.43 | 114.98 | 0.44 | 5.75 |
| sg13g2_sdfbbp_1 | clock_high | !SCD&SCE | 0.235114 | 391.86 | 391.86 | 0.00 | 19.59 |
| sg13g2_sdfbbp_1 | clock_high | D&!SCE | 0.026769 | 103.78 | 103.79 | 0.00 | 5.19 |
| sg13g2_sdfbbp_1 | clock_high | D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_high | D&!SCE | 0.061768 | 104.52 | 104.12 | 0.40 | 5.21 |
| sg13g2_sdfbbp_1 | clock_high | D&!SCE | 0.065412 | 109.02 | 109.02 | 0.00 | 5.45 |
| sg13g2_sdfbbp_1 | clock_high | SCD&SCE | 0.026769 | 103.78 | 103.79 | 0.00 | 5.19 |
| sg13g2_sdfbbp_1 | clock_high | SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_high | SCD&SCE | 0.061768 | 104.52 | 104.12 | 0.40 | 5.21 |
| sg13g2_sdfbbp_1 | clock_high | SCD&SCE | 0.065412 | 109.02 | 109.02 | 0.00 | 5.45 |
| sg13g2_sdfbbp_1 | clock_low | unconditional | 0.029663 | 176.82 | 176.75 | 0.08 | 8.84 |
| sg13g2_sdfbbp_1 | clock_low | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_low | unconditional | 0.104431 | 174.93 | 174.05 | 0.88 | 8.70 |
| sg13g2_sdfbbp_1 | clock_low | unconditional | 0.257179 | 428.63 | 428.63 | 0.00 | 21.43 |
| sg13g2_sdfbbp_1 | clock_low | !D&!SCE | 0.029663 | 176.82 | 176.75 | 0.08 | 8.84 |
| sg13g2_sdfbbp_1 | clock_low | !D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_low | !D&!SCE | 0.104431 | 174.93 | 174.05 | 0.88 | 8.70 |
| sg13g2_sdfbbp_1 | clock_low | !D&!SCE | 0.257179 | 428.63 | 428.63 | 0.00 | 21.43 |
| sg13g2_sdfbbp_1 | clock_low | !SCD&SCE | 0.029663 | 176.75 | 176.67 | 0.08 | 8.83 |
| sg13g2_sdfbbp_1 | clock_low | !SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_low | !SCD&SCE | 0.104431 | 174.93 | 174.05 | 0.88 | 8.70 |
| sg13g2_sdfbbp_1 | clock_low | !SCD&SCE | 0.257179 | 428.63 | 428.63 | 0.00 | 21.43 |
| sg13g2_sdfbbp_1 | clock_low | D&!SCE | 0.029663 | 126.43 | 126.36 | 0.07 | 6.32 |
| sg13g2_sdfbbp_1 | clock_low | D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_low | D&!SCE | 0.075484 | 130.20 | 129.48 | 0.72 | 6.47 |
| sg13g2_sdfbbp_1 | clock_low | D&!SCE | 0.088229 | 147.05 | 147.05 | 0.00 | 7.35 |
| sg13g2_sdfbbp_1 | clock_low | SCD&SCE | 0.029663 | 126.56 | 126.43 | 0.12 | 6.32 |
| sg13g2_sdfbbp_1 | clock_low | SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | clock_low | SCD&SCE | 0.07553 | 130.21 | 129.56 | 0.66 | 6.48 |
| sg13g2_sdfbbp_1 | clock_low | SCD&SCE | 0.088229 | 147.05 | 147.05 | 0.00 | 7.35 |
| sg13g2_sdfbbp_1 | reset_b_pulse | unconditional | 0.032413 | 147.84 | 147.05 | 0.78 | 7.35 |
| sg13g2_sdfbbp_1 | reset_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | reset_b_pulse | unconditional | 0.098149 | 165.96 | 165.85 | 0.11 | 8.29 |
| sg13g2_sdfbbp_1 | reset_b_pulse | unconditional | 0.254157 | 423.60 | 423.60 | 0.00 | 21.18 |
| sg13g2_sdfbbp_1 | reset_b_pulse | !CLK | 0.032413 | 147.84 | 147.05 | 0.78 | 7.35 |
| sg13g2_sdfbbp_1 | reset_b_pulse | !CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | reset_b_pulse | !CLK | 0.098149 | 165.96 | 165.85 | 0.11 | 8.29 |
| sg13g2_sdfbbp_1 | reset_b_pulse | !CLK | 0.254157 | 423.60 | 423.60 | 0.00 | 21.18 |
| sg13g2_sdfbbp_1 | reset_b_pulse | CLK | 0.032413 | 132.23 | 131.27 | 0.95 | 6.56 |
| sg13g2_sdfbbp_1 | reset_b_pulse | CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | reset_b_pulse | CLK | 0.086383 | 151.21 | 150.98 | 0.23 | 7.55 |
| sg13g2_sdfbbp_1 | reset_b_pulse | CLK | 0.095819 | 159.70 | 159.70 | 0.00 | 7.98 |
| sg13g2_sdfbbp_1 | reset_b_recovery | unconditional | 0.064643/0.041621 | 85.97 | 86.12 | 0.16 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_recovery | unconditional | 2.27719/2.27719 | 161.24 | 161.40 | 0.16 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_recovery | D&!SCE | 0.064643/0.041621 | 85.96 | 86.12 | 0.16 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_recovery | D&!SCE | 2.27719/2.27719 | 161.23 | 161.40 | 0.17 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_recovery | SCD&SCE | 0.064643/0.041621 | 85.97 | 86.12 | 0.16 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_recovery | SCD&SCE | 2.27719/2.27719 | 161.22 | 161.40 | 0.17 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_removal | unconditional | 0.064643/0.041621 | -52.23 | -52.46 | 0.23 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_removal | unconditional | 2.27719/2.27719 | -128.90 | -129.13 | 0.23 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_removal | D&!SCE | 0.064643/0.041621 | -52.23 | -52.46 | 0.23 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_removal | D&!SCE | 2.27719/2.27719 | -128.92 | -129.13 | 0.21 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_removal | SCD&SCE | 0.064643/0.041621 | -52.26 | -52.46 | 0.20 | 3.00 |
| sg13g2_sdfbbp_1 | reset_b_removal | SCD&SCE | 2.27719/2.27719 | -128.91 | -129.13 | 0.22 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_pulse | unconditional | 0.031737 | 101.68 | 100.12 | 1.56 | 5.01 |
| sg13g2_sdfbbp_1 | set_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | set_b_pulse | unconditional | 0.090595 | 151.98 | 151.93 | 0.05 | 7.60 |
| sg13g2_sdfbbp_1 | set_b_pulse | unconditional | 0.249059 | 415.10 | 415.10 | 0.00 | 20.75 |
| sg13g2_sdfbbp_1 | set_b_pulse | !CLK | 0.031737 | 101.05 | 100.12 | 0.93 | 5.01 |
| sg13g2_sdfbbp_1 | set_b_pulse | !CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | set_b_pulse | !CLK | 0.06934 | 130.06 | 129.75 | 0.31 | 6.49 |
| sg13g2_sdfbbp_1 | set_b_pulse | !CLK | 0.090521 | 150.87 | 150.87 | 0.00 | 7.54 |
| sg13g2_sdfbbp_1 | set_b_pulse | CLK | 0.031737 | 97.35 | 97.00 | 0.36 | 4.85 |
| sg13g2_sdfbbp_1 | set_b_pulse | CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfbbp_1 | set_b_pulse | CLK | 0.090595 | 151.98 | 151.93 | 0.05 | 7.60 |
| sg13g2_sdfbbp_1 | set_b_pulse | CLK | 0.249059 | 415.10 | 415.10 | 0.00 | 20.75 |
| sg13g2_sdfbbp_1 | set_b_recovery | unconditional | 0.041621/0.041621 | 35.61 | 36.00 | 0.39 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_recovery | unconditional | 2.27719/2.27719 | 332.04 | 332.67 | 0.62 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_recovery | !D&!SCE | 0.041621/0.041621 | 35.61 | 36.00 | 0.39 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_recovery | !D&!SCE | 2.27719/2.27719 | 332.02 | 332.59 | 0.57 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_recovery | !SCD&SCE | 0.041621/0.041621 | 35.60 | 36.00 | 0.40 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_recovery | !SCD&SCE | 2.27719/2.27719 | 332.04 | 332.67 | 0.63 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_removal | unconditional | 0.041621/0.041621 | 30.27 | 29.72 | 0.55 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_removal | unconditional | 2.27719/2.27719 | 94.42 | 94.73 | 0.31 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_removal | !D&!SCE | 0.041621/0.041621 | 30.25 | 29.72 | 0.53 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_removal | !D&!SCE | 2.27719/2.27719 | 94.41 | 94.73 | 0.32 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_removal | !SCD&SCE | 0.041621/0.041621 | 30.27 | 29.72 | 0.55 | 3.00 |
| sg13g2_sdfbbp_1 | set_b_removal | !SCD&SCE | 2.27719/2.27719 | 94.39 | 94.73 | 0.34 | 3.00 |
| sg13g2_sdfrbp_2 | clock_high | unconditional | 0.025789 | 143.16 | 143.00 | 0.16 | 7.15 |
| sg13g2_sdfrbp_2 | clock_high | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_high | unconditional | 0.088354 | 155.89 | 154.87 | 1.02 | 7.74 |
| sg13g2_sdfrbp_2 | clock_high | unconditional | 0.250637 | 417.73 | 417.73 | 0.00 | 20.89 |
| sg13g2_sdfrbp_2 | clock_high | !D&!SCE | 0.025789 | 89.41 | 89.18 | 0.23 | 4.46 |
| sg13g2_sdfrbp_2 | clock_high | !D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_high | !D&!SCE | 0.053888 | 94.68 | 93.95 | 0.72 | 4.70 |
| sg13g2_sdfrbp_2 | clock_high | !D&!SCE | 0.071195 | 118.66 | 118.66 | 0.00 | 5.93 |
| sg13g2_sdfrbp_2 | clock_high | !SCD&SCE | 0.025789 | 89.41 | 89.18 | 0.23 | 4.46 |
| sg13g2_sdfrbp_2 | clock_high | !SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_high | !SCD&SCE | 0.053888 | 94.68 | 93.95 | 0.72 | 4.70 |
| sg13g2_sdfrbp_2 | clock_high | !SCD&SCE | 0.071195 | 118.66 | 118.66 | 0.00 | 5.93 |
| sg13g2_sdfrbp_2 | clock_high | D&!SCE | 0.025789 | 143.16 | 143.00 | 0.16 | 7.15 |
| sg13g2_sdfrbp_2 | clock_high | D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_high | D&!SCE | 0.088354 | 155.89 | 154.87 | 1.02 | 7.74 |
| sg13g2_sdfrbp_2 | clock_high | D&!SCE | 0.250637 | 417.73 | 417.73 | 0.00 | 20.89 |
| sg13g2_sdfrbp_2 | clock_high | SCD&SCE | 0.025789 | 143.16 | 143.00 | 0.16 | 7.15 |
| sg13g2_sdfrbp_2 | clock_high | SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_high | SCD&SCE | 0.088354 | 155.89 | 154.87 | 1.02 | 7.74 |
| sg13g2_sdfrbp_2 | clock_high | SCD&SCE | 0.250637 | 417.73 | 417.73 | 0.00 | 20.89 |
| sg13g2_sdfrbp_2 | clock_low | unconditional | 0.030419 | 148.98 | 148.98 | 0.00 | 7.45 |
| sg13g2_sdfrbp_2 | clock_low | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_low | unconditional | 0.088931 | 149.24 | 148.84 | 0.40 | 7.44 |
| sg13g2_sdfrbp_2 | clock_low | unconditional | 0.247508 | 412.51 | 412.51 | 0.00 | 20.63 |
| sg13g2_sdfrbp_2 | clock_low | !D&!SCE | 0.030419 | 148.98 | 148.98 | 0.00 | 7.45 |
| sg13g2_sdfrbp_2 | clock_low | !D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_low | !D&!SCE | 0.088931 | 149.24 | 148.84 | 0.40 | 7.44 |
| sg13g2_sdfrbp_2 | clock_low | !D&!SCE | 0.247508 | 412.51 | 412.51 | 0.00 | 20.63 |
| sg13g2_sdfrbp_2 | clock_low | !SCD&SCE | 0.030419 | 148.98 | 148.98 | 0.00 | 7.45 |
| sg13g2_sdfrbp_2 | clock_low | !SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_low | !SCD&SCE | 0.088931 | 149.24 | 148.84 | 0.40 | 7.44 |
| sg13g2_sdfrbp_2 | clock_low | !SCD&SCE | 0.247508 | 412.51 | 412.51 | 0.00 | 20.63 |
| sg13g2_sdfrbp_2 | clock_low | D&!SCE | 0.030419 | 130.21 | 129.68 | 0.53 | 6.48 |
| sg13g2_sdfrbp_2 | clock_low | D&!SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_low | D&!SCE | 0.078009 | 136.43 | 135.57 | 0.86 | 6.78 |
| sg13g2_sdfrbp_2 | clock_low | D&!SCE | 0.085121 | 141.87 | 141.87 | 0.00 | 7.09 |
| sg13g2_sdfrbp_2 | clock_low | SCD&SCE | 0.030419 | 130.21 | 129.76 | 0.45 | 6.49 |
| sg13g2_sdfrbp_2 | clock_low | SCD&SCE | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | clock_low | SCD&SCE | 0.078009 | 136.43 | 135.57 | 0.86 | 6.78 |
| sg13g2_sdfrbp_2 | clock_low | SCD&SCE | 0.085121 | 141.87 | 141.87 | 0.00 | 7.09 |
| sg13g2_sdfrbp_2 | recovery | unconditional | 0.064643/0.041621 | 135.77 | 134.44 | 1.33 | 3.00 |
| sg13g2_sdfrbp_2 | recovery | unconditional | 2.27719/2.27719 | 374.15 | 374.39 | 0.23 | 3.00 |
| sg13g2_sdfrbp_2 | recovery | D&!SCE | 0.064643/0.041621 | 135.77 | 134.44 | 1.33 | 3.00 |
| sg13g2_sdfrbp_2 | recovery | D&!SCE | 2.27719/2.27719 | 374.15 | 374.39 | 0.24 | 3.00 |
| sg13g2_sdfrbp_2 | recovery | SCD&SCE | 0.064643/0.041621 | 135.77 | 134.44 | 1.33 | 3.00 |
| sg13g2_sdfrbp_2 | recovery | SCD&SCE | 2.27719/2.27719 | 374.13 | 374.39 | 0.25 | 3.00 |
| sg13g2_sdfrbp_2 | removal | unconditional | 0.064643/0.041621 | -113.96 | -112.55 | 1.41 | 3.00 |
| sg13g2_sdfrbp_2 | removal | unconditional | 2.27719/2.27719 | -364.78 | -365.17 | 0.39 | 3.00 |
| sg13g2_sdfrbp_2 | removal | D&!SCE | 0.064643/0.041621 | -113.96 | -112.55 | 1.41 | 3.00 |
| sg13g2_sdfrbp_2 | removal | D&!SCE | 2.27719/2.27719 | -364.78 | -365.17 | 0.39 | 3.00 |
| sg13g2_sdfrbp_2 | removal | SCD&SCE | 0.064643/0.041621 | -113.96 | -112.55 | 1.41 | 3.00 |
| sg13g2_sdfrbp_2 | removal | SCD&SCE | 2.27719/2.27719 | -364.78 | -365.17 | 0.39 | 3.00 |
| sg13g2_sdfrbp_2 | reset_b_pulse | unconditional | 0.029784 | 123.86 | 123.70 | 0.16 | 6.19 |
| sg13g2_sdfrbp_2 | reset_b_pulse | unconditional | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | reset_b_pulse | unconditional | 0.100288 | 186.87 | 186.56 | 0.31 | 9.33 |
| sg13g2_sdfrbp_2 | reset_b_pulse | unconditional | 0.271076 | 451.79 | 451.79 | 0.00 | 22.59 |
| sg13g2_sdfrbp_2 | reset_b_pulse | !CLK | 0.029784 | 110.46 | 109.64 | 0.82 | 5.48 |
| sg13g2_sdfrbp_2 | reset_b_pulse | !CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | reset_b_pulse | !CLK | 0.069262 | 126.47 | 125.22 | 1.25 | 6.26 |
| sg13g2_sdfrbp_2 | reset_b_pulse | !CLK | 0.096801 | 161.34 | 161.34 | 0.00 | 8.07 |
| sg13g2_sdfrbp_2 | reset_b_pulse | CLK | 0.029784 | 123.86 | 123.70 | 0.16 | 6.19 |
| sg13g2_sdfrbp_2 | reset_b_pulse | CLK | 2.04697 | 3411.62 | 3411.62 | 0.00 | 170.58 |
| sg13g2_sdfrbp_2 | reset_b_pulse | CLK | 0.100288 | 186.87 | 186.56 | 0.31 | 9.33 |
| sg13g2_sdfrbp_2 | reset_b_pulse | CLK | 0.271076 | 451.79 | 451.79 | 0.00 | 22.59 |

## Tables

Values are in ps. A pulse marked (edge) passed with no flat top, so its width is its own ramp.

### sg13g2_dfrbp_1 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 129.9 | 105.8 | 92.8 | 76.9 | 65.6 | 56.2 | 33.3 | 15.2 | -8.3 | -27.0 |
| 0.14304 | 174.6 | 150.4 | 137.3 | 121.0 | 109.4 | 99.7 | 76.7 | 58.5 | 34.8 | 16.0 |
| 0.26748 | 215.6 | 191.4 | 177.8 | 160.6 | 148.4 | 138.4 | 114.7 | 96.4 | 72.4 | 53.5 |
| 0.39192 | 251.8 | 227.3 | 212.9 | 194.5 | 181.7 | 171.2 | 146.9 | 128.2 | 104.0 | 85.0 |
| 0.51636 | 283.6 | 258.6 | 243.6 | 224.3 | 210.8 | 199.9 | 174.6 | 155.5 | 131.2 | 112.1 |
| 0.70302 | 325.5 | 300.2 | 284.4 | 263.8 | 249.5 | 238.0 | 211.6 | 191.8 | 166.7 | 147.2 |
| 0.88968 | 363.0 | 337.4 | 321.0 | 299.4 | 284.3 | 272.3 | 244.8 | 224.3 | 198.5 | 178.7 |
| 1.263 | 429.6 | 403.4 | 386.1 | 362.9 | 346.6 | 333.6 | 304.4 | 282.7 | 255.6 | 235.2 |
| 1.8852 | 525.0 | 498.1 | 479.8 | 454.8 | 437.1 | 422.9 | 391.5 | 368.4 | 339.7 | 318.2 |
| 2.5074 | 608.4 | 580.8 | 561.9 | 535.7 | 517.0 | 502.1 | 468.9 | 444.8 | 414.7 | 392.5 |

### sg13g2_dfrbp_1 clock_high

| state \ slew (ns) | 0.0186 | 0.033912 | 0.049224 | 0.073858 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0 | 69.0 | 73.2 | 82.0 (edge) | 123.1 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 109.0 | 110.7 | 113.6 | 123.1 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 clock_low

| state \ slew (ns) | 0.0186 | 0.051312 | 0.084025 | 0.089569 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0 | 149.3 | 147.9 | 148.0 | 149.3 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 134.0 | 133.1 | 140.0 (edge) | 149.3 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.046064 | 0.073529 | 0.126288 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| clk0 | 96.6 | 105.5 | 122.5 (edge) | 210.5 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 113.2 | 136.9 | 161.4 | 210.5 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbpq_2 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 132.4 | 107.2 | 93.6 | 77.3 | 65.9 | 56.5 | 33.8 | 15.6 | -8.4 | -27.3 |
| 0.14304 | 177.0 | 151.8 | 138.1 | 121.5 | 109.7 | 100.1 | 77.1 | 58.9 | 34.7 | 15.6 |
| 0.26748 | 217.9 | 192.9 | 178.7 | 161.1 | 148.8 | 138.8 | 115.3 | 96.9 | 72.5 | 53.2 |
| 0.39192 | 254.2 | 228.7 | 213.7 | 195.0 | 182.1 | 171.7 | 147.6 | 128.8 | 104.2 | 84.8 |
| 0.51636 | 285.6 | 259.9 | 244.4 | 224.7 | 211.2 | 200.3 | 175.4 | 156.3 | 131.4 | 111.9 |
| 0.70302 | 327.0 | 301.0 | 284.8 | 264.0 | 249.7 | 238.3 | 212.4 | 192.7 | 167.1 | 147.2 |
| 0.88968 | 364.1 | 337.8 | 320.9 | 299.2 | 284.2 | 272.3 | 245.6 | 225.4 | 199.2 | 178.9 |
| 1.263 | 429.6 | 402.9 | 385.2 | 362.0 | 345.9 | 333.2 | 305.1 | 284.0 | 256.9 | 235.8 |
| 1.8852 | 523.2 | 495.9 | 477.3 | 452.6 | 435.2 | 421.5 | 391.7 | 369.8 | 341.6 | 319.6 |
| 2.5074 | 604.8 | 576.9 | 557.8 | 532.0 | 513.8 | 499.6 | 468.5 | 446.0 | 417.3 | 394.8 |

### sg13g2_dfrbpq_2 clock_high

| state \ slew (ns) | 0.0186 | 0.032454 | 0.046308 | 0.060539 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0 | 61.2 | 67.5 | 77.2 (edge) | 100.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 82.8 | 86.2 | 91.9 | 100.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbpq_2 clock_low

| state \ slew (ns) | 0.0186 | 0.051411 | 0.084222 | 0.088597 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0 | 147.1 | 145.6 | 145.9 | 147.7 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 136.2 | 134.7 | 140.4 (edge) | 147.7 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbpq_2 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.030631 | 0.042662 | 0.066724 | 0.123806 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|---|
| clk0 | 81.4 | 86.1 | 92.9 | 111.2 (edge) | 206.3 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 110.3 | 120.7 | 131.2 | 152.7 | 206.3 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfrbp_2 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 128.1 | 105.0 | 92.8 | 77.4 | 66.5 | 57.3 | 35.0 | 17.4 | -5.8 | -24.3 |
| 0.14304 | 171.9 | 148.8 | 136.4 | 120.7 | 109.4 | 100.0 | 77.5 | 59.8 | 36.4 | 17.8 |
| 0.26748 | 212.6 | 189.4 | 176.4 | 159.8 | 148.0 | 138.3 | 115.3 | 97.3 | 73.8 | 55.1 |
| 0.39192 | 248.5 | 225.0 | 211.3 | 193.5 | 181.2 | 170.9 | 147.2 | 129.0 | 105.3 | 86.4 |
| 0.51636 | 280.1 | 256.2 | 241.8 | 223.1 | 210.1 | 199.4 | 174.9 | 156.3 | 132.3 | 113.4 |
| 0.70302 | 321.9 | 297.6 | 282.5 | 262.6 | 248.7 | 237.4 | 211.7 | 192.4 | 167.8 | 148.6 |
| 0.88968 | 359.3 | 334.7 | 318.9 | 298.1 | 283.5 | 271.6 | 244.8 | 224.9 | 199.6 | 179.9 |
| 1.263 | 425.7 | 400.6 | 383.9 | 361.4 | 345.6 | 332.9 | 304.4 | 283.2 | 256.6 | 236.3 |
| 1.8852 | 521.0 | 495.1 | 477.6 | 453.4 | 436.2 | 422.3 | 391.4 | 368.8 | 340.6 | 319.4 |
| 2.5074 | 604.3 | 578.0 | 559.9 | 534.5 | 516.3 | 501.7 | 469.0 | 445.0 | 415.6 | 393.6 |

### sg13g2_sdfrbp_2 clock_high

| state \ slew (ns) | 0.0186 | 0.038031 | 0.057463 | 0.094577 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0_d | 89.2 | 89.8 | 95.8 (edge) | 157.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture0_scd | 89.2 | 89.8 | 95.8 (edge) | 157.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_d | 142.6 | 144.1 | 147.3 | 157.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_scd | 142.6 | 144.1 | 147.3 | 157.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfrbp_2 clock_low

| state \ slew (ns) | 0.0186 | 0.050542 | 0.082484 | 0.08961 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0_d | 149.5 | 148.1 | 148.2 | 149.4 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture0_scd | 149.5 | 148.1 | 148.2 | 149.4 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_d | 130.3 | 130.0 | 137.5 (edge) | 149.4 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_scd | 130.3 | 130.0 | 137.5 (edge) | 149.4 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfrbp_2 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.048827 | 0.079054 | 0.12702 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| clk0 | 107.5 | 115.4 | 131.8 (edge) | 211.7 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 114.3 | 140.2 | 167.1 | 211.7 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfbbp_1 reset_b_recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 76.7 | 49.1 | 27.9 | -1.8 | -23.6 | -41.3 | -82.2 | -113.2 | -154.3 | -188.0 |
| 0.14304 | 129.3 | 101.7 | 80.5 | 50.8 | 28.8 | 11.0 | -29.9 | -61.1 | -102.3 | -135.9 |
| 0.26748 | 169.1 | 141.5 | 120.1 | 90.1 | 67.9 | 49.8 | 8.5 | -22.8 | -64.2 | -97.9 |
| 0.39192 | 200.0 | 172.5 | 151.0 | 120.6 | 98.1 | 79.9 | 38.2 | 6.6 | -35.0 | -68.8 |
| 0.51636 | 226.1 | 198.5 | 176.9 | 146.3 | 123.6 | 105.2 | 63.0 | 31.2 | -10.6 | -44.5 |
| 0.70302 | 259.4 | 231.7 | 210.0 | 179.0 | 156.1 | 137.4 | 94.8 | 62.6 | 20.4 | -13.7 |
| 0.88968 | 288.1 | 260.4 | 238.5 | 207.2 | 184.0 | 165.1 | 122.0 | 89.5 | 47.0 | 12.7 |
| 1.263 | 336.7 | 308.9 | 286.7 | 254.9 | 231.2 | 211.9 | 168.0 | 135.0 | 91.9 | 57.1 |
| 1.8852 | 402.3 | 374.2 | 351.6 | 319.0 | 294.8 | 275.1 | 230.1 | 196.3 | 152.3 | 116.9 |
| 2.5074 | 456.9 | 428.5 | 405.4 | 372.3 | 347.5 | 327.3 | 281.4 | 247.0 | 202.2 | 166.2 |

### sg13g2_sdfbbp_1 set_b_recovery d0_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 37.8 | 9.3 | -14.6 | -50.9 | -79.1 | -102.6 | -157.1 | -198.0 | -226.0 | -250.0 | -290.4 |
| 0.08082 | 60.4 | 31.7 | 7.4 | -29.1 | -57.5 | -80.9 | -135.0 | -175.6 | -203.3 | -227.3 | -267.6 |
| 0.14304 | 80.8 | 51.7 | 27.2 | -9.5 | -37.8 | -61.2 | -115.2 | -155.7 | -183.3 | -207.3 | -247.3 |
| 0.26748 | 115.4 | 85.8 | 61.3 | 24.7 | -3.5 | -27.0 | -81.4 | -122.2 | -150.0 | -174.0 | -214.2 |
| 0.39192 | 145.9 | 116.1 | 91.5 | 54.8 | 26.6 | 3.0 | -51.7 | -93.0 | -121.2 | -145.6 | -186.3 |
| 0.51636 | 178.3 | 147.9 | 123.0 | 86.3 | 58.1 | 34.6 | -20.1 | -61.6 | -90.1 | -114.9 | -156.5 |
| 0.70302 | 233.7 | 200.2 | 172.8 | 133.8 | 104.9 | 81.1 | 26.2 | -15.1 | -43.7 | -68.6 | -110.6 |
| 0.88968 | 304.2 | 266.4 | 236.1 | 190.3 | 156.7 | 130.2 | 72.3 | 29.9 | 0.8 | -24.3 | -67.0 |
| 1.07634 | 390.1 | 345.1 | 309.5 | 260.4 | 222.7 | 190.9 | 122.4 | 75.9 | 45.2 | 19.1 | -24.8 |
| 1.263 | 481.6 | 432.7 | 392.3 | 334.3 | 294.4 | 261.8 | 182.9 | 127.3 | 92.4 | 63.7 | 17.1 |
| 1.5741 | 636.7 | 582.0 | 536.7 | 469.6 | 419.5 | 380.0 | 297.3 | 232.3 | 187.2 | 149.9 | 92.0 |
| 1.8852 | 792.6 | 732.1 | 682.4 | 608.4 | 553.1 | 507.5 | 407.5 | 341.2 | 294.6 | 252.2 | 181.9 |
| 2.5074 | 1102.9 | 1032.3 | 974.0 | 887.2 | 822.0 | 768.5 | 646.2 | 555.9 | 497.7 | 451.6 | 377.5 |

### sg13g2_sdfbbp_1 clock_high

| state \ slew (ns) | 0.0186 | 0.040678 | 0.062755 | 0.069937 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0_d | 105.5 | 107.2 | 112.9 | 116.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture0_scd | 105.5 | 107.2 | 112.9 | 116.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_d | 104.3 | 102.9 | 104.6 (edge) | 116.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_scd | 104.3 | 102.9 | 104.6 (edge) | 116.6 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfbbp_1 clock_low

| state \ slew (ns) | 0.0186 | 0.048501 | 0.078402 | 0.104962 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0_d | 177.4 | 175.8 | 174.6 | 174.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture0_scd | 177.3 | 175.7 | 174.5 | 174.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_d | 126.8 | 125.8 | 130.7 (edge) | 174.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1_scd | 127.0 | 125.9 | 130.7 (edge) | 174.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfbbp_1 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.055933 | 0.074599 | 0.093266 | 0.100165 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|---|
| clk0 | 145.9 | 151.1 | 156.3 | 163.6 | 166.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 129.9 | 136.2 | 144.0 | 155.4 (edge) | 166.9 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_sdfbbp_1 set_b_pulse

| state \ slew (ns) | 0.0186 | 0.054105 | 0.08961 | 0.092072 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| clk0 | 92.5 | 115.6 | 149.4 (edge) | 153.5 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 85.6 | 117.3 | 151.0 | 153.5 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dllrq_1 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -11.4 | -38.9 | -59.1 | -87.4 | -108.1 | -124.9 | -162.0 | -188.4 | -219.8 | -242.5 |
| 0.08082 | 1.8 | -24.4 | -43.8 | -71.2 | -91.7 | -108.2 | -145.2 | -171.5 | -203.2 | -226.2 |
| 0.14304 | 13.4 | -12.6 | -31.9 | -59.2 | -79.5 | -95.9 | -133.0 | -159.5 | -191.7 | -215.0 |
| 0.26748 | 29.3 | 3.5 | -15.6 | -42.9 | -63.1 | -79.6 | -116.5 | -143.2 | -175.9 | -199.9 |
| 0.39192 | 40.9 | 15.1 | -4.1 | -31.4 | -51.6 | -68.0 | -104.7 | -131.4 | -164.2 | -188.5 |
| 0.51636 | 50.5 | 24.6 | 5.4 | -22.0 | -42.2 | -58.6 | -95.2 | -121.7 | -154.5 | -178.9 |
| 0.88968 | 73.6 | 47.8 | 28.6 | 1.2 | -19.1 | -35.5 | -71.9 | -98.2 | -130.8 | -155.1 |
| 1.263 | 93.6 | 67.8 | 48.6 | 21.2 | 1.0 | -15.4 | -51.7 | -78.0 | -110.3 | -134.4 |
| 1.8852 | 123.0 | 97.2 | 78.1 | 50.8 | 30.5 | 14.3 | -21.9 | -48.0 | -80.1 | -104.0 |
| 2.5074 | 148.6 | 122.8 | 103.7 | 76.5 | 56.3 | 40.1 | 4.1 | -21.9 | -53.9 | -77.7 |

### sg13g2_dllrq_1 enable_low

| state \ slew (ns) | 0.0186 | 0.041068 | 0.052302 | 0.063536 | 0.066579 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|---|
| capture0 | 87.0 | 94.6 | 101.0 | 108.5 | 111.0 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 104.3 | 102.8 | 102.6 | 105.9 (edge) | 111.0 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dllrq_1 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.040911 | 0.063221 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|
| gate_n1 | 76.4 | 89.3 | 105.4 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dlhrq_1 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -9.0 | -32.6 | -51.1 | -76.9 | -95.5 | -110.4 | -144.3 | -169.8 | -202.7 | -228.9 |
| 0.08082 | 11.0 | -13.3 | -32.6 | -59.8 | -79.6 | -95.5 | -132.0 | -159.5 | -195.5 | -224.5 |
| 0.14304 | 26.3 | 1.7 | -18.4 | -46.9 | -67.8 | -84.7 | -123.4 | -152.9 | -191.5 | -222.9 |
| 0.26748 | 47.1 | 22.3 | 1.5 | -28.2 | -50.4 | -68.5 | -110.5 | -142.5 | -184.7 | -219.0 |
| 0.39192 | 61.6 | 36.9 | 15.9 | -14.3 | -37.0 | -55.6 | -99.1 | -132.6 | -177.2 | -213.7 |
| 0.51636 | 73.0 | 48.4 | 27.5 | -3.0 | -25.9 | -44.7 | -88.9 | -123.2 | -169.2 | -207.1 |
| 0.88968 | 99.6 | 75.3 | 54.6 | 24.1 | 1.0 | -18.1 | -62.9 | -98.1 | -145.7 | -185.4 |
| 1.263 | 121.6 | 97.5 | 77.0 | 46.7 | 23.5 | 4.4 | -40.6 | -76.0 | -124.0 | -164.2 |
| 1.8852 | 153.5 | 129.8 | 109.6 | 79.4 | 56.3 | 37.1 | -8.1 | -43.5 | -91.7 | -132.2 |
| 2.5074 | 181.1 | 157.5 | 137.6 | 107.6 | 84.6 | 65.4 | 20.2 | -15.3 | -63.6 | -104.3 |

### sg13g2_dlhrq_1 enable_high

| state \ slew (ns) | 0.0186 | 0.030115 | 0.04163 | 0.053976 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|---|
| capture0 | 62.1 | 64.2 | 69.4 (edge) | 90.0 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 79.4 | 81.4 | 84.6 | 90.0 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dlhrq_1 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.040911 | 0.063221 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|---|---|
| gate0 | 76.3 | 89.2 | 105.4 (edge) | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 129.5 | 105.4 | 92.5 | 76.6 | 65.4 | 56.0 | 33.0 | 15.0 | -8.6 | -27.2 |
| 0.14304 | 174.1 | 150.0 | 137.1 | 120.8 | 109.2 | 99.5 | 76.4 | 58.2 | 34.5 | 15.7 |
| 0.26748 | 215.1 | 191.1 | 177.5 | 160.3 | 148.2 | 138.2 | 114.5 | 96.1 | 72.2 | 53.2 |
| 0.39192 | 251.4 | 226.9 | 212.6 | 194.3 | 181.5 | 171.0 | 146.6 | 127.9 | 103.8 | 84.7 |
| 0.51636 | 283.1 | 258.3 | 243.3 | 224.1 | 210.6 | 199.7 | 174.4 | 155.3 | 130.9 | 111.7 |
| 0.70302 | 325.0 | 299.8 | 284.1 | 263.6 | 249.3 | 237.8 | 211.4 | 191.5 | 166.3 | 146.9 |
| 0.88968 | 362.5 | 337.0 | 320.7 | 299.2 | 284.1 | 272.0 | 244.5 | 224.0 | 198.2 | 178.3 |
| 1.263 | 429.1 | 403.0 | 385.8 | 362.6 | 346.3 | 333.3 | 304.1 | 282.4 | 255.3 | 234.8 |
| 1.8852 | 524.4 | 497.6 | 479.4 | 454.5 | 436.7 | 422.6 | 391.2 | 368.0 | 339.3 | 317.8 |
| 2.5074 | 607.8 | 580.4 | 561.5 | 535.4 | 516.7 | 501.8 | 468.6 | 444.4 | 414.3 | 392.1 |

### sg13g2_dfrbp_1 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -103.0 | -84.6 | -74.4 | -60.8 | -50.9 | -42.7 | -23.0 | -7.4 | 13.6 | 30.7 |
| 0.14304 | -147.6 | -129.1 | -118.7 | -104.7 | -94.5 | -86.0 | -66.2 | -50.6 | -29.5 | -12.2 |
| 0.26748 | -188.2 | -169.2 | -158.2 | -143.4 | -132.7 | -124.1 | -103.9 | -88.2 | -67.1 | -49.7 |
| 0.39192 | -222.3 | -202.7 | -191.0 | -175.5 | -164.5 | -155.6 | -135.2 | -119.5 | -98.4 | -81.0 |
| 0.51636 | -251.8 | -231.7 | -219.5 | -203.5 | -192.1 | -183.0 | -162.1 | -146.3 | -125.0 | -107.7 |
| 0.70302 | -290.6 | -270.1 | -257.3 | -240.5 | -228.5 | -219.0 | -197.5 | -181.3 | -159.9 | -142.5 |
| 0.88968 | -325.0 | -304.1 | -290.8 | -273.4 | -261.1 | -251.3 | -229.3 | -212.7 | -191.0 | -173.5 |
| 1.263 | -385.1 | -363.9 | -350.1 | -331.9 | -319.1 | -308.9 | -286.0 | -269.0 | -246.7 | -229.0 |
| 1.8852 | -470.0 | -448.7 | -434.4 | -415.7 | -402.5 | -392.0 | -368.5 | -351.0 | -328.4 | -310.3 |
| 2.5074 | -543.2 | -522.1 | -507.6 | -488.7 | -475.4 | -464.9 | -441.3 | -423.7 | -400.9 | -382.9 |

### sg13g2_dfrbpq_2 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 131.9 | 106.8 | 93.3 | 77.1 | 65.7 | 56.3 | 33.4 | 15.3 | -8.7 | -27.7 |
| 0.14304 | 176.5 | 151.5 | 137.9 | 121.3 | 109.5 | 99.9 | 76.9 | 58.6 | 34.3 | 15.2 |
| 0.26748 | 217.5 | 192.5 | 178.4 | 160.9 | 148.6 | 138.6 | 115.0 | 96.5 | 72.2 | 52.9 |
| 0.39192 | 253.7 | 228.3 | 213.4 | 194.8 | 181.9 | 171.5 | 147.3 | 128.5 | 103.8 | 84.4 |
| 0.51636 | 285.1 | 259.5 | 244.0 | 224.5 | 211.0 | 200.1 | 175.2 | 156.0 | 131.1 | 111.5 |
| 0.70302 | 326.5 | 300.6 | 284.4 | 263.7 | 249.4 | 238.0 | 212.1 | 192.4 | 166.8 | 146.8 |
| 0.88968 | 363.6 | 337.3 | 320.6 | 299.0 | 283.9 | 272.0 | 245.3 | 225.1 | 198.9 | 178.5 |
| 1.263 | 429.0 | 402.3 | 384.8 | 361.6 | 345.6 | 332.9 | 304.7 | 283.7 | 256.5 | 235.3 |
| 1.8852 | 522.6 | 495.3 | 476.9 | 452.2 | 434.8 | 421.2 | 391.4 | 369.4 | 341.2 | 319.2 |
| 2.5074 | 604.0 | 576.3 | 557.3 | 531.6 | 513.5 | 499.2 | 468.2 | 445.7 | 416.9 | 394.4 |

### sg13g2_dfrbpq_2 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -100.7 | -82.6 | -72.6 | -59.1 | -49.1 | -40.7 | -20.8 | -5.1 | 15.9 | 33.0 |
| 0.14304 | -145.3 | -127.2 | -116.9 | -103.0 | -92.6 | -84.1 | -64.0 | -48.3 | -27.1 | -9.8 |
| 0.26748 | -185.8 | -167.1 | -156.2 | -141.5 | -130.8 | -122.0 | -101.7 | -85.9 | -64.7 | -47.2 |
| 0.39192 | -219.6 | -200.3 | -188.9 | -173.5 | -162.4 | -153.5 | -132.9 | -117.0 | -95.9 | -78.5 |
| 0.51636 | -248.9 | -229.2 | -217.2 | -201.3 | -189.8 | -180.6 | -159.6 | -143.7 | -122.4 | -105.1 |
| 0.70302 | -287.4 | -267.1 | -254.6 | -237.9 | -226.1 | -216.5 | -194.8 | -178.5 | -157.1 | -139.7 |
| 0.88968 | -321.3 | -300.8 | -287.9 | -270.7 | -258.4 | -248.6 | -226.4 | -209.8 | -188.1 | -170.6 |
| 1.263 | -380.9 | -360.1 | -346.5 | -328.7 | -315.9 | -305.7 | -282.8 | -265.7 | -243.6 | -225.9 |
| 1.8852 | -464.8 | -443.8 | -430.0 | -411.6 | -398.5 | -388.1 | -364.7 | -347.2 | -324.8 | -306.9 |
| 2.5074 | -537.2 | -516.4 | -502.3 | -483.8 | -470.7 | -460.3 | -436.7 | -419.3 | -396.8 | -379.1 |

### sg13g2_sdfrbp_2 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 127.6 | 104.7 | 92.5 | 77.2 | 66.3 | 57.2 | 34.8 | 17.1 | -6.1 | -24.6 |
| 0.14304 | 171.4 | 148.4 | 136.1 | 120.4 | 109.2 | 99.9 | 77.3 | 59.5 | 36.2 | 17.5 |
| 0.26748 | 212.1 | 189.1 | 176.2 | 159.6 | 147.8 | 138.1 | 115.0 | 97.1 | 73.6 | 54.7 |
| 0.39192 | 248.1 | 224.6 | 211.0 | 193.4 | 180.9 | 170.8 | 147.0 | 128.8 | 105.1 | 86.2 |
| 0.51636 | 279.6 | 255.8 | 241.5 | 222.9 | 209.9 | 199.2 | 174.7 | 156.1 | 132.1 | 113.1 |
| 0.70302 | 321.4 | 297.2 | 282.1 | 262.3 | 248.5 | 237.3 | 211.5 | 192.1 | 167.5 | 148.2 |
| 0.88968 | 358.8 | 334.3 | 318.6 | 297.8 | 283.2 | 271.4 | 244.6 | 224.5 | 199.3 | 179.6 |
| 1.263 | 425.2 | 400.1 | 383.6 | 361.1 | 345.4 | 332.7 | 304.1 | 282.9 | 256.3 | 236.0 |
| 1.8852 | 520.5 | 494.7 | 477.2 | 453.1 | 435.9 | 422.1 | 391.1 | 368.4 | 340.2 | 319.0 |
| 2.5074 | 603.8 | 577.6 | 559.5 | 534.2 | 516.0 | 501.4 | 468.7 | 444.8 | 415.2 | 393.3 |

### sg13g2_sdfrbp_2 recovery scd1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 128.1 | 105.0 | 92.7 | 77.4 | 66.5 | 57.3 | 35.0 | 17.4 | -5.8 | -24.3 |
| 0.14304 | 171.9 | 148.8 | 136.4 | 120.7 | 109.4 | 100.0 | 77.5 | 59.8 | 36.5 | 17.8 |
| 0.26748 | 212.6 | 189.4 | 176.4 | 159.8 | 148.0 | 138.3 | 115.3 | 97.3 | 73.8 | 55.0 |
| 0.39192 | 248.5 | 224.9 | 211.3 | 193.6 | 181.1 | 171.0 | 147.3 | 129.0 | 105.4 | 86.4 |
| 0.51636 | 280.1 | 256.2 | 241.8 | 223.1 | 210.1 | 199.5 | 174.9 | 156.3 | 132.4 | 113.4 |
| 0.70302 | 321.9 | 297.6 | 282.5 | 262.6 | 248.7 | 237.5 | 211.7 | 192.4 | 167.8 | 148.5 |
| 0.88968 | 359.3 | 334.7 | 319.0 | 298.0 | 283.4 | 271.6 | 244.8 | 224.8 | 199.5 | 179.9 |
| 1.263 | 425.7 | 400.6 | 383.9 | 361.4 | 345.6 | 332.9 | 304.4 | 283.2 | 256.6 | 236.4 |
| 1.8852 | 521.0 | 495.2 | 477.6 | 453.3 | 436.1 | 422.3 | 391.4 | 368.7 | 340.5 | 319.3 |
| 2.5074 | 604.3 | 578.0 | 559.9 | 534.5 | 516.3 | 501.7 | 469.0 | 445.1 | 415.5 | 393.6 |

### sg13g2_sdfrbp_2 recovery scd1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 127.6 | 104.7 | 92.5 | 77.2 | 66.3 | 57.2 | 34.8 | 17.1 | -6.1 | -24.6 |
| 0.14304 | 171.4 | 148.4 | 136.1 | 120.4 | 109.2 | 99.9 | 77.3 | 59.5 | 36.2 | 17.5 |
| 0.26748 | 212.1 | 189.1 | 176.2 | 159.6 | 147.8 | 138.1 | 115.0 | 97.1 | 73.6 | 54.7 |
| 0.39192 | 248.1 | 224.6 | 211.0 | 193.4 | 180.9 | 170.8 | 147.0 | 128.8 | 105.1 | 86.2 |
| 0.51636 | 279.6 | 255.8 | 241.5 | 222.9 | 209.9 | 199.2 | 174.7 | 156.1 | 132.1 | 113.1 |
| 0.70302 | 321.4 | 297.2 | 282.1 | 262.3 | 248.5 | 237.3 | 211.5 | 192.1 | 167.5 | 148.2 |
| 0.88968 | 358.8 | 334.3 | 318.6 | 297.8 | 283.2 | 271.4 | 244.6 | 224.5 | 199.3 | 179.6 |
| 1.263 | 425.2 | 400.1 | 383.6 | 361.1 | 345.4 | 332.7 | 304.1 | 282.9 | 256.3 | 236.0 |
| 1.8852 | 520.5 | 494.7 | 477.2 | 453.1 | 435.9 | 422.1 | 391.1 | 368.4 | 340.2 | 319.0 |
| 2.5074 | 603.8 | 577.6 | 559.5 | 534.2 | 516.0 | 501.4 | 468.7 | 444.8 | 415.2 | 393.3 |

### sg13g2_sdfrbp_2 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -105.9 | -87.4 | -77.0 | -63.6 | -53.7 | -45.6 | -26.0 | -10.5 | 10.5 | 27.6 |
| 0.14304 | -149.7 | -131.1 | -120.6 | -106.5 | -96.5 | -88.1 | -68.4 | -52.8 | -31.8 | -14.5 |
| 0.26748 | -190.1 | -170.9 | -159.7 | -145.0 | -134.4 | -125.9 | -105.8 | -90.2 | -69.1 | -51.6 |
| 0.39192 | -224.1 | -204.3 | -192.6 | -177.2 | -166.2 | -157.4 | -137.1 | -121.4 | -100.3 | -82.8 |
| 0.51636 | -253.6 | -233.4 | -221.2 | -205.1 | -193.8 | -184.7 | -164.0 | -148.2 | -127.0 | -109.7 |
| 0.70302 | -292.6 | -271.9 | -259.0 | -242.1 | -230.3 | -220.8 | -199.4 | -183.3 | -161.9 | -144.4 |
| 0.88968 | -327.0 | -305.9 | -292.6 | -275.3 | -263.0 | -253.2 | -231.3 | -214.7 | -193.0 | -175.5 |
| 1.263 | -387.5 | -366.1 | -352.1 | -333.9 | -321.2 | -311.0 | -288.2 | -271.1 | -248.9 | -231.0 |
| 1.8852 | -472.8 | -451.4 | -436.9 | -418.2 | -405.0 | -394.4 | -370.9 | -353.4 | -330.7 | -312.6 |
| 2.5074 | -546.5 | -525.3 | -510.7 | -491.7 | -478.4 | -467.8 | -444.0 | -426.4 | -403.5 | -385.4 |

### sg13g2_sdfbbp_1 reset_b_recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 73.0 | 45.4 | 24.4 | -5.1 | -26.9 | -44.6 | -85.6 | -116.7 | -158.3 | -192.3 |
| 0.14304 | 125.6 | 98.0 | 77.0 | 47.4 | 25.5 | 7.7 | -33.3 | -64.7 | -106.1 | -140.1 |
| 0.26748 | 165.2 | 137.7 | 116.6 | 86.6 | 64.5 | 46.4 | 4.9 | -26.5 | -68.1 | -102.1 |
| 0.39192 | 196.2 | 168.7 | 147.4 | 117.1 | 94.7 | 76.4 | 34.6 | 2.9 | -39.0 | -73.0 |
| 0.51636 | 222.2 | 194.7 | 173.2 | 142.7 | 120.0 | 101.6 | 59.4 | 27.4 | -14.6 | -48.8 |
| 0.70302 | 255.5 | 227.8 | 206.2 | 175.3 | 152.3 | 133.7 | 90.9 | 58.7 | 16.3 | -18.0 |
| 0.88968 | 284.1 | 256.4 | 234.6 | 203.4 | 180.2 | 161.2 | 118.0 | 85.5 | 42.8 | 8.3 |
| 1.263 | 332.5 | 304.7 | 282.6 | 250.8 | 227.1 | 207.9 | 163.8 | 130.7 | 87.4 | 52.5 |
| 1.8852 | 398.0 | 369.8 | 347.2 | 314.7 | 290.4 | 270.6 | 225.5 | 191.6 | 147.5 | 111.9 |
| 2.5074 | 452.5 | 424.0 | 400.9 | 367.7 | 342.9 | 322.7 | 276.6 | 242.1 | 197.1 | 160.9 |

### sg13g2_sdfbbp_1 reset_b_recovery scd1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 76.7 | 49.1 | 27.9 | -1.8 | -23.6 | -41.4 | -82.2 | -113.2 | -154.4 | -188.1 |
| 0.14304 | 129.3 | 101.7 | 80.5 | 50.8 | 28.8 | 11.0 | -29.9 | -61.1 | -102.3 | -136.0 |
| 0.26748 | 169.1 | 141.5 | 120.1 | 90.1 | 67.9 | 49.8 | 8.5 | -22.9 | -64.2 | -97.9 |
| 0.39192 | 200.0 | 172.5 | 151.0 | 120.6 | 98.1 | 79.9 | 38.1 | 6.6 | -35.0 | -68.8 |
| 0.51636 | 226.1 | 198.5 | 176.9 | 146.3 | 123.6 | 105.2 | 63.1 | 31.2 | -10.6 | -44.6 |
| 0.70302 | 259.4 | 231.8 | 210.0 | 179.0 | 156.1 | 137.4 | 94.7 | 62.5 | 20.4 | -13.7 |
| 0.88968 | 288.1 | 260.4 | 238.5 | 207.2 | 184.0 | 165.1 | 122.0 | 89.5 | 47.0 | 12.6 |
| 1.263 | 336.7 | 308.9 | 286.7 | 254.9 | 231.2 | 212.0 | 168.1 | 135.0 | 91.9 | 57.2 |
| 1.8852 | 402.4 | 374.2 | 351.6 | 319.0 | 294.8 | 275.1 | 230.1 | 196.3 | 152.3 | 116.9 |
| 2.5074 | 456.9 | 428.5 | 405.5 | 372.3 | 347.5 | 327.4 | 281.4 | 247.0 | 202.2 | 166.3 |

### sg13g2_sdfbbp_1 reset_b_recovery scd1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 73.0 | 45.4 | 24.4 | -5.1 | -26.9 | -44.7 | -85.6 | -116.8 | -158.3 | -192.3 |
| 0.14304 | 125.6 | 98.0 | 77.0 | 47.4 | 25.5 | 7.7 | -33.4 | -64.7 | -106.1 | -140.1 |
| 0.26748 | 165.3 | 137.8 | 116.6 | 86.6 | 64.5 | 46.4 | 4.9 | -26.5 | -68.2 | -102.2 |
| 0.39192 | 196.2 | 168.7 | 147.4 | 117.1 | 94.6 | 76.4 | 34.5 | 2.8 | -39.0 | -73.0 |
| 0.51636 | 222.2 | 194.7 | 173.2 | 142.7 | 120.0 | 101.6 | 59.3 | 27.4 | -14.6 | -48.8 |
| 0.70302 | 255.5 | 227.9 | 206.2 | 175.4 | 152.4 | 133.6 | 90.9 | 58.6 | 16.3 | -18.1 |
| 0.88968 | 284.1 | 256.4 | 234.6 | 203.4 | 180.1 | 161.2 | 118.1 | 85.4 | 42.7 | 8.2 |
| 1.263 | 332.6 | 304.7 | 282.6 | 250.8 | 227.2 | 207.9 | 163.8 | 130.7 | 87.4 | 52.5 |
| 1.8852 | 398.0 | 369.9 | 347.2 | 314.7 | 290.4 | 270.6 | 225.5 | 191.6 | 147.4 | 111.9 |
| 2.5074 | 452.5 | 424.0 | 401.0 | 367.7 | 342.9 | 322.7 | 276.6 | 242.0 | 197.1 | 161.0 |

### sg13g2_sdfbbp_1 reset_b_removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -44.8 | -20.4 | -1.8 | 25.0 | 45.3 | 62.0 | 101.1 | 131.5 | 172.3 | 205.9 |
| 0.14304 | -97.5 | -72.9 | -54.2 | -27.2 | -6.9 | 9.9 | 49.1 | 79.5 | 120.1 | 153.7 |
| 0.26748 | -136.5 | -111.7 | -92.8 | -65.5 | -44.9 | -28.0 | 11.4 | 41.8 | 82.4 | 115.8 |
| 0.39192 | -166.7 | -141.7 | -122.6 | -95.0 | -74.3 | -57.2 | -17.6 | 12.9 | 53.5 | 87.0 |
| 0.51636 | -191.8 | -166.7 | -147.4 | -119.6 | -98.7 | -81.5 | -41.7 | -11.1 | 29.6 | 63.0 |
| 0.70302 | -223.5 | -198.4 | -178.9 | -150.7 | -129.6 | -112.3 | -72.3 | -41.6 | -0.7 | 32.8 |
| 0.88968 | -250.6 | -225.3 | -205.7 | -177.4 | -156.1 | -138.7 | -98.4 | -67.5 | -26.4 | 7.1 |
| 1.263 | -295.8 | -270.6 | -250.7 | -222.1 | -200.5 | -182.9 | -142.1 | -110.9 | -69.7 | -35.9 |
| 1.8852 | -355.7 | -330.4 | -310.5 | -281.5 | -259.7 | -241.7 | -200.3 | -168.8 | -127.0 | -92.9 |
| 2.5074 | -404.4 | -379.2 | -359.2 | -330.0 | -308.0 | -289.8 | -248.0 | -216.1 | -174.0 | -139.6 |

### sg13g2_sdfbbp_1 set_b_recovery d0_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 32.5 | 3.9 | -20.3 | -57.1 | -85.8 | -110.0 | -166.0 | -207.7 | -236.0 | -260.3 | -301.1 |
| 0.08082 | 55.1 | 26.1 | 1.6 | -35.4 | -64.2 | -88.1 | -143.6 | -185.0 | -213.1 | -237.5 | -278.2 |
| 0.14304 | 75.2 | 45.9 | 21.2 | -15.9 | -44.5 | -68.4 | -123.6 | -164.9 | -193.1 | -217.4 | -258.3 |
| 0.26748 | 109.3 | 79.7 | 55.0 | 18.0 | -10.6 | -34.4 | -89.8 | -131.5 | -160.1 | -184.7 | -226.0 |
| 0.39192 | 140.0 | 110.1 | 85.4 | 48.3 | 19.7 | -4.1 | -59.9 | -102.3 | -131.3 | -156.4 | -198.6 |
| 0.51636 | 173.2 | 142.4 | 117.1 | 79.9 | 51.3 | 27.4 | -28.4 | -70.9 | -100.3 | -125.9 | -169.1 |
| 0.70302 | 230.6 | 196.1 | 167.9 | 127.5 | 97.8 | 73.4 | 17.3 | -25.3 | -54.8 | -80.6 | -124.4 |
| 0.88968 | 303.2 | 263.7 | 231.7 | 184.2 | 149.6 | 122.3 | 62.6 | 19.0 | -11.0 | -37.1 | -81.6 |
| 1.07634 | 389.7 | 344.6 | 307.7 | 254.5 | 214.5 | 181.8 | 111.8 | 64.1 | 32.6 | 5.5 | -40.1 |
| 1.263 | 481.5 | 432.5 | 392.1 | 332.2 | 288.3 | 252.4 | 170.1 | 113.7 | 78.2 | 48.9 | 1.0 |
| 1.5741 | 636.8 | 581.9 | 536.7 | 469.5 | 418.8 | 377.4 | 284.7 | 214.6 | 168.3 | 130.6 | 72.7 |
| 1.8852 | 792.5 | 732.1 | 682.3 | 608.3 | 552.9 | 507.3 | 402.9 | 327.3 | 274.9 | 229.5 | 156.9 |
| 2.5074 | 1102.9 | 1032.2 | 974.0 | 887.1 | 822.0 | 768.5 | 646.0 | 554.9 | 493.1 | 441.2 | 355.1 |

### sg13g2_sdfbbp_1 set_b_recovery scd0_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 37.8 | 9.3 | -14.6 | -50.9 | -79.2 | -102.7 | -157.2 | -198.1 | -226.0 | -250.1 | -290.4 |
| 0.08082 | 60.4 | 31.6 | 7.4 | -29.2 | -57.5 | -80.9 | -135.0 | -175.6 | -203.3 | -227.3 | -267.6 |
| 0.14304 | 80.8 | 51.6 | 27.1 | -9.5 | -37.8 | -61.2 | -115.2 | -155.7 | -183.4 | -207.3 | -247.4 |
| 0.26748 | 115.4 | 85.8 | 61.3 | 24.7 | -3.6 | -27.1 | -81.4 | -122.2 | -150.0 | -174.0 | -214.2 |
| 0.39192 | 145.9 | 116.1 | 91.5 | 54.8 | 26.6 | 3.0 | -51.8 | -93.0 | -121.2 | -145.6 | -186.3 |
| 0.51636 | 178.3 | 147.9 | 123.0 | 86.3 | 58.1 | 34.6 | -20.1 | -61.6 | -90.1 | -114.9 | -156.5 |
| 0.70302 | 233.7 | 200.2 | 172.8 | 133.8 | 104.9 | 81.1 | 26.2 | -15.1 | -43.7 | -68.6 | -110.6 |
| 0.88968 | 304.2 | 266.4 | 236.1 | 190.3 | 156.6 | 130.2 | 72.3 | 29.9 | 0.9 | -24.3 | -67.0 |
| 1.07634 | 390.1 | 345.1 | 309.5 | 260.4 | 222.7 | 190.9 | 122.4 | 75.9 | 45.3 | 19.1 | -24.8 |
| 1.263 | 481.6 | 432.7 | 392.3 | 334.3 | 294.4 | 261.8 | 182.9 | 127.2 | 92.4 | 63.7 | 17.1 |
| 1.5741 | 636.8 | 581.9 | 536.8 | 469.6 | 419.5 | 380.0 | 297.3 | 232.2 | 187.2 | 149.9 | 92.0 |
| 1.8852 | 792.5 | 732.1 | 682.4 | 608.3 | 553.0 | 507.5 | 407.5 | 341.2 | 294.6 | 252.3 | 181.9 |
| 2.5074 | 1102.9 | 1032.3 | 974.0 | 887.2 | 822.0 | 768.4 | 646.2 | 555.8 | 497.7 | 451.6 | 377.5 |

### sg13g2_sdfbbp_1 set_b_recovery scd0_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 32.5 | 3.8 | -20.4 | -57.1 | -85.8 | -110.0 | -166.0 | -207.7 | -236.0 | -260.3 | -301.1 |
| 0.08082 | 55.0 | 26.1 | 1.6 | -35.5 | -64.3 | -88.1 | -143.5 | -185.0 | -213.1 | -237.4 | -278.2 |
| 0.14304 | 75.2 | 45.8 | 21.2 | -15.9 | -44.6 | -68.4 | -123.6 | -164.9 | -193.1 | -217.4 | -258.3 |
| 0.26748 | 109.3 | 79.7 | 54.9 | 18.0 | -10.6 | -34.4 | -89.8 | -131.5 | -160.1 | -184.7 | -226.0 |
| 0.39192 | 140.0 | 110.1 | 85.3 | 48.3 | 19.8 | -4.2 | -60.0 | -102.3 | -131.3 | -156.5 | -198.7 |
| 0.51636 | 173.2 | 142.4 | 117.2 | 79.9 | 51.3 | 27.4 | -28.4 | -70.9 | -100.3 | -125.9 | -169.1 |
| 0.70302 | 230.6 | 196.1 | 167.9 | 127.5 | 97.7 | 73.4 | 17.3 | -25.3 | -54.8 | -80.6 | -124.4 |
| 0.88968 | 303.1 | 263.7 | 231.6 | 184.2 | 149.6 | 122.3 | 62.6 | 19.0 | -11.0 | -37.1 | -81.5 |
| 1.07634 | 389.7 | 344.7 | 307.8 | 254.5 | 214.5 | 181.8 | 111.8 | 64.1 | 32.5 | 5.5 | -40.2 |
| 1.263 | 481.5 | 432.5 | 392.1 | 332.2 | 288.3 | 252.4 | 170.1 | 113.7 | 78.2 | 48.9 | 1.0 |
| 1.5741 | 636.7 | 581.8 | 536.6 | 469.6 | 418.8 | 377.4 | 284.8 | 214.6 | 168.3 | 130.6 | 72.7 |
| 1.8852 | 792.5 | 732.2 | 682.3 | 608.3 | 552.9 | 507.4 | 402.8 | 327.3 | 274.9 | 229.5 | 156.9 |
| 2.5074 | 1102.9 | 1032.2 | 973.9 | 887.1 | 822.0 | 768.5 | 646.0 | 554.9 | 493.0 | 441.2 | 355.1 |

### sg13g2_sdfbbp_1 set_b_removal d0_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 22.3 | 49.4 | 72.4 | 106.1 | 131.7 | 152.8 | 201.6 | 238.6 | 264.3 | 287.0 | 326.0 |
| 0.08082 | 1.1 | 28.5 | 51.3 | 84.7 | 110.2 | 131.1 | 179.7 | 216.6 | 242.3 | 265.0 | 304.0 |
| 0.14304 | -15.2 | 12.3 | 35.0 | 68.3 | 93.6 | 114.4 | 162.7 | 199.5 | 225.2 | 247.8 | 286.8 |
| 0.26748 | -38.6 | -11.4 | 11.2 | 44.4 | 69.5 | 90.1 | 138.2 | 174.7 | 200.3 | 222.9 | 261.8 |
| 0.39192 | -56.3 | -29.1 | -6.5 | 26.6 | 51.6 | 72.1 | 119.9 | 156.3 | 181.9 | 204.3 | 243.2 |
| 0.51636 | -70.8 | -43.6 | -20.9 | 12.1 | 37.0 | 57.5 | 105.1 | 141.5 | 166.9 | 189.3 | 228.0 |
| 0.70302 | -89.2 | -61.9 | -39.2 | -6.1 | 18.8 | 39.3 | 86.7 | 122.9 | 148.2 | 170.6 | 209.2 |
| 0.88968 | -105.1 | -77.9 | -55.1 | -22.0 | 3.0 | 23.4 | 70.8 | 106.9 | 132.2 | 154.5 | 192.9 |
| 1.07634 | -119.7 | -92.4 | -69.7 | -36.5 | -11.5 | 9.0 | 56.3 | 92.4 | 117.6 | 139.8 | 178.2 |
| 1.263 | -133.3 | -106.1 | -83.3 | -50.1 | -25.2 | -4.6 | 42.7 | 78.7 | 103.9 | 126.1 | 164.4 |
| 1.5741 | -154.9 | -127.6 | -104.8 | -71.6 | -46.5 | -26.0 | 21.2 | 57.2 | 82.4 | 104.5 | 142.8 |
| 1.8852 | -175.2 | -147.8 | -125.0 | -91.8 | -66.8 | -46.3 | 1.0 | 36.9 | 62.0 | 84.2 | 122.4 |
| 2.5074 | -212.6 | -185.3 | -162.6 | -129.3 | -104.2 | -83.7 | -36.4 | -0.6 | 24.5 | 46.6 | 84.7 |

### sg13g2_dllrq_1 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -20.8 | -46.5 | -65.6 | -92.8 | -112.9 | -129.1 | -165.1 | -190.4 | -220.6 | -242.1 |
| 0.08082 | -3.7 | -29.5 | -48.5 | -75.5 | -95.5 | -111.6 | -147.5 | -173.1 | -203.6 | -225.6 |
| 0.14304 | 8.6 | -17.2 | -36.2 | -63.1 | -83.2 | -99.3 | -135.3 | -161.1 | -192.1 | -214.6 |
| 0.26748 | 24.8 | -1.0 | -19.9 | -47.0 | -66.9 | -83.0 | -119.1 | -145.2 | -176.8 | -199.7 |
| 0.39192 | 36.0 | 10.3 | -8.6 | -35.7 | -55.6 | -71.7 | -107.7 | -133.7 | -165.5 | -188.6 |
| 0.51636 | 45.2 | 19.5 | 0.5 | -26.5 | -46.5 | -62.5 | -98.4 | -124.3 | -156.1 | -179.4 |
| 0.88968 | 67.6 | 42.0 | 22.9 | -4.1 | -24.1 | -40.2 | -75.8 | -101.5 | -133.0 | -156.3 |
| 1.263 | 86.9 | 61.2 | 42.2 | 15.2 | -4.7 | -20.7 | -56.3 | -81.8 | -113.1 | -136.2 |
| 1.8852 | 115.4 | 89.7 | 70.7 | 43.9 | 24.1 | 8.2 | -27.3 | -52.6 | -83.6 | -106.5 |
| 2.5074 | 140.3 | 114.6 | 95.7 | 68.9 | 49.1 | 33.2 | -2.0 | -27.2 | -58.0 | -80.8 |

### sg13g2_dllrq_1 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 35.2 | 61.2 | 80.7 | 108.8 | 129.7 | 146.6 | 184.2 | 211.2 | 244.0 | 268.1 |
| 0.08082 | 16.9 | 42.6 | 62.0 | 89.8 | 110.5 | 127.4 | 164.8 | 191.7 | 224.4 | 248.5 |
| 0.14304 | 4.2 | 30.0 | 49.3 | 77.0 | 97.6 | 114.4 | 151.7 | 178.6 | 211.3 | 235.4 |
| 0.26748 | -13.7 | 12.0 | 31.2 | 58.9 | 79.5 | 96.1 | 133.3 | 160.1 | 192.9 | 217.0 |
| 0.39192 | -26.8 | -1.0 | 18.2 | 45.8 | 66.2 | 82.8 | 119.9 | 146.6 | 179.3 | 203.5 |
| 0.51636 | -37.4 | -11.6 | 7.6 | 35.2 | 55.6 | 72.1 | 109.1 | 135.7 | 168.4 | 192.5 |
| 0.88968 | -62.7 | -36.8 | -17.6 | 10.0 | 30.3 | 46.8 | 83.5 | 109.9 | 142.3 | 166.4 |
| 1.263 | -83.6 | -57.8 | -38.6 | -11.1 | 9.2 | 25.7 | 62.2 | 88.5 | 120.7 | 144.6 |
| 1.8852 | -114.0 | -88.1 | -68.9 | -41.5 | -21.3 | -5.0 | 31.4 | 57.5 | 89.5 | 113.3 |
| 2.5074 | -140.0 | -114.2 | -95.0 | -67.7 | -47.5 | -31.2 | 5.0 | 31.0 | 62.8 | 86.4 |

### sg13g2_dlhrq_1 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -9.4 | -33.0 | -51.3 | -77.0 | -95.5 | -110.4 | -144.4 | -169.8 | -202.8 | -229.0 |
| 0.08082 | 10.4 | -13.8 | -33.0 | -60.0 | -79.7 | -95.7 | -132.0 | -159.5 | -195.6 | -224.7 |
| 0.14304 | 25.3 | 0.7 | -19.2 | -47.3 | -68.1 | -85.0 | -123.6 | -152.9 | -191.6 | -223.0 |
| 0.26748 | 44.9 | 20.1 | -0.4 | -29.7 | -51.5 | -69.5 | -111.1 | -143.0 | -185.0 | -219.3 |
| 0.39192 | 58.1 | 33.5 | 12.9 | -16.9 | -39.2 | -57.5 | -100.5 | -133.8 | -178.2 | -214.4 |
| 0.51636 | 68.5 | 44.0 | 23.4 | -6.6 | -29.2 | -47.8 | -91.4 | -125.4 | -171.1 | -208.7 |
| 0.88968 | 93.0 | 68.8 | 48.3 | 18.0 | -4.9 | -23.7 | -68.1 | -102.9 | -150.2 | -189.7 |
| 1.263 | 113.8 | 89.8 | 69.4 | 39.1 | 16.2 | -2.9 | -47.7 | -82.7 | -130.5 | -170.6 |
| 1.8852 | 144.4 | 120.6 | 100.5 | 70.3 | 47.3 | 28.2 | -17.0 | -52.4 | -100.5 | -140.9 |
| 2.5074 | 171.0 | 147.4 | 127.4 | 97.5 | 74.5 | 55.3 | 10.1 | -25.4 | -74.0 | -114.6 |

### sg13g2_dlhrq_1 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 19.5 | 44.4 | 65.0 | 94.6 | 117.1 | 135.7 | 179.7 | 214.5 | 262.2 | 302.6 |
| 0.08082 | 0.6 | 25.5 | 46.3 | 76.3 | 98.9 | 117.5 | 161.6 | 196.3 | 244.0 | 284.2 |
| 0.14304 | -13.1 | 11.9 | 33.0 | 63.4 | 86.3 | 105.0 | 149.4 | 184.2 | 231.7 | 271.9 |
| 0.26748 | -33.1 | -8.1 | 13.3 | 44.4 | 67.8 | 87.0 | 132.1 | 167.4 | 215.4 | 255.7 |
| 0.39192 | -47.8 | -22.9 | -1.4 | 29.9 | 53.6 | 73.1 | 118.9 | 154.7 | 203.3 | 244.1 |
| 0.51636 | -59.7 | -35.0 | -13.6 | 17.9 | 41.7 | 61.3 | 107.6 | 143.8 | 193.0 | 234.2 |
| 0.88968 | -87.6 | -63.2 | -42.1 | -10.8 | 13.0 | 32.8 | 79.4 | 116.1 | 166.1 | 208.1 |
| 1.263 | -110.6 | -86.3 | -65.6 | -34.4 | -10.7 | 9.1 | 55.8 | 92.5 | 142.7 | 184.9 |
| 1.8852 | -143.5 | -119.5 | -99.1 | -68.3 | -44.7 | -24.9 | 21.6 | 58.4 | 108.6 | 150.9 |
| 2.5074 | -171.5 | -147.8 | -127.7 | -97.1 | -73.6 | -54.1 | -7.5 | 29.2 | 79.5 | 121.8 |

### sg13g2_dfrbp_1 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -101.6 | -83.5 | -73.5 | -60.2 | -50.4 | -42.2 | -22.6 | -7.1 | 13.9 | 31.1 |
| 0.14304 | -146.2 | -128.0 | -117.8 | -104.1 | -94.0 | -85.6 | -65.9 | -50.2 | -29.2 | -11.9 |
| 0.26748 | -186.8 | -168.0 | -157.1 | -142.7 | -132.2 | -123.6 | -103.5 | -87.9 | -66.7 | -49.3 |
| 0.39192 | -220.7 | -201.3 | -189.9 | -174.8 | -164.0 | -155.2 | -134.8 | -119.2 | -98.1 | -80.6 |
| 0.51636 | -250.1 | -230.3 | -218.4 | -202.7 | -191.5 | -182.5 | -161.7 | -145.9 | -124.7 | -107.3 |
| 0.70302 | -288.7 | -268.4 | -255.9 | -239.5 | -227.9 | -218.5 | -197.1 | -181.0 | -159.6 | -142.1 |
| 0.88968 | -322.8 | -302.2 | -289.3 | -272.5 | -260.4 | -250.8 | -228.9 | -212.3 | -190.6 | -173.0 |
| 1.263 | -382.6 | -361.7 | -348.3 | -330.8 | -318.2 | -308.2 | -285.5 | -268.5 | -246.4 | -228.5 |
| 1.8852 | -466.9 | -446.0 | -432.3 | -414.3 | -401.5 | -391.2 | -367.9 | -350.5 | -327.9 | -309.9 |
| 2.5074 | -539.7 | -519.0 | -505.3 | -487.3 | -474.4 | -464.0 | -440.6 | -423.1 | -400.5 | -382.5 |

### sg13g2_sdfrbp_2 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -104.5 | -86.3 | -76.3 | -63.1 | -53.4 | -45.3 | -25.7 | -10.2 | 10.7 | 27.9 |
| 0.14304 | -148.3 | -130.0 | -119.7 | -106.1 | -96.1 | -87.8 | -68.1 | -52.5 | -31.5 | -14.2 |
| 0.26748 | -188.6 | -169.7 | -158.9 | -144.5 | -134.0 | -125.5 | -105.5 | -89.9 | -68.8 | -51.3 |
| 0.39192 | -222.5 | -203.1 | -191.6 | -176.6 | -165.8 | -157.1 | -136.8 | -121.1 | -100.0 | -82.6 |
| 0.51636 | -251.9 | -232.0 | -220.1 | -204.5 | -193.4 | -184.4 | -163.7 | -147.9 | -126.7 | -109.3 |
| 0.70302 | -290.7 | -270.2 | -257.8 | -241.5 | -229.8 | -220.5 | -199.1 | -183.0 | -161.6 | -144.1 |
| 0.88968 | -324.9 | -304.2 | -291.3 | -274.5 | -262.4 | -252.8 | -230.9 | -214.4 | -192.7 | -175.1 |
| 1.263 | -384.9 | -364.0 | -350.6 | -333.0 | -320.5 | -310.5 | -287.8 | -270.7 | -248.6 | -230.7 |
| 1.8852 | -469.8 | -449.0 | -435.2 | -417.1 | -404.2 | -393.8 | -370.4 | -353.0 | -330.3 | -312.3 |
| 2.5074 | -543.1 | -522.5 | -508.8 | -490.5 | -477.5 | -467.1 | -443.5 | -425.9 | -403.1 | -385.0 |

### sg13g2_sdfrbp_2 removal scd1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -105.9 | -87.4 | -77.0 | -63.6 | -53.7 | -45.6 | -26.0 | -10.5 | 10.5 | 27.6 |
| 0.14304 | -149.7 | -131.1 | -120.6 | -106.6 | -96.5 | -88.1 | -68.4 | -52.8 | -31.8 | -14.5 |
| 0.26748 | -190.1 | -170.9 | -159.7 | -145.0 | -134.4 | -125.9 | -105.8 | -90.2 | -69.1 | -51.6 |
| 0.39192 | -224.1 | -204.3 | -192.6 | -177.2 | -166.2 | -157.4 | -137.1 | -121.4 | -100.3 | -82.9 |
| 0.51636 | -253.6 | -233.4 | -221.2 | -205.1 | -193.8 | -184.7 | -164.0 | -148.2 | -127.0 | -109.7 |
| 0.70302 | -292.6 | -271.9 | -259.0 | -242.2 | -230.3 | -220.9 | -199.4 | -183.3 | -161.9 | -144.5 |
| 0.88968 | -327.0 | -306.0 | -292.6 | -275.3 | -263.0 | -253.2 | -231.3 | -214.8 | -193.0 | -175.5 |
| 1.263 | -387.5 | -366.1 | -352.1 | -333.9 | -321.2 | -311.0 | -288.2 | -271.1 | -248.9 | -231.1 |
| 1.8852 | -472.8 | -451.4 | -437.0 | -418.2 | -405.0 | -394.4 | -370.9 | -353.4 | -330.7 | -312.6 |
| 2.5074 | -546.5 | -525.3 | -510.7 | -491.8 | -478.4 | -467.8 | -444.0 | -426.4 | -403.5 | -385.4 |

### sg13g2_sdfrbp_2 removal scd1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -104.5 | -86.3 | -76.3 | -63.1 | -53.4 | -45.3 | -25.7 | -10.2 | 10.7 | 27.9 |
| 0.14304 | -148.3 | -130.0 | -119.7 | -106.1 | -96.1 | -87.8 | -68.1 | -52.5 | -31.5 | -14.2 |
| 0.26748 | -188.6 | -169.7 | -158.9 | -144.5 | -134.0 | -125.5 | -105.5 | -89.9 | -68.8 | -51.3 |
| 0.39192 | -222.5 | -203.1 | -191.6 | -176.6 | -165.8 | -157.1 | -136.8 | -121.1 | -100.0 | -82.6 |
| 0.51636 | -251.9 | -232.0 | -220.1 | -204.5 | -193.4 | -184.4 | -163.7 | -147.9 | -126.7 | -109.3 |
| 0.70302 | -290.7 | -270.2 | -257.8 | -241.5 | -229.8 | -220.5 | -199.1 | -183.0 | -161.6 | -144.1 |
| 0.88968 | -324.9 | -304.2 | -291.3 | -274.5 | -262.4 | -252.8 | -230.9 | -214.4 | -192.7 | -175.1 |
| 1.263 | -384.9 | -364.0 | -350.6 | -333.0 | -320.5 | -310.5 | -287.8 | -270.7 | -248.6 | -230.7 |
| 1.8852 | -469.8 | -449.0 | -435.2 | -417.1 | -404.2 | -393.8 | -370.4 | -353.0 | -330.3 | -312.3 |
| 2.5074 | -543.1 | -522.5 | -508.8 | -490.5 | -477.5 | -467.1 | -443.5 | -425.9 | -403.1 | -385.0 |

### sg13g2_dllrq_1 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 37.8 | 63.7 | 83.0 | 110.7 | 131.3 | 147.9 | 184.9 | 211.2 | 243.2 | 266.4 |
| 0.08082 | 19.6 | 45.3 | 64.5 | 91.9 | 112.3 | 128.8 | 165.5 | 191.8 | 223.7 | 246.9 |
| 0.14304 | 7.1 | 32.8 | 51.9 | 79.4 | 99.7 | 116.1 | 152.7 | 179.0 | 210.8 | 234.0 |
| 0.26748 | -10.4 | 15.3 | 34.4 | 61.7 | 82.1 | 98.4 | 134.9 | 161.0 | 192.8 | 215.9 |
| 0.39192 | -23.0 | 2.7 | 21.7 | 49.0 | 69.2 | 85.5 | 121.9 | 147.9 | 179.6 | 202.8 |
| 0.51636 | -33.2 | -7.5 | 11.5 | 38.7 | 58.9 | 75.1 | 111.4 | 137.4 | 169.1 | 192.2 |
| 0.88968 | -57.5 | -31.8 | -12.7 | 14.4 | 34.5 | 50.7 | 86.7 | 112.4 | 143.8 | 167.0 |
| 1.263 | -77.7 | -52.0 | -32.9 | -5.8 | 14.2 | 30.3 | 66.1 | 91.7 | 122.9 | 145.9 |
| 1.8852 | -107.0 | -81.2 | -62.3 | -35.3 | -15.4 | 0.6 | 36.2 | 61.6 | 92.6 | 115.4 |
| 2.5074 | -132.1 | -106.4 | -87.5 | -60.6 | -40.8 | -24.8 | 10.5 | 35.8 | 66.6 | 89.3 |

### sg13g2_dfrbpq_2 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -99.3 | -81.5 | -71.6 | -58.2 | -48.3 | -40.0 | -20.3 | -4.6 | 16.4 | 33.5 |
| 0.14304 | -143.9 | -126.0 | -115.9 | -102.0 | -91.8 | -83.4 | -63.5 | -47.7 | -26.7 | -9.3 |
| 0.26748 | -184.4 | -165.9 | -155.1 | -140.6 | -130.0 | -121.3 | -101.1 | -85.4 | -64.2 | -46.8 |
| 0.39192 | -218.0 | -198.9 | -187.6 | -172.5 | -161.6 | -152.7 | -132.3 | -116.5 | -95.3 | -78.0 |
| 0.51636 | -247.2 | -227.7 | -215.9 | -200.2 | -188.9 | -179.8 | -159.0 | -143.1 | -122.0 | -104.6 |
| 0.70302 | -285.4 | -265.4 | -253.1 | -236.7 | -225.0 | -215.6 | -194.2 | -178.0 | -156.6 | -139.2 |
| 0.88968 | -319.2 | -298.9 | -286.3 | -269.4 | -257.3 | -247.7 | -225.7 | -209.2 | -187.5 | -170.1 |
| 1.263 | -378.4 | -357.7 | -344.6 | -327.1 | -314.6 | -304.6 | -282.0 | -265.0 | -243.0 | -225.3 |
| 1.8852 | -461.8 | -441.0 | -427.6 | -409.8 | -397.1 | -386.8 | -363.8 | -346.5 | -324.1 | -306.3 |
| 2.5074 | -533.7 | -513.1 | -499.6 | -481.8 | -469.1 | -458.9 | -435.8 | -418.6 | -396.2 | -378.4 |

### sg13g2_sdfbbp_1 reset_b_removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -41.8 | -17.4 | 1.2 | 28.2 | 48.5 | 65.4 | 105.0 | 135.7 | 176.9 | 210.9 |
| 0.14304 | -94.4 | -69.9 | -51.1 | -24.1 | -3.5 | 13.4 | 52.9 | 83.6 | 124.8 | 158.7 |
| 0.26748 | -133.3 | -108.5 | -89.6 | -62.1 | -41.5 | -24.5 | 15.3 | 45.9 | 87.0 | 120.8 |
| 0.39192 | -163.2 | -138.3 | -119.1 | -91.5 | -70.7 | -53.5 | -13.7 | 17.1 | 58.1 | 91.9 |
| 0.51636 | -188.0 | -163.1 | -143.8 | -115.9 | -95.0 | -77.8 | -37.7 | -6.9 | 34.2 | 68.0 |
| 0.70302 | -219.5 | -194.4 | -175.0 | -146.9 | -125.7 | -108.3 | -68.0 | -37.1 | 4.1 | 37.9 |
| 0.88968 | -246.2 | -221.1 | -201.5 | -173.2 | -151.9 | -134.5 | -93.9 | -62.9 | -21.5 | 12.3 |
| 1.263 | -290.9 | -265.8 | -246.0 | -217.4 | -195.9 | -178.2 | -137.3 | -106.0 | -64.4 | -30.5 |
| 1.8852 | -350.0 | -324.8 | -305.0 | -276.1 | -254.4 | -236.5 | -195.0 | -163.3 | -121.3 | -87.1 |
| 2.5074 | -398.0 | -372.9 | -353.0 | -324.0 | -302.0 | -284.0 | -242.1 | -210.1 | -167.8 | -133.3 |

### sg13g2_sdfbbp_1 reset_b_removal scd1_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -44.8 | -20.4 | -1.8 | 25.0 | 45.3 | 62.0 | 101.1 | 131.6 | 172.3 | 205.9 |
| 0.14304 | -97.5 | -72.9 | -54.2 | -27.2 | -6.9 | 9.9 | 49.1 | 79.5 | 120.1 | 153.7 |
| 0.26748 | -136.6 | -111.7 | -92.8 | -65.4 | -44.9 | -28.0 | 11.4 | 41.8 | 82.4 | 115.9 |
| 0.39192 | -166.7 | -141.7 | -122.5 | -95.0 | -74.2 | -57.2 | -17.6 | 12.9 | 53.6 | 87.0 |
| 0.51636 | -191.8 | -166.7 | -147.4 | -119.6 | -98.7 | -81.5 | -41.7 | -11.1 | 29.6 | 63.0 |
| 0.70302 | -223.6 | -198.4 | -178.9 | -150.7 | -129.6 | -112.3 | -72.2 | -41.5 | -0.6 | 32.8 |
| 0.88968 | -250.6 | -225.4 | -205.8 | -177.4 | -156.1 | -138.7 | -98.3 | -67.4 | -26.5 | 7.2 |
| 1.263 | -295.8 | -270.6 | -250.7 | -222.1 | -200.5 | -182.9 | -142.1 | -110.9 | -69.6 | -35.9 |
| 1.8852 | -355.8 | -330.5 | -310.5 | -281.5 | -259.7 | -241.7 | -200.3 | -168.8 | -127.1 | -93.0 |
| 2.5074 | -404.5 | -379.2 | -359.2 | -330.0 | -308.0 | -289.9 | -248.0 | -216.1 | -174.0 | -139.6 |

### sg13g2_sdfbbp_1 reset_b_removal scd1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | -41.9 | -17.4 | 1.2 | 28.2 | 48.5 | 65.5 | 105.0 | 135.7 | 176.9 | 211.0 |
| 0.14304 | -94.4 | -69.9 | -51.1 | -24.1 | -3.6 | 13.4 | 53.0 | 83.7 | 124.8 | 158.7 |
| 0.26748 | -133.3 | -108.5 | -89.5 | -62.1 | -41.5 | -24.4 | 15.2 | 45.9 | 87.0 | 120.8 |
| 0.39192 | -163.2 | -138.3 | -119.1 | -91.5 | -70.7 | -53.5 | -13.6 | 17.1 | 58.1 | 92.0 |
| 0.51636 | -188.1 | -163.1 | -143.8 | -115.9 | -95.0 | -77.8 | -37.7 | -6.8 | 34.2 | 68.0 |
| 0.70302 | -219.5 | -194.4 | -175.0 | -146.9 | -125.7 | -108.3 | -68.0 | -37.1 | 4.1 | 37.9 |
| 0.88968 | -246.3 | -221.1 | -201.5 | -173.2 | -151.9 | -134.5 | -93.9 | -62.9 | -21.5 | 12.3 |
| 1.263 | -291.0 | -265.8 | -246.1 | -217.4 | -195.9 | -178.2 | -137.3 | -106.0 | -64.4 | -30.5 |
| 1.8852 | -350.1 | -324.9 | -305.1 | -276.2 | -254.4 | -236.4 | -195.0 | -163.3 | -121.4 | -87.1 |
| 2.5074 | -398.1 | -372.9 | -353.1 | -324.0 | -302.1 | -284.0 | -242.1 | -210.1 | -167.8 | -133.2 |

### sg13g2_dlhrq_1 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 21.0 | 46.0 | 66.6 | 96.6 | 119.1 | 137.9 | 182.3 | 217.4 | 265.5 | 306.2 |
| 0.08082 | 2.3 | 27.2 | 48.2 | 78.3 | 101.0 | 119.8 | 164.2 | 199.2 | 247.2 | 287.8 |
| 0.14304 | -10.8 | 14.1 | 35.2 | 65.8 | 88.8 | 107.6 | 152.2 | 187.2 | 235.2 | 275.7 |
| 0.26748 | -29.8 | -4.9 | 16.5 | 47.7 | 71.1 | 90.4 | 135.7 | 171.2 | 219.5 | 260.1 |
| 0.39192 | -43.7 | -18.8 | 2.6 | 34.0 | 57.6 | 77.2 | 123.3 | 159.2 | 208.2 | 249.2 |
| 0.51636 | -54.9 | -30.2 | -8.9 | 22.6 | 46.5 | 66.2 | 112.7 | 149.0 | 198.5 | 240.0 |
| 0.88968 | -81.4 | -57.0 | -35.8 | -4.5 | 19.4 | 39.2 | 86.1 | 123.0 | 173.4 | 215.7 |
| 1.263 | -103.2 | -79.0 | -58.2 | -27.0 | -3.2 | 16.7 | 63.6 | 100.6 | 151.1 | 193.7 |
| 1.8852 | -134.8 | -110.8 | -90.3 | -59.4 | -35.7 | -16.0 | 31.0 | 68.0 | 118.6 | 161.2 |
| 2.5074 | -161.9 | -138.1 | -117.8 | -87.2 | -63.7 | -43.9 | 2.9 | 40.0 | 90.6 | 133.2 |

### sg13g2_sdfbbp_1 set_b_removal d0_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 28.0 | 55.0 | 77.8 | 111.2 | 136.5 | 157.4 | 205.5 | 241.9 | 267.3 | 289.5 | 327.8 |
| 0.08082 | 7.0 | 34.2 | 56.8 | 89.9 | 115.0 | 135.8 | 183.7 | 220.0 | 245.4 | 267.6 | 305.9 |
| 0.14304 | -9.1 | 18.2 | 40.8 | 73.8 | 98.8 | 119.4 | 167.1 | 203.4 | 228.6 | 250.9 | 289.1 |
| 0.26748 | -32.1 | -4.9 | 17.6 | 50.5 | 75.3 | 95.8 | 143.2 | 179.3 | 204.5 | 226.7 | 264.7 |
| 0.39192 | -49.1 | -22.0 | 0.5 | 33.3 | 58.1 | 78.4 | 125.6 | 161.6 | 186.7 | 208.8 | 246.8 |
| 0.51636 | -63.0 | -35.8 | -13.2 | 19.4 | 44.2 | 64.4 | 111.4 | 147.2 | 172.3 | 194.4 | 232.3 |
| 0.70302 | -80.3 | -53.1 | -30.6 | 2.2 | 26.8 | 47.0 | 93.8 | 129.4 | 154.3 | 176.4 | 214.2 |
| 0.88968 | -95.4 | -68.2 | -45.6 | -12.8 | 11.8 | 32.0 | 78.6 | 114.1 | 139.0 | 160.9 | 198.6 |
| 1.07634 | -109.1 | -81.9 | -59.3 | -26.5 | -1.9 | 18.3 | 64.8 | 100.3 | 125.0 | 146.8 | 184.5 |
| 1.263 | -122.0 | -94.8 | -72.2 | -39.4 | -14.7 | 5.4 | 52.0 | 87.2 | 111.9 | 133.7 | 171.2 |
| 1.5741 | -142.3 | -115.1 | -92.5 | -59.7 | -35.0 | -14.8 | 31.5 | 66.8 | 91.4 | 113.1 | 150.5 |
| 1.8852 | -161.5 | -134.3 | -111.6 | -78.8 | -54.2 | -34.0 | 12.3 | 47.4 | 72.0 | 93.6 | 130.9 |
| 2.5074 | -196.9 | -169.7 | -147.1 | -114.3 | -89.7 | -69.6 | -23.3 | 11.7 | 36.1 | 57.7 | 94.8 |

### sg13g2_sdfbbp_1 set_b_removal scd0_clocked

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 22.4 | 49.4 | 72.4 | 106.1 | 131.7 | 152.8 | 201.6 | 238.6 | 264.4 | 287.0 | 326.0 |
| 0.08082 | 1.2 | 28.5 | 51.3 | 84.8 | 110.2 | 131.2 | 179.7 | 216.6 | 242.3 | 265.0 | 304.0 |
| 0.14304 | -15.1 | 12.3 | 35.1 | 68.3 | 93.6 | 114.4 | 162.7 | 199.5 | 225.2 | 247.9 | 286.8 |
| 0.26748 | -38.6 | -11.4 | 11.3 | 44.4 | 69.5 | 90.1 | 138.1 | 174.7 | 200.3 | 222.9 | 261.8 |
| 0.39192 | -56.3 | -29.1 | -6.5 | 26.6 | 51.6 | 72.2 | 119.9 | 156.3 | 181.8 | 204.4 | 243.2 |
| 0.51636 | -70.8 | -43.6 | -20.9 | 12.1 | 37.1 | 57.6 | 105.1 | 141.4 | 166.9 | 189.3 | 228.1 |
| 0.70302 | -89.1 | -61.9 | -39.2 | -6.1 | 18.8 | 39.3 | 86.7 | 122.9 | 148.2 | 170.6 | 209.2 |
| 0.88968 | -105.1 | -77.8 | -55.1 | -22.0 | 2.9 | 23.4 | 70.8 | 106.9 | 132.1 | 154.4 | 192.9 |
| 1.07634 | -119.6 | -92.4 | -69.6 | -36.5 | -11.5 | 9.0 | 56.3 | 92.4 | 117.6 | 139.8 | 178.2 |
| 1.263 | -133.3 | -106.1 | -83.3 | -50.1 | -25.1 | -4.7 | 42.7 | 78.7 | 103.9 | 126.1 | 164.4 |
| 1.5741 | -154.8 | -127.5 | -104.8 | -71.6 | -46.6 | -26.1 | 21.3 | 57.2 | 82.3 | 104.5 | 142.8 |
| 1.8852 | -175.1 | -147.8 | -125.0 | -91.8 | -66.8 | -46.3 | 1.0 | 36.9 | 62.0 | 84.2 | 122.4 |
| 2.5074 | -212.5 | -185.2 | -162.5 | -129.2 | -104.2 | -83.7 | -36.4 | -0.6 | 24.5 | 46.6 | 84.7 |

### sg13g2_sdfbbp_1 set_b_removal scd0_quiet

| constrained \ related (ns) | 0.0186 | 0.08082 | 0.14304 | 0.26748 | 0.39192 | 0.51636 | 0.88968 | 1.263 | 1.5741 | 1.8852 | 2.5074 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.0186 | 28.0 | 55.0 | 77.8 | 111.2 | 136.5 | 157.4 | 205.5 | 241.9 | 267.2 | 289.5 | 327.7 |
| 0.08082 | 7.1 | 34.2 | 56.8 | 89.9 | 115.0 | 135.8 | 183.7 | 220.0 | 245.3 | 267.6 | 305.9 |
| 0.14304 | -9.0 | 18.2 | 40.8 | 73.8 | 98.8 | 119.4 | 167.1 | 203.4 | 228.6 | 250.8 | 289.0 |
| 0.26748 | -32.0 | -4.9 | 17.6 | 50.5 | 75.3 | 95.8 | 143.2 | 179.3 | 204.5 | 226.6 | 264.7 |
| 0.39192 | -49.1 | -21.9 | 0.6 | 33.3 | 58.1 | 78.4 | 125.6 | 161.6 | 186.7 | 208.8 | 246.8 |
| 0.51636 | -62.9 | -35.7 | -13.2 | 19.4 | 44.2 | 64.4 | 111.4 | 147.2 | 172.3 | 194.3 | 232.3 |
| 0.70302 | -80.3 | -53.1 | -30.6 | 2.1 | 26.8 | 47.0 | 93.8 | 129.4 | 154.3 | 176.3 | 214.2 |
| 0.88968 | -95.3 | -68.2 | -45.6 | -12.8 | 11.8 | 32.0 | 78.6 | 114.1 | 138.9 | 160.8 | 198.6 |
| 1.07634 | -109.0 | -81.9 | -59.3 | -26.5 | -1.8 | 18.4 | 64.9 | 100.3 | 125.0 | 146.8 | 184.4 |
| 1.263 | -121.9 | -94.8 | -72.1 | -39.4 | -14.7 | 5.4 | 51.9 | 87.2 | 111.9 | 133.7 | 171.2 |
| 1.5741 | -142.2 | -115.0 | -92.5 | -59.6 | -35.0 | -14.9 | 31.5 | 66.7 | 91.4 | 113.1 | 150.5 |
| 1.8852 | -161.4 | -134.2 | -111.6 | -78.8 | -54.2 | -34.0 | 12.3 | 47.5 | 72.0 | 93.7 | 130.9 |
| 2.5074 | -196.8 | -169.6 | -147.1 | -114.3 | -89.7 | -69.6 | -23.3 | 11.7 | 36.1 | 57.7 | 94.7 |

## Difference from run 0fde759-84fbd0bb

The values of run 0fde759-84fbd0bb are read from its report, where they are rounded to 0.1 ps, and compared at the points that both runs measured. Run 0fde759-84fbd0bb did not measure sg13g2_dlhrq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1, sg13g2_sdfrbp_2.

| cell | arc | points compared | largest difference, this run minus the earlier (ps) | state | point (ns) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock_high | 8 | -0.06 | capture1 | 0.0186 |
| sg13g2_dfrbp_1 | clock_low | 8 | +0.05 | capture0 | 0.0186 |
| sg13g2_dfrbp_1 | recovery | 32 | +0.17 | d1_clocked | 2.5074/1.263 |
| sg13g2_dfrbp_1 | removal | 32 | -0.17 | d1_clocked | 2.5074/1.263 |
| sg13g2_dfrbp_1 | reset_b_pulse | 8 | -0.02 | clk1 | 0.0186 |
| sg13g2_dfrbpq_2 | clock_high | 8 | -0.03 | capture1 | 0.0186 |
| sg13g2_dfrbpq_2 | clock_low | 8 | +0.03 | capture1 | 0.0186 |
| sg13g2_dfrbpq_2 | recovery | 32 | +0.13 | d1_quiet | 2.5074/0.51636 |
| sg13g2_dfrbpq_2 | removal | 32 | -0.18 | d1_quiet | 2.5074/0.51636 |
| sg13g2_dfrbpq_2 | reset_b_pulse | 8 | -0.08 | clk0 | 0.0186 |
