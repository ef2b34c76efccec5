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
   * - commit 3436943, wa_pal2nf_buf_1, wa_pal2n_mux2 and wa_pal2nf_mux2
       added and characterised, 199 unit tests
     - 8
     - 934 s
     - 53 s
     - 987 s
   * - the same, pinned to 2 cores
     - 2
     - 2571 s
     - 141 s
     - 2712 s
   * - commit 0404546, the chain bench added and two buffers resized,
       287 unit tests, pinned to six cores
     - 6
     - 2253 s
     - 620 s
     - 2873 s
   * - the same, pinned to the other 2 cores at the same time
     - 2
     - 5955 s
     - 1298 s
     - 7253 s
   * - commit a538c56, the pipeline screen and the characteriser rules of
       issue 19, 360 unit tests
     - 8
     - 2351 s
     - 818 s
     - 3169 s
   * - commit a414ae1, the landed run of issue 19
     - 8
     - 1698 s
     - 418 s
     - 2116 s
   * - commit 3325276, the characterisation cut of issue 20, 428 unit
       tests
     - 8
     - 1042 s
     - 423 s
     - 1466 s
   * - the same, pinned to 2 cores
     - 2
     - 4665 s
     - 1199 s
     - 5864 s
   * - commit 76abf6e, the second characterisation cut of issue 20, 450
       unit tests
     - 8
     - 365 s
     - 535 s
     - 900 s
   * - the same, pinned to 2 cores
     - 2
     - 1373 s
     - 1404 s
     - 2777 s
   * - commit 5300739, the tests of the printed figures of issue 25, 491
       unit tests
     - 8
     - 423 s
     - 635 s
     - 1058 s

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

The characterisation of the two buffers was cut to about a fifth before the
next cells were added: a mirrored cell searches one sense, one condition is
bisected within a sixteenth of the reach and the others are only tried at
its value, and the constraint grid has three pair slews by three clock
slews. In the 8-core run of commit 3436943 the 60 jobs of the five drawn
cells took 5440 s of job time (91 core-minutes) with eight jobs at a time:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Cell
     - Runs
     - Job time
   * - wa_pal2n_buf
     - 1129
     - 135 s
   * - wa_pal2nb_buf
     - 1067
     - 120 s
   * - wa_pal2nf_buf_1
     - 1117
     - 174 s
   * - wa_pal2n_mux2
     - 9595
     - 1968 s
   * - wa_pal2nf_mux2
     - 9521
     - 3043 s

The table above gives the runs and job time of each cell over its three
corners. A multiplexer has three pairs, searched in both senses and in up to
four conditions, and twice the devices of a buffer, and the two multiplexers
take 92% of the characterisation. The whole 8-core run used 94 core-minutes
(5636 s of user and system time), against the 100 that the budget of Section 1
gives both releases, so the characterisation is over its share by a factor of
four. Pinned to 2 cores the run took 2712 s (45 minutes) of the 60 that CI may
take, and 86 core-minutes. The benches, the routed block and the converter
cell still have to fit, so the characterisation of the multiplexers must be
cut again before the benches are added (issues 12 and 13). The unit tests and
the signoff run took 53 s together in the 8-core run, and the faults check,
which plants the two faults, took 11 s of it (24 s in the 2-core run).

The chain bench of issue 12 runs 18 times under ``signoff run``, once for
each clock and condition, and each run simulates the three adiabatic chains
and the CMOS chain together. In the 6-core run of commit 0404546 the 18 runs
took 1388 s of job time (77 s each, 23 core-minutes), the spec check 301 s
and the faults check 252 s, most of it six runs of chain_agreement_typ that
the fault returned_charge_counted simulated again. The fault now simulates
one run (the row chain_agreement_typ_100MHz).

The machine was slower in those two runs, which ran side by side on
disjoint cores, than in the runs of commit 3436943. The characterisation
jobs of the same five cells took 10334 s of job time against 5440 s in the
6-core run, although only the two resized buffers changed, and the 2-core
build took 5955 s against 2571 s. The 2-core run took 7253 s (121 minutes)
in all, with 807 s in the spec check. The 2-core time at the speed of the
recorded runs is therefore estimated from the 2-core run of commit 3436943 (2712 s)
with the new work added at the speed measured here: the bench's 1388 s of
job time on two cores (694 s), one fault run (80 s) and the new unit tests
(about 50 s). That gives about 3540 s, 59 minutes of the 60 that CI may
take. The estimate leaves no room for the mux bench, the converter and the
routed block, so the characterisation of the multiplexers must be cut
before they are added (issue 20).

