Design review
=============

Three sets of failing cases were worked through the plan, a fourth and a
fifth came from fresh-clone runs and random fault draws, a sixth from the
review of the release 4 work orders and the building of the timing tables, a
seventh from choosing the written pin capacitance, an eighth from timing
the kit flow's gcd against OpenSTA, and a ninth from settling gcd's paths at
transistor level with ``ucslew path``.
The first came with
short ngspice and OpenSTA probes at the tt corner on the R flavour. The second
came from the specification and the plan alone, and each of its cases was held
against the parts built since, where they exist. The third is the review of the
release 2 and 3 work orders (shared/design-review.md, findings 11 to 15); those
findings are below, with the cases found while building the calculator, its
transistor-level runs and the sensitivity check. Every case
that held for the plan is below, with the fix and what covers it. A fix that
belongs to a part not built yet stands as that part's row in
``signoff/pending``, with the rule in its reason.

First set of cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A ring of NAND3, AOI22, OAI21, XNOR2 (B = 0), MAJI and INVx1, each tied
       to act as an inverter, plus BUFx8 has six inversions and latches.
     - high
     - The ring is the six specification cells, five inverting stages and
       BUFx8. The ring command and the deck writer count inversions after
       constants and refuse an even loop.
     - ``six_inversions_are_refused_by_both_commands`` on
       tests/cases/ring_closed/ring_six.v; ``even_ring_is_refused``
   * - A writer patch that puts C_gate in place of C_switch, or swaps rise and
       fall on XNOR2xp5, leaves every per-state value of the report unchanged,
       and signoff's factor of 1.35 passes both.
     - high
     - caps-rerun reads the written Liberty and holds every
       ``rise_capacitance``, ``fall_capacitance`` and range end to the direct
       run of the state and edge that defines it.
     - faults ``miller_dropped`` and ``xnor2_swapped``
   * - A NAND3xp33 driving four NAND3xp33 A pins is timed 19 to 22 % slow with
       a lumped 4 x C_switch, and 9 % slow at fanout 1.
     - high
     - The calculator gets the load models ``liberty``, ``gate``, ``switch``
       and ``miller``; spice-paths gates on ``miller``.
     - the spice-paths check (all four models, gated on ``miller``);
       the written-paths check for ucslew's own Liberty
   * - AOI22xp5 with A2 = 1, B1 = B2 = 0: the default arc gives 24.77 ps where
       OpenSTA 3.1.0 times the true conditional arc at 20.58 ps.
     - high
     - The calculator times the arrival through the true conditional arc alone
       and merges the default arc's slew, as OpenSTA does.
     - the opensta check on tests/cases/conditional/aoi22xp5_a1.v (R, L, SL)
   * - The rise-only rule fails clean single-stage cells at the lightest load
       (fall-to-rise ratios of 15 to 21 %).
     - high
     - The rule is judged at the reference point and the heaviest load; the
       light end is printed and not judged.
     - ``plan:sensitivity``, ``plan:fault-nmos_shift`` (release 3)
   * - XNOR2xp5 with B = 1 runs through two stages, so a PMOS shift also slows
       the fall edge.
     - medium
     - Arcs are classed single-stage or multi-stage from the netlist;
       multi-stage arcs are listed misses of the rule.
     - ``plan:sensitivity`` (release 3)
   * - Tables at three corners for three flavours pass 60 minutes of CI.
     - high
     - CI characterises tt only; ff and ss are made by the release run and
       re-simulated by signoff. The time step grows with the slowest edge.
     - the CI time of each landing
   * - Reading the kit's Liberty and then ucslew's gives Warning 1111 for every
       shared arc; the other order times nothing.
     - medium
     - OpenSTA reads one set of libraries per run; measured load models are
       held against transistor-level runs.
     - the opensta check, which reads the kit's files of one flavour per run;
       the spice-paths check for the measured models
   * - Rows for parts not yet built could name an accuracy check and keep CI
       green on SIGNOFF OPEN.
     - medium
     - The pending check fails when a row's key names an accuracy check that
       exists (caps-rerun, miller-rerun, kit-caps, signoff's arcs and
       reference).
     - the pending check's tests
   * - INVx1 at 240 ps and 8.64 fF between kit grid points is 2.9 % off
       bilinear interpolation.
     - medium
     - Grids are refined wherever the estimated error between points is over
       half the bound.
     - ``refinement_splits_only_the_curved_axis``; ``ucslew check unseen``;
       signoff's arcs check between points

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With tables written and C_switch as the pin capacitance, OpenSTA times a
       NAND3xp33 driving four NAND3xp33 A pins about 20 % slow, while
       spice-paths judges only the ``miller`` model, which OpenSTA cannot use.
       ``tests/cases/review/fanout4_nand3.sp`` (R, tt, 20 ps input) gave
       23.89 and 18.74 ps with the four pins against 28.36 and 22.77 ps with a
       lumped 4 x C_switch: 19 and 22 % slow.
     - high
     - The chains are also timed with the written Liberty under the
       ``liberty`` load model and gated at 10 % against ngspice.
     - the written-paths check, which gates OpenSTA on each written library
       (seventh set)
   * - The ``miller`` model takes the receiver's swung share of C_miller when
       the driver crosses its upper slew threshold. On a falling edge that is
       crossed at the start, so the load falls to C_gate. In the same deck, a
       receiver's output had moved -0.005 V when the falling driver crossed
       90 %, and 0.237 V (34 % of its swing) when it crossed 10 %.
     - high
     - The share is taken at the end threshold of the driver's edge: upper on
       a rising edge, lower on a falling edge. One rising and one falling
       stage delay are compared with ngspice.
     - the spice-paths check, which prints the fanout-4 driver's rise and fall
       stage delay beside the path ends; the unit test ``miller_load_by_hand``
   * - The kit's cell netlists carry extracted RC (``PM_`` subcircuits and
       coupling capacitors), so the specification's 10 % median for extracted
       netlists applies, not the 25 % for plain ones.
     - medium
     - kit-caps gates the per-flavour median at 10 %. For the tables, the
       locked limits file sets signoff's own median bar to 10 %
       (``reference_plain_pct``), so signoff gates them.
     - kit-caps; ``plan:nldm-tables`` (release 4)

