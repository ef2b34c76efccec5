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

The figures of Section 1 come from the design review of the WALC plan, whose
reviewers ran short schematic-level decks that are not part of this project.
No deck of this project has repeated them unless a row names the deck. The
figures of Sections 2 and 3 come from the schematic sizing study of the WALC
buffer stages, whose decks were added in commit 9b0cb4f, and are cited by the
section of the study that tabulates them. All of them are schematic-level
except those of Section 11 of the study, and the covering tests replace them
with extracted runs.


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
     - The signoff logic check drives Z high while PCy is high after A = 0
       and AB = 1 were taken on the rising edge. The feedback NMOS then
       fights clamp N3, and in a run of the design review of the WALC plan
       (finding 1) Y sat at 0.195 V (mos_tt). A pipeline does not produce
       this state.
     - high
     - The ``legal`` states of the cell hold Z and ZB low, and the feedback
       is judged by the chain benches. The feedback stage of the mux on PCz
       gets ``legal`` or a four-phase ``vectors`` list (the WALC
       architecture, Section 7).
     - signoff logic of wa_pal2nf_buf_1 passes at the three corners with Z
       and ZB held low, and of wa_pal2nf_mux2 at typ_1p20V_25C and
       slow_1p08V_125C with PCz held low (signoff run of issue 4). The cold
       corner of the mux is open (Section 6, finding X4), and the PAL-2NF
       rows of the chain bench are pending, issue 12.
   * - 2
     - The clamp of a PAL-2N stage discharges its 0 output well before the
       hold window opens. In the design review of the WALC plan (finding 2)
       a level read over the hold window alone gave a few millivolts while
       the outputs of the PAL-2N chain stood at 0.28 V to 0.48 V at the PCy
       minimum. The third state therefore passed the 0.12 V row.
     - high
     - The logic-0 level is read from the PCy minimum that starts the cycle
       to the end of the hold window. The hold-window level and the idle
       residual are printed beside it (the WALC architecture, Section 8).
     - test_third_state_decays_before_the_hold (a 0.3 V third state reads
       0.3 V and a hold-window level of 0 V), and the chain bench, whose
       PAL-2N fifth stage read 0.44 V to 0.50 V at typ_1p20V_25C from
       10 MHz to 50 MHz while the PAL-2NF2 fifth stage read 0.040 V to
       0.044 V (signoff run of issue 12, the bench report of the WALC
       cells, Section 3)
   * - 3
     - The clock is at 0.854 vdd at the edges of the hold window. A lossless
       held 1 then fell below 90% of vdd and Works read 0 at all
       frequencies. An output that follows the clock also read 175 mV at the
       edges of the idle window. Both figures follow from the half-cosine
       clock (the design review of the WALC plan, finding 3).
     - medium
     - A held 1 is judged against the instantaneous PCy, and the idle
       residual is read at the PCy minimum (the WALC architecture, Sections
       5 and 8).
     - test_lossless_stage_works (Works 1) and test_drooping_one (a droop of
       0.15 vdd gives Works 0, and 0.05 vdd gives 1)
   * - 4
     - Energy moves between clocks through the gates of the next stage, and
       the net energy of one clock source is not the dissipation of its
       stage and may be negative. In a run of the design review of the WALC
       plan (finding 4) the uncounted well bias drew 41% of the total at
       1 MHz, mos_ss and 125 C. No deck of this project has measured energy
       or run a 1 MHz clock yet.
     - high
     - Dissipation is summed over all sources of the bench (clocks, VDD and
       input drivers) and divided by the stages. The 2% agreement applies to
       drawn and returned energy per source and to the total, and net energy
       is printed for information (the WALC architecture, Section 8).
     - test_sine_rc_energy_matches_closed_form (drawn, returned and
       dissipated energy of a sine into a series RC, within 0.1%), and the
       rows chain_agreement_typ and chain_agreement_slow, met with at most
       0.058% (signoff run of issue 12). The chain bench sums every
       clock, well bias and input source (Section 8, B1 and B2).
   * - 5
     - The mos_ss threshold rises from 0.466 V at 125 C to 0.564 V at -40 C
       (the design review of the WALC plan, finding 5). In the sizing study
       the inner stages of chain_pal2n.sp, added in commit 9b0cb4f, worked
       at mos_ss and 125 C up to 100 MHz but gave wrong bits at -40 C from
       25 MHz, at every width from 0.2 um to 1.0 um (Section 4 of the
       study).
     - high
     - Sizing runs and benches cover mos_ss at -40 C and 125 C, and the
       datasheets give the measured frequency range at each (the WALC
       architecture, Sections 4 and 8).
     - The chain bench rows at both temperatures (signoff run of issue 12).
       PAL-2NF2 works up to 100 MHz at mos_ss and 125 C but only up to
       50 MHz at -40 C, and five wa_pal2n_buf fail at -40 C at every
       clock (the bench report of the WALC cells, Section 3). The mux bench
       rows are pending, issue 13.
   * - 6
     - The planned anchor of W = 1.0 um already breaks the 0.12 V row (the
       design review of the WALC plan, finding 6). In the sizing study, with
       width set w10 (1.0 um for every device) in chain_pal2n.sp, added in
       commit 9b0cb4f, the loaded fifth stage read 0.43 V to 0.54 V at
       mos_tt from 10 MHz to 200 MHz, with Works 0 at 200 MHz. At mos_ss and
       125 C it read 0.38 V to 0.45 V from 10 MHz to 50 MHz, with Works 0
       from 100 MHz, and at -40 C Works was 0 at every clock (Section 4 of
       the study). The review traced its own level to 0.3 um clamps, whose
       residual holds the opposite clamp partly on and opens a path from PCy
       through N1 and N3 during evaluation. The study's clamps were as wide
       as the input NMOS, and the level stayed high because the third state
       sets it (finding S2).
     - medium
     - Clamps in stages without feedback are as wide as the input NMOS,
       widths are set against the logic-0 level, and the PAL-2N baseline
       forms are printed without limit rows (the WALC architecture, Sections
       4 and 8).
     - The logic-0 rows of the chain bench on the PAL-2NF forms at both slow
       temperatures (signoff run of issue 12). PAL-2NF2 meets 0.12 V wherever
       it works. PAL-2NF1 does not, because its PAL-2NB output stage floats
       (Section 2, case 2), and the PAL-2N form is printed without a row.
   * - 7
     - About 280 core-minutes of the planned CI work were parallel and fitted
       the 60-minute limit only on 8 cores. Faults rebuilt the library in
       each copy and the benches ran up to three times (the design review
       of the WALC plan, finding 7).
     - high
     - Faults remake only their cell and extraction and name one item, the
       benches run once under signoff, the datasheets read signoff's
       spec/values.csv, CI prints the time of each step and the budget is
       set from measured 2-core times (the WALC architecture, Sections 9 and
       12).
     - Partly covered. CI prints the time of each step and the measured
       times are recorded (the CI time budget, Section 2). The chain bench
       runs once, under signoff run, and the fault returned_charge_counted
       simulates one run of it, the row chain_agreement_typ_100MHz. The mux
       bench is pending, issue 13.
   * - 8
     - F = IN1 S + IN2 SB is symmetric in IN1 and S, and a swap inside the F
       branch changes nothing. A swap of the pins alone changes YB in only
       two of eight vectors (the design review of the WALC plan, finding 8).
     - medium
     - The patch exchanges S with IN1 and SB with IN1B at each device,
       which gives F = IN1 S + IN2 IN1B. The vector IN1 = 1, S = 0, IN2 = 1
       then gives Y = 0 where the cell gives 1 (the WALC architecture,
       Section 9).
     - the fault mux_select_swapped of the signoff configuration, which the
       faults check caught by logic of wa_pal2nf_mux2 at typ_1p20V_25C, with
       Y at 0 V after IN1 = 1, S = 0, IN2 = 1 (signoff run of issue 4)
   * - 9
     - A half-cosine edge takes 0.205/f between 20% and 80%, not 0.25/f. The
       planned slew index missed 400 MHz and all clocks of 10 MHz and below
       (the design review of the WALC plan, finding 9).
     - low
     - The slew index of PCy spans 0.51 ns to 205 ns, for clocks from
       400 MHz down to 1 MHz (the WALC architecture, Section 7).
     - test_clock_slew_is_0205_over_f (1, 25 and 400 MHz, within 1%), and
       the Liberty slew index 0.51 ns to 205 ns
   * - 10
     - wa_pal2n_mux2 has 12 devices, not 10, and a schematic drawn to 10
       would lose the clamps. The added baseline also made eleven logic
       cells against the ten of the specification (the design review of the
       WALC plan, finding 10).
     - low
     - The cell table gives 12 devices. The count of ten covers the cells
       that the specification names, and wa_pal2n_mux2 is reported beside
       them (the WALC architecture, Section 3).
     - signoff lvs of wa_pal2n_mux2, which matches its 12 devices (signoff
       run of issue 4), and the device table of its datasheet