The pipeline screen of issue 18 runs 21 times under ``signoff run``, once for
each corner and clock, and each run simulates the lanes of all five drawn
cells together. In the signoff run of issue 18 on 8 cores the 21 runs took
1525 s of job time (73 s each, 25 core-minutes) beside the 18 runs of the
chain bench (1501 s), and the whole ``signoff run`` took 517 s. The screen
adds no run to the characterisation, which keeps one history (the design
review record, finding R3). On 2 cores the screen adds about 760 s to the
estimate of 3540 s above, about 4300 s (72 minutes) in all, so the cut of
the multiplexer characterisation (issue 20) must now also make room for the
screen.

The characteriser rules of issue 19 (the design review record, Section 9)
added the data runs of the latch wa_pal2nb_buf and longer searches of the
cold multiplexer setups. In the 8-core run of commit a538c56 the 63 jobs ran
23499 runs in 12619 s of job time, of which the two multiplexers took
11650 s (92 %). Each run of a job took 1.8 to 2.4 times as long as in the
run of commit 3436943, so the job times of the two runs do not compare. The
2-core estimate stays above 60 minutes, and the cut of issue 20 must also
take these searches.

The characterisation cut of issue 20 (the design review record, Section 10)
splits the jobs by output and state and by pin and sense, starts the
setup and hold searches of the two slow corners from the typical result,
drops the delay runs after a pulse of the same state at the typical and hot
corners, and adds two delay states of Y at the cold corner. The delay
histories and states follow the runs D1 to D4 of the study of the characterisation cuts (study/characterisation, Sections 3 to 5), on wa_pal2n_mux2 at the
three corners and on both multiplexers at slow_1p08V_m40C. In the 8-core run
of commit 3325276 the 145 jobs ran 17469 runs, against 23499 in 63 jobs at
commit a414ae1, in 8049 s of job time (134 core-minutes). The build took
1042 s, and its job time over eight workers shows that the characterisation
kept all eight busy for at least 1006 s of it, so no job ran alone at the
end. The runs and job time of each cell are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Cell
     - Runs
     - Job time
   * - wa_pal2n_buf
     - 863
     - 175 s
   * - wa_pal2nb_buf
     - 1257
     - 281 s
   * - wa_pal2nf_buf_1
     - 885
     - 227 s
   * - wa_pal2n_mux2
     - 7318
     - 2844 s
   * - wa_pal2nf_mux2
     - 7146
     - 4522 s
   * - All five
     - 17469
     - 8049 s

The runs by corner show where the rest lies. The typical corner ran 5540
runs, slow_1p08V_125C 3916 and slow_1p08V_m40C 8013. At the hot corner the
seeded searches of a multiplexer take about 100 runs for each pin and sense,
against about 160 at the typical corner. At the cold corner the condition
that set the typical value is often not the one that sets the value there.
The other conditions then fail at its value and again a sixteenth of the
reach above it, and are searched up to the whole reach, most in 12 rounds:
2157 of the 5809 search runs at that corner are such searches. A trial
outside this commit searched those conditions one after another, each only
above the value of the last, and cut the cold search runs of the two
multiplexers from 5159 to 4884 with every table entry within 1 %, because
most of them change outcome at values of their own. The order of the
conditions is therefore not where the remaining time lies.

With that cut the characterisation still took about 2.2 times the 60
core-minutes that issue 20 sets for the five drawn cells, and the item stood
on the pending list until the second cut below. At commit a414ae1 the
same cells took 9516 s of job time (159 core-minutes). The job time of a run
also depends on the host: in a run of this issue that shared the host with
a second characterisation, the jobs of wa_pal2nf_mux2 took 9316 s against
4522 s, so the two figures compare only roughly.

Pinned to 2 cores the same commit took 5864 s (98 minutes), of which the
build took 4665 s and the tests and sign-off 1199 s. Its characterisation
ran the same 17469 runs in 9257 s of job time, 15 % more than on 8 cores,
and the spec check, which runs the chain bench and the pipeline screen, ran
for 1055 s of the sign-off. The 2-core CI stayed over its 60 minutes
until the second cut below.


The second cut of issue 20 (the design review record, Section 10, T7 to
T10) starts each setup and hold run from the state that its earlier pulse
leaves, takes a largest time step of a fifth of the slowest edge, keeps one
ngspice for the rounds of a search job, and starts each search from the
value and condition that the last characterisation of the same netlist kept
in lib/. The runs C1 to C4 of the study of the characterisation cuts
(study/characterisation, Section 7) measured it on the extraction of main
360d6b3, each with 8 workers on an idle host. Without seeds (C1) the 145
jobs took 6206 s of job time (103 core-minutes), and with the seeds that the
same code wrote (C3) 2818 s (47 core-minutes) for 8200 runs, of which the
delay runs took 1520 s and the searches 1220 s. A cell whose netlist changes
is searched without seeds on its first build, at about the cost of C1 for
its searches.

