Surrogate fit
=============

The surrogate fits one Gaussian process per arc and state to the move of the constraint from its
fresh grid value, over the slews, taken linearly, and the shifts of the PMOS groups that screening
keeps. The sample is drawn in the pin probabilities and the scale K, half of it at the probability
vectors of the conditions of ``config/ageing.toml``, and each draw is turned into group shifts by
the stress groups. The README gives the method. ``yagelib fit`` stops an arc and state when the
largest leave-one-out error is under a third of the bound or the arc holds 16·d + 32 points, and
``yagelib check unseen`` decides whether its fit is kept. No library is written from a fit yet.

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
