wa_pal2n_mux2
=============

wa_pal2n_mux2 is a dual-rail PAL-2N 2:1 multiplexer stage for the IHP SG13G2
process. It is the multiplexer of Section 4 of "Pass-Transistor Adiabatic
Logic Circuits with NMOS Pull-Down Configuration and Feedback Structure"
(Xie and Ruan) with PAL-2N clamps and no feedback, the baseline against
which wa_pal2nf_mux2 is compared. The stage is two kit rows high and eight
WalcSite sites wide.


1. Function
-----------

The F network of NMOS passes PCy to Y when IN1 and S, or IN2 and SB, are
high, and the FB network passes PCy to YB when (IN1B or SB) and (IN2B or S)
are high. Exactly one network conducts for a legal input, so while PCy is
high Y = IN1 S + IN2 SB and YB is its complement, as taken while PCy rose.
The cross-coupled PMOS MP1 and MP2 hold the high output at PCy, and the
clamps MN3 and MN4, gated by the outputs, hold the low output at VSS. Both
outputs follow PCy down and read 0 while it is low.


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
   * - VDD
     - supply
     - 1.2 V, biases the NWell of MP1 and MP2
   * - VSS
     - supply
     - ground, sources of the clamps and body of the NMOS

The twelve devices are listed in the following table. Every device has one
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

Both tables are read from cdl/wa_pal2n_mux2.cdl.


3. Area
-------

The cell measures 3.84 um by 7.56 um (29.0304 um²), from the SIZE statement
of lef/wa_pal2n_mux2.lef. The kit's sg13g2_mux2_1 measures 4.8 um by
3.78 um (18.144 um²), so the stage takes 1.6 times its area and carries both
rails of its signal.


4. Timing model
---------------

The Liberty models the stage as a flip-flop clocked by PCy whose outputs are
gated by the clock.

.. code-block:: text

   ff (IQ, IQN) {
     clocked_on : "PCy";
     next_state : "(IN1 & S) | (IN2 & !S)";
   }
   Y  = IQ & PCy
   YB = IQN & PCy

The arcs are rising_edge and combinational_fall from PCy to Y and YB, and
setup_rising and hold_rising of each input against PCy. A complement pin
swaps with its true pin, so the rise constraints of IN1B are the fall
constraints of IN1. The signoff configuration states the legal inputs as
"(IN1 ^ IN1B) & (IN2 ^ IN2B) & (S ^ SB)" with precharge "!PCy".

The delays are taken in one input state for each path of the networks, with
the pin that does not decide the output high: IN1 & IN2 & S and IN1 & IN2 & !S
for Y, !IN1 & IN2 & S and IN1 & !IN2 & !S for YB. In that state the complement
of the deciding pin is low, so the fewest parallel FB devices are on. A run of
the delay runs of walc characterise in all eight states, on the extracted
netlist at typ_1p20V_25C, found these states within 2.5% of the slowest state
at every slew and load, where the arcs check allows 5%. At slow_1p08V_m40C the
same survey (run D3 of the study of the characterisation cuts) found !IN1 &
IN2 & !S slower than the named states of Y by up to 2.6 %, and on
wa_pal2nf_mux2 (run D4) IN1 & !IN2 & S alone failed to switch 10 fF at a 0.51
ns edge. At that corner Y is therefore taken in all four states that set it
high, and YB, whose named states came within 0.3 % of all four, keeps its two.

The delay runs start with a clock pulse of the other state at
typ_1p20V_25C and slow_1p08V_125C, where a pulse of the same state moved no
table entry by more than 0.24 % (runs D1 and D2). At slow_1p08V_m40C both
histories are kept, because every point at which an output fails to switch
fails only after a pulse of the same state.