Third set of cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 11. AOI22xp5 R with A1 switching, A2 = 1, B1 = B2 = 0 at
       2.88 fF: the true arc gives a fall slew of 42.20 ps, OpenSTA 43.29 ps
       from the A2·B1'·B2 arc, whose ``when`` is false. MAJIxp5 with B = 1,
       C = 0: 57.62 against 58.98 ps.
     - high
     - Arrival through the true conditional arc alone; slew the largest over
       every arc, false ``when`` arcs included. At 20 ps input the MAJIxp5
       figures recur (58.9828 ps); no input slew from 5 to 320 ps gives the
       AOI22xp5 figures, and OpenSTA prints 43.2285 against 42.1356 ps at
       20 ps, which the case uses.
     - the opensta check on tests/cases/conditional/ (R, L, SL); the unit test
       ``true_conditional_arc_carries_the_arrival_and_every_arc_the_slew``
   * - Finding 13. yosys-abc crashes on a library without BUFx8 or INVx1 and
       aborts without NAND2xp33; a cell that misses a gate is left out of its
       library.
     - medium
     - Map with the ABC script ``+strash;map;topo``, which needs no buffer,
       and fail a library without an inverter or a two-input NAND by name
       before Yosys starts.
     - the yosys-map tests: a library without BUFx8 maps and proves; without
       INVx1 or NAND2xp33 it fails by name with no Yosys log
   * - A generated 2000-instance netlist had 2834 of 26 552 figures more than
       0.01 % off OpenSTA while every hand-written chain matched. OpenSTA's
       delay calculation ignores constants: a pin that gates hold constant
       still passes its slew on (NAND2xp33 g46_29, 38.84 against 34.73 ps),
       while a pin tied to 1'b0 sets no slew (XNOR2xp5 g6_36). Its arrivals
       skip an input that the constants leave with no say (OAI21xp5 g15_30
       with A2 = 1: no arrival through A1).
     - high
     - Slews from every arc whatever the constants, except arcs from tied
       pins; no arrival through an input that the constants make irrelevant.
     - the opensta check on tests/cases/random/layered2000.v; the unit tests
       ``tied_pins_set_no_slew_and_held_pins_do`` and
       ``input_that_constants_leave_without_say_carries_no_arrival``
   * - yosys-abc keeps a copy of each library under ``TMPDIR``, keyed by path
       and modification second: a library rewritten within a second mapped to
       a cell no longer in it.
     - medium
     - Each Yosys run of the check gets a fresh ``TMPDIR`` of its own under
       build/.
     - the yosys-map test
       ``library_rewritten_within_a_second_maps_with_new_cells``
   * - The ``miller`` model with C_gate taken from a state in which side
       inputs hold the output timed tests/cases/chains/nand3_fanout4.v (R, tt)
       10.5 % fast at y1 rising, and the NAND3xp33 driver's falling stage
       13.3 % fast. NAND3xp33 A with B = C = 1 and its output held by an ideal
       source takes 0.320 fF rising and 0.363 fF falling against 0.285 and
       0.293 fF held by B = C = 0: the stack's internal nodes move with A in
       the switching state and not in the held ones, and that charge was
       counted as Miller charge, which the model scales down.
     - high
     - C_gate is the source-held value in the state that gave C_switch, so
       C_miller is the output's swing alone; every pin gets a source-held run
       of its switching states. Worst ``miller`` error on the case -5.7 %
       (y1 falling), driver stage within 1 %.
     - the spice-paths check on nand3_fanout4 (R, L, SL); the unit tests
       ``gate_is_source_held_in_the_switching_state`` and
       ``every_pin_gets_a_source_held_job_over_its_switching_states``
   * - The kit's tables come from a shaped pre-driver waveform, while the
       deck drives its input with a linear ramp. INVx1 R driving 2.88 fF from
       a port: at a 10 ps ramp ngspice gives 17.24 and 15.05 ps (rise and
       fall) against the table's 17.31 and 14.84 ps; at 40 ps, 26.78 and
       24.36 against 28.24 and 24.58 ps, so the table is up to 5.4 % slow
       on the first stage at slow inputs.
     - medium
     - None needed within the 10 % gate: chains start from 10 to 40 ps
       inputs and the gated model meets it; the figure is kept here as the
       first stage's share of any path error.
     - ``ucslew spice`` and ``ucslew sta`` on a one-cell netlist (the run is
       not committed)
   * - Finding 12. A 0.05 ps time step on every sensitivity point would take
       CI past its budget: 612 runs at about 24 000 time points each at the
       heaviest NAND3xp33 load.
     - high
     - Sensitivity points run under the ordinary time-step rule (0.5 ps at a
       20 ps input). One 0.05 ps run stays as the check's second simulation:
       NAND3xp33 R, pin A, B = C = 1, 2.88 fF gives a rise-slew change of
       1.0710 ps in the check against 1.0734 ps from the hand-written deck.
       CI runs the fixed sample (every R arc at the reference point and the
       heaviest load, L and SL at the reference point).
     - the unit test ``second_simulation_of_nand3_a``; the CI time in
       doc/benchmark.md
   * - Finding 14. A card guard that fails when no pmos value was replaced
       stops the nmos_shift fault on an error, before a value is measured.
     - high
     - The guard compares the copy with the card and needs exactly one
       ``dvtshift`` raised by 0.01 V in every model of the polarity that the
       code targets, none changed in the others and no other text changed.
       Under the fault the guard passes and NAND3xp33 A's rise slew moves
       0.001 % of its nominal value at the reference point.
     - the fault nmos_shift, whose command fails with the rise-floor message;
       the unit test ``guard_refuses_wrong_copies``
   * - Finding 15. Multi-stage arcs listed as misses although they pass the
       rule.
     - medium
     - Every arc is judged by the same rule and the stage class is a column.
       In the CI sample XNOR2xp5 A with B = 1 gives 3.4 % (R, reference) and
       BUFx8 9.5 % (R, 46.08 fF); both pass.
     - the sensitivity report; the stage-class tests in src/kit/stages.rs
   * - Finding 16. Six SL arcs miss the 10 % rule at the reference point:
       AOI22xp5 A1 and A2 with the B pair low (17.2 and 15.4 %), OAI21xp5 B
       with A1 = 1, A2 = 0 (16.9 %), MAJIxp5 C with A = 0, B = 1 (13.0 %) and
       B with A = 0, C = 1 (10.9 %), and XNOR2xp5 B with A = 1 (11.6 %). In
       each the fall gets faster by 0.039 to 0.088 ps per 0.01 V while the
       rise slows by only 0.23 to 0.67 ps. Over the three loads the fall
       change stays between -0.034 and -0.112 ps while the rise change grows
       with the load, so the ratio is 1.7 to 2.1 % at the heaviest load
       (doc/sensitivity_tt.md).
       The cause inside the cells was not traced. A 0.05 ps re-run of the
       AOI22xp5 A1 decks gave 17.4 % against 17.2 % at 0.5 ps, so the time
       step does not make the miss. All six pass at the heaviest load.
     - medium
     - None in the method: the rule is the specification's. The six arcs are
       listed in ``signoff/pending`` by name with their ratios.
     - ``ucslew check sensitivity``; the re-run decks are the ones that
       ``ucslew sense`` writes to build/sense/SL_tt/, with the ``.tran``
       step changed to 0.05 ps (the changed decks are not committed)

