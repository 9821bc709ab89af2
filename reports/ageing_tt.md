# NBTI ageing at the typical corner

This report was written by `yagelib age` from run 9d3c917-e23b4a9e with the configuration `config/full.toml` and the conditions of `config/ageing.toml`. Each condition's A, the shift of a device under continuous stress for 10 years, stands in for foundry reliability data. It is an assumption, not a measurement, and every shift below scales with it.

Each group holds the PMOS devices that are stressed in exactly the same static states, a device being stressed where its gate sits more than half the supply below the higher of its source and drain. The shift of a group is A (beta t / 10 years)^(1/4), where beta is its stress probability.

The series that STA walks is fresh, then reset_idle_36mv, reset_idle_69mv, reset_idle_100mv. A was first set to 30, 60 and 90 mV. Direct runs of sg13g2_dfrbp_1 at (0.0186, 0.0186) ns moved recovery by 2.62, 2.75 and 2.93 ps at those steps in run da6ed1f+-1f67106d, under the 3 ps bound. The series ends at 100 mV because the scan flops hold a group on SCE that is stressed 99.9% of the time, whose shift equals A. Recovery moves by 9.34 ps from fresh to 100 mV in all (run f012533-e23b4a9e), so three steps above 3 ps leave about 0.1 ps each, and 36, 69 and 100 mV gave 3.11 ps at each step in that run.

## sg13g2_dfrbp_1

17 PMOS in 12 groups over 12 static states.

| group | devices | stressed in | beta reset_idle_36mv | beta reset_idle_69mv | beta reset_idle_100mv | beta clock_parked_low | beta clock_parked_high |
|---|---|---|---|---|---|---|---|
| clkpos | XP11 | 2 states | 0.2497 | 0.2497 | 0.2497 | 0.4990 | 0.0005 |
| net5 | XP12 XP14 XP15 | 8 states | 0.5005 | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| reset_b | XP13 XP0 XP7 | 4 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| clkpos_XP4 | XP4 | 4 states | 0.2502 | 0.2502 | 0.2502 | 0.5000 | 0.0005 |
| d | XP1 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| net4 | XP5 | 8 states | 0.5005 | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| clkneg | XP6 | 4 states | 0.2502 | 0.2502 | 0.2502 | 0.0005 | 0.5000 |
| clk | XP2 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.9990 | 0.0010 |
| clkneg_XP3 | XP3 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.0010 | 0.9990 |
| net6 | XP8 | 4 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |
| clkneg_XP9 | XP9 | 2 states | 0.2497 | 0.2497 | 0.2497 | 0.0005 | 0.4990 |
| net1 | XP16 XP10 | 4 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |

| group | shift reset_idle_36mv (mV) | shift reset_idle_69mv (mV) | shift reset_idle_100mv (mV) | shift clock_parked_low (mV) | shift clock_parked_high (mV) |
|---|---|---|---|---|---|
| clkpos | 25.4 | 48.8 | 70.7 | 50.4 | 9.0 |
| net5 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| reset_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| clkpos_XP4 | 25.5 | 48.8 | 70.7 | 50.5 | 9.0 |
| d | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| net4 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| clkneg | 25.5 | 48.8 | 70.7 | 9.0 | 50.5 |
| clk | 30.3 | 58.0 | 84.1 | 60.0 | 10.7 |
| clkneg_XP3 | 30.3 | 58.0 | 84.1 | 10.7 | 60.0 |
| net6 | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| clkneg_XP9 | 25.4 | 48.8 | 70.7 | 9.0 | 50.4 |
| net1 | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |

Constraints at 0.0186/0.0186 ns, measured directly on the aged netlists, in ps, with the move from fresh in parentheses.

| arc | state | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | clock_parked_low | clock_parked_high |
|---|---|---|---|---|---|---|---|
| clock_high | capture0 | 68.96 | 70.49 (+1.53) | 71.89 (+2.93) | 73.30 (+4.33) | 68.23 (-0.73) | 75.37 (+6.41) |
| clock_low | capture0 | 149.35 | 156.43 (+7.08) | 163.69 (+14.34) | 171.32 (+21.97) | 165.95 (+16.60) | 153.38 (+4.03) |
| recovery | d1_clocked | 129.94 | 133.06 (+3.11) | 136.17 (+6.23) | 139.28 (+9.34) | 136.84 (+6.90) | 134.52 (+4.58) |
| removal | d1_clocked | -102.97 | -104.92 (-1.95) | -106.75 (-3.78) | -108.58 (-5.62) | -107.36 (-4.39) | -105.53 (-2.56) |
| reset_b_pulse | clk0 | 96.61 | 97.59 (+0.98) | 98.50 (+1.89) | 99.36 (+2.75) | 98.26 (+1.65) | 98.38 (+1.77) |

recovery (d1_clocked) along the series, against the 3 ps that each step must pass on the cell that sets the series:

| step | move (ps) | passes |
|---|---|---|
| fresh to reset_idle_36mv | +3.11 | yes |
| reset_idle_36mv to reset_idle_69mv | +3.11 | yes |
| reset_idle_69mv to reset_idle_100mv | +3.11 | yes |

## sg13g2_dfrbpq_2

16 PMOS in 12 groups over 12 static states.

| group | devices | stressed in | beta reset_idle_36mv | beta reset_idle_69mv | beta reset_idle_100mv | beta clock_parked_low | beta clock_parked_high |
|---|---|---|---|---|---|---|---|
| clkpos | XP11 | 2 states | 0.2497 | 0.2497 | 0.2497 | 0.4990 | 0.0005 |
| net5 | XP12 XP14 | 8 states | 0.5005 | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| reset_b | XP13 XP0 XP7 | 4 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| clkpos_XP4 | XP4 | 4 states | 0.2502 | 0.2502 | 0.2502 | 0.5000 | 0.0005 |
| d | XP1 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| net4 | XP5 | 8 states | 0.5005 | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| clkneg | XP6 | 4 states | 0.2502 | 0.2502 | 0.2502 | 0.0005 | 0.5000 |
| clk | XP2 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.9990 | 0.0010 |
| clkneg_XP3 | XP3 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.0010 | 0.9990 |
| net6 | XP8 | 4 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |
| clkneg_XP9 | XP9 | 2 states | 0.2497 | 0.2497 | 0.2497 | 0.0005 | 0.4990 |
| net1 | XP15 XP10 | 4 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |

| group | shift reset_idle_36mv (mV) | shift reset_idle_69mv (mV) | shift reset_idle_100mv (mV) | shift clock_parked_low (mV) | shift clock_parked_high (mV) |
|---|---|---|---|---|---|
| clkpos | 25.4 | 48.8 | 70.7 | 50.4 | 9.0 |
| net5 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| reset_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| clkpos_XP4 | 25.5 | 48.8 | 70.7 | 50.5 | 9.0 |
| d | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| net4 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| clkneg | 25.5 | 48.8 | 70.7 | 9.0 | 50.5 |
| clk | 30.3 | 58.0 | 84.1 | 60.0 | 10.7 |
| clkneg_XP3 | 30.3 | 58.0 | 84.1 | 10.7 | 60.0 |
| net6 | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| clkneg_XP9 | 25.4 | 48.8 | 70.7 | 9.0 | 50.4 |
| net1 | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |

Constraints at 0.0186/0.0186 ns, measured directly on the aged netlists, in ps, with the move from fresh in parentheses.

