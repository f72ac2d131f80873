# tardy-path

tardy-path measures how far the timing of the sky130_fd_sc_hd lpflow cells moves after hot-carrier stress, and whether OpenSTA still agrees with transistor-level paths once it has. It is a Tcl 8.6 tool. It drives ngspice 45 in batch mode against `$PDK_ROOT/sky130A` with `libs.tech/combined/sky130.lib.spice` at `tt`, and writes fresh and aged Liberty for OpenSTA and Yosys.

Every shift scenario is user input with no silicon behind it. The aged library shows what a stated threshold shift of the most stressed NMOS does to timing, not what a part will do in the field. Two scenarios are shipped, `scenarios/eol_10y.tcl` (50 mV) and `scenarios/eol_10y_20mv.tcl` (20 mV).

## 1. Set-up

Two commands cover normal use, from the project's root.

| Command | What it does |
|---|---|
| `make` | Runs the main job on the embedded default: netlists, stress and shifts of the six lpflow cells with `scenarios/eol_10y.tcl`, then characterisation, publishing, sign-off and the report for the characterised cells at tt_plain, tt_extracted and tt_aged. |
| `make check` | Runs the tcltest suite, then the main job. It fails when a test fails that no `tardy:test:` row of `signoff/pending` names, or when the flow or `signoff run` fails. |

The tools below must be on `PATH`. `.ci/run` installs the Debian packages among them and stops when any tool is missing. HOME must be set, even to an empty folder, because Magic (run by `signoff extract`) stopped with a segmentation fault when it was unset.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread per run |
| OpenSTA (`sta`) | reading the written Liberty (through `signoff`), the derate lines and the timed paths with their `write_path_spice` exports |
| Yosys | reading the written Liberty (through `signoff`) and mapping a small design onto it |
| Magic | layout extraction, run by `signoff extract` |
| `signoff` | the project's sign-off, configured in `signoff/lpflow.toml` |
| gnuplot | Vgs-Vds trajectory plots of the stress stage and the error histograms of the report |
| tcllib, tcltest | JSON reading and the test suite |
| `sha256sum` | keys of the simulation cache |

Sign-off is the command `signoff run signoff/lpflow.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending` with its reason. CI prints that list on every run.

## 2. Flow

One run takes the cells from transistor netlists to Liberty in the stages below. Each stage reads only what earlier stages of the same run wrote under `build/`, clears what later stages wrote, and renames its output folder into place only when it has finished.

| No. | Stage | Writes |
|---|---|---|
| 1 | `netlists` | `build/netlists/tt_plain/` (kit SPICE), `build/netlists/tt_extracted/` (`signoff extract`) |
| 2 | `stress` | `build/stress/CELL/` duty ratios, charges per transition, rankings, recordings and trajectory plots |
| 3 | `shift` | `build/shift/` calibration and shifts, `build/netlists/tt_aged/` |
| 4 | `characterise` | `build/tables/CORNER/CELL.tcl` candidate tables, `build/tables/added.tsv` index values added by refinement, `build/tables/refinement.tsv` probe counts and errors, `build/tables/constraints.tsv` latch constraint searches |
| 5 | `derate` | `build/derate/derate.sdc` and its lines with their setting points and covered ratios (`lines.tsv`), lines left out (`left_out.tsv`), points not covered (`uncovered.tsv`) and the last-interval centres of the covered tables (`centres.tsv`) |
| 6 | `publish` | `build/lib/CORNER/tardy_lpflow_CORNER.lib`, `build/lib/tt_aged/derate.sdc` |
| 8 | `signoff` | `build/signoff/lpflow/report.json` |
| 9 | `report` | `build/reports/report.md` with the kit comparison by arc class and its histograms under `build/reports/histograms/` |

Stage 7, the timed paths, runs as the `paths` bench that `signoff run` calls, so that a path that cannot be timed fails sign-off rather than stopping the run before it. A single stage runs as `tclsh bin/tardy STAGE`, and `tclsh bin/tardy run` runs them all. `-cells LIST` (characterised cells), `-stressed LIST` (stressed and aged cells) and `-scenario FILE` replace the defaults. All six cells are stressed, aged, confirmed and characterised. The latch inputisolatch_1 also gets its setup, hold and pulse width by bisection, and the characterise stage prints the number of bisection runs of every corner and writes each search to `build/tables/constraints.tsv`.

