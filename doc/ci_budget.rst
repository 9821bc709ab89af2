CI budget
=========

CI must end within 60 minutes on two cores, and the plan holds it to 50. Every figure below was
measured by running ``bash .ci/run`` in a fresh clone with ``CI=true`` and an empty ``HOME``,
under ``taskset -c 0,1``. The script then sees two cores, so the characterisation, the fits and
the ngspice tests run two workers.

The sample
----------

``config/ci.toml`` holds sg13g2_dfrbp_1, fresh, with every arc and state at its committed index
(442 points), and a fixed list of fits, which holds recovery d1_clocked. CI fits it on its own
fresh results, screening included, by the sampling rule of the full build, and holds the fit to
``yagelib check unseen``. A point past its bound fails CI. No aged library is written in CI. The
run of commit 760983e (run ``760983e-421879aa``) measured these times on a quiet machine, 32.1
minutes in all, with SIGNOFF PASS and 16 of 16 planted faults caught.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 34
   * - characterise (442 points, 2,510 runs)
     - 580
   * - fit of recovery d1_clocked (208 points, 1,933 runs, screening included)
     - 551
   * - unseen check (16 points and their twins, 213 runs)
     - 65
   * - tests
     - 312
   * - grid check
     - 70
   * - tool checks
     - 1
   * - results check
     - 159
   * - pending check
     - 0
   * - ``signoff run``, 16 planted faults included
     - 152
   * - reports
     - 2
   * - total
     - 1,926

The fit ended at its cap of 16·d + 32 points with a leave-one-out worst of 1.31 ps, and the
unseen check passed with 0.94 ps against 3 ps. The characterisation ran at 0.23 s of wall time a
run on two workers and the fit at 0.29 s, with its Gaussian-process fits between batches. The
list and its count follow.

The list of fits
----------------

The first states of recovery and removal come first in line, because they carry the absolute
3 ps bound and the largest samples. Each was counted from a fit by the rule of
the full build on CI's own sample (run ``0403bbe-cf71ffa9``) and the unseen runs of the same
arc and state in run ``94faebd-aa656da5``. The runs count screening and the nominal runs.

.. list-table::
   :header-rows: 1

   * - arc and state
     - fit points
     - fit runs
     - planned seconds
   * - recovery d1_clocked
     - 208
     - 1,942
     - 580
   * - removal d1_clocked
     - 192
     - 1,601
     - 490

The plan took each state's fit runs and about 200 unseen runs at the rate of the fit step of run
``44e72af-cf71ffa9``, which fitted both states with the trial cap of the section Sample size
(2,489 runs in 680 s on two workers, 0.27 s a run), beside the 1,445 s of
that run's other steps, so both states were planned at about 42 minutes. The run of commit b1c4be6
(run ``b1c4be6-cf71ffa9``) then measured CI with both on a quiet machine.

.. list-table:: Steps of run ``b1c4be6-cf71ffa9``, both first states listed
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 37
   * - characterise (442 points, 2,510 runs)
     - 591
   * - fit (recovery 1,933 runs, removal 1,601 runs)
     - 1,193
   * - unseen check (32 points and their twins, 398 runs)
     - 128
   * - tests
     - 353
   * - grid check
     - 103
   * - tool checks
     - 1
   * - results check
     - 194
   * - pending check
     - 1
   * - ``signoff run``, 16 planted faults included
     - 190
   * - reports
     - 3
   * - total
     - 2,794

That is 46.6 minutes, within the plan, but the fits ran at 0.34 s a run with their Gaussian-process
fits between batches, not 0.27 s. Recovery and removal passed with 0.94 and 1.15 ps against 3 ps.
The time of a run moves from one machine and hour to the next, and the characterisation of run
``f12c2d5-717acd21`` took 1,162 s for the same 2,510 runs, twice the 591 s here. At 40% more than
measured, CI with both states would take about 65 minutes, past the 60 minute limit, and with
recovery alone about 45 minutes from the 32.1 minutes of run ``760983e-421879aa``. The list
therefore holds recovery d1_clocked, and removal d1_clocked stays out by count under
``ci:reset_idle_series`` with the other eight arcs and states. On a machine as slow as that of run
``f12c2d5-717acd21``, CI with recovery alone would take about an hour. If CI passes 50 minutes
again on a quiet machine, the list is counted again, and no bound is eased.

