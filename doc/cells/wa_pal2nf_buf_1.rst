wa_pal2nf_buf_1
===============

wa_pal2nf_buf_1 is a dual-rail PAL-2NF buffer stage for the IHP SG13G2
process. It is the PAL-2N stage of wa_pal2n_buf with two feedback NMOS,
which return the charge of the high output to PCy while the clock falls.
The stage is two kit rows high and six WalcSite sites wide.


1. Function
-----------

The input NMOS MN1 and MN2, the cross-coupled PMOS MP1 and MP2 and the
clamps MN3 and MN4 work as in wa_pal2n_buf. While PCy is high, Y carries
the value of A and YB that of AB, as taken while PCy rose. The feedback NMOS
MN5 (PCy to Y, gate Z) and MN6 (PCy to YB, gate ZB) take their gates from
the outputs of the next stage, which must be a buffer of Y on the next
clock phase. That stage holds while this one recovers, so the high output
follows PCy down through MN5 or MN6 to 0 V instead of stopping near the PMOS
threshold, as it does in wa_pal2n_buf. Z and ZB are low while PCy rises.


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
   * - Z
     - input
     - feedback, the true output of the next stage, low while PCy rises
   * - ZB
     - input
     - feedback, the complement output of the next stage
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

The devices are listed in the following table. Every device has one
finger and L = 0.13 um. The NMOS are 0.60 um wide and the PMOS 0.90 um.

.. list-table::
   :header-rows: 1
   :widths: 14 18 17 17 17 17

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - Body
   * - MN1, MN2
     - sg13_lv_nmos
     - Y, YB
     - A, AB
     - PCy
     - VSS
   * - MP1, MP2
     - sg13_lv_pmos
     - Y, YB
     - YB, Y
     - PCy
     - VDD
   * - MN3, MN4
     - sg13_lv_nmos
     - Y, YB
     - YB, Y
     - VSS
     - VSS
   * - MN5, MN6
     - sg13_lv_nmos
     - Y, YB
     - Z, ZB
     - PCy
     - VSS

Both tables are read from cdl/wa_pal2nf_buf_1.cdl. The feedback NMOS share
the diffusion of MN1 and MN2 and therefore its 0.60 um finger, because a
narrower finger would step the diffusion beside the shared PCy contact,
closer to the feedback gate than the kit allows (the cell template,
Section 3). The widths are the largest that six sites draw in one finger.
They were set by the chain bench, where the stage drives 20 fF as the fifth
stage of the PAL-2NF2 chain and, with 0.5 um devices, did not hold its 1
within 0.1 vdd of PCy at 100 MHz and mos_ss, 125 C (the bench report of the
WALC cells, Section 4).


3. Area
-------

The cell measures 2.88 um by 7.56 um (21.7728 um²), the size of
wa_pal2n_buf, from the SIZE statement of lef/wa_pal2nf_buf_1.lef. The kit's
sg13g2_buf_1 measures 1.92 um by 3.78 um (7.2576 um²).


4. Timing model
---------------

The Liberty models the stage as a flip-flop clocked by PCy whose outputs are
gated by the clock, as wa_pal2n_buf (next_state "A", Y = IQ & PCy,
YB = IQN & PCy). Z and ZB are inputs with a capacitance and no arc. In a
pipeline they are low while PCy rises and follow Y while PCy falls, so the
signoff configuration holds them low (legal = "(A ^ AB) & !Z & !ZB"). Driven
high while Y holds 0, the feedback NMOS would fight the clamp and leave Y
near 0.2 V, which a pipeline never does. The feedback itself is judged by
the chain bench.

The arcs are rising_edge and combinational_fall from PCy to Y and YB, and
setup_rising and hold_rising of A and AB against PCy. The cell is its own
image under the turn that exchanges A with AB, Y with YB and Z with ZB, so
the arcs of YB and AB are those of Y and A, and a fall of A has the
constraints of a rise.


5. Characterised values
-----------------------

