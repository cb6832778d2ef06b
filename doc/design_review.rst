.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings of the plan and what covers them
.. ------------------------------------------------------------------------------

=========================
KUVAS design review table
=========================

1 Findings of the first review
==============================

Three reviewers read the plan once before design work. The table below lists each
serious finding with its failing case, its severity, the fix now in the design,
and the test or run that covers it in this project. Where the cover belongs to a
step that is not built yet, the row says so and the step stands on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Whole library does not fit CI
     - 432 sweeps of about 215 points at 100 to 200 ms a point is 9,000 to
       18,000 core-s against 7,200 for all of CI on 2 cores
     - serious
     - CI builds the fixed sample of ``library.toml`` (``make sample``) and
       signs it off with ``signoff/kuvas.toml``; ``make lib`` and
       ``make signoff-full`` with ``signoff/kuvas_full.toml`` take the whole
       library
     - ``.ci/run`` prints the core-seconds of the characterisation, the cost
       of one point and its own wall time with the core count
       (``kuvas.costs``)
   * - R2
     - Time-step rule breaks the point budget
     - a step of 1/50 of a 5 ps ramp made points cost 200 ms, and INVx8 at
       368.64 fF 4 s
     - serious
     - the largest step is 1/50 of the ramp plus the expected output window
       (``decks/arc.sp.j2``); the ramp corners are PWL breakpoints; the window
       is doubled in the deck, at most three times, when the output has not
       settled
     - ``kuvas step-study`` (``make step-study``, run in CI, bound 0.5%);
       per-point cost printed by ``.ci/run``
   * - R3
     - Cache key misses the cell netlist
     - a raised A_n rewrote the aged netlist but not the deck text, so cached
       figures of the old shift were reused
     - serious
     - each deck carries, as comment lines, the SHA-256 of the netlist, the
       model card, the OSDI file and ``.spiceinit``, and the ngspice version
       (``kuvas.engine.render``)
     - ``tests/test_engine.py::test_changed_source_value_misses_the_cache``
       and the tests of the simulator version and of a changed value with the
       old size and time; the device decks of ``kuvas extract`` hold the
       device text itself, ``tests/test_extract.py::test_changed_shift_or_mobility_changes_the_deck_key``
   * - R4
     - "Four times the tolerance" misread as a 20% median
     - below 40 ps the tolerance is 2 ps, so a 20% increase of a 31 ps entry
       moves it 6.3 ps against 8 ps
     - serious
     - the figure is the median over delay entries of
       (aged - fresh) / max(0.05 aged, 2 ps) per flavour; the test profile
       was sized on it (dVth_n 120 mV, dVth_p 160 mV)
     - ``kuvas derate --check`` (``make shift-check``) gates CI per flavour;
       ``tests/test_figures.py::test_shift_check_just_above_four``,
       ``::test_shift_check_just_below_four`` and
       ``::test_short_flavours_just_past_the_bound`` (both orders)
   * - R5
     - Planted faults invisible to signoff
     - patched netlists and the Liberty built from them agree; n and m
       exchanged give 3.4e71 V (6.8e71 V with the present test profile)
     - serious
     - test profile with duty factor 0.5; shifts above VDD/2 rejected; value
       tests on dVth against literal hand calculations; sign and value of
       every source read back from the written netlist
     - three ``[[fault]]`` entries in ``signoff/kuvas.toml`` with patches in
       ``tests/faults/``, each caught on a value by
       ``tests/test_ageing.py::test_test_profile_shift_against_hand_calculation``
       or ``tests/test_netlist.py::test_aged_sources_read_back``; VDD/2 just
       inside and just past in ``tests/test_ageing.py``; for the device study
       ``tests/test_extract.py::test_study_shift_limits``,
       ``::test_aged_device_source_sign`` and
       ``::test_profile_state_moves_by_the_hand_calculation``
   * - R6
     - A dropped table leaves a half cell
     - INVx1 without its fall tables passed OpenSTA, Yosys and the liberty
       check
     - serious
     - a cell with a failed point, a table that misses after refinement or a
       missing table is left out of its corner's library whole, and the merge
       names it
     - ``tests/test_characterise.py::test_failed_cell_is_left_out_whole`` and
       ``::test_cell_file_missing_a_table_is_left_out``;
       ``tests/test_path.py::test_mapped_cell_the_library_lacks_fails``
   * - R7
     - Derate ratio blows up at small delays
     - 0.35 to 15.94 ps gives a ratio of 45
     - serious
     - ratios only where the fresh delay is at least 40 ps; the entries
       below are reported as an increase in ps
     - ``tests/test_derate.py::test_ratios_floor_and_largest`` (negative,
       near-zero, just below 40 ps and normal entries, both orders)
   * - R8
     - Decoder deck fails its own failure rule
     - at reltol 1e-3 the whole decoder converged with a singular-matrix
       warning during gmin stepping
     - serious
     - a point fails on errors, an unset pass flag, missing values and
       unsettled rails, never on warnings printed while the operating point is
       found
     - ``tests/test_engine.py::test_gmin_warnings_are_no_failure``; the
       decoder path deck reads its point through the same rule (R11)
   * - R9
     - Largest pin capacitance spends the path budget
     - STA was 8.6 to 9.3% above ngspice on the decoder path with the largest
       capacitance over side states
     - serious
     - rise and fall capacitance are the mean over side states, and
       ``capacitance`` is the larger of rise and fall
       (``kuvas.characterise.read_capacitance``); the ``_range`` attributes
       first written with the extremes are no longer written (R10)
     - ``tests/test_characterise.py::test_pin_capacitance_against_a_series_resistor``
       (a second simulation of another kind); the decoder path check in CI
       (R10)

2 Minor findings
================

The minor findings below were fixed in the design, each with the test or run
named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Finding
     - Fix
     - Covered by
   * - The cache stored the deck text
     - the cache holds the key and the parsed figures only, and a build prunes
       the keys it did not use
     - ``tests/test_engine.py::test_cache_holds_no_deck_text``,
       ``::test_prune_keeps_used_keys``
   * - A failed transient prints finite zeros
     - each point prints a pass flag set by the deck, and measures start at an
       unset value that fails the point
     - ``tests/test_engine.py::test_fault_fails_its_point_only``
   * - Settling bound was 1% and 2%
     - 1% of the supply throughout (``decks/arc.sp.j2``)
     - ``tests/test_characterise.py::test_point_that_does_not_settle_fails``
   * - The Arrhenius term divided by zero at 0 C
     - temperatures in kelvin
     - not built yet: a profile naming Ea is refused until the next ageing
       issue (``tests/test_ageing.py``)
   * - delta is 0/0 at zero shift
     - reported as undefined
     - not built yet: ``extract:study``
   * - The kit writes ``capacitance`` as the larger of rise and fall
     - the writer follows the kit (``kuvas.liberty.cell_lines``)
     - signoff ``arcs`` capacitance items of the CI run

