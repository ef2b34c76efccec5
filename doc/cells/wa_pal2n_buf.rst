wa_pal2n_buf
============

wa_pal2n_buf is a dual-rail PAL-2N buffer stage for the IHP SG13G2 process.
It draws the charge of its outputs from the power clock PCy and returns it to
PCy as the clock falls. The stage is two kit rows high and six WalcSite sites
wide.


1. Function
-----------

The input NMOS MN1 and MN2 connect PCy to Y and YB, and the cross-coupled
PMOS MP1 and MP2 hold the high output at PCy. The clamps MN3 and MN4 are
gated by the outputs (MN3 by YB, MN4 by Y), so the low output is held at VSS
once the other one has risen. While PCy is high, Y carries the value of A and
YB that of AB, as taken while PCy rose. Both outputs follow PCy down and read
0 while it is low. Note that an output whose input has already fallen, as in
a pipeline, is discharged through its PMOS only and stops near the PMOS
threshold (Section 6).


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
     - true rail of the input pair, from the previous stage
   * - AB
     - input
     - complement rail of the input pair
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
     - 0.50
     - 0.13
     - Y
     - YB
     - PCy
     - VDD
   * - MP2
     - sg13_lv_pmos
     - 0.50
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
     - YB
     - VSS
     - VSS
   * - MN4
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - YB
     - Y
     - VSS
     - VSS

Both tables are read from cdl/wa_pal2n_buf.cdl.


3. Area
-------

The area is compared with the kit's smallest buffer in the following table.
The sizes are the SIZE statements of lef/wa_pal2n_buf.lef and of the LEF of
the kit's sg13g2_stdcell library.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Size (um)
     - Area (um²)
     - Kit rows
   * - wa_pal2n_buf
     - 2.88 x 7.56
     - 21.7728
     - 2
   * - sg13g2_buf_1
     - 1.92 x 3.78
     - 7.2576
     - 1

The stage takes three times the area of sg13g2_buf_1, and it carries both
rails of its signal.


4. Timing model
---------------

The Liberty models the stage as a flip-flop clocked by PCy whose outputs are
gated by the clock.

.. code-block:: text

   ff (IQ, IQN) {
     clocked_on : "PCy";
     next_state : "A";
   }
   Y  = IQ & PCy
   YB = IQN & PCy

In a four-phase pipeline the input pair falls while PCy is high, because the
previous stage recovers during the hold of this stage. The cell holds its
outputs through that fall, so the state is taken as PCy rises. A transparent
latch (enable PCy, data_in A) also passed the logic check, but it would pass
the fall of A to Y and give a gate-level simulation of a pipeline the wrong
bits.

The arcs of the model are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Arc
     - Timing type
     - Meaning
   * - PCy to Y, YB
     - rising_edge (cell_rise)
     - the output rises with PCy to the stored value
   * - PCy to Y, YB
     - combinational_fall, positive_unate (cell_fall)
     - the output follows the clock down
   * - A, AB to PCy
     - setup_rising
     - the pair must be settled before PCy rises
   * - A, AB to PCy
     - hold_rising
     - a late swap of the pair is ignored once the outputs have latched


5. Characterised values
-----------------------

The slow cold corner slow_1p08V_m40C (mos_ss, 1.08 V, -40 C) is the setup
corner of the adiabatic cells, because at 1.08 V a stage is limited by the
threshold voltage rather than by the mobility. Its delays are the longest of
the three corners, but its setup and hold entries are not the largest at
every point of the tables.

The delays of Y into 5 fF are given in the following table, in ns, for three
PCy slews (20 % to 80 %). The delays are taken with the input pair held until
PCy is low, and with the load on the switching output and at most 1 fF on the
other. In a pipeline they can differ from the tables by more than 5 % (the
pipeline screen of the WALC cells), as the fall of Y does in Section 6.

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
     - 0.13683
     - 0.23223
     - 0.43891
   * - cell_rise
     - PCy 8.2 ns
     - 0.12087
     - 0.28794
     - 2.4686
   * - cell_rise
     - PCy 205 ns
     - 0.12284
     - 0.28453
     - 3.1711
   * - cell_fall
     - PCy 0.51 ns
     - 0.092914
     - 0.14538
     - 0.20703
   * - cell_fall
     - PCy 8.2 ns
     - 0.12385
     - 0.27527
     - 1.145
   * - cell_fall
     - PCy 205 ns
     - 0.12298
     - 0.28486
     - 3.3875

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2n_buf.spice) and printed by python -m walc.tables.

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
     - 0.8394
     - 0.81988
     - 0.58563
   * - Hold of A (ns)
     - -0.66371
     - -0.62467
     - -0.17569
   * - Capacitance of A (fF)
     - 0.87774
     - 0.85047
     - 0.84396
   * - Capacitance of AB (fF)
     - 0.87305
     - 0.83258
     - 0.83702
   * - Capacitance of PCy (fF)
     - 5.9695
     - 6.0274
     - 5.9787
   * - cell_leakage_power (pW)
     - 43.183
     - 282.86
     - 1.5588
   * - max_capacitance of Y, YB (fF)
     - 20
     - 20
     - 10
   * - Highest clock of the tables (MHz)
     - 400
     - 400
     - 400

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2n_buf.spice) and printed by python -m walc.tables.

