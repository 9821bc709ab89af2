# Surrogate of the typical corner

This report was written by `yagelib report surrogate` from run 703630b-aa656da5 with `config/surrogate.toml`. The fits of sg13g2_dfrbp_1 come from run a7d43f5-aa656da5 and the unseen check from run 703630b-aa656da5. Each condition's A stands in for foundry reliability data, as in the ageing report.

## Fits and unseen points

Each arc and state is fitted to the move from its fresh grid value, sampled in the pin probabilities and K, and checked at 16 points that no fit saw, each run shifted and unshifted. An arc that misses in any state is kept out of every library.

| arc | state | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | 9 | 208 | 0 | 2281 | 1.38 | 1.00 | 1.02 | 3.00 | yes |
| recovery | d1_quiet | 9 | 208 | 0 | 2005 | 1.36 | 1.00 | 1.02 | 3.00 | yes |
| removal | d1_clocked | 8 | 192 | 0 | 1893 | 1.75 | 1.00 | 1.09 | 3.00 | yes |
| removal | d1_quiet | 8 | 192 | 0 | 1650 | 1.11 | 1.00 | 1.09 | 3.00 | yes |
| clock_high | capture0 | 6 | 63 | 0 | 979 | 0.12 | 1.15 | 0.86 | 4.02 | yes |
| clock_high | capture1 | 6 | 63 | 0 | 693 | 0.20 | 1.82 | 2.34 | 6.35 | yes |
| clock_low | capture0 | 9 | 87 | 0 | 1329 | 0.14 | 2.46 | 1.25 | 8.57 | yes |
| clock_low | capture1 | 9 | 87 | 0 | 982 | 0.12 | 2.22 | 1.41 | 7.06 | yes |
| reset_b_pulse | clk0 | 3 | 39 | 0 | 715 | 0.16 | 1.61 | 1.02 | 5.74 | yes |
| reset_b_pulse | clk1 | 3 | 47 | 0 | 508 | 0.59 | 1.89 | 0.23 | 6.19 | yes |

## Against the directly measured libraries

Each surrogate library is compared with the directly measured library of the same condition at every grid point that both hold. Conditions that have no directly measured library are not compared: clock_parked_low, clock_parked_high.

| condition | arc | largest difference (ps) | at (ns) | bound there (ps) | passes |
|---|---|---|---|---|---|
| reset_idle_36mv | clock_high | 1.33 | 0.073858 | 6.23 | yes |
| reset_idle_36mv | clock_low | 0.61 | 0.089569 | 7.84 | yes |
| reset_idle_36mv | recovery | 0.34 | 2.5074/2.5074 | 3.00 | yes |
| reset_idle_36mv | removal | 0.34 | 0.88968/0.0186 | 3.00 | yes |
| reset_idle_36mv | reset_b_pulse | 0.10 | 0.073529 | 6.18 | yes |
| reset_idle_69mv | clock_high | 2.36 | 0.073858 | 6.35 | yes |
| reset_idle_69mv | clock_low | 1.35 | 0.089569 | 7.72 | yes |
| reset_idle_69mv | recovery | 0.50 | 0.70302/0.0186 | 3.00 | yes |
| reset_idle_69mv | removal | 0.72 | 0.88968/0.0186 | 3.00 | yes |
| reset_idle_69mv | reset_b_pulse | 0.12 | 0.073529 | 8.25 | yes |
| reset_idle_100mv | clock_high | 3.12 | 0.073858 | 6.48 | yes |
| reset_idle_100mv | clock_low | 1.59 | 0.089569 | 8.03 | yes |
| reset_idle_100mv | recovery | 0.82 | 0.26748/0.14304 | 3.00 | yes |
| reset_idle_100mv | removal | 0.95 | 0.88968/0.0186 | 3.00 | yes |
| reset_idle_100mv | reset_b_pulse | 0.31 | 0.073529 | 8.33 | yes |

## Along the reset_idle series

`yagelib check sta` read the libraries of fresh, reset_idle_36mv, reset_idle_69mv, reset_idle_100mv on the reset-heavy design. Each written worst value at the design's slews is held to direct runs at every condition within half the smallest step that the direct values take along the series.

| check | half the smallest step (ps) | largest difference (ps) |
|---|---|---|
| sg13g2_dfrbp_1/CLK/clock_high | 1.69 | 0.04 |
| sg13g2_dfrbp_1/CLK/clock_low | 3.54 | 0.05 |
| sg13g2_dfrbp_1/RESET_B/recovery | 1.56 | 0.10 |
| sg13g2_dfrbp_1/RESET_B/removal | 0.85 | 0.18 |


| pin | check | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | direction | passes |
|---|---|---|---|---|---|---|---|
| u_sg13g2_dfrbp_1/RESET_B | removal | 601.6 | 603.4 | 605.0 | 606.8 | rises | yes |
| u_sg13g2_dfrbp_1/RESET_B | recovery | 1370.1 | 1367.0 | 1363.9 | 1360.7 | falls | yes |
| u_sg13g2_dfrbp_1/CLK | clock_low | 850.7 | 843.6 | 836.3 | 828.6 | falls | yes |
| u_sg13g2_dfrbp_1/CLK | clock_high | 891.0 | 887.5 | 883.6 | 879.5 | falls | yes |

## Cost

The surrogate of sg13g2_dfrbp_1 took 15240 runs (screening, fits and unseen points), against 2510 for its fresh characterisation, 6.07 times as many. A direct characterisation of all 5 conditions would take about 16438 runs, counted from the mean of reset_idle_100mv, reset_idle_36mv, reset_idle_69mv (runs 847f52d-625bf15e).

