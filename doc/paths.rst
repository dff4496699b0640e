Timed paths
===========

A sign-off engineer trusts a whole path more than any single arc. ``arbti/paths.py`` therefore
times a chain of six mixed cells in OpenSTA from the Liberty and SDC that we write, and holds it
against the same chain simulated transistor by transistor in ngspice. It does so without wires and
with a met1 wire on every net that a cell drives. ``python -m arbti paths`` (``make paths``, part of
``make check``) runs it after the single inverters, and ``reports/paths.md`` gives the figures of
the run it names.

The chain
---------

The chain is a committed case, ``tests/cases/chain/chain.v``, with module ``arbti_chain``:

.. list-table::
   :header-rows: 1
   :widths: 10 30 15 20 25

   * - instance
     - cell
     - path enters on
     - side input
     - nets (in, out)
   * - u1
     - ``arbti_inv_01v8``
     - A
     -
     - in, n1
   * - u2
     - ``arbti_nand2_01v8_lvt``
     - A
     - B at 1
     - n1, n2
   * - u3
     - ``arbti_nor2_01v8_hvt``
     - B
     - A at 0
     - n2, n3
   * - u4
     - ``arbti_inv_01v8_hvt``
     - A
     -
     - n3, n4
   * - u5
     - ``arbti_nand2_01v8``
     - B
     - A at 1
     - n4, n5
   * - u6
     - ``arbti_nor2_01v8_lvt``
     - A
     - B at 0
     - n5, out

The path enters each two-input cell of one flavour on A and the other on B, so both arcs of the
NAND2 and the NOR2 are timed. The side inputs are tied to ``1'b1`` or ``1'b0`` in the netlist, at the
level that lets the path through. The reader follows the path from the input port, cell by cell,
and refuses a netlist whose side level controls a cell's output, a net that enters two cells, or a
cell off the path. All cells run at 1.8 V and ``tt_025C_1v80``. The output carries 20 fF, in
ngspice as a capacitor and in OpenSTA as ``set_load``.

The chain has six inverting stages, so the output edge equals the input edge. A rising input ends
in the rising output of u6, which its series PMOS drives, and a falling input ends on its NMOS.

Wires
-----

The second variant puts a met1 wire on n1 to n5 and on the output, each its own length.

.. list-table::
   :header-rows: 1

   * - net
     - n1
     - n2
     - n3
     - n4
     - n5
     - out
   * - length (µm)
     - 50
     - 190
     - 400
     - 120
     - 260
     - 330

The code reads the layer from the kit's technology LEF,
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``: ``WIDTH``,
``RESISTANCE RPERSQ``, ``CAPACITANCE CPERSQDIST`` and ``EDGECAPACITANCE`` of ``LAYER met1``, and it
refuses a file that lacks one of them or states other units than pF and ohm. A wire of length L
and width W then has

.. math::

   R = \mathrm{RPERSQ} \cdot L / W, \qquad
   C = \mathrm{CPERSQDIST} \cdot W L + \mathrm{EDGECAPACITANCE} \cdot 2 (W + L),

the second as the LEF/DEF language reference defines peripheral capacitance. The 400 µm wire has
357.14 Ω and 33.909 fF, of which the edges give all but 1.44 fF. ``test_the_400_um_wire_totals_match_a_hand_calculation``
repeats this from the LEF's numbers.

``paths.write_spef`` writes each wire as four equal segments, half of each segment's capacitance at
either end, to ``build/paths/chain/wires.spef``. OpenSTA reads it with ``read_spef``. The
transistor chain does not recompute the wires: ``paths.read_spef`` reads the same file back, and
the deck carries exactly its resistors and capacitors, with each pin of a wired net on its own
node. The reader names the file and line of anything it cannot read, a net or pin that the
Verilog lacks, a connection on the wrong net, resistors that leave a node apart, and a total that
its capacitors do not make.

The transistor chain
--------------------

``spice/decks/chain.sp`` is a deck of its own, written apart from the characteriser's decks. It
includes the six cell netlists of ``build/netlists/<corner>/``, fresh or aged, so it simulates
exactly what the characteriser and ``signoff`` simulate. Fresh and aged netlists share their
subcircuit names, so each netlist corner and variant is its own ngspice session, four in all, on
one thread each through ``spice.Runner``. A point is one input slew. The input is a straight ramp
whose 20 % to 80 % time is the slew, as in the characteriser, rising once and falling once with
6 ns after each edge. The path delay runs from 50 % of the input to 50 % of the output, and the
output must settle within 1 % of the supply after each edge. The points go through the point
cache like every other run.

Three ways
----------

Each variant is timed on both input edges at 0.012 ns and 0.022 ns input slew. Both lie inside the
derate's domain: the fresh delay of u1 into u2's pin capacitance is at least the slew, which the
check confirms from the tables before it runs anything.

