# arbti

arbti turns NBTI ageing into timing models that a sign-off flow can read. We compute the PMOS
threshold shift from the reaction-diffusion closed form, put it in series with each PMOS gate of a
cell's netlist, characterise the cell fresh and aged in ngspice, and write Liberty for both. Every
number in a written library comes from our own ngspice runs, and each aged netlist says in its
comments which inputs produced its shifts.

## On a fresh machine

| command | what it does |
|---|---|
| `make derates` | the main job on the default profile `ten-year-105C`: fresh and aged tables and Liberty of the twelve own cells at tt (`tt_025C_1v80`, and `tt_025C_3v30` for `g5v0d10v5`) and fresh ones of six kit cells, the SDC of late derates per library, every bench case at the baseline's points, the alpha-power fit that the planted faults' audit reads, then `signoff run` of `signoff/arbti.toml`, `arbti_hv.toml` and `kitcells.toml` and the pending list |
| `make derates CORNERS=all` | the same at tt, `ss_100C_1v60` and `ff_n40C_1v95` (`ss_100C_3v00` and `ff_n40C_3v60` for `g5v0d10v5`), each aged library aged by its own corner's device, signed off also by `arbti_corners.toml`, `arbti_hv_corners.toml` and `kitcells_corners.toml` |
| `make check` | the tests, the alpha-power fit with its held-out proof, the tt characterisation and derates, CI's fixed sample at ss and ff (the three `01v8` cells fresh and aged and the kit's `inv_2`), OpenSTA reading each SDC, the single-inverter paths and the six-cell chain (aged Liberty, and fresh Liberty plus SDC, against the transistor chain, with and without met1 wires from a SPEF, its SDF written and read back), the stages and chains whose nodes drive real gates, the derate cross-check, the Yosys mapping of `tests/cases/small_design.v` with every written tt Liberty, the ageing audit, every bench case at the baseline's points, the `signoff run` of each tt configuration with its planted faults and of `arbti_corners_ci.toml` and `kitcells_corners_ci.toml`, and the pending list; `.ci/run` calls it |

Both make the venv `build/venv` on first use, with the pinned Python packages and arbti itself
installed in editable mode, so that `build/venv/bin/python -m arbti` finds the project's `data/`,
`spice/` and `signoff/` from any folder. `.ci/run` installs
what CI needs (Debian packages and the same venv), runs `make check` and prints `signoff/pending`.
It passes with an empty HOME.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread per run |
| OpenSTA (`sta`) | reads the written Liberty and SDC, times the single-inverter paths, the chain with its SPEF and the fanout stages and chains, writes and reads back its SDF, and runs the slow-input guard |
| Yosys | reads the written Liberty in tests and in `signoff`, and maps `tests/cases/small_design.v` with it (`synth/map.tcl`) |
| `signoff` | the project's sign-off of each configuration in `signoff/` |
| sky130A in `$PDK_ROOT` | `libs.tech/combined/sky130.lib.spice` for the devices, the sky130_fd_sc_hd Liberty header for units and thresholds |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. What the specification asks
for and is not built or not met yet stands in `signoff/pending`, one row each with its reason.

A kit configuration is signed off in three steps. `python -m arbti kit-library whole` writes each of
its corners' kit libraries with every characterised cell, and `signoff run --only reference`
measures them against the kit's tables. `kit-library leave-out` then takes each cell's own median
from `signoff`'s `models/reference.<corner>.csv` and writes each library without the cells whose
median passes the 25 % bound of a plain netlist. Such a cell stays listed in the configuration and
stands in `signoff/pending` under `signoff`'s own key (`NAME:liberty:CELL/CORNER/present`), so the
whole `signoff run` that follows ends in `SIGNOFF OPEN` until the cell passes. `kit-library check`
reads the whole run's report and fails if any written cell's own median passes the bound.