2. Cases of the second review
-----------------------------

The four cases raised against the fixed plan are listed in the following
table. Case 1 was run with input_hold.sp and case 2 with chain_pal2nf1.sp
and chain_pal2nf2.sp, the decks of the schematic sizing study of the WALC
buffer stages added in commit 9b0cb4f, at the three corners of that study
(Sections 2, 6 and 7 of the study).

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
     - Held. With the pair reversing at the PCy peak, the stage gave wrong
       bits at mos_ss, -40 C and 100 MHz. At every other corner and clock YB
       stayed above 0.12 V for the rest of the hold window and rose further
       as PCy fell. With the same pair moving at the PCy minimum, YB stayed
       low (Section 6 of the study).
     - Partly built. Rectangular inputs may change only while PCy is low.
       wa_pal2nb_buf holds its pair to the falling edge of PCy
       (Section 5, M3). The hold of wa_pal2n_buf is to the rising edge, by
       the half-swing rule of the arcs check, which passes the 0.19 V that
       this case leaves on YB. wa_c2a_in takes the falling-edge hold on both
       edges of A and has a bench of the violation (release 2). The case
       stands on the pending list.
   * - 2
     - The PAL-2NF1 form ends in wa_pal2nb_buf, which has no feedback. After
       a 1 and then a 0 at mos_ss and -40 C its output keeps the residual of
       the falling clock where the logic-0 window opens, so the 0.12 V row
       fails at any width.
     - Held. At mos_ss and -40 C the fifth stage stayed above 0.12 V at
       every clock in every width set of the study's table. With width set
       w05_o16 its hold-window level stayed near 0 V, so only the window
       that opens at the PCy minimum shows the fault, and the PAL-2NF2 form
       stayed below 0.12 V at 10 MHz and 100 MHz (Section 7 of the study).
     - Held on extracted cells. The chain bench keeps PAL-2NF1 as the paper
       defines it, with a wa_pal2nb_buf output stage, and the form with a
       feedback output stage is PAL-2NF2. Its fifth stage read 0.02 V to
       0.53 V at typ_1p20V_25C and 0.17 V to 0.60 V at mos_ss (signoff run
       of issue 12), and the rows chain_nf1_logic0_typ and
       chain_nf1_logic0_slow stand on the pending list with their values.
       Each attempt on them is recorded in the bench report of the WALC
       cells, Section 5.
   * - 3
     - The only slow Liberty corner is hot (slow_1p08V_125C), while the
       cells are slowest cold, where the threshold is highest (Section 1,
       finding 5).
     - Fixed. lib/walc_slow_1p08V_m40C.lib is characterised as the other
       two, and its max_capacitance is lower (Section 5, M2).
     - signoff logic, liberty and arcs at the three corners, and the
       datasheets, which name it the setup corner
   * - 4
     - The planned CI work of Section 1, finding 7, is parallel and takes
       about 140 minutes on 2 cores, against the limit of 60 minutes.
     - Held. A budget for both releases is split by step and met by small
       Liberty grids and one shared build and extraction (the CI time
       budget, Section 1).
     - The time of each step that CI prints, set against the budget at every
       issue. The measured CI runs are kept in the CI time budget,
       Section 2.