.. list-table::
   :header-rows: 1
   :widths: 12 38 20 30

   * - way
     - OpenSTA reads
     - against
     - separates
   * - aged
     - the three aged Liberty files (``tt_025C_1v80_nbti10y``)
     - the aged chain
     - whether the aged tables time an aged path
   * - derated
     - the three fresh Liberty files and the three SDC files of late derates
     - the aged chain
     - whether the derate ages a path as the aged tables do
   * - fresh
     - the three fresh Liberty files
     - the fresh chain
     - whether the tables and the wires time a path at all, before any ageing

The first two must lie within 10 % of ngspice on every variant, edge and slew. This is the
specification's bound on timed paths, an accuracy gate, so a miss fails the command and
``make check`` and never stands on the pending list. The third is reported with its error. When
the first two miss by about as much as the third, the miss lies in the tables or in the wires'
reduction, which ageing does not touch. When only the second misses, it lies in the derate.

The chain mixes three flavours, and so three libraries. One OpenSTA session reads only one set,
fresh or aged, because both use the same cell names. The derated session reads the SDC after
``link_design`` through ``sta/read_sdc.tcl``, which counts every derate applied. It also runs the
slow-input guard, and the report lists each arc whose input slew exceeds its fresh delay, where the
derate does not hold and only the aged way speaks for the path.

``sta/chain.tcl`` sets a virtual clock, the input and output delays and the load, and reports the
path of each input edge with every pin and ``-digits 6``. The check requires the arcs that
``report_checks`` lists to add up to the arrival it prints, within the rounding of the printed
digits.

SDF read back
-------------

The aged session writes an SDF of each variant and slew with ``write_sdf -digits 6``. A fresh
session then reads the aged Liberty, the netlist and only that SDF, and times the path again.
Its delay must equal the one first timed to the SDF's digits: every delay of the SDF is rounded
once and each printed arrival once more, so they may differ by half a unit of the sixth decimal
per arc and per arrival. OpenSTA writes the SDF from the Liberty delays before any derate, so the
derated way has no SDF of its own.

Stages and chains with real gate fanout
---------------------------------------

The chain above drives one input from each node, so gate charge is a small share of every node.
``arbti/fanout.py`` times paths whose nodes carry real gates, where the input capacitance of the
Liberty decides the delay. ``python -m arbti paths --parts fanout`` runs them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - set-up
     - what it holds
   * - stage
     - every pin of every own cell, side inputs at their non-controlling levels, driven by an ideal
       ramp of 33.5 ps. Its output drives the inputs of four inverters of its flavour, and each of
       their outputs carries four times that inverter's ``capacitance``. The kit cells get the
       same with four ``sky130_fd_sc_hd__inv_2``, once per side state.
   * - chain
     - per flavour, inv A, nand2 A (B at 1), nor2 B (A at 0), inv A, nand2 B (A at 1) and nor2 A (B
       at 0), from a ramp of 100 ps. Nodes n1, n3 and n5 each drive twenty such inverters, so all
       three fall on a rising input, and n6 carries four inverter capacitances.

The loads' capacitors come from the fresh tables, so that the fresh and aged runs are loaded
alike. All set-ups of one netlist corner share one deck, ``spice/decks/fanout.sp``, written apart
from the characteriser's. OpenSTA reads one flat netlist per family in which each ramp is an input
port and each measured node an output port, and reports the arrival at that port. Delay runs
from 50 % of the ramp to 50 % of the node, and each node must settle within 1 % of its rail. A pin
of several side states compares the slowest state of each tool.

Per flavour, the fresh Liberty against the fresh netlists and the aged Liberty against the aged
netlists must lie within 10 % on every stage and edge and on the chain, and so must the kit
library against the kit's netlists. Both are accuracy gates and never stand on the pending list.
The fresh Liberty with its SDC against the aged netlists is reported, because aged loads take less
charge than fresh ones (see the derates page).

Failures
--------

A missing OpenSTA or ngspice, Liberty, SDC, netlist, technology LEF or SPEF, any warning or error
of OpenSTA (``read_spef``, ``read_sdf`` and ``read_sdc`` included), a report that cannot be read, a
point that ngspice cannot measure and an output that does not settle all fail the command with the
file named. So do a chain path past the bound on the first two ways and an SDF that reads back to
another delay. Each miss names the chain, the variant, the way, the input edge and the slew.

OpenSTA reads every Liberty and SDC that the run will use, one short session per pair, before the
report of an earlier run is rewritten or removed. A line it prints beside the count of derates
applied refuses the files, so a cut Liberty, an SDC with an open bracket or a missing ``sta`` leaves
the earlier report as it was.

Running it
----------

.. code-block:: sh

   python -m arbti paths                  # the single inverters, the chain, then the fanout set-ups
   python -m arbti paths --parts chain    # the chain alone
   python scripts/report_paths.py --run "..."

The command writes ``build/reports/paths-<corner>.json``, from which the report is generated, and
prints the chain's transients, model loads, OpenSTA sessions and CPU time.
