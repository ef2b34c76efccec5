Design review record
====================

The review record keeps one row for each case in which the plan lets a
correct cell fail a check, or lets a faulty one pass. A row holds the case in
short form, its severity or outcome, the fix taken into the plan (or the
reason there is none) and the test or run that covers it. Fixes are cited by
the section of the WALC architecture that carries them, and findings by their
number in the design review of the WALC plan. Device names (N1 and N2 for the
input NMOS, P1 and P2 for the cross-coupled PMOS, N3 and N4 for the clamps)
follow "Pass-Transistor Adiabatic Logic Circuits with NMOS Pull-Down
Configuration and Feedback Structure" (Xie and Ruan), Section 2. A row whose
test or run does not exist yet reads "pending" with the issue that builds it.
The figures in the cases are schematic-level runs without layout parasitics
and are replaced by extracted runs when the covering test is built.


1. Findings of the plan review
------------------------------

The ten findings of the design review of the WALC plan are listed in the
following table. All of them were accepted and their fixes are part of the
WALC architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - The signoff logic check drives Z high while PCy is high after A = 0 and AB = 1 were
       taken on the rising edge. The feedback NMOS then fights clamp N3 and
       Y sits at 0.195 V (mos_tt), a state that a pipeline does not produce.
     - high
     - The ``legal`` states of the cell hold Z and ZB low, and the feedback
       is judged by the chain benches. The feedback stage of the mux on PCz
       gets ``legal`` or a four-phase ``vectors`` list (the WALC
       architecture, Section 7).
     - pending, issue 4 (logic of wa_pal2nf_buf_1 and wa_pal2nf_mux2) and
       issue 7 (PAL-2NF rows of the chain bench)
   * - 2
     - The clamp of a PAL-2N stage discharges its 0 output well before the
       hold window opens. A level read over the hold window alone gave a few
       millivolts while the outputs stood at 0.28 V to 0.48 V at the PCy
       minimum. The third state therefore passed the 0.12 V row.
     - high
     - The logic-0 level is read from the PCy minimum that starts the cycle
       to the end of the hold window. The hold-window level and the idle
       residual are printed beside it (the WALC architecture, Section 8).
     - pending, issue 7 (unit test of the level reader with a 0.3 V third
       state, and the chain bench with PAL-2N above and PAL-2NF below the
       limit)
   * - 3
     - The clock is at 0.854 vdd at the edges of the hold window. A lossless
       held 1 then fell below 90% of vdd and Works read 0 at all
       frequencies. An output that follows the clock also read 175 mV at the
       edges of the idle window.
     - medium
     - A held 1 is judged against the instantaneous PCy, and the idle
       residual is read at the PCy minimum (the WALC architecture, Sections
       5 and 8).
     - pending, issue 7 (unit tests with an ideal stage waveform and with a
       1 that droops by 0.15 vdd)
   * - 4
     - Energy moves between clocks through the gates of the next stage, and
       the net energy of one clock source is not the dissipation of its
       stage and may be negative. The uncounted well bias drew 41% of the
       total at 1 MHz, mos_ss and 125 C.
     - high
     - Dissipation is summed over all sources of the bench (clocks, VDD and
       input drivers) and divided by the stages. The 2% agreement applies to
       drawn and returned energy per source and to the total, and net energy
       is printed for information (the WALC architecture, Section 8).
     - pending, issue 7 (energy integrator test against the series RC, and
       the agreement rows of the chain bench)
   * - 5
     - The mos_ss threshold rises from 0.466 V at 125 C to 0.564 V at -40 C.
       A PAL-2N chain that worked hot gave wrong bits from 25 MHz when cold,
       and doubling the width did not help at 100 MHz.
     - high
     - Sizing runs and benches cover mos_ss at -40 C and 125 C, and the
       datasheets give the measured frequency range at each (the WALC
       architecture, Sections 4 and 8).
     - pending, issue 7 (chain and mux bench rows at both temperatures)
   * - 6
     - At the planned anchor of W = 1.0 um the loaded fifth stage of the
       PAL-2N chain gave right bits but a logic-0 level of 0.25 V. With
       narrow clamps the residual holds the opposite clamp partly on and
       opens a path from PCy through N1 and N3 during evaluation.
     - medium
     - Clamps in stages without feedback are as wide as the input NMOS,
       widths are set against the logic-0 level, and the PAL-2N baseline
       forms are printed without limit rows (the WALC architecture, Sections
       4 and 8).
     - pending, issue 7 (logic-0 rows of the chain bench on the PAL-2NF
       forms at both slow temperatures)
   * - 7
     - About 280 core-minutes of the planned CI work were parallel and fitted
       the 60-minute limit only on 8 cores. Faults rebuilt the library in
       each copy and the benches ran up to three times.
     - high
     - Faults remake only their cell and extraction and name one item, the
       benches run once under signoff, the datasheets read signoff's
       spec/values.csv, CI prints the time of each step and the budget is
       set from measured 2-core times (the WALC architecture, Sections 9 and
       12).
     - Partly covered in issue 2, where CI prints the time of each step and
       the measured times are recorded (Section 2, case 4). The rest is
       pending, issues 3 and 7.
   * - 8
     - F = IN1 S + IN2 SB is symmetric in IN1 and S, and a swap inside the F
       branch changes nothing. A swap of the pins alone changes YB in only
       two of eight vectors.
     - medium
     - The patch exchanges S with IN1 and SB with IN1B at each device,
       which gives F = IN1 S + IN2 IN1B. The vector IN1 = 1, S = 0, IN2 = 1
       then gives Y = 0 where the cell gives 1 (the WALC architecture,
       Section 9).
     - pending, issue 4 (the fault entry, which must fail logic of
       wa_pal2nf_mux2)
   * - 9
     - A half-cosine edge takes 0.205/f between 20% and 80%, not 0.25/f. The
       planned slew index missed 400 MHz and all clocks of 10 MHz and below.
     - low
     - The slew index of PCy spans 0.51 ns to 205 ns, for clocks from
       400 MHz down to 1 MHz (the WALC architecture, Section 7).
     - pending, issue 3 (unit test of the 20% to 80% time of the half-cosine
       edge against 0.205/f)
   * - 10
     - wa_pal2n_mux2 has 12 devices, not 10, and a schematic drawn to 10
       would lose the clamps. The added baseline also made eleven logic
       cells against the ten of the specification.
     - low
     - The cell table gives 12 devices. The count of ten covers the cells
       that the specification names, and wa_pal2n_mux2 is reported beside
       them (the WALC architecture, Section 3).
     - pending, issue 4 (lvs of wa_pal2n_mux2)


