Bench report of the WALC cells
==============================

The chain bench repeats the shift-register experiment of "Pass-Transistor
Adiabatic Logic Circuits with NMOS Pull-Down Configuration and Feedback
Structure" (Xie and Ruan), Section 3, on the netlists that ``signoff
extract`` writes from the drawn cells. Three five-stage chains of WALC
buffers run beside a chain of five sg13g2_buf_1 at the same data rate, one
bit per clock cycle, and every figure is taken from the extracted netlists
at the typical corner and at mos_ss at -40 C and 125 C.


1. Chain bench
--------------

The bench instantiates the three forms of the paper and the CMOS reference
in one deck, benches/chain.sp, which ``walc benches`` writes from
walc/chain.py. The forms are listed in the following table. Stage k runs on
power clock phase (k - 1) mod 4, and its clock is vdd/2 (1 - cos(2 pi f t -
(k - 1) pi/2)) from 0 V to the corner's vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Form
     - Stages
     - Feedback
   * - PAL-2N
     - five wa_pal2n_buf
     - none
   * - PAL-2NF1
     - wa_pal2n_buf, three wa_pal2nf_buf_1, wa_pal2nb_buf
     - stages 2 to 4 take Z and ZB from the next stage
   * - PAL-2NF2
     - wa_pal2n_buf, four wa_pal2nf_buf_1, and a sixth wa_pal2nb_buf
     - stages 2 to 5 take Z and ZB from the next stage, and the sixth stage
       drives only the feedback of stage 5
   * - CMOS
     - five sg13g2_buf_1
     - none

Each output of the fifth stage carries 20 fF, and so does the output of the
last sg13g2_buf_1. The first stage of each adiabatic form takes a
rectangular 0101 pair from two voltage sources whose edges last 1% of the
period and are centred on the minimum of PC0, so the pair moves only while
the first stage idles. The CMOS chain takes the same bit stream with 50 ps
edges. Every stage has its own clock source and its own VDD source, and
every buffer of the CMOS chain its own VDD source, so that energy is known
source by source. The well bias VDD is the corner's vdd.

Every run lasts 13 clock periods with reltol = 1e-4, a largest step of
T/1000, gear integration and one thread. The figures are taken over the 8
cycles after the first 4. The bench runs at 10, 25, 50, 100, 200 and
400 MHz at typ_1p20V_25C (mos_tt, 1.20 V, 25 C) and at slow_1p08V_125C
(mos_ss, 1.08 V) at -40 C and 125 C, which is 18 runs under ``signoff
run``. The post script ``python -m walc.post chain`` reads the raw file and
the log of each run and prints the figures.


2. Figures
----------

The figures of each run are defined in the following table. A stage's cycle
starts at the minimum of its clock, and its hold window is the quarter
period centred on the clock peak. The bit that a stage must hold is read
from the input pair of the first stage.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - Energy per cycle and stage
     - the integral of v(t) i(t) of every source of the chain (clocks, VDD
       sources and the input drivers), per cycle, divided by five stages.
       The sixth stage of PAL-2NF2 is counted in the energy and not in the
       divisor.
   * - Drawn and returned energy
     - the integrals of the positive and of the negative part of the power
       of one source, per cycle
   * - Returned share
     - returned over drawn energy of all clocks of a chain
   * - Logic-0 level
     - the highest voltage of the output that holds 0, from the clock
       minimum that starts the cycle to the end of the hold window, worst
       of 8 cycles
   * - Hold-window level
     - the same over the hold window alone
   * - Idle residual
     - the higher output at the clock minimum, worst of 8 cycles
   * - Droop
     - the most by which the held 1 lies below the instantaneous clock over
       the hold window
   * - Works
     - 1 where, in every cycle and every stage of the chain, the droop
       stays within 0.1 vdd and the hold-window level below 0.1 vdd
   * - Energy ratio
     - energy per cycle and stage of a form over that of the CMOS chain