The max_capacitance at slow_1p08V_m40C is 10 fF. At that corner the output
did not switch at the fastest clock (0.51 ns slew) with 20 fF on it and
nothing on the other output, and the 20 fF entries of the 0.51 ns rows are
extended from the two lighter loads.


6. One cycle
------------

The figure shows one cycle of the pipeline case, made by python -m walc.plot
on the extracted netlist at typ_1p20V_25C, 25 MHz. PCy rises and falls with
the half-cosine edge of a 25 MHz clock (20 ns, 8.2 ns from 20 % to 80 %) and
is held high until a quarter period after A is low. A rises with the same
edge a quarter period before PCy and falls a quarter period after PCy reaches
its top, AB stays low, and each output carries 5 fF.

.. image:: img/wa_pal2n_buf_cycle.png
   :alt: PCy, A and AB above, Y and YB below, against time in ns

Y rises with PCy and holds while A falls. In this run Y crosses 50 % 0.12 ns
after PCy on the rise and 0.28 ns after it on the fall. The cell_fall table
gives 0.12 ns at this slew and load, as it was measured with the input pair
held until PCy is low, when MN1 also discharges Y. With A low, only MP1
discharges Y, so Y is left at 0.39 V at the end of the run, 10 ns after PCy
has reached 0 V.

7. Pipeline screen
------------------

The pipeline screen runs the cell between a driver and a receiver of the
library, with the input pairs of the stage before and its own history at its
own clock (the pipeline screen of the WALC cells). It is judged by Works and
the logic-0 level of the WALC architecture, Section 8, under two loads: the
receiver and 1 fF on each output (light), and the receiver and 20 fF (heavy).

wa_pal2n_buf gives the following Works and logic-0 level in V in the pipeline
screen. Works is 1 where the cell holds every bit right with both loads, and
the level is the higher of the two loads.

=====  =====  ============  =====  ===============  =====  ===============
Clock  typ_1p20V_25C, 25 C  slow_1p08V_125C, 125 C  slow_1p08V_m40C, -40 C
-----  -------------------  ----------------------  ----------------------
MHz    Works  Logic-0       Works  Logic-0          Works  Logic-0
=====  =====  ============  =====  ===============  =====  ===============
1      1      0.353         1      0.312            1      0.475
10     1      0.428         1      0.396            0      1.080
25     1      0.461         1      0.435            0      1.080
50     1      0.489         0      0.467            0      1.080
100    0      0.520         0      0.993            0      1.081
200    0      0.746         0      0.999            0      1.081
400    0      1.079         0      1.060            0      1.076
=====  =====  ============  =====  ===============  =====  ===============

wa_pal2n_buf works up to the following clock in MHz, and at every lower clock
of the screen, with both loads and with the light load alone. The last column
gives the same for the drivers of its inputs.

===============  ===========  ==========  ==========  =======
Corner           Temperature  Both loads  Light load  Drivers
===============  ===========  ==========  ==========  =======
typ_1p20V_25C    25 C         50          200         400
slow_1p08V_125C  125 C        25          100         400
slow_1p08V_m40C  -40 C        1           10          100
===============  ===========  ==========  ==========  =======

From the run folders of the signoff run of issue 18
(build/signoff/walc/spec/screen), printed by python -m walc.benchdoc screen.

The stage works at every corner at 1 MHz, and only up to the clocks of the
table above. Beyond them it fails in two ways. With 20 fF the
held 1 lags PCy by more than 0.1 vdd (0.350 V at 100 MHz at typ_1p20V_25C).
At slow_1p08V_m40C the stage stores wrong bits, from 10 MHz with 20 fF and
from 25 MHz with the light load, because the output that held the last 1 is
left near the PMOS threshold (0.43 V to 0.52 V at 10 MHz) when the next
evaluation begins (Section 1). The logic-0 level is the third state of
PAL-2N and has no limit row.