Fourth set of cases
-------------------

These came from ``.ci/run`` on fresh clones under ``env -i`` (so with no
``TERM``), from trying the commands on a fresh clone with the README alone,
and from a random draw of twelve single changes to the sources (seed
20261220) whose survivors were kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Under ``env -i`` the yosys-map unit test hung in 3 of 3 tries, with
       ``yosys.bin`` blocked reading yosys-abc's output and ``yosys-abc -s``
       blocked in ``select`` on its input, both at 0 % CPU. Traced with
       strace: Yosys 0.69 sends ``source TMPDIR/yosys-abc-XXXXXX/abc.script``
       down a pipe, and yosys-abc reads it through readline. With ``TERM``
       unset or ``dumb``, readline works in 80 columns and echoes a longer
       line sideways (``\r<`` and its tail). yosys-abc then ran the script,
       printed ``YOSYS_ABC_DONE`` and its next prompt and waited for input,
       while Yosys went on reading the pipe. The reason inside Yosys was not
       traced. The same script hung with a 52-character ``TMPDIR`` under
       ``TERM`` unset or ``dumb``, and passed with ``TERM=xterm``, with a
       4-character ``TMPDIR``, or with ``COLUMNS`` at 200 or 8192.
     - high
     - Yosys is started without ``TERM``, with ``COLUMNS=8192`` (PATH_MAX is
       4096, so the line fits) and ``INPUTRC=/dev/null``, so its child sees
       the same line editor whatever the caller's terminal.
     - ``real_yosys_maps_without_a_terminal_type``, which maps in a folder
       whose ``source`` line passes 80 columns under ``env -u TERM`` and
       ``TERM=dumb``, and reads the environment Yosys is given. With
       ``COLUMNS`` taken out it failed on the hang guard after 30 s.
   * - No external program had a guard, so a deadlock lasted until something
       outside killed it.
     - high
     - Every ``ngspice -b``, OpenSTA and Yosys run is watched from a second
       thread. When the process and its children use no CPU time for
       ``hang_guard_s`` (300 s, ``[programs]`` in ucslew.toml), the tree is
       killed and the run fails, naming the program, its command line and
       its log. A slow run still uses CPU, so the guard ends deadlocks only.
     - the unit tests of src/guard.rs (a stand-in that sleeps for ever under
       a 2 s period, a sleeping grandchild, a busy child under an idle
       parent); ``hung_ngspice_is_ended_by_the_guard``,
       ``hung_yosys_is_ended_by_the_guard`` and ``failed_runs_fail`` of the
       opensta check and of the hand deck, each with a 2 s period
   * - Fault draw survivor: the sensitivity rule line printed 0.05 % with
       ``RISE_FLOOR * 10.0`` and nothing noticed.
     - low
     - A test reads the printed rule line.
     - ``rule_line_gives_both_limits`` (failed with the change)
   * - Fault draw survivor: with the SDC reader's backslash arm negated,
       ``{a\b}`` inside braces was accepted. A second, identical arm could
       never be reached.
     - low
     - The second arm is removed; a backslash inside braces is taken only
       before a line end.
     - ``backslashes_inside_braces`` (failed with the change)
   * - Fault draw survivor: ``spice``'s status line printed a step ten times
       too small with ``step * 1e11``, and no test read it.
     - low
     - The line comes from one function.
     - ``run_line_gives_the_planned_timeline`` (failed with the change)
   * - ``spice --ring`` printed "mean of periods 6 to 10" while the code
       averages the periods between rising crossings 10 and 20.
     - medium
     - The label comes from the same constants as the mean: periods 11 to
       20.
     - ``mean_label_names_the_periods_averaged``
   * - ``-j 0`` was taken by ``sta`` and refused by ``spice`` only after its
       deck was written.
     - low
     - The command line refuses a worker count under 1 for every command.
     - ``zero_jobs_is_refused_by_every_command``;
       tests/command_line.rs
   * - An SDC with no ``set_input_transition`` timed with 0 ps input slews
       and said nothing.
     - low
     - ``sta`` and ``ring`` print a note naming the ports whose slew is
       0 ps, as OpenSTA then assumes.
     - ``unset_transitions_are_noted``
   * - Two ``ucslew characterise`` runs started at once on one build folder
       (R, ``-j 1``, one with ``--cells NAND3xp33,AOI22xp5`` and one with
       ``--cells NAND3xp33,OAI21xp5``) both printed
       ``wrote .../lib/ucslew_R_tt.lib (2 cells)`` and exited 0; the file
       held NAND3xp33 and AOI22xp5 only.
     - medium
     - ``characterise``, ``check``, ``sense`` and ``bench`` take an advisory
       lock (flock) on ``build/.lock`` for the whole run and write their pid
       and command line into it; a second run is refused at once, naming the
       holder and the lock file. The same two runs then gave one refusal and
       a library holding the other run's two cells.
     - tests/build_lock.rs: ``build_lock_two_characterise_runs_on_one_folder``
       and ``build_lock_refused_runs_name_the_holder_and_keep_the_library``
   * - Two ``spice`` runs of one netlist under different constraints wrote
       the same build/spice/ deck, so one run could print the path of the
       other's deck.
     - low
     - The deck's name ends in the first 12 digits of its SHA-256.
     - ``decks_of_one_netlist_under_other_constraints_keep_their_own_files``