Energy is measured twice. The deck integrates the positive and the negative
power of each source with ``.meas tran ... integ`` on B-sources, and the
post script integrates the voltage and current of the same source from the
raw file with numpy. ngspice's integ applies Simpson's rules wherever two or
three time steps in a row are equal, and the trapezoid rule elsewhere. On
the current spikes of the CMOS chain this differs from the trapezoid rule
alone by up to 0.9% in drawn energy, so the numpy path applies the same
composite rule. The agreement row then compares the bookkeeping of the two
paths (signs, sources and scale). Each drawn or returned energy, and each
chain's dissipation, is compared against itself, or against 1e-4 of the
energy that all sources of the bench move where it is smaller. The
difference between the trapezoid rule and the composite rule on the
dissipation of each chain is printed as energy_quadrature_pct, an estimate
of the integration error. The energy window runs from the peak of PC0 in
cycle 4 over eight cycles, so that no input edge lies on its ends. With
gear integration the capacitor currents of the CMOS edges do not ring,
which under the trapezoidal method had split their power into false drawn
and returned parts.


3. Results
----------

The figures of this section come from the signoff run of issue 12 (``signoff
run signoff/walc.toml``, whose 18 runs of the chain bench are in
build/signoff/walc/spec/chain) and were printed by ``python -m walc.benchdoc``.
The runs at -40 C are runs of the slow_1p08V_125C corner with its temperature
set to -40 C, which are the conditions of slow_1p08V_m40C, and the tables name
them by that corner.

PAL-2NF2 works up to 200 MHz at typ_1p20V_25C, 100 MHz at mos_ss and 125 C
and 50 MHz at mos_ss and -40 C, and its fifth stage stays at or below
0.060 V wherever it works. PAL-2NF1 works up to the same clocks or higher,
but its fifth stage keeps 0.17 V to 0.60 V at the clock minimum everywhere
except at 10 MHz and typ_1p20V_25C (Section 5). Five wa_pal2n_buf work up
to 50 MHz at typ_1p20V_25C and 25 MHz at 125 C, with a logic-0 level of
0.41 V to 0.50 V, and fail at -40 C at every clock, because the old rail
keeps about half a volt at each clock minimum and stage 5, then stages 2
to 5, store the old state. At 10 MHz and typ_1p20V_25C, with the 0101
input, the PAL-2NF2 chain takes 0.032 of the energy per cycle and stage of
the CMOS chain, and 0.093 at 100 MHz, against the specification's limits of
0.05 and 0.25.

The fifth stage of each chain gives the following levels in V at typ_1p20V_25C,
25 C. Works is 1 where every stage of the chain works.

=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====
Clock  PAL-2N                        PAL-2NF1                      PAL-2NF2
-----  ----------------------------  ----------------------------  ----------------------------
MHz    Works  Logic-0  Hold   Idle   Works  Logic-0  Hold   Idle   Works  Logic-0  Hold   Idle
=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====
10     1      0.442    0.000  0.428  1      0.022    0.000  0.022  1      0.044    0.000  0.000
25     1      0.474    0.000  0.458  1      0.228    0.000  0.228  1      0.041    0.000  0.000
50     1      0.501    0.001  0.483  1      0.343    0.000  0.343  1      0.040    0.001  0.001
100    0      0.530    0.241  0.514  1      0.417    0.000  0.417  1      0.041    0.002  0.003
200    0      0.778    0.778  0.551  1      0.472    0.001  0.472  1      0.051    0.007  0.014
400    0      1.087    1.087  0.616  0      0.526    0.003  0.526  0      0.116    0.089  0.082
=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====

The chains take the following energy at typ_1p20V_25C, 25 C. The ratio is taken
to the CMOS chain, and the returned share is that of all clocks of a chain.

=====  ======  ========  ========  =====  ======  ========  ========  ======  ========  ========
Clock  Energy per cycle and stage, fJ     Ratio to CMOS               Returned share, %
-----  ---------------------------------  --------------------------  --------------------------
MHz    PAL-2N  PAL-2NF1  PAL-2NF2  CMOS   PAL-2N  PAL-2NF1  PAL-2NF2  PAL-2N  PAL-2NF1  PAL-2NF2
=====  ======  ========  ========  =====  ======  ========  ========  ======  ========  ========
10     1.27    0.61      0.33      10.33  0.123   0.059     0.032     83.1    93.1      96.7
25     1.53    0.76      0.44      10.30  0.149   0.074     0.043     79.9    91.5      95.7
50     1.92    0.95      0.61      10.29  0.186   0.092     0.060     75.7    89.4      94.0
100    2.70    1.26      0.96      10.31  0.262   0.122     0.093     68.1    86.2      90.8
200    3.77    1.80      1.61      10.29  0.366   0.175     0.157     55.8    80.9      85.0
400    3.45    2.72      2.88      10.28  0.335   0.265     0.280     58.2    72.7      74.8
=====  ======  ========  ========  =====  ======  ========  ========  ======  ========  ========

