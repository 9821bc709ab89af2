# Fresh constraints at the typical corner

This report was written by `yagelib report` from run fe368a6-84fbd0bb of `yagelib run` with the configuration `config/full.toml`, and from the `signoff run` of `yagelib-full` that followed it.

## Runs

| figure | value |
|---|---|
| points | 176 |
| points bisected | 140 |
| points limited by their edges | 36 |
| points failed | 0 |
| ngspice runs | 1556 |
| runs answered from the cache | 51 |
| runs per bisected point, mean | 11.0 |
| runs per bisected point, largest | 23 |
| seconds per run, batch wall time over runs | 0.55 |

## Sign-off

`signoff run` ended with the verdict PASS. Its median error of the constraints against the kit's typical tables is 2.23% (the specification's bound is 25%).

## Error against the kit by arc class

The entries are the rows of signoff's comparison file, so every `when` group counts as well as the unconditional one. Relative error is taken against the kit's value.

| class | entries | median | <= 1 % | <= 2 % | <= 5 % | <= 10 % | <= 25 % | > 25 % |
|---|---|---|---|---|---|---|---|---|
| min_pulse_width fall_constraint | 48 | 0.99 % | 24 | 16 | 2 | 0 | 5 | 1 |
| min_pulse_width rise_constraint | 24 | 0.99 % | 12 | 6 | 2 | 2 | 0 | 2 |
| recovery_rising rise_constraint | 32 | 5.40 % | 0 | 0 | 11 | 16 | 3 | 2 |
| removal_rising rise_constraint | 32 | 3.53 % | 5 | 3 | 14 | 8 | 0 | 2 |

| class | entries | median | <= 1 ps | <= 3 ps | <= 5 ps | <= 10 ps | <= 25 ps | > 25 ps |
|---|---|---|---|---|---|---|---|---|
| min_pulse_width fall_constraint | 48 | 20.04 ps | 0 | 5 | 0 | 13 | 17 | 13 |
| min_pulse_width rise_constraint | 24 | 20.04 ps | 0 | 2 | 0 | 8 | 6 | 8 |
| recovery_rising rise_constraint | 32 | 11.63 ps | 0 | 4 | 1 | 9 | 14 | 4 |
| removal_rising rise_constraint | 32 | 5.77 ps | 2 | 8 | 5 | 9 | 8 | 0 |

## Tables

Values are in ps. A pulse marked (edge) passed with no flat top, so its width is its own ramp.

### sg13g2_dfrbp_1 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 129.9 | 56.2 | 15.2 | -27.0 |
| 0.51636 | 283.6 | 199.9 | 155.6 | 112.1 |
| 1.263 | 429.6 | 333.6 | 282.7 | 235.2 |
| 2.5074 | 608.4 | 502.0 | 444.7 | 392.5 |

### sg13g2_dfrbp_1 clock_high

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| capture0 | 69.0 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 109.0 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 clock_low

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| capture0 | 149.3 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 134.0 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| clk0 | 96.6 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 113.2 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbpq_2 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 132.4 | 56.5 | 15.5 | -27.3 |
| 0.51636 | 285.6 | 200.3 | 156.3 | 111.8 |
| 1.263 | 429.6 | 333.2 | 284.0 | 235.8 |
| 2.5074 | 604.8 | 499.5 | 446.0 | 394.8 |

### sg13g2_dfrbpq_2 clock_high

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| capture0 | 61.2 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 82.8 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbpq_2 clock_low

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| capture0 | 147.1 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 136.2 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbpq_2 reset_b_pulse

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| clk0 | 81.4 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 110.3 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 129.5 | 56.0 | 15.0 | -27.2 |
| 0.51636 | 283.1 | 199.6 | 155.3 | 111.7 |
| 1.263 | 429.1 | 333.4 | 282.4 | 234.8 |
| 2.5074 | 607.8 | 501.8 | 444.4 | 392.1 |

### sg13g2_dfrbp_1 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -103.0 | -42.7 | -7.4 | 30.7 |
| 0.51636 | -251.9 | -182.9 | -146.2 | -107.7 |
| 1.263 | -385.1 | -308.9 | -269.0 | -228.9 |
| 2.5074 | -543.2 | -464.9 | -423.7 | -382.9 |

### sg13g2_dfrbpq_2 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 131.9 | 56.3 | 15.3 | -27.7 |
| 0.51636 | 285.1 | 200.1 | 156.0 | 111.5 |
| 1.263 | 429.0 | 332.9 | 283.7 | 235.4 |
| 2.5074 | 604.0 | 499.2 | 445.7 | 394.4 |

### sg13g2_dfrbpq_2 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -100.7 | -40.7 | -5.1 | 33.0 |
| 0.51636 | -248.9 | -180.6 | -143.7 | -105.1 |
| 1.263 | -380.8 | -305.7 | -265.8 | -225.9 |
| 2.5074 | -537.3 | -460.3 | -419.4 | -379.1 |

### sg13g2_dfrbpq_2 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -99.3 | -40.0 | -4.6 | 33.6 |
| 0.51636 | -247.2 | -179.8 | -143.1 | -104.6 |
| 1.263 | -378.3 | -304.6 | -265.0 | -225.3 |
| 2.5074 | -533.7 | -458.9 | -418.6 | -378.4 |

### sg13g2_dfrbp_1 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -101.6 | -42.2 | -7.1 | 31.0 |
| 0.51636 | -250.1 | -182.4 | -145.9 | -107.4 |
| 1.263 | -382.5 | -308.2 | -268.5 | -228.5 |
| 2.5074 | -539.7 | -464.0 | -423.1 | -382.5 |

## Difference from run 0fde759-84fbd0bb

The values of run 0fde759-84fbd0bb are read from its report, where they are rounded to 0.1 ps.

| cell | arc | largest difference, this run minus the earlier (ps) | state | point (ns) |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | clock_high | -0.06 | capture1 | 0.0186 |
| sg13g2_dfrbp_1 | clock_low | +0.05 | capture0 | 0.0186 |
| sg13g2_dfrbp_1 | recovery | +0.16 | d1_quiet | 2.5074/0.51636 |
| sg13g2_dfrbp_1 | removal | -0.19 | d1_clocked | 2.5074/1.263 |
| sg13g2_dfrbp_1 | reset_b_pulse | -0.02 | clk1 | 0.0186 |
| sg13g2_dfrbpq_2 | clock_high | -0.03 | capture1 | 0.0186 |
| sg13g2_dfrbpq_2 | clock_low | +0.03 | capture1 | 0.0186 |
| sg13g2_dfrbpq_2 | recovery | +0.12 | d1_quiet | 0.0186/0.0186 |
| sg13g2_dfrbpq_2 | removal | -0.19 | d1_clocked | 2.5074/2.5074 |
| sg13g2_dfrbpq_2 | reset_b_pulse | -0.08 | clk0 | 0.0186 |