Fifth set of cases
------------------

These came from a random draw of ten single changes to the sources outside
the test modules (seed 20261221, 964 candidate lines), run against
``cargo test --release --locked``: five were caught, four survived and one
sent a test into an endless loop. Each survivor's test below was run with
its change applied to a copy of the sources and failed there.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Fault draw survivor: with the SDC reader's arm for a backslash right
       after ``]`` or ``}`` looking ten characters on, a continuation straight
       after a bracket or brace was refused. Every continuation test had a
       space or a bare word before the backslash.
     - low
     - A test continues lines straight after ``]`` and ``}``.
     - ``continuation_right_after_a_bracket_or_brace``
   * - Fault draw survivor: with ``||`` made ``&&`` in ``DeckJob::check``, a
       simulator job took a parameter named ``""``, ``"a b"`` or ``"a=b"``.
     - low
     - A test gives five garbled names and one plain one.
     - ``malformed_jobs_are_refused``
   * - Fault draw survivor: with the drive test of the stage classifier
       negated, two spellings of one input (``A`` and ``a``) at opposite
       levels no longer failed, and one net named twice at one level was
       refused.
     - low
     - A test drives one net through two names, both ways.
     - ``one_input_named_twice``
   * - Fault draw survivor: the spice-paths summary row printed each model's
       worst error ten times too large with ``1000.0``, and no test read it.
     - low
     - The row comes from one function, and a test holds the per-point table
       and the summary row against errors worked out by hand (+5.0 %,
       -10.0 %, +12.0 %, +25.0 %), with the worst taken on rise for two
       models and on fall for the other two.
     - ``printed_rows_against_a_hand_calculation``
   * - With the stage classifier's settle loop ending on a change instead of
       on no change, two tests failed and ``unsettled_and_floating_nets_fail``
       looped for ever, since the loop had no bound.
     - medium
     - The loop runs at most one pass per net plus one (each pass but the
       last settles a net) and then fails, naming the cell, its input state
       and the nets still unsettled. With the same change the test now fails
       at once: ``latch.sp: cell LATCH_nokit with A=0: the nets do not settle
       within the pass limit of 6; still unsettled: Y q``.
     - ``settling_stops_at_its_pass_limit``
   * - tests/build_lock.rs needed the first ``characterise`` run to be still
       alive when the second started, so a fast enough machine would fail it.
     - low
     - The test makes the first run's prepared cell file a FIFO, which the
       run reads after it takes the lock; with no writer the read blocks, so
       the first run holds the folder until the test kills it.
     - ``build_lock_two_characterise_runs_on_one_folder``
   * - ``ucslew check pending`` started outside the repository failed, but
       left build/.lock and build/reports/check_pending.txt behind.
     - low
     - ``check`` and ``sense`` look for signoff/pending in the current folder
       before they take the build lock, and fail naming the folder.
     - ``checks_outside_the_repository_leave_nothing``
   * - ``make bench-sta`` started OpenSTA without the hang guard that every
       other OpenSTA run has.
     - low
     - ``ucslew guard --log FILE PROGRAM ...`` runs any program under the
       same guard, and scripts/bench_sta.py starts both timed tools through
       it.
     - tests/command_line.rs (``guard_ends_a_sleeping_program_after_the_configured_period``
       and three more); the script's ``--self-test``