3 Cases of the second review
============================

The second review read the plan and the specification without simulating. Each
case that held for the plan is listed below with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - The netlist step could put the n shift on the p devices, or leave a
       transistor without its source, and no check compared the size of each
       source with the model
     - the test profile has unequal shifts (120 mV for n, 160 mV for p), and
       the read-back requires exactly one source per transistor, between its
       gate net and its gate, with the signed value of its polarity
     - ``tests/test_netlist.py`` read-back tests
   * - 2
     - A newly chosen profile older than the netlists left the previous
       profile's aged library in place
     - ``build/netlist/profile.stamp`` holds the profile's path and SHA-256
       and is rewritten only when they change; every aged netlist depends on
       it, and the merge refuses an aged cell built with another profile
     - ``tests/test_make.py::test_older_profile_still_rebuilds_the_aged_netlist``,
       the ``tests/test_netlist.py`` stamp tests and
       ``tests/test_characterise.py::test_aged_cell_of_another_profile_is_refused``
   * - 3
     - Activity stress from signal probability does not measure hot-carrier
       stress, so devices would be ranked wrongly
     - the duty factor of a device must come from the transitions of its gate
       net and the time each spends with gate and drain biased; signal
       probability may serve only a separate bias-temperature term
     - not built yet: the rule stands in the ``activity:stress`` row of the
       pending list

4 Findings of later probes
==========================

The findings below came from probes and a review of the changed plan after the
first cells were built, each listed with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - OpenSTA times a late path with the upper end of
       ``rise_capacitance_range`` and ``fall_capacitance_range``, so the mean
       of R9 never reached STA
     - a mapped three-stage path in R at ``tt`` read 2.00 fF of load from the
       range maxima against 1.42 fF from the means and timed 63.75 ps against
       59.20 ps in ngspice (+7.7%); over twelve worst paths of small mapped
       designs the error was +2.3 to +10.5% with ranges and -2.6 to +4.2%
       without
     - serious
     - no ``_range`` attribute is written; rise and fall capacitance stay the
       mean over side states
     - ``tests/test_path.py::test_opensta_times_the_sum_of_written_capacitances``
       (the load OpenSTA reads for a rising and a falling net of three input
       pins equals the sum of the written rise or fall capacitances); the
       decoder path check of every flavour at both corners in CI (``make
       path``, ``doc/path.rst``)
   * - R11
     - A ``.nodeset`` start does not bring an aged mapped design to its
       operating point
     - an aged mapped design of 21 cells in R failed gmin and source stepping
       with ``.nodeset`` on every net
     - serious
     - the path deck gives every mapped net an ``.ic`` at its logic level,
       starts with ``uic`` and starts the edge after 300 ps; a net more than
       1% of VDD off its level before the edge or at the stop time clears the
       pass flag
     - the aged decoder path deck of every flavour in CI (``make path``);
       ``tests/test_path.py::test_unsettled_deck_fails`` and
       ``::test_deck_that_ends_without_its_value_fails``
   * - R12
     - The decoder shift figure failed in SL with the test profile, and it
       compared two different paths
     - SL aged worst path 97.62 ps timed at 61.33 ps on the fresh library
       gives (97.62 - 61.33) / 9.76 = 3.72, below 4
     - serious
     - the figure is taken on the aged worst path timed on both libraries
       through the same pins and edges; ``profiles/test_eol.toml`` is resized
       to dVth_n = 150.03 mV and dVth_p = 199.97 mV (``doc/ageing.rst``)
     - ``make path`` in CI, which fails below 4 in any flavour;
       ``tests/test_path.py::test_shift_figure_hand_values`` and
       ``::test_gate_on_the_shift_figure``;
       ``tests/test_ageing.py::test_test_profile_shift_against_hand_calculation``
   * - R13
     - The plan's arc structure for AOI22xp33 and XNOR2xp5 contradicted the
       kit
     - the kit writes 16 timing groups for AOI22xp33 (three ``when`` arcs and
       a default per pin), and XNOR2xp5 is positive_unate under one level of
       the other pin and negative_unate under the other, with no non_unate
       arc
     - serious
     - the arc list is the kit's: each ``when`` arc holds its own state, a
       default arc the slowest of every sensitising state at each point, and
       the sense of each arc comes from the truth table over its own states;
       a ``when`` arc and the default share the sweeps of their states
     - ``tests/test_characterise.py::test_truth_tables_and_arcs_match_the_kit``
       (related_pin, timing_sense, timing_type, when and sdf_cond of all 27
       cells against the kit, and the sweeps per cell),
       ``tests/test_kit.py::test_state_dependent_arcs_of_the_kit``,
       ``tests/test_logic.py::test_exclusive_or_over_both_states_is_non_unate``
       and ``::test_exclusive_or_over_one_state_is_unate``
   * - R14
     - A cell left out at one corner cuts the derate check's path
     - with NOR2xp33 in SL removed from the aged library, OpenSTA linked the
       decoder with a black-box warning and timed 41.46 ps instead of
       97.62 ps
     - serious
     - every OpenSTA run links through ``kuvas_link`` of ``sta/kuvas.tcl``,
       which fails on an instance without a library cell; ``kuvas derate``
       uses the cells both libraries hold and fails on a cell missing from
       one of them unless ``signoff/pending`` holds its ``present`` row
     - ``tests/test_derate.py::test_derate_check_fails_on_an_unlinked_cell``,
       ``::test_cell_missing_from_one_library_fails`` (both directions) and
       ``::test_present_row_of_another_corner_does_not_waive``
   * - R15
     - The report would read false errors on default arcs
     - signoff's ``ngspice_ps`` holds the fastest and slowest value over the
       side states it ran; AOI22xp33 R pin A1 rise at 20 ps and 2.88 fF gave
       38.16, 46.02 and 47.34 ps, the default arc holds 47.34 ps, and an error
       taken from the first value reads +24%
     - serious
     - ``kuvas report`` takes a delay's error against the slowest value and
       a slew's as its distance outside the range
     - ``tests/test_report.py::test_delay_against_the_slowest_state_in_both_orders``
       and ``::test_slew_error_outside_the_range`` (two-valued
       ``ngspice_ps`` in both orders)
   * - R16
     - The new sample breaks the plan's characterisation budget
     - AOI22xp33 L (12 sweeps a corner) and XNOR2xp5 SL (4 sweeps, 360 ms a
       point) add about 2,150 core-seconds, for about 3,500 core-seconds of
       characterisation and about 4,000 for CI, 41 min on 2 cores
     - serious
     - the budget is restated from the sweep count; the whole CI run on
       2 cores (60 min) binds, and the sample is never cut to fit
     - CI core-seconds, characterisation core-seconds and the 2-core wall
       time of each run, in section 2 of ``doc/characterisation.rst``

5 Review of the operating-point start
=====================================