| arc | state | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | clock_parked_low | clock_parked_high |
|---|---|---|---|---|---|---|---|
| clock_high | capture0 | 61.21 | 62.25 (+1.04) | 63.29 (+2.08) | 64.33 (+3.11) | 60.30 (-0.92) | 66.10 (+4.88) |
| clock_low | capture0 | 147.09 | 154.05 (+6.96) | 161.25 (+14.16) | 168.76 (+21.67) | 163.45 (+16.36) | 151.06 (+3.97) |
| recovery | d1_clocked | 132.39 | 135.93 (+3.54) | 139.47 (+7.08) | 143.07 (+10.68) | 139.47 (+7.08) | 137.82 (+5.43) |
| removal | d1_clocked | -100.65 | -102.48 (-1.83) | -104.19 (-3.54) | -105.90 (-5.25) | -104.74 (-4.09) | -102.97 (-2.32) |
| reset_b_pulse | clk0 | 81.42 | 82.45 (+1.04) | 83.37 (+1.95) | 84.22 (+2.81) | 83.12 (+1.71) | 83.25 (+1.83) |

recovery (d1_clocked) along the series, against the 3 ps that each step must pass on the cell that sets the series:

| step | move (ps) | passes |
|---|---|---|
| fresh to reset_idle_36mv | +3.54 | yes |
| reset_idle_36mv to reset_idle_69mv | +3.54 | yes |
| reset_idle_69mv to reset_idle_100mv | +3.60 | yes |

## sg13g2_sdfrbp_2

23 PMOS in 17 groups over 48 static states.

| group | devices | stressed in | beta reset_idle_36mv | beta reset_idle_69mv | beta reset_idle_100mv | beta clock_parked_low | beta clock_parked_high |
|---|---|---|---|---|---|---|---|
| sce | XP1 XP0 | 24 states | 0.9990 | 0.9990 | 0.9990 | 0.9990 | 0.9990 |
| sceb | XP3 | 24 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| scd | XP4 | 18 states | 0.2503 | 0.2503 | 0.2503 | 0.2502 | 0.2503 |
| d | XP2 | 18 states | 0.4998 | 0.4998 | 0.4998 | 0.4998 | 0.4998 |
| db | XP5 | 24 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| clkpos | XP17 | 8 states | 0.2498 | 0.2498 | 0.2498 | 0.4990 | 0.0005 |
| net5 | XP18 XP20 XP21 | 32 states | 0.5005 | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| reset_b | XP19 XP6 XP13 | 16 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| clkpos_XP10 | XP10 | 16 states | 0.2503 | 0.2503 | 0.2503 | 0.5000 | 0.0005 |
| dbb | XP7 | 24 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| net4 | XP11 | 32 states | 0.5005 | 0.5005 | 0.5005 | 0.5005 | 0.5005 |
| clkneg | XP12 | 16 states | 0.2503 | 0.2503 | 0.2503 | 0.0005 | 0.5000 |
| clk | XP8 | 24 states | 0.5000 | 0.5000 | 0.5000 | 0.9990 | 0.0010 |
| clkneg_XP9 | XP9 | 24 states | 0.5000 | 0.5000 | 0.5000 | 0.0010 | 0.9990 |
| net6 | XP14 | 16 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |
| clkneg_XP15 | XP15 | 8 states | 0.2498 | 0.2498 | 0.2498 | 0.0005 | 0.4990 |
| net1 | XP22 XP16 | 16 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |

| group | shift reset_idle_36mv (mV) | shift reset_idle_69mv (mV) | shift reset_idle_100mv (mV) | shift clock_parked_low (mV) | shift clock_parked_high (mV) |
|---|---|---|---|---|---|
| sce | 36.0 | 69.0 | 100.0 | 60.0 | 60.0 |
| sceb | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| scd | 25.5 | 48.8 | 70.7 | 42.4 | 42.4 |
| d | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| db | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| clkpos | 25.4 | 48.8 | 70.7 | 50.4 | 9.0 |
| net5 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| reset_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| clkpos_XP10 | 25.5 | 48.8 | 70.7 | 50.5 | 9.0 |
| dbb | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| net4 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| clkneg | 25.5 | 48.8 | 70.7 | 9.0 | 50.5 |
| clk | 30.3 | 58.0 | 84.1 | 60.0 | 10.7 |
| clkneg_XP9 | 30.3 | 58.0 | 84.1 | 10.7 | 60.0 |
| net6 | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| clkneg_XP15 | 25.4 | 48.8 | 70.7 | 9.0 | 50.4 |
| net1 | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |

Constraints at 0.0186/0.0186 ns, measured directly on the aged netlists, in ps, with the move from fresh in parentheses.

| arc | state | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | clock_parked_low | clock_parked_high |
|---|---|---|---|---|---|---|---|
| clock_high | capture0_d | 89.17 | 91.55 (+2.38) | 93.87 (+4.70) | 96.12 (+6.96) | 89.17 (+0.00) | 97.96 (+8.79) |
| clock_low | capture0_d | 149.47 | 156.55 (+7.08) | 163.87 (+14.40) | 171.56 (+22.09) | 166.07 (+16.60) | 153.56 (+4.09) |
| recovery | d1_clocked | 128.11 | 131.04 (+2.93) | 133.91 (+5.80) | 136.78 (+8.67) | 134.89 (+6.77) | 132.26 (+4.15) |
| removal | d1_clocked | -105.96 | -107.97 (-2.01) | -109.92 (-3.97) | -111.88 (-5.92) | -110.60 (-4.64) | -108.64 (-2.69) |
| reset_b_pulse | clk0 | 107.54 | 108.45 (+0.92) | 109.25 (+1.71) | 109.98 (+2.44) | 109.00 (+1.46) | 109.13 (+1.59) |

recovery (d1_clocked) along the series, against the 3 ps that each step must pass on the cell that sets the series:

| step | move (ps) | passes |
|---|---|---|
| fresh to reset_idle_36mv | +2.93 | no |
| reset_idle_36mv to reset_idle_69mv | +2.87 | no |
| reset_idle_69mv to reset_idle_100mv | +2.87 | no |

## sg13g2_sdfbbp_1

24 PMOS in 16 groups over 80 static states.

| group | devices | stressed in | beta reset_idle_36mv | beta reset_idle_69mv | beta reset_idle_100mv | beta clock_parked_low | beta clock_parked_high |
|---|---|---|---|---|---|---|---|
| reset_b | XP1 | 32 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| dbblatch2 | XP19 XP23 | 48 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| set_b | XP20 XP11 | 32 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| clkb | XP3 | 40 states | 0.5000 | 0.5000 | 0.5000 | 0.0010 | 0.9990 |
| sce | XP0 XP6 | 40 states | 0.9990 | 0.9990 | 0.9990 | 0.9990 | 0.9990 |
| d | XP7 | 30 states | 0.4998 | 0.4998 | 0.4998 | 0.4998 | 0.4998 |
| clkb_XP13 | XP13 XP15 | 16 states | 0.2500 | 0.2500 | 0.2500 | 0.0005 | 0.4995 |
| dblatchm | XP12 XP14 | 32 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| pre_q | XP21 XP22 XP16 | 32 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| resetbb | XP18 XP9 | 48 states | 0.9990 | 0.9990 | 0.9990 | 0.9990 | 0.9990 |
| scd | XP4 | 40 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| clk | XP2 | 40 states | 0.5000 | 0.5000 | 0.5000 | 0.9990 | 0.0010 |
| dbbtg | XP10 | 40 states | 0.4998 | 0.4998 | 0.4998 | 0.4995 | 0.5000 |
| clkbb | XP8 | 20 states | 0.2500 | 0.2500 | 0.2500 | 0.4995 | 0.0005 |
| sceb | XP5 | 20 states | 0.0005 | 0.0005 | 0.0005 | 0.0005 | 0.0005 |
| clkbb_XP17 | XP17 | 16 states | 0.2500 | 0.2500 | 0.2500 | 0.4995 | 0.0005 |

