Surrogate fit
=============

The surrogate fits one Gaussian process per arc and state to the move of the constraint from its
fresh grid value, over the slews, taken linearly, and the shifts of the PMOS groups that screening
keeps. The sample is drawn in the pin probabilities and the scale K, half of it at the probability
vectors of the conditions of ``config/ageing.toml``, and each draw is turned into group shifts by
the stress groups. The README (section Surrogate) gives the method. ``yagelib fit`` stops an arc
and state when the largest leave-one-out error is under a third of the bound or the arc holds
16·d + 32 points, and ``yagelib check unseen`` decides whether its fit is kept. A smaller cap
was tried on a replay of the saved fits and refused by the directly measured libraries (CI
budget, section Sample size). The first sample
is measured in rounds, each bracketed by a fit of the rounds before, and the second clock history of
recovery and removal is fitted to its difference from the first.

Fits on the reachable set
-------------------------

``yagelib fit`` fitted every arc and state of sg13g2_dfrbp_1 in run ``3077083-aa656da5``, one
process an arc with one or two workers, on the fresh results of the same run. ``yagelib check
unseen``, ``yagelib write`` and every check below ran in run ``187f356-aa656da5``. The runs count
the screening in the first state of each arc and the runs that the cache answered. The column
"runs before" gives the runs of the same arc and state in run ``a7d43f5-aa656da5``, where every
state was fitted on its own, the first sample ran from ±20 ps brackets and every later point from
±5 ps. The bound of the unseen check is that of the worst point, the larger of 5% and 2 ps of its
own width for a pulse. No point of any fit was limited by its edges.

.. list-table::
   :header-rows: 1

   * - arc and state
     - fitted to
     - groups kept of 12
     - fit points
     - runs
     - runs before
     - leave-one-out worst (ps)
     - stop rule (ps)
     - unseen worst (ps)
     - unseen bound (ps)
     - kept
   * - recovery d1_clocked
     - its move
     - 9
     - 208
     - 1935
     - 2281
     - 1.28
     - 1.00
     - 0.95
     - 3.00
     - yes
   * - recovery d1_quiet
     - difference from d1_clocked
     - 9
     - 95
     - 528
     - 2005
     - 0.51
     - 1.00
     - 1.04
     - 3.00
     - yes
   * - removal d1_clocked
     - its move
     - 8
     - 192
     - 1606
     - 1893
     - 1.75
     - 1.00
     - 1.14
     - 3.00
     - yes
   * - removal d1_quiet
     - difference from d1_clocked
     - 8
     - 87
     - 406
     - 1650
     - 0.56
     - 1.00
     - 1.40
     - 3.00
     - yes
   * - clock_high capture0
     - its move
     - 6
     - 63
     - 699
     - 979
     - 0.13
     - 1.15
     - 0.88
     - 4.02
     - yes
   * - clock_high capture1
     - its move
     - 6
     - 63
     - 417
     - 693
     - 0.16
     - 1.82
     - 2.38
     - 6.35
     - yes
   * - clock_low capture0
     - its move
     - 9
     - 87
     - 905
     - 1329
     - 0.19
     - 2.46
     - 1.25
     - 8.57
     - yes
   * - clock_low capture1
     - its move
     - 9
     - 87
     - 558
     - 982
     - 0.08
     - 2.22
     - 1.37
     - 7.06
     - yes
   * - reset_b_pulse clk0
     - its move
     - 3
     - 39
     - 542
     - 715
     - 0.21
     - 1.61
     - 1.00
     - 5.74
     - yes
   * - reset_b_pulse clk1
     - its move
     - 3
     - 47
     - 371
     - 508
     - 0.60
     - 1.89
     - 0.22
     - 6.19
     - yes

Every arc and state passes, so every library that the surrogate writes holds every arc of the
cell. The first states of recovery and removal reach their budget of 16·d + 32 points with
leave-one-out errors of 1.3 and 1.8 ps, over their stop rule. Their stop rule only ends the
sampling, and the unseen check decides. The second clock history of recovery and removal moved
within 0.16 and 0.85 ps of the first at the 207 and 185 points that both states shared in run
``a7d43f5-aa656da5`` (read from its saved fits by a script outside the tree), so its fit of the
difference met the stop rule with its first sample of 8·d + 7 points.

The fits took 7,967 runs against 13,035, and the unseen check 1,922 runs against 2,205. The
pulses gained most from the rounds, because their moves are smooth, with leave-one-out errors of
0.08 to 0.60 ps in the table above. Their second states, which screen
nothing, took 2.9 to 4.9 runs a point fewer than with the ±20 ps brackets of the whole first
sample.

