Design review
=============

The plan of yagelib was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below gives the failing case, its severity, the fix
that the plan and the code now carry (or the reason why none is built yet), and the test or run
that covers it. Rows whose part is built by a later issue say so, and the part stands on
``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A fixed reference edge cannot hold the stimulus. Two preset cycles at the 0.51636 ns
       slew need 3.44 ns of ramps, and at 2.5074 ns the release ramp for x = +1 ns starts at a
       negative time. ngspice only warns about the PWL and still prints a value.
     - high
     - Preset edges use the smallest index slew. Every run gets its own timeline from its
       bracket and ramps. The deck writer refuses negative or non-increasing PWL times, and the
       ngspice PWL warning fails the point.
     - ``tests/test_deck_writer.py`` (every arc at both extreme slews with the widest reach,
       and the PWL refusals), ``tests/test_decks_run.py`` (the recovery deck run at both
       extreme slews)
   * - 2
     - The pulse-width bracket never straddles. At slew 0.51636 ns the pulse with no flat top
       already switches Q, so every width arc ends in an error.
     - high
     - The first run is the pulse with no flat top. If it passes, the width is the ramp and
       the point is recorded as limited by its edges.
     - ``tests/test_pulse_search.py`` (bisected at 0.0186 ns, edge-limited at 0.51636 ns)
   * - 3
     - CI takes about two hours. A forced 2 ps step costs 1.5 to 1.9 s a run, and ngspice 45
       ignores ``OMP_NUM_THREADS`` and runs two threads.
     - high
     - ``set num_threads=1`` in every deck, a largest step of 2.5 ps for recovery and removal
       and 1.25 ps for pulses, backed by a half-step convergence test, and a CI sample of two
       cells. Both steps were set by that test. With every deck at 5 ps, a probe before commit
       84b1f96 saw the reset pulse move by 0.25 ps when the step was halved, and with recovery
       and removal at 5 ps (commit 358526f) the test saw the removal after a quiet clock move
       by 0.12 ps. Before commit
       84b1f96 a nominal run followed a narrowed bracket, which moved the low clock pulse by
       0.12 ps in the same test, so the nominal run is now fixed per point.
     - ``tests/test_convergence.py`` at the smallest and largest slews, and the measured
       budget in ``doc/ci_budget.rst``
   * - 4
     - A latch pulse at its opaque level cannot be measured, because it never moves Q.
     - high
     - Latches get only the transparent-level enable pulse, launched by its opening edge, and
       their asynchronous pulse is applied with the enable opaque.
     - ``tests/test_worst.py`` (a latch's arcs are its recovery, removal, asynchronous pulse
       and the pulse of its open level only, and its asynchronous pulse state holds the enable
       closed), ``tests/test_timeline.py`` (the opening edge launches a latch's pulse), and the
       latch characterisation of run ``9249ac4-e23b4a9e``
   * - 5
     - A failed point in a batch deck prints the previous point's value.
     - medium
     - ``destroy all`` before each point, a start marker per point, and an error or warning
       in a point's part fails that point alone. Failed runs are never cached. ngspice writes
       warnings to standard error and markers to standard output, so the two streams are
       merged with line buffering to keep each warning between the markers of its point.
     - ``tests/test_decks_run.py`` (a batch with one planted failing point),
       ``tests/test_deck_writer.py`` (log splitting)
   * - 6
     - Removal slack grows with the shift, so a gate that wants every slack to fall fails at
       every landing.
     - high
     - Recovery and pulse-width slack must fall along the series, and the direction of removal
       is reported and held to direct runs. The steps of A are set so that direct runs move
       recovery of sg13g2_dfrbp_1 by more than 3 ps at each step. At 30, 60 and 90 mV they moved
       it by 2.62, 2.75 and 2.93 ps at (0.0186, 0.0186) ns in run ``da6ed1f+-1f67106d``, so the
       series became 36, 69 and 100 mV, which moved it by 3.11 ps at each step in run
       ``f012533-e23b4a9e``. ``yagelib check sta`` walks the series on the aged libraries.
     - ``reports/ageing_tt.md`` (the steps of the series against 3 ps, from ``yagelib age``, and
       the slacks of ``yagelib check sta``), ``tests/test_ageing.py`` (steps just past and just
       inside 3 ps), ``tests/test_sta_series.py``
   * - 7
     - The accuracy allowances add up to more than the 3 ps bound, and nothing checks the
       written table off the grid.
     - medium
     - A direct-run check of the written fresh tables off the grid, in the first and the last
       interval of every axis, with grid points added by refinement until it holds. The budget
       that sums to 2.0 ps and the check of aged tables come with the surrogate.
     - ``yagelib check grid`` in CI with its tests in ``tests/test_grid_check.py``, and pending
       row ``surrogate`` for the aged part
   * - 8
     - The grouping rule gives 12 groups for sg13g2_dfrbp_1 with three of them named
       ``clkneg``, and too few Sobol points under the cap.
     - medium
     - Unique group names, screening by the combined effect of dropped groups, and a cap of
       8·d + 32. The groups and their names are built. Screening and the cap come with the
       surrogate.
     - ``tests/test_stress.py`` (17 PMOS of sg13g2_dfrbp_1 in 12 groups with unique names, and
       the patterns and stress probabilities of a netlist of our own checked by hand), and
       pending row ``surrogate``
   * - 9
     - Dropping only the missing state of an arc leaves an optimistic unconditional group.
     - medium
     - An arc that misses in any state is left out of the library with all its states, and
       ``yagelib run`` lists it and exits non-zero. A cell with no arc left is left out whole.
     - ``tests/test_worst.py`` (the worst state of the low clock pulse missing at one point
       leaves every fall constraint out and keeps the high pulse, and a cell with no complete
       arc is refused)
   * - 10
     - The cache key leaves out the model files and ``.osdi`` binaries and hashes
       ``.spiceinit`` unexpanded.
     - medium
     - The key holds the contents of the model section's files, followed through nested
       includes, the ``.osdi`` files and the expanded ``.spiceinit``. The nested include of
       the PSP parameter file was missed at first and is now followed.
     - ``tests/test_cache_key.py`` (one changed model byte, also in the nested file)
   * - 11
     - With complementary criteria, recovery equals minus removal, so every release time
       passes one of the two checks.
     - high
     - Recovery passes only when Q crosses no later than 1.1 times the point's nominal delay
       after the clock edge. Removal keeps the bare boundary.
     - ``yagelib check results`` in CI, which holds recovery plus removal positive at every
       measured point (``tests/test_results_check.py``) and measures every written value again
       (``tests/test_written.py``), and the recovery hand checks of
       ``tests/test_hand_check.py``, which judge the delay at the product's recovery against a
       nominal delay measured in their own deck

Second review
-------------

A second reading of the plan and the specification raised five cases, none of them simulated
by the reviewers. Each was checked against the code or by the shortest run that shows it. Its
rows are numbered R1 to R5, because rows 12 to 17 belong to the review of the refined index.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pulse widths measured in one state hide the worse data value or clock level.
     - high
     - Both captured values are states of every clock pulse arc, and both clock levels are
       states of the asynchronous pulse. The unconditional group carries the worst state. The
       case held: in run ``0fde759-84fbd0bb`` the high clock pulse of sg13g2_dfrbp_1 at
       0.0186 ns needs 109.1 ps to capture 1 and 69.0 ps to capture 0, and its reset pulse
       needs 113.2 ps with the clock high and 96.6 ps with it low.
     - ``reports/fresh_tt.md`` (both states of every pulse), ``tests/test_worst.py``
   * - R2
     - The recovery push-out rule gives a latch a false recovery of about 2.2 ns, because a
       transparent latch's Q follows the release and not the closing edge.
     - high
     - For latches, recovery is judged by Q's delay from the release against the delay with
       an early release, and Q must hold the loaded level after the enable closes. Not built
       yet, because latches come with the second cell issue.
     - pending row ``rule:latch_recovery``
   * - R3
     - Minimum pulse width accepts a pulse that leaves Q nearly metastable.
     - high
     - A pulse passes only when Q crosses within 1.1 times its delay for a long pulse at the
       same slew, measured from the edge that launches Q, and then holds.
     - ``tests/test_pulse_push_out.py``
   * - R4
     - A cell whose recovery fit misses stays in the library with no recovery check.
     - high
     - A cell with any arc that misses is left out of the library whole, so linking a design
       that uses it fails.
     - ``tests/test_worst.py`` (a cell with one state missing is left out)
   * - R5
     - Cells outside the CI sample are released without passing through ``signoff``.
     - medium
     - The CI sample had to shrink to sg13g2_dfrbp_1 to fit two cores, so the full build is
       signed off with ``signoff/yagelib-full.toml`` and the run is recorded in
       ``reports/fresh_tt.md``. A release step that refuses to publish without that run is
       not built yet.
     - ``signoff/yagelib-full.toml``, pending rows ``ci:sg13g2_dfrbpq_2`` and
       ``release:full_signoff``

Probes of the tests and own checks
----------------------------------

Probes on copies of the project changed one line of the product each and ran the tests. Five
faults went through, and each is now caught. The planted patches under ``tests/faults/`` are
``[[fault]]`` entries of ``signoff/yagelib.toml``, so every ``signoff run`` applies them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No test read a ``when`` group back. Giving the captured value 1 the condition ``!D``,
       giving the parked clock level 1 the condition ``!CLK``, or writing the first state's table
       into every ``when`` group left every fast test passing. With the last one, the ``D``
       group of the high clock pulse carried 69.0 ps where its own state needs 109.1 ps in run
       ``0fde759-84fbd0bb``.
     - high
     - A writer test finds the state of every ``when`` and ``sdf_cond`` group from the pin
       levels that drive the decks, and requires the group to hold that state's values, on
       states whose worse one alternates from point to point.
     - ``tests/test_when_groups.py``, with the patches ``when_capture_negated.patch``,
       ``when_parked_negated.patch`` and ``when_first_state_table.patch``
   * - P2
     - Nothing pinned which slew drives which edge. The hand checks used only the point
       (0.0186, 0.0186) ns, so swapping the constrained and related slews of the recovery and
       removal timeline left every test passing, although the kit's recovery runs from about
       -29 ps at (0.0186, 2.5074) ns to about 566 ps at (2.5074, 0.0186) ns.
     - high
     - The recovery and removal hand checks also run at both asymmetric corners, each from its
       own deck.
     - ``tests/test_hand_check.py``, with the patch ``swapped_slews.patch``
   * - P3
     - The recovery hand check took its 1.1 limit from the product's own nominal delay, so a
       nominal run released 0.14 ns instead of 2 ns before the clock still passed.
     - medium
     - The hand check measures the nominal delay in its own deck, judges the early and late
       releases against it, and requires the product's nominal within 1%.
     - ``tests/test_hand_check.py``, with the patch ``late_nominal.patch``
   * - P4
     - The push-out rule of ``yagelib check results`` could not fail. It tested again the delay
       that the search had already held to 1.1 times the same nominal, and it skipped the pulses
       limited by their edges.
     - medium
     - The rule is gone. The check now reads every value of the written Liberty and runs it
       again in ngspice, placed at another time than the search placed it, for every state that
       its group covers. Every state must pass 0.1 ps above the written value, with its delay
       within 1.1 times the nominal, and some state must fail 0.2 ps below it. A pulse limited
       by its edges gets only the run above.
     - ``tests/test_written.py``, whose push-out case passes the old rows and fails the new
       check, and the check's run in CI
   * - P5
     - The report could name a sign-off that it did not read. Both sign-off configurations were
       named ``yagelib`` and wrote the same ``report.json``, and the report never compared that
       file with the results.
     - medium
     - The full build's configuration is named ``yagelib-full``. The report reads the sign-off
       of the configuration that made the results, and refuses a ``report.json`` whose cells or
       library differ from them. The figures that an earlier commit relabelled to run
       ``0fde759-84fbd0bb`` were recomputed from that run's tables. Recovery plus removal lay
       between 3.8 and 70.4 ps, not 4 and 70 ps, and the other figures held.
     - ``tests/test_report.py``

Probes of the ageing chain and the own checks
---------------------------------------------

Two more seeded draws of one-line mutants ran against the tests on copies of the project. Of the
first draw, five survived, three of them in the chain that turns stress states into aged
netlists, whose tests had rebuilt their expected shifts through the same code. Of the second,
weighted towards the writer, the refinement, the prediction and the own checks, eight survived.
Each now fails a test, and the patches named below are ``[[fault]]`` entries of
``signoff/yagelib.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - The aged netlist writer took each group's stress probability as its shift, so every
       source carried at most 1 mV and the aged tables came out optimistic by 6 to 76 ps.
     - high
     - A test holds the written sources of sg13g2_dfrbp_1 at a made-up condition to shifts
       worked by hand from equation 10 of the reference survey, from literal state weights.
     - ``tests/test_stress_hand.py``, with the patch ``shift_index.patch``
   * - P7
     - Supply and temperature swapped on the way to the stress runs gave a deck at 25 V and
       ``.temp 1.2`` with no complaint, and 10 groups instead of 12.
     - medium
     - A test holds the stress deck to the kit header's 1.2 V and 25 °C, and the groups to a
       derivation from the transistor netlist with a reason for every PMOS. Every state's run
       must now end with Q and the stored node at its bit.
     - ``tests/test_stress_hand.py``, with the patch ``stress_supply_swapped.patch``
   * - P8
     - The stress stimulus loaded the bit with the asynchronous pin asserted, so a stored 1 was
       never held, and 9 groups came out instead of 12.
     - high
     - ``stress.check_held`` fails the analysis when a state's Q or stored node (``stored`` in
       the cell's description) ends off its bit by more than a tenth of the supply.
     - ``tests/test_stress.py`` (just inside and just past the limit, a missing voltage),
       ``tests/test_stress_hand.py``, with the patch ``async_start_asserted.patch``
   * - P9
     - A pulse's stop rule taken at the largest fresh value instead of the smallest grew from
       0.86 to 52.2 ps, so a rippled made-up pulse stopped at 24 points and passed.
     - medium
     - A test works the bound by hand on a fresh table from 0.069 to 4.18 ns, in both orders,
       and just past the 2 ps floor.
     - ``tests/test_sampling.py``
   * - P10
     - A model file included from a subfolder was resolved from the top model folder. While
       testing it, ngspice 45 was seen to search every sourcepath folder before the including
       file's own folder, so the old code hashed the subfolder file where ngspice loads a
       same-named file of the top folder. A file named by a library line in an included file
       was not hashed at all. Neither happens in this kit.
     - low
     - Model files are resolved in ngspice's order, sourcepath folders of the ``.spiceinit``
       first, and library lines that name a file are followed.
     - ``tests/test_cache_key.py`` (nested folders, a same-named top file, a missing file, a
       library line)
   * - P11
     - ``checks/written.py`` read every 2-D table transposed, and no test compared a read
       table with its rows.
     - high
     - A test reads a library that the writer wrote from made-up rows with differing corners,
       at (0.0186, 2.5074) and (2.5074, 0.0186) ns.
     - ``tests/test_written.py``, with the patch ``transposed_read.patch``
   * - P12
     - Refinement added the least-bad failing midpoint once the cap bound.
     - medium
     - A test gives two failing midpoints of different size with room for one, in both
       orders.
     - ``tests/test_refine.py``, with the patch ``refine_least_bad.patch``
   * - P13
     - ``checks/grid.py`` measured only the unconditional groups, and ``measure`` had no test.
     - medium
     - ``measure`` now runs every state at the points of every table, because each pulse
       table has meets of its own. A test drives it with a stand-in measurer on every arc of
       sg13g2_dfrbp_1.
     - ``tests/test_meets.py``
   * - P14
     - The series check took the largest slack of two endpoints of one kind, and raised on
       every library with two such endpoints.
     - medium
     - A test runs OpenSTA on ``tests/cases/tiny_ff.lib`` and swaps the two endpoints.
     - ``tests/test_sta_series.py``, with the patch ``series_largest_slack.patch``
   * - P15
     - A prediction sorted its lower points farthest first and missed a bent line by 15.8 ps,
       outside the ±5 ps bracket.
     - low
     - A test predicts at 1.263 ns from 0.0186, 0.51636 and 2.5074 ns on both axes, in both
       orders.
     - ``tests/test_predict.py``
   * - P16
     - The ageing report printed fresh minus aged as the move.
     - medium
     - A test reads the signed move of one row beside the step table.
     - ``tests/test_ageing_report.py``
   * - P17
     - The tools check accepted more linked instances than mapped flops.
     - medium
     - A test links five instances for four mapped flops, and three.
     - ``tests/test_tools_count.py``
   * - P18
     - The series check took a flat removal step as falling.
     - low
     - A test requires a series with a flat step to read as moving both ways.
     - ``tests/test_sta_series.py``

Review of the refined index, step limits and predicted brackets
---------------------------------------------------------------

A later review read the changed parts of the plan, worked from the plan's figures and the kit's
own tables, and ran no simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A +-20 ps predicted bracket cannot give 8 runs a point, and a prediction copied from a
       neighbour on the kit's index misses by up to 152 ps, so a table a little steeper than
       the kit's fails the arc.
     - high
     - Brackets of +-5 ps around a prediction interpolated from finished points, drawn as a
       plane through an adjacent grid cell, or extrapolated from the next two grid points along
       an axis. Three doublings reach 75 ps past the prediction, and a search that still misses
       starts again from the arc's own bracket instead of failing.
     - ``tests/test_predict.py`` (misses of 41 ps, just inside and just past 75 ps, 300 ps and
       500 ps all end at the boundary), ``yagelib bench`` and the runs per point in
       ``reports/fresh_tt.md``
   * - 13
     - Refining by both midpoints of a failing cell spends the 10-value cap on the axis that does
       not bend. With about 10 ps of error in the first related interval, the loop stops with
       about 2.5 ps of interpolation error against a 0.75 ps share.
     - high
     - Refinement runs one axis at a time, from midpoint runs along that axis at every index
       value of the other, and adds a value only to the axis that bends. A residual left at the
       cap is carried with the arc and reported.
     - ``tests/test_refine.py`` (a table that bends along the related slew only keeps its
       constrained index, a midpoint just past a quarter of 3 ps joins and one just inside does
       not, a rippling table stops at the cap with its residual), and the index and residuals
       in ``reports/fresh_tt.md``
   * - 14
     - A refined index does not fit CI. About 290 bisected points per flop at 12 core-seconds each
       take about 29 minutes on 2 cores.
     - high
     - The refined index is made by a full run and committed in each cell's description. CI
       measures at it and checks it without refining, and the CI sample is planned from counted
       points times the measured cost per point.
     - ``doc/ci_budget.rst`` and the CI time
   * - 15
     - A predicted pulse bracket can fall below the ramp. At 0.065 ns a bracket of [92, 132] ps
       asks for a flat top of -16.8 ps, the deck writer refuses it, and the arc is left out.
     - medium
     - A pulse bracket's low end is never below the ramp. A prediction below the ramp gives the
       bracket from the ramp to 10 ps past it, whose low end the pulse with no flat top has
       already run.
     - ``tests/test_predict.py`` (a prediction of 100 ps at 0.065 ns, where the ramp is
       108.3 ps)
   * - 16
     - The two clock histories of recovery and removal have the same pins at the check, so a
       ``when`` group per state would give two groups with ``when : "D"`` and different tables.
     - medium
     - History states give only the unconditional group, and the writer refuses two groups with
       the same ``when`` on one arc.
     - ``tests/test_worst.py`` (two states given the same condition are refused)
   * - 17
     - The convergence test visited only equal slews, while the largest move that a probe saw
       was at (0.51636, 0.0186) ns.
     - medium
     - The test also visits recovery and removal at (0.51636, 0.0186) ns and at
       (0.0186, 2.5074) ns, where a fast release meets a slow clock ramp and the first
       candidate settings (``trtol`` 0.1) moved both by 0.12 ps with the code of commit fe368a6
       (``doc/performance.rst``).
     - ``tests/test_convergence.py``

Review of the late-end search and ngspice sessions
--------------------------------------------------

The search that runs its ends late and the ngspice sessions of each worker changed the plan's
bisection and batch decks, so a reviewer who had no part in the change read the specification
and the changed plan. The review simulated the search on made-up step criteria and ran no
characterisation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A session has no time-out. A stalled transient, or a worker blocked on a full stdin while
       ngspice fills its stdout, holds CI until its own 60-minute limit with no point named.
     - high
     - A worker sends one point and reads up to that point's end marker before it sends the
       next, so the two pipes cannot fill against each other. A stalled transient is left to
       CI's limit, which fails the run, because limits in this project are counts and never
       seconds. The round that the log printed last names the points in flight.
     - ``tests/test_decks_run.py`` (a batch of three points in one session), and CI's limit
   * - S2
     - ngspice writes warnings to stderr, so a PWL warning from ``alter`` could miss the point's
       part of the log, and a failed ``tran`` could leave an earlier point's data file behind.
     - medium
     - stderr is merged into stdout, both line-buffered, so every warning lands between the
       point's start and end markers. Data files are numbered by a counter that never repeats
       within a session, and each is deleted once read.
     - ``tests/test_decks_run.py`` (a planted PWL fault fails its own point, and the points on
       either side match runs of their own in a fresh session)
   * - S3
     - A crash of ngspice fails every later point of its batch, which never ran, and each
       failed point leaves its arc out.
     - medium
     - None. A crash is a failed run, as it was with batch decks, and CI then fails. The next
       batch starts a new session.
     - CI
   * - S4
     - A pulse prediction below the ramp gives a bracket wholly below the floor, which cannot be
       widened.
     - medium
     - Already so since finding 15. A bracket that would reach below the ramp is placed from
       the ramp to 10 ps past it.
     - ``tests/test_predict.py`` (a prediction of 100 ps at 0.065 ns)
   * - S5
     - A prediction that misses by 5 to 40 ps costs 1 to 3 runs more than a search that runs
       both ends first, so the change saves runs only while fewer than about 40% of the
       predictions miss.
     - low
     - A widened bracket runs its new end at once. The runs per bisected point are measured
       over whole runs: 8.05 in run ``98e6b09-84fbd0bb`` against 10.1 in run
       ``de4018f-84fbd0bb``.
     - ``tests/test_search.py`` (ends run late, a boundary just past an end, a fail above a
       pass refused), ``reports/fresh_tt.md``

Found while building the aged libraries
---------------------------------------

These were found by runs and probes while the directly measured aged libraries and their OpenSTA
check were built, not by a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - OpenSTA 3.1.0 keeps only the last ``min_pulse_width`` group of a pin, whatever its
       ``when``. The writer put the unconditional group, the worst state, first, so OpenSTA read
       134.0 ps for the low clock pulse of sg13g2_dfrbp_1 at 0.0186 ns, where the worst state
       needs 149.3 ps, and 130.3 ps against 149.5 ps for sg13g2_sdfrbp_2, in the library of run
       ``9249ac4-e23b4a9e``. The kit's own Liberty
       orders its groups the same way.
     - high
     - The unconditional pulse group is written after the conditional ones.
     - ``tests/test_sta_series.py`` (OpenSTA's low-pulse slack on a made-up library whose
       conditional group is shorter, against the hand calculation), ``yagelib check sta``
   * - A2
     - An aged point predicted from the condition before it plus the residual of its table's
       first corner missed by a median of 3 ps and up to 38 ps, because a 36 mV shift moved
       recovery by 3 ps at the smallest slews and by 41 ps at the largest. The condition took
       9.97 runs a point against 7.68 fresh (run 4ff4ec6+-625bf15e).
     - low
     - A coarse grid runs first and the residual is interpolated between finished neighbours.
     - ``tests/test_predict.py`` (made-up aged tables, no more runs a point than fresh), the runs
       a point of run 703c7cf-625bf15e
   * - A3
     - The plan's Gaussian process in the logarithms of the slews cannot follow recovery and
       removal at the largest slews, where one group at 100 mV moves them by up to 110 ps. The
       first fits of sg13g2_dfrbp_1 stopped at 120 and 112 points with leave-one-out errors of
       15.2 and 24.8 ps against 0.75 ps.
     - high
     - The fit takes linear slews and the move from the fresh grid value, and draws its sample
       where the conditions can lie (design review rows 19 to 24). Recovery and removal then met
       the stop rule or came within 1.10 ps of it, and still missed the unseen gate (row A7).
     - ``yagelib fit`` in runs ``55abf7d-1f67106d`` and ``4688e4f-1f67106d``
       (``doc/surrogate.rst``)
   * - A4
     - A pulse width is its own ramp above a slew that the shifts move, so the move of a pulse
       falls from 10 to 16 ps to zero within a few tens of picoseconds of slew, and the fits of
       the three pulses of sg13g2_dfrbp_1 missed by a factor of 2 to 3.5 just below that slew.
     - medium
     - A pulse's move is fitted only at slews where its fresh width was bisected, and the width
       above them is continued along a line (design review row 20). Every pulse fit of run
       ``a70b453-717acd21`` met its stop rule with its first sample.
     - ``yagelib fit`` in runs ``55abf7d-1f67106d`` and ``4688e4f-1f67106d``, and in run
       ``a70b453-717acd21`` (``doc/surrogate.rst``)
   * - A5
     - The unseen points of a pulse were drawn over the whole slew axis, so 15 of 16 fell where
       the width is its own ramp and every one passed at 0.00 ps in run ``3b336ee-717acd21``.
       Only one point in each state tested a bisected width.
     - medium
     - A pulse draws its unseen slews between the first index value and twice its last
       bisected fresh slew, where an aged meet can fall, and keeps one point in the last
       interval of its axis.
     - ``tests/test_unseen.py``, and the unseen check of run ``a70b453-717acd21``
       (``doc/surrogate.rst``)
   * - A6
     - The writer refused reset_idle_100mv, because the group net5 of the high clock pulse
       shifts by 84.11 mV there while the fit of run ``3b336ee-717acd21`` had sampled it up to
       83.08 mV. At a fixed probability vector a shift grows with K, and a Sobol draw of K
       alone seldom reaches 100 mV.
     - medium
     - Every fit also runs each condition's vector at K = 100 mV at both extreme slew corners,
       and every shift at zero once, so its sample spans every condition.
     - ``tests/test_sampling.py`` (the covering points), ``tests/test_predicted.py`` (the
       refusal just past each end)
   * - A7
     - Recovery and removal of sg13g2_dfrbp_1 missed ``yagelib check unseen`` by up to 26.41
       and 30.39 ps at points drawn uniformly in probability (run ``a70b453-717acd21``), while
       every point at a condition's vector lay within 0.25 ps. The fits had met their stop rule
       with leave-one-out errors under 1 ps, or reached their budget.
     - high
     - The cause was the draw (row A11). With each half drawn from its own stream, recovery and
       removal lie within 1.02 and 1.09 ps of direct runs at every unseen point.
     - ``yagelib check unseen`` in run ``703630b-aa656da5`` (``doc/surrogate.rst``)
   * - A8
     - The first asynchronous pulse state (clk0) has only two bisected fresh slews, 0.0186 and
       0.046064 ns, so its width above them followed a line through two far points. At 0.068214
       ns and K = 89.7 mV the surrogate missed a direct run by 7.97 ps against a bound of 6.62
       ps.
     - medium
     - The fresh width above the last bisected slew runs to the state's own meet (row A12).
       reset_b_pulse then lies within 1.02 ps of direct runs at every unseen point.
     - ``yagelib check unseen`` in run ``703630b-aa656da5``
   * - A9
     - ``yagelib check grid`` failed on every library that left an arc out, because it expected
       the groups of every arc of the cell.
     - medium
     - The checks read only the arcs that the last writing of a library kept, and print each
       arc that they skip with its reason.
     - ``tests/test_grid_check.py``
   * - A10
     - OpenSTA 3.1.0 reports a clock pin's ``min_pulse_width`` only where a timing check of the
       cell refers to that pin. In the surrogate's libraries, which leave recovery and removal
       out, it read a required width of zero on CLK, so every clock pulse-width slack was half
       the period. Removing only the recovery and removal groups from the fresh library showed
       the same, while removing only the asynchronous pulse did not.
     - medium
     - None is needed in the writer. ``yagelib check sta`` holds every slack to the direct
       values and failed on those libraries, and ``yagelib check tools`` requires recovery and
       removal of every flop, so no library without them is signed off.
     - ``yagelib check sta`` on the surrogate's libraries (``reports/ageing_tt.md``, section
       Surrogate)
   * - A11
     - ``Reach.draw`` put every other point of one scrambled Sobol stream at the conditions.
       Consecutive points of a Sobol stream fall in opposite halves of every dimension, so in
       the fits of runs ``3b336ee-717acd21`` and ``a70b453-717acd21`` and the unseen check of run
       ``a70b453-aa656da5`` the uniform half of the fit's stream (seed 1) held only clock slews
       below 0.52 ns and the uniform half of the unseen stream (seed 2) only clock slews above
       1.4 ns. No training
       point had a clock slew of 1.8852 ns or more with the reset group shifted by 50 mV or
       more, and the fit extrapolated there. The pulses' uniform halves held K below 50 mV in
       the fit and above 55 mV in the unseen check.
     - high
     - Each half takes consecutive points of its own stream, seeded by the seed and the half.
     - ``tests/test_reach.py`` (each half of a draw of 16 and of 64, with the fit's and the
       unseen check's seeds, holds a quarter to three quarters of its points in each half of
       every slew axis and of K, which the old draw fails), and ``yagelib check unseen`` in run
       ``703630b-aa656da5``
   * - A12
     - Above the last bisected fresh slew, a pulse's width followed the line through the last
       two bisected fresh values. Between the last bisected slew and the meet the fresh width
       still climbs to its ramp, so that line was too flat and every aged meet came out early.
       ``yagelib check grid`` left clock_low out of three surrogate libraries of run
       ``a70b453-aa656da5`` for it (``doc/surrogate.rst``). Read against the direct aged tables
       of run ``847f52d-625bf15e`` with the measured moves, by a short script outside the tree,
       the old line put every meet 1.1 to 9.7 ps of slew early and missed clock_low capture1 of
       both flops by up to 10.84 ps against 8.03 ps, and a line continued in the move as well by
       up to 9.69 ps.
     - high
     - The fresh width runs from the last bisected value to the first fresh width above it that
       its ramp limits, which the refined index places at the state's own meet. Where none lies
       above, the line through the last two bisected values stays. In the same reading every
       pulse of both flops at the three conditions stayed within half its bound.
     - ``tests/test_sampling.py`` (the value by hand, with the limited widths in both orders,
       and without a limited width), ``tests/test_predicted.py`` (meets by hand), and
       ``yagelib check grid`` on the surrogate's libraries of run ``703630b-aa656da5``
   * - A13
     - CharLib 1.0.0 with PySpice 1.5 from the package registry stops on both flops before it
       writes any table. PySpice fails a command on ngspice's notes on stderr, and with those
       notes passed CharLib stops at its first settling time, because PySpice 1.5 does not
       return the results of ngspice's ``.meas`` lines. Its source also shows a setup and hold
       probe that reads an undefined name, and no recovery or removal in its writer.
     - medium
     - None in yagelib. The peer step writes CharLib's configuration, runs it in its own
       environment under ``build/``, and reports what it printed, and ``signoff/pending``
       keeps ``peer:charlib`` with the reason.
     - ``tests/test_peer.py`` (the configuration held to the kit's header, a CharLib Liberty
       with an arc missing and a garbled table), and the peer run of ``reports/peer_charlib.md``