| group | shift reset_idle_36mv (mV) | shift reset_idle_69mv (mV) | shift reset_idle_100mv (mV) | shift clock_parked_low (mV) | shift clock_parked_high (mV) |
|---|---|---|---|---|---|
| reset_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| dbblatch2 | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| set_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| clkb | 30.3 | 58.0 | 84.1 | 10.7 | 60.0 |
| sce | 36.0 | 69.0 | 100.0 | 60.0 | 60.0 |
| d | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| clkb_XP13 | 25.5 | 48.8 | 70.7 | 9.0 | 50.4 |
| dblatchm | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| pre_q | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| resetbb | 36.0 | 69.0 | 100.0 | 60.0 | 60.0 |
| scd | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| clk | 30.3 | 58.0 | 84.1 | 60.0 | 10.7 |
| dbbtg | 30.3 | 58.0 | 84.1 | 50.4 | 50.5 |
| clkbb | 25.5 | 48.8 | 70.7 | 50.4 | 9.0 |
| sceb | 5.4 | 10.3 | 15.0 | 9.0 | 9.0 |
| clkbb_XP17 | 25.5 | 48.8 | 70.7 | 50.4 | 9.0 |

Constraints at 0.0186/0.0186 ns, measured directly on the aged netlists, in ps, with the move from fresh in parentheses.

| arc | state | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | clock_parked_low | clock_parked_high |
|---|---|---|---|---|---|---|---|
| clock_high | capture0_d | 105.52 | 108.82 (+3.30) | 112.12 (+6.59) | 115.53 (+10.01) | 106.32 (+0.79) | 114.62 (+9.09) |
| clock_low | capture0_d | 177.42 | 185.85 (+8.42) | 194.45 (+17.03) | 203.49 (+26.06) | 194.70 (+17.27) | 185.91 (+8.48) |
| reset_b_pulse | clk0 | 145.93 | 148.13 (+2.20) | 150.32 (+4.39) | 152.52 (+6.59) | 150.02 (+4.09) | 148.61 (+2.69) |
| reset_b_recovery | d1_clocked | 76.72 | 81.12 (+4.39) | 85.63 (+8.91) | 90.39 (+13.67) | 86.79 (+10.07) | 83.74 (+7.02) |
| reset_b_removal | d1_clocked | -44.80 | -47.36 (-2.56) | -49.87 (-5.07) | -52.49 (-7.69) | -50.60 (-5.80) | -48.89 (-4.09) |
| set_b_pulse | clk0 | 92.52 | 93.56 (+1.04) | 94.54 (+2.01) | 95.39 (+2.87) | 94.23 (+1.71) | 94.35 (+1.83) |
| set_b_recovery | d0_clocked | 37.84 | 38.88 (+1.04) | 39.86 (+2.01) | 40.77 (+2.93) | 40.65 (+2.81) | 39.18 (+1.34) |
| set_b_removal | d0_clocked | 22.28 | 24.05 (+1.77) | 25.70 (+3.42) | 27.40 (+5.13) | 22.03 (-0.24) | 26.79 (+4.52) |

reset_b_recovery (d1_clocked) along the series, against the 3 ps that each step must pass on the cell that sets the series:

| step | move (ps) | passes |
|---|---|---|
| fresh to reset_idle_36mv | +4.39 | yes |
| reset_idle_36mv to reset_idle_69mv | +4.52 | yes |
| reset_idle_69mv to reset_idle_100mv | +4.76 | yes |

## sg13g2_dllrq_1

10 PMOS in 9 groups over 10 static states.

| group | devices | stressed in | beta reset_idle_36mv | beta reset_idle_69mv | beta reset_idle_100mv | beta clock_parked_low | beta clock_parked_high |
|---|---|---|---|---|---|---|---|
| db | XP3 | 5 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| reset_b | XP8 | 4 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| gate_n | XP0 | 4 states | 0.5000 | 0.5000 | 0.5000 | 0.9990 | 0.0010 |
| qint_b | XP5 XP9 | 3 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |
| qint | XP7 | 6 states | 0.5002 | 0.5002 | 0.5002 | 0.5000 | 0.5005 |
| gnbb | XP4 | 2 states | 0.2500 | 0.2500 | 0.2500 | 0.4995 | 0.0005 |
| d | XP2 | 5 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| gnb | XP1 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.0010 | 0.9990 |
| gnb_XP6 | XP6 | 2 states | 0.2497 | 0.2497 | 0.2497 | 0.0005 | 0.4990 |

| group | shift reset_idle_36mv (mV) | shift reset_idle_69mv (mV) | shift reset_idle_100mv (mV) | shift clock_parked_low (mV) | shift clock_parked_high (mV) |
|---|---|---|---|---|---|
| db | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| reset_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| gate_n | 30.3 | 58.0 | 84.1 | 60.0 | 10.7 |
| qint_b | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| qint | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| gnbb | 25.5 | 48.8 | 70.7 | 50.4 | 9.0 |
| d | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| gnb | 30.3 | 58.0 | 84.1 | 10.7 | 60.0 |
| gnb_XP6 | 25.4 | 48.8 | 70.7 | 9.0 | 50.4 |

Constraints at 0.0186/0.0186 ns, measured directly on the aged netlists, in ps, with the move from fresh in parentheses.

| arc | state | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | clock_parked_low | clock_parked_high |
|---|---|---|---|---|---|---|---|
| enable_low | capture0 | 87.03 | 90.81 (+3.78) | 94.66 (+7.63) | 98.63 (+11.60) | 95.33 (+8.30) | 89.53 (+2.50) |
| recovery | d1_clocked | -11.41 | -12.33 (-0.92) | -13.49 (-2.08) | -14.77 (-3.36) | -6.04 (+5.37) | -16.97 (-5.55) |
| removal | d1_clocked | 35.22 | 37.23 (+2.01) | 39.18 (+3.97) | 41.26 (+6.04) | 35.40 (+0.18) | 39.98 (+4.76) |
| reset_b_pulse | gate_n1 | 76.41 | 77.26 (+0.85) | 78.00 (+1.59) | 78.73 (+2.32) | 77.88 (+1.46) | 77.81 (+1.40) |

recovery (d1_clocked) along the series, against the 3 ps that each step must pass on the cell that sets the series:

| step | move (ps) | passes |
|---|---|---|
| fresh to reset_idle_36mv | -0.92 | no |
| reset_idle_36mv to reset_idle_69mv | -1.16 | no |
| reset_idle_69mv to reset_idle_100mv | -1.28 | no |

## sg13g2_dlhrq_1

10 PMOS in 9 groups over 10 static states.

| group | devices | stressed in | beta reset_idle_36mv | beta reset_idle_69mv | beta reset_idle_100mv | beta clock_parked_low | beta clock_parked_high |
|---|---|---|---|---|---|---|---|
| db | XP3 | 5 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| reset_b | XP8 | 4 states | 0.0010 | 0.0010 | 0.0010 | 0.0010 | 0.0010 |
| gate_bb | XP6 | 2 states | 0.2497 | 0.2497 | 0.2497 | 0.4990 | 0.0005 |
| qint_b | XP9 XP5 | 3 states | 0.4995 | 0.4995 | 0.4995 | 0.4995 | 0.4995 |
| gate | XP0 | 6 states | 0.5000 | 0.5000 | 0.5000 | 0.9990 | 0.0010 |
| d | XP2 | 5 states | 0.5000 | 0.5000 | 0.5000 | 0.5000 | 0.5000 |
| gate_b | XP4 | 2 states | 0.2500 | 0.2500 | 0.2500 | 0.0005 | 0.4995 |
| gate_b_XP1 | XP1 | 4 states | 0.5000 | 0.5000 | 0.5000 | 0.0010 | 0.9990 |
| qint | XP7 | 6 states | 0.5002 | 0.5002 | 0.5002 | 0.5005 | 0.5000 |

