Design review table
===================

The design was reviewed twice before it was built. The first review found nine faults (R1 to
R9), each shown with a short ngspice or OpenSTA run. The second review read the architecture and found
three cases (S1 to S3) that were not simulated. This table keeps every finding with the part of
the project that answers it. Where that part is not built yet, the row names the part that will
cover it, and ``signoff/pending`` holds it.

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
     - Not built. ``fit.py`` with its pilot grid and held-out proof will cover it
       (``unbuilt:fit/pilot``, ``unbuilt:fit/model``).
   * - R2
     - The largest ratio over the whole table set the SDC derate to about 2, from entries with a
       1.5 ns input into 0.5 fF, and made a six-inverter chain 37 % to 49 % slow.
     - high
     - The derate is the largest ratio over entries whose fresh delay is at least the input slew,
       and the SDC names the worst excluded entry.
     - Not built. ``derate.py`` and the chain and inverter path checks of ``paths.py`` will cover
       it (``unbuilt:derate/sdc``, ``unbuilt:paths/chain``).
   * - R3
     - OpenSTA derates a cell by the edge at its input and keeps one value per cell and edge, so a
       rising-output ratio written under ``-rise`` aged the NMOS-driven edge, and NAND2 lines
       overwrote each other.
     - high
     - One line per library cell and input edge with the largest value over its arcs, the output
       edge named in the comment.
     - Not built. The derate cross-check through OpenSTA and the single-inverter paths will cover
       it (``unbuilt:derate/crosscheck``, ``unbuilt:paths/inverters``).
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
       runs it whole on a clean clone. The ss and ff configurations wait with their corners
       (``unbuilt:corner/ss_100C_1v60``, ``unbuilt:corner/ff_n40C_1v95``).
   * - R6
     - Counting the full bench under six cases and the kit cells at their measured rate gave
       61.6 minutes on two cores.
     - high
     - The CI bench re-simulates only its stored points, the audit and faults work at the
       fastest slew on one cell, and the budget uses measured rates.
     - The CI time of each issue's run is kept in its closing note. The bench, audit and faults
       are not built yet.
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
     - Not built. The ageing audit with ``tests/faults/nmos_shift.patch`` will cover it
       (``unbuilt:audit``, ``unbuilt:fault/nmos_shift``).
   * - R9
     - Reltol, gear and a 10 % wider PMOS moved a derate by 1.5e-5 to 1e-4, far below the planned
       thresholds, so the bench flagged nothing.
     - medium
     - Flag any move above 2e-6 relative, keep seven significant digits, list every move.
     - Not built. The bench's no-op, reltol, gear and one-item-fails cases will cover it
       (``unbuilt:bench/*``).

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
     - The audit is not built. Its row in ``signoff/pending`` now asks for exactly one source on
       every PMOS gate with a value within 1 % of an independent shift, and an upper and a lower
       bound on the rising ratio minus 1.
     - ``unbuilt:audit``
   * - S2
     - An input parked low (P = 0, so ω = 1) got the alternating form's 187 mV, which also moved
       with T_clk, where the static reaction-diffusion form gives about 652 mV.
     - Fixed. At ω = 1 ``nbti.py`` uses (K_v² t)^n with the same parameter set.
     - ``tests/test_nbti.py``: ``test_constant_stress_uses_static_form``, a hand value at ω = 1
       that does not move with T_clk.
   * - S3
     - With the fresh Liberty and the SDC, a slow input is derated by the flat factor although its
       aged delay is twice the fresh one, because the exclusion lives only in an SDC comment.
     - Not built. Its row in ``signoff/pending`` asks for an OpenSTA Tcl check that fails when a
       timed arc's input slew exceeds its fresh delay and names the paths to time with the aged
       Liberty.
     - ``unbuilt:derate/slow-inputs``