Sample size
-----------

The sample size was chosen on saved fits, never on the points of the unseen-point gate (seed 2).
``yagelib replay`` fitted the saved first states of recovery and removal of run
``0403bbe-cf71ffa9`` again on their first points, one size for each batch, and held every size to
32 points of a third Sobol stream (seed 3), each run shifted and unshifted (run
``1d6f85d-cf71ffa9``, 438 runs for recovery and 362 for removal). Half of the 32 points lie at
the conditions' probability vectors and half over the whole range. The bound is 3 ps. Each
state's sizes start at its first sample (95 points for recovery, 87 for removal) and end at its
whole fit, and the table says none where a state has no fit of that size.

.. list-table:: Replay on the third stream (seed 3), errors in ps
   :header-rows: 1

   * - points
     - recovery, leave-one-out worst
     - recovery, stream 3 worst
     - removal, leave-one-out worst
     - removal, stream 3 worst
   * - 87
     - none
     - none
     - 7.13
     - 2.45
   * - 95
     - 5.52
     - 3.24
     - 3.38
     - 3.31
   * - 103
     - 5.92
     - 2.98
     - 2.58
     - 2.19
   * - 111
     - 4.46
     - 2.96
     - 3.86
     - 1.79
   * - 119
     - 4.72
     - 1.93
     - 2.95
     - 0.99
   * - 127
     - 4.05
     - 1.98
     - 3.82
     - 1.12
   * - 135
     - 3.27
     - 1.31
     - 2.92
     - 1.05
   * - 143
     - 3.77
     - 1.14
     - 2.68
     - 1.03
   * - 151
     - 4.04
     - 1.23
     - 2.13
     - 0.87
   * - 159
     - 3.01
     - 1.19
     - 1.49
     - 0.86
   * - 167
     - 1.38
     - 1.73
     - 1.40
     - 0.73
   * - 175
     - 1.36
     - 1.69
     - 1.70
     - 0.69
   * - 183
     - 1.41
     - 1.66
     - 1.90
     - 0.61
   * - 191
     - 1.38
     - 1.64
     - 1.79
     - 0.58
   * - 192
     - none
     - none
     - 1.75
     - 0.57
   * - 199
     - 1.19
     - 1.66
     - none
     - none
   * - 207
     - 1.28
     - 1.67
     - none
     - none
   * - 208
     - 1.33
     - 1.78
     - none
     - none

The errors on the third stream fall within two thirds of the bound from the third batch after the
first sample on (119 points for recovery, 111 for removal), while the leave-one-out errors stay
within the bound only from 167 points on for recovery and from 135 for removal. A cap of the first
sample and three batches was tried in a full build of sg13g2_dfrbp_1 (run ``94faebd-aa656da5``).
Every arc and state passed ``yagelib check unseen``, with recovery at 1.96 ps and removal d1_quiet
at 2.66 ps against 3 ps, and ``yagelib check grid`` found no table past its bound. ``yagelib check
direct`` then found recovery 3.45 ps and removal 6.02 ps off the directly measured reset_idle_100mv
library, and removal 3.21 ps off reset_idle_69mv, all at a related slew of 0.26748 ns and
constrained slews of 1.8852 ns and more. That is where the largest leave-one-out error of the
recovery fit at 119 points lay (4.72 ps at 1.8852 and 0.26748 ns, located in the replayed fit by a
short script outside the tree). The cap therefore stays at 16·d + 32, where the leave-one-out
errors (1.33 and 1.75 ps) and the errors on the third stream (1.78 and 0.57 ps) of recovery and
removal all lie within the bound, and CI fits the list by that rule. The third stream alone would
have chosen a cap that the directly measured libraries refuse, so the leave-one-out error must
agree before a cap is cut.

