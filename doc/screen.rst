Pipeline screen of the WALC cells
=================================

The Liberty tables of the WALC cells are taken under the stimulus that
signoff's arcs check simulates again: an earlier clock pulse with fast edges
and input pairs that are ramped and held through the clock edge. A stage in a
pipeline sees neither. Its own last pulse fell as slowly as it rose, and its
inputs are the outputs of the stage before, which rise with the previous
phase and fall while PCy is high. The pipeline screen runs every drawn cell
in that setting, at every corner and at seven power clocks, and decides where
each cell works. It compares no delay with the tables, and in a pipeline the
rise and fall delays of a cell differ from them, in both directions, by more
than the 5% to which the arcs check holds them. Where a cell fails, the
tables keep their full grid and the working region is stated in the
datasheet and on the pending list.


1. Lanes
--------

The screen is one deck, benches/screen.sp, which ``walc benches`` writes from
walc/screen.py. Each drawn cell runs in a lane of its own. The stages of a
lane are listed in the following table. The power clock of phase k is
vdd/2 (1 - cos(2 pi f t - k pi/2)) from 0 V to the corner's vdd, and one
source of each phase and one VDD source serve every lane.

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 48

   * - Stage
     - Cell
     - Clock
     - Connection
   * - Driver
     - wa_pal2nf_buf_1
     - PC0
     - one for each input pair of the cell, fed by rectangular data whose
       edges (1% of the period) are centred on the minima of PC0
   * - Feedback
     - wa_pal2nb_buf
     - PC1
     - takes the driver's pair and gives the driver its Z and ZB, as the
       sixth stage of the PAL-2NF2 chain does
   * - Cell
     - the screened cell
     - PC1
     - twice on the same drivers, under a light and a heavy load, with PCz
       of wa_pal2nf_mux2 on PC2
   * - Receiver
     - wa_pal2nb_buf
     - PC2
     - one on each copy of the cell, whose Y and YB are Z and ZB of a
       screened wa_pal2nf_buf_1

The light load is the receiver and 1 fF on each output, a short wire to one
stage. The heavy load is the receiver and 20 fF on each output, the largest
load of the Liberty index. Each driver therefore drives two copies of the
cell and its feedback stage.

Every cell runs for 3 cycles of settling and 8 judged cycles, 12 periods in
all. The data of each input pair are given in the following table, by cycle
from 0. Over the judged cycles A and Y of every cell take all eight
three-bit histories, so that each output is judged after every pair of
earlier states, and the multiplexers take all eight states of IN1, IN2 and S.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Pair
     - Data, cycles 0 to 10
   * - A
     - 1 0 0 0 1 0 1 1 1 0 0
   * - IN1
     - 0 1 0 1 0 0 0 1 1 1 0
   * - IN2
     - 1 0 1 0 0 1 0 1 1 0 1
   * - S
     - 0 1 1 0 0 0 1 0 1 1 1


2. Judge
--------

Each stage is judged by the definitions of the WALC architecture, Section 8,
over the judged cycles. Works is 1 where, in every cycle, the held 1 stays
within 0.1 vdd of the instantaneous PCy and the held 0 stays below 0.1 vdd
over the hold window (3/8 to 5/8 of the period after the PCy minimum). The
logic-0 level is the highest voltage of the output that holds 0, from the
PCy minimum to the end of the hold window. A wrong bit fails Works, because
the held 1 of that cycle is then near 0 V. The post script prints the
figures in the following table for every cell, and the hold-window level,
idle residual and droop of each load as well.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Figure
     - Meaning
   * - KEY_works
     - 1 where the cell works under both loads
   * - KEY_logic0_v
     - the higher logic-0 level of the two loads, V
   * - KEY_light_works, KEY_heavy_works
     - Works of the cell under each load
   * - KEY_drivers_works
     - Works of every driver of the cell's inputs
   * - KEY_receivers_works
     - Works of both receivers

KEY is the cell's name without wa\_, as pal2nf_buf_1. The rows of
signoff/walc.toml hold KEY_works at least 1 for every cell at every corner,
and KEY_logic0_v at most 0.12 V for the two PAL-2NF cells. The PAL-2N and
PAL-2NB cells have no logic-0 row, because their third state is the defect
under study (the WALC architecture, Section 8). A driver that fails is
printed, not judged, because the drivers are the library's own stages and a
cell that cannot be driven at a clock cannot be used there either.


3. Runs
-------

