CI time budget
==============

Continuous integration must end within 60 minutes on a machine with 2 cores,
which gives 120 core-minutes. The plan's first estimate held about 280
core-minutes of parallel work, which would take some 140 minutes on 2 cores
(the design review of the WALC plan, finding 7). The library therefore works
to a budget of 100 core-minutes for both releases, with the rest kept for
installation, serial steps and uneven loading of the two cores.


1. Budget by step
-----------------

The budget of both releases is split by step in the following table. A step
that runs over its share is cut in its own grid or count, never by dropping a
check.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Step
     - Core-minutes
     - How it is held
   * - Installation
     - 3
     - one Python environment, no compiled tools
   * - Cells, GDS and LEF
     - 2
     - one Magic run of a few seconds for each of 12 cells
   * - Extraction
     - 1
     - one ``signoff extract``, read by every later step
   * - Characterisation
     - 22
     - small Liberty grids, two or three corners, one thread a run
   * - Benches
     - 22
     - run once, under ``signoff run``, and read again by the datasheets
   * - Routed blocks
     - 8
     - two small blocks, one for each release
   * - Sign-off checks
     - 30
     - DRC, LVS, logic and arcs of 12 cells, faults included
   * - Faults
     - 10
     - each fault remakes only its own cell and extraction
   * - Unit tests
     - 2
     - no simulation longer than a few seconds
   * - Total
     - 100
     -


2. Measured runs
----------------

The measured times of the CI runs are kept in the following table, so that the
budget can be checked against them at every issue. Each run is ``.ci/run`` on
a clean clone of the commit named, with an empty HOME. The 2-core run was
pinned to two cores of the same machine with taskset.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Run
     - Cores
     - Build
     - Tests and sign-off
     - Total
   * - commit 3f3d3de, wa_pal2n_buf and wa_pal2nb_buf drawn by the column
       generator, 78 unit tests
     - 8
     - 8 s
     - 12 s
     - 20 s
   * - the same, pinned to 2 cores
     - 2
     - 9 s
     - 15 s
     - 24 s
   * - commit 1284bc9, wa_pal2n_buf and wa_pal2nb_buf characterised at
       three corners, 111 unit tests
     - 8
     - 181 s
     - 18 s
     - 199 s
   * - the same, pinned to 2 cores
     - 2
     - 532 s
     - 36 s
     - 568 s

In the 2-core run of commit 3f3d3de the unit tests took 3 s and the whole
``signoff run`` about 12 s, a fifth of a core-minute of the 30 that the
budget gives the sign-off checks.

The 2-core run of commit 1284bc9 ran eight characterisation jobs at a time
on its two cores, because the job count then came from the whole machine.
The characterisation of the two buffers is most of the build of commit
1284bc9. Its 24 jobs took 1193 s of job time in the 8-core run, about
17 core-minutes of the 22 that the budget gives the characterisation of all
12 cells. The setup and hold searches take 80% of it: 14 rounds of
bisection at 24 grid points after an earlier pulse of each state. The
search is cut before the next cells are characterised (issue 4), by fewer
rounds around a first estimate and a smaller grid of pair slews.
