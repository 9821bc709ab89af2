Performance
===========

The cost of a characterisation is the CPU time per bisected point, the seconds of one run times
the runs of one point. Five changes cut it. ngspice's own truncation-error control sets the time
step instead of a forced small step, and each point is set by ``alter`` instead of ``alterparam``
and ``reset``. Each worker keeps an ngspice session in pipe mode for every deck it runs, so the
kit's models are parsed once per worker and deck and not once per batch. Most points start from
a predicted bracket of at most +-5 ps, narrowed to twice the largest miss of the finished
neighbours' own predictions, and the search runs an end of its bracket only once the interval
that touches it has shrunk to an eighth of the bracket. The reference edge of recovery and
removal is also placed closer to the preset, so that the largest slews no longer leave up to
4 ns of idle run before the ramps.

Times on these machines move by up to 40% from one hour to the next, so you should compare
settings only side by side in one run. ``yagelib bench`` does that.

Side by side
------------

``yagelib bench`` characterises recovery of sg13g2_dfrbp_1 (clocked history) at the four points
(0.0186, 0.0186), (0.0186, 2.5074), (2.5074, 0.0186) and (2.5074, 2.5074) ns. It runs the code of
commit 95eec18, unpacked from git, and the code of the tree at the same time, one worker each, and
takes the CPU time of each side's ngspice processes once their sessions have ended. Run
``98e6b09+-bench`` printed this, with only the cell descriptions of the next commit not yet
committed.

.. list-table::
   :header-rows: 1

   * - code
     - points
     - runs
     - runs per point
     - CPU s per run
     - CPU s per point
   * - 95eec18
     - 4
     - 72
     - 18.00
     - 1.405
     - 25.29
   * - 98e6b09
     - 4
     - 65
     - 16.25
     - 0.499
     - 8.11

The ratio of CPU time per bisected point is 3.12, and the largest value difference is
-0.061 ps at (2.5074, 0.0186) ns, within the goal of 0.2 ps. Four runs of the bench on the code of
commit 98e6b09 gave these ratios.

.. list-table::
   :header-rows: 1

   * - run
     - ratio
     - cores 2 and 3 shared with
   * - ``ed80e88+-bench``, the sessions and late ends not yet committed
     - 3.32
     - nothing
   * - ``98e6b09-bench``
     - 2.85
     - ``yagelib check grid`` on six other cores
   * - ``98e6b09+-bench``, the cell descriptions of the next commit not yet committed
     - 3.12
     - nothing
   * - ``98e6b09+-bench``, the same
     - 3.15
     - nothing

The goal of 3 is met on a quiet machine, and missed by 5% while six other cores ran ngspice. Three
of the four points are seeds of their table, which start from the arc's own bracket and take 16
runs each, so the bench shows mostly the cheaper runs. The commit before the sessions and the
late ends (commit fe368a6 with the report changes of b678a4d) gave 2.09 to 2.29.

Whole run
---------

Run ``98e6b09-84fbd0bb`` characterised ``config/full.toml`` (sg13g2_dfrbp_1 and sg13g2_dfrbpq_2)
at the committed refined index with six workers and an empty cache in 13 minutes 12 s. It made
6807 runs for 886 points, with 0.48 s of batch wall time per run. Its 832 bisected points took
8.05 runs each on average, against 10.1 in run ``de4018f-84fbd0bb`` at the same index, and no value
moved by more than 0.08 ps from that run. ``reports/fresh_tt.md`` compares it with run
``0fde759-84fbd0bb``, with no move larger than 0.22 ps in values rounded to 0.1 ps.

.. list-table:: Runs per bisected point in run 98e6b09-84fbd0bb
   :header-rows: 1

   * - arc and state
     - points
     - mean
     - start
   * - recovery, clocked history
     - 200
     - 8.79
     - 3 seeds from the arc's own bracket, then planes and lines through finished points
   * - recovery, quiet history
     - 200
     - 8.00
     - the clocked history at the same point
   * - removal, clocked history
     - 200
     - 7.17
     - minus recovery plus a residual
   * - removal, quiet history
     - 200
     - 7.00
     - the clocked history at the same point
   * - pulses, both states
     - 32
     - 14.3 to 17.0
     - the arc's own bracket, or the other state at the same slew

The plan's mean of 10 runs per bisected point is met. A bisected pulse has few bisected
neighbours, because most pulse points are limited by their edges.

Narrowed brackets
-----------------

A point's predicted bracket is twice the largest miss of the finished points within one index step
on every axis, once two of them exist, and lies between +-0.25 ps and +-5 ps. A later state
follows its first state within a fraction of a picosecond, while the planes of a first state
miss by several picoseconds where the table bends, so the bracket follows the misses nearby. A
round's runs are also spread over three batches a worker where there are runs enough, so that
short batches fill the gaps at the end of a round.