The deck runs once for each corner and clock, 21 runs, under ``signoff
run``: typ_1p20V_25C, slow_1p08V_125C and slow_1p08V_m40C, at 1, 10, 25,
50, 100, 200 and 400 MHz. The clocks span the PCy slews of the Liberty
index, from 205 ns at 1 MHz to 0.51 ns at 400 MHz. Each run is one ngspice
process with one thread, with gear integration, the simulator's default
tolerances and a largest step of a 500th of the period.

The time step is checked by test_time_step_holds_the_lane in
tests/test_screen.py. It runs the lane of wa_pal2nf_buf_1 alone, with its
drivers, both loads and both receivers, on the extracted cells at
typ_1p20V_25C and 100 MHz. The lane runs once at the deck's settings and
once with reltol = 1e-4 and a largest step of a 1000th of the period, both
with gear integration, and both runs are read by the screen's own judge.
Every Works figure must be equal and every level of both loads must agree
within 2 mV. The test gave the following levels in mV.

=======  ======  ============  =============  ==========
Load     Level   Deck, T/500   Fine, T/1000   Difference
=======  ======  ============  =============  ==========
light    logic0  115.531       115.605        -0.074
light    hold0   1.579         1.579          0.000
light    idle    -1.893        -1.890         -0.003
light    droop   5.280         5.280          0.000
heavy    logic0  38.084        38.109         -0.026
heavy    hold0   1.771         1.771          0.000
heavy    idle    3.185         3.191          -0.005
heavy    droop   22.082        22.085         -0.003
=======  ======  ============  =============  ==========

Works was 1 for the lane, both loads, the driver and both receivers in both
runs, and the largest difference was 0.074 mV, in the logic-0 level of the
light load. At the deck's settings the lane alone gives that level within
0.02 mV of the whole deck (115.55 mV in the run folder of typ_1p20V_25C at
100 MHz that Section 4 reads). Other lanes, corners and clocks were not run
at the finer settings, so the check holds for this one lane and point only.
The planted case screen_coarse_step.patch, a largest step of a 50th of the
period, moves the same level by 7.45 mV and is caught by
test_planted_coarse_step_is_caught. In trial runs of the same lane, which are
not kept, a 100th of the period moved it by 2.09 mV and a 200th by 0.60 mV,
and dropping gear integration at a 500th moved it by less than 0.01 mV.


4. Results
----------

The tables of this section come from the run folders of the signoff run of
issue 18 (build/signoff/walc/spec/screen) and are printed by ``python -m
walc.benchdoc screen``. Every cell works at 1 MHz at every corner. Beyond its
highest clock a cell fails first by the lag of its held 1 on 20 fF, except at
slow_1p08V_m40C, where wa_pal2n_buf and wa_pal2n_mux2 store wrong bits from
10 MHz. There the output of wa_pal2n_buf that held the last 1 is left at
0.43 V (light load) and 0.52 V (20 fF) at the clock minimum at 10 MHz, so
the next evaluation keeps the old state.

The screened cells give the following Works and logic-0 level in V at
typ_1p20V_25C, 25 C.

=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======
Clock  wa_pal2n_buf    wa_pal2nb_buf   wa_pal2nf_buf_1  wa_pal2n_mux2   wa_pal2nf_mux2
-----  --------------  --------------  ---------------  --------------  --------------
MHz    Works  Logic-0  Works  Logic-0  Works  Logic-0   Works  Logic-0  Works  Logic-0
=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======
1      1      0.353    1      0.000    1      0.098     1      0.409    1      0.114
10     1      0.428    1      0.030    1      0.105     1      0.492    1      0.129
25     1      0.461    1      0.241    1      0.109     1      0.523    1      0.137
50     1      0.489    1      0.352    1      0.112     1      0.548    1      0.146
100    0      0.520    1      0.421    1      0.116     0      0.573    1      0.160
200    0      0.746    1      0.473    1      0.123     0      1.200    0      0.188
400    0      1.079    0      0.528    0      0.140     0      1.199    0      0.468
=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======

The screened cells give the following Works and logic-0 level in V at
slow_1p08V_125C, 125 C.

