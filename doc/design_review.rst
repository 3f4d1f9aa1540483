=======================
coxtalk design review
=======================

1. Scope
========

This table follows the findings of the *Design review of the architecture*
(sections 2, 4, 5, 6, 7 and 8), whose second to sixth rounds are the
findings R1 to R40. Each row gives the failing case in one line, its
severity, the fix that the plan or the code now carries (or the reason for
none), and the test or run that covers it. Where the part is not built yet,
the row names the step of the plan (*coxtalk architecture*, section 13) that
will cover it, and the part stands in signoff/pending until then.

Severity is graded as follows.

============  ================================================================
severity      meaning
============  ================================================================
high          a written view or a gate would be wrong while CI stays green
medium        a run stops, or a figure is weaker than the specification asks
low           cost or clarity only
============  ================================================================

Rows P1 to P34 are the project's own findings, seen while building steps 1 to 5a3
and in the repairs after steps 2, 3 and 5a3.

The review first gave the label B5 to two findings. The holder modelled as one
resistance keeps B5, and the drivers outside their table range are now B6.

2. Findings
===========

The findings are listed in the table below. Figures quoted as a run were
made by the project on this machine, at tt_025C_1v80 unless stated.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1, B5
     - nand3_1 holding low on 200 um met3 beside buf_8: one holding
       resistance leaves out the output node capacitance and the stack's
       nonlinearity, tens of mV of a 15 mV budget.
     - high
     - Holder as DC current against output voltage swept past both rails,
       with the output node capacitance, joined to the line in a
       time-stepping solve (architecture, section 5.3).
     - Step 5, not built. Pending row xtalk:glitch_side_states.
   * - O2, L2
     - ebufn_2 three_state_disable under a capacitive load has no 50%
       crossing, so every disable entry stops the run.
     - medium
     - signoff run --only arcs does not simulate disable entries (its note
       lists three_state_disable among the entry types not simulated), so
       there is no signoff scheme to follow. The output is pulled to the
       rail it is released toward through 100 ohm, which overpowers the
       driver, and the delay runs from the input threshold until the
       driver's offset from that rail has fallen to 10%. The transition is
       written as a scalar, the slowest 80 to 20% fall of the offset in the
       table (row P3, section 3.3).
     - tests/test_three_state.py (deck of each edge, offset threshold on
       synthetic waveforms with a case just past each limit, one point
       against an independent deck with ngspice measures). Pending row
       tool:signoff:three_state_disable.
   * - O3
     - Partial inductance of an isolated met5 bar gives an even mode 2.4
       times slower than light at 4000 um, in model and reference alike.
     - high
     - Loop inductance from the capacitance matrix, L = mu0 eps0 epsr C^-1,
       with epsr from the layer's area capacitance and height in the Magic
       technology file (coxtalk/wires.py, architecture section 4).
     - tests/test_wires.py, test_mode_lc_products: (L + M) Cg and
       (L - M)(Cg + 2 Cc) equal mu0 eps0 epsr at every spacing of a fresh
       tt table, with epsr worked out from the technology file's numbers
       (3.83 for met5). test_met5_inductance_against_strip holds the met5
       loop inductance within 40% of a thin strip over a ground plane.
   * - O4, B2
     - 86 runs a validation point at every corner with faults rerunning
       their benches come to tens of core-hours against 45 minutes.
     - high
     - Counted CI sample, full set outside CI, one count over every stage
       held under 45 minutes on 2 cores (sections 9.4 and 11).
     - The count is printed by .ci/run and fails CI over 45 minutes
       (tests/test_budget.py, limit cases at 44.99 and 45.01 minutes).
       Benches and faults join the count in step 5.
   * - O5
     - write_path_spice refuses the Magic netlists (Error 1605), and
       report_dcalc prints no wire delay.
     - medium
     - Stub subcircuits for write_path_spice, the extracted netlists
       swapped in, empty report_dcalc output a failure, and a 'tool:' row
       for the wire delay (section 12).
     - sta/victim_path.tcl with the stub file of coxtalk/reference.py
       (stub_subckts, in the kit's port order) and the deck editing of
       coxtalk/pathdeck.py. tests/test_sta.py fails empty output, a
       warning, an unparsed line and a missing row. tests/test_reference_check.py
       reads an edited deck back and fails a stub left in place, a missing
       subcircuit and an aggressor source on another pin. The wire delay is
       the Delay of report_checks' receiver input row, held to ngspice at
       4000 um (*Transistor-level reference*, section 4), and pending row
       tool:sta:report_dcalc_wire stays.
   * - L1
     - Constraint probes that leave Q unswitched stop the run, and a range
       sized at tt converges on its own end at ss.
     - high
     - Pass or fail per probe (wrong Q, no Q crossing, clock-to-Q over 10%
       above the relaxed probe), both ends probed before bisecting, at most
       three widenings and an error after, 0.5 ps within 16 steps, pulse
       width from the ramp's full swing (coxtalk/constraint.py,
       coxtalk/clocked.py).
     - tests/test_constraint.py (a range that never brackets, push-out just
       inside and past 10% on both sides, a probe with no Q crossing),
       tests/test_clocked.py; sdfxtp_1 and dfxtp_1 at tt in
       lib/tt_025C_1v80/. The ss corner is step 7.
   * - L3
     - The SDF maximum taken from the opposite direction alone, and an
       a221oi_1 victim pulled back across 50% timed at its first crossing.
     - high
     - Last 50% crossing with the crossing count recorded, and least and
       greatest taken over every skew of both directions and the quiet
       case (sections 6.3 and 7).
     - The arc measurement takes the last crossing
       (tests/test_measure.py, test_last_crossing_is_taken), and so does
       every reference run and model of step 5b1, with the count recorded
       (*Transistor-level reference*, sections 6 and 7).
       tests/test_reference_check.py runs the reference's search with
       unequal extrema in both orders of the directions. The pick over
       the cases for the views comes with step 6, pending row
       xtalk:worst_case_selection.
   * - L4
     - A 2 to 3 mV glitch width sits inside ngspice's default slack, and
       disagreeing reference points were dropped.
     - medium
     - Explicit tolerances and maximum step in every deck, a measured noise
       floor per bench, and a failed convergence check fails the bench
       (sections 3.5, 6.2, 6.3).
     - Deck settings: tests/test_characterise.py
       (test_every_deck_sets_its_tolerances,
       test_arc_deck_gives_every_tran_a_maximum_step). A log with a failed
       measure fails (tests/test_measure.py). Noise floor in step 5.
   * - L5
     - A model or table that misses has nowhere to go: its binding row
       fails CI and removing it removes the record.
     - high
     - Parts that miss are left out of the views and listed by name with
       their error, tables over the limit through CELL/CORNER/present rows
       (sections 3.4, 8.1, 9.1).
     - Liberty tables: tests/test_characterise.py
       (test_table_over_after_last_pass_is_left_out_and_listed) and
       tests/test_pending.py (every cell left out has its row and no other
       is listed). Miss list from report.json in step 5.
   * - B1
     - ngspice's CPL element stops at 20 um and disagrees with converged
       ladders at 200 and 4000 um.
     - medium
     - RLC ladder with mutual inductors as the reference, convergence shown
       by doubling sections and halving the step (section 6.2).
     - The ladder with linear drivers is built (coxtalk/reference.py,
       decks/coupled_ladder.sp) and converged at the three lengths at tt
       (tests/test_abcd_check.py, test_ladder_converged, and *The ABCD
       model against the ngspice ladder*, section 5). The same writer draws
       the line of the reference deck, converged at one point per length
       with both cells (*Transistor-level reference*, section 5).
   * - B3
     - One buf_8 job of 169 points ran 215 s of a 468 s build, and CI
       could not rebuild the libraries at all.
     - high
     - Jobs split by arc, state and edge, long jobs dealt by expected
       simulated time into jobs of at least 20 points, committed libraries
       held to a CI rebuild by [[rebuilt]] (sections 3.5, 9.4; the split
       is in coxtalk/runs.py).
     - tests/test_characterise.py (split and run summary). Run of
       lib/tt_025C_1v80/report.txt: 65 ngspice runs, longest 73.3 s of a
       290.5 s wall time on 8 workers, 83% of worker time in ngspice.
       [[rebuilt]] passes in the signoff run of CI.
   * - B4
     - nand3_1 rise_transition cell (4, 4) passes at both edge midpoints
       and misses at its centre (an estimate of the review).
     - medium
     - Cell centres are simulated and compared, and refine both axes
       (section 3.4).
     - tests/test_grid.py (test_error_only_at_centre_refines_both_axes).
   * - B6
     - The met5 line at 4000 um is 3 to 9 times the max_capacitance of
       every driver but buf_8, so their fits extrapolate.
     - medium
     - A driver is used only within its table range, the others listed as
       not applicable at 4000 um with the reason (section 5.3).
     - The Thevenin drivers that refused such a load were removed in step
       5a3, and the stage models have no load range of their own.
       *Cell drivers against the cells*, section 8, lists each candidate
       victim at each length against its max_capacitance
       (coxtalk/driver_check.py, applicability; tests/test_driver_check.py,
       test_applicability_just_past_max_capacitance, 0.1% past and 0.1%
       inside, in both orders). The validation set that skips the points
       comes in step 5b2.
   * - R1
     - nand3_1 holding high with A, B and C low has three PMOS on, with
       one input low only one, so a holder and reference taken all low give
       the small glitch.
     - high
     - Holder of the weakest state per output level, found by comparing
       holding currents at half the supply, glitch aggressors in their
       fastest side state, the reference in the same states
       (section 5.3).
     - The holders are built in their weakest states (coxtalk/drivers.py).
       tests/test_drivers.py, test_nand3_1_weakest_high_is_one_pmos: 109.23
       uA with A low and B, C high against 327.68 uA all low (0.333) at
       half the supply, and test_weakest_unequal_in_both_orders for the
       pick. The reference runs each held victim in its holder's state
       (*Transistor-level reference*, section 3). The Thevenin drivers that
       took the fastest and slowest side states were removed in step 5a3,
       and each arc of the stage models built so far has one sensitizing
       state, so the side-state pick for stages comes with the other cells
       in step 5b2 (pending row model:stages:other_cells).
   * - R2
     - A skew window that starts at zero or is centred on zero misses a
       200 ps buf_8 aggressor against a 60 ps victim, and every run gives
       the quiet delay.
     - high
     - Window centred on the victim's stage delay less the aggressor's, as
       wide as both output swings, moved when the worst lies at an end,
       the model searching its own window (section 6.3).
     - The window is built (coxtalk/figures.py, skew_window) and serves
       the check of the ABCD model against the converged ladder, whose
       equal drivers put its centre at zero (*The ABCD model against the
       ngspice ladder*, section 6). tests/test_figures.py holds the centre
       and width with unequal delays in both orders. The run owed is the
       200 um point of *Transistor-level reference* (section 6), with a
       buf_8 aggressor and a nand3_1 victim, which gives each window's
       centre, the ends searched and the skew of each extremum.
   * - R3
     - A 30 mV miss seen only by the full validation set writes a build
       file, and no row, no CI failure and no omission follow.
     - high
     - Committed table of the full set's errors with a hash of its inputs,
       CI failing on a stale hash or on a miss of a part a view carries,
       misses and omissions generated from it (sections 6.2, 9.1).
     - Step 5, not built. Pending row xtalk:full_set_table.
   * - R4
     - With the aggressor directions swapped, least and greatest over
       directions still agree, so the planted fault passes.
     - high
     - Model and reference compared for each victim edge and aggressor
       direction, least and greatest taken for the views only
       (section 6.3).
     - tests/test_xtalk.py, test_r4_swapped_directions_fail_both_direction_rows
       holds the case above. `python -m coxtalk.driver_check --ci` holds the
       engine with stage models to the ngspice playback of the same tables
       for each victim edge and aggressor direction on its own, at one skew
       each, and the fault tests/faults/aggressor_edge_reversed.patch
       inverts the aggressor drive's edge in the engine's coupled runs
       (coxtalk/point.py, StageSide.play), which fails all four direction
       rows at 200 um (signoff's faults check, row P28). It moves to the
       coupled-delay row with the benches of step 5c.
   * - R5
     - A negative least net delay becomes zero as a Verilog specify delay,
       so a minimum-delay simulation can hide a hold violation.
     - medium
     - Coupled-net module from the victim driver's input to the
       receiver's input, so its delays are whole stage delays (section 7).
     - Step 6, not built. Pending row views:verilog_specify. Run owed: one
       least delay in Icarus Verilog.
   * - R6
     - buf_8 A to X rise delay at 5 ns and 0.0955 pF stayed 6.18 ps off
       against 5.63 ps with the axes capped at 13 points.
     - high
     - Four passes, 25 points per axis, edge midpoints and then the worst
       centres first at the cap (section 3.4).
     - Fixed. Run of lib/tt_025C_1v80/report.txt: buf_8 written after 3
       passes on 10x12 and 13x18 grids. signoff arcs 36 of 36 at tt.
       tests/test_grid.py (cap cases).
   * - R7
     - 7 skews and 5 golden-section steps over a 532 ps window leave a
       16 ps bracket against an 8 ps limit at the last-crossing cliff.
     - high
     - Refine until the bracket is under a quarter of the limit, at most 12
       steps, bisect on the crossing count, and an unresolved search is an
       error (section 6.3). The cap is 16 in the code (row P8).
     - coxtalk/figures.py, search. tests/test_figures.py (the made-up cliff
       of this row found within a quarter of the limit, a search out of
       steps failing). At 4000 um the opposite aggressor's greatest delay
       lies at such a cliff, 3 crossings against 1, and the model and the
       ladder both find it (tests/test_abcd_check.py).
   * - R8
     - Keeping one extremum per direction loses a -15 ps same-direction
       change at 4000 um, so the SDF least is 15 ps slow.
     - high
     - Both the least and the greatest refined for each edge and direction
       (section 6.3).
     - coxtalk/figures.py, search and pick. tests/test_figures.py (the case
       of this row in both orders of the directions). The views that carry
       the least come in step 6.
   * - R9
     - Cutting the reference ladder to 64 sections leaves the validation
       hash unchanged, so a stale table reads as fresh.
     - medium
     - The hash covers every file that the validation reads or runs and
       the tool versions (section 6.2).
     - Step 5, not built. Test owed: a deck change makes the hash stale.
   * - R10
     - A 25 by 25 table with its last checks costs up to 6,100 s, and the
       CI count left out the characterisation sample.
     - high
     - One CI count over every stage, a table dropped at once when its
       edge midpoints outnumber the room under the cap, worst-first fill
       (sections 3.4, 9.4, 11).
     - tests/test_grid.py (early drop, worst first in both orders) and
       tests/test_budget.py. The count of the first CI that runs signoff
       is in the README.
   * - R11
     - buf_8, the only driver allowed at 4000 um, drives about 1.33 kohm
       rising and 0.58 kohm falling against a 52 ohm pair, so the line is
       overdamped and a negated M moves a cell-driven row by at most
       0.6 mV and 0.2 ps, far inside its budget (figures of the review's
       128-section probe, not rerun here).
     - high
     - The 4000 um glitch bench also runs one point with 50 ohm linear
       drivers and a 50 ps ramp, held by a binding row to the converged
       ngspice ladder within 0.5 mV and 0.5 ps, and the mutual-inductance
       fault must fail that row (section 9.2).
     - Step 5c, not built. Until then the fault fails the 4000 um
       model-against-ladder test of tests/test_abcd_check.py, with 150 ohm
       linear drivers (row P7 and the faults check). Pending row
       fault:mutual_inductance_sign.
   * - R12
     - The patch that ties Cc to ground in a ladder netlist builder is
       rerun at step 5c against the ABCD peak row, which compares the
       modal model with the reference's own coupled line, so neither side
       changes and the fault is not caught.
     - high
     - One coupled-line netlist writer on the reference side draws every
       ngspice line (the ladders, the converged ladder and the reference
       deck's line), and the patch goes there. The aggressor-edge fault
       joins in step 5a against the coupled delay of the ngspice ladder
       (sections 6.2 and 9.2).
     - tests/faults/coupling_cap_to_ground.patch, a [[fault]] of
       signoff/coxtalk.toml whose command runs the 200 um
       model-against-ladder test of tests/test_abcd_check.py. With the
       patch applied to a copy while step 4 was built, that test failed
       with the victim-low peak 120.944 mV off the model; without it the
       test passes. The fault moves to the binding row of the ABCD peak
       with the benches of step 5c (pending row xtalk:benches). The
       aggressor-edge fault is a [[fault]] against the stage-model engine's
       check with the ngspice playback at 200 um (rows R4 and P28).
   * - R13
     - With the clock held low the slave of sdfxtp_1 keeps Q and with it
       held high the master does, so no input state sets the level and a
       DC holder table can settle at either rail.
     - high
     - The stored bit is written by a short clocked transient, the sweep
       starts from it with .nodeset, the bit is kept with the table, and a
       table whose zero-current voltage lies over 10 mV from its rail
       stops the run (section 5.3).
     - Fixed (coxtalk/drivers.py). tests/test_drivers.py,
       test_sdfxtp_1_tables_cross_zero_at_the_rails (both tables within 10
       mV of 0 V and VDD) and test_sdfxtp_1_wrong_bit_nodeset_fails (the
       high sweep started from the stored 0 raises the rail error). ngspice
       45 lost the bit in a plain dc sweep, so every sweep point is an
       operating point of its own (row P14).
   * - R14
     - The bench count left out the convergence reruns with twice the
       sections and at least six model loads of 3.3 s, so thirteen benches
       need 27 to 40 minutes on 2 cores against the 27 that are left
       (the review's count).
     - high
     - A glitch and a delay bench per length, faults on the peak rerunning
       a glitch bench only, convergence reruns only in the tt benches of
       the unpatched tree, bench seconds printed split into search,
       convergence and loads, and mux2i_1 out of the CI sample unless the
       measured count fits with it (sections 9.4 and 11).
     - Step 5c, not built. Run owed: the first count of step 5c under 45
       minutes on 2 cores, each bench's split printed.
   * - R15
     - A clean clone of cf28b31 on a loaded machine counted 44.7 minutes
       against 45 (tests 4.1, characterisation 30.9, signoff 7.4 counted
       serially), before the benches of step 5c add about 20 minutes on
       2 cores.
     - high
     - mux2i_1 leaves the CI sample (its committed file stays judged by
       signoff's arcs and reference checks), and signoff's CPU time is
       counted over the 2 workers of every other stage, never below its
       wall time (sections 9.4 and 11). nand3_1 leaves too if the count of
       step 5c is over 45 minutes.
     - tests/test_budget.py (a stage counted over 2 workers, a stage
       counted at its wall time, both in both orders, and missing or
       garbled time files). The clean-clone CI run of commit 581b392
       counted 14.6 minutes on a quiet machine, with signoff's 307.3 s of
       CPU in 124.4 s of wall counted as 2.6 minutes; the README gives it
       and the same count at the slower seconds of earlier runs (about 23
       and 26.5 minutes). Step 5c, not built: its first count with each
       bench's seconds.
   * - R16
     - write_path_spice holds sdfxtp_1's D at one level, so Q never makes
       the edge asked for (under 1 mV over three 10 ns periods in the
       review's probe) and every coupled-delay run of one victim edge has
       no crossing.
     - high
     - The deck editing writes the opposite bit first by an earlier clock
       edge with D inverted and ends the transient after the measured edge
       (section 6.1).
     - Step 5b2, not built. Test owed: each victim edge of sdfxtp_1 gives
       exactly its one expected Q crossing. Pending row
       xtalk:clocked_victim.
   * - R17
     - The ss and ff benches of step 5c need the ss and ff Liberty, driver
       files and receiver pin capacitances, which only step 7 builds, and an
       accuracy row cannot stand on the pending list.
     - high
     - The ss and ff corners (Liberty of the nine cells, driver files and
       the full validation set) are built before step 5c (section 13).
     - The ss and ff corner steps before step 5c, not built. Pending rows
       tool:signoff:corner_present:ss_100C_1v60 and
       tool:signoff:corner_present:ff_n40C_1v95.
   * - R18
     - At 50 ohm on the 4000 um met5 pair the engine and the ladder differ
       by about 0.4 mV whatever the section count (593.84 against 594.23
       and 594.25 mV in the review's probe, not rerun here), so a 0.5 mV
       binding row would fail the unpatched tree.
     - medium
     - The linear-driver row is held within a fifth of each budget (3 mV,
       1% or 0.4 ps), as the check of step 3 is, and the negated M still
       moves its peak by about 57 mV (section 9.2).
     - Step 5c, not built. Pending row fault:mutual_inductance_sign.
   * - R19
     - The validation hash covered neither the wire tables, the driver
       files, the kit's Magic technology file and LEF, nor modules imported
       only in a pool worker, so a kit update could leave a stale table
       reading as fresh.
     - high
     - Every file that validation opens goes through one recording helper
       in the parent and the workers, which return their files and
       imported modules, and the hash covers them all (section 6.2).
     - Step 5b2, not built. Test owed: a change in a worker-only module
       and in the kit's technology file each make the hash stale, and one
       in a module never imported does not. Pending row
       xtalk:full_set_table.
   * - R20
     - On the 4000 um met5 pair with 150 ohm drivers, doubling the sections
       and halving the step at reltol 1e-4 moved the peak by under 0.4 mV
       while the ladder stood 1.1 mV from its converged value (the review's
       probe), so the convergence check passed a ladder that had not
       converged.
     - medium
     - The convergence check also divides reltol, abstol and chgtol by ten,
       and the ladder runs at the tolerance where that move stays under a
       fifth of each budget (section 6.2).
     - tests/test_abcd_check.py (the second ladder of the check has twice
       the sections, half the step and a tenth of the three tolerances,
       and every figure moves by under a fifth of its budget at each
       length) and tests/test_reference.py (the deck's options and the
       refusal of garbled ones). The check rerun on 2026-12-23 (`make abcd-check`, 51 ngspice runs) moved
       no figure by more than 21.5% of its allowed difference (the 4000 um
       peak, 0.645 mV), and *The ABCD model against the ngspice ladder* was
       rewritten from it. Step 5b1,
       not built: the reference deck's convergence check.
   * - R21
     - Two extracted cells on the converged 200 um ladder took 9.5 to 13.8 s
       a run at a hundredth of the aggressor's edge and reltol 1e-5, not
       the 1 to 2 s that the plan counted, so the full validation set would
       take about 20 core-hours a corner and the 200 um delay bench with a
       full search 21 to 37 core-minutes.
     - medium
     - The validation set is cut to about 8 core-hours a corner before step
       5b2 (two diagonal delay points, the cheapest sections, step and
       tolerance that pass the convergence check, probes counted from step
       5b1), and the delay bench runs the reference at the recorded skews
       (R26).
     - Steps 5a3, 5b2 and 5c, not built. The seconds a run and the probes
       a search are measured by the run of step 5b1 (*Transistor-level
       reference*, run of 2026-12-24 04:42 UTC, 367 ngspice runs on 7
       workers, and run of 2026-12-24 22:32 UTC, 377 ngspice runs on 2
       workers). Pending rows xtalk:full_set_table and
       xtalk:benches.
   * - R22
     - At 200 um a nand3_1 victim's near end reached -0.825 V and 2.516 V
       at the ends of the skew windows at tt (-0.754 V and 2.578 V at
       ff_n40C_1v95), past stage tables that end 0.5 V outside the rails,
       and a receiver table of 0 to VDD ends inside the far end's swing.
     - high
     - Both axes of every stage run from -VDD to 2 VDD (coxtalk/stages.py,
       stage_axis), and the reader refuses a table that does not.
     - tests/test_stages.py (the axes of 1.6, 1.8 and 1.95 V reach -VDD and
       2 VDD, the inv_1 tables built from its netlist reach both ends, and
       a garbled axis fails), and *Stage models against the cells*, section
       5, which gives the least and greatest near-end voltage of every
       variant. The engine at both ends of the 200 um skew window of each
       victim edge and aggressor direction, with the window and skews of
       its own point evaluation, is run by `python -m coxtalk.driver_check
       --ci` in CI (`make playback-ci`), which fails on a victim near end
       or receiver input outside its table, and *Cell drivers against the
       cells*, section 6, gives the least and greatest voltage there.
       tests/test_driver_check.py, test_ends_just_inside_and_past_the_tables
       and test_window_ends_run_both_ends_of_every_window.
   * - R23
     - inv_1's A pin has 1.60 fF of device capacitance at tt, of which only
       0.57 fF goes to Y, and with the Miller share alone at the far end a
       200 um glitch read 1027 mV against 994 mV with the cell. buf_8's last
       stage puts 15.3 fF on its internal node, 8.6 fF of it to the rails.
     - high
     - Each stage holds a third charge table, the input node's charge to
       the rails, integrated from the small-signal capacitances with the
       node's capacitance split between the stages by their own supply
       sources.
     - tests/test_stages.py, test_inv_1_input_charge_gives_the_library_pin_capacitance
       (the input and Miller charges of the inv_1 stage over a full swing,
       against the A pin capacitance of the committed tt library within
       5%), and the receiver-model runs of *Stage models against the
       cells*, section 6.
   * - R24
     - Liberty's CCS noise groups hold dc_current and scalar miller_cap_rise
       and miller_cap_fall but no charge table, so the written groups carry
       only the constant form, which a probe put at 162% of the peak
       budget, while the playback ran the full tables.
     - high
     - The groups are played back as written and held to the limits, and a
       stage whose Liberty form misses stays out of Liberty and is listed.
     - Stage part in this step: the full charge form is built and played
       back (*Stage models against the cells*). The playback of the written
       groups is step 6, not built (pending rows views:liberty_ccsn and
       ngspice:playback).
   * - R25
     - inv_1 at ff_n40C_1v95 sank current within a 7.2% median of the kit's
       CCS noise table and sourced 35.8% less (0.160 mA against 0.251 mA at
       0 V in and out), a 15.6% median over the entries above 10 uA, so a
       comparison held like the kit median fails every cell with that
       pull-up.
     - medium
     - The comparison is reported with sourcing and sinking apart, not
       gated, and the pull-up's offset is named beside it.
     - The ff corner, step 7, not built (pending rows
       tool:signoff:corner_present:ff_n40C_1v95 and model:stages:kit_ccsn).
   * - R26
     - A 200 um delay bench with a full search takes 21 to 37 core-minutes
       a corner, 42 to 74 minutes on 2 cores over three corners with the
       aggressor-edge fault's rerun, and 1% of a point's reference is 13 to
       22 s while about 160 stepped engine runs at four ports would take
       over a minute.
     - medium
     - The tt delay bench runs the quiet delays and the 8 recorded extremes
       (10 runs), the 200 um coupled delays at ss and ff are held by the
       committed table, and step 5a3 times the stepped run and cuts steps,
       Newton work or probes where the share is over 1%.
     - *Cell drivers against the cells*, section 7, gives the seconds of
       one stepped run and of a point's full evaluation on one core beside
       the reference's seconds inside ngspice. After the cuts of row P30 the
       share is 2.4%, 3.6% and 4.0% at 20, 200 and 4000 um (run of
       2026-12-25 13:38 UTC, against the reference's run of 2026-12-24
       22:32 UTC), still over 1% (row R30), and the compiled loop is step 5a5 (pending
       row model:engine_share). The count is step 5c (pending row
       xtalk:benches). CI runs the stage build, the 200 um playback and the
       engine's check against the playback (README, section 10).
   * - R27
     - *Design review of the architecture*, section 8, reports a 200 um
       point, run against the reviewers' own transistor-level reference,
       where a moved window's skews differed from the earlier probes in
       their last bits, the best probe's near twin became one side of its
       bracket, and the least same-direction falling delay came out 4.3 ps
       above the model's own minimum (1.20 times the limit). That run was
       not repeated here.
     - high
     - Coarse skews from whole-number indices on one lattice, compared by
       index (architecture, section 6.3).
     - Step 5a4, not built. The searches of this step still take the
       skews of numpy's linspace (coxtalk/figures.py).
   * - R28
     - At 200 um the nand3_1 victim held high reaches 919.8 mV, past half
       the supply, so the greatest delay with an opposite aggressor still
       lies at a window end after three moves.
     - high
     - Such a point is a functional noise failure, and its greatest delay
       of that edge and direction is compared on neither side (section 6.3,
       with R36 and R37).
     - Step 5a4, not built. Pending row
       xtalk:search:intermediate/rise_opposite, where the engine's search of
       this step ends the same way.
   * - R29
     - The validation set was costed at 8 to 14 s a run, where step 5b1
       measured 1.8, 3.5 and 9.5 s a run at 20, 200 and 4000 um.
     - medium
     - Sections 6.2 and 11 give the measured cost, and the validation set
       is filed again as step 5b2b.
     - The run of *Transistor-level reference* of 2026-12-24 04:42 UTC
       (section 2), on 7 workers; its run of 2026-12-24 22:32 UTC on 2
       workers measured 1.2, 2.3 and 6.2 s a run (section 3). The set itself is step 5b2b, not built (pending row
       xtalk:full_set_table).
   * - R30
     - The stepped engine with stage models takes 8 to 15% of the
       reference's seconds inside ngspice for a whole point, not 1%, most
       of it numpy's overhead in each Newton iteration.
     - medium
     - The step loop is compiled with numba (section 5.4, R34, R35).
     - *Cell drivers against the cells*, section 7, gives the share of this
       step's engine, 2.4%, 3.6% and 4.0% at 20, 200 and 4000 um after the
       cuts of row P30 (run of 2026-12-25 13:38 UTC, against the reference's
       run of 2026-12-24 22:32 UTC). Runs of 2026-12-24 21:45 and 23:07 UTC
       and of 2026-12-25 08:45 UTC put it at 3.5%, 5.9% and 6.8% (against
       the reference's run of 04:42 UTC on 7 workers), at 1.6%, 2.0% and
       2.4%, and at 2.4%, 3.1% and 3.4%. A full evaluation took 7.2, 29.1
       and 70.5 s, 2.2, 7.0 and 15.9 s, 3.3, 10.8 and 22.6 s, and 3.3,
       12.6 and 26.8 s in the four runs, and the cause of these
       differences is not traced. The compiled loop is step 5a5, not built (pending row
       model:engine_share).
   * - R31
     - a221oi_1's 2 ns rise window at 200 um with a twin tolerance of a
       thousandth of an interval left 500 of 500 simulated searches
       unresolved, and a fixed cap of 16 refining steps is marginal there.
     - medium
     - No tolerance; lattice skews compared by index, and the refining cap
       taken from the window (section 6.3).
     - Step 5a4, not built.
   * - R32
     - An edit of the Liberty writer or step 6's CCS noise groups stale
       every validation table at once, about 10 core-hours to refresh.
     - medium
     - The hash covers the Liberty values that validation reads, the merge
       moves to a module of its own, and results are kept per pair under
       the pair's own hash (section 6.2).
     - Step 5b2, not built (pending row xtalk:full_set_table).
   * - R33
     - Two diagonal points give two extremum skews under one row key, so a
       replay of the other point's skew reads a least delay 16 to 65 ps
       high, and the bench runs at every corner.
     - medium
     - Rows keyed by spacing and aggressor transition, the bench pinned to
       the first diagonal point, and the bench and fault counted at three
       corners (section 9.4).
     - Step 5c, not built (pending row xtalk:benches).
   * - R34
     - numba's disk cache freezes module globals at compile time and does
       not see an edit in another file, so a lowered Newton limit or a fault
       patch could run stale code.
     - high
     - Every compiled function in coxtalk/engine.py with its limits as
       arguments, nothing cached on disk (section 5.4).
     - Step 5a5, not built. The engine of this step is not compiled, and
       its limits are read at run time (tests/test_engine.py,
       test_newton_that_cycles_names_the_point_run_and_time).
   * - R35
     - At 4000 um the history transform took about 73 ms a run, 8.8 s of
       the 10 s target over 120 runs.
     - medium
     - Each block's transform sized to the steps that remain, and the
       4000 um step coarsened where the fifth-of-budget rule allows
       (section 5.4).
     - Step 5a5, not built (pending row model:engine_share).
   * - R36
     - A noise-failure rule decided by the reference alone scores a model
       that misses the failure as clean, and the delay moves about 44 ps
       per mV just under half the supply.
     - high
     - Each side decides from its own glitch, and a band of the peak limit
       around half the supply is compared on neither side (section 6.3).
     - Step 5a4, not built.
   * - R37
     - A search still at a window end after its moves raised, so a point
       lost all eight delay figures, and a fault could count as caught by a
       crash.
     - high
     - The search returns an unbounded extremum named by its row, a miss
       where a value is expected (sections 6.3, 9.4).
     - Step 5a4, not built. This step keeps a failed search's message
       under its own row while the other figures stand (row P27).
   * - R38
     - A rebuild that moves buf_8's cell_fall by 1.5% at the 4000 um load
       flips the reference's path check while a hash of the header, pin
       capacitances and max_capacitance stays the same.
     - high
     - The hash takes the parsed header and the NLDM and capacitance
       groups of the pair's cells and of the receiver, without the CCS
       noise groups (section 6.2).
     - Step 5b2, not built (pending row xtalk:full_set_table).
   * - R39
     - A replay at the recorded skew of a crossing-count jump reads the
       other side, about 290 ps against 752 ps.
     - medium
     - The table records the skew a quarter bracket inside the jump on the
       best's side, and the bench checks its crossing count (section 9.4).
     - Step 5c, not built (pending row xtalk:benches).
   * - R40
     - The delay bench and the glitch faults' reruns at three corners come
       to about 200 runs, not 170.
     - low
     - The count takes every fault rerun at all three corners, printed per
       bench (section 9.4).
     - Step 5c, not built (pending row xtalk:benches).
   * - P1
     - Yosys given one ``-liberty`` per written file of a corner fails to
       map: its merged conversion fails and ABC then refuses each one-cell
       library ("Library with only 1 cell classes cannot be used").
     - medium
     - The written files of a corner are merged into one library group
       before mapping, and files whose header or templates disagree are
       refused (coxtalk/liberty.py, merge_written).
     - tests/test_mapping.py (the small design maps on the tt library
       alone, and fails without inv_1 and nand2_1) and
       tests/test_liberty.py.
   * - P2
     - a221oi_1 has 21 sensitizing side states. Of the 7,240 s inside
       ngspice of the run in lib/tt_025C_1v80/report.txt (second part),
       about 5,200 s were its own, taken from the times of its run
       folders' files, which is 43 minutes on 2 cores by the counted
       budget.
     - low
     - The CI sample is fixed by name to nand3_1, mux2i_1 and inv_1, each
       with its own [[rebuilt]] entry. a221oi_1 and buf_8 are rebuilt by
       ``make`` outside CI.
     - tests/test_pending.py (sample against [[rebuilt]]); the CI count in
       the README.
   * - P3
     - No pull scheme on a capacitive load times the ebufn_2 disable.
       ebufn_2 sources 107 uA into an output held at 0.9 V, so a static
       10 kohm pull leaves the enabled output at 1.03 V instead of 1.8 V.
       A pull weak enough to keep the enabled level within 10% of the rail
       would make R times C most of the delay (an estimate, not
       simulated). A pull switched on at the edge moved the output before
       the input had crossed 50% at 2, 5 and 10 kohm in both directions at
       1.5 ns input transition. These figures come from probe decks run on
       this machine while step 2 was built, which are not committed.
     - medium
     - The 100 ohm pull and offset threshold of row O2. The written
       disable delays of ebufn_2 are 46.6 ps (0 to Z) and 32.1 ps (1 to Z)
       at 10 ps input transition and the least load, against the kit's
       46.7 and 37.4 ps. Load adds the pull's own R times C, up to 22 ps
       and 25 ps at 128 fF, where the kit's rows are flat.
     - tests/test_three_state.py (second deck); the kit comparison of the
       written table is not made by signoff, whose reference file holds no
       disable rows.
   * - P4
     - A hold probe that presented the old data to the master latch only
       100 ps before a slow data edge failed early. sdfxtp_1 D hold
       (rise, CLK 10 ps, D 500 ps) came out at -129.4 ps, and signoff found
       the cell working at -171.1 ps with no glitch and under 1% push-out.
     - high
     - Every data edge of a setup or hold probe starts at least 0.5 ns
       after the clock falls, so the master holds the old data for a whole
       low phase. The same point then gives -200.7 ps.
     - tests/test_clocked.py (data edge after a full low phase); signoff's
       arcs check of the committed library.
   * - P5
     - The LEF's RPERSQ over the drawn width gives met1 0.8929 ohm/um at
       tt, 26.7% under the 1.218 ohm/um of the kit's resistor model. The
       model narrows the drawn 0.14 um wire by 0.039 um (m1_dw), which the
       LEF leaves out. The LEF is 6.7% under the model on met3 and 3.9% on
       met5. The model and the reference share the per-um values, so a
       wrong R would pass every comparison between them.
     - medium
     - The model's value, with its width bias and temperature
       coefficients, is the one used. Its formula is held to an ngspice
       operating point of the kit's own resistor at each corner. The met1
       miss of the 10% agreement stands in signoff/pending as
       wires:lef_resistance:met1.
     - tests/test_wires.py (test_met1_resistance_against_ngspice,
       test_resistance_against_lef_rpersq with met1 as a listed miss,
       test_lef_misses_limit_and_corner). Run of *Wire parameters of the
       coupled pair*, section 3.
   * - P6
     - Magic given an extraction style variant that it does not know, such
       as ngspice(bogus), extracts with its default style and exits with
       status 0, so an ss or ff table could carry nominal capacitances.
     - high
     - The style line of each .ext file is read back and must name the
       style asked for (coxtalk/wires.py, run_pair).
     - tests/test_wires.py (test_unknown_style_variant_fails, and
       test_corners_order_resistance_and_ground_capacitance, which reads
       the hrhc and lrlc epsr of met1 against the technology file's
       numbers).
   * - P7
     - de Hoog's continued fraction on the damped Fourier series of the
       4000 um met5 pair with 150 ohm drivers and a 50 ps ramp stayed 19,
       18 and 11 mV from a 256-section ngspice ladder at 41, 81 and 161
       terms, and 94, 45 and 22 mV with 50 ohm drivers. The plain series
       came within 0.5 and 0.75 mV at 4000 terms. The line's delay term
       makes the accelerated sum converge slowly (probe of 2026-12-23,
       not committed).
     - medium
     - The plain damped series is used, 4096 terms along Re(s) = 8/T over
       a period of twice the window, summed by FFT (coxtalk/laplace.py).
     - tests/test_laplace.py (a single RC against ln 2 RC, doubling the
       term count on the 4000 um pair moving every figure by less than a
       fifth of its budget). tests/test_abcd_check.py, model against the
       ladder at the three lengths.
   * - P8
     - From the 7 coarse skews, 12 golden-section steps shrink the
       bracket of two skew intervals to about 0.3% of it at best, so a
       window wider than about 450 ps cannot reach a quarter of a 2 ps
       limit, and a narrower one can need more steps where the first
       steps fall badly. The 4000 um pair with 150 ohm drivers has a
       402 ps window, and its least delay with a same-direction
       aggressor, 27.6 ps, needed 13 steps, so the search of section 6.3
       stopped with an error.
     - medium
     - The cap is 16 steps. The bracket rule and the error after the last
       step are unchanged, and a search that needs fewer steps takes no
       more runs (coxtalk/figures.py, REFINE_STEPS).
     - tests/test_abcd_check.py at 4000 um, where the model's search takes
       13 steps. tests/test_figures.py, a search out of steps.
   * - P9
     - characterise.py and clocked.py imported each other at call time
       (ArcKey, the tolerances, the state enumeration, the pool and the
       slew span one way, the probes, the constraint jobs and their runs
       the other), and characterise.py held 935 lines, so neither could be
       read or reused alone and the crosstalk reference had no runner to
       call.
     - low
     - The pool, the job split, the run folders, the ngspice log check,
       the pipe-mode session and the run statistics are in coxtalk/runs.py,
       the deck conditions, supplies and slew span in coxtalk/stimulus.py,
       and the timing types and state enumeration in coxtalk/arcs.py. The
       command line sets up and runs the constraint searches after the
       NLDM passes (architecture, section 10).
     - tests/test_runs.py (neither module imports the other, and the
       check sees a planted import). The CI sample characterised at commit
       33d8179 on 2 workers (80 ngspice runs, 3718.3 s inside ngspice)
       rebuilt nand3_1, mux2i_1, ebufn_2 and inv_1 byte for byte equal to
       the committed files, and one dfxtp_1 setup row (D rise, clock
       transition 10 ps, 45 probes) came out at 0.073120, 0.183350 and
       0.254761 ns, the committed values.
   * - P10
     - With the tolerances divided by ten in the convergence ladder, the
       4000 um least delay with an opposite aggressor moved by 71.5 ps
       (14211% of its 0.503 ps allowance) when the convergence ladder was
       evaluated at the first ladder's skew of 70.13 ps. That least lies
       on the quiet plateau at the edge of the skew where the last crossing
       jumps from 3 to 1, and the convergence ladder's jump lies on the
       other side of it (run of ``make abcd-check`` on 2026-12-23 while
       this repair was built).
     - medium
     - The convergence ladder runs its own skew search on its composed
       waveforms and its least and greatest delays are compared with the
       first ladder's, as the model is compared at its own extrema
       (section 6.3). No ngspice run is added, because the waveforms are
       composed from the same single-edge runs.
     - tests/test_abcd_check.py (every figure of the convergence ladder
       within a fifth of its budget at each length). The rerun of the
       check gave 0.000 ps at 20 um, 0.002 mV at 200 um and 0.645 mV at
       4000 um as the largest move.
   * - P11
     - The second paper's ladders lump the whole coupling capacitance at
       one node, so they do not approach the distributed line as n grows.
       On two met1 wires of 1000 um with 150 ohm drivers the 8π ladder's
       far-end peak lies 7.1% to 11.6% under the converged ngspice ladder,
       and at 200 um the peak differences from the ABCD model grow from
       0.083 mV (2π) to 0.503 mV (4π) and 0.788 mV (8π) (run of
       ``make ladders`` on 2026-12-23, *The 2π, 4π and 8π ladders*,
       sections 4 and 5).
     - medium
     - None in the ladders: section 8.2 of the plan fixes the coupling
       location and the section counts by the second paper, and the
       ladders are reported and gate nothing. Their stretch rows against
       the transistor-level runs (step 5c) may miss by this much; a miss
       is listed and fails nothing (section 9.1).
     - tests/test_ladder.py (the aggressor-to-victim transfer at 4000 um,
       a third of the quarter-wave frequency, moves toward the ABCD
       model's from 2π to 8π; each ladder agrees with the same ladder in
       ngspice within 0.5 mV and 0.5 ps). *The 2π, 4π and 8π ladders*,
       sections 4 and 5. Pending row model:ladders_stretch_rows.
   * - P12
     - The second paper's Table 1 does not hold together: its %Error
       column does not follow from its two peak columns (the difference of
       Cadence and Hspice over Hspice is 1.81% at 0.1 um where 5.12649% is printed,
       a mean of 2.78% against the printed 5.421578%), and its Cadence
       column is not convex at 0.7 um (slope -0.252 then -0.299 V/um).
     - low
     - The linear-driver case prints its mean difference beside the
       paper's claimed 6% and printed mean, gates nothing on them, and
       compares the normalised shape with both of the paper's columns.
     - tests/test_ladder.py (the table read from the fixture copied by
       command, its printed mean and a hand calculation of its first
       row). *The 2π, 4π and 8π ladders*, section 5.1.
   * - P13
     - With a 3 kohm Thevenin victim and a 320 ohm aggressor on the 200 um
       pair, the ngspice ladder's least delay with an opposite aggressor
       still lay at a window end after three moves, 116.528 ps against
       115.936 ps quiet, and the search stopped with an error. A slow
       victim recovers from an early aggressor edge over hundreds of ps, so
       its delay nears the quiet one from above and never comes within the
       noise floor.
     - medium
     - An extremum still at a window end after the moves whose delay lies
       past the quiet delay, away from the side sought (above it for the
       least, below it for the greatest), is the quiet delay itself, because
       the aggressor far off in skew sets it. It is marked as no
       interaction, and the ladder takes it from its quiet run instead of a
       direct run at that skew. An extremum at an end on the side sought is
       still an error (coxtalk/figures.py, beyond). A first form of the fix
       reported the probe's own 116.528 ps, a least delay above the quiet
       one, which a review of the change caught.
     - tests/test_figures.py, test_tail_that_only_nears_quiet_is_no_interaction
       (both senses, tails on both sides) and
       test_tail_on_the_sought_side_still_fails. The test of the case
       above, where model and ladder both gave 115.936 ps, left
       tests/test_xtalk.py with the Thevenin drivers in step 5a3.
   * - P14
     - A dc sweep of the output of dfxtp_1 with the clock held low lost
       the stored bit at its second point and settled at 0.78 V, with no
       warning in the ngspice 45 log, although the sweep started from the
       .nodeset of the stored state.
     - high
     - Every point of a holder sweep is an operating point of its own with
       the nodesets of the stored state, for every cell, and a table whose
       zero-current voltage lies over 10 mV from its rail stops the run
       (coxtalk/drivers.py).
     - tests/test_drivers.py, test_sdfxtp_1_tables_cross_zero_at_the_rails
       and test_sdfxtp_1_wrong_bit_nodeset_fails.
   * - P15
     - OpenSTA 3.1.0 prints Warning 1140 (library already exists) for
       every committed Liberty file after the first, because the files of
       one corner share their library name, so a victim path run that reads
       them one by one fails.
     - medium
     - The committed files of the corner are merged into one library
       (coxtalk/liberty.py, merge_written) before OpenSTA reads them.
     - tests/test_spef.py and tests/test_sta.py read the merged library
       with no warning.
   * - P16
     - spicelib's SpiceEditor 1.6.4 refuses the deck of write_path_spice:
       it takes only upper-case element names (v1, xstage1) and its node
       pattern has no colon, which every inner SPEF node holds (victim:1).
     - low
     - coxtalk/pathdeck.py reads and edits the deck by its own line reader
       and reads the edited deck back (README, section 7).
     - tests/test_reference_check.py, test_edited_deck_reads_back and the
       read-back failures.
   * - P17
     - Reference decks of two extracted cells stopped in ngspice. At the
       ladder's chgtol of 1e-18 a search run at 200 um ended with a timestep
       too small at an aggressor ramp corner, a held input whose unchanging
       ramp had corners inside the run did the same at the other input's
       first corner. In the converged deck abstol 1e-16 failed gmin and
       source stepping, whose runs went on for over 8 minutes, and abstol
       1e-15 stopped quiet runs at the victim's first ramp corner.
     - medium
     - The reference decks run at reltol 1e-5, abstol 1e-13, vntol 1e-8
       and chgtol 1e-16, the converged deck at a tenth of reltol, abstol and
       chgtol, and a held input's corners lie after the run ends. A failed
       converged run or search names its point and fails the check.
     - The run of *Transistor-level reference* (section 5).
       tests/test_reference_check.py, test_reference_search_at_window_end_is_named.
   * - P18
     - write_path_spice wrote the victim net of the SPEF with its coupling
       grounded: 20 resistors and 21 capacitors, each of the ground and
       coupling capacitance of its segment, with no element to the aggressor.
     - high
     - The whole block is removed and the coupled line of the netlist writer
       takes its place at the top level of the deck, between the driver
       output and the receiver input, which are ports of the stage that held
       the block.
     - tests/test_reference_check.py, test_edited_deck_reads_back (the 41
       elements removed, coupling only between facing nodes, one K element
       a section).
   * - P19
     - At 200 um the glitch on nand3_1 held high (919.8 mV) passes half the
       supply, so an opposite buf_8 aggressor after a rising victim pulls it
       back across 50% at any skew. The greatest delay follows the aggressor
       out of every window, 1696.0 ps at a skew of 1529.3 ps after three
       moves against a quiet delay of 290.6 ps.
     - high
     - None yet. The search names the case and fails, the case has no
       figure, and how such a delay is bounded for the views is for the
       plan to say.
     - *Transistor-level reference*, section 6, runs of 2026-12-24 04:42
       and 22:32 UTC. Pending row xtalk:search:intermediate/rise_opposite.
   * - P20
     - The quiet delay depends on the level at which the aggressor's line
       is held: 528.6 ps with buf_8 held low against 485.6 ps held high for
       the rising buf_8 victim at 4000 um. An aggressor that switched long
       before the victim leaves its line at its final level, so a window end
       judged against the delay with the aggressor held low read as an
       interaction that never ends (200 um, falling victim, opposite
       aggressor, 287.2 ps at a skew of -1176.1 ps against 291.1 ps, in the
       run of the check of 2026-12-24 03:32 UTC, before the fix).
     - medium
     - The search takes the quiet delay of each window end, with the
       aggressor held at its final level at the low end and at its first
       level at the high end (coxtalk/figures.py, search).
     - tests/test_figures.py, test_window_ends_judged_against_their_own_quiet
       in both orders, and *Transistor-level reference*, section 6.
   * - P21
     - ngspice's table2d changes its slope at a grid point. With the rails
       on grid points, the 20 um glitch with nand3_1 held low (its stage's
       input at exactly 1.8 V) failed dynamic gmin stepping, and with that
       input at 1.7999 V the same deck found its operating point.
     - medium
     - The stage grid puts each rail midway between two points (0.025 V
       either side), with half the supply a point of its own, so a held
       input and a quiet line lie inside an interval (coxtalk/stages.py,
       stage_axis).
     - tests/test_stages.py, test_axis_runs_from_minus_vdd_to_twice_vdd at
       1.6, 1.8 and 1.95 V, and every run of *Stage models against the
       cells*.
   * - P22
     - With stage models in the deck, Newton iteration, gmin stepping and
       source stepping all failed to find the operating point of the 200 um
       glitch with the victim held high, and the deck ran only on ngspice's
       fallback, a transient with the sources held, after warnings that the
       log check refuses.
     - medium
     - A deck with stage models asks for that transient operating point
       directly (`optran 0 0 0 10p 20n 0`), and a deck of cells alone keeps
       Newton iteration first (coxtalk/playback.py).
     - Every run of *Stage models against the cells* and the CI playback,
       whose logs the run check reads.
   * - P23
     - buf_8's internal node is held only by the charge tables of its two
       stages, and every run of the buf_8 model stopped at its first step
       with a timestep too small at that node. A 10 fF plain capacitor on
       the node let it run.
     - medium
     - The median slope of each charge table between the rails is taken out
       into a plain capacitor (input to ground, output to ground, input to
       output), and the table keeps the rest, so the total charge is
       unchanged.
     - tests/test_playback.py, test_linear_part_of_a_capacitor_charge and
       test_stage_model_in_ngspice_against_the_hand_figure (a ramp on the
       input of a table stage holds its output at (CM - CX) S R within 1%).
   * - P24
     - The ladder's abstol 1e-15 and chgtol 1e-18 stopped the 200 um glitch
       of the stage models with a timestep too small at the first ramp
       corner, as they stopped reference runs of two extracted cells (P17).
       At abstol 1e-13 and chgtol 1e-16 the same deck ran.
     - medium
     - Every variant of the playback, the cells among them, runs at the
       reference's tolerances (reltol 1e-5, abstol 1e-13, vntol 1e-8,
       chgtol 1e-16).
     - Every run of *Stage models against the cells*.
   * - P25
     - At 4000 um the victim and the aggressor are both buf_8, so the skew
       at the window centre came out as 0.06 fs, and the two ramp corners
       0.06 fs apart stopped a run with a timestep too small.
     - low
     - The skew of the coupled runs is rounded to 0.1 ps, and every variant
       runs at the same rounded skew.
     - The 4000 um coupled delays of *Stage models against the cells*.
   * - P26
     - With four kernel points a step, the first step of a near-capacitive
       line's kernel lay 2.2e-4 under h/C, and the stepped engine's 200 um
       glitch with linear stages lay 0.7 to 1 mV off the Laplace engine.
     - medium
     - Sixteen kernel points a step (coxtalk/engine.py, OVERSAMPLE), which
       cost 0.35 s of kernels a point at 200 um and 0.69 s at 4000 um.
     - tests/test_engine.py, test_linear_stages_give_the_laplace_far_ends
       (exactly linear stages against the Laplace engine's far ends at one
       point), and the engine against the playback in *Cell drivers
       against the cells*, section 4.
   * - P27
     - At 200 um the greatest delay of the rising nand3_1 victim with an
       opposite aggressor still lay at a window end after three moves in
       the engine as in the reference, and the error of that one search
       ended the batch of all four, so the point lost every coupled delay.
     - medium
     - A search that fails keeps its message under its own victim edge and
       aggressor direction and asks for no more probes, while the others
       go on (coxtalk/figures.py, SearchFailure; coxtalk/point.py,
       PointFigures.errors). A garbled or missing reply still raises.
     - tests/test_figures.py (a failing job beside passing ones in both
       orders) and tests/test_point.py,
       test_failed_search_keeps_the_other_figures. The case stays in
       pending row xtalk:search:intermediate/rise_opposite until step 5a4.
   * - P28
     - The aggressor-edge fault's patch changed the Thevenin superposition,
       which step 5a3 removes, so it would no longer apply.
     - medium
     - The patch is cut again onto the engine's coupled runs
       (coxtalk/point.py, StageSide.play), where it inverts the aggressor
       drive's edge, and its check is the engine against the playback at
       200 um (`python -m coxtalk.driver_check --ci --levels intermediate`).
     - signoff's faults check with the fault's [[fault]] entry. Applied to
       a copy of the tree, the patch failed all four direction rows of the
       check (exit 1), and the check passes without it in CI
       (`make playback-ci`).
   * - P29
     - The ABCD and ladder checks still evaluate a point with linear
       drivers by the Laplace engine's superposition (coxtalk/xtalk.py,
       model_figures), not by the stage-model point evaluation
       (coxtalk/point.py, evaluate) that the driver check and the
       reference's models call, so the project has two point evaluations.
     - low
     - None in this step. The linear-driver rows check the line models
       against the ngspice ladder with resistive drivers and capacitive
       receivers, which the stage-model evaluation does not take; a linear
       stage with a capacitive receiver stage in coxtalk/point.py would
       serve both, with the pages of both checks run again.
     - Open (pending row model:point_evaluation).
       tests/test_layering.py, test_no_check_module_imports_another, holds
       the part of the layering that is built: no check module imports
       another.
   * - P30
     - At a 0.5 ps step and a Newton tolerance of 1e-9 V the engine's
       batches took 4.1 to 4.3 times the seconds of the same batches at
       2 ps and 1e-6 V (0.8 against 0.2 s at 20 um, 3.2 against 0.8 s at
       200 um, 6.6 against 1.6 s at 4000 um), and a stage's zero-current
       voltage was found by one table lookup a grid point at the start of
       every run.
     - low
     - The step is 2 ps and the Newton tolerance 1 uV (coxtalk/engine.py).
       Every figure of each length's full evaluation is run again at
       0.5 ps and 1e-9 V at its own skew and may not move by a fifth of its
       budget, which fails the check. In the run of 2026-12-24 23:07 UTC
       the most was 14% of a fifth, the least same-direction rising delay
       at 200 um (18.93 against 18.98 ps), with one figure taken at a jump
       of the crossing count (row P31). In the runs of 2026-12-25 08:45
       and 13:38 UTC it was 58%, the least same-direction falling delay at
       200 um (3.00 against 3.23 ps). The zero-current voltage takes one
       vectorised lookup a stage.
     - *Cell drivers against the cells*, sections 5 and 7 (run of
       2026-12-25 13:38 UTC). tests/test_driver_check.py,
       test_uncut_rows_just_inside_and_past_a_fifth and
       test_uncut_run_lacking_a_figure_fails. tests/test_engine.py,
       test_linear_stages_give_the_laplace_far_ends at 0.5 ps within 0.5 mV
       and at the engine's step within 3 mV, and
       test_newton_limit_and_tolerance_are_the_engines_own.
   * - P31
     - The 200 um least same-direction falling delay of the full evaluation
       lies at a jump of the crossing count (3 crossings before the skew of
       -162.77 ps, 1 after), and the run before the cuts at that one skew
       fell on the other side of the jump: -0.38 ps with 3 crossings
       against the cut run's -28.19 ps with 1, 69.5 times a fifth of the
       budget, which failed the check (a run started at 2026-12-24 22:54
       UTC, whose page the run of 23:07 UTC replaced). A scan
       of both runs over -166 to -158.5 ps in 0.5 ps steps put the jump
       between -163.0 and -162.5 ps in both, and the two within 0.05 ps of
       each other on the side with 1 crossing.
     - medium
     - Where the run before the cuts gives another crossing count than the
       cut run at an extremum's skew, it is taken on the cut run's side of
       the jump, at the edge found by steps of 0.25 ps outward (8 on each
       side) and 10 halvings, and the page gives the figure at the skew
       and at the edge. No side within 2 ps fails the check.
     - The run of 2026-12-24 23:07 UTC of *Cell drivers against the
       cells*, section 7: -28.21 ps at the edge, -162.731 ps, against
       -28.19 ps. In the page's runs of 2026-12-25 08:45 and 13:38 UTC the
       search of that figure ended at 3.00 ps, and no figure lay at a jump
       (row R27).
       tests/test_driver_check.py,
       test_branch_edge_finds_the_edge_on_either_side,
       test_branch_edge_just_inside_and_past_its_steps and
       test_uncut_figure_at_a_jump_is_taken_at_the_edge.
   * - P32
     - ebufn_2 tables took the index as Z's load; OpenSTA adds the
       4.503 fF Z pin, so paths ran 24.6% slow.
     - high
     - Run at the index less C(Z); the cell's bench stands in for
       signoff's arcs.
     - Bench ebufn_2; tests/test_timed.py; tests/test_library.py.
   * - P33
     - The README did not say that the nine files are read merged, that
       combinational edges start from the DC operating point, or which
       clock timing the hold probes use.
     - low
     - Three statements added.
     - README
   * - P34
     - .ci/run's timed wrapper returned its last line's status, so failed
       tests, playback or signoff did not stop CI (run of b07df63: two
       failed tests, the run went on).
     - high
     - timed returns its command's status.
     - tests/test_ci.py

3. Reading of the early drop
============================

Section 3.4 of the plan asks both for a worst-first fill at the cap and for
a table to be dropped at once when its failing intervals outnumber the room
left. Counted over every failing check point, the second rule would always
apply before the first. An edge midpoint can be mended only through its own
axis, while a cell centre can be mended through either, so the drop counts
the edge midpoints of each axis against that axis's room, and the fill takes
the edge midpoints first and then the centres with the largest error.