The fifth stage of each chain gives the following levels in V at
slow_1p08V_125C, 125 C. Works is 1 where every stage of the chain works.

=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====
Clock  PAL-2N                        PAL-2NF1                      PAL-2NF2
-----  ----------------------------  ----------------------------  ----------------------------
MHz    Works  Logic-0  Hold   Idle   Works  Logic-0  Hold   Idle   Works  Logic-0  Hold   Idle
=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====
10     1      0.407    0.000  0.398  1      0.169    0.000  0.169  1      0.036    0.000  0.000
25     1      0.446    0.000  0.434  1      0.311    0.000  0.311  1      0.035    0.001  0.001
50     0      0.476    0.265  0.465  1      0.377    0.000  0.377  1      0.037    0.001  0.003
100    0      1.018    1.018  0.500  1      0.428    0.001  0.428  1      0.045    0.004  0.012
200    0      1.008    1.008  0.553  0      0.475    0.002  0.475  0      0.097    0.071  0.065
400    0      1.028    1.028  0.612  0      0.532    0.004  0.532  0      0.347    0.347  0.284
=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====

The chains take the following energy at slow_1p08V_125C, 125 C. The ratio is
taken to the CMOS chain, and the returned share is that of all clocks of a
chain.

=====  ======  ========  ========  ====  ======  ========  ========  ======  ========  ========
Clock  Energy per cycle and stage, fJ    Ratio to CMOS               Returned share, %
-----  --------------------------------  --------------------------  --------------------------
MHz    PAL-2N  PAL-2NF1  PAL-2NF2  CMOS  PAL-2N  PAL-2NF1  PAL-2NF2  PAL-2N  PAL-2NF1  PAL-2NF2
=====  ======  ========  ========  ====  ======  ========  ========  ======  ========  ========
10     1.10    0.60      0.35      8.37  0.131   0.072     0.042     82.2    92.0      96.1
25     1.51    0.77      0.49      8.34  0.181   0.093     0.059     76.4    89.6      94.3
50     2.18    1.01      0.74      8.34  0.261   0.121     0.089     68.4    86.5      91.3
100    2.79    1.41      1.23      8.31  0.336   0.169     0.148     60.8    81.6      86.0
200    2.71    2.08      2.17      8.31  0.325   0.250     0.261     59.9    74.2      76.6
400    2.25    3.22      4.02      8.31  0.271   0.387     0.484     62.3    63.2      57.0
=====  ======  ========  ========  ====  ======  ========  ========  ======  ========  ========

The fifth stage of each chain gives the following levels in V at
slow_1p08V_m40C, -40 C. Works is 1 where every stage of the chain works.

=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====
Clock  PAL-2N                        PAL-2NF1                      PAL-2NF2
-----  ----------------------------  ----------------------------  ----------------------------
MHz    Works  Logic-0  Hold   Idle   Works  Logic-0  Hold   Idle   Works  Logic-0  Hold   Idle
=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====
10     0      1.080    1.080  0.527  1      0.463    0.000  0.463  1      0.039    0.000  0.001
25     0      1.080    1.080  0.550  1      0.493    0.000  0.493  1      0.048    0.001  0.005
50     0      1.080    1.080  0.572  1      0.512    0.000  0.512  1      0.060    0.001  0.011
100    0      1.079    1.079  0.596  1      0.534    0.001  0.534  0      0.099    0.082  0.045
200    0      1.043    1.043  0.627  0      0.561    0.002  0.561  0      0.347    0.347  0.275
400    0      0.961    0.961  0.668  0      0.599    0.004  0.599  0      0.888    0.888  0.457
=====  =====  =======  =====  =====  =====  =======  =====  =====  =====  =======  =====  =====

The chains take the following energy at slow_1p08V_m40C, -40 C. The ratio is
taken to the CMOS chain, and the returned share is that of all clocks of a
chain.

