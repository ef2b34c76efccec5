wa_pal2nf_mux2
==============

wa_pal2nf_mux2 is a dual-rail PAL-2NF 2:1 multiplexer stage for the IHP
SG13G2 process. It is the multiplexer of Figure 4(a) of "Pass-Transistor
Adiabatic Logic Circuits with NMOS Pull-Down Configuration and Feedback
Structure" (Xie and Ruan): the networks of wa_pal2n_mux2 with two feedback
NMOS and its own PAL-2NB feedback stage on the next clock phase PCz, as in
the basic structure of Figure 3 of that paper. The stage is two kit rows
high and 17 WalcSite sites wide.


1. Function
-----------

The F and FB networks, the cross-coupled PMOS and the clamps work as in
wa_pal2n_mux2, so while PCy is high Y = IN1 S + IN2 SB and YB is its
complement, as taken while PCy rose. The feedback stage is a PAL-2NB buffer
of Y and YB clocked by PCz, a quarter period after PCy. Its outputs Z and
ZB are internal and drive only the feedback NMOS MN5 (PCy to Y, gate Z) and
MN6 (PCy to YB, gate ZB). While PCy falls, PCz is high and Z equals Y, so
the high output follows PCy down to 0 V through MN5 or MN6 instead of
stopping near the PMOS threshold.


2. Pins and devices
-------------------

The pins are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - IN1
     - input
     - true rail of the first data pair
   * - IN1B
     - input
     - complement rail of the first data pair
   * - IN2
     - input
     - true rail of the second data pair
   * - IN2B
     - input
     - complement rail of the second data pair
   * - S
     - input
     - true rail of the select pair, which selects IN1 when high
   * - SB
     - input
     - complement rail of the select pair
   * - Y
     - output
     - true rail of the output pair, IN1 S + IN2 SB
   * - YB
     - output
     - complement rail of the output pair, (IN1B + SB)(IN2B + S)
   * - PCy
     - input
     - power clock, sinusoidal, and the only supply of the outputs
   * - PCz
     - input
     - power clock of the feedback stage, the phase after PCy
   * - VDD
     - supply
     - 1.2 V, biases the NWell of the PMOS
   * - VSS
     - supply
     - ground, sources of the clamps and body of the NMOS

The twenty devices are listed in the following table. Every device has one
finger and L = 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 56

   * - Device
     - Type
     - W (um)
     - Place
   * - MNF1, MNF2
     - sg13_lv_nmos
     - 0.50
     - F network, IN1 then S in series from PCy to Y
   * - MNF3, MNF4
     - sg13_lv_nmos
     - 0.50
     - F network, IN2 then SB in series from PCy to Y
   * - MNB1, MNB2
     - sg13_lv_nmos
     - 0.50
     - FB network, IN1B and SB in parallel from PCy to node c
   * - MNB3, MNB4
     - sg13_lv_nmos
     - 0.50
     - FB network, IN2B and S in parallel from node c to YB
   * - MP1, MP2
     - sg13_lv_pmos
     - 0.50
     - cross-coupled, PCy to Y (gate YB) and PCy to YB (gate Y), body VDD
   * - MN3, MN4
     - sg13_lv_nmos
     - 0.50
     - clamps, Y to VSS (gate YB) and YB to VSS (gate Y)
   * - MN5, MN6
     - sg13_lv_nmos
     - 0.30
     - feedback, PCy to Y (gate Z) and PCy to YB (gate ZB)
   * - MNZ1, MNZ2
     - sg13_lv_nmos
     - 0.30
     - feedback stage inputs, PCz to Z (gate Y) and PCz to ZB (gate YB)
   * - MPZ1, MPZ2
     - sg13_lv_pmos
     - 0.30
     - feedback stage, cross-coupled, PCz to Z (gate ZB) and to ZB (gate Z)
   * - MNZ3, MNZ4
     - sg13_lv_nmos
     - 0.30
     - feedback stage clamps, Z to VSS (gate YB) and ZB to VSS (gate Y)

Both tables are read from cdl/wa_pal2nf_mux2.cdl. The feedback NMOS and the
feedback stage carry only the residual charge of their nodes and are drawn
at 0.30 um, the least width that holds a contact in this generator.


3. Area
-------

The cell measures 8.16 um by 7.56 um (61.6896 um²), from the SIZE statement
of lef/wa_pal2nf_mux2.lef, 3.4 times the 18.144 um² of the kit's
sg13g2_mux2_1. The feedback stage stands left of the multiplexer on its
own PCz track, and the width is set by the diffusion space between MN6 and
the upper clamp's VSS contact (the cell template, Section 6).


4. Timing model
---------------