The first build of the whole library with the state-dependent cells left six
aged cells out because ngspice found no operating point for some input vectors
(``doc/characterisation.rst`` section 1.1). The start from operating points
found under four simulator settings was built to mend that, and one reviewer
with only the plan's sections 8 and 9 and a description of the change read the
code afterwards and probed it with ngspice in its own folder, using at most two
cores. The review came after the change, not before it. Its findings and what
covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A point that ran and did not settle was run again with other settings
     - NAND2xp33 R at ``tt``, A to Y with B at 0 (no switching): the deck
       drops its last try, so the measures after it print ``Error: measure
       limited to tran``, which read as an ngspice failure
     - serious
     - only a missing result line, a deck error, or an ngspice message about
       the operating point or the time step (``op failed``, ``timestep too
       small``, ``could not be simulated``, ``singular matrix``) runs a point
       again; a point that ran and failed a check never does
     - ``tests/test_characterise.py::test_simulator_failure`` (both kinds of
       message) and ``::test_capacitance_runs_again_only_after_a_simulator_failure``
   * - O2
     - The settings other than the first serve more vectors than the 342-deck
       study suggests
     - AOI22xp33 R aged: the first setting finds 10 of 16 vectors, and the
       all-low vector only the fourth; MAJIxp5 R aged: 4 of 8. The same
       vectors failed again on a second run, each alone and in reverse order
     - serious
     - not mended: the cause was not found (the singular-matrix warnings
       name PEX nodes and the thermal node ``#t`` of BSIM-CMG devices, whose
       SHMOD is 0). The vectors each setting serves are written to every
       cell's status file
     - the counts of the whole-library run in section 3 of
       ``doc/characterisation.rst``
   * - O3
     - A deck took the setting of its vector's operating point and could only
       move on from there
     - MAJIxp5 R aged, A to Y with B low and C high, ran on the fourth setting
       although the first, given the operating point as ``.nodeset``, runs it
       within 0.10%
     - minor
     - every sweep and capacitance deck starts with the first setting and the
       ``.nodeset`` of its vector, whichever setting found that point
     - ``tests/test_characterise.py::test_capacitance_starts_plain_from_its_vectors_point``
   * - O4
     - One table could hold points of two settings
     - NAND2xp33 R aged, A to Y with B high: the fourth setting against the
       first moves a delay by -0.94% (0.12 ps) and a slew by +2.07% (0.96 ps),
       so one point run again would make a kink
     - minor
     - a sweep that ngspice could not run at some point moves, whole, to the
       next setting, with every point simulated so far; the status file
       names each sweep's setting where it is not the first
     - ``tests/test_characterise.py::test_sweep_moves_whole_to_the_next_setting``
   * - O5
     - The plan's rule that a failed point is never replaced no longer holds
       as written
     - a point whose operating point or transient ngspice could not complete
       is simulated again with the next setting
     - minor
     - the project's rule is: a point is simulated with the settings in a
       fixed order, its result comes from the first setting under which
       ngspice completes the operating point and the transient, and a point
       that ran and failed a check is never run again. The plan itself is
       not changed here
     - O1 and O4
   * - O6
     - The shunt settings move floating stack nodes far
     - NOR2xp33 R aged, inner node with both inputs high: 0.702 V with the
       first setting, 0.027 V with 1 TOhm to ground; NAND2xp33 R aged with A
       low and B high: 0.586 V against 0.502 V with 10 GOhm
     - minor
     - the arc and capacitance decks start with the related pin low, so none
       starts from an all-high vector, and since O3 a shunt setting serves a
       sweep only where the first could not run it
     - the settings of each sweep in the status files of the whole-library
       run
   * - O7
     - ``.nodeset`` could change the operating point it starts from
     - none found: NAND2xp33 R aged reached 0.58602 V on its inner node with
       the found, a 0 V and a 0.7 V ``.nodeset``, and 0.58590 V with none;
       the delay was 13.1171 ps against 13.1169 ps
     - none
     - none needed
     - the probe of that review
   * - O8
     - Fresh and aged tables may come from different settings
     - every vector of the 27 cells at ``tt`` was found with the first
       setting; an aged sweep on another setting is compared with a fresh one
       on the first
     - minor
     - the status file names the setting of every sweep that is not on the
       first
     - the status files of the whole-library run

6 Review of the midpoint screen and the pool
============================================

The midpoint screen, the single pool for every corner and the study of the cost
of a point (``doc/characterisation.rst`` sections 1.2, 1.3 and 4) were reviewed
by one reviewer with only the work item and a description of the change. It
read the code at commit 150312d and probed it in its own folder, replaying the
full midpoint sets of run X through the flow and simulating about 1,400
core-seconds of its own on four cores. The review came after the change was
built, not before it. Its findings and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Kinks get past the screen
     - on the kit's slews (5, 10, 20 ... 320 ps) a table flat at 10 ps that
       turns to 1.2 ps/ps at 7.5 ps misses by 1.5 ps at 7.5 ps, and the one
       quadratic of the first interval reads 0.25 ps, a sixth: every
       candidate at 7.5 ps was skipped. Real kinks lie where the input ramp
       ends as the output crosses 10% or 90%: NAND3xp33 SL at ``tt``, A to Y,
       fall_transition at 0.36 fF turns at about 31 ps and was read at 8.6
       times below its 0.61 ps miss. The one miss of MAJIxp5 R at ``tt``
       (rise_transition at 60 ps, 0.36 fF, 0.863 ps) was picked only through
       its cell_fall; its own table read a sixth of what the margin needed
     - serious
     - an end interval, which one quadratic reads, takes the margin
       2 (1 + h_next / h_end), 6 in the first interval of the kit's grids;
       where the ramp's end passes an output edge's 10% or 90% crossing
       within an interval on a bounding line, that edge's delay and
       transition tables take a margin of 10 along that axis
       (``kuvas/refine.py``). The reviewer proposed simulating every
       candidate of such an interval, at 1.98 points per written entry
     - ``tests/test_refine.py::test_end_margin``,
       ``::test_kink_in_the_first_interval_of_the_kit_grid_is_caught``,
       ``::test_interval_where_the_ramp_ends_takes_the_kink_margin``,
       ``::test_ramp_end_along_loads``; run Y: every one of the 1,192 missed
       tables was read at the bound or above by itself
       (``doc/midpoint_tables.rst``); the kink at the middle of an interval
       stays a listed miss (``::test_kink_at_the_middle_of_an_interval``)
   * - D2
     - Sweeps that ngspice cannot run are run in full and thrown away
     - AOI22xp33 L aged, A1 to Y with A2 high and B1, B2 low: four points on
       the first setting took 7.15 core-s, each failing its operating point
       on every window, against 0.72 core-s on ``rshunt 1e12``. Five such
       decks at ``tt_aged`` took 321 of about 2,564 core-s of the aged arc
       decks (12.5%), and 152.6 of 1,255 in the CI sample
     - serious
     - a point whose transient does not reach its stop time ends its deck
       (``decks/arc.sp.j2``); the points after it print no line and the sweep
       moves, whole, to the next setting as before, so no table changes. The
       point names the ngspice error. Starting each sweep on the setting that
       found its vector's operating point was not taken: AOI22xp33 R aged,
       A1 to Y with A2 high and B1, B2 low, needed ``rshunt 1e12`` in the
       truth table but runs on the first setting
     - ``tests/test_characterise.py::test_point_that_can_not_run_ends_its_deck``,
       ``tests/test_engine.py::test_point_that_ended_the_deck_says_why``;
       run Z in ``doc/characterisation.rst`` section 3
   * - D3
     - The deck order is priced wrong, though the order matters little
     - once a cell's truth tables ran, its arc decks were priced at their DC
       rate (a NAND3xp33 R aged deck at 7.63 against about 5.45 core-s, ahead
       of an XNOR2xp5 SL deck at 4.59 against about 10.78); a cell with
       nothing run was priced in points, not seconds; a build served from the
       cache wrote no costs, so the next build had none. A simulated schedule
       of the whole library on 8 workers used 99.8% of the cores by the
       estimate, 98.6% by point count and 97.9% shortest first
     - minor
     - cells and corners are priced from their arc decks only, a deck with no
       history at the rate of every arc deck known or at 0.1 s a point, and
       ``costs.json`` carries each deck name's last rate from build to build
     - ``tests/test_characterise.py::test_estimate_from_the_last_build``,
       ``::test_estimate_with_nothing_run``,
       ``::test_rates_carry_decks_the_cache_served``,
       ``::test_last_rates_of_a_costs_file``
   * - D4
     - The study's nearest miss was measured on the wrong table
     - the least margin was taken over all four tables of the candidate, so
       the MAJIxp5 R miss read 1.61 from its cell_fall while its own
       rise_transition needed 6.04
     - minor
     - the study keeps, for every table that missed, the screen's reading of
       that table itself, counts those that reached the bound and names the
       one read least
     - ``tests/test_studies.py::test_midpoint_summary_by_hand``,
       ``::test_closest_miss_is_the_least_reading``

