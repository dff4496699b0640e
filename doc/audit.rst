Ageing audit
============

``signoff`` simulates whatever netlist we hand it, so a shift on the wrong device, with the wrong
duty or in the wrong unit gives a library and a derate that pass every check it makes.
``arbti/audit.py`` is our own check that the ageing itself is right. ``python -m arbti audit``
runs it on the twelve own cells, and ``make check`` adds ``--tables`` so that the written tables
are held to the audited delays too. The figures of the last recorded run are in
``reports/audit.md``, which names that run.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - check
     - rule
   * - netlist scan
     - every PMOS gate sits behind exactly one DC source from a cell input, and no NMOS gate behind
       one
   * - shift value
     - each source lies within 1 % of the audit's own evaluation of equation (1), from the profile
       and parameter set files and the |Vth| and t_ox that the netlist's comment records; the code
       shares nothing with ``nbti.py``
   * - overdrive
     - each source stays below the stress Vdd less |Vth|; past it nothing is simulated
   * - rising ratio
     - at 0.01 ns and 41.35 fF the aged-to-fresh ratio minus 1 of every arc lies between 0.9 and 2
       times S(Vdd) ΔV_th, the first-order relation of the fit's rising edge at the cell's supply;
       every shift halved and doubled must land outside
   * - falling ratio
     - within 2 % of 1 at the same slew and load
   * - duty
     - the rising ratio grows with the duty over the profiles at P(X = 1) of 0.8, 0.5 and 0.2,
       whose aged netlists the audit writes through the product's own path
   * - static stress
     - the profile at P(X = 1) = 0 gets the static form (K_v² t)^n
   * - tables
     - with ``--tables``, the written fresh and aged tables hold the audited delays at the audit's
       slew and load

The load of 41.35 fF is a point of the base grid, so every own table holds it. The falling ratio
of ``arbti_nor2_01v8`` is 0.947 at 0.5 fF, and only from about 12 fF does it lie within 2 %.

Bounds
------

The first-order prediction runs low on every cell, because the fit drives a 50 ps ramp into 100 fF
and up. We set the rising bounds from the measured ratios: the ratio minus 1 lay between 1.14 and
1.57 times the prediction, a halved shift gave at most 0.67 of it and a doubled one at least 2.70.
The bounds of 0.9 and 2 sit between the three groups, and each run measures the halved and doubled
shifts again, so a bound that can no longer tell them apart fails the audit.

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - fault
     - patch
     - caught by
   * - shift on the NMOS
     - ``tests/faults/nmos_shift.patch``
     - the netlist scan; the falling and rising bounds fail too
   * - duty as 1 − duty
     - ``tests/faults/inverted_duty.patch``
     - the duty check, whose ratios fall with the duty; the shift values of the duty profiles fail
       too
   * - shift in mV as V
     - ``tests/faults/millivolt_shift.patch``
     - the audit's overdrive check; the patch sits in the netlist writer, after the guard of
       ``nbti.py``

Each is a ``[[fault]]`` entry of ``signoff/arbti.toml``. Its build writes the netlists of
``arbti_inv_01v8`` through the patched product, and ``python -m arbti audit --cells
arbti_inv_01v8`` must fail with a line naming the arc.