Sixth set of cases
------------------

These are findings 17 to 19 of the review of the release 4 work orders,
and the cases found while building the timing tables (R, L and SL at tt).

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 17: a time step of a tenth of the faster transition, with
       no ceiling, moved NAND3xp33 R's slews at 320 ps and 23.04 fF by
       0.44 % against a 0.05 ps step.
     - high
     - The step never passes 8 ps, and ``ucslew check time-step`` holds
       every delay and slew at three points of each R cell to a 0.05 ps
       run within 0.1 % or 0.05 ps.
     - ``ucslew check time-step`` (in ``check all``); ``step_rule_limits``
   * - With a tenth of the faster transition and the 8 ps ceiling, the
       time-step check failed at the reference point (20 ps, 2 ps step) on
       five of eight R cells: INVx1 fall slew 41.895 against 41.821 ps
       (+0.074 ps, 0.18 %), NAND3xp33 rise slew +0.062 ps, MAJIxp5,
       OAI21xp5 and BUFx8 fall slews +0.054, +0.052 and +0.051 ps.
     - high
     - The step is a twentieth of the faster transition, still between
       0.5 and 8 ps. The check then passed on all 24 points; its worst
       figure was XNOR2xp5's rise delay at 320 ps and 23.04 fF, +0.12 ps
       (0.085 %).
     - ``ucslew check time-step``
   * - Finding 18: a cell left out of a library made other checks fail
       instead of showing a listed row.
     - high
     - A chain or mapping of the yosys-map and opensta checks that needs a
       cell its written library lacks is reported by name as not mapped or
       not timed, and passes only while ``signoff/pending`` holds the cell's
       ``ucslew:liberty:CELL/CORNER/present`` row.
     - ``library_without_inverter_passes_only_with_its_row``,
       ``opensta_mapped_case_without_nand_passes_only_with_its_row``,
       ``left_out_rows_pass_only_when_listed``
   * - Finding 19: a ``when`` on every arc cannot match the kit's arcs.
     - medium
     - A pin with one sensitising state gets one group without ``when``;
       ``when`` and ``sdf_cond`` are written as the kit writes them, and a
       default group only where the states share a sense.
     - ``groups_match_kit``, which reads the kit's Liberty of each flavour
       and holds every group, sense and string in both directions
   * - The estimate runs sized their windows at 60 ps per fF, so BUFx8's
       368.64 fF corner asked for 354 427 time points, past the budget of
       200 000.
     - medium
     - The window is sized from the load's share of the kit grid's largest
       load, since the kit sizes each template to the cell's drive.
     - the settle test of every table run
   * - With the estimate's step taken from its generous window (4 to 8 ps
       at a 5 ps input slew), five L and SL runs stopped on "Timestep too
       small".
     - medium
     - The estimate's step follows the input slew, as the rule does.
     - a full ``characterise`` of R, L and SL
   * - One AOI22xp5 SL point of about 5 500 ended its transient at its
       first breakpoint (10 ps, 210 rows), and ngspice printed that it had
       stopped its background thread when the first measure was sent. The
       same deck ran to its end in ``ngspice -b``.
     - medium
     - After a run's end callback the session waits until ngspice clears
       its running flag before it sends the next command. That did not stop
       it: in a later CI run an OAI21xp5 SL point (160 ps, 11.52 fF) ended at
       1.52 ns of about 2.8 ns, with no error, and the same point passed in
       every other run. A failed table point is now run once more, alone,
       from a fresh load of its deck, and the run prints that it was; a
       second failure fails the cell. The cause inside ngspice was not
       traced.
     - ``failed_point_runs_once_more_then_fails_its_pin``; the point's
       failure message names the deck kept in the run folder