The reviewer's cases that held are listed below.

- The screen replayed on run X's full sets gave 28,753 points for 16,835
  entries and the full sets' grids in all 54 cell files, with no miss skipped.
- Full sets at ``tt_aged`` with the first test profile (120.00 and 160.04 mV,
  13 cells, 831 core-s): 129 misses, none skipped.
- Default arcs where the slowest state changes: none of 1,509 such candidates
  missed, and the largest unscreened error was 0.54 of the bound.
- The last interval of a grid whose steps double reads a kink at a third at
  worst, which the margin of 3 catches.
- Fill and screen need at most 14 rounds of decks against the limit of 21, and
  no arc of the library grew more than once.
- Window retries: 8 of 60,030 points of run X.
- The point study reproduced, and a largest step of 1/25 with a first window
  of 6 time constants cut 5 to 8% of the iterations at the same distance from
  the reference but took 25.9 against 24.95 core-s in one run each.
- One pool in a simulated schedule: the CI sample on 2 workers 100%, the aged
  corner on 8 workers 99.9%.
- A point's value does not depend on the deck it runs in (17.7994 against
  17.799 ps, 23.6799 against 23.680 ps in decks of 5 and 8 points).

7 Start of an edge
==================

Finding R17 of a random off-grid draw of the aged libraries and the review of
the start rule that followed it (findings H1 to H5) changed the plan's start of
an edge: every edge now runs from explicit node levels, from the lowest and the
highest level of each floating inner node, and a start check on fixed cases
stands beside the arcs check (``doc/characterisation.rst`` sections 1.1 and
1.2). Findings B1 to B4 came up while the rule was built and changed how it was
built. One reviewer with only the requirement, the plan's section 8, findings
R17 and H1 to H5 and a description of the design as built then worked cases on
this machine in its own folder, on two cores (findings G1 to G4). The review came
after the first build, and G1 and G2 were mended before the runs of
``doc/characterisation.rst``. The findings and what covers each are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - An edge that follows the opposite edge starts from an inner-node level
       that a held input would not leave
     - MAJIxp5 R ``tt_aged``, B falling with A low and C high, 12.91 ps and
       0.55 fF: the table gave 36.91 ps of ``cell_rise`` against 41.14 ps
       from the held start (-10.3%); at ``tt`` 15.21 against 15.90 ps
     - serious
     - every edge is its own transient from explicit levels of its starting
       vector, from both ends of the inner nodes' ranges, the slower kept
     - start check cases ``maji_r_aged_held_delay`` and
       ``maji_r_tt_held_delay`` in ``starts.toml``, run by CI
       (``make start-check``)
   * - H1
     - The slower of two starts does not bound the edge, because a side input
       can enter the vector and leave an inner node at a third level
     - the same arc entered by A falling after B rose: 46.34 ps of
       ``rise_transition`` against 43.29 ps for the slower of two starts
     - serious
     - reachable ranges from every single-input entry over two passes, both
       ends run
     - start check case ``maji_r_aged_entered_slew``;
       ``tests/test_levels.py::test_reachable_range_by_hand``,
       ``::test_reachable_range_with_falling_entries``
   * - H2
     - A level taken from a shunted operating point is no level the circuit
       reaches
     - the MAJIxp5 inner node at 0.9 mV (R, ``rshunt 1e10``) against 0.73 V
       after a hold
     - serious
     - held levels only from an operating point without a shunt, else from a
       hold that takes the shunted point as a first guess only
     - ``tests/test_levels.py::test_a_shunted_level_is_never_a_node_level``
   * - H3
     - A hold reaches the held level only after 100 us to 1 ms
     - delay 37.48 ps after a hold of 0.6 ns, 41.14 ps after 1 ms and 10 ms
     - serious
     - holds of 1 ms and 10 ms with their own step limit (1/1000 of the
       hold), run once per vector, the driven nodes within 0.1% of VDD
     - ``tests/test_levels.py::test_hold_of_a_driven_node_must_agree``
   * - H4
     - A two-sided check against the held start fails a correct max table
     - C rising with A high and B low, 320 ps, 0.36 fF: 37.81 ps of slew from
       the held start against 40.91 ps after the fall
     - minor
     - the start check fails only a table faster than the run
     - ``tests/test_levels.py::test_start_gate``
   * - H5
     - Two starts for every state take CI past its budget
     - 1.25 to 1.27 times the first start's cost on the base grid
     - minor
     - one start where every inner node spans less than 20 mV; no operating
       point is solved in an arc deck, so no sweep runs again for one
     - ``tests/test_levels.py::test_two_starts_from_20_mV``; the CI
       core-seconds on 2 cores in ``doc/characterisation.rst`` section 2
   * - B1
     - Under ``uic`` a hold fails at once
     - every device's internal nodes start at 0 V under ``uic``, and the
       first femtoseconds need steps near 1e-18 s; with the hold's largest
       step of 1 us ngspice stopped with a time step too small at 1 fs (MAJIxp5
       R ``tt_aged``, A low, B and C high), while a 200 ps run took 1e-18 s
       steps and passed
     - serious
     - ``.ic`` without ``uic``: ngspice solves the start with every named
       node held at its level, so the internal nodes start settled too; the
       200 ps run then began with 1 fs steps
     - every hold, entry, arc and capacitance deck of CI and of the whole
       library (runs in ``doc/characterisation.rst``)
   * - B2
     - ``.ic`` on both nodes of a voltage source starts the pair off their
       levels
     - MAJIxp5 R ``tt_aged``, B falling with A high and C low: with ``.ic``
       on a gate and on its ageing source's other node, ngspice started the
       gate at 0.425 V instead of 0.7 V and the output moved 37 mV off its
       rail within 1 ps, so the run never settled
     - serious
     - no ``.ic`` on the second node of a voltage source in the cell, nor on
       the nodes that the deck's sources drive
     - ``tests/test_levels.py::test_source_tied_nodes_get_no_start``
   * - B3
     - A floating node's held level is not settled to 0.1% of VDD by any
       hold that was tried
     - MAJIxp5 R ``tt_aged``, A low, B and C high, the node between the B
       and C p devices: 0.7352 V after 1 ms and 0.7333 V after 10 ms
       (0.27%); 0.711 to 0.741 V under other step limits, tolerances and
       integration methods, at 4 to 73 s a run; a 100 ms hold took 9 minutes
     - serious
     - the 0.1% agreement is demanded of the nodes that the vector drives; a
       floating node takes both hold levels into its range, and its start
       covers both. Holds run at reltol 1e-3 after 1 ns of small steps from
       the guess: at reltol 1e-4 one hold of AOI22xp33 L aged took over 8
       minutes against 5 s, and from the shunted guess straight away another
       stopped with a time step too small at 1 fs
     - ``tests/test_levels.py::test_hold_of_a_driven_node_must_agree``
   * - B4
     - Deck parameters named ``low`` and ``high`` did not change under
       ``alterparam``
     - the falling run of an arc deck started from the rising run's input
       level
     - serious
     - renamed ``vfrom`` and ``vto``
     - the falling-edge start check cases
   * - G1
     - Negative levels shifted the start tables of the decks
     - ngspice reads ``0.2 -0.3`` in a ``compose`` list as one value, 0.2 -
       0.3, so every level after a negative one moved to another run: 38 of
       42 runs of the second entry pass of NAND3xp33 R ``tt_aged`` started from
       other levels, up to 1.15 V off; MAJIxp5 R ``tt_aged`` B rising with A
       high and C low, entered by B falling and A rising, gave a
       ``fall_transition`` of 19.06 ps against 18.12 ps in the table (-4.9%)
     - serious
     - every level of a ``.control`` list or expression is written in
       parentheses when it is negative
     - ``tests/test_levels.py::test_negative_levels_keep_their_place``; start
       check case ``maji_r_aged_entered_fall_slew``
   * - G2
     - Ports on the continuation lines of a ``.subckt`` header lost their
       wires, so driven nodes were called floating
     - INVx8 R: the gates on A and the drains on Y of the later fingers
     - minor
     - the header is read as one statement
     - ``tests/test_levels.py::test_ports_on_continuation_lines``
   * - G3
     - A floating node's 10 ms level is called held though it has not
       settled, and its 1 ms level comes from the shunted first guess
     - MAJIxp5 R ``tt_aged``, every input high: 0.431, 0.6945 and 0.6614 V
       after 1, 10 and 100 ms; with A low and B, C high about 7 mV of
       numerical spread between holds. Driven nodes agreed to 0.000 mV
     - minor
     - not changed: both hold levels join the node's range, and the entries
       widen it further; the start check finds its begin vector's levels
       itself and fails a floating level 20 mV outside the written range
     - start check case ``maji_r_aged_unsettled_begin``; a one-off run of its
       holds with 100 ms added left the node at 0.568 and 0.661 V (from 0 V)
       and 0.705 and 0.674 V (from VDD) after 10 and 100 ms, inside the
       written 0.226 to 0.886 V (``doc/characterisation.rst`` section 1.2)
   * - G4
     - Two passes of entries do not always reach a fixed point
     - NAND3xp33 R ``tt_aged``: one stack node's highest level rose from
       0.531 to 0.561 V in passes 3 and 4, in a vector that starts no arc;
       no arc's starting vector moved in MAJIxp5, AOI22xp33, OAI21xp5 or
       XNOR2xp5
     - minor
     - not changed: the rule runs two passes; NAND3xp33 L ``tt`` still crept
       by 1.5 mV a pass in passes 4 to 6 (``doc/characterisation.rst`` section
       1.1)
     - ``tests/test_levels.py::test_third_pass_moves_no_arc_start`` (arc
       starts within 0.03 mV); the listed miss
       ``test_two_passes_are_a_fixed_point`` (30.3 mV); start check case
       ``nand3_r_aged_third_pass``
   * - G5
     - A -0 level joined the word before it in a deck's list
     - AOI22xp33 R ``tt_aged``: entries started up to 1.26 V;
       fall_transition 31.14 against 29.07 ps
     - serious
     - -0 written as 0; decks check list lengths
     - ``test_deck_stops_on_a_list_it_reads_short``; case
       ``aoi22_r_aged_slowest_fall_slew``

