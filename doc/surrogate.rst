Surrogate fit
=============

The surrogate fits one Gaussian process per arc and state to the move of the constraint from its
fresh grid value, over the slews, taken linearly, and the shifts of the PMOS groups that screening
keeps. The sample is drawn in the pin probabilities and the scale K, half of it at the probability
vectors of the conditions of ``config/ageing.toml``, and each draw is turned into group shifts by
the stress groups. The README gives the method. ``yagelib fit`` stops an arc and state when the
largest leave-one-out error is under a third of the bound or the arc holds 16·d + 32 points, and
``yagelib check unseen`` decides whether its fit is kept. No library is written from a fit yet.

Fits on the reachable set
-------------------------

``yagelib fit`` fitted every arc and state of sg13g2_dfrbp_1 on the fresh results of run
``847f52d-625bf15e``, one process an arc with two workers each. Recovery and removal come from run
``3b336ee-717acd21``. The pulses were fitted again in run ``a70b453-717acd21``, which added the
points that cover every condition at 100 mV, because the writer had refused reset_idle_100mv. The
runs count the screening in the first state of each arc, and the runs that the cache answered.
``yagelib check unseen`` ran in run ``a70b453-aa656da5``, where the cache answered all 2369 of its
runs from the unseen checks of the fit runs. The bound of the unseen check is that of the worst
point, the larger of 5% and 2 ps of its own width for a pulse. No point of any fit was limited by
its edges.

.. list-table::
   :header-rows: 1

   * - arc and state
     - run
     - groups kept of 12
     - fit points
     - runs
     - leave-one-out worst (ps)
     - stop rule (ps)
     - unseen worst at the conditions (ps)
     - unseen worst elsewhere (ps)
     - unseen bound (ps)
     - kept
   * - recovery d1_clocked
     - ``3b336ee-717acd21``
     - 9
     - 168
     - 1925
     - 0.99
     - 1.00
     - 0.23
     - 26.41
     - 3.00
     - no
   * - recovery d1_quiet
     - ``3b336ee-717acd21``
     - 9
     - 152
     - 1517
     - 0.96
     - 1.00
     - 0.23
     - 22.66
     - 3.00
     - no
   * - removal d1_clocked
     - ``3b336ee-717acd21``
     - 8
     - 192
     - 1884
     - 1.10
     - 1.00
     - 0.23
     - 7.11
     - 3.00
     - no
   * - removal d1_quiet
     - ``3b336ee-717acd21``
     - 8
     - 168
     - 1459
     - 0.89
     - 1.00
     - 0.23
     - 30.39
     - 3.00
     - no
   * - clock_high capture0
     - ``a70b453-717acd21``
     - 6
     - 63
     - 979
     - 0.08
     - 1.15
     - 2.83
     - 2.63
     - 3.98
     - yes
   * - clock_high capture1
     - ``a70b453-717acd21``
     - 6
     - 63
     - 693
     - 0.10
     - 1.82
     - 1.41
     - 1.68
     - 5.92
     - yes
   * - clock_low capture0
     - ``a70b453-717acd21``
     - 9
     - 87
     - 1320
     - 0.09
     - 2.46
     - 0.00
     - 0.23
     - 7.51
     - yes
   * - clock_low capture1
     - ``a70b453-717acd21``
     - 9
     - 87
     - 994
     - 0.06
     - 2.22
     - 7.26
     - 6.87
     - 7.39
     - yes
   * - reset_b_pulse clk0
     - ``a70b453-717acd21``
     - 3
     - 39
     - 715
     - 0.08
     - 1.61
     - 2.89
     - 7.97
     - 6.62
     - no
   * - reset_b_pulse clk1
     - ``a70b453-717acd21``
     - 3
     - 39
     - 429
     - 0.36
     - 1.89
     - 1.72
     - 5.63
     - 5.71
     - no

The pulses clock_high and clock_low pass in both states. Recovery, removal and reset_b_pulse miss,
so they are left out of every library that the surrogate writes, and ``signoff/pending`` lists
them with these errors.

Recovery and removal lie within 0.23 ps of direct runs at every unseen point at a condition's
probability vector, and miss by up to 30.4 ps at points drawn uniformly in probability. A short
script outside the tree ran the four index corners around two of the worst points directly, at
the same shifts. The fit missed there by 24 to 30 ps as well, so the miss lies in the shifts and
not between index slews. Those points hold P(RESET_B = 1) at 0.26 and 0.06, far from every
condition, where the reset group shifts by nearly K. The same script wrote the recovery and
removal tables of the reset_idle series from these fits and compared them with the directly
measured tables of run ``847f52d-625bf15e`` at all 200 grid values of each arc.

.. list-table::
   :header-rows: 1

   * - condition
     - recovery, largest (ps)
     - recovery, median (ps)
     - removal, largest (ps)
     - removal, median (ps)
   * - reset_idle_36mv
     - 0.57
     - 0.08
     - 0.72
     - 0.08
   * - reset_idle_69mv
     - 0.94
     - 0.12
     - 0.93
     - 0.08
   * - reset_idle_100mv
     - 1.35
     - 0.20
     - 1.34
     - 0.15

The form therefore holds where the libraries are written, while a uniform range of probabilities
is more than 16·d + 32 points fill in ten inputs. Narrowing that range, or fitting in the pin
probabilities and K, is a change of the plan that needs its own review, and the gate stays as it
is until then.

The first state of reset_b_pulse has only two bisected fresh slews, 0.0186 and 0.046064 ns, so its
width above them follows a line through two far points, and at 0.068214 ns it missed by 7.97 ps.
The lower of the two meets that the writer gave the low clock pulse came out early, because the
aged width rises faster near the fresh meet than the move at the last bisected slew. At
reset_idle_100mv it lay at 0.089871 ns, where the direct build of run ``847f52d-625bf15e`` found
0.099509 ns. In run ``a70b453-aa656da5``, ``yagelib check grid`` left clock_low out of the
reset_idle_69mv, reset_idle_100mv and clock_parked_low libraries with errors of 8.98, 10.93 and
9.20 ps against 7.64, 8.04 and 7.71 ps just below that meet.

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
the tree on the saved sample in ``build/fits``. Neither meets the stop rule, so the inputs and the handling of the ramp-limited
region remain to be chosen before the writer and the unseen-point check are built.
