Derates
=======

``arbti/derate.py`` turns the fresh and aged tables of each own cell into one late cell-delay
derate per library cell and input edge, and writes them as SDC for the fresh Liberty.
``python -m arbti derate`` (``make derate``, and ``make derates`` for the main job) writes
``build/sdc/<corner>/arbti_<flavour>__<aged corner>.sdc``. The figures of the last recorded run
are in ``reports/derates.md``, which names that run.

Rule
----

OpenSTA picks a cell-delay derate by the edge at the input of the arc and keeps one value per
library cell and edge, so the derate of an inverting cell's rising output goes under ``-fall``.
For each input edge the derate is the largest aged-to-fresh delay ratio over every arc with that
input edge, over the table entries whose fresh delay is at least the input slew. An entry whose
fresh delay equals its slew is used. Entries with a slower input, or a fresh delay that is not
positive, are left to the aged Liberty, and the largest ratio among them is named in the SDC.

The value is written to seven significant digits, rounded up, so that it never lies below the
measured ratio. A derate below 1, which the NMOS-driven edge gives, is written as measured and
marked in the report.

.. code-block:: tcl

   # arbti_inv_01v8 Y rise from A fall: 1.243506 at slew 0.01 ns, load 0.1 pF (runs e5900334, 729063e0)
   # slower inputs reach 2.048341 (1.5 ns, 0.0005 pF) and are covered by the aged Liberty only
   set_timing_derate -late -cell_delay -fall 1.243506 [get_lib_cells arbti_01v8__tt_025C_1v80/arbti_inv_01v8]

The run keys are the point-cache keys of the fresh and aged runs of that entry, for the side state
that set it. A derate scales the delay that OpenSTA reads from the fresh Liberty. It does not age
the output slew.

Nor does it age the loads. OpenSTA still adds the fresh ``rise_capacitance`` and
``fall_capacitance`` of every load pin, while an aged load gate takes less charge up to 50 % on a
falling node. The aged ``arbti_inv_01v8_lvt`` has a ``fall_capacitance`` of 2.039 fF against 2.389 fF
fresh. So the fresh Liberty with its SDC errs late wherever aged gates load a falling node, and
the derate cannot carry that. On the ``01v8_lvt`` stages of the fanout set-ups, whose outputs drive
four aged inverters, this way is 11.4 % to 13.0 % late on the falling output (paths run of
``reports/paths.md``). The aged Liberty with only its two pin capacitances set to the fresh values
is 8.5 % to 11.5 % late on the same stages, so the aged loads alone keep this way past the 10 %
bound there. The other three flavours stay within it. Where such a path must be timed to 10 %,
only the aged Liberty does so.

The ratios are taken on the aged grid. A run under another profile may leave the fresh grid
finer than this profile's aged grid, since the fresh tables are shared, and each aged entry is
then paired with the fresh entry at the same slew and load. Both are runs at that point, so no
entry is interpolated, and the grid point and run keys of the SDC name entries of both tables.
An aged grid that holds a slew or load that the fresh grid lacks fails the derate, and the
message names the cell, the profile and the command that puts the two on one grid, such as
``characterise --cells arbti_inv_01v8 --corner tt_025C_1v80 --profile ten-year-105C``.
``signoff`` judges each Liberty on its own, so a fresh library on a finer grid than its aged one
is no fault there.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - check
     - where
     - rule
   * - reading
     - ``sta/read_sdc.tcl``, ``python -m arbti sdc``
     - OpenSTA reads each fresh Liberty and its SDC and prints nothing but the count of derates
       applied; every derate line must name a cell of that library, and one cell and edge may not
       stand twice
   * - slow inputs
     - ``sta/slow_inputs.tcl``
     - after a fresh-plus-SDC timing run, every arc whose input slew exceeds its fresh delay is
       named with its path, which must be timed with the aged Liberty
   * - single inverters
     - ``arbti/paths.py``, ``python -m arbti paths``
     - one inverter per flavour, OpenSTA with the fresh Liberty and the SDC against ngspice on the
       aged netlist, per output edge, at 0.02 ns into 4 fF and 0.06 ns into 30 fF, within 10 %
   * - cross-check
     - ``tests/test_crosscheck.py`` (``make crosscheck``)
     - the inverter's rising-output derate of each flavour against a separate testbench run in
       batch mode outside the cache, within 2 %, and OpenSTA's derated arc against its aged run,
       within 2 %

OpenSTA needs the SDC after ``link_design``: derates read before the link are dropped without a
warning. It warns of a derate pattern that matches no cell and goes on, so ``read_sdc.tcl``
evaluates each pattern itself. The guard reads each arc's delay from OpenSTA's timing graph,
which holds the Liberty value before any derate, and the slew at the arc's input pin.

Using the SDC
-------------

.. code-block:: tcl

   read_liberty build/lib/tt_025C_1v80/arbti_01v8__tt_025C_1v80.lib
   read_verilog design.v
   link_design top
   read_sdc constraints.sdc
   read_sdc build/sdc/tt_025C_1v80/arbti_01v8__tt_025C_1v80_nbti10y.sdc
   report_checks
   source sta/slow_inputs.tcl
   arbti_slow_inputs 1000

``arbti_slow_inputs`` stops the session with an error that lists each slow arc and its path. Those
paths are timed again with ``build/lib/tt_025C_1v80_nbti10y/arbti_01v8__tt_025C_1v80_nbti10y.lib``.
