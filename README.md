# tardy-path

tardy-path measures how far the timing of the sky130_fd_sc_hd lpflow cells moves after hot-carrier stress, and whether OpenSTA still agrees with transistor-level paths once it has. It is a Tcl 8.6 tool. It drives ngspice 45 in batch mode against `$PDK_ROOT/sky130A` with `libs.tech/combined/sky130.lib.spice` at `tt`, and writes fresh and aged Liberty for OpenSTA and Yosys, with an SDC derate file for the fresh library for each aged corner.

Every shift scenario is user input with no silicon behind it. The aged library shows what a stated threshold shift of the most stressed NMOS does to timing, not what a part will do in the field. Three scenarios are shipped: `scenarios/eol_10y.tcl` (50 mV), `scenarios/eol_10y_20mv.tcl` (20 mV) and `scenarios/eol_10y_clkinvkapwr_2.tcl` (50 mV, calibrated on clkinvkapwr_2 alone). `scenarios/eol_10y.tcl` also states a 30 mV PMOS bias-temperature shift (`bti_shift_mv`), from which the shift stage writes the tt_aged_bti netlists with both mechanisms, and the library `tardy_lpflow_tt_aged_bti.lib` is characterised from them with its own derate file.

## 1. Set-up

`PDK_ROOT` must point at the folder that holds the kits, with `sky130A` below it. HOME must be set, even to an empty folder, because Magic (run by `signoff extract`) stopped with a segmentation fault when it was unset. Two commands cover normal use, from the project's root.

| Command | What it does |
|---|---|
| `make` | Runs the main job on the embedded default, the configurations `lpflow` and `lpflow_ss_bti` in one build: netlists, stress and shifts of the six lpflow cells with `scenarios/eol_10y.tcl`, then characterisation of the six cells at tt_plain, tt_extracted, tt_aged and tt_aged_bti, the derate files of both aged corners, publishing, `signoff run` on `signoff/lpflow.toml` and `signoff/lpflow_ss_bti.toml`, and the report. |
| `make check` | Runs the tcltest suite, then the CI samples `lpflow_ci` and `lpflow_ss_bti_ci` in one build: netlists, stress and shifts of all six cells, characterisation of inputiso0p_1, clkinvkapwr_2 and inputisolatch_1 at the three first-release corners and of clkinvkapwr_2 at tt_aged_bti, derate files, publishing, `signoff run` on `signoff/lpflow_ci.toml` and `signoff/lpflow_ss_bti_ci.toml`, and the report. It fails when a test fails that no `tardy:test:` row of `signoff/pending` names, or when the flow or either `signoff run` fails. CI runs it. |

The corners, the configurations, their cells, corners and path designs are listed in `signoff/configurations.tcl`, and `-configuration "NAME ..."` selects one or more for any command of `bin/tardy`. Configurations built together share one build, and a cell is characterised at the corners of every configuration that names it. The runs cover the parts below.

| Part | `make check` (CI) | `make` |
|---|---|---|
| stress, shifts, charge, convergence, duty and Id-Vg benches | all six cells | all six cells |
| tt_plain, tt_extracted, tt_aged | inputiso0p_1, clkinvkapwr_2, inputisolatch_1 | the six cells |
| tt_aged_bti | clkinvkapwr_2 | the six cells, the latch with its constraints |
| derate files | the sample's cells at both aged corners | the six cells at both aged corners |
| timed paths | s1 (tt_aged), s2 (tt_aged_bti) | p1 to p7 at tt_aged and at tt_aged_bti |
| committed samples compared | `libs/lpflow_ci/`, `libs/lpflow_ss_bti_ci/` | `libs/tt_*/` |

CI therefore does not characterise or sign off inputiso1p_1, isobufsrc_4 and clkbufkapwr_8, the latch at tt_aged_bti, or the path designs p1 to p7. Those are covered by `make` alone. The ss corners of `lpflow_ss_bti` are not built yet and stand on `signoff/pending`.