The setup and hold of S are searched with IN1 and IN2 unequal in both ways,
and those of IN1 and IN2 with S selecting them and the other data pair
either way, each after an earlier pulse of either state. The tables take the
largest value. The searches at the two slow corners start from the typical
value, led by the condition that set it.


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
     - 0.19635
     - 0.2912
     - 0.39983
   * - cell_rise
     - PCy 8.2 ns
     - 0.21561
     - 0.50607
     - 2.8161
   * - cell_rise
     - PCy 205 ns
     - 0.21407
     - 0.48153
     - 5.6449
   * - cell_fall
     - PCy 0.51 ns
     - 0.13579
     - 0.20597
     - 0.27544
   * - cell_fall
     - PCy 8.2 ns
     - 0.20648
     - 0.43155
     - 1.5535
   * - cell_fall
     - PCy 205 ns
     - 0.2136
     - 0.47802
     - 5.5243

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2n_mux2.spice) and printed by python -m walc.tables.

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
     - 0.44898
     - 0.44898
     - 0.058563
   * - Setup of IN1 fall (ns)
     - 0.54658
     - 0.58563
     - 0.23425
   * - Hold of IN1 rise (ns)
     - -0.33185
     - -0.31233
     - 0.039042
   * - Hold of IN1 fall (ns)
     - -0.42946
     - -0.42946
     - -0.097604
   * - Setup of IN2 rise (ns)
     - 0.72227
     - 0.74179
     - 0.35138
   * - Setup of IN2 fall (ns)
     - 0.54658
     - 0.54658
     - 0.29281
   * - Hold of IN2 rise (ns)
     - -0.60515
     - -0.60515
     - -0.19521
   * - Hold of IN2 fall (ns)
     - -0.3709
     - -0.35138
     - -0.078084
   * - Setup of S rise (ns)
     - 1.0736
     - 1.1517
     - 1.2689
   * - Setup of S fall (ns)
     - 1.1127
     - 1.2103
     - 0.72227
   * - Hold of S rise (ns)
     - -0.39042
     - -0.33185
     - -0.11713
   * - Hold of S fall (ns)
     - -0.33185
     - -0.35138
     - -0.23425
   * - Capacitance of IN1 (fF)
     - 0.92279
     - 0.88677
     - 0.88527
   * - Capacitance of IN1B (fF)
     - 0.90024
     - 0.86387
     - 0.86604
   * - Capacitance of IN2 (fF)
     - 0.94117
     - 0.90227
     - 0.92633
   * - Capacitance of IN2B (fF)
     - 0.82078
     - 0.78463
     - 0.77799
   * - Capacitance of S (fF)
     - 2.8428
     - 2.7838
     - 2.7217
   * - Capacitance of SB (fF)
     - 2.8305
     - 2.7672
     - 2.7077
   * - Capacitance of PCy (fF)
     - 9.954
     - 9.9699
     - 9.5476
   * - cell_leakage_power (pW)
     - 73.283
     - 316.99
     - 4.5235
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
     - 400

From lib/walc_typ_1p20V_25C.lib, lib/walc_slow_1p08V_125C.lib and
lib/walc_slow_1p08V_m40C.lib, made by walc characterise (ngspice on
build/extracted/wa_pal2n_mux2.spice) and printed by python -m walc.tables.

The input pad row lies 25 nm lower than in main a414ae1, so that a router's
Via1 fits on every input pad (design review record, finding X8). On the new
extraction four hold entries of IN2 and IN2B at the two slow corners moved by
1.0 % to 1.6 %, and every other entry by less than 1 % or one search step,
against a characterisation of the old extraction with the same code.

The searches now start from the state that the earlier pulse leaves and from
the values of the last characterisation, and take a coarser largest time step
(design review record, findings T7 to T9). Against the tables of main 360d6b3
this moved the setup of S and SB at 8.2 ns pair and clock edges at
slow_1p08V_125C from 1.1713 ns to 1.1517 ns (1.67 %), and six hold entries at
slow_1p08V_m40C at a 205 ns pair edge and an 8.2 ns clock edge: IN1 rising
and IN1B falling from 231.55 ns to 226.87 ns (2.02 %), S rising and SB
falling from 230.79 ns to 226.36 ns (1.92 %), and S falling and SB rising
from 216.2 ns to 225.6 ns (4.35 %). Every other entry moved by less than 1 %
or one search step (study of the characterisation cuts, Section 7, run C4).


6. Cold corner
--------------

At slow_1p08V_m40C (mos_ss, 1.08 V, -40 C) the NMOS threshold is about
half the supply, and each network passes PCy through two NMOS in series.
walc characterise found the limits below at that corner, and the items of
the logic and arcs checks at that corner stand open on the project's pending
list until the mux bench sets the sizes again.

