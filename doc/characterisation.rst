Characterisation
================

``arbti/characterise.py`` measures every arc of an own cell fresh and aged at one timing corner and
hands the tables to ``arbti/liberty.py``. This page says how each figure is measured, so that a
table entry can be traced to the deck that made it.

Netlists
--------

``arbti/cells.py`` fills the templates of ``spice/cells/`` and writes
``build/netlists/<corner>/<cell>.sp``. Each PMOS gate sits behind a source
``Vnbti_<dev> <dev>_g <input> DC {dvth_<dev>}``, device side positive. The fresh netlist holds the
same sources at 0 V, so the two netlists differ only in their ``.param`` lines, and each aged
``.param`` has a comment line with the inputs of its shift. The characteriser and ``signoff``
simulate these files as written.

Decks and sessions
------------------

``spice/decks/cell_arcs.sp`` loads the combined sky130 models, includes the netlist and drives
each input from a PWL source into a load capacitor. One ngspice process in pipe mode serves one
cell at one corner, fresh or aged, for all of its passes. Each point alters the PWL sources and
the load in place (``alter``), so a point costs a transient and no re-parse, and the models load
once per cell and corner.

Cells run side by side, each with one process per variant for all of its passes, as many cells at
once as the process limit allows (``ARBTI_JOBS`` or the cores, whichever is smaller). A cell whose
first round costs more than 150 drive-1 transients per process is split over more processes, up to
the limit over its variants, each loading the models once, so that a kit cell with several side
states or a large drive does not run on alone at the end. A transient counts as many drive-1
transients as the cell's drive, since its window grows with the load axis. A run whose widest cell
takes every process, such as the main job on two cores, splits no cell. Its one-variant kit cells
then run in pairs beside each other, and a split would only add a model load and a wait at each
round. Of the cells still waiting, the costliest one that fits the free processes starts next, so
the kit cells start first and a one-process kit cell never waits behind a two-process own cell
while a process stands idle. With a limit of one, the fresh and aged variants share one process
and load the models again at each round.
Each session sets ngspice's ``num_threads`` to 1 before its first analysis, because BSIM4 otherwise
evaluates devices on two OpenMP threads, and ``OMP_NUM_THREADS`` does not change that.

Every session also runs under the kit's own ngspice settings from ``libs.tech/combined/spinit``,
``ngbehavior=hsa`` and ``ng_nomodcheck``, which ``signoff`` simulates under too. ngspice reads them
only before a deck, so a session starts empty, sets them and then sources its deck, and the point
key holds them. Without ``ng_nomodcheck`` BSIM4 clamps the ``A2`` of the ff PMOS bins to 1, and the
rising delay of the ``01v8`` NAND2 at ``ff_n40C_1v95`` (slew 23 ps, 29 fF) came out 179.5 ps
against the 169.2 ps of the kit's settings, a 6 % miss in ``signoff``'s arcs check. At tt the two
agreed to the last digit printed. ``test_a_point_runs_under_the_kit_settings`` runs that point
through a session and through batch ngspice with the kit's spinit as ``.spiceinit``.

The deck integrates by the trapezoidal rule damped with ``xmu=0.45``. Plain trap stalled for good
at one timepoint of the ``g5v0d10v5`` NOR2 at ``ss_100C_3v00`` (B rising in 17 ps into 0.5 fF, A
low), printing the same time over and over, and with ``xmu=0.495`` the point at 1.2 fF stopped there
on "timestep too small". With 0.45 every cell of that flavour completes at ss and ff, and a NAND2
delay at tt moves by 1.1e-3 of itself. Gear would have moved it by 2.3e-4, but the regression
bench keeps gear as a case against this baseline. ``test_the_points_that_stopped_plain_trap_finish``
runs both points through the deck.

Each point is one transient with two edges. The switching input rises, the output settles, then
the input falls and the output settles again. The ramp runs from rail to rail in the index slew
over 0.6, since the index is the 20 % to 80 % time and ``slew_derate_from_library`` is 1. It is
cut into 20 straight segments, because ngspice steps at every corner of a PWL source and a ramp
of 17 ps would otherwise get two time steps. The largest time step is 2 ps or 100 ps per pF of
load, whichever is larger. Each edge has a window of its own, sized as "Settle windows" below says.

