CI budget
=========

CI must end within 60 minutes on two cores, and the plan holds it to 50. The figures below were
measured by running ``bash .ci/run`` in a fresh clone with ``CI=true`` and an empty ``HOME``,
under ``taskset -c 0,1``. The script then sees two cores, so the characterisation and the
ngspice tests run two workers. The runs were made on a machine of the kind that CI uses, while
other work ran on its remaining cores.

CI sample
---------

The CI sample in ``config/ci.toml`` is sg13g2_dfrbp_1, fresh, with all of its arcs and states.
The run of commit 0fde759 (run ``0fde759-35b01540``) measured these times, 31.7 minutes in all.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - install
     - 56
   * - characterise
     - 1518
   * - tests
     - 288
   * - tool, results and pending checks
     - 4
   * - ``signoff run``, faults included
     - 37
   * - report
     - 1
   * - total
     - 1904

Two cells
---------

The first CI sample held sg13g2_dfrbp_1 and sg13g2_dfrbpq_2. On commit 6241b2f it took 2933 s
(48.9 minutes) in all, of which the characterisation took 2579 s and the tests 261 s. That left
little room under 50 minutes. The preset phases were then shortened and removal was searched from
recovery at the same point, but on commit 076d212 the first of its three stages had finished only
12 of its 18 rounds after 19.5 minutes, against 18 rounds in 24.5 minutes before. The same runs
therefore took about 40% longer from one hour to the next on the same machine. Two cells could
not be held under 50 minutes with that spread, so the sample was shrunk by count to one cell.
sg13g2_dfrbpq_2 is characterised with ``config/full.toml`` and signed off with
``signoff/yagelib-full.toml`` outside CI, and ``signoff/pending`` says so.

If the CI sample passes 50 minutes again, it shrinks by count once more: fewer ageing conditions
first, once they exist, and then fewer arcs. No bound is loosened to save time.