2. Cases of the second review
-----------------------------

The four cases raised against the fixed plan are listed in the following
table. Cases 1 and 2 were run at schematic level in the schematic sizing
study of the WALC buffer stages (Sections 6 and 7), with 0.5 um devices, at
mos_tt 1.20 V 25 C and mos_ss 1.08 V at 125 C and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - No.
     - Case
     - Outcome
     - Covered by
   * - 1
     - The planned hold constraint sits at the rising edge of PCy, which
       lets a rectangular CMOS input change while a first stage holds. N2
       then pulls YB up against clamp N4, with current from PCy to VSS, and
       YB may settle above the 0.12 V logic-0 limit.
     - Held. With the pair reversing at the PCy peak, YB stood at 0.24 V
       (mos_tt) and 0.20 V to 0.21 V (mos_ss, 125 C) for the rest of the
       hold window and rose to 0.70 V as PCy fell. At mos_ss, -40 C and
       100 MHz the stage gave wrong bits. With the same pair moving at the
       PCy minimum, YB stayed at 0.00 V.
     - Not built yet. Rectangular inputs may change only while PCy is low.
       The models carry a hold constraint to the falling edge of PCy on
       every rising input (issue 3), wa_c2a_in takes it on both edges of A
       and has a bench of the violation (release 2). Both stand on the
       pending list.
   * - 2
     - The PAL-2NF1 form ends in wa_pal2nb_buf, which has no feedback. After
       a 1 and then a 0 at mos_ss and -40 C its output keeps the residual of
       the falling clock where the logic-0 window opens, so the 0.12 V row
       fails at any width.
     - Held. The fifth stage read 0.417 V at 10 MHz and 0.491 V at 100 MHz,
       and 0.41 V or more in every width set from 0.3 um to 1.6 um. Its
       hold-window level was 0.001 V or less, so only the window that opens
       at the PCy minimum shows the fault. The PAL-2NF2 form read 0.055 V
       and 0.094 V at the same points.
     - Not built yet. The chain bench ends PAL-2NF1 in a stage with its own
       feedback stage on PCz, keeps the 0.12 V limit, and prints the
       paper's PAL-2NB ending beside it as a baseline without a limit row
       (issue 7). The rows chain_nf1_logic0_typ and chain_nf1_logic0_slow
       stand on the pending list.
   * - 3
     - The only slow Liberty corner is hot (slow_1p08V_125C), while the
       cells are slowest cold, with Vtn at 0.56 V at -40 C against 0.47 V at
       125 C.
     - Open, listed. Not simulated here, because no Liberty is built yet.
     - A third library, walc_slow_1p08V_m40C, characterised and checked as
       the other two and named in the datasheets as the setup corner
       (issue 3). It stands on the pending list.
   * - 4
     - The planned CI work of about 280 core-minutes is parallel and takes
       140 minutes on 2 cores, against the limit of 60 minutes.
     - Held. The CI budget is 100 core-minutes for both releases, split by
       step, and met by small Liberty grids and one shared build and
       extraction (the CI time budget, Section 1). CI on a clean clone of
       this issue took 22 s on 8 cores and 33 s pinned to 2 cores.
     - The time of each step that CI prints, set against the budget at every
       issue (the CI time budget, Section 2).