| group | shift reset_idle_36mv (mV) | shift reset_idle_69mv (mV) | shift reset_idle_100mv (mV) | shift clock_parked_low (mV) | shift clock_parked_high (mV) |
|---|---|---|---|---|---|
| db | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| reset_b | 6.4 | 12.3 | 17.8 | 10.7 | 10.7 |
| gate_bb | 25.4 | 48.8 | 70.7 | 50.4 | 9.0 |
| qint_b | 30.3 | 58.0 | 84.1 | 50.4 | 50.4 |
| gate | 30.3 | 58.0 | 84.1 | 60.0 | 10.7 |
| d | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |
| gate_b | 25.5 | 48.8 | 70.7 | 9.0 | 50.4 |
| gate_b_XP1 | 30.3 | 58.0 | 84.1 | 10.7 | 60.0 |
| qint | 30.3 | 58.0 | 84.1 | 50.5 | 50.5 |

Constraints at 0.0186/0.0186 ns, measured directly on the aged netlists, in ps, with the move from fresh in parentheses.

| arc | state | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | clock_parked_low | clock_parked_high |
|---|---|---|---|---|---|---|---|
| enable_high | capture0 | 62.07 | 62.86 (+0.79) | 63.65 (+1.59) | 64.39 (+2.32) | 60.24 (-1.83) | 67.99 (+5.92) |
| recovery | d1_clocked | -9.03 | -10.19 (-1.16) | -11.35 (-2.32) | -12.63 (-3.60) | -12.15 (-3.11) | -8.12 (+0.92) |
| removal | d1_clocked | 19.53 | 21.97 (+2.44) | 24.41 (+4.88) | 26.98 (+7.45) | 24.96 (+5.43) | 20.32 (+0.79) |
| reset_b_pulse | gate0 | 76.29 | 77.14 (+0.85) | 77.88 (+1.59) | 78.61 (+2.32) | 77.69 (+1.40) | 77.75 (+1.46) |

recovery (d1_clocked) along the series, against the 3 ps that each step must pass on the cell that sets the series:

| step | move (ps) | passes |
|---|---|---|
| fresh to reset_idle_36mv | -1.16 | no |
| reset_idle_36mv to reset_idle_69mv | -1.16 | no |
| reset_idle_69mv to reset_idle_100mv | -1.28 | no |

## Directly measured aged libraries

Each condition below was characterised by `config/aged.toml` (fresh from run 847f52d-625bf15e) at every grid point of every arc and state on its aged netlists, and written as its own Liberty file. The move of each arc's unconditional table, the worst state at each point, is taken from fresh at every grid point, in ps. `signoff run signoff/yagelib-aged.toml` read these libraries and gave the verdict PASS.

### reset_idle_36mv (run 847f52d-625bf15e, 7187 ngspice runs and 0 answered from the cache)

| cell | arc | least | median | greatest | points | failed |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock_high | +0.00 | +1.56 | +3.44 | 7 | 0 |
| sg13g2_dfrbp_1 | clock_low | +0.00 | +7.11 | +8.13 | 7 | 0 |
| sg13g2_dfrbp_1 | recovery | -0.35 | +5.86 | +40.93 | 100 | 0 |
| sg13g2_dfrbp_1 | removal | -39.83 | -5.04 | +1.93 | 100 | 0 |
| sg13g2_dfrbp_1 | reset_b_pulse | +0.00 | +1.48 | +1.87 | 7 | 0 |
| sg13g2_dfrbpq_2 | clock_high | +0.00 | +0.70 | +2.58 | 7 | 0 |
| sg13g2_dfrbpq_2 | clock_low | +0.00 | +6.79 | +7.97 | 7 | 0 |
| sg13g2_dfrbpq_2 | recovery | +0.32 | +6.04 | +41.39 | 100 | 0 |
| sg13g2_dfrbpq_2 | removal | -39.73 | -4.98 | +2.04 | 100 | 0 |
| sg13g2_dfrbpq_2 | reset_b_pulse | +0.00 | +1.52 | +1.70 | 8 | 0 |

### reset_idle_69mv (run 847f52d-625bf15e, 7294 ngspice runs and 0 answered from the cache)

| cell | arc | least | median | greatest | points | failed |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock_high | +0.00 | +3.83 | +7.34 | 7 | 0 |
| sg13g2_dfrbp_1 | clock_low | +0.00 | +14.38 | +16.25 | 7 | 0 |
| sg13g2_dfrbp_1 | recovery | -0.34 | +10.98 | +77.27 | 100 | 0 |
| sg13g2_dfrbp_1 | removal | -75.05 | -9.37 | +3.51 | 100 | 0 |
| sg13g2_dfrbp_1 | reset_b_pulse | +0.00 | +2.89 | +3.59 | 7 | 0 |
| sg13g2_dfrbpq_2 | clock_high | +0.00 | +1.95 | +5.16 | 7 | 0 |
| sg13g2_dfrbpq_2 | clock_low | +0.00 | +14.14 | +15.94 | 7 | 0 |
| sg13g2_dfrbpq_2 | recovery | +1.02 | +11.37 | +78.26 | 100 | 0 |
| sg13g2_dfrbpq_2 | removal | -74.69 | -9.30 | +3.67 | 100 | 0 |
| sg13g2_dfrbpq_2 | reset_b_pulse | +0.00 | +2.89 | +3.33 | 8 | 0 |

### reset_idle_100mv (run 847f52d-625bf15e, 7334 ngspice runs and 0 answered from the cache)

| cell | arc | least | median | greatest | points | failed |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock_high | +0.00 | +6.46 | +11.48 | 7 | 0 |
| sg13g2_dfrbp_1 | clock_low | +0.00 | +22.03 | +24.61 | 7 | 0 |
| sg13g2_dfrbp_1 | recovery | +0.01 | +15.59 | +110.24 | 100 | 0 |
| sg13g2_dfrbp_1 | removal | -106.79 | -13.22 | +4.72 | 100 | 0 |
| sg13g2_dfrbp_1 | reset_b_pulse | +0.00 | +4.30 | +5.43 | 7 | 0 |
| sg13g2_dfrbpq_2 | clock_high | +0.00 | +3.36 | +7.81 | 7 | 0 |
| sg13g2_dfrbpq_2 | clock_low | +0.00 | +21.72 | +24.22 | 7 | 0 |
| sg13g2_dfrbpq_2 | recovery | +2.04 | +16.21 | +111.81 | 100 | 0 |
| sg13g2_dfrbpq_2 | removal | -106.35 | -13.13 | +5.04 | 100 | 0 |
| sg13g2_dfrbpq_2 | reset_b_pulse | +0.00 | +4.26 | +4.90 | 8 | 0 |

Each aged pulse table gains the slews where its own widths meet the ramp, found by bisection on the slew as the fresh index found its meets, because a shift moves them between fresh index values.