=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======
Clock  wa_pal2n_buf    wa_pal2nb_buf   wa_pal2nf_buf_1  wa_pal2n_mux2   wa_pal2nf_mux2
-----  --------------  --------------  ---------------  --------------  --------------
MHz    Works  Logic-0  Works  Logic-0  Works  Logic-0   Works  Logic-0  Works  Logic-0
=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======
1      1      0.312    1      0.000    1      0.085     1      0.338    1      0.095
10     1      0.396    1      0.180    1      0.090     1      0.442    1      0.112
25     1      0.435    1      0.318    1      0.095     1      0.480    1      0.124
50     0      0.467    1      0.380    1      0.099     0      0.509    1      0.139
100    0      0.993    1      0.429    1      0.107     0      1.080    0      0.167
200    0      0.999    0      0.477    0      0.123     0      1.080    0      0.423
400    0      1.060    0      0.536    0      0.321     0      1.072    0      0.788
=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======

The screened cells give the following Works and logic-0 level in V at
slow_1p08V_m40C, -40 C.

=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======
Clock  wa_pal2n_buf    wa_pal2nb_buf   wa_pal2nf_buf_1  wa_pal2n_mux2   wa_pal2nf_mux2
-----  --------------  --------------  ---------------  --------------  --------------
MHz    Works  Logic-0  Works  Logic-0  Works  Logic-0   Works  Logic-0  Works  Logic-0
=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======
1      1      0.475    1      0.293    1      0.109     1      0.534    1      0.138
10     0      1.080    1      0.463    1      0.120     0      1.080    1      0.175
25     0      1.080    1      0.491    1      0.131     0      1.080    1      0.198
50     0      1.080    1      0.511    1      0.149     0      1.080    0      0.222
100    0      1.081    1      0.534    0      0.179     0      1.080    0      1.051
200    0      1.081    0      0.562    0      0.324     0      1.081    0      0.753
400    0      1.076    0      0.603    0      0.624     0      1.077    0      0.623
=====  =====  =======  =====  =======  =====  ========  =====  =======  =====  =======

Each cell works with both loads up to the following clock in MHz, and at every
lower clock of the screen.

===============  ===========  ============  =============  ===============  =============  ==============
Corner           Temperature  wa_pal2n_buf  wa_pal2nb_buf  wa_pal2nf_buf_1  wa_pal2n_mux2  wa_pal2nf_mux2
===============  ===========  ============  =============  ===============  =============  ==============
typ_1p20V_25C    25 C         50            200            200              50             100
slow_1p08V_125C  125 C        25            100            100              25             50
slow_1p08V_m40C  -40 C        1             100            50               1              25
===============  ===========  ============  =============  ===============  =============  ==============

The PAL-2NF cells and wa_pal2nb_buf work at a higher clock with the light
load alone than with both loads. Their datasheets give both clocks, and the
drivers' own highest clock.


5. Working region
-----------------

Every drawn cell works at 1 MHz at every corner, so no cell lacks a working
point, and every failure lies on the fast side of the clock range. The
Liberty tables therefore keep their full grid and their limits, as walc
characterise writes them. The PCy max_transition of 205 ns stays, because
every cell works with the slowest edge of the index. The max_capacitance of
each output stays too, because each cell works under both loads up to its
highest clock in Section 4, and 20 fF is the largest load of the index.

The highest clock cannot be written as a Liberty limit that OpenSTA checks.
Liberty bounds a slew only from above, and a minimum_period group on PCy is
read by OpenSTA 3.1 but not checked, because PCy also drives Y and YB through
a combinational_fall arc (test_highest_clock_is_checked_by_static_timing, a
listed miss). The highest clock of each cell and corner is therefore given
in its datasheet, and a design that uses the cell must keep its power clock
at or below it. Where a cell works at a higher clock with the light load
alone, its datasheet gives that clock too.

Each failing row stands on the pending list (signoff/pending) with its
measured values. The findings of the screen are rows R1 to R5, S1 and S2 of
the design review record, Section 8.


6. Scope
--------

The screen runs on the extracted netlists with their wiring capacitance and
no wiring resistance, with one data sequence and no mismatch. Between its
clocks a cell is taken to work up to the highest clock at which it worked.
The clocks of 2 MHz to 5 MHz and between the listed clocks were not run,
and loads between the two were not run.


7. Running the screen
---------------------

The screen runs with every other check under ``make test``. One corner of it
runs while designing with

.. code-block:: sh

   signoff sim signoff/walc.toml screen --corner slow_1p08V_m40C \
       --at freq=1e6,10e6,25e6,50e6,100e6,200e6,400e6

and the tables of Section 4 and of the datasheets are printed from the run
folders with

.. code-block:: sh

   python -m walc.benchdoc screen build/signoff/walc/spec/screen
   python -m walc.benchdoc screen build/signoff/walc/spec/screen wa_pal2n_buf
