Alpha-power fit
===============

``arbti/fit.py`` fits the alpha-power delay of each flavour's inverter, fresh and aged, and proves
the fit on samples it was not fitted to. The derates never use the fit. It tells us how the ageing
of a delay scales with supply and shift, and it gives the ageing audit a first-order prediction
at the audit's supply. ``python -m arbti fit`` (``make fit``) runs it, and
``make check`` includes it. The figures of the last recorded run are in ``reports/fit.md``, which
names that run.

Circuit
-------

The inverter is the own cell ``arbti_inv_<flavour>``, written by ``arbti/cells.py`` with its shift
source at 0 V to ``build/fit/<corner>/<flavour>/``. ``spice/decks/fit_inverter.sp`` loads the
models at the fit's corner (``tt_025C_1v80`` unless ``--corner`` says otherwise), drives input A
with a straight ramp of 50 ps from 20 % to 80 % and loads Y with a capacitor. A point is one
supply and one load:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - run
     - what the point does
   * - fresh
     - the shift source at 0 V and the PMOS ``delvto`` as the kit sets it
   * - aged
     - the shift source ``Vnbti_mp_a`` at the sample's shift, altered in place
   * - delvto
     - held-out points only: the source at 0 V and the PMOS ``delvto`` lowered by the shift, then
       set back to the kit's value
   * - pilot shifts
     - pilot points only: one aged run at each of the three pilot shifts, sharing one fresh run

Each run is one transient in which the input rises and then falls. Delays run from 50 % of the
input to 50 % of the output and are named by the output edge, so ``rise`` is the edge that the
PMOS drives. The output must settle within 1 % of a rail before each input edge and at the end,
otherwise the point fails with its supply and load. The largest time step follows the load as in
the characteriser.

Domain
------

The starting domain comes from ``data/flavours.toml``: ``fit_vdd`` for the supply, ``fit_load``
for the load, and shifts from 0 to 1.2 times the largest shift of the profile on the inverter. The
pilot grid crosses ``pilot_vdd`` (the range and one step below it), ``pilot_loads`` (the range and
three loads below it) and 0.4, 0.8 and 1.2 times the profile's shift.

The domain's lowest load is the lowest pilot load inside ``fit_load`` from which the aged-to-fresh
ratio spreads by at most 0.01 over the loads above it, at every pilot supply of the range, every
shift and both edges. A constant ratio then lies within 0.005 of every load, which leaves the rest
of the 0.01 proof bound to the model's supply and shift terms. The domain never reaches below
``fit_load``, and a flavour without such a load fails. The report gives the spread in the domain,
over the starting loads, over all six loads and at the supply below the range.

Samples and model
-----------------

160 training samples and 40 held-out samples of supply, shift and load (log-uniform) come from
two Latin-hypercube draws with the fixed seeds 1 and 2, rounded to six digits. The proof also runs
the domain's four corners with the largest shift, at both ends of the supply and load ranges,
because a draw of 40 rarely lands near a corner. Each sample and corner runs fresh and aged. The
measured delays go to ``build/fit/<corner>/<flavour>/samples.csv`` and the pilot grid to
``pilot.csv``, and the fit reads them back from there, so a missing or garbled file fails before
any fit.

The model is the fresh alpha-power delay times an ageing ratio, with D in ns, C in pF and voltages
in V::

   D = k (C_L + C_p) Vdd / (Vdd − V_th0)^α × R,   R = (1 − c ΔV_th)^(−S/c)

   S = S_ref exp(−decay (Vdd − V_ref)),   c = c_ref + c_slope (Vdd − V_ref)

V_ref is the flavour's nominal supply. S is the first-order relative delay shift per volt of
shift, and R is the alpha-power ratio (X/(X − ΔV_th))^a of an overdrive X = 1/c and an exponent
a = S/c. A single α and V_th0 would make S = αγ/(Vdd − V_th0), whose logarithm flattens as the
supply grows, while the inverters' sensitivity falls at a nearly steady logarithmic rate (the
``decay`` of the report). We fit all eight parameters per flavour and output edge with lmfit
(``least_squares``) on the logarithm of the 320 training delays, so that every delay weighs by its
relative error. α lies in 0.5 to 3 during the fit, and the report says whether it lies in (1, 2).
The falling output barely ages, so its S lies near zero and its curvature is not pinned down,
which does not move its ratio. The report names every parameter that ends at a bound of the fit.

Windows
-------