The Liberty models the stage as wa_pal2n_mux2 (next_state
"(IN1 & S) | (IN2 & !S)", Y = IQ & PCy, YB = IQN & PCy) with PCz as an
input that has a capacitance and no arc. The signoff configuration holds
PCz low in its legal states,
"(IN1 ^ IN1B) & (IN2 ^ IN2B) & (S ^ SB) & !PCz", as it holds Z and ZB of
wa_pal2nf_buf_1 low. Raised while PCy is high and the output holds 0, the
feedback stage would drive the feedback NMOS against the clamp, which a
four-phase pipeline never does. With PCz low the stage is characterised as
the PAL-2N multiplexer it contains, and the feedback is judged by the mux
bench. The arcs, the legal inputs and the delay states are those of
wa_pal2n_mux2.


5. Characterised values
-----------------------

The delays of Y into 5 fF are given in the following table, in ns, for three
PCy slews (20 % to 80 %). The delays are taken with the input pairs held until
PCy is low, and with the load on the switching output and at most 1 fF on the
other. In a pipeline they can differ from the tables by more than 5 % (the
pipeline screen of the WALC cells). The setup and hold entries that follow are
those of an 8.2 ns edge on both the input and PCy (a 25 MHz clock).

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
     - 0.20857
     - 0.29701
     - 0.38921
   * - cell_rise
     - PCy 8.2 ns
     - 0.2774
     - 0.66749
     - 2.7841
   * - cell_rise
     - PCy 205 ns
     - 0.26924
     - 0.60395
     - 7.1372
   * - cell_fall
     - PCy 0.51 ns
     - 0.15577
     - 0.23001
     - 0.2961
   * - cell_fall
     - PCy 8.2 ns
     - 0.25659
     - 0.5218
     - 1.6758
   * - cell_fall
     - PCy 205 ns
     - 0.26852
     - 0.59862
     - 6.5972

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2nf_mux2.spice) and printed by python -m walc.tables.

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
   * - Setup of IN1 rise (ns)
     - 0.33185
     - 0.29281
     - -0.15617
   * - Setup of IN1 fall (ns)
     - 0.74179
     - 0.81988
     - 0.60515
   * - Hold of IN1 rise (ns)
     - -0.19521
     - -0.11713
     - 0.17569
   * - Hold of IN1 fall (ns)
     - -0.58563
     - -0.64419
     - -0.48802
   * - Setup of IN2 rise (ns)
     - 0.50754
     - 0.50754
     - 0
   * - Setup of IN2 fall (ns)
     - 0.76131
     - 0.85892
     - 0.74179
   * - Hold of IN2 rise (ns)
     - -0.35138
     - -0.29281
     - 0.019521
   * - Hold of IN2 fall (ns)
     - -0.60515
     - -0.66371
     - -0.62467
   * - Setup of S rise (ns)
     - 1.1517
     - 1.3274
     - 1.6202
   * - Setup of S fall (ns)
     - 0.78084
     - 0.85892
     - 0.64419
   * - Hold of S rise (ns)
     - -0.21473
     - -0.13665
     - 0.13665
   * - Hold of S fall (ns)
     - -0.54658
     - -0.58563
     - -0.3709
   * - Capacitance of IN1 (fF)
     - 0.9229
     - 0.88615
     - 0.88554
   * - Capacitance of IN1B (fF)
     - 0.90025
     - 0.86389
     - 0.86611
   * - Capacitance of IN2 (fF)
     - 0.94057
     - 0.9003
     - 0.9271
   * - Capacitance of IN2B (fF)
     - 0.82366
     - 0.78839
     - 0.78232
   * - Capacitance of S (fF)
     - 2.9142
     - 2.8577
     - 2.7861
   * - Capacitance of SB (fF)
     - 2.8726
     - 2.8125
     - 2.745
   * - Capacitance of PCz (fF)
     - 3.7112
     - 3.0282
     - 2.7941
   * - Capacitance of PCy (fF)
     - 14.458
     - 14.478
     - 13.636
   * - cell_leakage_power (pW)
     - 82.986
     - 456.67
     - 5.0077
   * - max_capacitance of Y (fF)
     - 20
     - 20
     - 5
   * - max_capacitance of YB (fF)
     - 20
     - 20
     - 2
   * - Highest clock of the tables (MHz)
     - 400
     - 400
     - 160

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2nf_mux2.spice) and printed by python -m walc.tables.

The input pad row lies 25 nm lower than in main a414ae1, so that a router's
Via1 fits on every input pad (design review record, finding X8). On the new
extraction no entry moved by more than 1 % or one search step against a
characterisation of the old extraction with the same code.

The searches now start from the state that the earlier pulse leaves and from
the values of the last characterisation, and take a coarser largest time step
(design review record, findings T7 to T9). Against the tables of main 360d6b3
this moved twelve hold entries at slow_1p08V_m40C: those of IN1, IN2 and S
rising and of IN1B, IN2B and SB falling at a 0.51 ns pair edge and a 205 ns
clock edge from 22.505 ns to 22.26 ns (1.09 %), IN2 rising and IN2B falling
at 8.2 ns and 205 ns from 23.093 ns to 22.839 ns (1.10 %), S falling and SB
rising at 8.2 ns and 205 ns from 18.018 ns to 17.764 ns (1.41 %), and at 0.51
ns and 8.2 ns from 0.24882 ns to 0.23845 ns (4.17 %). Every other entry moved
by less than 1 % or one search step (study of the characterisation cuts,
Section 7, run C4).