Review of the surrogate on the reachable set
--------------------------------------------

The first fits missed their stop rule, and a probe of the recovery of sg13g2_dfrbp_1 led to a
new form of the surrogate: samples drawn where the conditions can lie, the move taken from an
unshifted value at the same slews, and linear slews. One reviewer read the specification and
the changed plan, worked from its figures, the code and reports and a count of Sobol points.
A second reviewer read the CI part after a committed sample was proposed. What the fixes leave
unmet stands on ``signoff/pending`` under ``surrogate:*`` and ``ci:reset_idle_series``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The CI sample that the written groups and checks force cannot fit. Recovery and removal
       need both clock histories and the series check needs both clock pulses in both data
       states, so 8 arcs and states of sg13g2_dfrbp_1, about 1,340 bisected points and 43
       minutes on two cores beside 29 minutes for the fresh flop.
     - high
     - The aged conditions stay out of CI by count until a counted sample fits 50 minutes.
     - ``doc/ci_budget.rst``, which counts the forced sample from the runs of the fits, about
       51 minutes of two cores, and the row ``ci:reset_idle_series`` of ``signoff/pending``
   * - 19
     - A uniform draw of pin probabilities almost never reaches P(RESET_B = 1) = 0.999 or a
       parked clock, so no sampled or unseen point lies near a configured condition.
     - high
     - Half of the first sample and of the unseen points at the conditions' probability
       vectors, the rest uniform in probability between 0.001 and 0.999. A condition outside
       that range is refused.
     - ``tests/test_reach.py`` (a draw of 64 holds 32 points at the conditions' vectors and
       none of the uniform half near one, and each limit of the range just past and just
       inside), and ``yagelib check unseen`` at the conditions (``doc/surrogate.rst``)
   * - 20
     - A pulse's aged meet with its ramp lies between index values. The low clock pulse of
       sg13g2_dfrbp_1 at reset_idle_100mv is bisected at 0.089569 ns and limited by its edges
       at 0.51636 ns, so its directly measured table read about 190 ps at 0.1 ns against about
       175 ps. ``yagelib check grid`` read only the first and last intervals and missed it.
     - high
     - Each aged pulse table gains the slews where its own widths meet the ramp, found by
       bisection on the slew. ``yagelib check grid`` also reads every pulse table around each
       written meet, below it where the ramp equals the last bisected width and above it. The
       surrogate fits a pulse's move only where the fresh width was bisected, continues the
       width above that along the line through the last two bisected values, and gives each
       condition the slew where that width meets the ramp.
     - ``tests/test_meets.py`` (a made-up table with and without its meet, the meet search on
       a made-up pulse), ``tests/test_sampling.py`` and ``tests/test_predicted.py`` (the
       continued width and each condition's meet by hand), and ``yagelib check grid`` on the
       aged libraries in ``libs/`` (``reports/ageing_tt.md``)
   * - 21
     - The stop rule is tighter than the form reaches within its budget, so recovery would be
       left out of every aged library although no gate missed.
     - high
     - The stop rule only ends the sampling. ``yagelib check unseen`` and ``yagelib check grid``
       decide whether an arc is written, and the leave-one-out error is reported beside them.
     - The table of ``doc/surrogate.rst``, with the leave-one-out and unseen errors of every
       arc and state
   * - 22
     - Errors that the gates allow can reverse the STA series, because recovery at the design's
       slews moves 3.11 ps a step. The series check also needs results files that a surrogate
       build does not write.
     - medium
     - The series point is measured directly at every condition, and each written value there
       is held to it within half the smallest step of the series.
     - ``tests/test_sta_series.py`` (a written value just past half the smallest step in both
       directions, the smallest step in either order, a missing value), and ``yagelib check sta``
       on the surrogate's libraries (``reports/ageing_tt.md``, section Surrogate)
   * - 23
     - A committed sample that CI only refits is bulk results that CI never simulates, about
       190 KB for eight arcs and states.
     - high
     - Refused. The surrogate joins CI only when a sample that CI measures fits the counted 50
       minutes.
     - The row ``ci:reset_idle_series`` of ``signoff/pending``. No sample is committed.
   * - 24
     - A cap of 8·d + 32 points stops recovery at 120 and a clock pulse at 96, while the probes
       needed about 200.
     - high
     - The cap is 16·d + 32. A cap of the first sample and three batches (8·d + 31 points),
       which the replay of row 29 tried, missed the directly measured reset_idle_100mv library
       by 3.45 ps for recovery and 6.02 ps for removal in run ``94faebd-aa656da5``.
     - ``tests/test_surrogate.py`` and ``tests/test_sampling.py`` (16·d + 31 points go on, 16·d
       + 32 stop), the points of every fit in ``doc/surrogate.rst``, and ``yagelib check direct``
       in run ``94faebd-aa656da5``
   * - 25
     - ``yagelib check results`` measures each written value again as a bisection boundary
       within 0.2 ps, so it cannot pass a value that the surrogate predicted within 3 ps.
     - medium
     - That check holds measured tables only, and refuses a surrogate library with a plain
       message.
     - ``tests/test_predicted.py``

Review of delay arcs, timed paths, further cells and the unseen gate in CI
--------------------------------------------------------------------------

The plan gained delay arcs and input capacitances, a timed-path check, the surrogate of the four
later cells and a fixed list of fits whose unseen points CI checks. One reviewer read the
specification and the changed plan, worked from its figures, the kit's Liberty and Verilog, the
code and OpenSTA's source, and ran no simulation. Rows whose part is not built yet name the row
of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A delay run that ends with the 2.0 ns capture window cannot finish its largest points.
       RESET_B to Q_N rise of sg13g2_dfrbp_1 at 2.5074 ns and 0.3 pF has a kit delay of
       1.572 ns and a transition of 1.219 ns, so its 80% crossing lies at 2.18 ns or later.
     - high
     - A delay run has its own window, which ends 8 ns after the input ramp. An output that has
       not reached 80% of its swing (20% when falling) by then still fails the point.
     - Not built. The delay arcs stand on ``signoff/pending`` as ``arc:delay``, and the delay
       deck test at the largest slew and load on an aged netlist comes with them.
   * - 27
     - The timed-path check cannot pass as planned. ``report_checks`` prints one path per
       group, and the four recovery endpoints share the asynchronous group. An ideal clock takes
       its slew from ``set_clock_transition``, so with a 0.0966 ns deck ramp OpenSTA's arrival
       is 16.8% short on an exact library.
     - high
     - One ``report_checks -to`` per RESET_B pin, the clock transition set to the deck's clock
       slew, and the recovery read from OpenSTA's own ``library recovery time`` line.
     - Not built. The timed paths need the delay arcs and stand with them under ``arc:delay``.
       Their check and its test of a report without an endpoint come with them.
   * - 28
     - The fixed list of fits does not fit CI. The plan counted CI at 41.4 minutes (run
       ``f12c2d5-717acd21`` took 39.7), the fits of the first states of recovery and removal
       took 3,541 runs in run ``3077083-aa656da5`` and their unseen points about 400, so at
       0.45 s a run CI came to about 70 minutes.
     - medium
     - Only the arcs and states whose counted runs fit join the list, and the rest stay out by
       count under ``ci:reset_idle_series``. The runs are cut by the sample size of row 29.
     - The CI budget (section The list of fits) with the counted list, and the clean-clone CI
       runs ``b1c4be6-cf71ffa9`` (both first states) and ``760983e-421879aa`` (recovery d1_clocked)
   * - 29
     - Choosing the smallest sample whose fits still hold the gate's seed-2 points tunes the
       sample on the gate's own points, so the gate passes by construction.
     - medium
     - The sample size is chosen on saved fits by their leave-one-out errors and by 32 points of
       a third Sobol stream (seed 3), run shifted and unshifted. ``yagelib replay`` refuses the
       fits' and the gate's streams.
     - The replay table of the CI budget (section Sample size, run ``1d6f85d-cf71ffa9``), and
       ``tests/test_replay.py``
   * - 30
     - The four later cells kept the index of sg13g2_dfrbp_1, which already holds 10 values on
       each axis, so refinement adds nothing, while sg13g2_dlhrq_1 removal reads 2.73 ps off a
       direct run in its first interval.
     - medium
     - Each of the four cells is refined from the kit's constraint index by its own runs before
       it is fitted, and all four are done. Recovery and removal of both latches reached 10 values
       on each axis with residuals of 1.76 to 1.88 ps (run ``424506f-5f0a6bdb``). The recovery
       and removal of sg13g2_sdfrbp_2 reached the index of sg13g2_dfrbp_1 at the cap, with
       residuals of 1.95 and 1.88 ps. SET_B recovery of sg13g2_sdfbbp_1 kept 5.94 ps at the cap,
       which is listed under ``residual:sg13g2_sdfbbp_1:set_b_recovery``.
     - sg13g2_sdfrbp_2: its committed index (run ``45796ca-e88e5401``) and ``yagelib check grid``
       of run ``65ce32e-6a85642f`` at fresh and every condition, 0 values past their bound.
       sg13g2_sdfbbp_1: its committed index (run ``275cb02-22055183``, with the union of SET_B
       recovery and removal) and ``yagelib check grid`` of run ``b95b10c-044b3285``, 232 values
       of the four flops at fresh and every condition, 0 past their bound. Both latches: their
       committed index (run ``424506f-5f0a6bdb``) and ``yagelib check grid`` of run
       ``b82f610-8c9a6f9a``, 272 values of the six cells at fresh and every condition, 0 past
       their bound.
   * - 31
     - The drive-2 cells use a load index to 0.6 pF and a ``max_capacitance`` of 0.6 pF in the
       kit, so one 0.3 pF template would halve their allowed load.
     - low
     - Each cell takes the delay template that the kit's own arcs of that cell name, and
       ``max_capacitance`` at its own largest load.
     - Not built. It comes with the delay arcs under ``arc:delay``.

Probes of the scheduler, the header and the fit
-----------------------------------------------

A seeded probe changed one line of the product at a time on copies of the project and ran the
tests. Two changes survived every test (P19 and P20). Each now fails a test, and both patches
are ``[[fault]]`` entries of ``signoff/yagelib.toml``. P21 came from a CI run that failed on
a host with more cores, P22 from two runs started side by side in one build folder, P23
from the first cell whose recovery and removal were refined apart, and P24 from the first series
check of a latch that closes on a falling enable.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P19
     - ``Task.done`` was made never true for a task without an error. ``Characteriser.run``
       then looped at full load without starting ngspice, and pytest, which has no time limit,
       hung until CI's own limit ended it, so the failed check reported nothing.
     - high
     - A round that asks for no run and finishes no task is counted, and the third such round in
       a row fails the run with a ``StallError`` that names every cell, arc and state still
       waiting. The limit is a count of rounds, not a time.
     - ``tests/test_stall.py`` (a stall at the limit passes, one round past it fails, a failed
       task counts as progress), with the patch ``task_never_done.patch``
   * - P20
     - ``kit.py`` read the nominal voltage into ``nom_process``, so every written Liberty said
       ``nom_process : 1.2`` where the kit says 1, and no test noticed.
     - medium
     - A test reads the kit's header and a written header line by line, without the package's
       reader, and holds every fact that the writer repeats (units, thresholds, nominal values,
       operating conditions) to the kit's.
     - ``tests/test_header.py`` (the written header, two swapped facts of three kinds, a
       missing fact), with the patch ``nom_process_voltage.patch``
   * - P21
     - CI on an eight-core host failed
       ``test_later_state_on_a_rough_base_stops_at_its_first_sample``. The test fits a rough
       arc directly, without the command's one-thread limit, and from about 128 points BLAS
       splits its sums over the host's threads. The base fit's noise then landed on its upper
       bound, and the later state could no longer stop at its first sample.
     - medium
     - ``Fit`` and ``next_batch`` hold their linear algebra to one thread themselves, so a fit
       no longer depends on the caller or the core count. The test still fails under an older
       OpenBLAS kernel (``OPENBLAS_CORETYPE=Prescott``), because the rough base's optimum also
       depends on the kernel's rounding. That case is kept as it is.
     - ``tests/test_surrogate.py`` (a fit under four threads of the caller runs on one, and a
       128-point fit is the same under eight threads and one)
   * - P22
     - Two ``yagelib`` processes were started in one checkout, an index refinement and a
       surrogate run. Each wiped the worker folders of ``build/runs`` when it started and read
       point files by their number, so the refinement failed 274 points with ``no readable
       trace``, and a point file of the other process could have been read and cached as its own.
     - high
     - A runner locks the ``runs`` folder of its build folder for its process, and a second
       process stops with a ``BusyError`` that names the folder before it touches any worker.
       The cache of the killed runs was deleted.
     - ``tests/test_build_lock.py`` (a second process is refused and the first one's worker is
       left as it was, one process takes its folder twice, another build folder stays free)
   * - P23
     - Run ``275cb02-22055183`` refined SET_B recovery and removal of sg13g2_sdfbbp_1 to
       different indexes. Run ``500b394-e23b4a9e`` of ``config/full.toml`` on them failed
       ``yagelib check results`` at 296 points, because a capture window needs the removal at
       the recovery's point and none had been measured there.
     - medium
     - After refinement, the recovery and removal of one asynchronous pin both take the union of
       their indexes on every axis, and the points that this adds are measured. A kept index is
       left as it is. The cell's committed index is that union (13 by 11 values).
     - ``tests/test_refine.py`` (the union in both orders of the arcs, pairs that are equal,
       kept or of another pin left alone, and a refinement whose recovery and removal bend along
       different axes), and run ``80782e9-e23b4a9e`` of ``config/full.toml`` on the union: no
       capture-window error in 4628 points, and ``yagelib check grid`` found none of 272 values
       past its bound, where set_b_recovery had missed by 3.75 ps before
   * - P24
     - The hand calculation of ``yagelib check sta`` took every cell's reference edge as the
       clock's rising edge. In run ``b82f610-8c9a6f9a`` it failed both RESET_B checks of
       sg13g2_dlhrq_1, which closes on the falling GATE, by 1 ns. OpenSTA's recovery slack was
       509.0 ps and the calculation's 1509.0 ps.
     - medium
     - The check reads each cell's closing edge from its Liberty group. Recovery slack runs to the
       first closing edge after the release, and removal slack from the closing edge one period
       before that, as OpenSTA pairs a setup edge with its hold edge. A cell with no known edge
       fails the check.
     - ``tests/test_sta_series.py`` (OpenSTA's slacks on a made-up library of sg13g2_dlhrq_1
       against the hand calculation, the same slacks judged with the rising edge, which must
       fail, the edge of each storage kind and sense, and a cell with no edge), and
       ``yagelib check sta`` of run ``013eb92-8c9a6f9a`` on the libraries of run
       ``b82f610-8c9a6f9a``, both latches included