.. list-table::
   :header-rows: 1

   * - figure
     - measurement
   * - delay
     - input crossing to output crossing at the kit header's input and output thresholds (50 %)
   * - transition
     - output 20 % to 80 % (rise) or 80 % to 20 % (fall), from the kit header
   * - side state
     - every state of the other inputs in which the output follows the pin; each table entry takes
       the slowest state
   * - ``capacitance``
     - charge delivered by the input's source over the whole edge window, over Vdd, at the entry
       nearest 50 ps and 5 fF, the mean of the rising and falling input
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge delivered by the input's source until the input crosses its 50 % threshold, over
       the voltage crossed, read off the grid at 0.3 ns with the output loaded by four times
       ``capacitance`` (see "Pin capacitance" below)
   * - internal energy
     - Vdd times the charge from VPWR (which also feeds VPB) over the edge window, less the DC
       leakage of the state the edge ends in over that window, less C_load Vdd² and plus the load
       charge still owed on a rising output
   * - leakage
     - DC current from VPWR in each input state, times Vdd, with its ``when``; the cell figure
       is the mean over the states

The leakage subtracted from the energy comes from the DC operating points, because the supply
current read off a transient's last step still rings with the integration.

``signoff`` compares leakage and energy only roughly and pin capacitance not at all (see "Pin
capacitance" below), so ``tests/test_figures.py`` (``make
crosscheck``) holds them to a second simulation, ``tests/cases/figures/inverter_tb.sp``, written
apart from the characteriser and run in batch mode on the netlist it simulated. For the inverter of
each flavour at its fresh tt corner, each edge starts from its own DC point instead of following the
other. The test compares the input pin's three capacitances, ``capacitance`` at the reference entry
and the other two at 0.3 ns and four times ``capacitance``, the leakage
of both ``when`` states and the cell's mean, and ``rise_power`` and ``fall_power`` at 0.282311 ns
and 0.0413519 pF, a point of the starting grid. Each must lie within 1 % of the testbench, where
our run found every figure within 0.04 %. A capacitance doubled, the two leakage states or energy
tables swapped, or the load's C·Vdd² left in ``rise_power`` miss by far more, and the plain test run
shows that on planted copies of the 01v8 inverter's Liberty.

Pin capacitance
---------------

OpenSTA adds the ``rise_capacitance`` or ``fall_capacitance`` of every load pin, by the edge of the
node, and looks up the driver's delay at that load. The driver reaches 50 % when it has delivered
the charge that the loads take by then, so these two figures are the charge to the delay
threshold. Every point measures it beside the full-swing charge, at no extra transient, and the
tables of that charge are read at one slew and one load for each side state, the largest state
taken. The full-swing figure stays as ``capacitance``. ``signoff`` would compare all three with
its own charge over the whole swing, so each configuration names capacitance under ``[models]
differs``, and ``tests/test_figures.py`` holds the three figures instead.

The charge to 50 % depends on how the pin's own output moves, so the load is four times the pin's
``capacitance``, the fanout a real load gate drives. It also depends on the slew of the node,
because a slow node lets the load gate switch, and take its Miller charge, before the node reaches
50 %. So the figure must hold over the slews that loaded nodes have. In the fanout stages and
chains of the timed-paths page these run from 20 ps to 1.5 ns (``reports/paths.md``). Over that
range the inverters' rising charge grows by 9 % to 17 % and the falling one by 3 % to 7 %, as
``threshold_by_slew`` in each pin's entry of the tt tables of the run that report names shows. We read the tables at 0.3 ns, where
each inverter's figure lies within 10 % of its value anywhere in the range, and every gated
stage and chain of that page lies within the 10 % bound.

``tests/test_figures.py`` runs the same charge to 50 % in its own testbench at 0.3 ns and four
times the written ``capacitance``, so the lookup is held to a simulation off the grid.

Settle windows
--------------