Seventh set of cases
--------------------

These are finding 20 of the review of the release 4 work orders and the cases
of the capacitance study (doc/sta.md), from ``ucslew check written-paths`` and
``signoff run signoff/ucslew.toml --only faults`` on commit 9cb67fb.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With C_switch as the upper range end, OpenSTA on the written library
       was slow by up to 10.75 % (R, chain16_all_fanouts, y rise), 10.74 %
       (L, chain08_heavy_buffer) and 10.95 % (SL, chain10_xnor_first), past
       the 10 % limit in every flavour.
     - high
     - The written edge values and upper range ends are C_eff: C_gate plus
       the Miller share at a 20 ps input edge and the grid's middle load.
       The worst errors became −6.31 %, +5.08 % and +4.51 %.
     - the written-paths check; caps-rerun holds C_eff to direct runs
   * - Finding 20: an option that drops C_low from the file can disarm the
       xnor2_swapped fault, since ucslew's XNOR2xp5 R pin B has rise and
       fall C_switch 0.05 % apart.
     - medium
     - C_low stays the lower end of each range. Under C_eff the swap is
       caught on pin B's rise and fall values, 0.7054 against 0.7509 fF
       (−6.1 %), and on the lower ends, 0.6833 against 0.7356 fF (−7.1 %).
       The README's fault table quotes these.
     - faults ``xnor2_swapped`` and ``miller_dropped``;
       ``swap_with_equal_edges_is_caught_on_the_lower_ends``
   * - Under C_eff, the miller_dropped patch writes C_gate, which differs
       from C_eff by the share times C_miller only: on NAND3xp33 R pin B
       rising, 0.3655 against 0.3803 fF, 0.015 fF, inside the 0.02 fF bound.
     - low
     - None: no bound is eased. The fault is still caught on pin A, 0.3198
       against 0.3493 fF (−8.4 %) rising and −6.2 % falling.
     - fault ``miller_dropped``
   * - XNOR2xp5 B with A = 1 loads a driver like 0.786 fF (R); C_eff, from
       C_switch's state only, was 0.705 fF: a parity chain timed 10.9 % fast.
     - high
     - C_eff bounds every switching state from reference runs.
     - written-paths held_side cases