3. Findings of the sizing study
-------------------------------

The schematic sizing study of the WALC buffer stages found three facts that
the plan did not foresee, the last on the extracted cells (Section 11 of the
study). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding
     - Action
   * - S1
     - A PAL-2NF stage that drives 20 fF needs feedback NMOS as wide as its
       input NMOS (0.8 um) and 1.6 um PMOS. With 0.3 um feedback NMOS its 0
       output kept 0.35 V at mos_ss, -40 C and 100 MHz and the stage failed.
       The plan's rule that the feedback NMOS can stay small holds only for
       stages that drive another stage.
     - Taken into the sizing of wa_pal2nf_buf_1 and wa_pal2nf_buf_2
       (issue 4 and release 2).
   * - S2
     - wa_pal2n_buf and wa_pal2nb_buf stay above 0.12 V at every width,
       because their third state and floating 0 are set by thresholds and not
       by drive. The PAL-2N chain gave wrong bits from 25 MHz at mos_ss and
       -40 C at every width from 0.2 um to 1.0 um.
     - Both cells take 0.5 um for every device, the width at which a stage
       that drives a stage keeps working up to 200 MHz at typ and hot. Their
       forms are printed without limit rows (the WALC architecture, Section 8).
   * - S3
     - After extraction the cell's wiring capacitance, mostly about 0.6 fF
       from each output to PCy, moves the logic-0 levels of a four-stage
       chain of the drawn cells by 0.02 V to 0.07 V against the schematic.
       The first stage reached 0.127 V at mos_ss, -40 C and 10 MHz, against
       0.106 V as a schematic. Works was the same in all 18 runs.
     - The benches run on the extracted netlists only (issue 7). The margin
       of the PAL-2NF cells to 0.12 V is judged there, with this coupling
       included.


4. Open rows
------------

Each row that no test or run covers yet stands on the project's pending list
(signoff/pending) with its reason, and CI prints that list.