Most of a transient's analysis used to go to the flat output after it settled, since the largest
step grows only with the load. So each edge now gets a window sized from the cell's own response.
The window is the full input ramp plus three times the response of the slower measured neighbour,
where a response is ``max(delay, 0) + transition``. A delay can be negative with a slow input
into a light load, and then counts as zero. The window is never shorter than the ramp plus 0.5 ns,
and never longer than the present window of two ramps, 0.5 ns and 200 ns per pF.

We chose three responses because a single-pole output settles to 1 % about 2.8 transitions after
it crosses 50 %, and a neighbour may be a little faster than the point it sizes. The neighbours are
the measured points of the same arc and side state at the point's own index values or the nearest
measured ones on either side, preferring those that share its slew or load. The first pass has no
neighbours yet, so its grid runs a slew at a time from the smallest up, each point taking its
window from the point below it, and the smallest slew takes the present window. Between points and
later passes always have measured neighbours.

A point counts only when both edges settled inside their windows. The output must end within 1 %
of its rail. A window shorter than the present one must also give the energy that the present one
would. So the supply current averaged over its last tenth, less the leakage of the state the edge
ends in, flowing on to the end of the present window, must move the edge's switching energy (its
internal energy and the load's C·Vdd²) by less than 1 %. At 0.1 pF that allows about 100 nA, while
a settled inverter averages its leakage to within a few pA. A point that fails, or whose measurement
fails in a short window, runs once more with the present window, and the characteriser counts these
reruns per cell. Only a failure with the present window is an error, and there only the output is
judged, because the present window is the reference and some cells carry a slow tail through it.
The NOR2 with its A input rising at 0.01 ns into 0.5 fF still draws about 39 nA at the end of the
present window, from its PMOS stack node, which only leakage moves once the lower device is off.
No table entry comes from a window that did not settle.

The switching energy, not the internal energy alone, sets the 1 %. Where the internal energy is
small, as on a NOR2's or ``a21oi_1``'s falling output at light loads, the tail above moves the entry
by a few hundredths of a fJ with the end of any window, the present one included, which is tens of
percent of such an entry's own value.

The rising output's energy adds the load charge still owed at the window's end, C_load (Vdd −
V_end) Vdd, because the supply delivers it after the window closes. Without it a window that passes
the 1 % test read the energy 19 to 23 % low at 0.1 pF in the review's probe.

The second edge of a transient starts where the first edge's window ends, so its figures move a
little with that window: the rising-output delay by up to 2e-3. Each table therefore records every
entry's two windows beside its run key (``windows``), and a later run of a point uses them. A run
that starts from the grid of the present fresh tables takes their recorded windows, so that their
points give the same digits again. ``offgrid`` runs its own points with the present window, so it
judges the tables against runs that do not share their windows.

Corners and supplies
--------------------

``--corner`` names a process and temperature. Each cell runs at the corner of that process and
temperature for its flavour's supply class, so ``tt_025C_1v80`` puts the ``g5v0d10v5`` cells at
``tt_025C_3v30``. ``data/corners.toml`` holds one corner per supply class. A corner's name is its
process, its temperature and its Vdd (``ff_n40C_1v95``), and a name that disagrees with any of
them is refused, as is a ``kit_liberty`` of another process. Units and thresholds come from the
kit's sky130_fd_sc_hd Liberty of the same process and temperature for both supplies, and the 3.3 V
Liberty says so in a comment at its top.

The main job builds tt alone, or every cell at tt, ss and ff with ``make derates CORNERS=all``.
An aged netlist at ss or ff carries the shift of that corner's PMOS, whose \|V_th\| at the stress
temperature stands beside each shift in the netlist, and ``doc/nbti.rst`` works the ``01v8`` shift
at ss out by hand. Each corner's SDC stands in ``build/sdc/<corner>/`` and names that corner's
library, so a derate at ss never touches the tt one.

CI builds a fixed sample of the ss and ff corners, the three ``01v8`` cells fresh and aged and the
kit's ``inv_2`` fresh (``make sample``), and signs it off with ``signoff/arbti_corners_ci.toml``
and ``kitcells_corners_ci.toml``. Before any ``signoff run``, ``python -m arbti configs`` holds
each configuration to what its run built: every corner and library it names, the process, Vdd and
temperature of each corner as ``data/corners.toml`` has them, every cell in a library of every
corner, and the netlists it simulates. The CI configurations judge a build of the sample. After a
main job with all corners the kit library at ss holds six cells, and ``kitcells_corners_ci.toml``
names one of them.

