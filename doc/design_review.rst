Design review table
===================

The design was reviewed twice before it was built. The first review found nine faults (R1 to
R9), each shown with a short ngspice or OpenSTA run. The second review read the architecture and found
three cases (S1 to S3) that were not simulated. A review of the Release 2 work items found five
more (D1 to D5), a review of the built first cells found eleven (C1 to C11), and the runs of
the fit, the twelve cells and the cost repair found five (B1 to B5). A review of Release 2 found eleven faults in
how the commands treat a user's files (F1 to F11), and a review of the Release 3 and later work
items found five (E1 to E5). A review of the settle windows and the fourth repairs found five
(G1 to G5), and a review of the cost repair and the chain nine more (J1 to J9). The first sign-off
of the ss and ff corners and the first main job with all corners found three (K1 to K3).
The fifth review found ten cases in the built commands (N1 to N10) beside its three findings on the
model and the repairs (M1, M2 and M5). This table keeps
every finding with the part of the project that answers it. Where that part is not built yet, the
row names the part that will cover it, and ``signoff/pending`` holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A load-independent aged-to-fresh ratio cannot fit the ``01v8`` inverter at 1.40 V with a
       168 mV shift: 1.286 at 1 fF against 1.516 at 100 fF, so the 0.01 bound fails.
     - high
     - The fit's domain is the load-dominated region found by a pilot grid, with the spread
       outside it reported. Derates never use the fit.
     - ``arbti/fit.py`` (``doc/fit.rst``). The pilot grid moved the 1.8 V flavours' lowest load
       from 30 fF to 100 fF, where the ratio's spread over load stays within 0.01, and every
       flavour and edge then met the held-out proof, in the run that ``reports/fit.md`` names.
       ``test_domain_moves_up_when_the_spread_is_just_past_the_bound``,
       ``test_proof_passes_at_the_bound_and_fails_just_past``.
   * - R2
     - The largest ratio over the whole table set the SDC derate to about 2, from entries with a
       1.5 ns input into 0.5 fF, and made a six-inverter chain 37 % to 49 % slow.
     - high
     - The derate is the largest ratio over entries whose fresh delay is at least the input slew,
       and the SDC names the worst excluded entry.
     - ``arbti/derate.py``, ``test_an_entry_at_its_slew_is_used_and_one_just_below_is_not``, the
       single-inverter paths and the six-cell chain (``python -m arbti paths``, ``reports/paths.md``),
       where the fresh Liberty plus the SDC lies within 3.3 % of the aged transistor chain without
       wires and 3.8 % with them.
   * - R3
     - OpenSTA derates a cell by the edge at its input and keeps one value per cell and edge, so a
       rising-output ratio written under ``-rise`` aged the NMOS-driven edge, and NAND2 lines
       overwrote each other.
     - high
     - One line per library cell and input edge with the largest value over its arcs, the output
       edge named in the comment.
     - ``test_the_largest_ratio_is_picked_in_any_order``, ``test_a_positive_unate_rise_goes_under_rise``,
       ``test_opensta_applies_each_derate_to_its_own_edge``, the cross-check
       ``test_opensta_derated_arc_matches_the_aged_testbench``, the single-inverter paths and the
       six-cell chain.
   * - R4
     - The cache key missed files reached through ``.lib`` and ``.include``, so a changed model
       parameter, width or planted netlist came back from the cache.
     - high
     - The key holds the content of every file a deck reaches, followed recursively, with the
       netlist and the ngspice version.
     - ``tests/test_spice.py``: ``test_an_edited_included_file_runs_again`` (one width of an
       included netlist, one model parameter and one ``.param`` of a nested included file) and
       ``test_unchanged_rerun_comes_from_the_cache``.
   * - R5
     - Configurations naming ss and ff corners that CI never builds would fail every landing for
       missing Liberty.
     - high
     - CI configurations name only the corners CI builds.
     - ``signoff/arbti.toml`` names ``tt_025C_1v80`` and ``tt_025C_1v80_nbti10y`` only, and CI
       runs it whole on a clean clone. CI signs off its ss and ff sample with
       ``arbti_corners_ci.toml`` and ``kitcells_corners_ci.toml``, and the full ss and ff
       configurations run in the main job with all corners.
   * - R6
     - Counting the full bench under six cases and the kit cells at their measured rate gave
       61.6 minutes on two cores.
     - high
     - The CI bench re-simulates only its stored points, the audit and faults work at the
       fastest slew on one cell, and the budget uses measured rates.
     - The CI time of each issue's run is kept in its closing note. ``make bench`` re-simulates
       only the baseline's points, and the audit and faults work at the fastest slew.
   * - R7
     - Asking the H2 constants for n = 1/4 halved the shift (82 mV for 165 mV) and every shape
       test still passed.
     - medium
     - Each parameter set declares its n, another n is an error, and ``rd-h-matched`` is derived
       to meet the H2 shift at the default profile.
     - ``tests/test_nbti.py``: ``test_set_refuses_another_n``, ``test_hand_calculation`` for
       both n and ``test_matched_set_meets_predictive_at_its_point``.
   * - R8
     - Moving the shift source to the NMOS made the inverter's fall 13 % faster and left the rise
       alone, which the planned one-sided bound and the duty check both passed.
     - medium
     - At the fastest index slew the falling ratio lies within 2 % of 1 and the rising ratio
       reaches half the first-order prediction, besides the netlist scan.
     - The ``nmos_shift`` fault entry of ``signoff/arbti.toml``: the audit's netlist scan names
       ``arbti_inv_01v8 A to Y``, and its falling bound of 2 % and rising bounds fail too.
       ``test_a_source_on_an_nmos_gate_fails_naming_the_arc``.
   * - R9
     - Reltol, gear and a 10 % wider PMOS moved a derate by 1.5e-5 to 1e-4, far below the planned
       thresholds, so the bench flagged nothing.
     - medium
     - Flag any move above 2e-6 relative, keep seven significant digits, list every move.
     - ``arbti/bench.py`` flags any move past 2e-6. The ``reordered-options`` case flags nothing,
       ``reltol-1e-3`` and ``gear`` flag moves with their sizes (``reports/bench.md``), and
       ``test_a_move_just_past_the_limit_is_flagged_and_one_just_inside_is_not``. The one-item-fails
       cases are not built (``unbuilt:bench/one-item-fails``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - what we did
     - covered by
   * - S1
     - The audit as planned passes an aged NOR2 whose A-side PMOS has no source, and a shift wrong
       by a factor of 2, because half the first-order prediction is a bound any ratio near 1
       meets.
     - ``arbti/audit.py`` asks for exactly one source on every PMOS gate, each within 1 % of its
       own evaluation of equation (1), and bounds the rising ratio minus 1 from both sides at 0.9
       and 2 times the first-order prediction. Each run also measures every shift halved and
       doubled and fails when either lands inside the bounds.
     - ``test_two_sources_on_one_gate_and_none_on_another_fail``,
       ``test_a_source_just_past_one_percent_fails``,
       ``test_the_rising_ratio_just_past_each_bound_fails``, and ``reports/audit.md``.
   * - S2
     - An input parked low (P = 0, so ω = 1) got the alternating form's 187 mV, which also moved
       with T_clk, where the static reaction-diffusion form gives about 652 mV.
     - Fixed. At ω = 1 ``nbti.py`` uses (K_v² t)^n with the same parameter set.
     - ``tests/test_nbti.py``: ``test_constant_stress_uses_static_form``, a hand value at ω = 1
       that does not move with T_clk.
   * - S3
     - With the fresh Liberty and the SDC, a slow input is derated by the flat factor although its
       aged delay is twice the fresh one, because the exclusion lives only in an SDC comment.
     - ``sta/slow_inputs.tcl`` fails when a timed arc's input slew exceeds its fresh delay and
       names the paths to time with the aged Liberty.
     - ``test_a_slow_input_into_the_inverter_names_the_path``,
       ``test_a_fast_input_into_the_inverter_passes``.

Review of the Release 2 work items
----------------------------------

One reviewer read the work items for the repairs, the twelve cells, the derates, the kit cells and
the audit together and looked for faults between them.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - finding
     - failing case
     - what we did
     - covered by
   * - D1
     - An audit profile copied from ``ten-year-105C`` keeps its suffix and writes its netlists and
       Liberty over ``tt_025C_1v80_nbti10y``, which ``signoff`` and the SDC read.
     - Fixed. A suffix is a plain word, and a profile whose suffix another profile of its folder
       uses is refused with both files named. The audit profiles carry ``nbti10yp80``,
       ``nbti10yp20`` and ``nbti10yp00``, without the underscore of ``nbti10y_p20``, because a suffix
       is one plain word.
     - ``tests/test_nbti.py``: ``test_suffix_shared_by_two_profiles_fails`` in both orders.
   * - D2
     - At its grid point the derated delay equals the aged table value, so a cross-check through
       the characteriser's own decks and cache reads the table back.
     - The cross-check runs ``tests/cases/crosscheck/inverter_tb.sp``, written apart from the deck
       templates, in batch mode outside the cache, within 2 %. It starts from a DC point, where the
       characteriser runs two edges. On the four inverters it agreed with the derate to 0.001 %.
     - ``test_the_derate_matches_a_separate_testbench``,
       ``test_opensta_derated_arc_matches_the_aged_testbench``.
   * - D3
     - A slow-input guard that reads OpenSTA's derated delay admits arcs whose fresh delay lies
       between slew/1.24 and the slew.
     - The guard reads the arc's delay from OpenSTA's timing graph, which holds the Liberty value
       before any derate. A made-up arc of 0.098 ns at a 0.100 ns slew with a derate of 1.25 fails,
       and one of 0.100 ns at 0.098 ns passes.
     - ``test_a_fresh_delay_just_below_the_slew_fails_though_the_derated_one_is_above``,
       ``test_a_fresh_delay_just_above_the_slew_passes``.
   * - D4
     - Once the overdrive guard exists, a millivolt patch in ``nbti.py`` stops the build before any
       netlist, so the audit never sees it.
     - The ``millivolt_shift`` patch sits in the netlist writer, after the guard of ``nbti.py``,
       and the audit's own overdrive check on the netlist catches it and names the arc.
     - The ``millivolt_shift`` fault entry of ``signoff/arbti.toml``,
       ``test_a_shift_at_the_overdrive_fails``.
   * - D5
     - The audit mixes the fit's α with a V_th0 measured at another slew and load.
     - The audit takes the first-order sensitivity S of the fit's rising edge at the cell's supply
       from the fit of its corner and fails when the fit publishes none for a flavour. Its bounds
       were set from the measured ratios, which run 1.14 to 1.57 times the prediction at 10 ps
       and 41.35 fF.
     - ``test_the_first_order_prediction_by_hand`` and ``reports/audit.md``.

Review of the first cells
-------------------------

The first cells were run as a new user would run them, with bad inputs, interrupts and damaged
cache entries. The method held, and eleven faults were found in the machinery around it. Each
case is a test that failed before its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - fix
     - covered by
   * - C1
     - A cache entry edited to another valid number came back as cached and went into the
       Liberty, and an entry cut short stopped every later run with a bare JSON error.
     - Each entry stores a digest of its content and of the key it is filed under. An entry that
       fails it or does not parse is reported by path and simulated again.
     - ``tests/test_spice.py``: ``test_an_entry_edited_to_another_number_is_reported_and_simulated_again``,
       ``test_a_damaged_entry_is_reported_by_path_and_simulated_again`` (cut, empty, not UTF-8,
       no digest), ``test_an_entry_moved_to_another_key_is_refused``.
   * - C2
     - A ``~/.spiceinit`` with ``option gmin=1e-4`` moved the ``01v8`` \|V_th\| from 0.5516848 V
       to 0.551735 V under the same key, and ``ngspice-45.2`` was keyed as ``ngspice-45``.
     - ngspice starts with ``-n``, and the key holds the whole ``ngspice -v`` banner.
     - ``test_a_user_spiceinit_does_not_move_a_number``, ``test_the_version_is_read_in_full``,
       ``test_the_key_holds_the_whole_version_banner``.
   * - C3
     - ``arbti shift --corner tt_025C_1v80_nbtinokit`` was taken as an aged ``tt_025C_1v80``.
     - An aged corner is a known corner, ``_`` and the suffix of the profile in use. The suffix
       is no longer written into the code.
     - ``tests/test_config.py`` (a profile with the suffix ``nbti3y``, made-up names refused),
       ``tests/test_cli.py``: ``test_a_made_up_aged_corner_fails``,
       ``tests/test_liberty.py``: ``test_corner_that_does_not_say_whether_it_is_aged_fails``.
   * - C4
     - ``K = nan`` printed a shift of nan V, and ``rd-h-matched`` under constant stress gave
       3.34 V on ``g5v0d10v5``, above its 2.56 V overdrive, both with exit 0.
     - A non-finite constant is refused when the set is read. A shift at or above the overdrive
       is an error naming the device, the profile and the set.
     - ``tests/test_nbti.py``: ``test_non_finite_constant_fails``,
       ``test_static_shift_past_the_overdrive_fails``, ``test_device_past_the_overdrive_is_named``,
       ``test_device_just_below_the_overdrive_passes``.
   * - C5
     - After a run that left a cell out, the Liberty of the earlier run stayed in place for a
       ``signoff run`` by hand to read.
     - A characterise run removes every output it will write before it starts, and writes each
       file through a temporary name and a rename.
     - ``tests/test_cli.py``: ``test_a_failed_run_leaves_no_earlier_liberty_or_table``,
       ``test_a_cell_left_out_does_not_keep_its_earlier_tables``,
       ``test_a_write_that_fails_leaves_the_old_file_and_no_part``.
   * - C6
     - A failed measurement said ``point p2: no value for y_f``.
     - Each point carries a title with the cell, corner, arc, side inputs, slew and load, and each
       printed name its meaning, such as the settled output after the input fall.
     - ``tests/test_characterise.py``: ``test_every_point_is_named_by_cell_corner_arc_slew_and_load``.
   * - C7
     - A row ``kitcells:*`` covered the accuracy item ``kitcells:reference`` unseen, a row
       ``arbti:liberty:*`` covered every cell left out, and a list with invalid UTF-8 ended in a
       traceback.
     - A row names one item and a key with ``*``, ``?`` or ``[`` is an error. The gates
       ``reference`` and ``arcs`` of any configuration, ``fit:heldout`` and ``paths`` never stand.
     - ``tests/test_pending.py``: ``test_a_pattern_row_is_refused_with_its_line``,
       ``test_an_accuracy_row_is_found``, ``test_a_list_that_is_not_utf8_fails_with_its_path_and_line``.
   * - C8
     - The between-point check used its own inline bound, whose 1.5 ps floor no test reached.
     - The check and ``within`` share ``bound_share``.
     - ``test_the_check_blames_a_miss_just_past_its_bound`` (just past and just inside 3.75 % and
       1.5 ps).
   * - C9
     - ``characterise.py`` set undeclared fields on a ``spice.Sweep`` and read ``CellJob.failure``
       through ``getattr``.
     - ``Sweep`` declares ``session``, the characteriser's ``CellSweep`` declares ``meaning`` and
       ``variant``, and both take no other field.
     - ``test_a_sweep_takes_no_undeclared_field``, ``test_a_cell_sweep_declares_its_fields``.
   * - C10
     - A characterisation printed nothing for minutes.
     - One line per cell, corner and pass as it finishes, with the points measured out of the
       pass's total, and one line per finished cell.
     - ``test_each_finished_sweep_is_reported_before_the_call_returns``,
       ``test_each_pass_of_each_variant_prints_a_line_as_it_finishes``.
   * - C11
     - Ten to fourteen ngspice processes on eight cores made one inverter transient take 1.9 s
       against 0.07 s.
     - A runner never keeps more processes than ``ARBTI_JOBS`` or the cores, whichever is
       smaller, busy or idle. Cells run side by side on processes of their own. We also found
       that each ngspice process ran BSIM4 on two OpenMP threads, since ngspice's
       ``num_threads`` defaults to 2 whatever ``OMP_NUM_THREADS`` says, so every session now sets
       it to 1. The fit later showed three processes under a limit of two, because two pool
       threads could both claim a place before either process had started. A session that is
       still starting now holds its place, and gives it back when its start fails.
     - ``test_a_runner_never_keeps_more_ngspice_processes_than_its_limit``,
       ``test_sessions_opening_side_by_side_stay_within_the_limit``,
       ``test_a_session_whose_start_failed_holds_no_place``,
       ``test_the_job_count_never_exceeds_the_cores``,
       ``test_cells_at_once_times_processes_per_cell_stay_within_the_limit``,
       ``test_an_ngspice_session_runs_one_thread``.

Review of Release 2
-------------------

Release 2 was run as a new user would run it, 29 probes in all, and CI was timed on two cores.
The method held. Eleven faults lay in how the commands treat a user's files and processes. Each
case is a test that failed before its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - fix
     - covered by
   * - F1
     - ``ARBTI_JOBS=abc``, an unknown kit cell or a repeated cell removed the Liberty and the report
       before the command refused, a repeated cell was simulated twice, ``ARBTI_JOBS=0`` on ``fit``
       removed ``fit.json``, and ``--cells ''`` meant the default list.
     - Every argument, job count, cell name and duplicate is checked before anything is removed
       or simulated. An empty list is an error.
     - ``tests/test_cli.py``: ``test_a_bad_job_count_removes_nothing``,
       ``test_a_bad_cell_list_removes_and_simulates_nothing``,
       ``test_a_bad_flavour_list_or_job_count_keeps_the_fit``,
       ``test_netlists_checks_every_cell_before_writing_any``,
       ``test_an_empty_audit_cell_list_fails``,
       ``test_a_cut_fit_summary_stops_the_fit_before_it_removes_anything``.
   * - F2
     - A run of one cell rewrote its flavour's libraries with that cell alone, and ``fit
       --flavours 01v8`` left ``fit.json`` with one flavour.
     - A library is assembled from the tables of every cell it holds. Each table names its run and
       the digests of its netlist, profile and parameter set, and a table older than them is named.
       The characterise report and ``fit.json`` are merged.
     - ``test_a_run_of_one_cell_keeps_the_others_and_derate_still_works``,
       ``test_a_kit_cell_run_keeps_the_other_kit_cells``,
       ``test_a_table_older_than_its_netlist_is_named_and_nothing_is_removed``,
       ``test_a_stale_table_fails_the_derate_too``,
       ``test_a_run_that_stops_marks_its_cells_for_the_derate``,
       ``test_a_cell_left_out_of_a_later_run_leaves_the_others_in_its_library``,
       ``test_tables_of_another_ngspice_release_stay_out_of_a_library``,
       ``test_a_run_of_one_flavour_keeps_the_fit_of_the_others``, ``tests/test_tables.py``,
       ``tests/test_fit_files.py``.
   * - F3
     - A derate that failed on one flavour left another flavour's SDC at its old value.
     - Every derate is computed before any SDC is written, and a failure removes every SDC the
       run was asked for.
     - ``test_a_failed_derate_removes_every_sdc_it_was_asked_for``.
   * - F4
     - A fresh table copied into the aged folder gave derates of exactly 1 with exit 0.
     - ``derate`` and the Liberty assembly compare each table's cell, corner and shifts with what
       they expect, the shifts with the aged netlist's, and name the file.
     - ``tests/test_derate.py``: ``test_a_fresh_table_read_as_aged_fails_naming_the_file_and_its_corner``,
       ``test_a_table_of_another_cell_fails_naming_the_file``,
       ``test_shifts_must_match_the_variant``,
       ``test_aged_shifts_must_equal_those_of_the_aged_netlist``; ``tests/test_cli.py``:
       ``test_a_fresh_table_in_the_aged_folder_fails_the_derate``,
       ``test_a_fresh_table_in_the_aged_folder_fails_the_library_too``.
   * - F5
     - A short table row, a cut characterise report and a cut ``fit.json`` ended in tracebacks.
     - Every JSON and CSV a command reads fails with its path, the place and the reason.
     - ``tests/test_files.py``, ``tests/test_fit_files.py``,
       ``test_a_garbled_cell_fails_naming_the_place``,
       ``test_a_table_row_one_entry_short_fails_naming_file_arc_table_and_row``,
       ``test_a_cut_characterise_report_fails_the_derate_with_its_name``,
       ``test_a_cut_fit_summary_fails_the_audit_with_its_name``,
       ``test_a_garbled_fit_summary_fails_the_audit_with_its_place``.
   * - F6
     - A derate whose entry had no run key was written with ``unknown`` runs.
     - A missing or empty run key is an error naming the cell, arc, table and entry.
     - ``test_a_missing_run_key_of_an_entry_fails_naming_cell_arc_and_entry``,
       ``test_an_empty_run_key_fails_too``, ``test_a_derate_without_its_runs_is_never_written``.
   * - F7
     - Profiles at 150 °C, −60 °C and 5 V gave shifts with no remark, and −300 °C failed inside
       ngspice.
     - A temperature outside −40 °C to 125 °C, or a stress supply above the flavour's highest fit
       supply, is named as model extrapolation in the command's output, the aged netlist, the
       Liberty header and the reports. A temperature at or below absolute zero is refused.
     - ``tests/test_extrapolation.py``,
       ``test_a_temperature_just_past_the_models_range_is_remarked``,
       ``test_a_supply_just_above_the_highest_fit_supply_is_remarked``,
       ``test_a_corner_temperature_below_absolute_zero_or_garbled_fails``,
       ``test_profile_below_absolute_zero_or_garbled_fails_by_file``.
   * - F8
     - ``python -m arbti shift`` from outside the project did not find ``data/``, because
       ``pip install .`` copied the package away from it.
     - The venv installs arbti in editable mode.
     - ``tests/test_install.py``.
   * - F9
     - Ctrl-C during a characterisation was logged as failed cells, ran on for 10 to 15 s and
       ended in a traceback. ngspice ignores the signal and goes on with the next point.
     - ngspice runs in its own process group. A stop kills and reaps every session, fails no cell,
       writes no table and exits 130 without a traceback.
     - ``tests/test_interrupt.py``.
   * - F10
     - A Liberty with no cell failed in ``map`` with ABC's unrelated message about its machine-wide
       cache.
     - The library's cells are counted first, and Yosys keeps its scratch files, ABC's cache
       among them, in a short folder of the run that is removed afterwards.
     - ``test_a_library_without_cells_fails_before_yosys_runs``,
       ``test_abc_keeps_its_files_in_a_short_folder_of_the_run_that_is_removed``,
       ``test_the_abc_folder_stays_within_its_length_limit``.
   * - F11
     - The cross-check's batch runs used two threads each, which on two cores left the step
       running for minutes.
     - The testbench sets ``num_threads=1`` in its control block.
     - ``tests/test_batch_threads.py``, and every run of ``tests/test_crosscheck.py`` asserts one
       thread.

Review of the Release 3 and later work items
--------------------------------------------

One reviewer read the items for the cost repair, the chain, the corners, the bench, PBTI,
temperature inversion and the aged kit cells against the two-core budget. The parts named below
will cover each finding, and the issues that build them add their tests.

.. list-table::
   :header-rows: 1
   :widths: 6 40 26 28

   * - finding
     - failing case
     - fix
     - covered by
   * - E1
     - The rising delay of the ``01v8`` and ``01v8_hvt`` cells is larger cold at every supply of
       the sweep, so a rule that a crossing must lie inside the sweep failed on physics. The aged
       ``01v8_hvt`` inverter did not switch within 40 ns at 1.0 V and −40 °C.
     - A crossing outside the sweep is reported one-sided with the sign at both ends, and each
       window follows the delay at the supply above.
     - ``arbti/inversion.py``, not built (``unbuilt:temperature-inversion``).
   * - E2
     - The bench's corner cases named cells whose ss and ff netlists CI never builds.
     - In CI they run on the CI sample, and each case file names its cells.
     - ``arbti/bench.py``, not built (``unbuilt:bench/corner-ss``, ``unbuilt:bench/corner-ff``).
   * - E3
     - The later items did not fit two cores, sampled builds broke their configurations, and one
       bench deck cannot hold fresh and aged netlists of one cell.
     - Characterisation cost is halved first, the later items run fixed CI samples with their
       own configurations, and a bench case costs two model loads.
     - The cost repair (``reports/cost.md``) and the CI configurations of each later item. Each
       bench case runs the fresh netlists of every cell in one deck and the aged ones in another,
       two model loads per case in ``reports/bench.md``, and
       ``test_one_deck_never_holds_the_fresh_and_aged_netlists_of_one_cell``.
   * - E4
     - The fit's falling edge has a first-order sensitivity near zero (−0.003 /V for ``01v8``), so
       it predicts nothing for PBTI, and every PBTI arc of the audit would fail.
     - The fit gains the NMOS shift as an axis for the falling edge.
     - ``arbti/fit.py`` and ``arbti/audit.py`` under PBTI, not built (``unbuilt:pbti``).
   * - E5
     - At P = 0.5 an internal node and its complement are low half the time each, so a swapped
       duty gives the same shift.
     - The hand check of an internal PMOS's duty runs under the P = 0.2 profile.
     - ``arbti/kitage.py``, not built (``unbuilt:kitcells/aged``).

Found while building the fit, the twelve cells and the cost repair
------------------------------------------------------------------

These were found by runs, not by a review. Each has a test or a named run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - finding
     - case
     - fix
     - covered by
   * - B1
     - ABC's Liberty reader (``yosys abc -liberty``) crashed on every written library, because
       our table templates held no indices.
     - One template per grid size, with indices of that size. Each table still carries its own.
     - ``test_each_template_holds_indices_of_its_size``,
       ``test_the_design_maps_onto_the_library_cells``.
   * - B2
     - ABC's default mapper for a Liberty (``&nf``) crashed on the own libraries, which have no
       buffer. A copy with a buffer cell added mapped.
     - ``synth/map.tcl`` runs Yosys's default script with ABC's classic ``map`` in place of
       ``&nf``.
     - ``test_the_design_maps_onto_the_library_cells``.
   * - B3
     - Three passes of the between-point check left the aged ``arbti_nor2_01v8_lvt`` rise
       transition 3.52 ps off on 70.11 ps at 0.142 ns and 0.5 fF, just past the arc bound.
     - A fourth pass. Every cell converged within it in the run that ``reports/cells.md``
       names.
     - ``reports/cells.md``.
   * - B4
     - With predicted between points, running each one only in the side state that was slowest on
       the grid around it left the faster states' curvature unchecked. ``mux2i_1`` ended on a
       9 x 7 grid instead of 11 x 9, and its worst off-grid share grew from 0.52 to 0.66 of the
       arc bound, past the 0.05 that the cost repair allows.
     - Each side state runs at the between points that its own tables call for.
     - ``test_a_side_state_runs_only_where_its_own_tables_call_for_it``, and the off-grid table of
       ``reports/cost.md``.
   * - B5
     - A miss in the second pass of ``arbti_nor2_g5v0d10v5`` that the prediction did not call for
       was found only in the fourth pass, too late to refine, and the cell was left out.
     - A fifth pass.
     - The cost runs of ``reports/cost.md``, where every cell converges.
   * - B6
     - Pin capacitance over the full swing made OpenSTA up to 25 % slow on nodes with real gate
       fanout.
     - Rise and fall capacitance are the charge to 50 % at 0.3 ns with fanout of four.
     - ``paths --parts fanout``, ``tests/test_fanout_built.py``.
   * - B7
     - One α missed the domain's low-supply, high-shift corner by up to 0.021, and no held-out
       sample lay there.
     - The proof runs the domain's corners, and the ageing ratio has a supply-dependent sensitivity.
     - ``test_an_edge_that_misses_at_a_domain_corner_is_left_out``, ``reports/fit.md``.


Review of the settle windows and the fourth repairs
---------------------------------------------------

One reviewer ran small decks of the characteriser's own form on ``arbti_inv_01v8`` and the aged
``arbti_nor2_01v8_lvt`` to test windows sized from each point's own response. Each finding was
answered in the architecture before the windows were built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - finding
     - failing case
     - fix
     - covered by
   * - G1
     - A short window that passed a 1 % settling test read a rising-output energy 19 to 23 % low at
       0.1 pF, because the load charge still owed was lost, and the current at the last step is no
       test of settling.
     - The rising energy adds C_load (Vdd − V_end) Vdd, and the supply current averaged over the
       window's last tenth is judged against a limit from a 1 % energy error.
     - ``tests/test_windows.py``: ``test_the_owed_load_charge_by_hand``,
       ``test_a_supply_current_just_past_its_limit_is_unsettled``; the energy agreement of the
       settle-window section of ``reports/cost.md``.
   * - G2
     - The rising-output delay moved with the window by up to 2e-3, so a point run again alone
       with another window would not give its digits back.
     - Each table entry records its two windows, and a later run of the point uses them.
     - ``test_a_stored_point_run_alone_with_its_options_reordered_gives_identical_digits``,
       ``test_a_recorded_window_is_used_as_it_stands``.
   * - G3
     - A window too short at 0.01 ns and 0.1 pF read the delay 6.5 % low and lost the transition,
       and the cell failed on the missing measurement.
     - A point that did not settle, or whose measurement failed, in a short window runs again with
       the present window; only a failure there is an error.
     - ``test_a_window_just_too_short_reruns_and_one_just_long_enough_does_not``,
       ``test_a_measurement_that_fails_in_a_short_window_reruns``,
       ``test_a_measurement_that_fails_in_the_present_window_is_an_error``.
   * - G4
     - The budget assumed that all of characterisation shrinks with the window, while model loads,
       pipe traffic and the end of the run do not.
     - The budget counts the analysis alone, and the two-core CI time is measured.
     - The settle-window section of ``reports/cost.md``.
   * - G5
     - Negative delays, down to −134.9 ps on the aged ``arbti_nor2_01v8_lvt`` pin B, make delay
       plus transition negative, and a check that refused them would fail a correct cell.
     - The window uses ``max(delay, 0) + transition``.
     - ``test_a_negative_delay_is_clipped_not_refused``.

Review of the cost repair and the chain
---------------------------------------

The commands were run as a new user would run them, and ``characterise`` was given kit cells it had
never run. The method held: a testbench written without the project's code found its off-grid
points, derates and chain within their bounds. Nine cases lay in how the commands treat reports,
folders and cells. Each is a test that failed before its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - fix
     - covered by
   * - J1
     - ``paths --parts chain`` with an aged Liberty moved away, or a ``chain.v`` with an undriven
       net, a ``nokit`` cell or a cut end, removed the paths report before it refused, and
       ``audit`` with one aged netlist missing removed its report and wrote four netlists first.
     - ``paths`` reads the chain, its Liberty, SDC and netlists and the inverters' tables before the
       report goes, and ``audit`` checks every netlist and table before it writes.
     - ``tests/test_part_runs.py``:
       ``test_a_missing_aged_liberty_stops_the_chain_before_its_report_goes``,
       ``test_a_bad_chain_stops_before_the_report_goes``,
       ``test_a_missing_sdc_stops_the_inverters_before_the_report_goes``,
       ``test_a_missing_aged_netlist_stops_the_audit_before_it_writes_anything``.
   * - J2
     - ``paths --parts chain`` wrote its report with the chain alone, so the derates report failed,
       and ``derate --flavours 01v8_hvt`` rewrote the derate report with one library.
     - ``paths``, ``derate`` and ``map`` keep the entries of the parts and libraries they do not
       make, unless the report was made under another profile. A failed derate leaves the other
       libraries' entries.
     - ``test_a_run_of_the_inverters_keeps_the_chain_entry``,
       ``test_a_part_made_under_another_profile_is_not_kept``,
       ``test_a_derate_of_one_flavour_keeps_the_other_libraries``,
       ``test_a_failed_derate_of_one_flavour_keeps_the_others``,
       ``test_a_map_of_one_flavour_maps_only_its_libraries_and_keeps_the_others``.
   * - J3
     - ``offgrid`` judged tables older than their netlist and exited 0 with every point past the
       bound.
     - ``offgrid`` checks each table's netlist, profile and parameter set as ``derate`` does, in a
       kept folder too, and exits 1 naming each lookup past the bound.
     - ``tests/test_offgrid.py``:
       ``test_a_table_older_than_its_aged_netlist_is_refused_before_any_run``,
       ``test_a_table_scaled_by_one_and_a_half_exits_1_naming_every_point``,
       ``test_a_point_just_inside_the_bound_passes_and_one_just_past_fails``.
   * - J4
     - Two ``characterise`` runs side by side on one cache both exited 0, and the report kept the
       old run for the first one's cell, so ``derate`` failed.
     - Each run changes the characterise report under a lock, from the report as it then stands,
       and writes its tables and Liberty under the same lock.
     - ``test_a_run_that_ends_while_another_goes_on_loses_no_record``,
       ``test_the_report_lock_is_held_by_one_holder_at_a_time``.
   * - J5
     - With ``build/`` read-only, nine commands ended in an ``OSError`` traceback, and with one SDC
       folder read-only ``derate`` removed the other SDCs and its report first.
     - Each command checks that it can write its output folders, run folders and cache before it
       removes or simulates anything, and fails in one line naming the folder.
     - ``test_a_folder_that_refuses_files_fails_each_command_in_one_line`` (nine commands),
       ``test_one_sdc_folder_that_cannot_be_written_keeps_the_other_sdcs``,
       ``test_a_report_folder_that_cannot_be_written_fails_before_any_run``.
   * - J6
     - ``characterise --profile hot150`` refined the shared fresh table past the default profile's
       aged grid, and the default ``derate`` then failed for every flavour.
     - A cell starts from the grid of its current fresh tables, so grids only grow, and the derate
       pairs each aged entry with the fresh entry at the same point. An aged point that the fresh
       grid lacks names the cell, the profile and the command that joins them.
     - ``tests/test_second_profile.py``:
       ``test_a_run_under_a_second_profile_keeps_the_derate_of_the_first``,
       ``test_a_real_second_profile_run_keeps_the_default_derate_and_its_sdc``;
       ``tests/test_derate.py``:
       ``test_an_aged_grid_finer_than_the_fresh_grid_fails_naming_cell_profile_and_command``.
   * - J7
     - The six ``_0`` kit cells divided by a zero drive after the report was rewritten, the 13
       three-state cells were simulated as plain logic, and ``dfxtp_1`` was refused with a message
       about ``IQ``.
     - A ``_0`` cell takes its drive from the widths on its output net against its ``_1`` cell or
       ``inv_1``. Three-state, sequential, two-output and extra-supply cells are refused by kind
       before anything is touched.
     - ``tests/test_kit.py``:
       ``test_one_bad_kit_cell_in_a_list_stops_characterise_before_it_touches_anything``,
       ``test_a_scan_of_the_tt_liberty_accepts_the_one_output_logic_cells``,
       ``test_a_zero_cell_takes_its_drive_from_its_output_devices_against_its_one_cell``.
   * - J8
     - ``ARBTI_JOBS=²`` ended in a traceback, ``offgrid --name ../../x`` wrote outside the reports,
       ``derate --corner nokit`` asked to characterise it, ``map --flavours 01v8`` mapped the kit
       library too, a ``RPERSQ`` of ``1e400`` or ``nan`` passed, a period of 1e-300 s gave a
       3.6e-51 V shift with no remark, and ``netlists`` and ``shift`` named no corner outside the
       models' range.
     - Each is refused or named where it is read.
     - ``test_a_bad_job_count_removes_nothing``,
       ``test_a_name_that_is_not_one_plain_word_fails_before_anything_runs``,
       ``test_an_unknown_corner_fails_the_derate_as_unknown``,
       ``test_a_map_of_one_flavour_maps_only_its_libraries_and_keeps_the_others``,
       ``test_a_sheet_resistance_that_is_not_finite_fails_naming_the_lef``,
       ``test_a_period_that_leaves_no_shift_is_named``,
       ``test_shift_and_netlists_at_a_hot_corner_name_it``.
   * - J9
     - No test compared pin capacitance, leakage or energy with a second simulation, although
       ``signoff`` compares them only roughly.
     - A testbench written apart from the characteriser checks each flavour's inverter within 1 %.
     - ``tests/test_figures.py``: ``test_figures_match_a_second_simulation`` (built),
       ``test_a_doubled_capacitance_fails``, ``test_swapped_leakage_states_fail``,
       ``test_rise_power_with_the_load_energy_added_back_fails``.

The ss and ff corners
---------------------

The first ``signoff run`` of the CI sample at ss and ff found one case, and the first main job with
all corners two more. K1 and K2 are tests that failed before their fix. K3 lies in ``signoff``'s own
simulation and stays open in ``signoff/pending`` as a tool row.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - fix
     - covered by
   * - K1
     - At ``ff_n40C_1v95`` the arcs check failed six items of the ``01v8`` cells, all of them rising
       outputs. The NAND2's B to Y rise at 23 ps and 29 fF read 179.5 ps in our table and 169.2 ps
       in ``signoff``'s run, while ss and tt agreed. Our sessions ran without the kit's spinit, so
       BSIM4 clamped the ``A2`` of the ff PMOS bins to 1.
     - Every session sets the kit's ``ngbehavior=hsa`` and ``ng_nomodcheck`` and then sources its
       deck, and the point key holds them. The crosscheck's batch testbench reads the same settings.
       All 233 arcs items of ``arbti_corners_ci.toml`` then passed.
     - ``tests/test_spice.py``: ``test_a_point_runs_under_the_kit_settings``.
   * - K2
     - The main job with all corners never ended. One ngspice session of ``arbti_nor2_g5v0d10v5`` at
       ``ss_100C_3v00`` spent 30 minutes on its second transient (B rising in 17 ps into 0.5 fF),
       printing the same time of 0.115 ns over and over. Damped with ``xmu=0.495`` that point ended,
       and the one at 1.2 fF stopped on "timestep too small" at the same time, so the cell was left
       out at ss.
     - The deck damps the trapezoidal rule with ``xmu=0.45``. Every ``g5v0d10v5`` cell then completes
       at ss and ff, and a tt NAND2 delay moves by 1.1e-3 of itself.
     - ``tests/test_windows.py``: ``test_the_points_that_stopped_plain_trap_finish``.
   * - K3
     - ``signoff run signoff/arbti_hv_corners.toml`` did not end. Its own ngspice runs of the
       ``g5v0d10v5`` NAND2 (fresh) and NOR2 (aged) at ``ss_100C_3v00`` sat for 18 minutes on the
       10 ps input edge until we stopped them. In a deck of our own, its options ``chgtol=1e-16`` and
       ``trtol=0.15`` together stop that edge on "timestep too small", and either alone runs.
     - None in the project, since the options are ``signoff``'s and easing them would weaken its
       check. The configuration ends in ``SIGNOFF FAIL`` with 213 of 215 arcs items passed, and
       ``python -m arbti offgrid`` on both cells at ss stands in (40 points within the bound).
     - ``tool:arbti_hv_corners:ss_100C_3v00`` in ``signoff/pending``, ``reports/corners.md``.

Fifth review
------------

The fifth review ran CI on a clean clone, tried every command as a new user would, ran six kit
cells the project had never characterised, and measured the corners against a separate testbench.
Each case below has a test that failed before its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - fix
     - covered by
   * - N1
     - ``paths --parts inverters`` removed its report before OpenSTA refused a cut Liberty, an SDC
       holding an open bracket, or a missing ``sta``.
     - OpenSTA reads every Liberty and SDC of the run, one short session per pair, and any line
       beside the count of derates refuses them, before the report is touched.
     - ``tests/test_cli.py``: ``test_paths_keeps_its_earlier_report_when_opensta_cannot_read_the_inputs``;
       ``tests/test_sta.py``: ``test_a_line_beside_the_count_refuses_the_files``.
   * - N2
     - ``derate`` removed the SDCs and its report before it found a cut table or a missing netlist.
     - Every table, netlist and report that any SDC needs is read and checked first. The SDCs asked
       for go only when this run's own writing fails.
     - ``tests/test_cli.py``: ``test_inputs_of_the_second_flavour_that_fail_leave_the_first_flavours_sdc``;
       ``tests/test_part_runs.py``: ``test_a_failed_derate_of_one_flavour_leaves_every_sdc_and_the_report``.
   * - N3
     - ``derate --profile`` with no tables for that profile removed the default profile's report.
     - The same order of checks, and a report of another profile is never rewritten.
     - ``tests/test_cli.py``: ``test_a_profile_without_tables_leaves_the_sdc_and_report_of_the_default_profile``,
       ``test_a_write_that_fails_under_one_profile_leaves_the_report_of_another``.
   * - N4
     - A fit at ss replaced the one fit summary, and the audit at tt then judged tt tables by the ss
       fit and passed.
     - The summary is ``fit-<corner>.json`` and records its corner, the samples and histograms are
       kept per corner, and the audit refuses a fit of another corner, naming both.
     - ``tests/test_fit_corners.py``: ``test_a_fit_at_ss_leaves_the_tt_fit_byte_for_byte``,
       ``test_the_audit_with_only_another_corners_fit_fails_naming_both``.
   * - N5
     - A garbled ``data/cells.toml`` or ``data/flavours.toml`` gave a traceback for every command,
       ``--help`` included, since ``arbti/flow.py`` read it at import.
     - The cell lists are read on first use, and every command, ``--help`` included, first reads
       the data files and fails in one line naming the file and the fault.
     - ``tests/test_cli.py``: ``test_a_garbled_data_file_fails_every_command_in_one_line``;
       ``tests/test_config.py``: ``test_a_garbled_data_file_fails_naming_it``.
   * - N6
     - ``bench --corner nokit CASE`` and ``bench --profile nosuch CASE`` exited 0 without using
       either.
     - ``--corner``, ``--profile`` and ``--set`` belong to ``--write-baseline`` and are refused
       beside a case, and an unknown name fails in one line.
     - ``tests/test_bench.py``: ``test_a_bad_bench_command_fails_in_one_line_before_anything_runs``.
   * - N7
     - At ``ss_100C_1v60`` the own median of ``clkbuf_8`` against the kit's table is 26.65 %, past
       the 25 % of a plain netlist, and the cell stood in the written ss kit library.
     - ``kit-library`` writes a kit configuration's libraries whole, ``signoff run --only
       reference`` measures them, and ``kit-library leave-out`` writes each library without the
       cells past the bound, which stand in ``signoff/pending`` under ``signoff``'s own leave-out
       key. ``kit-library check`` fails a written cell past the bound after the whole run.
     - ``tests/test_kitmedians.py``: ``test_a_cell_misses_only_past_the_bound``,
       ``test_the_check_fails_a_written_cell_past_the_bound``; the main job's kit run at a51bdec,
       which ended ``kitcells_corners.toml`` in ``SIGNOFF OPEN`` with that row only.
   * - N8
     - On the kit's ``a2111oi_0`` at tt, A2 to Y rising at the between point of 374.4 ps and 1.055 fF,
       the table gives 325.1 ps and ``signoff``'s runs gave 328.8 to 346.6 ps. Each side state's
       own second differences cannot see where another state becomes the slowest.
     - Where the slowest state of an arc differs between the ends of an interval, its between point
       runs in every state. The point is one of ``offgrid``'s fixed points. A2 has one sensitising
       state, so the change adds no run there, and our own run of the point gives 326.7 ps
       (−1.6 ps, a share of 0.098 of the arc bound). ``signoff``'s higher values are not explained.
     - ``tests/test_characterise.py``: ``test_where_the_slowest_state_changes_every_state_runs_there``;
       ``tests/test_offgrid.py``: ``test_a_fixed_point_goes_to_its_cell_and_a_pin_it_lacks_fails``.
   * - N9
     - A ``reltol``, ``gear`` or ``temp-*`` case that flagged nothing printed a finding and exited 0.
     - A case that expects moves fails when it flags none.
     - ``tests/test_bench.py``: ``test_a_case_that_expects_moves_fails_when_its_change_is_lost``.
   * - N10
     - ``map`` with a one-cell library showed ABC's "failed to rename"; ``ARBTI_CACHE`` naming a file
       said "File exists"; a profile at 400 °C gave a 1.603 V shift with only the extrapolation
       remark; a lifetime shorter than ``T_clk`` gave 10.3 mV whatever its length; an empty corners
       file listed no known corners; ``bench`` with no case said "not both"; ``configs --corners ""``
       named nothing.
     - Each now says what is wrong in one line. A lifetime below one period is refused for the
       alternating form, and a shift past half the overdrive is remarked.
     - ``tests/test_cli.py``: ``test_map_with_a_one_cell_library_says_what_is_missing_before_yosys_runs``,
       ``test_a_cache_that_names_a_file_says_a_folder_is_needed``,
       ``test_a_shift_past_half_the_overdrive_is_remarked``,
       ``test_a_lifetime_shorter_than_one_period_fails``,
       ``test_an_empty_corner_file_says_so_and_not_that_no_corner_is_known``;
       ``tests/test_bench.py``: ``test_a_bench_command_with_no_case_asks_for_one_and_not_for_fewer``;
       ``tests/test_corners.py``: ``test_the_configs_command_refuses_an_empty_corner_list``.
   * - M1
     - A kit cell left out at one corner could never give ``SIGNOFF PASS``, and a left-out cell was
       never measured again.
     - As N7. The configuration keeps the cell listed, ``configs`` names the left-out cells and
       refuses a leave-out row of a cell or corner it does not have, and every main job measures
       the whole library again.
     - ``tests/test_corners.py``:
       ``test_configs_knows_a_left_out_kit_cell_and_refuses_a_row_of_no_listed_cell_or_corner``;
       ``tests/test_kitmedians.py``: ``test_a_miss_needs_its_row_and_a_cell_within_the_bound_loses_it``.
   * - M2
     - A bench case that expects moves could not fail.
     - As N9. Each case runs in decks of its own, with its options and temperature in the deck
       text, and nothing in a bench deck issues a ``reset``.
     - ``tests/test_bench.py``: ``test_a_case_that_expects_moves_fails_when_its_change_is_lost``,
       ``test_a_case_that_expects_nothing_fails_on_a_move``.
   * - M5
     - The budget table was off by a row, and the between-point case had no ceiling.
     - The between-point case was measured on two cores before it landed. ``a21oi_1`` and
       ``mux2i_1`` at tt ran 2,519 transients with and without it, and ``a2111oi_0`` 2,941. Only
       kit cells have arcs of more than one side state, so the case costs CI nothing. The tests run
       in one process, so no test worker holds more than ``ARBTI_JOBS``.
     - ``.ci/run`` on two cores, on a clean clone of 3917451 with nothing else running: green in
       3,561 s, with the same 15,070 tt transients as before the case.