1. After a clock pulse with fast edges (0.07 ns) that stored the state to
   be held, the cell stores the other state in the next cycle at every swap
   time of the hold search, because the output that should rise is still
   low when the latest swap lets the other output win. walc characterise
   lists 26 such conditions at 22 of the 54 hold points of IN1, IN2 and S,
   at PCy slews of 0.51 ns and 8.2 ns.
   The hold tables of that corner are taken from the conditions that work,
   so the arcs check, which also starts from a fast pulse, finds the cell
   failing 5 % above nine hold entries. No setup condition is listed.
2. At a 0.51 ns clock edge Y does not switch with 10 fF or more and YB with
   5 fF or more, so max_capacitance is 5 fF on Y and 2 fF on YB at that
   corner, and the heavier entries of the 0.51 ns and 1.28 ns rows are
   extended from the two lighter loads.
3. From power-up with PCy low, Y floats at 0.238 V, where the logic check
   allows 0.108 V. No device holds Y low while YB is low, so leakage alone
   sets its level.
4. The delays of Y at that corner take the two added states of Section 4,
   which made 16 entries slower by 1.1 % to 2.7 % than the tables of
   main a414ae1. The hold of IN2 at a 205 ns pair edge and an 8.2 ns clock
   edge reads -10.9 ns, where the search that did not start from the
   typical value gave 236.3 ns. That of S falling reads 225.6 ns, where
   the search from the whole reach gave 229.2 ns at main a414ae1 and
   214.5 ns with the stored states (run C1), and the search from the
   typical value gave 216.2 ns. The outcome of a condition there is not
   monotonic in the swap time, so each search found another change of
   outcome (study of the characterisation cuts, Sections 6 and 7). These
   points stand with the open hold items.

7. Pipeline screen
------------------

The pipeline screen runs the cell between a driver and a receiver of the
library, with the input pairs of the stage before and its own history at its
own clock (the pipeline screen of the WALC cells). It is judged by Works and
the logic-0 level of the WALC architecture, Section 8, under two loads: the
receiver and 1 fF on each output (light), and the receiver and 20 fF (heavy).

wa_pal2n_mux2 gives the following Works and logic-0 level in V in the pipeline
screen. Works is 1 where the cell holds every bit right with both loads, and
the level is the higher of the two loads.

=====  =====  ============  =====  ===============  =====  ===============
Clock  typ_1p20V_25C, 25 C  slow_1p08V_125C, 125 C  slow_1p08V_m40C, -40 C
-----  -------------------  ----------------------  ----------------------
MHz    Works  Logic-0       Works  Logic-0          Works  Logic-0
=====  =====  ============  =====  ===============  =====  ===============
1      1      0.409         1      0.338            1      0.534
10     1      0.492         1      0.442            0      1.080
25     1      0.523         1      0.480            0      1.080
50     1      0.548         0      0.509            0      1.080
100    0      0.573         0      1.080            0      1.080
200    0      1.200         0      1.080            0      1.081
400    0      1.199         0      1.072            0      1.077
=====  =====  ============  =====  ===============  =====  ===============

wa_pal2n_mux2 works up to the following clock in MHz, and at every lower clock
of the screen, with both loads and with the light load alone. The last column
gives the same for the drivers of its inputs.

===============  ===========  ==========  ==========  =======
Corner           Temperature  Both loads  Light load  Drivers
===============  ===========  ==========  ==========  =======
typ_1p20V_25C    25 C         50          100         400
slow_1p08V_125C  125 C        25          50          200
slow_1p08V_m40C  -40 C        1           1           100
===============  ===========  ==========  ==========  =======

From the run folders of the signoff run of issue 18
(build/signoff/walc/spec/screen), printed by python -m walc.benchdoc screen.

The cell works at every corner at 1 MHz. At slow_1p08V_m40C it stores wrong
bits under both loads from 10 MHz, and at the other corners it fails first by
the lag of its held 1 on 20 fF and then by wrong bits. The logic-0 level is
the third state of PAL-2N and has no limit row.