Kit cells
---------

Six sky130_fd_sc_hd cells run fresh beside the own cells, from the kit's own netlist
``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`` included as it is, so that ``signoff``
can hold our tables to the shipped ones. ``arbti/kit.py`` describes each cell from the kit's files
and takes no figure from them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - source
   * - port order
     - the cell's ``.subckt`` line in the kit netlist
   * - pins, directions, output function
     - the cell's group in the kit Liberty of the corner
   * - area
     - ``SIZE`` of the cell's macro in the kit LEF
   * - drive
     - the number that ends the cell name, or for a ``_0`` cell its netlist; the load axis scales
       with it

A ``_0`` cell would get a load axis of zero from its name, so we take its drive from the kit
netlist instead. We sum the widths of the transistors whose drain or source is on the output net
and divide by the same sum for the ``_1`` of that cell, or for ``inv_1`` where the kit has no
``_1`` of it, rounded to three decimals. ``and2_0`` has 0.42 µm and 0.64 µm on X against 0.65 µm
and 1.0 µm in ``and2_1``, which gives 0.642. The load axis refuses a drive that is not a positive
number.

``characterise`` reads every named cell before it removes or writes anything, and refuses the
kinds it does not build yet, naming the kind. These are cells with a three-state output
(``ebufn``, ``einvn``, ``einvp``), sequential cells (an ``ff``, ``latch`` or ``statetable``
group), cells with two outputs or none, cells with supply pins other than VGND, VNB, VPB and VPWR
(the ``lpflow`` cells on KAPWR, LOWLVPWR or VPWRIN) and cells whose output is a constant. The
``lpflow`` isolation cells have the four usual supplies and run as plain logic. Of the 428 cells in the kit's
tt Liberty it accepts 305, which are 299 with their drive from the name and the six ``_0`` cells.

Every other figure is measured as for an own cell. A pin whose side states give both senses, such
as S of ``mux2i_1``, gets one arc per sense, each entry from the slowest side state of that sense.
Its energy table is one group per pin, holding the larger entry of the two. A buffer such as
``clkbuf_8`` gives a positive-unate arc on its output X. The kit cells go to the library
``arbti_sky130_fd_sc_hd__<corner>``, and ``signoff/kitcells.toml`` holds them to the kit's tables.

Liberty tables
--------------

Every table carries its own ``index_1`` and ``index_2``. Each grid size gets its own templates
(``arbti_delay_<slews>x<loads>`` and ``arbti_energy_<slews>x<loads>``) holding indices of that
size, because ABC's Liberty reader crashes on a template without indices, and it asserts that a
table's indices have the template's size.

Index and the between-point check
---------------------------------

Both axes start from seven geometric points: input slew 0.01 ns to 1.5 ns and load 0.5 fF to
100 fF for drive 1. Each pass checks the grid against runs between its points, where bilinear
lookup is least certain: the middle of every interval on the grid lines, and the centre of every
cell. A miss above 3.75 % or 1.5 ps, whichever is larger, adds the midpoint of that interval. An
on-axis midpoint blames its own axis, and a cell centre blames the axis whose midpoints beside it
miss more. The bound is three quarters of the specification's arc bound (5 % or 2 ps), which
leaves room for the difference between our run and the one that judges the table. The fresh and
aged variants share one grid, so a derate can compare them entry by entry.

The fresh tables of a cell are shared by every profile, while the aged tables carry the profile's
suffix. A run under a second profile may refine the fresh grid past the aged tables of the first,
so a cell starts from the grid of its present fresh tables, joined with the base axes, while
their record matches the fresh netlist just written. A grid then only grows, and the aged tables
of every profile lie on a part of the fresh grid. Fresh tables that are missing, do not read or
come from another netlist or ngspice release leave the cell on the base axes, and the run prints
why.