Tests
-----

The tests took 577 s of the 2384 s of run ``f12c2d5-717acd21``. On commit 0403bbe, after its own
characterisation and while its fits ran on six other cores, the whole suite took 300 s on two
cores, and the two half-step files took 184 s of it. Their first search at each point started from
the arc's own bracket and repeated the search that the characterisation or the full build had made.
Each first search now starts from a bracket around the value of the committed fresh library
(``libs/yagelib_tt_1p20V_25C_fresh.lib``), which widens and falls back to the arc's own bracket
where it misses, so no value hangs on it. On a cold cache and two cores each, run side by side, the
two half-step files took 513 runs and 221 s on commit efcedef and 388 runs and 168 s on commit
b087d0c, all 39 tests passing. The half-step searches themselves, the hand checks, the shift source
test and the scan path test run points that no other step runs, so they were kept.

Earlier samples
---------------

Kit index
~~~~~~~~~

The first CI sample held sg13g2_dfrbp_1 and sg13g2_dfrbpq_2, fresh, at the kit's index, and the
run of commit 592c8f2 (run ``592c8f2-1f67106d``) measured these times, 12.1 minutes in all.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 25
   * - characterise (176 points, 1606 runs)
     - 410
   * - tests
     - 110
   * - tool checks
     - 1
   * - results check (136 written values, 328 runs)
     - 71
   * - pending check
     - 1
   * - ``signoff run``, faults included
     - 107
   * - report
     - 1
   * - total
     - 726

The run of commit 0fde759 (run ``0fde759-35b01540``) took 1904 s for sg13g2_dfrbp_1 alone, of
which the characterisation took 1518 s. Commit 6241b2f took 2933 s with both flops. The step
control, the batch decks and the predicted brackets of ``doc/performance.rst`` brought both flops
under the time of one.

Refined index
~~~~~~~~~~~~~

The index committed in each cell's description (run ``de4018f-84fbd0bb``) holds 10 by 10 values
for recovery and removal and 7 or 8 for a pulse, so sg13g2_dfrbp_1 has 442 points and
sg13g2_dfrbpq_2 444, against 88 each at the kit's index. Run ``592c8f2-1f67106d`` spent 410 s of
two cores on 176 points, 2.3 s of wall time a point, and run ``de4018f-84fbd0bb`` took 10.1 runs a
bisected point. One flop at the refined index was therefore planned at about 17 minutes of
characterisation on two cores, and its results check about twice the 71 s of the kit's index for each flop. Both
flops with their checks would pass 50 minutes, so the CI sample shrinks by count to
sg13g2_dfrbp_1, and ``signoff/pending`` says so. It shrinks by cell rather than by arc, because
``yagelib check tools`` requires every flop to carry its recovery, removal and clock pulse-width
checks.

The run of commit ac46d50 (run ``ac46d50-717acd21``) measured these times with sg13g2_dfrbp_1 at
its refined index, 29.1 minutes in all.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 34
   * - characterise (442 points, 4119 runs in 195 rounds)
     - 1169
   * - tests
     - 139
   * - grid check (22 table values, 165 runs)
     - 48
   * - tool checks
     - 1
   * - results check
     - 242
   * - pending check
     - 1
   * - ``signoff run``, faults included
     - 112
   * - report
     - 1
   * - total
     - 1747

The characterisation took 2.6 s of wall time a point against the 2.3 s planned, because a point
of the 10 by 10 tables waits for the points nearer the first corner, so the last of the 195 rounds
keep only a few points on two workers.

Both flops at the refined index
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``98e6b09-84fbd0bb`` took 8.05 runs a bisected point and 0.48 s of batch wall time a run, so
one flop at the refined index is planned at about 13 minutes of characterisation on two cores, and
both flops with their checks at about 42 minutes. The CI sample therefore holds sg13g2_dfrbp_1 and
sg13g2_dfrbpq_2 again. The run of commit e8f6327 (run ``e8f6327-1f67106d``) measured these times,
41.4 minutes in all, while six other cores of the machine ran a refinement.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 24
   * - characterise (886 points, 6807 runs in 208 rounds)
     - 1696
   * - tests
     - 178
   * - grid check (44 table values, 295 runs)
     - 108
   * - tool checks
     - 1
   * - results check (529 written values, 1756 runs)
     - 365
   * - pending check
     - 0
   * - ``signoff run``, faults included
     - 112
   * - report
     - 1
   * - total
     - 2485