CI characterised sg13g2_dfrbp_1 with both changes in run ``0d1b79f-717acd21``, against run
``f3884e1-717acd21`` before them, each on two cores with an empty cache. No value moved by more
than 0.085 ps.

.. list-table:: Runs per bisected point of sg13g2_dfrbp_1 on two cores
   :header-rows: 1

   * - arc and state
     - run f3884e1-717acd21
     - run 0d1b79f-717acd21
   * - recovery, clocked history
     - 8.76
     - 8.06
   * - recovery, quiet history
     - 8.00
     - 4.66
   * - removal, clocked history
     - 7.15
     - 5.80
   * - removal, quiet history
     - 7.00
     - 3.61
   * - pulses, both states
     - 14.3 to 17.7
     - 14.3 to 17.7
   * - all 442 points, runs
     - 3388
     - 2510
   * - rounds
     - 207
     - 202
   * - share of the time that both workers ran ngspice
     - 87%
     - 94%
   * - characterisation, s
     - 1621
     - 1203

Step control
------------

A probe with the timeline and batch decks of commit 169b7c3 changed only the step control. It searched 30 points of sg13g2_dfrbp_1
(recovery and removal in both histories at six slew pairs, and the three pulses in both states at
0.0186 ns) from +-0.5 ps around the values of run 95eec18-35b01540, one worker per candidate and
six candidates at a time. Values are resolved to 0.0625 ps. The reference forced a largest step
of 0.5 ps (0.25 ps for pulses) and failed 12 of its points, most with a time step too small.

.. list-table:: Candidates of the probe at commit 169b7c3
   :header-rows: 1

   * - step control
     - CPU s per run
     - largest move from the reference (ps)
   * - forced 2.5 ps, pulses 1.25 ps (commit 95eec18)
     - 1.59
     - 0.06
   * - trtol 5, largest step 10 ps
     - 0.52
     - 1.06
   * - trtol 2, largest step 20 ps
     - 0.44
     - 1.19
   * - trtol 1, largest step 10 ps
     - 0.58
     - 0.69
   * - trtol 1, largest step 5 ps
     - 0.88
     - 0.31
   * - trtol 0.2, largest step 10 ps
     - 0.61
     - 0.25
   * - trtol 0.1, largest step 20 ps
     - 0.49
     - 0.19
   * - trtol 0.1, largest step 40 ps
     - 0.42
     - 0.13
   * - trtol 0.1, largest step 100 ps
     - 0.40
     - 0.38
   * - trtol 0.05, largest step 20 ps
     - 0.55
     - 0.13

The half-step test then chose among the close candidates. It runs at the deck's settings and again
with the largest step halved and ``trtol`` divided by 8, which halves the steps that the
truncation-error control allows, and requires every value to move by less than 0.1 ps. With the
code of commit fe368a6 and each candidate patched in, it gave these results.

.. list-table:: Half-step test with the code of commit fe368a6
   :header-rows: 1

   * - recovery and removal
     - pulses
     - largest move (ps)
     - verdict
   * - trtol 0.05, 20 ps
     - trtol 0.05, 20 ps
     - 0.12, recovery at (0.0186, 2.5074) ns and removal at (2.5074, 2.5074) ns
     - fails
   * - trtol 0.1, 10 ps
     - trtol 0.05, 20 ps
     - 0.12, recovery and removal at (0.0186, 2.5074) ns
     - fails
   * - trtol 0.02, 10 ps
     - trtol 0.05, 20 ps
     - 0.06
     - passes
   * - trtol 0.02, 20 ps
     - trtol 0.05, 20 ps
     - 0.06
     - passes, chosen

Where a run spends its time
---------------------------

A probe with the code of commit fe368a6 ran one batch deck of a single reset pulse point at
0.0186 ns alone on one core with the chosen settings. It spent 0.10 s loading the models, 0.13 s
on the operating point and about 0.5 s on the first 1.8 ns of its 3.9 ns run, which holds the four
fast edges of the preset. The preset is therefore the largest share of a run at the smallest
slews. A ``stop`` and ``resume`` that would have run the preset at a looser tolerance ended in a
convergence failure, so it is not used. In probes with the same code, setting the sources by
``alter`` in place of ``alterparam`` and ``reset`` gave the same time points and traces within
0.32 mV, at the steep crossings of Q, on five arcs, at the step control then tried (``trtol``
0.1, largest step 10 ps). It saved about 11% of
CPU time on a batch of three points (median of seven alternating pairs).