The delays of Y into 5 fF are given in the following table, in ns, for three
PCy slews (20 % to 80 %). The delays are taken with the input pair held until
PCy is low, and with the load on the switching output and at most 1 fF on the
other. In a pipeline they can differ from the tables by more than 5 % (the
pipeline screen of the WALC cells). The setup and hold entries that follow are
those of an 8.2 ns edge on both A and PCy (a 25 MHz clock).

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
     - 0.12459
     - 0.20592
     - 0.37829
   * - cell_rise
     - PCy 8.2 ns
     - 0.097548
     - 0.24122
     - 2.2726
   * - cell_rise
     - PCy 205 ns
     - 0.097104
     - 0.21625
     - 2.4344
   * - cell_fall
     - PCy 0.51 ns
     - 0.073973
     - 0.12022
     - 0.1869
   * - cell_fall
     - PCy 8.2 ns
     - 0.095753
     - 0.20462
     - 0.98012
   * - cell_fall
     - PCy 205 ns
     - 0.096994
     - 0.21558
     - 2.3934

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2nf_buf_1.spice) and printed by python -m walc.tables.

The constraints, the pin capacitances and the leakage are given in the
following table. The last row gives the clock frequency of the fastest PCy
slew at which every output table has a row.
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
     - 0.97604
     - 0.99556
     - 0.81988
   * - Hold of A (ns)
     - -0.80036
     - -0.80036
     - -0.35138
   * - Capacitance of A (fF)
     - 0.97155
     - 0.93869
     - 0.93114
   * - Capacitance of AB (fF)
     - 0.96641
     - 0.91887
     - 0.92375
   * - Capacitance of Z (fF)
     - 1.0246
     - 0.99189
     - 0.98276
   * - Capacitance of ZB (fF)
     - 1.03
     - 0.98668
     - 0.98955
   * - Capacitance of PCy (fF)
     - 8.5934
     - 8.7131
     - 8.634
   * - cell_leakage_power (pW)
     - 70.704
     - 529.12
     - 2.4337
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
build/extracted/wa_pal2nf_buf_1.spice) and printed by python -m walc.tables.

6. Pipeline screen
------------------

The pipeline screen runs the cell between a driver and a receiver of the
library, with the input pairs of the stage before and its own history at its
own clock (the pipeline screen of the WALC cells). It is judged by Works and
the logic-0 level of the WALC architecture, Section 8, under two loads: the
receiver and 1 fF on each output (light), and the receiver and 20 fF (heavy).

wa_pal2nf_buf_1 gives the following Works and logic-0 level in V in the
pipeline screen. Works is 1 where the cell holds every bit right with both
loads, and the level is the higher of the two loads.

=====  =====  ============  =====  ===============  =====  ===============
Clock  typ_1p20V_25C, 25 C  slow_1p08V_125C, 125 C  slow_1p08V_m40C, -40 C
-----  -------------------  ----------------------  ----------------------
MHz    Works  Logic-0       Works  Logic-0          Works  Logic-0
=====  =====  ============  =====  ===============  =====  ===============
1      1      0.098         1      0.085            1      0.109
10     1      0.105         1      0.090            1      0.120
25     1      0.109         1      0.095            1      0.131
50     1      0.112         1      0.099            1      0.149
100    1      0.116         1      0.107            0      0.179
200    1      0.123         0      0.123            0      0.324
400    0      0.140         0      0.321            0      0.624
=====  =====  ============  =====  ===============  =====  ===============

wa_pal2nf_buf_1 works up to the following clock in MHz, and at every lower
clock of the screen, with both loads and with the light load alone. The last
column gives the same for the drivers of its inputs.

===============  ===========  ==========  ==========  =======
Corner           Temperature  Both loads  Light load  Drivers
===============  ===========  ==========  ==========  =======
typ_1p20V_25C    25 C         200         400         400
slow_1p08V_125C  125 C        100         200         400
slow_1p08V_m40C  -40 C        50          100         200
===============  ===========  ==========  ==========  =======

From the run folders of the signoff run of issue 18
(build/signoff/walc/spec/screen), printed by python -m walc.benchdoc screen.

The stage fails beyond the clocks of the table above by the lag of its held
1 on 20 fF (0.184 V at 100 MHz at slow_1p08V_m40C), and at the fastest
clocks also under the light load. Its logic-0 level is set by the light
load, under which the output that holds 0 rises while PCy rises, before the
other output wins. With 20 fF it stays lower. The logic-0 rows stand open
where the level is above 0.12 V.