The run of commit 8b2ee10 (run ``8b2ee10-1f67106d``), with the new cells' code and their tests,
took 2520 s in all. Its characterisation took 1718 s, its tests 198 s, its results check 353 s and
``signoff run`` with its eight planted faults 130 s.

The characterisation took 1.9 s of wall time a point. Planned at that rate from the points that run
``9249ac4-e23b4a9e`` counted at their committed index, sg13g2_dlhrq_1 (420 points) would add about
13 minutes of characterisation and sg13g2_sdfbbp_1 (1690 points, four states of each of its two
asynchronous pins) about 54 minutes, and their results checks about a fifth as much again. The
latch would bring CI to about 57 minutes and the set-and-reset flop far past 60, so neither fits
the 50 minute plan beside the two flops. The CI sample keeps the two flops, and
``signoff/pending`` lists the four cells that only the full build characterises and signs off.

If the total passes 50 minutes again, the sample shrinks by count once more. No bound is loosened
to save time.

Aged conditions
~~~~~~~~~~~~~~~

``config/aged.toml`` holds the CI sample fresh and at the three conditions of the reset_idle
series, each measured directly at every grid point on its aged netlists. Run ``703c7cf-625bf15e``
took 6508, 6515 and 6515 runs for the 886 points of each condition, 7.35 runs a point against
7.68 fresh, counting the runs that the cache answered, since the nominal runs of an earlier run
that was stopped were found there. Its runs took 0.42 s of batch wall time each, so the three
conditions would add about 68 minutes of characterisation on two cores, and their results
checks about a fifth as much again. That is far past the 50 minute plan beside the fresh sample,
so CI keeps the fresh sample and the aged build runs outside CI. ``signoff/pending`` says so in
the row ``ci:reset_idle_series``. The plan brings the series into CI through the surrogate, whose
fit is made once for all conditions.

The run of commit fd82c22 (run ``fd82c22-1f67106d``) took 2764 s in all, with the surrogate's
first parts and their tests. Its characterisation took 1729 s, its tests 430 s, its grid check
95 s and its results check 338 s. Its ``signoff run`` stopped after 111 s, because the planted
``nmos_shift.patch`` no longer applied to the aged netlist writer. The patch was written again,
and a whole sign-off with its eight faults takes about 130 s, so CI stands at about 47 minutes.

The same code took 2842 s on commit 884d58b and 3304 s (55.1 minutes) on commit 6031014. The
characterisation alone took 1532 s and 1943 s, with the same 886 points, while the machine's other
cores were quiet. The later run passed the 50 minute plan, though not the 60 minute limit, so the
CI sample must shrink by count when the surrogate's points are planned into it.

sg13g2_dfrbp_1 alone
~~~~~~~~~~~~~~~~~~~~

The CI sample now holds sg13g2_dfrbp_1 fresh only, and ``signoff/pending`` gives sg13g2_dfrbpq_2
the row ``ci:sg13g2_dfrbpq_2``. The run of commit f3884e1 (run ``f3884e1-717acd21``) measured these
times on a quiet machine, 57.5 minutes in all.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 67
   * - characterise (442 points, 3388 runs in 207 rounds)
     - 1622
   * - tests
     - 902
   * - grid check (40 table values)
     - 179
   * - tool checks
     - 2
   * - results check
     - 388
   * - pending check
     - 2
   * - ``signoff run``, 14 planted faults included
     - 281
   * - reports
     - 5
   * - total
     - 3448

That is under the 60 minute limit but past the 50 minute plan. The run of commit 5e232e1 (run ``5e232e1-717acd21``) took
4068 s while the machine's other six cores ran fits and an aged build, with 1822 s of
characterisation and 1089 s of tests.