Python 3.11 with numpy 2.4.6, scipy 1.17.1, pandas 3.1.2, lmfit 1.3.4,
liberty-parser 0.0.29, matplotlib 3.11.2 and pytest 9.2.0, pinned in `pyproject.toml`. PyPI served
each of them at that version.

## Layout

| path | contents |
|---|---|
| `arbti/` | `nbti` (threshold shift), `cells` (netlists), `spice` (decks, cache, workers), `characterise`, `between` (the between points worth simulating), `offgrid` (off-grid points against the tables), `liberty`, `table`, `fit` (alpha-power fit and its held-out proof), `derate` (SDC), `sta` (OpenSTA sessions), `paths` (timed paths: single inverters and the six-cell chain), `fanout` (stages and chains whose nodes drive real gates), `mapping` (Yosys), `kit` (kit cells read from the kit's files), `kitmedians` (each kit cell's own median against the kit's tables, from `signoff`'s reference report), `audit` (the ageing audit), `bench` (the regression bench), `flow` (the characterisation, fit and audit runs that the command line and the bench call), `pending`, `files` (output writing), `cli` (arguments and printing) |
| `spice/cells/`, `spice/decks/` | cell templates and deck templates |
| `sta/`, `synth/` | OpenSTA Tcl (reading the SDC, the slow-input guard, the chain's timing) and the Yosys mapping script |
| `data/` | flavours, corners, the main job's own and kit cells (`cells.toml`), NBTI parameter sets and mission profiles |
| `bench/` | the bench's baseline of derates (`baseline.csv`, written by `python -m arbti bench --write-baseline`) and its cases (`cases/`) |
| `signoff/` | `signoff` configurations (`arbti.toml` for the nine 1.8 V cells, `arbti_hv.toml` for the three g5v0d10v5 cells, `kitcells.toml` for the six kit cells against the kit's tables, each at tt; the same three with `_corners` at ss and ff; `arbti_corners_ci.toml` and `kitcells_corners_ci.toml` for CI's sample) and the pending list |
| `scripts/` | generators of committed files (`rd-h-matched`, the cells, fit, derates, kit-cells, audit, cost, paths, corners and bench reports) |
| `tests/` | pytest; `tests/cases/` holds inputs we write (the chain's Verilog in `tests/cases/chain/`) and `tests/faults/` the planted faults. Tests marked `built` read the outputs of `make derates` and run after it (`make crosscheck`); a plain `pytest` leaves them out |
| `doc/` | the hand calculation of the shift, the characterisation, the fit, the derates, the timed paths, the mapping, the audit and the design review table |
| `reports/` | short reports, each naming the run that made it |

Nothing under `build/` is committed. `build/netlists/<corner>/<cell>.sp` is the netlist that both
the characteriser and `signoff` simulate, `build/tables/` holds the measured tables as JSON,
`build/lib/` the Liberty and `build/cache/` the simulated points, keyed by the content of each deck
and of every file it reaches.

## Running parts

```
python -m arbti shift                         # PMOS shift of each flavour under the default profile
python -m arbti characterise --cells arbti_inv_01v8 --corner tt_025C_1v80
python -m arbti fit                           # pilot grid, fit, held-out proof and delvto of every flavour
python -m arbti derate                        # SDC of late derates from the tables of the last characterisation
python -m arbti sdc                           # OpenSTA reads each fresh Liberty with its SDC
python -m arbti paths                         # one inverter per flavour, the six-cell chain in three ways, the fanout set-ups
python -m arbti paths --parts chain            # the chain alone
python -m arbti map                           # Yosys maps tests/cases/small_design.v with every written Liberty
python -m arbti map --flavours 01v8,sky130_fd_sc_hd   # one flavour's two libraries and the kit cells' one
python -m arbti audit --tables                # the ageing audit of every aged netlist and table
python -m arbti characterise --corner ss_100C_1v60   # every cell at ss, the g5v0d10v5 ones at ss_100C_3v00
python -m arbti configs --corners "ss_100C_1v60 ff_n40C_1v95" signoff/arbti_corners.toml   # names only what the run builds
python -m arbti pending                       # print the open rows; fails if an accuracy gate stands there
python -m arbti characterise --check full     # every between point in every side state, with each point's predicted share
python -m arbti offgrid --tables DIR          # fixed off-grid points run directly against lookup in the tables of DIR
python -m arbti bench reltol-1e-3             # one bench case against the baseline; --all runs every case
python -m arbti bench --write-baseline        # the baseline's tt rows from the tables that stand
python -m arbti kit-library leave-out signoff/kitcells_corners.toml   # each corner's kit library without the cells past 25 %
```

## The regression bench

`bench/baseline.csv` holds one row per corner, cell, arc and input edge: the arc's derate (its
largest aged-to-fresh ratio over the entries that set derates), the fresh and aged delay at the
grid point that sets it, that point's side states and windows, and both run keys, every figure at
seven significant digits. A case in `bench/cases/` changes one thing (an option of the cell deck,
their order, or the timing temperature) and re-simulates the baseline's points under it. The fresh
netlists of every cell share one deck and the aged ones another, since fresh and aged netlists of a
cell define the same subcircuit, so a case costs two model loads. Every point moves the idle
cells' sources onto its own time points, so that a point in the shared deck gives the digits it
gave alone. A delay or derate that moves by more than 2e-6 relative is flagged and listed, largest
first, in `build/bench/<case>.json`. The no-op case `reordered-options` fails the command if it
flags anything. `reports/bench.md` gives each case's moves from a named run.

`ARBTI_JOBS` sets how many ngspice processes a run keeps at once, by default the number of cores
and never more than that. Runs started side by side must split the cores between them, for
example `ARBTI_JOBS=4` for each of two runs on eight cores, because ngspice slows down many times
over once its processes outnumber the cores. Each ngspice process runs on one thread. `ARBTI_CACHE`
moves the point cache. Each cell at each corner keeps its ngspice processes in pipe mode through
all of its refinement passes, one per variant or, for a large kit cell, a few, so the models load
once per process, and the characteriser prints a line as each cell, corner, pass and round
finishes. Between grid points it simulates only the points that each side state's own second
differences call for, with a fixed verification set, as `doc/characterisation.rst` describes, and
`reports/cost.md` gives what that saved and what it cost in accuracy. Each edge's settle window is
sized from the response of its slower measured neighbour, a point that does not settle in it runs
again with the longer present window, and each table records the windows of its entries. `doc/fit.rst` describes the
fit, its domain and its proof.

A run of some cells (`characterise --cells ...`), some flavours (`fit`, `derate` and `map` with
`--flavours`) or some parts (`paths --parts`) replaces only their own outputs and keeps the other
entries of its report, unless that report was made under another profile. Each Liberty is
assembled from the tables of every cell of its flavour in `build/tables/<corner>/`. Each table and
fit entry names the run that made it, and a table also records the digests of its netlist, profile
and parameter set. When one of them has changed since, the command and `derate` stop and name the
cell rather than mix it in. `derate` writes every SDC it was asked for or none. Runs of
`characterise` side by side change the characterise report under a lock, each from the report as
it then stands, so no run's record is lost. Every command checks all of its arguments, cell names,
job counts, input files and output folders before it removes or simulates anything, and fails in
one line naming what it could not use.

A profile or corner temperature outside the models' −40 °C to 125 °C, or a stress supply above the
flavour's highest fit supply, is named as model extrapolation in the command's output, the aged
netlist, the Liberty header and the reports. Ctrl-C stops a run at once, leaves no ngspice process
behind and exits 130.

Each ngspice session runs under the kit's own settings (`ngbehavior=hsa` and `ng_nomodcheck`, from
`libs.tech/combined/spinit`), as `signoff` does, and the point key holds them.

A point comes from the cache only when its entry passes its own digest. An entry that fails it, or
does not parse, is named by path and simulated again. ngspice is started with `-n`, so no
`.spiceinit` of the user or of a run folder changes a result behind the key.