`make` refines the latch's constraint grid, and in the build at commit c9784b5 on six workers its searches took 19,581 runs and 35,696 s of simulation, against 2,955 s for the refinement of the ten delay arcs at four corners (datasheet section 7). Held to two cores the searches alone would take about five hours, so `make` was not timed from an empty build on two cores for this grid. The last two-core `make` from empty, at commit faf4a79 with the kit's constraint index, ran for 49 min 49 s. `.ci/run` on a fresh clone of commit 94af0a0, with an empty HOME, held to two cores, ran for 44 min 7 s, with the tests in 7 min 39 s, the stress stage in 40 s, the characterise stage in 29 min 12 s (817 s of simulation for the delay refinement and 1,712 latch runs from the committed samples, one of them a fallback) and the two `signoff run`s in 6 min 26 s, both ending in SIGNOFF PASS. Its last step failed only because constraint-budget-1 passed on that build while listed, which commit 8d9dcee mended. A second run reads its simulations from `build/cache/` and takes minutes.

The tools below must be on `PATH`. `.ci/run` installs the Debian packages among them and stops when any tool is missing.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread per run |
| OpenSTA (`sta`) | reading the written Liberty (through `signoff`), the derate lines and the timed paths with their `write_path_spice` exports |
| Yosys | reading the written Liberty (through `signoff`) and mapping a small design onto it |
| Magic | layout extraction, run by `signoff extract` |
| `signoff` | the project's sign-off, configured in `signoff/lpflow.toml`, `signoff/lpflow_ci.toml`, `signoff/lpflow_ss_bti.toml` and `signoff/lpflow_ss_bti_ci.toml`. Only a run whose last line is SIGNOFF PASS is signed off. |
| gnuplot | Vgs-Vds trajectory plots of the stress stage and the figures of the report |
| tcllib, tcltest | JSON reading and the test suite |
| `sha256sum` | keys and contents of the simulation cache |
| `setpriv`, `setsid` (util-linux), `pkill` (procps) | starting each ngspice run, `signoff extract` and `signoff run` so that they end with their tclsh |
| `pgrep` (procps) | the test of an interrupted extraction |