Halving the sample did not halve the characterisation. Its 442 points took 1622 s, while both
flops took 1532 to 1943 s for 886 points in the runs of commits 884d58b and 6031014. The results of
run ``f3884e1-717acd21`` record 2830 s of batch wall time over its 1622 s on two workers, so both
workers ran ngspice for 87% of the characterisation, and its 3388 runs, not the wait for
neighbouring points, set its time. The half-step test of the latch and the set-and-reset flop,
whose cells CI does not characterise, took about 9 minutes of the 15 minutes of tests in run
``f3884e1-717acd21``, read from the times of its run folders, because none of its runs is in the
cache. No bound or check was cut for it.

Narrowed brackets
~~~~~~~~~~~~~~~~~

The predicted brackets now narrow to twice the misses of their finished neighbours, and a round's
runs are spread over three batches a worker (``doc/performance.rst``). The half-step test of the
latch and the set-and-reset flop searches again at half the step from its first search's last
bracket, as the half-step test of sg13g2_dfrbp_1 does, and no longer searches both steps from
the arc's own bracket. The run of commit 0d1b79f (run ``0d1b79f-717acd21``) measured these times,
44.0 minutes in all, while other work used up to four of the machine's other cores for about
five minutes of the characterisation.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 65
   * - characterise (442 points, 2510 runs in 202 rounds)
     - 1205
   * - tests
     - 568
   * - grid check
     - 138
   * - tool checks
     - 1
   * - results check
     - 373
   * - pending check
     - 1
   * - ``signoff run``, 14 planted faults included
     - 284
   * - reports
     - 5
   * - total
     - 2640

CI is back under the 50 minute plan. The characterisation made 26% fewer runs than in run
``f3884e1-717acd21``, and both workers ran ngspice for 94% of it, against 87%. The run of commit
34f5e70 (run ``34f5e70-717acd21``) took 2996 s while the machine's other six cores ran the
surrogate's fits and checks, with 1363 s of characterisation and 691 s of tests.

The surrogate's sample
~~~~~~~~~~~~~~~~~~~~~~

The written groups and the checks force 8 arcs and states of sg13g2_dfrbp_1 into a CI sample of
the surrogate: recovery and removal in both clock histories, because their unconditional groups
take the worst of the two, and both clock pulses in both data states, which ``yagelib check sta``
and ``yagelib check tools`` need.

.. list-table:: Runs of the forced sample
   :header-rows: 1

   * - part
     - run ``a7d43f5-aa656da5``
     - run ``3077083-aa656da5``
   * - recovery, both clock histories
     - 4,286
     - 2,463
   * - removal, both clock histories
     - 3,543
     - 2,012
   * - clock_high, both data states
     - 1,672
     - 1,116
   * - clock_low, both data states
     - 2,311
     - 1,463
   * - unseen check, about 8 of 10 arcs and states
     - about 1,760
     - about 1,540
   * - total
     - about 13,570
     - about 8,590

The runs include screening. The unseen check counts its runs for all 10 arcs and states together
(2,205 in run ``703630b-aa656da5`` and 1,922 in run ``187f356-aa656da5``), so the share of these 8
is taken by their number of points. The later fits measure the first sample in rounds, start each
later point from three predictive deviations around its prediction and fit the second clock
history to its difference from the first (``doc/surrogate.rst``). At the 0.90 s of batch wall
time a run of run ``0d1b79f-717acd21`` on two workers, the sample now needs about 64 minutes of
two cores before any grid check or sign-off of the aged libraries, against about 102 before,
beside the 44 minutes of CI in run ``0d1b79f-717acd21``. CI of commit f12c2d5 (run
``f12c2d5-717acd21``) took 2384 s on two cores of a quiet machine, with 1162 s of
characterisation and 577 s of tests. The forced sample did not fit the 50 minute plan beside it, so
the fixed list of fits above replaced it. A committed sample that CI would only fit again is no
way out, because CI would then write moves that no CI run simulated.