Most between points are far inside the bound, so we simulate only those that the grid itself
calls for. A pass runs in rounds within the cell's processes.

1. The grid, in every side state, and a fixed verification set: the cell centres whose slew and
   load interval numbers add up to a multiple of three, and the centre of the last cell, so that
   every interval of both axes meets a run on every pass.
2. The between points that each side state's own tables call for. Along an axis the bilinear
   error at the middle of an interval is close to h²/8 times the second derivative, which we take
   as the larger second divided difference at the interval's two ends. At a cell centre we add
   the larger of each axis. A point runs in a side state where twice that prediction reaches the
   refinement bound. ``reports/cost.md`` gives the measured cases that set the factor of two.
3. The check, on every point simulated so far. A verification point that misses while the
   prediction had not called for it sends its slew and load intervals back to full checking, in
   this pass and the later ones, so that all their between points run in every state. A missed
   cell centre whose four midpoints were not simulated asks for them before it blames an axis.
   These points run, and the check is repeated, before any interval is refined.

Each variant runs steps 1 and 2 on its own process without waiting for the other, since a point's
window and the between points its tables call for come from its own variant's results. The
variants meet at the check, which judges them together.

A side state runs at a between point only where its own tables call for it. Grid points always
run every side state, so every written entry is the slowest of all its states. We first ran each
between point only in the side state that was slowest on the grid around it. The faster states
then no longer added index points, ``mux2i_1`` ended on a 9 x 7 grid instead of 11 x 9, and its
worst off-grid share grew from 0.52 to 0.66 of the arc bound, in a development run whose files we
did not keep. Pruning by each state's own tables kept every grid but one as it was.

``python -m arbti characterise --check full`` runs every between point in every state, as before
the prediction, and writes each point's predicted and simulated share of the bound to
``build/reports/between-<corner>.csv``, from which the safety factor is set.

After five passes a cell whose worst between point still misses the specification's bound, or
whose run failed, is left out of that corner's library. ``python -m arbti characterise`` prints
each one and fails unless ``signoff/pending`` lists it as
``arbti:liberty:<cell>/<corner>/present``.

Off-grid points
---------------

``python -m arbti offgrid`` checks the written tables away from their grid. It places 40 fixed
points per flavour over its cells, arcs and variants, and 40 per kit cell over its arcs,
log-uniform inside the starting axes and some in their last intervals. Each point runs directly
in every side state of its pin, and each timing table of the arc is looked up bilinearly there
against the slowest state of the arc's sense. The error of each lookup is given as its share of
the specification's arc bound (5 % or 2 ps), and ``build/reports/offgrid-<corner>-<name>.json``
holds the worst share of each flavour or kit cell and every lookup past the bound.

``--tables`` looks up the tables of another folder, such as one kept from an earlier run, against
the same runs, which is how ``reports/cost.md`` compares two characterisations. Before any run,
each table must come from the netlist that is simulated now, known by its digest, and an aged one
from the profile and parameter set given (``--profile``, ``--set``), as ``derate`` asks. A table
that does not is refused with its cell and what changed, in a kept folder as well, because its
lookup against another netlist's runs would measure the change of netlist rather than the grid.
``--name`` must be one plain word of letters, digits, ``-`` and ``_``, since it names the report.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - exit
     - meaning
   * - 0
     - every lookup lies within the arc bound, a share of exactly 1 included
   * - 1
     - at least one lookup lies past the bound, and stderr names each in one line with its cell,
       variant, pin, table, slew, load, error and share
   * - 2
     - a run failed, or an input was refused before any run: a missing or stale table, a name
       that is not one plain word, or a report folder that cannot be written

The report is written whenever the runs took place, so also on exit 1 and on a failed run. A
refused input writes none and leaves the earlier report as it was.

Run figures
-----------

The characteriser prints a line as each cell, corner, pass and round finishes, with the points measured
out of the pass's total, those taken from the cache and those that failed, the model loads, the
transients, ngspice's own transient analysis time and the wall time. A line per finished cell
gives its grid and whether it converged, and a last line gives the totals.
``reports/cells.md`` gives the figures of a run from an empty cache on two workers.