3. Findings of the sizing study
-------------------------------

The schematic sizing study of the WALC buffer stages found three facts that
the plan did not foresee, the last on the extracted cells. They are listed in
the following table with the sections of the study that hold their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Finding
     - Action
   * - S1
     - A PAL-2NF stage that drives 20 fF needs feedback NMOS as wide as its
       input NMOS and wider PMOS than a stage that drives a stage (Section 8
       of the study). With 0.3 um feedback NMOS (width set w05_of03) the
       loaded stage of chain_pal2nf2.sp failed at mos_ss, -40 C and 100 MHz
       (Section 5 of the study). The plan's rule that the feedback NMOS can
       stay small holds only for stages that drive another stage.
     - Taken into the sizing of wa_pal2nf_buf_1 and wa_pal2nf_buf_2
       (issue 4 and release 2).
   * - S2
     - wa_pal2n_buf and wa_pal2nb_buf exceed 0.12 V at some corner and
       clock in every width set that the study tabulates, because their
       third state and floating 0 are set by thresholds and not by drive
       (Sections 4, 7 and 8 of the study). The cold failure of the PAL-2N
       chain does not depend on width either (Section 1, finding 5).
     - Both cells take 0.5 um for every device, the width at which a stage
       that drives a stage works at every clock of the study at typ and hot
       (Section 8 of the study). Their forms are printed without limit rows
       (the WALC architecture, Section 8).
   * - S3
     - After extraction the wiring capacitance of the drawn cells, from
       each output to PCy and in wa_pal2nb_buf from each output to the
       input that gates its clamp, raises the logic-0 levels of a
       four-stage chain above the schematic by more than 0.02 V in the
       first and third stages. The first stage crosses 0.12 V at mos_ss,
       -40 C and 10 MHz, and the third at mos_tt, 25 C and 100 MHz, in the
       extracted view only. Works is the same in both views at every point
       (Section 11 of the study).
     - The benches run on the extracted netlists only (issues 12 and 13).
       The margin of the PAL-2NF cells to 0.12 V is judged there, with this
       coupling included.


4. Findings against the first two cells
---------------------------------------

A review of the generator, tests and documents that drew wa_pal2n_buf and
wa_pal2nb_buf, with a trial placement and routing of the two cells in
OpenROAD, found the six faults in the following table. Each is fixed, and
the last column names the unit tests that check the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - R1
     - The column grid started 0.42 um from the left side, so the turned
       half met the grid only in a cell of six sites. The Y and YB crossings
       of a wider cell would miss.
     - Columns are counted from the centre line, the axis of the turn. A
       Metal2 crossing must end on a via of the other half, or the
       generator stops (the cell template, Section 2).
     - test_halves_meet_at_every_width (4 to 16 sites),
       test_halves_that_miss_fail
   * - R2
     - A device had no finger count, and the widths that a 20 fF stage needs
       (1.6 um PMOS) could not be drawn.
     - Each device has a width and a finger count, and its fingers share one
       diffusion. A count that the drawing does not match, and a width that
       does not split into equal fingers, are errors.
     - test_two_fingers_share_one_diffusion,
       test_two_fingers_extract_to_the_described_width
   * - R3
     - The upper half was drawn from the sizes of N1, N3 and P1, so N2, N4
       and P2 were never read.
     - Each half is drawn with the sizes of its own devices, and a size
       that no device reads is an error.
     - test_halves_of_unequal_size_extract_apart, test_unread_size_fails
   * - R4
     - Magic exits 0 when gds write fails, and the build took a GDS or LEF
       left from an earlier build. A missing or non-zero Magic DRC count
       failed nothing, and a missing .magicrc was not reported.
     - The views of a cell are removed before Magic runs and must exist
       after it. The DRC count must be printed and be 0, and the .magicrc
       must exist.
     - tests of walc cells against a stand-in Magic (test_build.py)
   * - R5
     - The horizontal Metal2 arms of PCy closed both sides of each cell to
       vertical Metal2, and the LEF left out the in-cell Via1 cuts.
     - PCy is one straight strip on the centre line with no arm, every
       Metal2 strip keeps 0.52 um from the sides (wa_pal2nb_buf grew to
       seven sites for it), and the LEF carries every Via1 cut (the cell
       template, Section 4).
     - test_metal2_is_vertical_and_clear_of_the_sides,
       test_lef_holds_the_gds_via1_cuts
   * - R6
     - Figures in the documents named no run or disagreed with the sizing
       study.
     - Each figure names its source (Sections 1 to 3), and the CI times
       stand only in the CI time budget.
     - read, no test


5. Findings of the characterisation
-----------------------------------

