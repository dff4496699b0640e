Mapping
=======

``signoff`` reads each written Liberty in Yosys but maps no design with it, so we do.
``python -m arbti map`` (``make map``) maps ``tests/cases/small_design.v`` with every library that
the characterisation writes, fresh and aged, and ``make check`` runs it after the
characterisation.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - width
     - meaning
   * - ``a``, ``b``
     - 4
     - operands
   * - ``carry_in``
     - 1
     - carry into the lowest bit
   * - ``sum``
     - 4
     - ripple-carry sum
   * - ``carry_out``
     - 1
     - carry out of the highest bit
   * - ``equal``, ``greater``
     - 1
     - ``a == b`` and ``a > b``

The design has no flip-flop and no constant, because the own libraries hold only an inverter, a
NAND2 and a NOR2.

Rules
-----

``synth/map.tcl`` runs ``synth -flatten`` and ``abc -liberty`` on one library, and
``arbti/mapping.py`` starts Yosys with ``-e .*``, so that every Yosys warning is an error. The
mapping of a library fails when its file is missing, when Yosys ends with an error, when any
log line names a warning or an error, or when a cell whose type starts with ``$`` is left. The
one line let through is ABC's remark that the network is combinational, which ABC prints for
every design without flip-flops and which Yosys does not count as a warning.

Two ABC limits shape the script and the Liberty writer. ABC's default mapper for a Liberty
(``&nf``) crashes on a library without a buffer, so the script is Yosys's default for
``-liberty`` with ABC's classic ``map`` in its place. ABC's Liberty reader crashes on a table
template without indices, so ``arbti/liberty.py`` writes one template per grid size with indices
of that size. ABC also refuses a library of fewer than three cell classes, and Yosys then shows
only "failed to rename", so ``arbti/mapping.py`` reads each cell's function before Yosys runs. A
library of fewer than three functions, without an inverter, or whose functions cannot make every
logic function between them fails with a line that names what is missing and the cells it gives.
ABC's remark that the library has no buffer, which every own library draws, is let through beside
the one about a combinational network.

Outputs
-------

``build/reports/map-<corner>.json`` gives the count of each cell per library, and
``build/map/<library>/`` keeps the Yosys log and statistics. ``reports/cells.md`` gives the
counts of the run that it names.