The reviewer's cases that held are listed below.

- ``.ic`` without ``uic`` starts every node exactly at its level; with a
  quiet input it drifts at most 2 mV in the 10 ps before the ramp. Under
  ``uic`` one inner node of MAJIxp5 R ``tt_aged`` jumped from 0.406 to 0.727 V
  within 1 ps.
- The rule for a conducting transistor agreed with a kick test of 0.1 V on 606
  net and vector pairs over all nine cell kinds, except the nodes of G2. It can
  only err towards calling a driven node floating, which costs starts but
  hides no range.
- Wider histories (two inputs at once, entries at 320 ps, levels read 20 ps or
  1 ns after the ramp, mixed ends of two floating nets) made no MAJIxp5 or
  AOI22xp33 arc more than 0.1% slower at three points.
- Read 20 ps after an entry, a MAJIxp5 inner node started where its n device
  conducts and the output sagged before the edge; read after 150 ps it did
  not, and reading after 1 ns moved no edge.

8 Sigma tables
==============

Finding S1 of the plan's review of the second phase made the moment tables come
from a quadrature over each device's own distribution and put a Monte Carlo
check beside them (``doc/sigma.rst``). Findings C1 to C3 came up while the
tables and the check were built, on NAND2xp33 and INVx1 in R at ``tt_aged``.
One reviewer with only the requirement, the plan's section 14.1, finding S1
and a description of the design as built then worked cases on this machine in
its own folder, on two cores, for about 1,000 core-seconds (findings M1 to
M8). The design as first built ran the sigma decks at the arc decks' largest
step of 1/50 of the window and added a pair term of two devices to the mean
shift where both carried at least half of the largest spread. M1, M2 and M5
removed the pair terms and gave the sigma and Monte Carlo decks a largest step
of 1/200. The findings and what covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - First-order sensitivity misses the spread of aged delays, and draws of
       one-fin devices at 20% sigma pass VDD/2
     - NAND2xp33 R ``tt_aged``, A to Y with B high, 20 ps and 1.44 fF: a
       single +sigma step per device gave -18% and -40% of the fall and rise
       delay spread of 500 draws
     - serious
     - Gauss rule of each device's own distribution, five nodes; profile
       refused where a one-fin device's 99.9th percentile reaches 0.315 V;
       test profile at 8% of the mean shift
     - points ``nand2_r_inside`` and ``nand2_r_last`` of ``sigma.toml``, run
       by CI (``make sigma-check``); ``tests/test_ageing.py::test_tail_just_inside``,
       ``::test_tail_just_past``, ``::test_tail_set_by_one_fin_device``
   * - C1
     - A plain sample of 1,000 draws cannot decide the bounds on the mean
       shift and the skewness
     - NAND2xp33 R at ``nand2_r_inside``, ``cell_rise``: the plain sample's
       mean shift 4.11 ps with a standard error of 0.64 ps against a bound of
       0.41 ps; on a surrogate of the dominant device's delay the skewness of
       1,000 draws spread by 0.34 around 1.62
     - serious
     - moments estimated with control variates (each device's standardised
       shift to the powers 1 to 7, products of two devices' first and second
       powers); a moment whose bootstrap error passes its limit is undecided
       and fails
     - ``tests/test_sigma.py::test_control_variates_against_closed_form``,
       ``::test_noise_each_way``; the plain sample's figures reported beside
       every estimate
   * - C2
     - ngspice's ``compose`` leaves a vector empty past about a thousand
       values, and the deck then fails at its first run
     - a list of 1,000 values read back as no vector; 900 read back whole
     - minor
     - run tables hold entries (under 200); shift sets are a second loop;
       Monte Carlo decks hold 500 draws each
     - ``tests/test_sigma.py::test_monte_carlo_deck_lists_stay_under_the_compose_limit``
   * - C3
     - numpy's BLAS started a thread per core beside the ngspice pool
     - the check's bootstrap took 125 core-s on 43 s of wall time, against
       34 core-s on one thread
     - minor
     - ``kuvas`` sets one BLAS thread before numpy loads
     - ``tests/test_sigma.py::test_one_blas_thread``
   * - M1
     - At the arc decks' step the slew's mean shift at large slews and loads
       is step noise
     - NAND2xp33 R, A to Y with B high, ``fall_transition`` at the four base
       points around ``nand2_r_last``: -5%, -15%, +3% and -14% against a
       largest step of 1/800; at ``nand2_r_last`` the table interpolated to
       3.63 ps against 4.03 ps converged (-9.9%)
     - serious
     - sigma and Monte Carlo decks at a largest step of 1/200 of the window
       (1.2 times the runs' cost of 1/50); the table at ``nand2_r_last``
       now gives 4.01 ps
     - point ``nand2_r_last`` of ``sigma.toml`` in CI; the status file's
       drift of the sigma deck's nominal run from the nominal table, refused
       past 1% or 0.5 ps; at larger loads 1/200 is not enough for INVx8 R
       (section 10, L9, run N4), listed as ``sigma:step`` on
       ``signoff/pending``
   * - M2
     - The same noise picks which of two starts a table and the check take
     - at ``nand2_r_last`` the check took the high start by 0.51 ps of
       nominal slew; the low start's draws gave a mean shift of 4.33 ps
       against the table's 3.63 ps, a miss; at 1/800 the starts agree within
       0.01 ps
     - serious
     - mended with M1, and by a tie rule: where the delay and the
       slew hold different starts, a measure whose starts' nominal runs at the
       sigma decks' step agree within 0.15% or 0.02 ps takes the other's start
       (section 10, L3)
     - ``tests/test_sigma_levers.py::test_tie_just_inside_and_past_the_noise``,
       ``::test_tie_rule_takes_one_start``; run N4 (``doc/sigma.rst`` section
       4.3)
   * - M3
     - On the base index alone, bilinear interpolation misses the moments
       where they change fastest, at large slews into small loads
     - NAND2xp33 R at 250 ps and 0.5 fF: ``fall_transition`` skewness 0.78
       against 1.21 (-36%), ``cell_rise`` mean shift 0.41 against 0.19 ps;
       the method at the point itself matched the sample, so the miss is the
       grid's
     - serious
     - not changed: the tables stay on the kit's base index, as the
       requirement asks
     - listed miss: probe ``nand2_r_small_load`` in ``sigma_probes.toml``,
       run by ``make signoff-full`` and reported, not gating
   * - M4
     - OpenSTA 3.1 puts the skewness term on the early side with the wrong
       sign, so early delays go negative, and quantile 0 is not the mean on
       the early side
     - one NAND2xp33 R at 250 ps and 17.3 fF: early rise at quantile 3 of
       -50.08 ps, and at quantile 0 early 754.15 ps after late 673.93 ps
     - serious
     - not changed here: it belongs to the path spread check of the next
       item, which must read the path mean and spread with it in view
     - open: ``sigma:path`` on ``signoff/pending``
   * - M5
     - The pair terms were fitted to step noise
     - the pair term of the series n devices at ``nand2_r_last`` was
       +0.360, -0.133, +0.020 and +0.005 ps at 1/50, 1/200, 1/400 and 1/800
     - minor
     - pair decks removed
     - point ``nand2_r_last`` in CI, which passes without them
   * - M6
     - A check could be weakened or a mismatch pass silently
     - a point on the grid was accepted; the sigma deck's nominal drift was
       recorded and never bounded; the Monte Carlo decks always ran the
       first simulator setting; no point lies on a default arc
     - minor
     - points within 1% of an index value refused; drift bounded; the
       sweep's setting read from the status file
     - ``tests/test_sigma.py::test_points_off_the_grid``; open: no default
       arc in the sigma sample
   * - M7
     - The control-variate estimator is not biased enough to pass a wrong
       table or fail a right one
     - against the full 5^4 tensor rule at ``nand2_r_last`` every figure
       agreed within 0.04 ps, 0.05% and 0.024; tables 12% off in standard
       deviation or mean shift failed in 200 of 200 samples
     - none
     - none
     - the reviewer's run; ``tests/test_sigma.py::test_control_variates_on_a_steeper_curve``
       lists the bias on a curve steeper than any cell's (-10.1% at skewness
       2.67) as a miss
   * - M8
     - Variance and third moment need no pair terms; the five-node rule holds
       except on a figure that bends sharply
     - standard deviation within 0.5% and skewness within 1.5% of the 5^4
       rule; the rise slew at 320 ps and 0.36 fF gave a skewness of 11.46
       against 13.21 integrated exactly (-13%)
     - minor
     - not changed
     - open: named beside M3