The first characterisation of wa_pal2n_buf and wa_pal2nb_buf, run against
signoff's logic, liberty and arcs checks, found the seven faults in the
following table. The last column names the run or unit test that covers
each fix, and M7 is open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - M1
     - The rising delay of an output depends on the cycle before it and on
       the load of the other output. Runs that started from rest read
       152 ps for PCy to Y at 0.51 ns and 10 fF (typ_1p20V_25C), where the
       arcs check read 192.1 ps after a pulse of the other state with YB
       unloaded.
     - Each delay run starts with a pulse of the same or the other state,
       and the other output carries 0 or 1 fF. The table takes the slowest.
     - test_clock_to_output_agrees_with_meas, signoff arcs
   * - M2
     - At slow_1p08V_m40C, with a 0.51 ns clock edge, 20 fF on one output
       and nothing on the other, wa_pal2n_buf latches the wrong state.
     - The characteriser lists each such point, extends the table there from
       the two lighter loads, and lowers max_capacitance of that corner to
       the largest load that works.
     - test_failed_loads_are_extended_from_lighter_ones, the Liberty
   * - M3
     - wa_pal2nb_buf follows a swap of its pair at any time while PCy is
       high, because its clamps are gated by the inputs. A hold against the
       rising edge does not exist.
     - Its hold is characterised against the falling edge of PCy
       (hold_falling). The arcs check did not accept that arc of a
       flip-flop, and the cell is now a latch (Section 9, finding C4).
     - test_constraint_point (four points of the latch)
   * - M4
     - At a 20.5 ns clock slew the arcs check judges a setup from a time
       inside its own earlier clock pulse, and reads the held output of that
       pulse as a disturbance (a replay of its deck gave 44.7% of the swing
       after the pulse, where it reported 100%).
     - The setup items at that slew stood as a tool row. The constraint
       grid now has clock slews of 0.51, 8.2 and 205 ns (Section 6, finding
       X1), where every setup item of the buffers passes, so the row is gone.
     - test_constraint_point (one setup point, kept as a second simulation)
   * - M5
     - Near a setup or hold limit the output that should stand peaks close
       to half the swing over a wide range of swap times, so two runs that
       differ only in tolerances disagreed by more than 5%.
     - The earlier pulse of a setup or hold run has a 0.07 ns edge, which
       leaves the largest residue. The searches stopped where that output
       reached 45% of vdd, a margin that finding C2 (Section 9) replaced by
       the arcs check's own rule.
     - signoff arcs
   * - M6
     - The operating point with PCy high settled in a mid-level state of the
       latch at mos_ss and gave 58 uW of leakage.
     - Leakage with PCy high is taken at the end of a 10 us high time
       after an 8.2 ns edge, and with PCy low at the operating point. The
       first 200 ns high time left a mux unsettled (Section 6, finding X3).
     - signoff arcs (leakage within a factor of 1.35)
   * - M7
     - The fall tables are taken with the input pair held until PCy is low,
       as the arcs check drives it. In a pipeline the pair is low as PCy
       falls, and in the one-cycle run of its datasheet Y of wa_pal2n_buf
       fell 0.28 ns after PCy, against 0.124 ns in the table
       (typ_1p20V_25C, 8.2 ns, 5 fF).
     - Open. A fall table taken with the pair low would fail the arcs
       check, which keeps the pair legal.
     - pending (models:pipeline_fall_delay)


6. Findings of the feedback buffer and the multiplexers
-------------------------------------------------------

Drawing wa_pal2nf_buf_1, wa_pal2n_mux2 and wa_pal2nf_mux2 and characterising
them gave the findings in the following table. The last column names the
run or test that covers each, and X4 and X5 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - X1
     - The characterisation of the two buffers took about 17 core-minutes,
       and a multiplexer has three pairs, two outputs of different paths and
       twice the devices. A first run of wa_pal2n_mux2 on its schematic took
       850 s of job time at one corner.
     - A mirrored cell searches one sense and takes its complement's arcs
       by the turn. A search bisects one condition within a sixteenth of
       the reach, widening only where needed, tries the others at its value
       and searches only those that fail, near the value first. The constraint grid is three pair slews
       by three clock slews. A mux takes one delay state for each path.
     - test_search_takes_the_later_history_in_both_orders,
       test_mux_select_takes_the_later_side_in_both_orders, the CI time
       budget (Section 2)
   * - X2
     - The simulator's usual tolerances (reltol 1e-3), tried to speed up the
       searches, made the outcome of a setup run of wa_pal2n_buf at a 205 ns
       pair edge and an 8.2 ns clock edge flip back and forth over 4 ns of
       swap times, where the tight tolerances gave one edge, between 2.5 ns
       and 3 ns.
     - Every characterisation run keeps reltol 1e-4.
     - a sweep run of 17 swap times with each tolerance, not kept as a
       test
   * - X3
     - The leakage of a mux with PCy high had not settled 200 ns after the
       edge and read 423 pW where the arcs check read 83 pW (typ_1p20V_25C).
     - The leakage runs hold PCy high for 10 us.
     - signoff arcs (leakage within a factor of 1.35)
   * - X4
     - At slow_1p08V_m40C both multiplexers store the other state after a
       clock pulse with fast edges that stored the state to be held,
       whatever the time of the hold swap, do not switch heavier loads at
       a 0.51 ns edge, and float Y at 0.238 V from power-up. The setup
       conditions once listed at that corner were misread (findings C1
       and C3, Section 9).
     - Open. The characteriser lists such hold conditions and leaves them
       out of the tables, and the mux bench sets the sizes again
       (datasheets of the two multiplexers, Section 6).
     - pending (logic and arcs of both muxes at slow_1p08V_m40C)
   * - X5
     - PCy of the seven-site wa_pal2nb_buf lies on its centre line at
       1.68 um, half a track off the 0.48 um Metal2 grid of the cell
       template.
     - Open, to be settled with the routed block.
     - test_power_clocks_sit_on_metal2_tracks, a listed miss (xfail) for
       that cell
   * - X6
     - The feedback NMOS of wa_pal2nf_buf_1 cannot be 0.3 um in the input
       NMOS diffusion, because the step would sit 40 nm from the feedback
       gate's end cap where 70 nm is required.
     - They are drawn as wide as the input NMOS, now 0.6 um, which the
       chain bench set (Section 7, B3).
     - test_layout (a 0.3 um feedback finger fails)
   * - X7
     - The select swap of the fault patch moves the S and IN1 labels, and
       those of SB and IN1B, because each input pin is the pad on its own
       gate.
     - Kept. The pins keep their names and port order, and lvs of the
       patched copy matched.
     - the faults check
   * - X8
     - An OpenROAD block reached every pin but kept one M2.b violation. The
       IN1 and IN2 pads of wa_pal2nf_mux2 ended 0.18 um below its PCy
       Metal2 strip, so the router's Via1 on either pad left 0.204 um to
       the strip. A Via1 at a pad centre with its Metal2 along the strip
       leaves 0.193 um, at IN1B too and at the same pads of wa_pal2n_mux2.
     - The pad row of both multiplexers is 25 nm lower, so the Metal2 of a
       Via1 at a pad centre ends 0.21 um short of the strip. The smallest
       space at an input pad of any cell is now 0.217 um.
     - test_every_input_pad_takes_a_via1, test_planted_pad_row_fails (a
       planted copy), signoff drc, lvs, pex, lef, abutment and original