Eighth set of cases
-------------------

These came from ``ucslew check opensta`` on gcd, synthesised by the kit's flow
(R, tt, its own 1_synth.sdc), and from small probes of OpenSTA 3.1.0 beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - The calculator dropped the kit's timing groups from an output pin
       (HAxp5 and FAx1, CON to SN), taking OpenSTA's Warning 1212 to mean that
       OpenSTA drops them. OpenSTA keeps them: ``_283_/A`` arrived 16 % early
       (98.30 against 117.25 ps), through ``_511_/CON`` to ``_511_/SN``.
     - high
     - Arcs from a cell's other output are timed from that output's arrival
       and slew, forward and back; ``combinational_rise`` and
       ``combinational_fall`` groups give only their own edge.
     - ``arc_from_another_output_is_timed``; the opensta check on gcd
   * - With ``set_driving_cell``, the calculator added the driving cell's
       whole delay at the port's load: 13.04 against OpenSTA's 3.74 ps
       (tests/cases/drive/inv_nand.v).
     - high
     - The receivers take the cell's delay at the load less its delay at no
       load; the port keeps its input delay and takes the cell's slew.
     - ``driving_cell_and_case_analysis_by_hand``; the drive case in the
       opensta check, R, L and SL
   * - OpenSTA prints a required time and slack of 0 at a port that
       ``set_case_analysis`` holds, with or without a clock, and the
       propagated input transition as the slew of an ideal clock's pins while
       timing their arcs at 0 ps.
     - medium
     - The calculator gives the same figures, and doc/sta.md says so.
     - the drive case and ``calculator_meets_the_clocked_sample``
   * - OpenSTA prints escaped names without the backslash and the closing
       space, so an escaped scalar ``\a[0] `` and bit 0 of bus ``a`` print
       alike; the opensta check matched names as written, and every pin of
       gcd's escaped register instances came out missing on one side.
     - medium
     - ucslew prints names as written; the check meets OpenSTA's names
       through ``opensta_name`` and fails where two of ucslew's names print
       alike.
     - ``escaped_names_meet_opensta_names``