=====  ======  ========  ========  ====  ======  ========  ========  ======  ========  ========
Clock  Energy per cycle and stage, fJ    Ratio to CMOS               Returned share, %
-----  --------------------------------  --------------------------  --------------------------
MHz    PAL-2N  PAL-2NF1  PAL-2NF2  CMOS  PAL-2N  PAL-2NF1  PAL-2NF2  PAL-2N  PAL-2NF1  PAL-2NF2
=====  ======  ========  ========  ====  ======  ========  ========  ======  ========  ========
10     6.21    0.97      0.58      8.35  0.744   0.116     0.070     41.9    86.7      93.0
25     6.62    1.28      0.94      8.36  0.792   0.153     0.113     40.8    82.9      89.0
50     4.51    1.65      1.41      8.36  0.540   0.197     0.169     50.0    78.6      83.9
100    3.17    2.21      2.23      8.36  0.380   0.264     0.267     58.0    72.8      75.9
200    3.17    3.07      4.00      8.37  0.378   0.367     0.478     53.4    64.8      59.1
400    2.10    4.39      10.72     8.38  0.250   0.524     1.280     57.3    54.2      19.5
=====  ======  ========  ========  ====  ======  ========  ========  ======  ========  ========

Each chain works up to the following clock in MHz, and at every lower clock of
the sweep.

===============  ===========  ======  ========  ========  ====
Corner           Temperature  PAL-2N  PAL-2NF1  PAL-2NF2  CMOS
===============  ===========  ======  ========  ========  ====
typ_1p20V_25C    25 C         50      200       200       400
slow_1p08V_125C  125 C        25      100       100       400
slow_1p08V_m40C  -40 C        none    100       50        400
===============  ===========  ======  ========  ========  ====

Each stage gives the following levels in V at typ_1p20V_25C, 25 C and 100 MHz.

========  =====  ===============  =======  =====  ======  =====  =====
Form      Stage  Cell             Logic-0  Hold   Idle    Droop  Works
========  =====  ===============  =======  =====  ======  =====  =====
PAL-2N    1      wa_pal2n_buf     0.103    0.001  -0.005  0.004  1
PAL-2N    2      wa_pal2n_buf     0.459    0.001  0.353   0.004  1
PAL-2N    3      wa_pal2n_buf     0.384    0.001  0.290   0.004  1
PAL-2N    4      wa_pal2n_buf     0.443    0.001  0.342   0.004  1
PAL-2N    5      wa_pal2n_buf     0.530    0.241  0.514   0.328  0
PAL-2NF1  1      wa_pal2n_buf     0.066    0.001  -0.006  0.004  1
PAL-2NF1  2      wa_pal2nf_buf_1  0.097    0.001  -0.002  0.003  1
PAL-2NF1  3      wa_pal2nf_buf_1  0.104    0.001  0.000   0.004  1
PAL-2NF1  4      wa_pal2nf_buf_1  0.158    0.001  -0.001  0.006  1
PAL-2NF1  5      wa_pal2nb_buf    0.417    0.000  0.417   0.020  1
PAL-2NF2  1      wa_pal2n_buf     0.066    0.001  -0.006  0.004  1
PAL-2NF2  2      wa_pal2nf_buf_1  0.097    0.001  -0.002  0.003  1
PAL-2NF2  3      wa_pal2nf_buf_1  0.103    0.001  0.000   0.004  1
PAL-2NF2  4      wa_pal2nf_buf_1  0.109    0.001  0.000   0.004  1
PAL-2NF2  5      wa_pal2nf_buf_1  0.041    0.002  0.003   0.023  1
PAL-2NF2  6      wa_pal2nb_buf    0.246    0.000  0.246   0.003  1
========  =====  ===============  =======  =====  ======  =====  =====

The energy agreement of the two integrations was at most 0.058% over the 18
runs, and the trapezoid rule alone moved the dissipation of a chain by at
most 0.18% (energy_quadrature_pct).

The figure shows one cycle of the fifth stage of each form at 100 MHz and
typ_1p20V_25C, as in the paper's Figure 2(c). The PAL-2N output that held
the last 1 keeps half a volt until the clamp takes it, the PAL-2NF1 output
stage keeps the residual of the falling clock, and the PAL-2NF2 outputs
follow the clock down to 0 V.

.. image:: img/chain_cycle.png
   :alt: PC5, Y5 and YB5 of the three forms over one period at 100 MHz