7. Findings of the chain bench
------------------------------

Building the chain bench on the extracted cells gave the findings in the
following table. The last column names the run or test that covers each,
and B3 and B4 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - B1
     - ngspice's .meas integ applies Simpson's rules wherever three or two
       time steps in a row are equal, and the trapezoid rule elsewhere. On
       the current spikes of the CMOS chain, sampled at the largest step,
       the .meas integral and a trapezoid integral of the same points
       differed by up to 0.9% in drawn energy and 7% in the small returned
       energy of a VDD source (typ_1p20V_25C, 100 MHz).
     - The numpy integration applies the same composite rule, so that the
       2% agreement judges the two paths and not two quadratures. The
       difference between the trapezoid rule and the composite rule on the
       dissipation of each chain is printed as energy_quadrature_pct, an
       estimate of the integration error of the reported energies.
     - test_composite_against_trapezoid_and_exact,
       test_equal_widths_within_100_ulps, and energy_quadrature_pct of
       every run (at most 0.18%, signoff run of issue 12)
   * - B2
     - With the trapezoidal integration method the capacitor currents of
       the CMOS edges rang, and the returned energy of a VDD source of the
       CMOS chain read 2.2 fJ against 9.7 fJ drawn, where gear integration
       gave 0.42 fJ against 7.8 fJ (typ_1p20V_25C, 100 MHz). The
       dissipation of the chain agreed within 0.04% under both.
     - The bench runs with method=gear, as the characterisation does.
     - one pair of runs, not kept as a test
   * - B3
     - With 0.5 um devices the loaded fifth stage of PAL-2NF2 did not hold
       its 1 on 20 fF within 0.1 vdd of PCy at 100 MHz and mos_ss, 125 C
       (0.132 V below the clock), and PAL-2NF1 failed in the same way in
       its wa_pal2nb_buf output stage at 200 MHz, typ_1p20V_25C.
     - wa_pal2nf_buf_1 takes 0.6 um NMOS and 0.9 um PMOS, and wa_pal2nb_buf
       0.9 um PMOS, the largest widths their sites draw in one finger. Both
       keep their area. PAL-2NF2 then works at 100 MHz at 125 C. At -40 C
       and 100 MHz it still fails, also with an eight-site cell of 1.6 um
       PMOS in two fingers, so that row stays open (the bench report of the
       WALC cells, Section 4).
     - the chain bench rows (signoff run of issue 12), and pending rows of
       chain_nf2_works_slow and chain_nf2_logic0_slow
   * - B4
     - The PAL-2NF1 output stage floats in a logic 0 (Section 2, case 2).
     - Open. The form is kept as the paper defines it, and its logic-0 rows
       stand on the pending list with their values.
     - pending rows of chain_nf1_logic0_typ and chain_nf1_logic0_slow
   * - B5
     - The energy window opened at a minimum of PC0, where the CMOS input
       edges and the first current spike of the CMOS chain lie.
     - Energy is taken over eight cycles from the peak of PC0 (4.5 periods
       after the start), where no edge lies.
     - read, no test


8. Findings of the pipeline screen
----------------------------------

