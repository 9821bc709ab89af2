# Surrogate of the typical corner

This report was written by `yagelib report surrogate` from run 0b902ca-aa656da5 with `config/surrogate.toml`. The fits of sg13g2_dfrbp_1 come from run 3b336ee-717acd21, a70b453-717acd21 and the unseen check from run a70b453-aa656da5. Each condition's A stands in for foundry reliability data, as in the ageing report.

## Fits and unseen points

Each arc and state is fitted to the move from its fresh grid value, sampled in the pin probabilities and K, and checked at 16 points that no fit saw, each run shifted and unshifted. An arc that misses in any state is kept out of every library.

| arc | state | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | 9 | 168 | 0 | 1925 | 0.99 | 1.00 | 26.41 | 3.00 | no |
| recovery | d1_quiet | 9 | 152 | 0 | 1517 | 0.96 | 1.00 | 22.66 | 3.00 | no |
| removal | d1_clocked | 8 | 192 | 0 | 1884 | 1.10 | 1.00 | 7.11 | 3.00 | no |
| removal | d1_quiet | 8 | 168 | 0 | 1459 | 0.89 | 1.00 | 30.39 | 3.00 | no |
| clock_high | capture0 | 6 | 63 | 0 | 979 | 0.08 | 1.15 | 2.83 | 3.98 | yes |
| clock_high | capture1 | 6 | 63 | 0 | 693 | 0.10 | 1.82 | 1.41 | 5.92 | yes |
| clock_low | capture0 | 9 | 87 | 0 | 1320 | 0.09 | 2.46 | 0.00 | 7.51 | yes |
| clock_low | capture1 | 9 | 87 | 0 | 994 | 0.06 | 2.22 | 7.26 | 7.39 | yes |
| reset_b_pulse | clk0 | 3 | 39 | 0 | 715 | 0.08 | 1.61 | 7.97 | 6.62 | no |
| reset_b_pulse | clk1 | 3 | 39 | 0 | 429 | 0.36 | 1.89 | 0.00 | 5.71 | no |

## Against the directly measured libraries

Each surrogate library is compared with the directly measured library of the same condition at every grid point that both hold. Conditions that have no directly measured library are not compared: clock_parked_low, clock_parked_high.

| condition | arc | largest difference (ps) | at (ns) | bound there (ps) | passes |
|---|---|---|---|---|---|
| reset_idle_36mv | clock_high | 1.56 | 0.073858 | 6.23 | yes |
| reset_idle_36mv | clock_low | 5.78 | 0.084025 | 7.29 | yes |
| reset_idle_69mv | clock_high | 2.44 | 0.073858 | 6.35 | yes |
| reset_idle_100mv | clock_high | 1.95 | 0.049224 | 4.20 | yes |

## Along the reset_idle series

`yagelib check sta` read the libraries of fresh, reset_idle_36mv, reset_idle_69mv, reset_idle_100mv on the reset-heavy design. Each written worst value at the design's slews is held to direct runs at every condition within half the smallest step that the direct values take along the series.

| check | half the smallest step (ps) | largest difference (ps) |
|---|---|---|
| sg13g2_dfrbp_1/CLK/clock_high | 1.69 | 0.05 |
| sg13g2_dfrbp_1/CLK/clock_low | 3.54 | 0.05 |
| sg13g2_dfrbp_1/RESET_B/recovery | 1.56 | 0.00 |
| sg13g2_dfrbp_1/RESET_B/removal | 0.85 | 0.00 |

- sg13g2_dfrbp_1/RESET_B/recovery has no written value at reset_idle_36mv
- sg13g2_dfrbp_1/RESET_B/recovery has no written value at reset_idle_69mv
- sg13g2_dfrbp_1/RESET_B/recovery has no written value at reset_idle_100mv
- sg13g2_dfrbp_1/RESET_B/removal has no written value at reset_idle_36mv
- sg13g2_dfrbp_1/RESET_B/removal has no written value at reset_idle_69mv
- sg13g2_dfrbp_1/RESET_B/removal has no written value at reset_idle_100mv

| pin | check | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | direction | passes |
|---|---|---|---|---|---|---|---|
| u_sg13g2_dfrbp_1/RESET_B | removal | 601.6 | - | - | - | not reported at every condition | no |
| u_sg13g2_dfrbp_1/RESET_B | recovery | 1370.1 | - | - | - | not reported at every condition | no |
| u_sg13g2_dfrbp_1/CLK | clock_low | 850.7 | 1000.0 | - | - | not reported at every condition | no |
| u_sg13g2_dfrbp_1/CLK | clock_high | 891.0 | 1000.0 | 1000.0 | 1000.0 | moves both ways | no |

## Cost

The surrogate of sg13g2_dfrbp_1 took 14284 runs (screening, fits and unseen points), against 3388 for its fresh characterisation, 4.22 times as many. A direct characterisation of all 5 conditions would take about 16438 runs, counted from the mean of reset_idle_100mv, reset_idle_36mv, reset_idle_69mv (runs 847f52d-625bf15e).