Each arc is characterised on the kit's index values of its cell and then refined. The midpoint of every side of every grid cell is simulated on all three corners, and where it differs from the linear interpolation along that side by more than half of 5% or 2 ps on any corner, that axis of the arc gains the midpoint value, at most the two worst values per axis. The grid is shared by the three corners, and every probe, its error and the values added are printed and written under `build/tables/`.

Delay and slew between grid points are judged by `signoff`'s arcs check on every corner, the aged corner against the aged netlists. The project writes no judge of its own for them and claims no more than that check reports.

The project's own benches run as `tclsh bin/tardy bench NAME`, and `signoff run` calls them and holds their figures to the `[[spec]]` rows of `signoff/lpflow.toml`.

| Bench | Figure held by signoff |
|---|---|
| `charge` | worst disagreement of the Tcl hot-carrier charge with a behavioural-source reference in ngspice, every transition of every NMOS |
| `convergence` | largest move of a normalised charge when the stress step falls from 0.5 ps to 0.125 ps |
| `idvg` | Id-Vg shift of every NMOS against its assigned shift, and of every PMOS against zero |
| `paths` | the six designs of `paths/` timed by OpenSTA on the fresh and aged libraries against ngspice on their `write_path_spice` exports, and on the fresh library with `derate.sdc` against the aged one. Their SDF is written and read back by a separate OpenSTA session. |
| `mapping` | Yosys maps `tests/cases/map_small.v` onto every written library, with every instance a cell of that library and no warning |
| `derate` | each `derate.sdc` factor against the direct aged over fresh ratio at the point that set it, and each line as a bound at the last-interval centres of its tables, from single-point decks at a 0.5 ps step. It also has OpenSTA read `derate.sdc` with the fresh library and fails on any warning but 469, which OpenSTA prints for a factor above 2.0 and which is let through only on such a line. |

`make samples` copies the published Liberty into `libs/`, which signoff compares with every rebuild. `reports/` holds a committed duty table and trajectory plot of the stress stage.

Every deck loads the kit models from the `tt` section of `libs.tech/combined/sky130.lib.spice`. The section is read from that file when the deck is written and placed in the deck as its own `.param` and `.include` lines with absolute paths, so nothing of it is retyped into the project. A `.lib` line would make ngspice 45 read every section of the file, and a one-point deck took 4.4 s to load that way against 0.4 s with the section, with the same measurements (test deck-models-same-1).

`build/cache/` holds one folder for each deck that ngspice has run, named by its key, with the deck, its log and what it wrote. It is only a store of finished runs and can be removed at any time, which costs only simulation time, because no stage output names a file in it. The stress stage copies the data of each recording beside it under `build/stress/`.

Simulations run through a pool of two workers (`TARDY_JOBS` changes the count), each ngspice on one thread (`OMP_NUM_THREADS=1` and `.option num_threads=1`) in its own folder. Results are cached under `build/cache/` by the SHA-256 of the deck text, of every file that the deck reads (kit model files included), of ngspice's init file and of its version. Every stage prints its count of decks, points and cache hits and its simulation time.

## 3. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `bin/tardy` | command line |
| `tcl/` | package `tardy`, one file per stage plus kit, netlist, deck, pool, wave, hci, arcs, plot, reference, idvg, refine, constraint, liberty, paths, mapping and histogram |
| `decks/` | SPICE deck templates |
| `sta/` | OpenSTA scripts for the derate check and the timed paths |
| `paths/` | the six path designs and their SDC |
| `cells/lpflow.tcl` | cell functions, pins and supplies |
| `kits/sky130A.tcl` | kit facts |
| `scenarios/` | shift scenarios |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest files, `cases/` (inputs written for the tests), `fixtures/` (files from elsewhere), `faults/` (planted test bugs) |
| `doc/` | datasheet and design review table |