The review of the pipeline-history change to the WALC architecture, Section
7, gave findings R1 to R5, and S1 to S3 are findings about the screen.
They are listed in the following table with the run or test that covers
each. R4 is open until wa_c2a_in is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - R1
     - Tables taken after the slowest history of a pipeline would fail the
       arcs check, which simulates every table point again after its own
       fast earlier pulse and its own input ramps, within 5% or 2 ps.
     - The characteriser keeps the arcs check's stimulus, and the pipeline
       history is judged by a separate screen (Section 7 of the
       architecture).
     - arcs of every drawn cell and the screen rows (signoff run of issue
       18)
   * - R2
     - Liberty has no form for "never enters a table". Removing failing
       points would leave wa_pal2n_buf with no arc at slow_1p08V_m40C, a
       hole in a grid cannot be written, and a trimmed index lets OpenSTA
       extrapolate into the failing region.
     - Tables keep their full grid. The highest working clock of each cell
       and corner stands in its datasheet and every failing row on the
       pending list. Every drawn cell works at 1 MHz at every corner, so no
       cell lacks a working point and no PCy transition limit is needed
       (S1 for the fast side).
     - the screen rows and their pending rows (signoff run of issue 18)
   * - R3
     - A second history in the characteriser would double its time, and
       release 2 would no longer fit the CI.
     - The screen is one deck of every cell, 21 runs in all, and the
       characteriser keeps one history.
     - the screen's share of the CI run of issue 18 (the CI time budget,
       Section 2)
   * - R4
     - A pipeline pulse on a CMOS input of wa_c2a_in makes its inverter
       raise AB in the middle of the hold.
     - CMOS inputs are driven by a kit-cell edge held from before PCy
       rises to the end of the hold window.
     - pending: the characterisation of wa_c2a_in (release 2)
   * - R5
     - A held 0 of 0.2 V passes the 30% end-level rule of the table
       searches and fails Works (0.108 V at 1.08 V).
     - The screen is judged by Works and the logic-0 level of Section 8
       of the architecture, and the 30% rule stays with the table
       searches, which the arcs check simulates again.
     - test_held_zero_between_works_and_the_end_level_rule_fails
   * - S1
     - The highest clock cannot be carried as a Liberty limit that
       OpenSTA checks. Liberty bounds a slew only from above, and a
       minimum_period group on PCy is read but not checked, because PCy
       also drives Y and YB by a combinational_fall arc (OpenSTA 3.1, the
       same group checked on a copy without that arc).
     - The highest working clock stands in each datasheet. The Liberty
       carries no limit for it.
     - test_highest_clock_is_checked_by_static_timing, a listed miss
       (xfail)
   * - S2
     - Under the light load (the receiver and 1 fF) the output of a PAL-2NF
       cell that holds 0 rises while PCy rises, before the other output
       wins. Wherever the cells work it reached 0.085 V to 0.149 V in
       wa_pal2nf_buf_1 and 0.095 V to 0.198 V in wa_pal2nf_mux2, where
       20 fF kept it below 0.06 V and 0.09 V.
     - Open. The logic-0 rows of both cells stand on the pending list
       with their values.
     - pending rows of screen_pal2nf_buf_1_logic0 and
       screen_pal2nf_mux2_logic0 (signoff run of issue 18)
   * - S3
     - In a pipeline the delays differ from the tables by over 5% both
       ways, and the screen reads no delay.
     - The screen claims only where cells work, and each datasheet names
       its delays' stimulus.
     - read, no test


9. Findings of the characteriser rules
--------------------------------------