6. Cold corner
--------------

At slow_1p08V_m40C (mos_ss, 1.08 V, -40 C) the NMOS threshold is about
half the supply, and each network passes PCy through two NMOS in series.
walc characterise found the limits below at that corner, and the items of
the logic and arcs checks at that corner stand open on the project's pending
list until the mux bench sets the sizes again.

1. As in wa_pal2n_mux2, after a clock pulse with fast edges (0.07 ns)
   that stored the state to be held, the cell stores the other state in
   the next cycle at every swap time of the hold search. walc characterise
   lists 36 such conditions at 24 of the 54 hold points of IN1, IN2 and S,
   at PCy slews of 0.51 ns and 8.2 ns. The hold tables of that corner are
   taken from the conditions that work, so the arcs check, which also
   starts from a fast pulse, finds the cell failing 5 % above eight hold
   entries. No setup condition is listed.
2. At a 0.51 ns clock edge YB does not rise after a pulse of the same
   state. In the characteriser's delay runs of that row it peaks at 0.29 V
   to 0.33 V with every load in one side state or both, so that row is left
   out of the four YB tables of that corner. Static timing extrapolates
   below the 1.28 ns row, and the highest clock of the tables is 160 MHz
   there (Section 5). At 1.28 ns YB does not switch with 5 fF or more, so
   max_capacitance of YB is 2 fF at that corner. The feedback stage is
   idle under the model (PCz low), so the cell behaves here as
   wa_pal2n_mux2 with the extra load of the feedback devices on Y and YB.
3. From power-up with PCy low, Y floats at 0.238 V, where the logic check
   allows 0.108 V. No device holds Y low while YB is low, so leakage alone
   sets its level.
4. The delays of Y at that corner take the two states added in
   wa_pal2n_mux2 (its Section 4). With IN1 & !IN2 & S, Y does not switch
   10 fF at a 0.51 ns edge after a pulse of the same state, so
   max_capacitance of Y is 5 fF there, where main a414ae1 gave 10 fF, and
   11 delay and slew entries of Y are slower by 1.1 % to 7.1 % (study of
   the characterisation cuts, Section 6).

7. Pipeline screen
------------------

The pipeline screen runs the cell between a driver and a receiver of the
library, with the input pairs of the stage before and its own history at its
own clock (the pipeline screen of the WALC cells). It is judged by Works and
the logic-0 level of the WALC architecture, Section 8, under two loads: the
receiver and 1 fF on each output (light), and the receiver and 20 fF (heavy).

wa_pal2nf_mux2 gives the following Works and logic-0 level in V in the pipeline
screen. Works is 1 where the cell holds every bit right with both loads, and
the level is the higher of the two loads.

=====  =====  ============  =====  ===============  =====  ===============
Clock  typ_1p20V_25C, 25 C  slow_1p08V_125C, 125 C  slow_1p08V_m40C, -40 C
-----  -------------------  ----------------------  ----------------------
MHz    Works  Logic-0       Works  Logic-0          Works  Logic-0
=====  =====  ============  =====  ===============  =====  ===============
1      1      0.114         1      0.095            1      0.138
10     1      0.129         1      0.112            1      0.175
25     1      0.137         1      0.124            1      0.198
50     1      0.146         1      0.139            0      0.222
100    1      0.160         0      0.167            0      1.051
200    0      0.188         0      0.423            0      0.753
400    0      0.468         0      0.788            0      0.623
=====  =====  ============  =====  ===============  =====  ===============

wa_pal2nf_mux2 works up to the following clock in MHz, and at every lower clock
of the screen, with both loads and with the light load alone. The last column
gives the same for the drivers of its inputs.

===============  ===========  ==========  ==========  =======
Corner           Temperature  Both loads  Light load  Drivers
===============  ===========  ==========  ==========  =======
typ_1p20V_25C    25 C         100         200         400
slow_1p08V_125C  125 C        50          100         200
slow_1p08V_m40C  -40 C        25          25          100
===============  ===========  ==========  ==========  =======

From the run folders of the signoff run of issue 18
(build/signoff/walc/spec/screen), printed by python -m walc.benchdoc screen.

The cell fails beyond the clocks of the table above by the lag of its held 1,
first on 20 fF, and at slow_1p08V_m40C under both loads from 50 MHz. Its
logic-0 level is above 0.12 V under the light load from 10 MHz at
typ_1p20V_25C and at every clock at slow_1p08V_m40C, so the logic-0 rows
stand open.
