wa_pal2nb_buf
=============

wa_pal2nb_buf is a dual-rail PAL-2NB buffer stage for the IHP SG13G2
process. It draws the charge of its outputs from the power clock PCy and
returns it to PCy as the clock falls. The stage is two kit rows high and
seven WalcSite sites wide.


1. Function
-----------

The input NMOS MN1 and MN2 connect PCy to Y and YB, and the cross-coupled
PMOS MP1 and MP2 hold the high output at PCy. The clamps MN3 and MN4 are
gated by the inputs (MN3 by AB, MN4 by A), so the low output is held at VSS
while the opposite input is high. While PCy is high, Y follows A and YB
follows AB, so a swap of the pair flips the outputs at any time. When the
pair goes idle (both low), as in a pipeline, the outputs keep their values.
Both outputs follow PCy down and read 0 while it is low. Note that an output whose input has already fallen,
as in a pipeline, is discharged through its PMOS only and stops near the
PMOS threshold (Section 6).


2. Pins and devices
-------------------

The pins are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - A
     - input
     - true rail of the input pair, from the previous stage, also the gate of
       the clamp MN4
   * - AB
     - input
     - complement rail of the input pair, also the gate of the clamp MN3
   * - Y
     - output
     - true rail of the output pair
   * - YB
     - output
     - complement rail of the output pair
   * - PCy
     - input
     - power clock, sinusoidal, and the only supply of the outputs
   * - VDD
     - supply
     - 1.2 V, biases the NWell of MP1 and MP2
   * - VSS
     - supply
     - ground, sources of the clamps and body of the NMOS

The devices are listed in the following table. Every device has one finger.

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 10 12 12 12 14

   * - Device
     - Type
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
     - Body
   * - MN1
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - Y
     - A
     - PCy
     - VSS
   * - MN2
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - YB
     - AB
     - PCy
     - VSS
   * - MP1
     - sg13_lv_pmos
     - 0.90
     - 0.13
     - Y
     - YB
     - PCy
     - VDD
   * - MP2
     - sg13_lv_pmos
     - 0.90
     - 0.13
     - YB
     - Y
     - PCy
     - VDD
   * - MN3
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - Y
     - AB
     - VSS
     - VSS
   * - MN4
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - YB
     - A
     - VSS
     - VSS

Both tables are read from cdl/wa_pal2nb_buf.cdl. The PMOS are 0.9 um wide
so that the cell can end a chain on 20 fF. With 0.5 um PMOS its held 1 lay
more than 0.1 vdd below PCy at 200 MHz and typ_1p20V_25C as the output stage
of the PAL-2NF1 chain (the bench report of the WALC cells, Section 4).


3. Area
-------

The area is compared with the kit's smallest buffer in the following table.
The sizes are the SIZE statements of lef/wa_pal2nb_buf.lef and of the LEF of
the kit's sg13g2_stdcell library.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Size (um)
     - Area (um²)
     - Kit rows
   * - wa_pal2nb_buf
     - 3.36 x 7.56
     - 25.4016
     - 2
   * - sg13g2_buf_1
     - 1.92 x 3.78
     - 7.2576
     - 1

The stage takes 3.5 times the area of sg13g2_buf_1, and it carries both rails
of its signal. It is one site wider than wa_pal2n_buf because of the two
Metal2 crossings that take A and AB to the clamps.


4. Timing model
---------------

The Liberty models the stage as a latch that is open while PCy is high and
its pair is valid, with outputs gated by the clock.

.. code-block:: text

   latch (IQ, IQN) {
     enable  : "(PCy & (A | AB))";
     data_in : "A";
   }
   Y  = IQ & PCy
   YB = IQN & PCy

In a four-phase pipeline the input pair falls while PCy is high, because the
previous stage recovers during the hold of this stage. The enable closes as
the pair goes idle, so the latch keeps its state through that fall, as the
cell does. A latch enabled by PCy alone would pass the fall of A to Y and
give a gate-level simulation of a pipeline the wrong bits.

The arcs of the model are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Arc
     - Timing type
     - Meaning
   * - PCy to Y, YB
     - rising_edge (cell_rise)
     - the output rises with PCy to the value of the pair
   * - PCy to Y, YB
     - combinational_fall, positive_unate (cell_fall)
     - the output follows the clock down
   * - A to Y
     - combinational, positive_unate
     - Y follows a swap of the pair while PCy is high
   * - A to YB
     - combinational, negative_unate
     - YB follows a swap of the pair while PCy is high
   * - A, AB to PCy
     - setup_falling
     - a swap must be complete before PCy starts to fall
   * - A, AB to PCy
     - hold_falling
     - the pair may swap from this time on, relative to the fall of PCy,
       without disturbing the state shown as PCy starts to fall