| condition | cell | arc | slews added (ns) |
|---|---|---|---|
| reset_idle_36mv | sg13g2_dfrbp_1 | clock_high | 0.049965, 0.075561 |
| reset_idle_36mv | sg13g2_dfrbp_1 | clock_low | 0.095316 |
| reset_idle_36mv | sg13g2_dfrbp_1 | reset_b_pulse | 0.075129, 0.129285 |
| reset_idle_36mv | sg13g2_dfrbpq_2 | clock_high | 0.04715, 0.061416 |
| reset_idle_36mv | sg13g2_dfrbpq_2 | clock_low | 0.089539, 0.093534 |
| reset_idle_36mv | sg13g2_dfrbpq_2 | reset_b_pulse | 0.068025, 0.126823 |
| reset_idle_69mv | sg13g2_dfrbp_1 | clock_high | 0.050706, 0.077264 |
| reset_idle_69mv | sg13g2_dfrbp_1 | clock_low | 0.094279, 0.100242 |
| reset_idle_69mv | sg13g2_dfrbp_1 | reset_b_pulse | 0.075929, 0.132283 |
| reset_idle_69mv | sg13g2_dfrbpq_2 | clock_high | 0.047571, 0.062732 |
| reset_idle_69mv | sg13g2_dfrbpq_2 | clock_low | 0.09569, 0.099295 |
| reset_idle_69mv | sg13g2_dfrbpq_2 | reset_b_pulse | 0.069327, 0.129839 |
| reset_idle_100mv | sg13g2_dfrbp_1 | clock_high | 0.051446, 0.078967 |
| reset_idle_100mv | sg13g2_dfrbp_1 | clock_low | 0.099509, 0.106809 |
| reset_idle_100mv | sg13g2_dfrbp_1 | reset_b_pulse | 0.077527, 0.13528 |
| reset_idle_100mv | sg13g2_dfrbpq_2 | clock_high | 0.047992, 0.064049 |
| reset_idle_100mv | sg13g2_dfrbpq_2 | clock_low | 0.100902, 0.105054 |
| reset_idle_100mv | sg13g2_dfrbpq_2 | reset_b_pulse | 0.070194, 0.131348 |

## OpenSTA along the series

`yagelib check sta` read each library of fresh, reset_idle_36mv, reset_idle_69mv, reset_idle_100mv on the reset-heavy design, with 0.0186 ns slews, a 2 ns clock and releases 0.5 ns after the clock edge. Each slack is held to the one that the condition's direct values give by hand. Recovery and pulse-width slack must fall at every step; the direction of removal slack is reported. Slacks in ps:

| pin | check | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | direction | passes |
|---|---|---|---|---|---|---|---|
| u_sg13g2_dfrbpq_2/RESET_B | removal | 599.3 | 601.0 | 602.7 | 604.3 | rises | yes |
| u_sg13g2_dfrbp_1/RESET_B | removal | 601.6 | 603.5 | 605.2 | 607.0 | rises | yes |
| u_sg13g2_dfrbpq_2/RESET_B | recovery | 1367.6 | 1364.0 | 1360.5 | 1356.9 | falls | yes |
| u_sg13g2_dfrbp_1/RESET_B | recovery | 1370.1 | 1366.9 | 1363.8 | 1360.7 | falls | yes |
| u_sg13g2_dfrbp_1/CLK | clock_low | 850.7 | 843.5 | 836.3 | 828.6 | falls | yes |
| u_sg13g2_dfrbpq_2/CLK | clock_low | 852.9 | 846.0 | 838.8 | 831.2 | falls | yes |
| u_sg13g2_dfrbp_1/CLK | clock_high | 891.0 | 887.5 | 883.6 | 879.5 | falls | yes |
| u_sg13g2_dfrbpq_2/CLK | clock_high | 917.2 | 914.6 | 912.1 | 909.4 | falls | yes |

Asynchronous pulse widths are not timed by OpenSTA, which checks pulse width on clock pins only.

## Surrogate

This section was written by `yagelib report surrogate` from run 013eb92-8c9a6f9a with `config/surrogate_full.toml`. The fits of sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfrbp_2, sg13g2_sdfbbp_1, sg13g2_dllrq_1 and sg13g2_dlhrq_1 come from run b82f610-8c9a6f9a and their unseen checks from run b82f610-8c9a6f9a.

### Fits and unseen points

Each arc and state is fitted to the move from its fresh grid value, sampled in the pin probabilities and K, and checked at 16 points that no fit saw, each run shifted and unshifted. A later state with the first state's slew axes is fitted to the difference between its move and the first state's predicted move. An arc that misses in any state is kept out of every library.

#### sg13g2_dfrbp_1

| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | its move | 9 | 208 | 0 | 1933 | 1.29 | 1.00 | 0.94 | 3.00 | yes |
| recovery | d1_quiet | its difference from d1_clocked | 9 | 95 | 0 | 531 | 0.50 | 1.00 | 0.97 | 3.00 | yes |
| removal | d1_clocked | its move | 8 | 192 | 0 | 1611 | 1.87 | 1.00 | 1.10 | 3.00 | yes |
| removal | d1_quiet | its difference from d1_clocked | 8 | 87 | 0 | 407 | 0.56 | 1.00 | 1.74 | 3.00 | yes |
| clock_high | capture0 | its move | 6 | 63 | 0 | 699 | 0.13 | 1.15 | 0.88 | 4.02 | yes |
| clock_high | capture1 | its move | 6 | 63 | 0 | 417 | 0.16 | 1.82 | 2.37 | 6.35 | yes |
| clock_low | capture0 | its move | 9 | 87 | 0 | 904 | 0.19 | 2.46 | 1.25 | 8.57 | yes |
| clock_low | capture1 | its move | 9 | 87 | 0 | 558 | 0.08 | 2.22 | 1.38 | 7.06 | yes |
| reset_b_pulse | clk0 | its move | 3 | 39 | 0 | 542 | 0.21 | 1.61 | 1.00 | 5.74 | yes |
| reset_b_pulse | clk1 | its move | 3 | 47 | 0 | 370 | 0.60 | 1.89 | 0.22 | 6.19 | yes |

#### sg13g2_dfrbpq_2

| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | its move | 10 | 224 | 0 | 2013 | 1.26 | 1.00 | 0.89 | 3.00 | yes |
| recovery | d1_quiet | its difference from d1_clocked | 10 | 103 | 0 | 533 | 0.33 | 1.00 | 0.85 | 3.00 | yes |
| removal | d1_clocked | its move | 8 | 192 | 0 | 1599 | 1.76 | 1.00 | 0.91 | 3.00 | yes |
| removal | d1_quiet | its difference from d1_clocked | 8 | 87 | 0 | 400 | 0.54 | 1.00 | 1.36 | 3.00 | yes |
| clock_high | capture0 | its move | 6 | 63 | 0 | 696 | 0.05 | 1.02 | 0.00 | 3.03 | yes |
| clock_high | capture1 | its move | 6 | 63 | 0 | 434 | 0.21 | 1.38 | 0.88 | 4.96 | yes |
| clock_low | capture0 | its move | 9 | 87 | 0 | 884 | 0.10 | 2.43 | 3.50 | 8.46 | yes |
| clock_low | capture1 | its move | 9 | 87 | 0 | 563 | 0.07 | 2.25 | 2.06 | 7.99 | yes |
| reset_b_pulse | clk0 | its move | 3 | 39 | 0 | 540 | 0.28 | 1.36 | 0.00 | 4.26 | yes |
| reset_b_pulse | clk1 | its move | 3 | 47 | 0 | 357 | 0.69 | 1.84 | 0.27 | 6.01 | yes |

#### sg13g2_sdfrbp_2

| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | its move | 9 | 208 | 0 | 1959 | 1.34 | 1.00 | 1.12 | 3.00 | yes |
| recovery | d1_quiet | its difference from d1_clocked | 9 | 95 | 0 | 471 | 0.30 | 1.00 | 1.13 | 3.00 | yes |
| recovery | scd1_clocked | its difference from d1_clocked | 9 | 95 | 0 | 479 | 0.31 | 1.00 | 1.04 | 3.00 | yes |
| recovery | scd1_quiet | its difference from d1_clocked | 9 | 95 | 0 | 471 | 0.30 | 1.00 | 1.13 | 3.00 | yes |
| removal | d1_clocked | its move | 8 | 192 | 0 | 1650 | 1.43 | 1.00 | 0.41 | 3.00 | yes |
| removal | d1_quiet | its difference from d1_clocked | 8 | 87 | 0 | 426 | 0.63 | 1.00 | 0.37 | 3.00 | yes |
| removal | scd1_clocked | its difference from d1_clocked | 8 | 87 | 0 | 355 | 0.32 | 1.00 | 0.37 | 3.00 | yes |
| removal | scd1_quiet | its difference from d1_clocked | 8 | 87 | 0 | 426 | 0.63 | 1.00 | 0.37 | 3.00 | yes |
| clock_high | capture0_d | its move | 6 | 63 | 0 | 809 | 0.16 | 1.49 | 2.00 | 4.86 | yes |
| clock_high | capture1_d | its move | 6 | 63 | 0 | 406 | 0.08 | 2.38 | 3.06 | 8.03 | yes |
| clock_high | capture0_scd | its difference from capture0_d | 6 | 63 | 0 | 371 | 0.05 | 1.49 | 2.00 | 4.86 | yes |
| clock_high | capture1_scd | its move | 6 | 63 | 0 | 406 | 0.10 | 2.38 | 3.06 | 8.03 | yes |
| clock_low | capture0_d | its move | 9 | 87 | 0 | 981 | 0.08 | 2.47 | 0.06 | 7.57 | yes |
| clock_low | capture1_d | its move | 9 | 87 | 0 | 556 | 0.07 | 2.17 | 1.19 | 6.67 | yes |
| clock_low | capture0_scd | its difference from capture0_d | 9 | 87 | 0 | 515 | 0.02 | 2.47 | 0.06 | 7.57 | yes |
| clock_low | capture1_scd | its move | 9 | 87 | 0 | 556 | 0.07 | 2.17 | 1.25 | 6.78 | yes |
| reset_b_pulse | clk0 | its move | 3 | 39 | 0 | 671 | 0.13 | 1.79 | 3.25 | 7.41 | yes |
| reset_b_pulse | clk1 | its move | 3 | 39 | 0 | 295 | 0.64 | 1.90 | 0.27 | 6.38 | yes |

#### sg13g2_sdfbbp_1

| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reset_b_recovery | d1_clocked | its move | 9 | 208 | 0 | 1925 | 1.48 | 1.00 | 0.38 | 3.00 | yes |
| reset_b_recovery | d1_quiet | its difference from d1_clocked | 9 | 95 | 0 | 535 | 0.39 | 1.00 | 0.78 | 3.00 | yes |
| reset_b_recovery | scd1_clocked | its difference from d1_clocked | 9 | 95 | 0 | 479 | 0.36 | 1.00 | 0.42 | 3.00 | yes |
| reset_b_recovery | scd1_quiet | its difference from d1_clocked | 9 | 95 | 0 | 529 | 0.35 | 1.00 | 0.80 | 3.00 | yes |
| reset_b_removal | d1_clocked | its move | 8 | 192 | 0 | 1615 | 1.39 | 1.00 | 0.63 | 3.00 | yes |
| reset_b_removal | d1_quiet | its difference from d1_clocked | 8 | 87 | 0 | 451 | 0.52 | 1.00 | 0.90 | 3.00 | yes |
| reset_b_removal | scd1_clocked | its difference from d1_clocked | 8 | 87 | 0 | 401 | 0.85 | 1.00 | 0.57 | 3.00 | yes |
| reset_b_removal | scd1_quiet | its difference from d1_clocked | 8 | 87 | 0 | 445 | 0.54 | 1.00 | 0.88 | 3.00 | yes |
| set_b_recovery | d0_clocked | its move | 9 | 208 | 0 | 2250 | 6.07 | 1.00 | 2.12 | 3.00 | yes |
| set_b_recovery | d0_quiet | its difference from d0_clocked | 9 | 208 | 0 | 1473 | 2.49 | 1.00 | 1.67 | 3.00 | yes |
| set_b_recovery | scd0_clocked | its difference from d0_clocked | 9 | 95 | 0 | 544 | 0.49 | 1.00 | 2.09 | 3.00 | yes |
| set_b_recovery | scd0_quiet | its difference from d0_clocked | 9 | 208 | 0 | 1477 | 3.26 | 1.00 | 1.72 | 3.00 | yes |
| set_b_removal | d0_clocked | its move | 8 | 167 | 0 | 1432 | 0.95 | 1.00 | 0.55 | 3.00 | yes |
| set_b_removal | d0_quiet | its difference from d0_clocked | 8 | 87 | 0 | 439 | 0.34 | 1.00 | 0.62 | 3.00 | yes |
| set_b_removal | scd0_clocked | its difference from d0_clocked | 8 | 87 | 0 | 385 | 0.39 | 1.00 | 0.57 | 3.00 | yes |
| set_b_removal | scd0_quiet | its difference from d0_clocked | 8 | 87 | 0 | 428 | 0.50 | 1.00 | 0.76 | 3.00 | yes |
| clock_high | capture0_d | its move | 6 | 63 | 0 | 784 | 0.08 | 1.76 | 0.56 | 5.72 | yes |
| clock_high | capture1_d | its move | 6 | 63 | 0 | 462 | 0.53 | 1.72 | 2.51 | 5.58 | yes |
| clock_high | capture0_scd | its difference from capture0_d | 6 | 63 | 0 | 371 | 0.06 | 1.76 | 0.56 | 5.72 | yes |
| clock_high | capture1_scd | its move | 6 | 63 | 0 | 462 | 0.49 | 1.72 | 2.49 | 5.58 | yes |
| clock_low | capture0_d | its move | 9 | 87 | 0 | 971 | 0.14 | 2.91 | 0.81 | 8.81 | yes |
| clock_low | capture1_d | its move | 9 | 87 | 0 | 667 | 1.30 | 2.10 | 2.32 | 6.82 | yes |
| clock_low | capture0_scd | its difference from capture0_d | 9 | 192 | 0 | 1634 | 4.41 | 2.91 | 4.45 | 10.52 | yes |
| clock_low | capture1_scd | its move | 9 | 87 | 0 | 666 | 1.36 | 2.10 | 2.30 | 6.83 | yes |
| reset_b_pulse | clk0 | its move | 6 | 63 | 0 | 824 | 0.10 | 2.43 | 0.12 | 7.50 | yes |
| reset_b_pulse | clk1 | its move | 6 | 63 | 0 | 522 | 1.88 | 2.17 | 0.68 | 7.01 | yes |
| set_b_pulse | clk0 | its move | 4 | 47 | 0 | 685 | 0.07 | 1.54 | 0.11 | 4.89 | yes |
| set_b_pulse | clk1 | its move | 4 | 47 | 0 | 306 | 0.06 | 1.43 | 0.00 | 4.81 | yes |

#### sg13g2_dllrq_1

| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | its move | 8 | 192 | 0 | 1779 | 5.96 | 1.00 | 0.78 | 3.00 | yes |
| recovery | d1_quiet | its difference from d1_clocked | 8 | 192 | 0 | 1266 | 2.94 | 1.00 | 1.12 | 3.00 | yes |
| removal | d1_clocked | its move | 7 | 159 | 0 | 1255 | 0.73 | 1.00 | 0.57 | 3.00 | yes |
| removal | d1_quiet | its difference from d1_clocked | 7 | 79 | 0 | 361 | 0.20 | 1.00 | 0.64 | 3.00 | yes |
| enable_low | capture0 | its move | 7 | 71 | 0 | 685 | 0.10 | 1.45 | 0.06 | 4.69 | yes |
| enable_low | capture1 | its move | 7 | 71 | 0 | 475 | 0.10 | 1.71 | 1.25 | 5.93 | yes |
| reset_b_pulse | gate_n1 | its move | 3 | 39 | 0 | 499 | 0.17 | 1.27 | 0.00 | 4.02 | yes |