Sign-off is the command `signoff run signoff/lpflow.toml` (or `signoff/lpflow_ci.toml` for the CI sample). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending` with its reason. `tclsh bin/tardy pending` prints that list and fails when a row names an accuracy gate (the arcs, reference or spec check) of any configuration, and CI runs it first.

### 1.1 Reading the results

How far each cell's timing moved is in section 4 of `build/reports/report.md`, which gives the aged minus fresh change of every delay table over its grid with one figure per cell, and in the derate files `build/lib/tt_extracted/derate_lpflow_tt_aged.sdc` (hot-carrier NMOS shifts) and `build/lib/tt_extracted/derate_lpflow_tt_aged_bti.sdc` (both mechanisms), whose lines are listed with the range of ratios they cover in section 5 of the report. A derate file is read with the fresh (tt_extracted) library only. Read with the aged library it counts the ageing twice, and its header says so. Setup, hold and pulse width are not derated, because constraints near zero or below have no meaningful ratio.

### 1.2 One cell

A single cell runs through the stages up to the library with a scenario calibrated on that cell, because the shift model calibrates A on the scenario's calibration cells and each of them must be stressed. The command below builds clkinvkapwr_2 at the three corners of the configuration `lpflow`. That scenario gives no `bti_shift_mv`, so the command names the configuration, and a run of the default configurations with it stops before it writes, naming tt_aged_bti, `lpflow_ss_bti` and the key. On a fresh clone of commit e080386 it took 81 s on two cores (test firstrun-build-1 runs it as written here). Sign-off and the report need every cell of the configuration, so `-to publish` stops after the library.

    tclsh bin/tardy run -to publish -configuration lpflow -cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2 \
        -stressed sky130_fd_sc_hd__lpflow_clkinvkapwr_2 -scenario scenarios/eol_10y_clkinvkapwr_2.tcl

### 1.3 Latch constraints

The setup, hold and pulse width of inputisolatch_1 follow the kit's own definition, which its constraint groups state as `violation_delay_degrade_pct : 10`. A setup is the smallest lead of D over the closing SLEEP_B edge at which D to Q is at most 10% slower than with D far ahead of that edge. A pulse width is the narrowest high pulse of SLEEP_B at which SLEEP_B to Q is at most 10% slower than with a long pulse. A hold is the smallest lag of D behind the closing edge at which Q keeps its stored value and moves from it by no more than 10% of VDD. Each reference delay is simulated at the slews and load of its search (datasheet section 7). The written values of the `make` run at commit a3c8f07 against the kit's tt tables are listed below, as the median and the largest difference (this build's value less the kit's) over the kit's grid points of each table. The searches at those points did not change since.

| Corner | Setup rise | Setup fall | Hold rise | Hold fall | Pulse width |
|---|---|---|---|---|---|
| tt_plain | -5.1 / -48.5 ps | -131.3 / -174.4 ps | 4.6 / 69.4 ps | 63.1 / 76.2 ps | -667.7 / -2,321.9 ps |
| tt_extracted | -53.1 / -117.5 ps | -107.2 / -153.4 ps | 80.4 / 143.1 ps | 47.6 / 106.8 ps | -572.7 / -2,149.9 ps |
| tt_aged | -48.6 / -103.8 ps | -102.4 / -148.4 ps | 68.8 / 131.6 ps | 38.4 / 97.2 ps | -570.5 / -2,148.5 ps |

The kit's pulse widths at SLEEP_B slews of 0.5 and 1.5 ns equal the duration of the SLEEP_B ramp itself, which accounts for the large differences in the last column. `tclsh bin/latch_study`, run on a finished build, simulates lone transients of the tt_extracted latch at the kit's own setup and hold values and at the written ones, and writes `reports/latch_kit_values.md` (datasheet section 7). While the searches run, the characterise stage prints a line every 10 rounds with the searches done and the runs so far, a line for each round of refinement, and a line for each corner once its searches are over. At the fastest SLEEP_B and D slews the ageing moved the setup by +0.54 ps (rising D) and +5.07 ps (falling D), the hold by +0.34 ps and -9.04 ps, and the pulse width by +5.18 ps (tt_aged less tt_extracted). Section 9 of the report gives the same figures for each build.

The constraint tables do not keep the kit's 3 by 3 index. `make` searches the midpoint of every side and the centre of every cell of the grid on every corner and adds the slews of each search that lies more than 5% or 2 ps from its table, in rounds, and each table is then written on the values it needs (datasheet section 7). In the `make` build at commit c9784b5 four rounds raised the grid to 9 by 9 values and one table gained a tenth SLEEP_B slew. The written indices hold 10 by 9 values (setup, rising D), 7 by 4 (setup, falling D), 8 by 9 (hold, rising D), 6 by 7 (hold, falling D) and 6 (pulse width), and at every corner each searched point off a table's index, 1,036 searches a corner in all, lies within the bound of that table, the worst at 0.9998 of it. At SLEEP_B slew 0.01 ns and D slew 0.255 ns the setup of rising D now reads 41.67 ps, where the kit's index gave 31.28 ps against a boundary of 41.68 ps. The searches took 19,581 runs and 35,696 s of simulation on six workers, about five hours on two. CI does not refine. Its characterise stage reads each table's index and values from `libs/lpflow_ci/`, searches every point from 0.05 ps below its committed value, and probes nothing, and the tests constraint-between-1 and constraint-between-2 search two points between grid values of the committed tt_extracted tables.

## 2. Flow

One run takes the cells from transistor netlists to Liberty in the stages below. Each stage reads only what earlier stages wrote under `build/`, and renames its output folder into place only when it has finished.

| No. | Stage | Writes |
|---|---|---|
| 1 | `netlists` | `build/netlists/tt_plain/` (kit SPICE), `build/netlists/tt_extracted/` (`signoff extract`) |
| 2 | `stress` | `build/stress/CELL/` hot-carrier duty ratios, charges per transition, rankings, recordings, trajectory plots, PMOS bias-temperature duties (`bti.tsv`) with the stressed PMOS of each input state (`bti_states.tsv`), and the scenario keys it was stressed with |
| 3 | `shift` | `build/shift/` calibration and shifts of both mechanisms, `build/netlists/tt_aged/` (NMOS offsets) and `build/netlists/tt_aged_bti/` (NMOS and PMOS offsets, when the scenario gives `bti_shift_mv`) |
| 4 | `characterise` | `build/tables/CORNER/CELL.tcl` candidate tables, `build/tables/cells/CELL.tcl` the refinement record of each cell, and the summaries `rounds.tsv` (probes and values of every round), `refinement.tsv` (worst probe left in each table), `misses.tsv` (tables past the bound), `added.tsv`, `constraints.tsv` (latch constraint searches), `constraint_rounds.tsv` (rounds of the constraint grid) and `constraint_refinement.tsv` (worst searched point off each constraint table) |
| 5 | `derate` | `build/derate/AGED/derate_lpflow_AGED.sdc` for each aged corner (tt_aged, tt_aged_bti) and its lines with their setting points and covered ratios (`lines.tsv`), arcs left out (`left_out.tsv`), points not covered (`uncovered.tsv`) and the last-interval centres of the covered tables (`centres.tsv`) |
| 6 | `publish` | `build/lib/CORNER/tardy_lpflow_CORNER.lib`, `build/lib/tt_extracted/derate_lpflow_AGED.sdc` |
| 8 | `signoff` | `build/signoff/CONFIGURATION/report.json` |
| 9 | `report` | `build/reports/report.md` with the kit comparison by arc class and its histograms under `build/reports/histograms/` |

Stage 7, the timed paths, runs as the `paths` bench that `signoff run` calls, so that a path that cannot be timed fails sign-off rather than stopping the run before it. A single stage runs as `tclsh bin/tardy STAGE`, and `tclsh bin/tardy run` runs them all, or up to the stage that `-to` names. `-configuration "NAME ..."` (default `lpflow lpflow_ss_bti`) gives the characterised cells, their corners, the sign-off files and the path designs, and `-cells LIST` (characterised cells), `-stressed LIST` (stressed and aged cells) and `-scenario FILE` replace the defaults. All six cells are stressed, aged and confirmed in every configuration. A corner whose grid is taken from its group (tt_aged_bti) is characterised only in a run that also refines that group for the cell, and a run without one stops before it writes, naming the cell and corner. The latch inputisolatch_1 also gets its setup, hold and pulse width by the kit's 10% criteria (datasheet section 7), and the characterise stage prints the runs of every corner.

### 2.1 Reruns

A stage first checks its arguments, the scenario, the cell names, `TARDY_JOBS`, HOME, the kit files under `PDK_ROOT` and its inputs, and stops with the unknown word or missing file named before it writes anything. `tclsh bin/tardy run` makes every check of its arguments, scenario and environment that any of its stages up to `-to` will make before its first stage writes. Those are the programs each stage runs, the kit's netlist, grid and tables of each cell, the kit's footprint of each cell and corner, the calibration cells (each stressed by this run or already stressed with the scenario's stress keys), the stress keys of every cell that the run does not stress again, the calibrations of A and A_p on the stress that stands for the calibration cells, every corner of every characterised cell, and the rows of `signoff/pending`. A corner whose netlists need a scenario key (tt_aged_bti needs `bti_shift_mv`) stops a run whose scenario lacks it, and a corner that takes the grid of its group stops a run that does not refine that group for the cell. Both messages name the cell, corner, configuration and key or group.

The checks of the arguments and the scenario are listed below.

| Input | Rule |
|---|---|
| options | each given once; `-configuration`, `-cells` and `-stressed` take a well-formed Tcl list |
| scenario numbers | finite and written in decimal (`0x10`, `010` and `1e400` are refused) |
| `shift_mv`, `bti_shift_mv` | below the kit's VDD of 1,800 mV |
| `exponent`, `bti_exponent`, `years` | the stress time to the power of the exponent, and A or A_p from it, finite and above zero at a duty of 1 (10 years admit an exponent up to 36.2); the shift stage checks the same at the worst duty that stress found |
| `toggles`, `probabilities` | every pin an input pin of a stressed cell and given once; a probability from 0 to 1; `bti_exponent` needs `bti_shift_mv` |
| `TARDY_JOBS` | a decimal whole number from 1 to 64 |

A stage writes into `FOLDER.partial` and renames it into place when it has finished, so a stage that stops or is interrupted leaves the last finished output as it was. The next stage to run removes any `FOLDER.partial` that a stopped run left and says so. `signoff extract` and `signoff run` run in a session of their own that ends with the tclsh that started them, so Magic stops with an interrupted netlists stage (test firstrun-signal-1). A cell counts as changed when one of the stage's own files for that cell differs from the last finished build or is removed, as the tt_aged_bti netlists are by a scenario without `bti_shift_mv`. Once a stage has finished, it deletes the later stages' files of the cells it changed and every later output that covers all cells (shifts, derate file, libraries, report). A stage whose outputs all came out as before keeps its last output folder, file times included, and clears nothing, so a rerun with equal results (a second `tclsh bin/tardy run`, for example) keeps the finished tables, derate file and libraries until a stage actually changes them. No stage output holds a date or the scenario's file name, so a rerun on a later day, or from a scenario file of another name with the same keys, keeps every file and its time (test firstrun-build-3). A run that fails or is stopped at any stage therefore leaves every library, table and derate file as the last finished run or the finished earlier stages of this run left it (tests rerun-equal-1 to rerun-equal-5).

A stage run on some cells replaces those cells' files and keeps the other cells', and the later stages work on every cell that has outputs. `tclsh bin/tardy characterise -cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2` on a six-cell build therefore leaves six cells' tables, and the derate, publish, signoff and report stages that follow write six-cell results. A run of some configurations keeps the tables of the corners that only other configurations name and says so, and the derate and publish stages write those corners' derate files and libraries again from the kept tables (test firstrun-build-4). A kept table whose group this run refined must lie on the grid that the run wrote, and otherwise the characterise stage stops before its output replaces the last one, naming the cell and corner. The shift stage ages every stressed cell, because a change of the calibration moves every shift, and it refuses a cell whose stress was run with other stress keys (`cycle_ns`, `slew_ns`, `load`, `toggles`, and the probability of each input pin) than the scenario's. Publish stops before it writes when a `tardy:arc:` row of `signoff/pending` names an arc of a built cell under which nothing missed, because that row would drop a good arc from the library.

`TARDY_BUILD` moves the whole build, the extraction by `signoff extract` included, and the tests use it for scratch builds. The signoff stage refuses a moved build, because `signoff run` judges `build/` under the project's root, where the configuration names the libraries, and runs its planted faults on copies of the project that inherit the environment.

### 2.2 Characterisation and refinement

Each arc is characterised on the kit's index values of its cell and then refined in rounds. The first round simulates the midpoint of every side and the centre of every grid cell on all three corners. Where a probe of any corner differs from the bilinear interpolation of the table by more than half of 5% or 2 ps, each axis along which it lies between grid values gains its value, at most the two worst values per axis in a round. A value that any corner needs is simulated on all three, so fresh and aged tables share their index values. Each later round probes the grid cells that the last one made inside a cell that held a probe above half the bound, and the rounds stop when no probe is above half the bound or after the third. The cells that the third round makes there are probed once more, and an arc whose tables still hold a probe past the full bound is left out of that corner's library and must stand on `signoff/pending` as `tardy:arc:CELL/CORNER/PIN/OUTPUT` with its error. A miss that no row names, and a row under which nothing missed, fail the run at its end, after every stage has reported.

Delay and slew between grid points are judged by `signoff`'s arcs check on every corner, the aged corner against the aged netlists. The project writes no judge of its own for them and claims no more than that check reports.

The maximum step of each transient follows its fastest edge. It is a seventieth of the shorter of the input ramp and the output transition that the kit's table of the arc gives at the point (interpolated in the kit Liberty of the corner), and never less than 2 ps. A run above 2 ps whose measured output transition is shorter than fifty of its steps is run once more at a seventieth of the shorter of the ramp and the measured transition, and that repeat stands. A run at 2 ps is never repeated. Each transient stops after the ramp and three times the expected delay and transition, and an output that has not settled within 1% of VDD there is run once more with four times that time. Every stage prints its repeats. Every kit slew, transition and delay that sets a step or stop time is checked when it is read (a transition must be a finite number above zero, a delay a finite number), and a transient estimated at more than 60,000 time points stops before it runs, with the kit tables and point named (datasheet section 5). The latch constraint searches run every probe at a fixed 0.25 ps (datasheet section 7).

### 2.3 Benches

The project's own benches run as `tclsh bin/tardy bench BENCH -configuration NAME`, and `signoff run` calls them and holds their figures to the `[[spec]]` rows of the configuration's file. The charge, convergence, duty and Id-Vg benches cover all six stressed cells, and run in `lpflow` (for `make`) and `lpflow_ci` (for CI) alone.

| Bench | Figure held by signoff |
|---|---|
| `charge` | worst disagreement of the Tcl hot-carrier charge with a behavioural-source reference in ngspice, every transition of every NMOS |
| `convergence` | largest move of a normalised charge when the stress step falls from 0.5 ps to 0.125 ps |
| `idvg` | Id-Vg shift of every NMOS of tt_aged against its assigned shift and of every PMOS against zero, and of every device of tt_aged_bti against its assigned shift |
| `duty` | worst difference of a PMOS bias-temperature duty from the operating points against a transient that holds each input state for its probability and integrates a stress indicator, every PMOS of the six cells |
| `paths` | the path designs of the configuration (p1 to p7 in `lpflow` and `lpflow_ss_bti`, s1 in `lpflow_ci`, s2 in `lpflow_ss_bti_ci`) timed by OpenSTA on the fresh library and the configuration's aged one against ngspice on their `write_path_spice` exports, and on the fresh library with the derate file against the aged one. Each export runs under the step rule of section 2.2 with the slews that OpenSTA gives, with OpenSTA's 0.1 mOhm stage joins written as zero-volt sources, beside which ngspice cut its step (datasheet section 9). Their SDF is written and read back by a separate OpenSTA session. |
| `mapping` | Yosys maps `tests/cases/map_small.v` onto every written library, with every instance a cell of that library and no warning. ABC maps from the library's own cell functions and areas, and its notes that a library holds no buffer or no two-input AND, NAND, OR or NOR gate pass only where that is so (the CI sample). |
| `derate` | each derate factor of the configuration's aged corner against the direct aged over fresh ratio at the point that set it, and each line as a bound at the last-interval centres of its tables, from single-point decks of their own under the step rule of section 2.2. It also has OpenSTA read the derate file with the fresh library and fails on any warning but 469, which OpenSTA prints for a factor above 2.0 and which is let through only on such a line. |

`make samples` copies the published Liberty of a `make` run into `libs/`, and writes from the same tables the libraries of the CI samples into `libs/lpflow_ci/` (three cells) and `libs/lpflow_ss_bti_ci/` (clkinvkapwr_2). `signoff` compares each configuration's rebuild with its own samples. `reports/` holds a committed duty table, a trajectory plot and a run report.

### 2.4 Simulation

Every deck loads the kit models from the `tt` section of `libs.tech/combined/sky130.lib.spice`. The section is read from that file when the deck is written and placed in the deck as its own `.param` and `.include` lines with absolute paths, so nothing of it is retyped into the project. A `.lib` line would make ngspice 45 read every section of the file, and a one-point deck took 4.4 s to load that way against 0.4 s with the section, with the same measurements (test deck-models-same-1).

Simulations run through a pool of two workers (`TARDY_JOBS` changes the count), each ngspice on one thread (`OMP_NUM_THREADS=1` and `.option num_threads=1`) in its own folder. Each ngspice is started through `setpriv --pdeathsig KILL`, so it stops within milliseconds of its tclsh ending by any signal (tests pool-signal-1 to pool-signal-3), and a run removes the work folders (`build/cache/KEY.workPID`) of processes that no longer exist. The option words of every deck are checked when it is written against the words the project uses (`method`, `scale`, `seed`, `num_threads`, `rshunt`) and the form of each value, because ngspice 45 runs on silently with its default for a word it does not know. A run fails on ngspice's lines for a setting it did not take (`unsupported`, `unknown`, `bad type given for option`, `cannot convert`, `ignored`), and a failing deck is reported with ngspice's first error line, its deck and its log. Results are cached under `build/cache/` by the SHA-256 of the deck text, of every file that the deck reads (kit model files included), of ngspice's init file and of its version. The marker of each entry, written last, lists the SHA-256 of every file the entry holds, and an entry whose files no longer match it is reported, removed and run again. The cache is only a store of finished runs and can be removed at any time, which costs only simulation time, because no stage output names a file in it. Every stage prints its count of decks, points, cache hits and repeats and its simulation time.

## 3. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `bin/tardy` | command line |
| `bin/latch_study` | lone transients of the latch at the kit's own setup and hold values |
| `tcl/` | package `tardy`, one file per stage plus configuration, kit, netlist, deck, pool, wave, hci, arcs, plot, reference, idvg, refine, constraint, liberty, paths, mapping and histogram |
| `decks/` | SPICE deck templates |
| `sta/` | OpenSTA scripts for the derate check and the timed paths |
| `paths/` | the path designs and their SDC |
| `cells/lpflow.tcl` | cell functions, pins and supplies |
| `kits/sky130A.tcl` | kit facts |
| `scenarios/` | shift scenarios |
| `signoff/` | sign-off configurations with their cells, corners and path designs (`configurations.tcl`), the locked limits of this release and the next, and the pending list |
| `tests/` | tcltest files, `cases/` (inputs written for the tests), `fixtures/` (files from elsewhere), `faults/` (planted test bugs) |
| `doc/` | datasheet and design review table |