The data arcs are taken with PCy high from the start and the pair swapping
up and back, as the arcs check of signoff drives them. The setup and hold
are judged where PCy starts to fall, at the time at which it falls through
95 % of the supply, interpolated between the simulator's time points. That
is the last point at which the cell shows its state. Each output must end
within 30 % of its rail there, and for the hold the low output must stay
below 50 %. The arcs check does not simulate these constraints, because no
legal input sequence shows a stored state once PCy has fallen. Unit tests
check points of the tables instead: test_constraint_point takes four points
through the characteriser's own runs, and
test_latch_stores_the_right_state_at_the_table_value with
test_latch_misses_the_right_state_short_of_the_table_value take one setup
and one hold point in decks of their own.


5. Characterised values
-----------------------

The slow cold corner slow_1p08V_m40C (mos_ss, 1.08 V, -40 C) is the setup
corner of the adiabatic cells, because at 1.08 V a stage is limited by the
threshold voltage rather than by the mobility. Its delays are the longest of
the three corners, but its setup and hold entries are not the largest at
every point of the tables.

The delays of Y into 5 fF are given in the following table, in ns, for three
PCy slews (20 % to 80 %), and from A for an 8.2 ns edge of the pair while PCy
is high. The delays from PCy are taken with the input pair held until PCy is
low, and those from A with PCy held high, each with the load on the switching
output and at most 1 fF on the other. In a pipeline they can differ from the
tables by more than 5 % (the pipeline screen of the WALC cells).

.. list-table::
   :header-rows: 1
   :widths: 16 15 23 23 23

   * - Arc
     - Related slew
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
   * - cell_rise
     - PCy 0.51 ns
     - 0.073795
     - 0.12347
     - 0.19106
   * - cell_rise
     - PCy 8.2 ns
     - 0.089756
     - 0.19745
     - 0.99179
   * - cell_rise
     - PCy 205 ns
     - 0.090245
     - 0.20139
     - 2.3426
   * - cell_fall
     - PCy 0.51 ns
     - 0.07257
     - 0.12111
     - 0.19308
   * - cell_fall
     - PCy 8.2 ns
     - 0.089439
     - 0.19329
     - 0.99881
   * - cell_fall
     - PCy 205 ns
     - 0.090179
     - 0.20114
     - 2.3137
   * - cell_rise
     - A 8.2 ns
     - 2.8163
     - 3.211
     - 4.0405
   * - cell_fall
     - A 8.2 ns
     - 2.7339
     - 3.0861
     - 3.8801

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2nb_buf.spice) and printed by python -m walc.tables.

The constraints of A at an 8.2 ns edge on both A and PCy (a 25 MHz clock), the
pin capacitances and the leakage are given in the following table. The cell is
its own image under the turn that exchanges A with AB and Y with YB, so a fall
of A has the constraints of a rise. The last row gives the clock frequency of
the fastest PCy slew at which every output table has a row.
The capacitance of PCy is the charge per volt that PCy delivers while it rises
at the 0.51 ns slew with 1 fF on each output, so it holds the charge of the
1 fF load on the output that rises (about 1 fF of the figure).
The rising edge follows a clock pulse of the other state, which the delay
runs keep at every corner, and no longer one of the same state, which moved
the figure by 1.1 % to 5.4 % (study of the characterisation cuts, Section 6).

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Item
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
   * - Setup of A (ns)
     - 9.6433
     - 10.014
     - 10.834
   * - Hold of A (ns)
     - -9.2334
     - -9.4871
     - -10.19
   * - Capacitance of A (fF)
     - 2.5001
     - 2.4273
     - 2.4311
   * - Capacitance of AB (fF)
     - 2.5001
     - 2.4273
     - 2.4311
   * - Capacitance of PCy (fF)
     - 6.4859
     - 6.6002
     - 6.4999
   * - cell_leakage_power (pW)
     - 62.678
     - 463.52
     - 2.5781
   * - max_capacitance of Y, YB (fF)
     - 20
     - 20
     - 20
   * - Highest clock of the tables (MHz)
     - 400
     - 400
     - 400

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2nb_buf.spice) and printed by python -m walc.tables.

The searches now start from the state that the earlier pulse leaves and from
the values of the last characterisation, and take a coarser largest time
step (design review record, findings T7 to T9). Against the tables of main
360d6b3 this moved the holds of A and AB at a 205 ns pair edge and an 8.2 ns
clock edge at slow_1p08V_m40C from -71.817 ns to -72.579 ns (1.06 %), and
every other entry by less than 1 % or one search step (study of the
characterisation cuts, Section 7, run C4).