In the 8-core CI run of commit 76abf6e, which holds the cut and the seeds of
C4, the characterisation ran the same 8200 runs in 2546 s of job time (42
core-minutes), of which the delay runs took 1441 s, the searches 1021 s, the
pin runs 62 s and the latch's data runs 21 s. The build took 365 s and the
tests and sign-off 535 s, of which the unit tests took 83 s. Pinned to 2
cores the same commit took 2777 s (46 minutes). Its build took 1373 s, with
2656 s of characterisation job time (44 core-minutes) on two workers, and
its tests and sign-off 1404 s, of which the unit tests took 80 s and the
spec check, which runs the chain bench and the pipeline screen, 1246 s. The
2-core CI now ends within its 60 minutes.

In the 8-core CI run of commit 5300739 the unit tests took 149 s, over the 2
core-minutes that Section 1 gives them and 66 s more than in the run of commit
76abf6e, because the tests of issue 25 run decks of their own: one lane of the
pipeline screen at two settings, the latch's setup and hold points and four
searches of wa_pal2nb_buf, two of them on planted copies. The characterisation
ran the same 8200 runs in 2985 s of job time (50 core-minutes), and the build
took 423 s and the tests and sign-off 635 s, 1058 s in all.

3. Release 2 projection
-----------------------

Release 2 adds wa_a2c_lat, wa_pal2nf_buf_2, wa_pal2nc_buf and wa_c2a_in,
which are characterised as buffers are, and wa_pal2nf_and2, wa_pal2nf_or2
and wa_pal2nf_xor2, which have the feedback stage of wa_pal2nf_mux2 and two
pairs where it has three. The projection below is taken from the 8-core run
of commit 76abf6e, in which every cell starts from its committed seeds, as
it does once the cell has been built and its views updated. It counts each
of the four as the mean of the three drawn buffers (85 s of job time) and
each of the three as two thirds of wa_pal2nf_mux2 (945 s), since a search has
a point for each pair. The sign-off run took 452 s of that run's 535 s of
tests. It is scaled by about 2.2, the growth of its benches (the chain
bench, a screen of 11 cells, the mux bench counted as a second chain bench
and a small converter bench, 6327 s of job time against 2911 s) and of its
checks of each cell (12 cells against 5). The unit tests took 83 s and are
counted twice. The routed block has no measured run yet, and the 4 minutes
of the plan's estimate stand for it. The projection is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Job time
     - Wall time on 8 cores
   * - Installation, cells and extraction
     - not counted
     - 60 s
   * - Characterisation of 12 cells
     - 5722 s
     - 715 s
   * - Unit tests
     - not counted
     - 166 s
   * - Sign-off checks and benches
     - not counted
     - 994 s
   * - Routed block (plan estimate)
     - not counted
     - 240 s
   * - Total
     - not counted
     - 2175 s (36 minutes)

The projection of 36 minutes is under the 45 minutes that issue 20 sets for
release 2 on 8 cores. The first build after the seven cells are drawn has
no seeds for them, and their searches cost as in run C1 of the study of the
characterisation cuts (a mean of 201 s for a buffer and 2281 s for two
thirds of wa_pal2nf_mux2). Scaled by 0.87, the ratio of this run's job time
to that of C4 on the same cells, the seven then take 6645 s of job time, and
the characterisation of the 12 cells 9191 s (1149 s on 8 cores), which
brings that one build to about 2609 s (43 minutes).

On 2 cores the same counts give about 110 minutes: 60 s for installation,
cells and extraction, 2985 s for the characterisation (5722 s of job time
scaled by 1.04, the ratio of the 2-core run's job time to the 8-core run's,
on two workers), 160 s of unit tests, 2913 s of sign-off (the 1324 s of the
2-core run scaled by 2.2) and 480 s for the routed block (twice the plan's
estimate). The sign-off and its benches are then the larger part, and
release 2 must cut them before its cells are added, since every CI run must
end within 60 minutes on 2 cores. The current run meets that limit, so the
item is not a row of the pending list.

The unit tests of commit 5300739 take 149 s where the projection counts
83 s. Counted twice as above, they add about 2 minutes on 8 cores, which
brings the projection to about 38 minutes, and about as much on 2 cores,
where the unit tests run on one core as they do here.