#### sg13g2_dlhrq_1

| arc | state | fitted to | groups kept | points | limited by edges | runs | leave-one-out worst (ps) | stop rule (ps) | unseen worst (ps) | its bound (ps) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| recovery | d1_clocked | its move | 7 | 176 | 0 | 1743 | 2.67 | 1.00 | 1.08 | 3.00 | yes |
| recovery | d1_quiet | its difference from d1_clocked | 7 | 176 | 0 | 1172 | 1.59 | 1.00 | 0.62 | 3.00 | yes |
| removal | d1_clocked | its move | 7 | 176 | 0 | 1558 | 3.04 | 1.00 | 1.61 | 3.00 | yes |
| removal | d1_quiet | its difference from d1_clocked | 7 | 176 | 0 | 1028 | 1.67 | 1.00 | 1.42 | 3.00 | yes |
| enable_high | capture0 | its move | 6 | 63 | 0 | 639 | 0.18 | 1.03 | 1.13 | 3.47 | yes |
| enable_high | capture1 | its move | 6 | 63 | 0 | 416 | 0.35 | 1.32 | 0.06 | 4.03 | yes |
| reset_b_pulse | gate0 | its move | 3 | 39 | 0 | 469 | 0.27 | 1.27 | 0.00 | 4.01 | yes |

### Against the directly measured libraries

Each surrogate library is compared with the directly measured library of the same condition at every grid point that both hold. Conditions that have no directly measured library are not compared: clock_parked_low, clock_parked_high. No directly measured library holds sg13g2_sdfrbp_2, sg13g2_sdfbbp_1, sg13g2_dllrq_1 and sg13g2_dlhrq_1, so they are not compared.

| condition | cell | arc | largest difference (ps) | at (ns) | bound there (ps) | passes |
|---|---|---|---|---|---|---|
| reset_idle_36mv | sg13g2_dfrbp_1 | clock_high | 1.32 | 0.073858 | 6.23 | yes |
| reset_idle_36mv | sg13g2_dfrbp_1 | clock_low | 0.62 | 0.089569 | 7.84 | yes |
| reset_idle_36mv | sg13g2_dfrbp_1 | recovery | 0.26 | 0.70302/0.0186 | 3.00 | yes |
| reset_idle_36mv | sg13g2_dfrbp_1 | removal | 0.39 | 0.88968/0.0186 | 3.00 | yes |
| reset_idle_36mv | sg13g2_dfrbp_1 | reset_b_pulse | 0.09 | 0.126288 | 10.61 | yes |
| reset_idle_36mv | sg13g2_dfrbpq_2 | clock_high | 1.00 | 0.060539 | 5.08 | yes |
| reset_idle_36mv | sg13g2_dfrbpq_2 | clock_low | 1.15 | 0.088597 | 7.72 | yes |
| reset_idle_36mv | sg13g2_dfrbpq_2 | recovery | 0.33 | 1.8852/0.88968 | 3.00 | yes |
| reset_idle_36mv | sg13g2_dfrbpq_2 | removal | 0.38 | 2.5074/2.5074 | 3.00 | yes |
| reset_idle_36mv | sg13g2_dfrbpq_2 | reset_b_pulse | 0.23 | 0.066724 | 5.60 | yes |
| reset_idle_69mv | sg13g2_dfrbp_1 | clock_high | 2.35 | 0.073858 | 6.35 | yes |
| reset_idle_69mv | sg13g2_dfrbp_1 | clock_low | 1.34 | 0.089569 | 7.72 | yes |
| reset_idle_69mv | sg13g2_dfrbp_1 | recovery | 0.52 | 0.70302/0.0186 | 3.00 | yes |
| reset_idle_69mv | sg13g2_dfrbp_1 | removal | 0.90 | 0.88968/0.0186 | 3.00 | yes |
| reset_idle_69mv | sg13g2_dfrbp_1 | reset_b_pulse | 0.13 | 0.073529 | 8.25 | yes |
| reset_idle_69mv | sg13g2_dfrbpq_2 | clock_high | 1.60 | 0.060539 | 5.14 | yes |
| reset_idle_69mv | sg13g2_dfrbpq_2 | clock_low | 1.22 | 0.088597 | 7.75 | yes |
| reset_idle_69mv | sg13g2_dfrbpq_2 | recovery | 0.47 | 0.70302/0.0186 | 3.00 | yes |
| reset_idle_69mv | sg13g2_dfrbpq_2 | removal | 0.65 | 2.5074/0.26748 | 3.00 | yes |
| reset_idle_69mv | sg13g2_dfrbpq_2 | reset_b_pulse | 0.20 | 0.066724 | 5.65 | yes |
| reset_idle_100mv | sg13g2_dfrbp_1 | clock_high | 3.11 | 0.073858 | 6.48 | yes |
| reset_idle_100mv | sg13g2_dfrbp_1 | clock_low | 1.60 | 0.089569 | 8.03 | yes |
| reset_idle_100mv | sg13g2_dfrbp_1 | recovery | 0.84 | 0.26748/0.14304 | 3.00 | yes |
| reset_idle_100mv | sg13g2_dfrbp_1 | removal | 1.28 | 2.5074/0.26748 | 3.00 | yes |
| reset_idle_100mv | sg13g2_dfrbp_1 | reset_b_pulse | 0.31 | 0.073529 | 8.33 | yes |
| reset_idle_100mv | sg13g2_dfrbpq_2 | clock_high | 2.16 | 0.060539 | 5.21 | yes |
| reset_idle_100mv | sg13g2_dfrbpq_2 | clock_low | 1.39 | 0.088597 | 8.09 | yes |
| reset_idle_100mv | sg13g2_dfrbpq_2 | recovery | 0.85 | 0.26748/0.14304 | 3.00 | yes |
| reset_idle_100mv | sg13g2_dfrbpq_2 | removal | 1.04 | 2.5074/0.26748 | 3.00 | yes |
| reset_idle_100mv | sg13g2_dfrbpq_2 | reset_b_pulse | 0.26 | 0.066724 | 7.88 | yes |

### Along the reset_idle series

`yagelib check sta` read the libraries of fresh, reset_idle_36mv, reset_idle_69mv, reset_idle_100mv on the reset-heavy design. Each written worst value at the design's slews is held to direct runs at every condition. A cell whose direct recovery moves by more than 3 ps at every step of the series is held within half the smallest step that its direct values take, and its recovery and pulse slacks must fall along the series. Every other cell is held within the gates' bound, which is 3 ps for recovery and removal and the larger of 5% and 2 ps for a pulse. A fit held to 3 ps cannot show a smaller step, so the direct steps of such a cell are listed and the direction of its slacks is not required. Where the bound varies along the series, the smallest is given.