Ninth set of cases
------------------

These are finding 21 of the review of the release 4 work orders and the cases
found while building ``ucslew path`` and ``ucslew check design-paths`` on gcd,
synthesised by the kit's flow (R, tt, its own 1_synth.sdc), with probes of the
kit cells in ``ngspice -b`` beside them (doc/path.md).

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - 21: a path from an input port with no input transition gives a zero
       time step. The flow's SDC sets no input transition, so STA gives every
       port 0 ps, and a ramp of STA's slew with a step of a tenth of it gives
       ngspice non-increasing PWL points and an invalid TSTEP.
     - medium
     - The 0.5 ps floor on the step stays; a start whose STA slew is under
       1 ps is driven by a 1 ps ramp, printed beside STA's figure.
     - ``start_ramp_is_raised_just_under_its_floor``; the port case of
       design-paths (``req_msg[22]``), which must report a raised ramp
   * - Kit cells outside the catalogue leave ngspice's operating point
       unsolved at the default current tolerance of 1 pA: AND3x1 fails with
       "trouble with node x1.n_m0_d" in five of its free-mode states; FAx1,
       NAND2x1 and NOR2x1 fail gmin and source stepping, and the transient
       operating point then creeps (16 of 282 capacitance decks of twelve gcd
       cells ran past 60 s, or failed). gcd's first cut failed the same way.
     - high
     - Decks of cells outside the catalogue, and every cut, carry
       ``.option abstol=1e-10 noopiter``; all 282 decks then solve in under
       a second each, and the 266 that solved before moved by at most
       0.09 % in charge (a probe, not repeated in CI). Catalogue and
       ``ucslew spice`` decks keep the defaults and their hashes.
     - both design-paths cases, whose pin figures and cuts need it;
       ``one_output_jobs_match_the_catalogue`` for the catalogue's decks
   * - A deck whose transient operating point creeps is not stopped: the
       first gcd run sat for over 15 minutes on four cores with 15
       capacitance jobs left. The hang guard does not end it, because
       ngspice keeps using CPU, and the point budget counts accepted time
       points, which a creeping operating point does not reach.
     - medium
     - Not fixed: the solver options above remove every case found on
       gcd, and no count-based limit on the operating point's iterations
       is set yet.
     - open; named in the closing note of this work
   * - With ``--from`` or ``--through``, the path command held the sum of
       the stages to the arrival of the whole run at the path's end:
       ``req_msg[22]`` through ``_450_/B`` summed to 134.19 ps against
       599.28 ps, the arrival of another path into the same register pin.
     - medium
     - The stages are held to the arrival that the calculator's own path
       gives at its end.
     - the port case of design-paths
   * - A side input of a path cell on one of the path's own nets (a path
       that reconverges) cannot sit at DC, and a receiver whose two inputs
       share a side net cannot take two levels from its C_switch state.
     - medium
     - The first is an error naming the pin, instance and net; the second
       takes the first level set on the net.
     - ``a_side_input_on_the_path_fails_naming_the_cell``,
       ``cut_holds_receivers_and_lumps_their_outputs``
   * - A timing group without ``when`` names no state. gcd's worst path has
       such groups on INVx1, HAxp5, AND3x1, NOR2x1, OR4x1, NAND2x1 and
       OA21x2.
     - medium
     - The state is that of the slowest conditional arc of the same pin
       where the cell has one, else the only state that switches every
       stage of the instance; where several do, the first in pin order,
       with their count in the report. On gcd's two paths every such group
       had one state that switches.
     - ``group_without_when_takes_the_slowest_condition_in_both_orders``,
       ``a_state_that_does_not_switch_fails_naming_the_cell``
   * - No input port of gcd reaches a HAxp5 or FAx1 pin: read from the
       netlist, the fan-in of every adder input starts at registers, so a
       path through an adder from a port does not exist.
     - low
     - The worst setup path carries the adders (four HAxp5 and six FAx1 CON
       stages); the port case starts at ``req_msg[22]`` and passes OR2x2,
       AO21x1 and OA211x2.
     - tests/cases/design_paths/gcd.toml, whose comment says how the cases
       were chosen
