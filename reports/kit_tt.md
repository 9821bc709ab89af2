# Constraints against the kit at corner tt

This report was written by `yagelib report kit` from run 013eb92-e23b4a9e of `yagelib run` and from the `signoff run` of `yagelib-full` that judged it. The kit's timing tables are read only by signoff, and this report reads the comparison that signoff writes from them (`build/signoff/yagelib-full/models/reference.tt.csv`).

The relative error of a row is `|own - kit| / |kit|`, in percent of the kit's value. A minimum pulse width on the clock or enable pin of its cell is a clock or enable pulse, and one on any other pin is an asynchronous pulse. The last two columns count the items of signoff's `arcs` check in each class, which signoff simulates in ngspice.

## Error by arc class

| class | rows | median error (%) | worst error (%) | worst at | median error (ps) | worst error (ps) | signoff items | passed |
|---|---|---|---|---|---|---|---|---|
| recovery | 1429 | 7.99 | 17095.48 | sg13g2_dllrq_1 GATE_N-RESET_B rise_constraint at index 4 1 | 12.66 | 151.21 | 13 | 13 |
| removal | 1429 | 8.80 | 8387.66 | sg13g2_dllrq_1 GATE_N-RESET_B rise_constraint at index 8 4 | 10.71 | 39.73 | 13 | 13 |
| clock or enable pulse | 234 | 8.12 | 50.45 | sg13g2_sdfrbp_2 CLK-CLK@!D&!SCE rise_constraint at index 2 | 36.47 | 97.50 | 38 | 38 |
| asynchronous pulse | 123 | 4.69 | 57.41 | sg13g2_dlhrq_1 RESET_B-RESET_B fall_constraint at index 0 | 31.22 | 134.09 | 17 | 17 |

## Histograms

Each histogram counts the rows of one class in bins of 2.5% of relative error. The red bar on the right holds every row above 50%.

![recovery](kit_tt_recovery.png)

![removal](kit_tt_removal.png)

![clock or enable pulse](kit_tt_clock_pulse.png)

![asynchronous pulse](kit_tt_asynchronous_pulse.png)