In run ``187f356-aa656da5``, ``yagelib check grid`` read 40 table values between grid points at
every condition and found none past its bound, and ``yagelib check direct`` compared every grid
value with the directly measured libraries of run ``847f52d-625bf15e``, with 3.11 ps against
6.48 ps for clock_high at reset_idle_100mv as the largest against its bound. ``yagelib check sta``
held the series point within 0.26 ps of direct runs, and ``signoff run
signoff/yagelib-surrogate.toml`` gave SIGNOFF PASS for the fresh library and all five conditions.
The ageing report (section Surrogate) gives every comparison, the series and the cost.

Both flops
----------

``config/surrogate_full.toml`` adds sg13g2_dfrbpq_2. Its fresh results and fits come from run
``3077083-08dac12e``, with the same code as the fits above, and its unseen check and every
check below from run ``187f356-08dac12e``, which read the fits of sg13g2_dfrbp_1 above. The
column "runs before" gives the runs of run ``8e1322e-08dac12e``. Every arc and state passes as
well.

.. list-table:: Fits of sg13g2_dfrbpq_2
   :header-rows: 1

   * - arc and state
     - fitted to
     - groups kept of 12
     - fit points
     - runs
     - runs before
     - leave-one-out worst (ps)
     - stop rule (ps)
     - unseen worst (ps)
     - unseen bound (ps)
     - kept
   * - recovery d1_clocked
     - its move
     - 10
     - 224
     - 2010
     - 2444
     - 1.26
     - 1.00
     - 0.89
     - 3.00
     - yes
   * - recovery d1_quiet
     - difference from d1_clocked
     - 10
     - 103
     - 533
     - 2164
     - 0.33
     - 1.00
     - 0.85
     - 3.00
     - yes
   * - removal d1_clocked
     - its move
     - 8
     - 192
     - 1601
     - 1902
     - 1.65
     - 1.00
     - 0.90
     - 3.00
     - yes
   * - removal d1_quiet
     - difference from d1_clocked
     - 8
     - 87
     - 397
     - 1637
     - 0.46
     - 1.00
     - 1.38
     - 3.00
     - yes
   * - clock_high capture0
     - its move
     - 6
     - 63
     - 696
     - 979
     - 0.05
     - 1.02
     - 0.00
     - 3.03
     - yes
   * - clock_high capture1
     - its move
     - 6
     - 63
     - 435
     - 693
     - 0.21
     - 1.38
     - 0.88
     - 4.96
     - yes
   * - clock_low capture0
     - its move
     - 9
     - 87
     - 884
     - 1320
     - 0.10
     - 2.43
     - 3.50
     - 8.46
     - yes
   * - clock_low capture1
     - its move
     - 9
     - 87
     - 563
     - 988
     - 0.07
     - 2.25
     - 2.06
     - 7.99
     - yes
   * - reset_b_pulse clk0
     - its move
     - 3
     - 39
     - 540
     - 715
     - 0.28
     - 1.36
     - 0.00
     - 4.26
     - yes
   * - reset_b_pulse clk1
     - its move
     - 3
     - 47
     - 357
     - 507
     - 0.69
     - 1.84
     - 0.27
     - 6.01
     - yes

The fits took 8,016 runs against 13,349, and the unseen check 1,888 runs. In run
``187f356-08dac12e``, ``yagelib check grid`` read 80 table values between grid points at every
condition and found none past its bound, and ``yagelib check direct`` found 2.16 ps against
5.21 ps for clock_high at reset_idle_100mv as the largest of sg13g2_dfrbpq_2 against its bound.
``yagelib check sta`` held the series point of both flops within 0.26 ps of direct runs, and
``signoff run signoff/yagelib-surrogate-full.toml`` gave SIGNOFF PASS for both flops, fresh and at
all five conditions. ``libs/surrogate/`` holds the libraries of that run.

The scan flop
-------------

sg13g2_sdfrbp_2 was refined from the kit's constraint index by its own runs in run
``45796ca-e88e5401`` (19,587 runs). Recovery and removal reached 10 values on each axis, the same
index as sg13g2_dfrbp_1, with midpoint residuals of 1.95 and 1.88 ps left at the cap. The pulses
gained their own meets. Run ``65ce32e-6a85642f`` of ``config/surrogate_full.toml`` then measured
the cell fresh on that index, fitted all three flops again, checked every fit at its unseen points
and wrote every condition. Its data paths (D with SCE low, SCD with SCE high) are states, and a
later state with the first state's slew axes is fitted to its difference from the first. The
ageing report (section Surrogate) gives the table of every fit of the three flops.