9 Transients per written entry
==============================

The start rule made a written entry of the CI sample cost 5.5 transients. The
first form of the cut ran both starts on the kit's base grid and one start
elsewhere where the base points around a point tied within the step noise (0.5%
or 0.2 ps) or named one start slower, ran a candidate only on the edges whose
tables the screen picked, and took a largest step of 1/25 and a first window of
6 time constants. One reviewer with only the requirement, the plan and a
description of that form replayed the runs of the whole library at commit
75c44e6 from its cache (all 27 cells at ``tt`` and ``tt_aged``, every start of
every point) and ran 162 decks of its own on two cores (findings T1 to T8).
Finding T9 came up while the fix was built. The findings and what covers each
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Three transients per written entry cannot be reached by any start
       rule at today's points per entry
     - the CI sample simulates 1.88 points per written entry and every grid
       point needs both edges: one start at every point gives 3.44, both
       starts on the base grid and one elsewhere 4.09, the first form 4.33
     - serious
     - not reached: the rule takes what it can at equal written values, and
       the figure it reaches is stated; only fewer simulated candidates
       could go further, and the screen is not loosened
     - ``make start-study`` (run D, ``doc/characterisation.rst`` section
       1.5); ``kuvas costs`` in CI
   * - T2
     - Where every corner tied, the low start ran, even where the high start
       was slower at every corner
     - AOI22xp33 R ``tt``, B1->Y with A1 low, A2 and B2 high, at 5 ps and
       4.32 fF: cell_fall 45.430 ps from the low start against 45.683 ps
       from the high one, the corners +0.194 and +0.270 ps; six written
       entries past the noise over the library
     - serious
     - starts tie only within 0.02 ps; a corner whose starts differ by more
       names the slower one
     - ``tests/test_starts.py::test_starts_within_0_02_ps_name_no_start``;
       run D
   * - T3
     - The slower start changes inside a base cell whose corners tie with
       opposite signs
     - MAJIxp5 R ``tt``, B->Y with A low and C high, falling input, at 70 ps
       and 0.72 fF: rise_transition 30.668 ps from the high start against
       30.189 ps, where the corners differ by -0.184 and +0.181 ps; the miss
       at 60 ps and 0.36 fF that grows the slew index held under the rule
     - serious
     - both starts run wherever the corners name different starts, however
       little they differ
     - ``tests/test_starts.py::test_corners_a_little_apart_either_way_run_both``,
       ``::test_slower_start_that_changes_between_base_points_runs_both``;
       run D
   * - T4
     - A one-start value can only be lower, so miss decisions move one way
     - 33 candidates of the library missed with both starts and held under
       the first form, 32 of them within the noise; AOI22xp33 R ``tt``
       A1->Y when (A2 * !B1 * B2) at 240 ps and 2.16 fF: cell_fall missed
       by 1.532 ps against 1.387 ps, and by 1.244 ps under the rule
     - minor
     - the rule of T2 and T3 runs one start only where every corner names it
       or none; the study counts the candidates of each arc's last grid that
       miss with every start and hold under the rule
     - run D, column "Misses lost"
   * - T5
     - A largest step of 1/25 fails the step-halving bound
     - INVx8 R ``tt_aged``, A->Y at 20 ps and 368.64 fF: rise_transition
       993.629 ps at 1/25 and 987.174 ps at 1/50 (0.654%); a one-off run on
       this machine gave 993.629 against 987.174 ps as well
     - serious
     - 1/25 not taken; the largest step stays 1/50
     - the step-halving study, whose sample now holds INVx8 R at
       ``tt_aged`` (``make step-study`` in CI)
   * - T6
     - A first window of 6 time constants doubles more windows
     - 86 of 7,497 runs at 6 against 1 at 10 time constants, all R aged at
       5 ps with a falling input; NAND2xp33 R A->Y with B high at 5 ps and
       1.44 fF went from 136.2 to 272.4 ps
     - minor
     - taken: a doubled window costs one transient again in about 1% of the
       runs, and the shorter window cut 1.9 to 4.4% of the iterations of a
       run on the point study's decks, none doubled there; it also shortens
       the largest step on long windows (T9)
     - ``make point-study`` (run K, ``doc/characterisation.rst`` section 4)
   * - T7
     - Which start a corner names moves with the step
     - NAND2xp33 R ``tt``, A->Y with B high at 10 ps and 0.36 fF: the rising
       delays of the starts 9.377 and 9.577 ps at 1/50 named a start, 9.379
       and 9.578 ps at 1/25 tied
     - minor
     - the step stays 1/50; a tie is now within 0.02 ps, far below such
       differences
     - run D
   * - T8
     - The start check passed a held level 50 mV off
     - every node of MAJIxp5 R ``tt_aged`` held at 70.6 mV moved to 120.6 and
       to 20.6 mV: ``maji_r_aged_held_delay`` ran 40.78 and 41.53 ps against
       41.16 ps, inside its 5% or 2 ps
     - serious
     - the check finds the begin vector's levels itself by the
       characterisation's rule and fails a driven node 0.1% of VDD off its
       held level, or a floating node 20 mV outside its range; a floating
       node's held level alone is not checked (listed miss)
     - ``tests/test_levels.py::test_own_hold_against_the_status_file``,
       ``::test_status_range_50_mV_off_fails``; the listed miss
       ``::test_held_level_of_a_floating_node_50_mV_off_fails``;
       ``make start-check`` in CI
   * - T9
     - The step-halving bound fails at the present step on the longest edges
       too (found while T5 was checked)
     - INVx8 R ``tt_aged``, A->Y at 80 ps and 368.64 fF, first window 10
       time constants: fall slew 992.221 ps at 1/50 against 986.577 ps at
       1/100 (0.569%); with the first window of 6 the largest change was
       0.356% (at 320 ps), because the step follows the window
     - serious
     - the first window of 6 time constants; INVx8 R at ``tt_aged`` joins
       the step-halving study
     - ``make step-study`` in CI