Each output edge of a transient has its own window, which runs from its input edge to the next
input edge or to the end. The pilot grid has nothing measured before it, so it runs in the
characteriser's present window, two full ramps plus 0.5 ns and 200 ns per pF of load (20.7 ns at
0.1 pF). It also measures each output transition, from 20 % to 80 % of the supply, so that every
pilot run gives a response, the delay clipped at zero plus the transition.

The samples take windows sized from these responses, by the characteriser's own rule. For each
output edge we take the slowest response among the pilot points that bracket the sample, that is
the pilot supplies and loads on either side of it (or the one it lies on) and, in shift, the fresh
pilot run for the sample's fresh run and the pilot shifts on either side of its own shift for the
aged run. The window is the full ramp plus three times that response, at least 0.5 ns and never
longer than the present window, rounded to six digits. All runs of a sample share its two windows,
so its aged-to-fresh ratio compares delays from one deck. A sample that lies outside the pilot grid
fails with its flavour named, since no measured point would bound its response. The pilot loads lie
a factor of three apart, so a sample just above a pilot load takes its window from the next load up
and may reach the present window.

A sample point whose output has not settled within 1 % of its rail at the end of a short window,
or whose measurement failed there, runs once more in the present window, in the same ngspice
sessions. Only a failure in the present window fails the point. The command prints the reruns of
each flavour and the corner's summary keeps them in the flavour's entry. At 1.8 V and 0.1 pF the
delays of the 01v8 inverter in its sized windows lie within 1e-4 of those in the present window,
which a test checks in ngspice.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - check
     - rule
   * - held-out proof
     - the model's ratio R lies within 0.01 of the simulated aged-to-fresh ratio at every
       held-out sample and at each of the domain's four corners; a flavour and edge that misses
       either is left out of the published fit and must stand on ``signoff/pending`` as
       ``fit:model:<flavour>/<corner>/<edge>`` with its worst error, where the corner is the
       flavour's own (``tt_025C_3v30`` for ``g5v0d10v5`` in a fit at ``tt_025C_1v80``)
   * - first-order relation
     - S(Vdd) ΔV_th with the edge's fitted parameters against the simulated ratio minus 1 at
       every training and held-out sample; reported with its worst error and the largest shift
       below the first sample that misses 0.01
   * - delvto
     - the delvto delay minus the gate-source delay at every held-out sample, in ps and %, mean
       and worst

``python -m arbti fit`` exits 1 when a flavour and edge is left out and not listed, or when a
listed ``fit:model`` row of a flavour it ran at this corner, or one that names no corner, now
passes, and 2 when a point fails. The held-out proof itself (``fit:heldout``) may never stand on
the list.

One fit per corner
------------------

The delays, and with them every parameter of the model, move with the process, temperature and
supply, so a fit belongs to the base corner it was given. Its summary, sample files and histograms
carry that corner in their path, and a fit at ``ss_100C_1v60`` leaves the fit at ``tt_025C_1v80`` as it
was. Within one corner a run of some flavours replaces their entries and keeps the others.

The summary records its corner, and a summary whose recorded corner is not the one in its file
name is garbled and fails. Each flavour's entry records the corner it ran at, the sibling of the
base corner at the flavour's supply. The fit refuses, before it removes anything, a summary that
would keep an entry made at another corner. ``python -m arbti audit --corner <corner>`` reads only
``build/reports/fit-<corner>.json``. It fails when that file is missing, naming the corners whose
fits stand, and when an entry of a flavour it audits was made at another corner, naming both.
``scripts/report_fit.py --corner <corner>`` writes the report of one corner's fit, and
``reports/fit.md`` holds the fit at ``tt_025C_1v80``.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - file
     - contents
   * - ``build/fit/<corner>/<flavour>/pilot.csv``, ``samples.csv``
     - the measured delays of every point (the ``set`` column names the pilot, the training and
       held-out draws and the domain's corners), the windows it ran in (``window_rise`` and
       ``window_fall``, in ns) and its run key, and in ``pilot.csv`` the output transitions
   * - ``build/reports/fit-<corner>.json``
     - the corner, and per flavour its own corner, domain, parameters with those at a bound, both
       proofs, first-order limit, delvto difference and reruns, with the run figures
   * - ``build/reports/fit-<corner>-<flavour>-<edge>.png``
     - histogram of the held-out ratio errors, with the errors at the domain's corners marked
   * - ``reports/fit.md``
     - the committed summary, written by ``scripts/report_fit.py``