The second figure gives the energy per cycle and stage against the clock
for the three forms and the CMOS chain. The paper's Figure 2(d) compares the
chains at 25 MHz only. Open markers are points where the chain does not
work.

.. image:: img/chain_energy.png
   :alt: energy per cycle and stage against clock frequency, log scales


4. Sizing of the loaded stages
------------------------------

The first runs of the bench, with every device of the three buffers at
0.5 um, found the fifth stage unable to hold its 1 on 20 fF. The stage of
PAL-2NF2 failed at 100 MHz and mos_ss 125 C, with its held 1 0.132 V below
the clock against the 0.108 V that Works allows, and at -40 C by 0.39 V.
At 100 MHz and 200 MHz at 125 C, at 100 MHz at -40 C and at 200 MHz and
400 MHz at typ_1p20V_25C only the fifth stage failed.

The widths were tried on scratch copies of the library at commit 2a948a8,
each drawn, extracted by ``signoff extract`` and run through the chain
bench with ``signoff sim`` at mos_ss, -40 C and 125 C, at 100 MHz and
200 MHz. The input NMOS of the PAL-2NF half draws at most 0.6 um in one
finger in six sites, and its PMOS at most 0.9 um. The attempts are given in
the following table, with the fifth stage of PAL-2NF2 at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - wa_pal2nf_buf_1, N / P / feedback, um
     - Sites
     - Droop, 125 C
     - Droop, -40 C
     - Logic-0, -40 C
     - Works, 125 C / -40 C
   * - 0.5 / 0.5 / 0.5
     - 6
     - 0.132 V
     - 0.394 V
     - 0.156 V
     - 0 / 0
   * - 0.5 / 0.9 / 0.5
     - 6
     - 0.048 V
     - 0.317 V
     - 0.151 V
     - 1 / 0
   * - 0.6 / 0.9 / 0.6
     - 6
     - 0.046 V
     - 0.217 V
     - 0.099 V
     - 1 / 0
   * - 0.6 / 1.6 in two fingers / 0.6
     - 8
     - 0.019 V
     - 0.135 V
     - 0.121 V
     - 1 / 0

None of the widths that the cell template draws makes the loaded stage work
at -40 C and 100 MHz. The eight-site cell lagged the clock less there, but
still failed, with a higher logic-0 level, at 4/3 of the area.
wa_pal2nf_buf_1 therefore takes 0.6 / 0.9 / 0.6 um in its six sites, and
wa_pal2nb_buf takes 0.9 um PMOS in its seven sites. With both changes
PAL-2NF1 works at 200 MHz at typ_1p20V_25C and at 100 MHz at -40 C, where it
failed before. Neither cell grew. The cost in energy is given in the
following table, from the run with 0.5 um everywhere (``signoff sim`` on
commit 2a948a8 with the bench added) and the signoff run of issue 12.

The energy per cycle and stage before and after the resize is given in
the following table, in fJ. The PAL-2N form has neither cell and is left
out.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Corner
     - Clock
     - PAL-2NF1 before
     - PAL-2NF1 after
     - PAL-2NF2 before
     - PAL-2NF2 after
   * - typ_1p20V_25C
     - 10 MHz
     - 0.67
     - 0.61
     - 0.30
     - 0.33
   * - typ_1p20V_25C
     - 100 MHz
     - 1.47
     - 1.26
     - 1.12
     - 0.96
   * - slow_1p08V_125C, 125 C
     - 10 MHz
     - 0.67
     - 0.60
     - 0.34
     - 0.35
   * - slow_1p08V_125C, 125 C
     - 100 MHz
     - 1.64
     - 1.41
     - 1.48
     - 1.23
   * - slow_1p08V_m40C, -40 C
     - 10 MHz
     - 1.05
     - 0.97
     - 0.62
     - 0.58
   * - slow_1p08V_m40C, -40 C
     - 100 MHz
     - 2.44
     - 2.21
     - 2.67
     - 2.23

The wider PAL-2NF2 stages cost 11% at 10 MHz and typ_1p20V_25C and 5% at
125 C, where the chain worked before. Where the fifth stage failed before,
its failing output drew more than the wider stage does, so the energy fell
by 14% to 17% at 100 MHz. The wider PMOS of wa_pal2nb_buf lowered the
energy of PAL-2NF1 at every point, because its output stage no longer lags
the clock on 20 fF.