The reviewer's cases that held are listed below.

- All 1,189 tables of the library that missed at screened candidates were read
  at 1.71 times the bound or more by their own reading, so running only the
  edges of the tables the screen picks loses no miss.
- Each of the 27 cells has one base grid, so every point lies in one base cell.
- Sigma decks start only at base points, where both starts still run.
- 1/25 and 6 time constants against the present setting moved no entry by
  more than 0.412% (INVx8 R ``tt``, 80 ps and 92.16 fF, rise_transition).
- None of the 22,491 runs of the reviewer's decks failed.

Not exercised by the reviewer: a sweep that runs again with another setting,
because no sweep of the 54 builds left the plain setting.

10 Sigma cost
=============

The moment tables of the R flavour at ``tt_aged`` cost 27,963 core-s in run U
and 29,763 core-s in run B, against a target of 10,000. The plan names four
levers, and ``doc/sigma.rst`` section 1.1 gives the form each took. One reviewer
with only the requirement, the plan's section 14.1 and the levers as first built
replayed them on the full rule's runs of the sigma sample (findings L1 to L8).
Finding L9 came up while the reviewer's cases were checked against runs at a
largest step of 1/800 (run N4). The findings and what covers each are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The step noise of the runs lies outside the screen's proven bound
     - INVx1 R, A->Y at 80 ps and 46.08 fF, fall_transition: the idle p
       device's runs lie -0.001, -0.593, +0.010, -0.633 and +0.004 ps from the
       nominal, so its estimate misses its own runs' mean by 0.269 ps against a
       bound of 0.0002 ps, and the mean shift moves from 1.765 to 2.034 ps
     - serious
     - the bound covers the response and not the step noise, which every run
       carries and the full rule takes in too; at 1/800 the same device's runs
       lie within 0.02 ps of the nominal and the mean shift is 2.185 ps, so the
       estimate lies nearer the converged run. Of the 40 figures that the
       levers move most on the R flavour, 25 lie nearer the 1/800 run with the
       levers than with the full rule
     - run N4 (``doc/sigma.rst`` section 4.3)
   * - L2
     - The nominal run's step noise enters the mean shift once for every device
     - the mean shift of each device's contribution is taken against the one
       nominal run; on the 40 figures of run N4, 26 mean shifts missed the
       1/800 run by more than the check's bound, up to 14.3 times (INVx8 R,
       A->Y at 320 ps and 184.32 fF, fall_transition)
     - serious
     - not mended: taking each device's mean shift against its own value at
       its mean, read from its five runs by the polynomial through them, left
       7 of the 40 past the bound, but at ``nand2_r_last`` it gave 23.230 ps
       for the mean shift of cell_rise at 1/800 against 23.559 ps from the
       nominal run and 23.559 ps from the Monte Carlo sample, because the
       polynomial misses the one-fin p device's response where it bends most;
       the noise stays listed with L9
     - ``sigma:step`` on ``signoff/pending``; runs N4 and N6
       (``doc/sigma.rst`` section 4.3)
   * - L3
     - The tie rule moves moments by more than a tenth of the check's bound
     - NAND2xp33 R, A->Y with B high at 80 ps and 2.88 fF, fall_transition:
       the starts' nominal slews differ by 0.027 ps, and the mean shift of
       the delay's start is 0.684 ps against 0.776 ps from the slew's
     - serious
     - kept: at 1/800 the two starts give 0.7237 and 0.7218 ps, and on the
       20 ties that move most on the R flavour the tied starts agree at 1/800
       within 0.28 of the check's bound in the mean shift and 0.04 in the
       standard deviation, so the moves are the 1/200 step's noise
     - run N4
   * - L4
     - The target cannot be reached with the runs that the rule keeps
     - with every inner node estimated an entry still runs 1 + 2D of its
       1 + 5D runs, 41% of the sample's runs; the fine step over the edge
       alone is not in the flow
     - serious
     - not reached: the levers cut the runs by the share given in
       ``doc/sigma.rst`` section 5, and the fine step over the edge cannot
       be set in ngspice 45 (``doc/sigma.rst`` section 1.1); the figure
       stands on ``signoff/pending`` as ``sigma:cost``
     - runs B and G, ``kuvas costs``
   * - L5
     - The skewness budget leaves out the skewness that a variance error
       moves
     - a run device of 3 ps^2 and 6 ps^3 beside an estimated one of 1 ps^2
       and 2 ps^3 passed with bounds of 0.0396 ps^2 and 0.118 ps^3, while the
       skewness could move from 1.000 to 1.030
     - minor
     - the skewness error counts 1.5 times the skewness times the variance
       error's share
     - ``tests/test_sigma_levers.py::test_budget_counts_the_skewness_a_variance_error_moves``
   * - L6
     - The monotone premise of the bound is never tested
     - NAND2xp33 R, B->Y with A high at 320 ps and 0.36 fF, rise_transition:
       the p device's runs lie +1.915, +0.838, -0.200, +0.293 and +20.108 ps
       from the nominal, both outer runs above it, which no monotone response
       gives
     - minor
     - a device whose outer runs both lie on one side of the nominal, or of
       its reference, by more than the step noise runs its inner nodes
     - ``tests/test_sigma_levers.py::test_one_sided_outer_runs``,
       ``::test_one_sided_outer_runs_run_the_inner_nodes``
   * - L7
     - Alike sharing reached devices that the circuit does not treat alike
     - a class of polarity, fins and shift let the two series n devices of
       NAND2xp33 share; at A->Y 320 ps and 1.44 fF the second missed its
       rise_transition at node 3 by 0.052 ps against a bound of 0.007 ps
     - minor
     - a class also holds the nets of the gate, the drain and the source, each
       extracted net's taps taken as the net (the ports of its ``PM_``
       subcircuit), so only fingers such as those of INVx8 share
     - ``tests/test_sigma_levers.py::test_alike_classes_of_the_inverter_fingers``,
       ``::test_alike_classes_keep_the_series_devices_apart``,
       ``::test_alike_devices_share_inner_nodes_just_inside_their_bound``
   * - L8
     - A start kept for one measure was held to the bounds of both
     - 13 of the sample's 33 two-start point edges keep a start for one
       measure only, whose other measure then decided its runs
     - minor
     - the screen judges each kept start on the measures it serves
     - ``tests/test_sigma_levers.py::test_flow_ties_the_starts_of_the_first_edge``
   * - L9
     - The mean shift of slews at large loads is not converged at the sigma
       decks' step, worst on INVx8
     - INVx8 R, A->Y at 320 ps and 184.32 fF, fall_transition: the mean
       shift is -2.47 ps against 0.41 ps at 1/800, 14 times the check's bound;
       M1's 1% of a 1/800 run holds at ``nand2_r_last`` but not at INVx8's
       largest loads
     - serious
     - not mended: a finer step there costs more; listed with its measured
       error
     - ``sigma:step`` on ``signoff/pending``; run N4; probe
       ``inv8_r_large_load`` of ``sigma_probes.toml``, which the check cannot
       judge at 1,000 draws, since its control variates need 2,965 for 16
       devices (run N5, ``doc/sigma.rst`` section 6)

The reviewer's cases that held are listed below.

- The band, the estimate and the error bounds agree with hand calculations,
  and a straight response is estimated exactly.
- The verification after the inner pass sends back every entry whose estimates
  miss their bounds once the inner nodes ran; on the sample none did.

Not exercised by the reviewer: INVx8, AOI22xp33 L and the whole R flavour,
whose runs came after its report, the default arcs that hold another state's
moments, sweeps shared by two arcs, and the model loads of the four passes.
