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
       ``::test_cell_file_missing_a_table_is_left_out``; the mapping check of
       the decoder path belongs to ``decoder:path``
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
       decoder path deck belongs to ``decoder:path``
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
       (a second simulation of another kind); the path run belongs to
       ``decoder:path``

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
first cells were built. Those whose step is built are listed with what covers
them.

.. list-table::
   :header-rows: 1
   :widths: 5 18 25 8 22 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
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