Every one of the 18 arcs and states passed ``yagelib check unseen``. Recovery was worst at
1.13 ps and removal at 0.41 ps against 3 ps, and the asynchronous pulse at 3.25 ps against
7.41 ps. The later states of recovery and removal met the stop rule with their first sample of
8·d + 7 points, at 355 to 479 runs each. The second clock history of a pulse has other slew axes,
so it is fitted on its own. The surrogate took 15,309 runs, 3.59 times the 4,265 of the cell's
fresh characterisation. The refits of sg13g2_dfrbp_1 and sg13g2_dfrbpq_2 took 9,891 and
9,907 runs and moved no written value of theirs by more than 0.58 ps from the libraries of run
``187f356-08dac12e`` (read from both commits' libraries by a script outside the tree).

In run ``65ce32e-6a85642f``, ``yagelib check grid`` read 144 table values between grid points at fresh and every condition
and found none past its bound. No directly measured library holds sg13g2_sdfrbp_2, so
``yagelib check direct`` compared the two other flops only (run ``fac89ac-6a85642f``), with
3.11 ps against 6.48 ps as the largest. The direct recovery of sg13g2_sdfrbp_2 at the series
point moves by 2.93, 2.87 and 2.93 ps along the reset_idle series, under the 3 ps bound, so its
written values are held to direct runs within that bound (0.31 ps at most) and the direction of
its slacks is not required. Its slacks still fall. ``signoff run
signoff/yagelib-surrogate-full.toml`` gave SIGNOFF PASS for the three flops, fresh and at all five
conditions, and ``libs/surrogate/`` holds the libraries of that run.

The set-and-reset flop
----------------------

sg13g2_sdfbbp_1 was refined from the kit's constraint index by its own runs in run
``275cb02-22055183`` (39,649 runs, 84 minutes on four workers). Recovery and removal of both pins
reached 10 values on each axis, with midpoint residuals of 2.03, 1.80, 5.94 and 2.03 ps left at
the cap. SET_B recovery keeps 5.94 ps at a CLK slew of 0.70302 ns, which stands in
``signoff/pending`` under ``residual:sg13g2_sdfbbp_1:set_b_recovery``. SET_B recovery and
removal came out on different indexes, so no removal stood at some recovery points and the
capture window could not be checked there. Both now take the union of the two indexes (13 by 11
values), and ``refine.join_pairs`` does this for every refinement. The pulses gained their own
meets.

Run ``b95b10c-044b3285`` of ``config/surrogate_full.toml`` measured the cell fresh on that index,
fitted the four flops and checked every fit at its unseen points. RESET_B and SET_B are arcs of
their own, each with its own screening, and each keeps 8 or 9 of the cell's 16 groups for
recovery and removal. The data paths are states as on the scan flop, and a later state with the
first state's slew axes is fitted to its difference from the first.

Every one of the 28 arcs and states passed ``yagelib check unseen``. The table gives the
largest error of each arc over its states and the bound at that point:

.. list-table:: Fits and unseen points of sg13g2_sdfbbp_1
   :header-rows: 1

   * - arc
     - states
     - fit runs
     - largest leave-one-out (ps)
     - largest unseen error (ps)
     - its bound (ps)
   * - reset_b_recovery
     - 4
     - 3,468
     - 1.48
     - 0.80
     - 3.00
   * - reset_b_removal
     - 4
     - 2,912
     - 1.39
     - 0.90
     - 3.00
   * - set_b_recovery
     - 4
     - 5,744
     - 6.07
     - 2.12
     - 3.00
   * - set_b_removal
     - 4
     - 2,684
     - 0.95
     - 0.76
     - 3.00
   * - clock_high
     - 4
     - 2,079
     - 0.53
     - 2.51
     - 5.58
   * - clock_low
     - 4
     - 3,938
     - 4.41
     - 4.45
     - 10.52
   * - reset_b_pulse
     - 2
     - 1,346
     - 1.88
     - 0.68
     - 7.01
   * - set_b_pulse
     - 2
     - 991
     - 0.07
     - 1.12
     - 7.99

SET_B recovery in its clocked history stopped at the cap of 208 points with a leave-one-out
error of 6.07 ps, twice the bound, and three of its four states reached the cap. Its unseen
points still came within 2.12 ps. The leave-one-out error is only the stop rule, and the unseen
gate decides, but a fit this rough near the residual of its fresh table is the first place to
look when a later run misses. The surrogate took 28,606 runs for the cell (23,162 for
screening and fits, 5,444 for the unseen points), 2.46 times the 11,624 of its fresh
characterisation.
The three other flops were fitted and checked again in the same run, with every ngspice run
answered from the cache that run ``275cb02-39ba1abf`` (those three flops alone, started beside
the refinement) had filled, and all their 38 arcs and states passed again.

In run ``b95b10c-044b3285``, ``yagelib check grid`` read 232 table values of the four flops
between grid points at fresh and at every condition and found none past its bound. No directly
measured library holds sg13g2_sdfbbp_1, so ``yagelib check direct`` compared nothing of it. At
the series point its direct RESET_B recovery moves by 4.46, 4.52 and 4.70 ps a step and its SET_B
recovery by 1.04, 0.98 and 0.92 ps. The rule takes a cell as a whole, so the cell's written values
are held within the gates' bound (0.63 ps at most, for RESET_B removal) and the direction of its
slacks is not required. Every one of its slacks except RESET_B removal still falls.
``signoff run signoff/yagelib-surrogate-full.toml`` gave SIGNOFF PASS for the four flops, fresh
and at all five conditions. The libraries of that run were in ``libs/surrogate/`` until those of
both latches replaced them (section Both latches). Their values of the four flops are the same.

Both latches
------------

sg13g2_dllrq_1 and sg13g2_dlhrq_1 were refined from the kit's constraint index by their own runs
in run ``424506f-5f0a6bdb`` of ``config/latches.toml`` (18,560 runs for both cells, 13 minutes on
seven workers). Recovery and removal of each latch reached 10 values on each axis, with midpoint
residuals of 1.88 and 1.87 ps (sg13g2_dllrq_1) and 1.76 and 1.80 ps (sg13g2_dlhrq_1) left at the
cap, under the 3 ps bound. Their index is no longer that of sg13g2_dfrbp_1: both axes now hold
0.08082 ns, and the constrained axis has lost 0.70302 ns. Each enable pulse and RESET_B pulse
gained its own meets. Both cells share their recovery and removal index, so joining the pairs
added nothing.

Run ``b82f610-8c9a6f9a`` of ``config/surrogate_full.toml`` measured both latches fresh on that
index and fitted and checked all six cells. A latch has three input pins, D, RESET_B and its
enable, so its sample spans four dimensions besides the slews. Its recovery and removal are taken
against the closing edge of the enable, in the clocked and quiet histories, and its enable pulse
has only the transparent level, in both captured values. The RESET_B pulse has one state, with the
latch closed. Screening kept 7 or 8 of the 9 groups for recovery and removal, 6 or 7 for the
enable pulse and 3 for the RESET_B pulse.

Every one of the 14 arcs and states passed ``yagelib check unseen``. The table gives, for each
arc, its states, its fit runs (screening included), its largest leave-one-out error, and its
largest unseen error over its states with the bound at that point:

.. list-table:: Fits and unseen points of both latches, run ``b82f610-8c9a6f9a``
   :header-rows: 1

   * - cell
     - arc
     - states
     - fit runs
     - largest leave-one-out (ps)
     - largest unseen error (ps)
     - its bound (ps)
   * - sg13g2_dllrq_1
     - recovery
     - 2
     - 3,045
     - 5.96
     - 1.12
     - 3.00
   * - sg13g2_dllrq_1
     - removal
     - 2
     - 1,616
     - 0.73
     - 0.64
     - 3.00
   * - sg13g2_dllrq_1
     - enable_low
     - 2
     - 1,160
     - 0.10
     - 1.25
     - 5.93
   * - sg13g2_dllrq_1
     - reset_b_pulse
     - 1
     - 499
     - 0.17
     - 0.44
     - 5.39
   * - sg13g2_dlhrq_1
     - recovery
     - 2
     - 2,915
     - 2.67
     - 1.08
     - 3.00
   * - sg13g2_dlhrq_1
     - removal
     - 2
     - 2,586
     - 3.04
     - 1.61
     - 3.00
   * - sg13g2_dlhrq_1
     - enable_high
     - 2
     - 1,055
     - 0.35
     - 1.13
     - 3.47
   * - sg13g2_dlhrq_1
     - reset_b_pulse
     - 1
     - 469
     - 0.27
     - 0.38
     - 5.38

The Surrogate section of the ageing report gives each state, and its column of unseen worst is the
point nearest its bound, which for a pulse can be a point of smaller error and smaller bound. On
the RESET_B pulse of both latches that point is one whose shifted and unshifted widths agree, so the
column reads 0.00 ps there. Recovery of sg13g2_dllrq_1 in its clocked history stopped at its cap of
192 points with a leave-one-out error of 5.96 ps, the roughest fit of the latches, and its unseen
points still came within 0.78 ps. The surrogate took 7,630 runs for sg13g2_dllrq_1 (6,320 for
screening and fits, 1,310 for the unseen points), 3.40 times the 2,243 of its fresh
characterisation, and 8,390 for sg13g2_dlhrq_1 (7,025 and 1,365), 3.45 times its 2,429. Each latch
was also fitted in a worktree of its own beside the main run, so some runs were made twice. The
counts are those of the main run's fits, the cache's answers included.

In run ``b82f610-8c9a6f9a``, ``yagelib check grid`` read 272 table values of the six cells between
grid points at fresh and at every condition, and found none past its bound. No directly measured
library holds either latch, so ``yagelib check direct`` compared nothing of them. At the series
point of run ``013eb92-8c9a6f9a``, their direct RESET_B recovery moves by -0.92, -1.16 and -1.28 ps
a step (sg13g2_dllrq_1) and by -1.16, -1.16 and -1.28 ps (sg13g2_dlhrq_1). A latch's recovery is
timed from the release, and ageing shortens it, so the slack of recovery rises along the series.
Both steps are under the 3 ps bound, so the written values of both latches are held to the direct
ones within the gates' bound (1.47 ps at most, sg13g2_dlhrq_1 removal), and the direction of their
slacks is not required.

The first ``yagelib check sta`` of this run failed both RESET_B checks of sg13g2_dlhrq_1 by 1 ns,
half the period. OpenSTA read 509.0 ps of recovery slack, where the check's hand calculation gave
1509.0 ps. The calculation took every reference edge as the clock's rising edge, but sg13g2_dlhrq_1
closes on the falling GATE, at half the period. OpenSTA was right. The check now takes each cell's
closing edge from its Liberty group (a latch open while its enable is high closes falling), recovers
a release before the first closing edge after it and removes it after the closing edge one period
earlier, as OpenSTA pairs a setup edge with its hold edge. ``tests/test_sta_series.py`` holds
OpenSTA's slacks on a made-up library of sg13g2_dlhrq_1 to that calculation, and judges them with
the wrong edge, which must fail. Run again with the fix on the same libraries (run
``013eb92-8c9a6f9a``, whose series points the cache answered), the check passed with the figures
above, and ``signoff run signoff/yagelib-surrogate-full.toml`` gave SIGNOFF PASS for the six cells,
fresh and at all five conditions. ``libs/surrogate/`` holds the libraries of run
``b82f610-8c9a6f9a``.

Earlier fits
------------

The fits of run ``a7d43f5-aa656da5`` for sg13g2_dfrbp_1, and of run ``8e1322e-08dac12e`` for
sg13g2_dfrbpq_2, fitted every state on its own, ran the whole first sample from ±20 ps brackets and
every later point from ±5 ps. Their points were those above for every first state and pulse, and
every arc and state passed its checks in runs ``703630b-aa656da5`` and ``34f5e70-08dac12e``. Their
runs are the column "runs before" of the tables above.

Before those, recovery and removal of sg13g2_dfrbp_1 were fitted in run ``3b336ee-717acd21`` and
its pulses in run ``a70b453-717acd21``, and ``yagelib check unseen`` ran in run
``a70b453-aa656da5``. Both clock pulses passed the unseen check in both states. Recovery and
removal lay within 0.23 ps of direct runs at every unseen point at a condition's probability
vector, but missed by up to 26.41 ps (recovery) and 30.39 ps (removal) at points drawn uniformly in
probability, and reset_b_pulse clk0 missed by 7.97 ps against 6.62 ps. The writer therefore left
recovery, removal and reset_b_pulse out of every library that it wrote from those fits. A library
without recovery and removal is not signed off, so ``signoff/pending`` listed the three arcs. In
run ``a70b453-aa656da5``, ``yagelib check grid`` also left clock_low out of the reset_idle_69mv,
reset_idle_100mv and clock_parked_low libraries, with errors of 8.98, 10.93 and 9.20 ps against
7.64, 8.04 and 7.71 ps just below the lower of its meets.

The misses of recovery and removal came from the draw. A short script outside the tree ran the four
index corners around two of the worst points directly at the same shifts, and the fit missed there
by 24 to 30 ps as well, so the miss lay in the shifts and not between index slews. Every other
point of one Sobol stream sat at the conditions, and consecutive Sobol points fall in opposite
halves of every dimension. The uniform half of the fit's stream (seed 1) therefore held only clock
slews below 0.52 ns, and the uniform half of the unseen stream (seed 2) only clock slews above
1.4 ns. No fit point had a clock slew of 1.8852 ns or more with the reset group shifted by 50 mV or
more, and the fit extrapolated there. Each half now takes consecutive points of its own stream.

The misses of the pulses came from the width above the last bisected fresh slew, which followed the
line through the last two bisected values. The fresh width still climbs to its ramp there, so that
line was too flat and every aged meet came out early. reset_b_pulse clk0 has only two bisected
fresh slews, 0.0186 and 0.046064 ns, and missed at 0.068214 ns. The fresh width now runs to the
state's own meet. With both changes every arc and state passed its checks in run
``703630b-aa656da5``. The Design review (section Found while building the aged libraries) gives
each of these findings with its fix.

First fits of sg13g2_dfrbp_1
----------------------------

These fits used the first form of the surrogate: group shifts drawn independently over 0 to 100
mV, slews in their logarithms, the move taken from the fresh table read between grid points, a
stop rule of a quarter of the bound and a budget of 8·d + 32 points. They are kept as the record
of that form.

``yagelib fit`` was run on the first state of every arc of sg13g2_dfrbp_1 with six workers. The
recovery fit of run ``55abf7d-1f67106d`` took its runs from the cache, where an earlier run of the
same code had put them. The others ran in the runs named below. The bound of a pulse is taken at
the smallest value of its fresh table.

.. list-table::
   :header-rows: 1

   * - arc and state
     - run
     - groups kept of 12
     - screening points
     - fit points
     - runs
     - leave-one-out worst (ps)
     - quarter of the bound (ps)
   * - recovery d1_clocked
     - ``55abf7d-1f67106d``
     - 9
     - 26
     - 120
     - 1604
     - 15.20
     - 0.75
   * - removal d1_clocked
     - ``4688e4f-1f67106d``
     - 8
     - 26
     - 112
     - 1379
     - 24.78
     - 0.75
   * - clock_high capture1
     - ``4688e4f-1f67106d``
     - 7
     - 28
     - 96
     - 644
     - 2.91
     - 1.36
   * - clock_low capture0
     - ``55abf7d-1f67106d``
     - 9
     - 30
     - 112
     - 801
     - 3.83
     - 1.85
   * - reset_b_pulse clk0
     - ``4688e4f-1f67106d``
     - 3
     - 26
     - 64
     - 513
     - 4.27
     - 1.21

Every fit stopped at its point budget, with a leave-one-out error two to thirty times the stop
rule. Two features of the cell cause most of it:

- The shifts move recovery by up to 121 ps at the largest slews in the sample of run
  ``55abf7d-1f67106d``, where the clk and reset_b groups alone moved it by 110 and 83 ps at 100 mV
  in its screening, against a few picoseconds at the smallest slews. The worst leave-one-out errors lie at constrained or related slews above 1.8 ns.
- A pulse width is its own ramp above a slew that the shifts move, where the shifts move nothing.
  The worst errors of every pulse lie just below that slew (0.05 to 0.13 ns), where the move falls
  from 10 to 16 ps to zero.

The Sobol sample spreads the slews evenly in their logarithms, so most pulse points fell where the
width is its own ramp: 40 of 64 for reset_b_pulse, 66 of 96 for clock_high and 74 of 112 for
clock_low. A fit of the remaining points alone, read from the same samples by a script outside the
tree, still gave worst leave-one-out errors of 8.74, 5.18 and 4.61 ps.

A ten-fold cross-validation of the recovery sample of run ``55abf7d-1f67106d``, with the same
kernel and the slews taken linearly instead of as logarithms, gave a worst error of 10.3 ps and a
median of 1.05 ps, against 24.0 and 2.93 ps in logarithms. It was run by a short script outside
the tree on the saved sample in ``build/fits``. Neither met the stop rule, so the inputs and the
handling of the ramp-limited region were still to be chosen before the writer and the unseen-point
check were built.
