# Fresh constraints at the typical corner

This report was written by `yagelib report` from run 0fde759-84fbd0bb of `yagelib run` with the configuration `config/full.toml`, and from the `signoff run` that followed it.

## Runs

| figure | value |
|---|---|
| points | 176 |
| points bisected | 140 |
| points limited by their edges | 36 |
| points failed | 0 |
| ngspice runs | 1828 |
| runs answered from the cache | 0 |
| runs per bisected point, mean | 12.5 |
| runs per bisected point, largest | 18 |
| seconds per run, batch wall time over runs | 2.89 |

## Sign-off

`signoff run` ended with the verdict PASS. Its median error of the constraints against the kit's typical tables is 2.26% (the specification's bound is 25%).

## Error against the kit by arc class

The entries are the rows of signoff's comparison file, so every `when` group counts as well as the unconditional one. Relative error is taken against the kit's value.

| class | entries | median | <= 1 % | <= 2 % | <= 5 % | <= 10 % | <= 25 % | > 25 % |
|---|---|---|---|---|---|---|---|---|
| min_pulse_width fall_constraint | 48 | 0.99 % | 24 | 16 | 2 | 0 | 5 | 1 |
| min_pulse_width rise_constraint | 24 | 0.99 % | 12 | 6 | 2 | 2 | 0 | 2 |
| recovery_rising rise_constraint | 32 | 5.46 % | 0 | 0 | 11 | 16 | 3 | 2 |
| removal_rising rise_constraint | 32 | 3.52 % | 5 | 3 | 14 | 8 | 0 | 2 |

| class | entries | median | <= 1 ps | <= 3 ps | <= 5 ps | <= 10 ps | <= 25 ps | > 25 ps |
|---|---|---|---|---|---|---|---|---|
| min_pulse_width fall_constraint | 48 | 20.04 ps | 0 | 5 | 0 | 13 | 17 | 13 |
| min_pulse_width rise_constraint | 24 | 20.04 ps | 0 | 2 | 0 | 8 | 6 | 8 |
| recovery_rising rise_constraint | 32 | 11.65 ps | 0 | 4 | 1 | 9 | 14 | 4 |
| removal_rising rise_constraint | 32 | 5.75 ps | 2 | 8 | 5 | 9 | 8 | 0 |

## Tables

Values are in ps. A pulse marked (edge) passed with no flat top, so its width is its own ramp.

### sg13g2_dfrbp_1 recovery d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 129.9 | 56.2 | 15.2 | -26.9 |
| 0.51636 | 283.6 | 199.8 | 155.6 | 112.1 |
| 1.263 | 429.6 | 333.6 | 282.7 | 235.1 |
| 2.5074 | 608.4 | 502.0 | 444.6 | 392.5 |

### sg13g2_dfrbp_1 clock_high

| state \ slew (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| capture0 | 69.0 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| capture1 | 109.1 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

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
| 0.0186 | 132.4 | 56.5 | 15.6 | -27.3 |
| 0.51636 | 285.6 | 200.3 | 156.3 | 111.9 |
| 1.263 | 429.6 | 333.1 | 284.0 | 235.8 |
| 2.5074 | 604.8 | 499.5 | 446.0 | 394.7 |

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
| clk0 | 81.5 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |
| clk1 | 110.3 | 860.6 (edge) | 2105.0 (edge) | 4179.0 (edge) |

### sg13g2_dfrbp_1 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 129.5 | 55.9 | 15.0 | -27.2 |
| 0.51636 | 283.2 | 199.7 | 155.3 | 111.7 |
| 1.263 | 429.2 | 333.3 | 282.4 | 234.8 |
| 2.5074 | 607.9 | 501.6 | 444.3 | 392.1 |

### sg13g2_dfrbp_1 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -103.0 | -42.6 | -7.4 | 30.7 |
| 0.51636 | -251.9 | -182.9 | -146.2 | -107.8 |
| 1.263 | -385.2 | -308.8 | -268.9 | -228.9 |
| 2.5074 | -543.2 | -464.8 | -423.5 | -382.8 |

### sg13g2_dfrbpq_2 recovery d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 131.8 | 56.2 | 15.3 | -27.7 |
| 0.51636 | 285.2 | 200.1 | 156.0 | 111.5 |
| 1.263 | 429.1 | 332.9 | 283.7 | 235.4 |
| 2.5074 | 604.1 | 499.1 | 445.7 | 394.3 |

### sg13g2_dfrbpq_2 removal d1_clocked

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -100.7 | -40.7 | -5.1 | 33.0 |
| 0.51636 | -249.0 | -180.6 | -143.7 | -105.2 |
| 1.263 | -381.0 | -305.6 | -265.7 | -225.9 |
| 2.5074 | -537.3 | -460.1 | -419.2 | -378.9 |

### sg13g2_dfrbp_1 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -101.6 | -42.2 | -7.1 | 31.1 |
| 0.51636 | -250.2 | -182.4 | -145.9 | -107.4 |
| 1.263 | -382.6 | -308.1 | -268.5 | -228.5 |
| 2.5074 | -539.7 | -463.9 | -423.0 | -382.4 |

### sg13g2_dfrbpq_2 removal d1_quiet

| constrained \ related (ns) | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | -99.3 | -40.0 | -4.5 | 33.5 |
| 0.51636 | -247.3 | -179.8 | -143.1 | -104.6 |
| 1.263 | -378.5 | -304.5 | -265.0 | -225.2 |
| 2.5074 | -533.7 | -458.7 | -418.4 | -378.3 |