A reading of walc/characterise.py against the arcs check of signoff gave
findings C1, C2, C4 and C5, and the re-characterisation that fixed them gave
C3. They are listed in the following table with the test or run that covers
each. After that re-characterisation the signoff run of issue 19 passed
every logic, liberty and arcs item of the drawn cells at typ_1p20V_25C and
slow_1p08V_125C, and every item of wa_pal2nb_buf at the three corners. The
items open at slow_1p08V_m40C are those of finding X4 (Section 6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - C1
     - The history label of the setup runs was inverted. A setup run
       labelled "same" left the pair still between the two pulses, so its
       earlier pulse stored the other state. The cold-corner rows of both
       multiplexers and finding X4 repeated that reading.
     - The label names the state that the earlier pulse stores against
       the one that the judged pulse must store. The pair swaps between
       the pulses for a setup after a pulse of the stored state and for a
       hold after a pulse of the other state. The search still leads with
       the pair still between the pulses.
     - test_history_names_the_state_of_the_earlier_pulse (setup and hold,
       buffer, latch and mux pins, both senses),
       test_search_leads_with_the_pair_still_between_the_pulses
   * - C2
     - The searches took a run as stored when the stored output ended
       above 0.55 vdd and the other stayed below 0.45 vdd, where the arcs
       check wants each output within 30 % of its rail at the end and the
       low output below 50 %. Values searched with the looser rule could be
       optimistic at grid points that the check does not simulate.
     - The searches use the arcs check's rule, so the 45 % margin of
       finding M5 is gone. A latch is judged where PCy starts to fall
       (95 % of vdd), the last point at which it shows its state, and its
       setup has no glitch rule, because the output that ends low was high
       before the swap.
     - test_end_level_just_inside_30_percent_works,
       test_end_level_just_outside_30_percent_fails and
       test_glitch_of_the_low_output_against_50_percent (setup and hold put
       the high output on Y and on YB), test_constraint_point, signoff arcs
   * - C3
     - A condition whose outcome did not change within the whole reach was
       listed as storing the wrong state, also where it stored the right
       state at every swap time. At slow_1p08V_m40C the setup conditions
       of wa_pal2n_mux2 after a fast pulse of the other state, listed at 20
       of the 54 setup points in the build of issue 18, stored the new
       state at both ends of the whole reach.
     - A condition that works at both ends of the whole reach takes the low
       end as its value and is not listed. One that fails at the high end,
       or works only at the low end, is listed with that reason.
     - test_condition_that_works_at_every_swap_time_is_not_listed (either
       history first), test_point_that_works_at_every_swap_time_takes_the_low_end,
       test_condition_that_works_only_on_the_wrong_side_is_listed
   * - C4
     - The only 'tool:' row, the hold of wa_pal2nb_buf against the falling
       edge, was not true as written. The cell was declared a flip-flop
       clocked on PCy, so the arcs check stored on the rising edge and
       refused the hold ("the arc is hold_falling, and by the function it
       is the other edge of PCy that stores"). Its transparency while PCy
       is high was in neither the Liberty nor the Verilog.
     - wa_pal2nb_buf is a latch enabled by PCy & (A | AB) with data_in A,
       so it keeps its state while its pair is idle. It has data arcs from
       A to Y (positive_unate) and to YB (negative_unate), taken with PCy
       high, and setup_falling and hold_falling. The precharge rule is
       dropped for this cell, because its pair may swap while PCy is high.
       Functions tried with signoff 1.6c: a latch enabled by PCy with the
       precharge rule (setup and hold refused with the message above); a
       latch enabled by PCy & (A | AB) with the precharge rule (passed, no
       constraint simulated); either latch without the rule and without
       data arcs ("4 arcs are missing: A rise with AB fall to Y rise", and
       three more). The 'tool:' row is removed.
     - signoff logic, liberty and arcs of wa_pal2nb_buf at the three
       corners; the check notes its setup and hold as not simulated, since
       no legal sequence shows a state after PCy falls, and
       test_constraint_point checks four points of them
   * - C5
     - Where an output did not switch at a fast clock edge with enough
       loads to extend its row, the row was copied from the next slower
       slew, so static timing would time a point at which the cell does
       not work. A constraint point with no working condition took the
       entry of a slower clock in the same way.
     - Such a row is left out of its table, whose index_1 then starts at
       the next slew, and such a constraint clock slew is left out of the
       index_2 of its table. walc characterise lists each, it stands in
       signoff/pending with its measured condition, and the datasheet
       gives the highest clock of the tables at each corner. Unlike the
       screen failures of R2, no value exists to write at these points.
       OpenSTA extrapolates below the first slew of such a table, which
       the pending row states.
     - test_row_that_does_not_switch_is_refused,
       test_arc_with_fewer_than_two_rows_fails,
       test_point_with_no_working_condition_leaves_its_clock_slew_out,
       test_library_tables_have_their_index_size


10. Findings of the characterisation cost
-----------------------------------------

Cutting the characterisation of issue 20, and the tests of the figures that
signoff does not simulate again, gave the findings in the following table,
each with the test or run that covers it. The runs D1 to D4 are those of the
study of the characterisation cuts (study/characterisation), on the extraction
of main a414ae1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - T1
     - The two slow corners searched every setup and hold point from the
       start, led by the same condition as the typical corner, and most of
       the runs of a multiplexer search went to the conditions that failed
       at the value of the first.
     - A slow-corner search starts from the typical value and condition,
       within a bracket of 64 search steps on the same grid, and widens
       through the usual brackets where the outcome does not change inside
       it. At the typical corner the other pair slews lead with the
       condition that set the value of the middle one. A typical result
       taken on another netlist stops the run.
     - test_seeded_bracket_lies_on_the_search_grid,
       test_seeded_search_finds_the_unseeded_value (seeds inside and
       outside the bracket on both sides),
       test_seed_leads_with_the_condition_that_set_the_value,
       test_typical_corner_leads_with_the_middle_pair_slew,
       test_typical_result_of_another_netlist_fails,
       test_slow_corner_without_a_typical_result_fails
   * - T2
     - A delay run after a pulse of the same state moved no table entry of
       wa_pal2n_mux2 by more than 0.060 % at typ_1p20V_25C (D1) and
       0.238 % at slow_1p08V_125C (D2). At slow_1p08V_m40C every point at
       which an output of either multiplexer fails to switch fails only
       after such a pulse (D3, D4).
     - The delay runs take only the other history at the typical and hot
       corners, and both at the cold corner.
     - test_cold_corner_keeps_both_histories, the study runs D1 to D4
   * - T3
     - At slow_1p08V_m40C the named delay states of Y missed the slowest
       state of wa_pal2n_mux2 by 2.6 % (D3), and on wa_pal2nf_mux2 the one
       state that fails to switch 10 fF at a 0.51 ns edge (D4). YB came
       within 0.3 %.
     - At that corner the multiplexers add the two other states that set Y
       high (MUX_COLD).
     - test_jobs_are_split_by_output_state_and_pin, the study runs D3
       and D4
   * - T4
     - A job was one cell, corner and kind, so one multiplexer search ran
       alone on one core for minutes at the end of a build.
     - Delay jobs are split by output and state, setup and hold jobs by
       pin and sense, and the longest start first. The delay runs are
       merged into the tables after every job of a corner has ended.
     - test_jobs_are_split_by_output_state_and_pin,
       test_clock_capacitance_is_the_mean_over_the_delay_jobs (in both
       orders), test_output_without_delay_runs_fails
   * - T5
     - A condition that stored the right state only with the swap on the
       wrong side of the clock was listed as storing the wrong state at
       every swap time when it was not the one that led the search.
     - Such a condition is also tried at the low end of the reach and is
       listed with its own reason.
     - test_condition_that_works_only_on_the_wrong_side_is_listed
   * - T6
     - No test read max_capacitance, the specify entries by name, the
       leakage or the PCy capacitance, which signoff compares only within a
       factor of 1.35. The PCy capacitance holds the charge of the 1 fF load
       on the rising output, which no document stated.
     - tests/test_figures.py checks each against the Liberty writer or a
       second simulation of its own, and each fails on a copy with a
       planted mistake (tests/cases/planted). The datasheets state what the
       PCy capacitance holds. It is now taken after a pulse of the other
       state, which the delay runs keep at every corner.
     - test_specify_entries_are_the_tables_they_name,
       test_max_capacitance_switches_and_the_next_load_does_not,
       test_leakage_agrees_with_the_operating_point,
       test_clock_capacitance_agrees_with_meas and the planted cases
   * - T7
     - Every run of a setup or hold search simulated the earlier pulse
       again, at the time step of its own pair and clock slews, although
       everything before the judged pulse is the same for every value and
       slew of one condition.
     - The earlier pulse of each condition is simulated once at the time
       step of the 0.51 ns pair swap, and each run starts at its judged
       time from the node voltages that it left, held by a conductance
       that is released over the first picosecond.
     - test_run_from_the_state_of_the_earlier_pulse_follows_the_whole_run
       (setup and hold), test_state_that_is_never_released_is_caught
       (planted), test_deck_holds_each_node_at_its_state_until_released,
       test_state_holds_the_nodes_that_no_source_drives
   * - T8
     - The largest time step was a 50th of the slowest edge of a run, so
       a run of 0.51 ns edges took a step of 25 ps through its plateaus.
     - The largest step is a fifth of the slowest edge. Each edge is a PWL
       of 20 segments whose corners ngspice stops at, so the edges keep
       their points.
     - compare_liberty.py runs of study/characterisation, Section 7
   * - T9
     - A search at the typical corner started from the whole reach, and
       a slow-corner search from the typical value, although the last
       characterisation of the same netlist had found every value.
     - The values and deciding conditions of the searches are kept in
       lib/ beside each Liberty file, with the digest of the netlist they
       were taken on. A search whose netlist is unchanged first tries its
       value as a bracket of one step, then the narrow bracket and the
       usual ones; ``walc characterise --fresh`` leaves the seeds out.
     - test_exact_seed_is_tried_as_one_step_first (on the value and one
       step off it on both sides), test_seeds_are_read_as_they_were_written,
       test_seeds_of_another_netlist_are_not_taken,
       test_seeds_with_a_missing_point_are_not_taken,
       test_garbled_seed_line_fails,
       test_slow_corner_with_seeds_of_its_own_runs_alone
   * - T10
     - Each round of a search started ngspice again and read the kit's
       models, about 0.3 s a round over some 30 rounds a job.
     - A search job keeps one ngspice in pipe mode that holds its circuit
       for every round from a stored state.
     - test_session_keeps_its_circuit_between_batches,
       test_session_batch_with_an_error_or_an_end_fails (an error line, and
       ngspice ending in the batch)


11. Findings of the printed figures
-----------------------------------

A reading of the chain bench, the pipeline screen and the characteriser on
main a414ae1 (issue 25) found five figures that the library prints, that
signoff does not simulate again, and that no test could catch going wrong,
and one table title that named the wrong corner. They are listed in the
following table with the test that covers each. Every planted case is a
patch in tests/cases/planted that the test applies to a copy of the package.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Finding
     - Fix
     - Coverage
   * - P1
     - No test called the chain's figures, so every fJ figure could double
       without a failing test, and the energy rows would pass as well,
       because the ratio cancels the factor. The same held for the returned
       share, the loaded stage, the stage offsets and the least Works over
       the stages.
     - tests/test_chain.py judges the figures of a synthetic run: a sine
       clock on a known series R-C for each stage, ideal outputs and a
       .meas log of the closed-form energies. The energy per stage, the
       returned share and the CMOS energy are compared with their closed
       forms, and a wrong bit in stage 3 or in the sixth stage of PAL-2NF2
       sets Works to 0.
     - test_energy_per_stage_against_the_closed_form,
       test_returned_share_against_the_closed_form,
       test_cmos_energy_per_stage,
       test_wrong_bit_in_one_stage_fails_the_form (stages 3 and 6),
       test_form_levels_are_those_of_the_loaded_stage (both orders), and
       the planted cases chain_energy_doubled, chain_works_loaded_stage
       and chain_stage_offset_early
   * - P2
     - The stand-ins for the setup_falling and hold_falling tables of
       wa_pal2nb_buf were built with constraint_run and judged with works,
       the code that made the tables, so a shift of the latch's clock
       centre moved the tables and the test together.
     - A deck written by the test places the 50 % point of PCy's fall at a
       time worked out from its own half-cosine edge, and the swap of the
       pair at the table value before or after it. The outputs are read
       where PCy falls through 95 % of vdd. That deck found the hold at
       0.51/0.51 ns unmet at its table value, because the characteriser
       read the outputs at the last time point at or above 95 %, up to one
       step early. It now reads them at the interpolated crossing, and the
       holds of wa_pal2nb_buf moved by up to 1.75 % (its datasheet,
       Section 5).
     - test_latch_stores_the_right_state_at_the_table_value,
       test_latch_misses_the_right_state_short_of_the_table_value,
       test_latch_search_gives_the_table_value (setup and hold each),
       test_latch_is_read_where_its_clock_passes_the_top (both sides), and
       the planted cases characterise_latch_centre_shifted and
       characterise_latch_rising_edge
   * - P3
     - The highest clock of a datasheet takes the largest of the first
       slews over the arcs, and no test held it. With the least in its
       place, wa_pal2nf_mux2 at slow_1p08V_m40C would read 400 MHz in place
       of 160 MHz.
     - A test reads two outputs whose tables start at 0.51 ns and 1.28 ns,
       in both orders.
     - test_highest_clock_is_set_by_the_slower_output (both orders),
       test_planted_highest_clock_of_the_faster_output_is_caught
   * - P4
     - The droop limit of Works (a held 1 more than 0.1 vdd below PCy) was
       tested at 0.15, 0.05 and 0 of vdd, so a limit of 0.14 vdd passed.
     - The chain's and the screen's readers are tested at 0.099 and 0.101
       of vdd.
     - test_droop_either_side_of_a_tenth_of_vdd (chain),
       test_lossless_one_against_a_drooping_one (screen), and the planted
       case levels_droop_limit_raised in both
   * - P5
     - The check of the screen's time step against a finer second
       simulation was not kept, and several logic-0 rows sit within a few
       mV of 0.12 V.
     - One lane (wa_pal2nf_buf_1, typ_1p20V_25C, 100 MHz) runs at the
       deck's settings and at reltol = 1e-4 with a 1000th of the period.
       In the test's run for this change Works was equal and the levels
       agreed within 0.074 mV, so the deck keeps its settings.
     - test_time_step_holds_the_lane,
       test_planted_coarse_step_is_caught (a 50th of the period)
   * - P6
     - The bench tables named the runs of slow_1p08V_125C at -40 C by that
       corner, which a reader takes for the hot corner.
     - The tables name a condition by the Liberty corner of the same
       models, vdd and temperature (slow_1p08V_m40C), or by its models and
       vdd where there is none.
     - test_condition_is_named_as_in_the_datasheets,
       test_condition_of_an_unknown_corner_fails


12. Open rows
-------------

Each row that no test or run covers yet stands on the project's pending list
(signoff/pending) with its reason, and CI prints that list.