| check | rule | allowed (ps) | largest difference (ps) | direct steps (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1/CLK/clock_high | half the smallest step | 1.69 | 0.04 | 3.38, 3.97, 4.09 |
| sg13g2_dfrbp_1/CLK/clock_low | half the smallest step | 3.54 | 0.04 | 7.08, 7.26, 7.63 |
| sg13g2_dfrbp_1/RESET_B/recovery | half the smallest step | 1.56 | 0.17 | 3.11, 3.11, 3.11 |
| sg13g2_dfrbp_1/RESET_B/removal | half the smallest step | 0.85 | 0.39 | -1.87, -1.77, -1.71 |
| sg13g2_dfrbpq_2/CLK/clock_high | half the smallest step | 1.27 | 0.03 | 2.55, 2.56, 2.69 |
| sg13g2_dfrbpq_2/CLK/clock_low | half the smallest step | 3.48 | 0.03 | 6.96, 7.20, 7.51 |
| sg13g2_dfrbpq_2/RESET_B/recovery | half the smallest step | 1.77 | 0.11 | 3.54, 3.54, 3.60 |
| sg13g2_dfrbpq_2/RESET_B/removal | half the smallest step | 0.82 | 0.18 | -1.75, -1.65, -1.65 |
| sg13g2_dlhrq_1/GATE/clock_high | gates' bound, direction not required | 3.97 | 0.02 | 2.68, 2.75, 2.87 |
| sg13g2_dlhrq_1/RESET_B/recovery | gates' bound, direction not required | 3.00 | 0.55 | -1.16, -1.16, -1.28 |
| sg13g2_dlhrq_1/RESET_B/removal | gates' bound, direction not required | 3.00 | 1.47 | 2.33, 2.32, 2.44 |
| sg13g2_dllrq_1/GATE_N/clock_low | gates' bound, direction not required | 5.21 | 0.02 | 5.93, 5.98, 6.16 |
| sg13g2_dllrq_1/RESET_B/recovery | gates' bound, direction not required | 3.00 | 0.71 | -0.92, -1.16, -1.28 |
| sg13g2_dllrq_1/RESET_B/removal | gates' bound, direction not required | 3.00 | 0.11 | 1.85, 1.89, 1.95 |
| sg13g2_sdfbbp_1/CLK/clock_high | gates' bound, direction not required | 5.28 | 0.04 | 3.30, 3.30, 3.42 |
| sg13g2_sdfbbp_1/CLK/clock_low | gates' bound, direction not required | 8.87 | 0.03 | 8.42, 8.61, 9.03 |
| sg13g2_sdfbbp_1/RESET_B/recovery | gates' bound, direction not required | 3.00 | 0.06 | 4.46, 4.52, 4.70 |
| sg13g2_sdfbbp_1/RESET_B/removal | gates' bound, direction not required | 3.00 | 0.63 | -2.33, -2.26, -2.26 |
| sg13g2_sdfbbp_1/SET_B/recovery | gates' bound, direction not required | 3.00 | 0.10 | 1.04, 0.98, 0.92 |
| sg13g2_sdfbbp_1/SET_B/removal | gates' bound, direction not required | 3.00 | 0.27 | 1.46, 1.46, 1.53 |
| sg13g2_sdfrbp_2/CLK/clock_high | gates' bound, direction not required | 7.13 | 0.04 | 5.34, 5.43, 5.62 |
| sg13g2_sdfrbp_2/CLK/clock_low | gates' bound, direction not required | 7.47 | 0.02 | 7.08, 7.32, 7.69 |
| sg13g2_sdfrbp_2/RESET_B/recovery | gates' bound, direction not required | 3.00 | 0.29 | 2.93, 2.87, 2.93 |
| sg13g2_sdfrbp_2/RESET_B/removal | gates' bound, direction not required | 3.00 | 0.31 | -1.99, -1.89, -1.83 |

| pin | check | fresh | reset_idle_36mv | reset_idle_69mv | reset_idle_100mv | direction | passes |
|---|---|---|---|---|---|---|---|
| u_sg13g2_dllrq_1/RESET_B | removal | 462.2 | 460.2 | 458.4 | 456.6 | falls, not required | yes |
| u_sg13g2_sdfbbp_1/SET_B | removal | 472.0 | 470.4 | 468.8 | 467.5 | falls, not required | yes |
| u_sg13g2_sdfbbp_1/RESET_B | removal | 541.8 | 543.9 | 545.8 | 548.7 | rises, not required | yes |
| u_sg13g2_dfrbpq_2/RESET_B | removal | 599.3 | 600.8 | 602.5 | 604.3 | rises | yes |
| u_sg13g2_dfrbp_1/RESET_B | removal | 601.6 | 603.3 | 604.8 | 606.9 | rises | yes |
| u_sg13g2_sdfrbp_2/RESET_B | removal | 604.5 | 606.4 | 608.1 | 610.2 | rises, not required | yes |
| u_sg13g2_dlhrq_1/RESET_B | removal | 1479.0 | 1476.5 | 1475.8 | 1472.2 | falls, not required | yes |
| u_sg13g2_dlhrq_1/RESET_B | recovery | 509.0 | 510.5 | 511.0 | 512.1 | rises, not required | yes |
| u_sg13g2_dfrbpq_2/RESET_B | recovery | 1367.6 | 1364.1 | 1360.6 | 1357.0 | falls | yes |
| u_sg13g2_dfrbp_1/RESET_B | recovery | 1370.1 | 1367.0 | 1364.0 | 1360.8 | falls | yes |
| u_sg13g2_sdfrbp_2/RESET_B | recovery | 1371.9 | 1369.2 | 1366.4 | 1363.2 | falls, not required | yes |
| u_sg13g2_sdfbbp_1/RESET_B | recovery | 1423.3 | 1418.8 | 1414.4 | 1409.6 | falls, not required | yes |
| u_sg13g2_sdfbbp_1/SET_B | recovery | 1462.2 | 1461.1 | 1460.2 | 1459.2 | falls, not required | yes |
| u_sg13g2_dllrq_1/RESET_B | recovery | 1511.4 | 1512.5 | 1513.5 | 1514.1 | rises, not required | yes |
| u_sg13g2_sdfbbp_1/CLK | clock_low | 822.6 | 814.1 | 805.5 | 796.5 | falls, not required | yes |
| u_sg13g2_sdfrbp_2/CLK | clock_low | 850.5 | 843.4 | 836.1 | 828.4 | falls, not required | yes |
| u_sg13g2_dfrbp_1/CLK | clock_low | 850.7 | 843.6 | 836.3 | 828.6 | falls | yes |
| u_sg13g2_dfrbpq_2/CLK | clock_low | 852.9 | 845.9 | 838.8 | 831.2 | falls | yes |
| u_sg13g2_sdfrbp_2/CLK | clock_high | 857.4 | 852.1 | 846.6 | 841.0 | falls, not required | yes |
| u_sg13g2_dfrbp_1/CLK | clock_high | 891.0 | 887.5 | 883.6 | 879.5 | falls | yes |
| u_sg13g2_sdfbbp_1/CLK | clock_high | 894.5 | 891.2 | 887.9 | 884.5 | falls, not required | yes |
| u_sg13g2_dllrq_1/GATE_N | clock_low | 895.7 | 889.8 | 883.8 | 877.6 | falls, not required | yes |
| u_sg13g2_dfrbpq_2/CLK | clock_high | 917.2 | 914.7 | 912.1 | 909.5 | falls | yes |
| u_sg13g2_dlhrq_1/GATE | clock_high | 920.6 | 917.9 | 915.1 | 912.3 | falls, not required | yes |

### Cost

The surrogate runs of a cell count its screening, fits and unseen points. No directly measured results were read, so no direct characterisation is estimated.

| cell | surrogate runs | fresh runs | surrogate / fresh | direct, all conditions (runs) | counted from |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 9891 | 2510 | 3.94 | not measured | - |
| sg13g2_dfrbpq_2 | 9907 | 2582 | 3.84 | not measured | - |
| sg13g2_sdfrbp_2 | 15309 | 4265 | 3.59 | not measured | - |
| sg13g2_sdfbbp_1 | 28606 | 11624 | 2.46 | not measured | - |
| sg13g2_dllrq_1 | 7630 | 2243 | 3.40 | not measured | - |
| sg13g2_dlhrq_1 | 8390 | 2429 | 3.45 | not measured | - |