Until issue 25 the outputs were read at the last time point at or above
95 %, which can lie up to one time step before the crossing. At the old
hold value of a 0.51 ns pair edge and a 0.51 ns clock edge at
typ_1p20V_25C, the deck of test_latch_stores_the_right_state_at_the_table_value
read YB at 0.677 of the supply at the crossing, below the 0.7 that the rule
asks, and at the new value it reads 0.702. Reading at the crossing moved the hold entries of A and AB at
typ_1p20V_25C at 0.51/0.51 ns from -0.6544 ns to -0.64712 ns (1.11 %), at
8.2/0.51 ns from -2.7474 ns to -2.7059 ns (1.51 %) and at 205/8.2 ns from
-55.068 ns to -54.307 ns (1.38 %), and at slow_1p08V_m40C at 8.2/0.51 ns
from -3.7738 ns to -3.7219 ns (1.38 %) and at 205/8.2 ns from -72.579 ns to
-71.31 ns (1.75 %). Every other entry of the three Liberty files moved by
less than 1 % or one search step (compare_liberty.py of the study of the
characterisation cuts, against main 5934a6e).


6. One cycle
------------

The figure shows one cycle of the pipeline case, made by python -m walc.plot
on the extracted netlist at typ_1p20V_25C, 25 MHz. PCy rises and falls with
the half-cosine edge of a 25 MHz clock (20 ns, 8.2 ns from 20 % to 80 %) and
is held high until a quarter period after A is low. A rises with the same
edge a quarter period before PCy and falls a quarter period after PCy reaches
its top, AB stays low, and each output carries 5 fF.

.. image:: img/wa_pal2nb_buf_cycle.png
   :alt: PCy, A and AB above, Y and YB below, against time in ns

Y rises with PCy and holds while A falls. In this run Y crosses 50 % 0.09 ns
after PCy on the rise and 0.05 ns after it on the fall, against 0.09 ns and
0.09 ns in the cell_rise and cell_fall tables. With A low, only MP1
discharges Y, so Y is left at 0.19 V at the end of the run, 10 ns after PCy
has reached 0 V. YB floats once A has turned MN4 off, and it is pulled to
-0.23 V as A and PCy fall.

7. Pipeline screen
------------------

The pipeline screen runs the cell between a driver and a receiver of the
library, with the input pairs of the stage before and its own history at its
own clock (the pipeline screen of the WALC cells). It is judged by Works and
the logic-0 level of the WALC architecture, Section 8, under two loads: the
receiver and 1 fF on each output (light), and the receiver and 20 fF (heavy).

wa_pal2nb_buf gives the following Works and logic-0 level in V in the pipeline
screen. Works is 1 where the cell holds every bit right with both loads, and
the level is the higher of the two loads.

=====  =====  ============  =====  ===============  =====  ===============
Clock  typ_1p20V_25C, 25 C  slow_1p08V_125C, 125 C  slow_1p08V_m40C, -40 C
-----  -------------------  ----------------------  ----------------------
MHz    Works  Logic-0       Works  Logic-0          Works  Logic-0
=====  =====  ============  =====  ===============  =====  ===============
1      1      0.000         1      0.000            1      0.293
10     1      0.030         1      0.180            1      0.463
25     1      0.241         1      0.318            1      0.491
50     1      0.352         1      0.380            1      0.511
100    1      0.421         1      0.429            1      0.534
200    1      0.473         0      0.477            0      0.562
400    0      0.528         0      0.536            0      0.603
=====  =====  ============  =====  ===============  =====  ===============

wa_pal2nb_buf works up to the following clock in MHz, and at every lower clock
of the screen, with both loads and with the light load alone. The last column
gives the same for the drivers of its inputs.

===============  ===========  ==========  ==========  =======
Corner           Temperature  Both loads  Light load  Drivers
===============  ===========  ==========  ==========  =======
typ_1p20V_25C    25 C         200         400         400
slow_1p08V_125C  125 C        100         400         200
slow_1p08V_m40C  -40 C        100         400         100
===============  ===========  ==========  ==========  =======

From the run folders of the signoff run of issue 18
(build/signoff/walc/spec/screen), printed by python -m walc.benchdoc screen.

The stage held the right bit at every point of the screen, also where its
drivers failed, and fails only by the lag of its held 1 on 20 fF (0.182 V at 400 MHz at
typ_1p20V_25C, 0.215 V at 200 MHz at slow_1p08V_m40C). Its logic-0 level
is the residual of an output that is discharged through its PMOS only once
its input has fallen (Section 1), and has no limit row.