A stage that drives 20 fF at -40 C and 100 MHz needs more drive than one
finger in six sites gives. That is the wa_pal2nf_buf_2 of release 2, and
the cold rows of PAL-2NF2 stand on the pending list with their values until
then.


5. PAL-2NF1 logic-0 level
-------------------------

The paper ends PAL-2NF1 in a PAL-2NB stage, whose output floats in the
later part of a logic 0 (the paper, Section 3). The bench keeps that form,
and its logic-0 rows stand on the pending list. The attempts on them are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Change
     - Corners
     - Result
   * - none, every device 0.5 um
     - all three, 10 to 400 MHz
     - logic-0 level of the fifth stage 0.028 V to 0.590 V at typ_1p20V_25C,
       0.196 V to 0.598 V at 125 C and 0.492 V to 0.652 V at -40 C, above
       0.12 V at every point but 10 MHz at typ_1p20V_25C; Works 0 from
       200 MHz at typ_1p20V_25C and 125 C and from 100 MHz at -40 C (the run
       of Section 4 with 0.5 um everywhere)
   * - wa_pal2nb_buf PMOS 0.9 um, with the wa_pal2nf_buf_1 of Section 4
     - all three, 10 to 400 MHz
     - logic-0 level 0.022 V to 0.526 V at typ_1p20V_25C, 0.169 V to
       0.532 V at 125 C and 0.463 V to 0.599 V at -40 C, still above 0.12 V
       at every point but 10 MHz at typ_1p20V_25C; Works 1 up to 200 MHz at
       typ_1p20V_25C and 100 MHz at both slow temperatures (signoff run of
       issue 12)

The level is the residual that the floating output keeps at the clock
minimum, as in the sizing study, and a width change does not remove it. The
paper's remedy is the PAL-2NF2 form, whose output stage has feedback.


6. Beside the paper
-------------------

The paper simulated the same chains at 5 V in a 1.2 um process with every
device at 1.8 um / 1.2 um, and gives the power of each chain in its Table 1.
The following table sets the saving of each PAL-2NF form against PAL-2N
beside the same saving in this bench at typ_1p20V_25C. It is context only,
never a pass mark.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Clock
     - PAL-2NF1, paper
     - PAL-2NF1, WALC
     - PAL-2NF2, paper
     - PAL-2NF2, WALC
   * - 10 MHz
     - 88%
     - 52%
     - 93%
     - 74%
   * - 25 MHz
     - 80%
     - 50%
     - 86%
     - 71%
   * - 50 MHz
     - 63%
     - 51%
     - 70%
     - 68%
   * - 100 MHz
     - 50%
     - 53%
     - 51%
     - 65%
   * - 200 MHz
     - 39%
     - 52%
     - 34%
     - 57%
   * - 400 MHz
     - 40%
     - 21%
     - 31%
     - 16%

The paper's savings come from its Table 1 (power of each chain), and this
bench's from Section 3 (energy per cycle and stage, typ_1p20V_25C). From
100 MHz the PAL-2N chain of this bench no longer works, so the saving there
is taken against a failing chain.


7. Scope
--------

The bench ran once per point under ``signoff run``, on the extracted
netlists with their wiring capacitance and no wiring resistance, with one
input pattern (0101) and no mismatch. The energy of the clock generator is
not counted, because every clock is an ideal source. Routing between the
stages, the 1 MHz to 5 MHz clocks and other patterns were not run. The
multiplexers are judged by the mux bench (issue 13).


8. Running the bench
--------------------

The bench runs with every other check under ``make test``. One point of it
runs while designing with

.. code-block:: sh

   signoff sim signoff/walc.toml chain --corner typ_1p20V_25C --at freq=100e6

and the tables and plots of Section 3 are printed from the runs of a
signoff run by

.. code-block:: sh

   python -m walc.benchdoc tables build/signoff/walc/spec/chain --stages typ_1p20V_25C_freq_100000000.0
   python -m walc.benchdoc cycle build/signoff/walc/spec/chain typ_1p20V_25C_freq_100000000.0 doc/img/chain_cycle.png
   python -m walc.benchdoc energy build/signoff/walc/spec/chain doc/img/chain_energy.png
