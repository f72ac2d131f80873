==============================
tardy-path design review table
==============================

The plan went through one design review before design work, a second set of cases was read against it later, a third review followed once two cells were characterised, a fourth review read the plan of the next release against the first one, and a fifth review read the changes made when the release's budget was measured. The landed head was then tried as a new user would try it (section 9), section 10 lists what was found while the bias-temperature shift was built, section 11 what was found while tt_aged_bti became a library, section 12 what a second try as a new user found at head 383806d, and section 13 what a search between the grid values of the latch's constraint tables found. Each finding is listed with the case that showed it, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its part stands on ``signoff/pending``.

1. First review
===============

The nine findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - On a clean checkout the report stage read ``report.json`` before sign-off had written it, and a working tree reported the previous build's figures.
     - High
     - Sign-off is stage 8 and the report stage 9. The report stage stops when ``report.json`` is missing or older than any published Liberty file.
     - ``tests/report.test`` (report-signoff-1 and -2: no report, stale report).
   * - 2
     - An aged table 6% off at a validation point stayed in the written library and in ``derate.sdc``, because the only error path stopped the whole run.
     - High
     - Characterisation writes candidate tables and the publish stage writes Liberty without every part that ``signoff/pending`` names. Stages write into temporary folders and clear later stages' outputs.
     - ``tests/publish.test`` (publish-left-out-1 to -3) covers leaving out a listed cell, arc and corner. Delay and slew off the grid are judged by the arcs check of ``signoff`` on every corner, which fails the run on any miss that no row names.
   * - 3
     - One interval split on the aged corner but not on the fresh one, so the derate stage paired different slews by position.
     - Medium
     - One grid per cell and arc, shared by the three corners. A value that any corner needs is simulated and written in all three.
     - ``tests/refine.test`` (refine-corners-1: only the aged corner needs a slew value, and all three tables gain it with their own simulated values).
   * - 4
     - Refinement and latch constraints were under budget by a factor of three to five.
     - High
     - Centre-first probing, bracketed latch searches and a recounted budget. Every run prints its counts and time.
     - The counts that ``bin/tardy`` prints for every stage and for the whole run, quoted with the two-core ``.ci/run`` time in the closing note of each issue. The characterise stage also prints the runs of the latch searches of every corner, whose starts follow finished searches (section 6, row 3).
   * - 5
     - A kit rebuilt in place with changed nfet parameters hit every cache entry.
     - Medium
     - The cache key hashes every file that a deck reads through ``.lib`` and ``.include``, data files, ngspice's init file and its version.
     - ``tests/pool.test`` (pool-key-1 to -4).
   * - 6
     - ``derate.sdc`` wrote one line per timing sense, which OpenSTA overwrites.
     - High
     - One line per cell, edge and early or late.
     - ``tests/derate.test`` (derate-lines-2 and -3: one line per edge takes the extreme over two arcs of opposite sense, in both orders). The ``paths`` bench times seven paths on the fresh library with ``derate.sdc``, and its ``paths_derate`` row holds every late arrival at or above the aged one.
   * - 7
     - The check of a derate factor could not fail, because it was judged only at the grid point it came from.
     - Medium
     - Each factor is a bound judged at the centre of the last interval of both axes of every covered table of its edge, and must also match the direct ratio at its setting point.
     - The ``derate`` bench with its ``derate_bound`` row, and ``tests/derate.test`` (derate-bound-1: a late and an early bound missed by 0.0101).
   * - 8
     - A guard at Vgsth = 0 made Isub jump from zero to about half its peak.
     - Medium
     - No guard is added to the printed model. Isub is zero only where Vds does not exceed Vdsat.
     - ``tests/hci.test`` (the model at a hand-calculated bias point, and Isub just below and above Vdsat), the ``convergence`` bench with its ``[[spec]]`` row (every normalised charge above 1e-4 within 1% at 0.125 ps), and the ``charge`` bench with its ``charge_reference`` row on every transition.
   * - 9
     - The latch was stressed from an undefined stored value, and ``special_nfet_01v8`` devices were missed.
     - Medium
     - The latch is written through its open enable first, and every NMOS model of the kit is evaluated.
     - ``tests/stress.test`` (stress-latch-run-1 and -2 stress the latch from both stored values and get the charges of the state each names, and stress-stored-1 to -6 cover the ``stored`` key). The latch's ``special_nfet_01v8`` devices stand in its duty table (``reports/stress_duty_sample.tsv``). The latch group, its arcs and its constraints are characterised from stored values as well (``tests/characterise.test`` arcs-4 and characterise-enable-1, and the SLEEP_B to Q stimulus of section 7 of the datasheet).

2. Second set of cases
======================

The four cases below were found by reading the plan and the specification. Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Where a fresh delay is negative (slow input, light load), an aged arc that is slower gives a ratio below one, and a ``-late`` factor above one moves the fresh delay the wrong way while the bound check still passes.
     - Medium
     - Factors are taken only from points whose fresh delay is clearly positive, the others are listed as not covered, and each line is judged as factor times fresh delay against the direct aged delay.
     - ``tests/derate.test`` (derate-cover-1: a fresh delay of 9.99 ps is not covered and one of 10.01 ps is). The derate stage of the six-cell run covered every grid point, the smallest fresh delay being above 10 ps. The divergence near small delays stands: ``clkinvkapwr_2`` A to Y fall goes from 31.3 ps to 80.7 ps at 1.5 ns and 0.5 fF, a ratio of 2.58, where the same arc has 1.05 at the fastest input. That line is written as found, and OpenSTA applies it with its warning 469 for factors above 2.0 (``tests/derate.test`` derate-sta-4).
   * - 2
     - A line keyed by output edge gives an inverting arc the other edge's factor, because OpenSTA selects a cell derate by the arc's input edge.
     - High
     - The edge of a derate line is the input edge of its arcs, in the writer and in the bench.
     - ``tests/derate.test`` (derate-edge-1 and derate-lines-1: an inverting arc's falling output lands on the ``-rise`` line; derate-sta-1: OpenSTA reads lines from the writer, ``-rise 2.0 -fall 1.0``, on the committed ``libs/tt_extracted/`` sample, and the A-rise arc of the first inverter doubles while the A-fall arc keeps its delay).
   * - 3
     - A factor far above every direct ratio (2.00 where the largest is 1.30) passes a one-sided bound.
     - Medium
     - Each factor must also match, within 0.01, the direct aged over fresh ratio at the grid point that set it.
     - The ``derate`` bench with its ``derate_setting`` row (bound 0.01), and ``tests/derate.test`` (derate-setting-1: a factor 0.0101 from the direct ratio, each way, is past the bound).
   * - 4
     - An arc left out of the aged library leaves a path with no arrival, which either stops the run before the report or lets the path gate pass on fewer than six paths.
     - Medium
     - Paths through a left-out arc are timed on the unpublished candidate tables and reported as such, seven results per library are always required, and the later stages run on.
     - The ``paths`` bench with its count rows (at least 14 arrivals, seven paths and both edges, for each library), and ``tests/paths.test`` (paths-candidate-1 and -2: a corner with a listed cell, arc or corner is timed on its candidate tables).

3. Third review
===============

The third review read the revised plan against the two-cell build. Its five findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The direct run that checked a derate factor at its setting point repeated the characterisation deck, which the cache served, so its error was zero by construction.
     - High
     - Direct runs are single-point decks of their own at a 0.5 ps maximum step. A line is a bound by design, and the range of ratios it covers is reported.
     - The ``derate`` bench with its ``derate_setting`` and ``derate_bound`` rows, and ``tests/derate.test`` (derate-setting-1 and derate-bound-1, just past 0.01 each way; derate-lines-2 and -3, the largest and smallest ratio over two arcs in both orders).
   * - 2
     - Scaling the two-cell CI run to six cells gave 46 minutes on two cores before refinement, latch searches, derate runs and paths.
     - Medium
     - Every deck loads the expanded ``tt`` section of the kit models file in place of a ``.lib`` line. A one-point deck loaded in 0.4 s against 4.4 s, with the same measurements. Each issue that adds work reports its two-core ``.ci/run`` time.
     - ``tests/pool.test`` (deck-models-same-1 runs one point both ways and compares the printed measurements, deck-header-1 and -2, deck-models-1 to -8). The two-core time of the five-cell build is quoted in the closing note of the issue that added the three cells.
   * - 3
     - The kit's setup of the latch is 0.78 ps at its first grid point. A bracket halved to 0.78 ps can leave the written value that far past the boundary, so the cell still captures 30% short of it.
     - Medium
     - Each constraint is the functional boundary, and the passing end of a final bracket no wider than 0.05 ps, both of whose ends were simulated, is written. The first release halved brackets to 0.012 ps and 0.049 ps. The searches now follow the resolution time and end at a 0.25 ps step (section 6, rows 2 and 3). Past a hold value the output must also stand, moving by no more than half its swing.
     - ``tests/constraint.test`` (constraint-search-1 to -15: known boundaries, just past and just inside a start, a bracket just wider than 0.05 ps, the count limit; constraint-deck-1 to -5: garbled and missing levels; constraint-pass-1 and -2; constraint-second-1 and -2: lone transients store at the written setup and keep the old value at the written hold, and not 1 ps short). The setup, hold and pulse width items of the arcs check on every corner, in ``signoff run`` of each CI run.
   * - 4
     - Refinement probed only cell centres, where a cell convex in slew and concave in load cancels its errors, while the sign-off check missed at a side.
     - Medium
     - The midpoint of every side of every grid cell is probed on all three corners, and an axis gains at most its two worst midpoint values in one round.
     - ``tests/refine.test`` (refine-probes-1 and -2, refine-bound-1 and -2 just past and just inside half the bound, refine-pick-1 to -5, refine-corners-1 to -3, refine-remaining-1, refine-measure-1 to -3, refine-interpolate-1 to -6), and the between-point items of the arcs check on every corner, whose margins are quoted in the closing note of the same issue.
   * - 5
     - An arc left out of the aged library leaves its path without an arrival, which stopped the run before sign-off.
     - Medium
     - The paths are a bench that ``signoff run`` calls, and a path through a left-out arc is timed on the candidate tables.
     - The ``paths`` bench, which fails sign-off rather than the run when a path cannot be timed, with its count rows, and ``tests/paths.test`` (paths-candidate-1 and -2).

4. Cases found while building
=============================

The cases below were found by simulation while the stages were built. Each changed the design or a stated fact.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The printed Vdsat has a pole where Vgsth + Leff * Esat reaches zero. While the latch is written, pass device X3 sees Vgs = -1.214 V and Vbs = -1.216 V at 2.40 ns, and the first stress run of the latch stopped there.
     - Medium
     - Isub is evaluated over the two counted half cycles only. A run that meets the pole inside them still stops with the device named.
     - The stress stage on all six cells with ``scenarios/eol_10y.tcl`` (``tclsh bin/tardy stress``), where the smallest margin to the pole inside the counted cycles was 0.156 V (X1 of the latch).
   * - 2
     - ``alter @m...[delvto]`` replaces the ``delvto`` that the kit's subcircuit sets rather than adding to it. For ``pfet_01v8_hvt`` at 1/0.15 um the kit value is -14 mV, so a PMOS showed a shift of about -10 mV with nothing applied.
     - Medium
     - The Id-Vg deck reads the kit value back and alters ``delvto`` to that value plus the assigned shift.
     - ``tests/idvg.test`` and the ``idvg`` bench, whose PMOS row holds every PMOS within 1 mV of zero.
   * - 3
     - ngspice 45 stops with "Timestep too small" when a source edge falls an odd half of the 2 ps maximum step off the step grid. The first characterisation of ``inputiso0p_1`` A to X at tt_plain stopped at 21.463 ns, where the repeat of its slowest point at four times the period put the falling input edge.
     - Low
     - Every half period of a characterisation point is a whole even number of maximum steps.
     - ``tests/characterise.test`` (characterise-half-1).
   * - 4
     - XSPICE ``filesource`` sets no breakpoints, so a test replay of a 20,018-row recording of the stress stage skipped 19,676 of its recorded time points.
     - Medium
     - The reference deck adds a PWL source with a corner at every recorded time and fails unless every row is visited.
     - ``tests/reference.test`` and the ``charge`` bench.
   * - 5
     - ngspice 45 evaluates BSIM4 devices on two OpenMP threads unless the ``num_threads`` option says otherwise, whatever ``OMP_NUM_THREADS`` holds. Two copies of a latch stress deck, run together and held to two cores with taskset, took 220 s where one alone took 15 s.
     - High
     - Every deck header sets ``.option num_threads=1``, so each run takes one core.
     - ``tests/pool.test`` (deck-header-1) and the printed simulation time of every CI run.
   * - 6
     - The lone transient of the second simulation, at a 0.5 ps step, did not store the new value at the setup that a search at 2 ps had written. Bisected with lone transients, the boundary of the plain latch's setup (rising D, both slews 0.01 ns) was 4.543 ps at a 2 ps step and 4.624, 4.623 and 4.613 ps at 0.5, 0.25 and 0.1 ps.
     - Medium
     - Constraint searches run at a 0.5 ps maximum step, and the lone check at 0.25 ps.
     - ``tests/constraint.test`` (constraint-second-1).
   * - 7
     - The sign-off check of a hold value failed at tt_extracted. It found the cell still failing 5% past the written hold, because Q kept the old value but moved by 54% of its swing on the way.
     - Medium
     - Past a hold value, Q must also stand within half its swing.
     - ``tests/constraint.test`` (constraint-pass-2) and the hold items of the arcs check on every corner.
   * - 8
     - OpenSTA 3.1.0 times no path through the open latch from an unclocked input, and ``write_path_spice`` stops with a segmentation fault on a path through the latch's D to Q arc, with the kit's Liberty as with the project's.
     - Medium
     - The paths are timed against a virtual clock. p7 runs through the latch's D to Q arc, and every design is exported from a checked copy of its library in which Q is written as ``(SLEEP_B&D)|(!SLEEP_B&IQ)``, with SLEEP_B held at VDD in the export.
     - The ``paths`` bench (p7) and ``tests/paths.test`` (paths-copy-1 to -8, paths-enable-1 to -6).
   * - 9
     - A path export ran for minutes in ngspice. Its operating point failed gmin and source stepping across OpenSTA's 0.1 mOhm stage resistors, its 0.1 ps print step was also the maximum step, and ngspice in batch mode ran the ``.tran`` line again after the control block.
     - Medium
     - The added lines set ``rshunt=1e12``, run the transient with a 0.5 ps maximum step and quit.
     - ``tests/paths.test`` (paths-export-1) and the run time of the ``paths`` bench.
   * - 10
     - OpenSTA 3.1.0 prints warning 469 for the derate factor 2.5828 of clkinvkapwr_2 (A rise to Y fall, 31.3 ps fresh and 80.7 ps aged at 1.5 ns and 0.5 fF), and applies it.
     - Low
     - The line is written as found. The read check lets warning 469 through only on a line whose factor is above 2.0.
     - ``tests/derate.test`` (derate-sta-4 and derate-notice-1).


5. Fourth review
================

The fourth review read the plan of the next release and the revised sections 1, 5.1, 5.4 and 8 against the first release. Its findings are listed below, followed by what a review of the first release found outside the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The release does not fit in 60 minutes on two cores. Its 252 lpflow and 126 sg13g2 latch searches at 13 to 21 runs of 0.9 s (tt) to 2.2 s (ss) take about 31 minutes alone.
     - High
     - CI builds a fixed sample of two cells at the new corners in configurations of their own, and ``make`` builds the whole release. The latch searches must drop to a third of today's runs.
     - ``lpflow_ss_bti_ci`` is built and signed off in CI at tt_aged_bti (clkinvkapwr_2), and ``lpflow_ss_bti`` by ``make`` (the six cells), each in the same build as its first-release configuration. Its ss corners and ``sg13g2_ci`` are not built yet and stand on ``signoff/pending`` (``lpflow_ss_bti_ci:liberty:ss_extracted/present``, ``lpflow_ss_bti_ci:liberty:ss_aged_bti/present``, ``sg13g2_ci:liberty:*/present``). The latch searches at the first-release corners fell from 2,154 to 879 runs (datasheet section 7), short of the third, and ``tardy:test:constraint-budget-1`` stands on ``signoff/pending`` with the count. The two-core times of ``.ci/run`` and ``make`` are quoted in the README (section 1) with the run that made them.
   * - 2
     - Impossible latch states in the bias-temperature duty: with the enable open, a stored value other than D cannot be held, so the operating point check and the duty reference fail.
     - Medium
     - Both stored values are states only while the enable is closed, each weighted by the probability of D. While it is open, the stored value equals D and the state is counted once.
     - ``tests/bti.test`` (bti-states-1 and -2: with the enable open half the time the six states weigh 1 in all, with unequal probabilities the stored value takes P(D), and no state stores other than D while open; bti-states-4: every state of that scenario holds its stored value after the ``op``; bti-states-5: a state with the enable open and the other stored value fails with the state named; bti-sequence-1: the duty reference writes a closed state through the open enable first) and the ``duty`` bench of ``signoff run`` in CI.
   * - 3
     - Refinement could publish a table with a measured miss, because a probe above the full bound after the round was only printed.
     - Medium
     - Rounds of side and centre probes, at most three that add values, and a closing round on the cells that the third made. An arc with a probe past the full bound is left out of that corner's library and its derate ratios, and must stand on ``signoff/pending`` with its error. A miss with no row, and a row with no miss, fail the run at its end.
     - ``tests/refine.test`` (refine-round-1 to -8: a probe just above and just below half the bound in both orders, centres adding to both axes, a second round that adds and a third that is the last, a kink that stays past the bound after the closing round; refine-miss-1 and -2: just above and below the full bound in both orders, a garbled misses table), ``tests/publish.test`` (publish-miss-1 and -2), ``tests/derate.test`` (derate-run-2) and the six-cell build of commit 2861b2a (``make`` held to two cores), where no table stayed past the bound after the closing round and the worst left were 0.626 (clkinvkapwr_2 A to Y) and 0.605 (isobufsrc_4 SLEEP to X) of the bound.
   * - 4
     - A path through the D to Q arc of sg13g2_dlhq_1 would crash ``write_path_spice`` as inputisolatch_1 does, and the export copy was written for SLEEP_B alone.
     - Low
     - The export copy writes each latch output as ``(E&D)|(!E&IQ)`` from the pins that ``cells/`` names, and the bench checks every latch enable of the path at VDD.
     - For inputisolatch_1, p7 of the ``paths`` bench and ``tests/paths.test`` (paths-copy-1 to -8, and paths-enable-1 to -6 with two latches in paths-enable-4). sg13g2_dlhq_1 is not built yet (``tardy:sg13g2:*``).
   * - 5
     - A draw of 432 points between grid values (seed 20261221) found isobufsrc_4 SLEEP to X ``cell_rise`` at tt_aged (0.378493 ns, 1.60063 fF) at 171.06 ps in the table against 180.27 ps in ngspice, 5.11%.
     - High
     - Refinement in rounds with cell centres, as in row 3. The larger part of the error was in the measurement, not the interpolation. Both edges of a grid point shared one transient, and the second edge started 0.55 ns after the first had ended, while a stack node (a_27_297#, between the two series PMOS) was still settling. In single-point decks at a 0.5 ps step on the tt_aged netlist of the first release's build (commit 2201cbf), that edge took 172.2 ps, against 180.3 ps from an operating point, and the table's own probes, measured the same way, agreed with it. Each edge of a point now starts from its own operating point.
     - ``tests/characterise.test`` (characterise-point-1, and characterise-history-1: the second edge at that point is the same after one and four times the half period, where the deck of commit 9d9b0dd moved it by 1.3 ps on the plain netlist). A direct run at the point from its operating point against the new tt_aged table of the six-cell build of commit 2861b2a gave 180.27 ps at a 2 ps step (180.27 ps at 0.5 ps, 180.28 ps at 0.1 ps) against 179.08 ps in the table, 1.19 ps or 0.66%, 0.13 of the bound, so the arc stays in the library. The first round of that build found centres at 2.01 (isobufsrc_4 SLEEP to X) and 1.71 (clkinvkapwr_2 A to Y) times the bound.
   * - 6
     - ``tclsh bin/tardy netlists -cells nokit`` deleted every later output, Liberty included, before it stopped, and left ``build/netlists/tt_plain.partial``. A garbled ``-scenario`` or ``TARDY_JOBS=abc`` did the same from its own stage on.
     - High
     - Every stage checks its arguments, scenario, cell names, job count and inputs before it writes anything, removes its unfinished output when it stops, and deletes later outputs only once it has finished.
     - ``tests/rerun.test`` (rerun-args-1 to -3: nothing changes after an unknown cell, a hexadecimal exponent or a bad job count; rerun-partial-1: a stage that stops after it began leaves the build as it was and no unfinished folder).
   * - 7
     - ``tclsh bin/tardy characterise -cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2`` left tables for one cell, and ``stress -cells X -stressed X`` followed by ``shift`` failed with either shipped scenario.
     - High
     - A stage run on some cells keeps the other cells' files, deletes only the later files of the cells it changed with the later outputs that cover all cells, and the later stages work on every cell that has outputs. The shift stage ages every stressed cell and refuses one stressed with other stress keys.
     - ``tests/rerun.test`` (rerun-keep-1, rerun-clear-1, rerun-characterise-1: one cell characterised keeps the other five cells' tables; rerun-netlists-1 with ``signoff extract``; rerun-stress-1: a one-cell stress and the shift stage after it, in ngspice, age all six cells; rerun-shift-1 to -3).
   * - 8
     - A cache entry whose ``stress.data`` was cut short was reused without a word, and a cut-short log or raw file failed every rerun without saying that the entry should be removed.
     - High
     - The marker of each entry, written last, lists the SHA-256 of every file. A hit that differs is reported, removed and run again.
     - ``tests/pool.test`` (pool-marker-1, pool-entry-1 to -7: a file cut short, changed, removed or added, an old or garbled marker; pool-cache-1 to -3: a cut data file and a cut log are run again in ngspice with results equal to the first run's).
   * - 9
     - ``exponent 0x10`` in a scenario was read as 16. ``tclsh bin/tardy nosuchstage`` printed the usage without naming the word, and ``stress -cells nokit -stressed nokit`` said that a netlist was missing.
     - Medium
     - Scenario numbers are decimal only. The unknown stage, bench, option and cell are named.
     - ``tests/scenario.test`` (scenario-decimal-1 to -3), ``tests/rerun.test`` (rerun-args-4 to -6).
   * - 10
     - The derate file lay beside the aged library (``build/lib/tt_aged/derate.sdc``). Read with it, an inverter chain went from 0.324 ns to 0.656 ns, with no warning.
     - Medium
     - The file is ``build/lib/tt_extracted/derate_lpflow_tt_aged.sdc``, beside the fresh library it is read with, and its header says that it must not be read with the aged library and that constraints are not derated. The README says so too.
     - ``tests/publish.test`` (publish-derate-1 and -2), ``tests/derate.test`` (derate-run-1), and the ``derate`` and ``paths`` benches, which read it from there.

6. The latch in a timed path, its hold and its searches
=======================================================

Three findings about the latch were made while the next release was planned, each reproduced on the build of the first release. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``write_path_spice`` of OpenSTA 3.1.0 stops with a segmentation fault on a path through the D to Q arc of inputisolatch_1, because Q's function ``IQ`` does not name D and ``WriteSpice::gatePortValues`` dereferences a null BDD node. No option of the command avoided it, so the arc was timed by no path.
     - High
     - A seventh path design, p7, runs through the D to Q arc with SLEEP_B held at 1. Its arrivals are taken from the published library. The export is written by a second OpenSTA run on a copy of the library in which only each latch output's function is written as ``(E&D)|(!E&IQ)`` from the pins that ``cells/`` names. The copy is checked line by line against its source, the new function is checked against IQ on every state the latch can hold, and the bench fails unless the export drives every latch enable of the path at VDD. The count rows of the ``paths`` bench ask for 14 arrivals per library.
     - ``tests/paths.test`` (paths-copy-1 to -8, paths-latches-1 and -2, paths-enable-1 to -6, where paths-enable-6 shows the crash on the published library and the export from the copy), and the ``paths`` bench of the ``make`` run at commit 13d47c8, where p7 arrived within 1.594% (rise) and 1.196% (fall) of ngspice on the fresh library and within 1.534% and 1.298% on the aged one.
   * - 2
     - The written hold of the plain latch (falling D, both slews 0.5 ns) was 0.05 ps short of where a lone transient at 0.25 ps keeps the old value in the test run at commit dfcc1f9. Q dipped to 0.8998 V, 0.2 mV past half its swing. The search ran at 0.5 ps, which places the dip boundary about 0.01 ps from the finer step's.
     - Medium
     - A search runs at 0.25 ps once its estimate is within 0.2 ps, so both ends of the written bracket are simulated at the step of the lone check, and the final pair sits 0.02 ps below and 0.025 ps above the estimate.
     - ``tests/constraint.test`` (constraint-second-1 and -2, unchanged, both passing, and constraint-search-5: a rule whose fine boundary lies 0.01 ps above the coarse one ends on the fine one). The row ``tardy:test:constraint-second-2`` is gone from ``signoff/pending``.
   * - 3
     - In the CI run at commit dfcc1f9 the latch searches took 2,154 bisection runs of about 0.9 s for 126 searches, about half of the run, and the next release doubles the searches.
     - High
     - Each probe reports its resolution time and, for a hold, its dip margin. A search places its next probe where a fit of the logarithmic law of the resolution time, or the line through the margins, puts the boundary, and halves the bracket only where neither gives an estimate. Searches start from finished neighbours, a hold from the setup of its point, and a later corner with one probe from the same point of tt_extracted.
     - ``tests/constraint.test`` (constraint-search-1 to -15 on rules with a known boundary: fewer runs than halving the same bracket, a boundary just inside and just outside a start, a rule with no measure, the count limit, a bracket just wider than 0.05 ps; constraint-fit-1 and -2, constraint-start-1 to -3), and the characterise stage of the ``make`` run at commit 13d47c8: 915 runs (379, 322 and 214 at tt_extracted, tt_plain and tt_aged), against 718 for a third. With the 10% criteria of finding 5.4 the searches step on the measure of each criterion, with the resolution time kept only where a criterion lies at the capture edge, and guesses take the place of brackets at finished neighbours. The ``make`` run at commit a3c8f07 took 879 runs (336, 349 and 194), 36 of them reference runs. ``tests/build.test`` (constraint-budget-1) reads the runs of the build it tests, and the miss stands on ``signoff/pending`` with that count.

7. Fifth review
===============

The fifth review read the changes to the plan's step and stop time, path counts, grid groups, latch criteria and CI sample. Its findings are listed below. Finding 5.6, found outside the plan, is listed in section 9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 5.1
     - clkinvkapwr_2 at 0.01 ns and its lightest load runs at the 2 ps floor with an output transition under 100 ps, so a repeat test of fifty steps fires and the repeat is the same deck with the same result. Above the floor a repeat tested again can chain.
     - High
     - The first run takes a seventieth of the shorter of the ramp and the expected transition, the test at fifty steps fires only on an edge about 30% faster than expected, a run at 2 ps is never repeated, and a repeat stands without a further test.
     - ``tests/characterise.test`` (characterise-repeat-1: a floor run is not repeated; -2: just under and just over fifty steps; -4: two points of one deck in both orders; -5: a repeat is kept without a further test), ``tests/paths.test`` (paths-repeat-1 and -2 for the exports), and the ``make`` and CI runs at commit d05c1ef, where no point was repeated.
   * - 5.2
     - The CI estimate took the arcs at half of the measured simulation and left out the sg13g2 stress, so the release's samples did not fit in CI.
     - High
     - CI builds the fixed sample ``lpflow_ci`` and ``make`` the whole release. The estimate is recomputed from the measured cost per arc-corner unit.
     - The two-core times of ``.ci/run`` and ``make`` at commit d05c1ef in the README.
   * - 5.3
     - The latch grid could be refined over different corners in CI and in ``make``, so CI's tables would differ from the committed samples.
     - Medium
     - A grid is refined over the corners that both builds make for the cell. The samples of ``lpflow_ci`` are written by ``make samples`` from the tables of the ``make`` run, and ``lpflow_ci`` compares its build with them.
     - The ``[[rebuilt]]`` entries of ``signoff/lpflow_ci.toml``. At commit d05c1ef the three libraries of the CI build were byte for byte those written from the ``make`` build.
   * - 5.4
     - A setup written at the functional boundary left D to Q pushed out beyond the clean table that OpenSTA adds (14% at the fastest slews, 29% for a falling D with a 1.5 ns enable slew), a hold there let Q move by up to half its swing, and the kit states ``violation_delay_degrade_pct : 10`` on every constraint group of the latch.
     - Medium
     - Setup and pulse width are written where D to Q and SLEEP_B to Q are 10% slower than their reference runs, the degradation read from the kit's Liberty, and a hold where Q moves from its level by 10% of VDD. Each search steps on its continuous measure (datasheet section 7).
     - ``tests/constraint.test`` (constraint-criterion-1 to -6 on recorded probe outputs at 9.9% and 10.1%, for either level, and garbled outputs; constraint-search-1 to -15 and constraint-estimate-1 to -5 on a smooth measure with a known crossing; constraint-second-1 and -2, lone transients at the written setup and hold and 0.05 ps short), the ``signoff`` arcs check of each corner, and the ``make`` run at commit a3c8f07, whose setups moved from the functional boundary by up to 73 ps, its holds by 5 to 52 ps and its pulse widths by up to 77 ps. That run's path p7 through the latch arrived within 1.601% (rise) and 1.201% (fall) of ngspice on the fresh library and within 1.542% and 1.305% on the aged one. The pulse width's second simulation (constraint-second-3) missed by 0.025 to 0.03 ps with the lone check's closing edge at a fixed 3 ns, and passes by at most 0.004 ps with the edges placed from the ramps (section 12, row 11).
   * - 5.5
     - The paths bench failed unless it reported six paths per library, while a CI configuration times one design of its own cells.
     - Medium
     - Each configuration names its path designs in ``signoff/configurations.tcl``, and its ``[[spec]]`` rows hold its own counts (14 arrivals in ``lpflow``, 2 in ``lpflow_ci``).
     - ``tests/configuration.test`` (configuration-paths-1: each design uses only its configuration's cells; -paths-2: s1 runs through at least four stages and the latch's D pin; configuration-sample-1: a CI configuration names only its full configuration's cells and corners), and the ``paths`` bench of each configuration.

8. The CI budget
================

The budget of the first release was measured on commit f4c2411 and its CI build was found to fill the 60 minutes. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 16,107 characterisation transients of the CI build wrote 22.6 million time points, as many as a 2 ps grid over their stop times, because ngspice with ``method=gear`` takes every step at the maximum step. The stop times were about 1.4 times what the edges needed.
     - High
     - The step and stop time of each transient follow its edges (datasheet section 5).
     - The study of datasheet section 5: 0.766 of the time points, no table value moved by more than 1.60% of the bound, the same grids and kit medians. ``tests/characterise.test`` (characterise-step-1 and -2, characterise-stop-1 and -2, characterise-plan-1 and -2).
   * - 2
     - A flat 10 ps cap moved a fast transition by 1.44 times the bound, and a step tied to the input ramp alone missed slow-input transitions by up to 35%.
     - High
     - The step takes the shorter of the ramp and the expected output transition, from the kit's table of the arc.
     - ``tests/characterise.test`` (characterise-expected-1: a kit table at a grid point, and between points against the bilinear interpolation worked out in the test; -2 to -4: a garbled table fails, a missing one fails where nothing was simulated and takes the nearest simulated point where something was).
   * - 3
     - A transient cut to its expected edges could end before its output settles.
     - Medium
     - The settle check stays: an output more than 1% of VDD from its rail at the stop runs again at four times the time.
     - ``tests/characterise.test`` (characterise-repeat-3 and -6).
   * - 4
     - The derate and paths benches ran every transient at a fixed 0.5 ps and took more than half of ``signoff run``.
     - Medium
     - Both benches follow the step rule, each direct run still a deck of its own.
     - The ``make`` runs of the study: no derate factor moved by more than 0.0001 and no path error by more than 0.008 points, while the benches' simulation fell from 143 s to 23 s (derate) and from 263 s to 80 s (paths).
   * - 5
     - The first release alone filled CI, and the release adds three lpflow corners and a second library.
     - High
     - CI builds and signs off ``lpflow_ci`` (inputiso0p_1, clkinvkapwr_2 and inputisolatch_1 at the three tt corners) after the stress and shifts of all six cells. ABC's Liberty mapper refuses the sample's two combinational functions, so the mapping bench maps from a genlib file written from each library's own cells.
     - The ``.ci/run`` time at commit d05c1ef in the README, ``tests/mapping.test`` (mapping-map-3, mapping-genlib-1 and -2, mapping-tolerated-1) and ``tests/publish.test`` (publish-samples-1 to -3, publish-rows-3, publish-miss-3).


9. Reruns tried as a new user
=============================

The landed head f4c2411 was tried as a new user would try it, on copies of a one-cell build of clkinvkapwr_2. Plan sections 1 (reruns) and 8 (cache) say what must hold. The cases that lost a finished build or gave a wrong result without a word are listed below, each with its test on a scratch build under ``TARDY_BUILD``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stress rerun with byte-identical outputs reported every cell as changed and deleted the tables, the aged netlist, the shifts, the derate file and the libraries, so every ``tardy run`` cleared the finished tables before it characterised.
     - High
     - Every stage reports a cell as changed only when one of its own files for that cell differs from the last finished build. A stage whose outputs all came out as before keeps its last folder with its file times and clears nothing. The rename into place goes through ``FOLDER.old``, which the next stage run puts back if a stop fell between the two renames.
     - ``tests/rerun.test`` (rerun-equal-1: the stress rerun keeps every later file byte for byte; rerun-equal-2 and -3: a changed stress clears only that cell's later files, in both orders of two cells; rerun-equal-4 and -5).
   * - 2
     - ``run -to publish -cells C -stressed C`` without ``-scenario`` ran netlists and stress and cleared the later files before shift found that the calibration cell inputiso0p_1 was not stressed.
     - High
     - ``tardy run`` makes every check of its arguments, scenario and environment that its stages will make before its first stage writes, the calibration cells and the stress keys of every cell it does not stress again among them.
     - ``tests/rerun.test`` (rerun-calibration-1 and -2).
   * - 3
     - A ``tardy:arc:`` row under which nothing missed made publish write a library without a good arc, and the run then ended with a message about misses that no row names.
     - High
     - Publish checks the rows before it writes and stops, naming the row and saying that nothing missed under it.
     - ``tests/publish.test`` (publish-miss-2 to -4, publish-left-out-1).
   * - 4
     - ``signoff extract`` wrote ``build/extracted/`` and ``build/signoff/`` under the project's root whatever ``TARDY_BUILD`` said, so a scratch run and the test rerun-netlists-1 wrote into the real build.
     - Medium
     - The netlists stage passes ``--to`` and ``--out`` under the build folder. The signoff stage refuses a moved build, because ``signoff run`` judges ``build/`` under the root and runs its faults on copies of the project that inherit the environment.
     - ``tests/rerun.test`` (rerun-build-1 and -2, rerun-netlists-1).
   * - 5
     - ``.option methd=gear`` in ``decks/arc.sp`` ran silently with the default method and moved every table by up to 1.06%. A bad value (``method=gaer``) printed a line that the log check did not catch.
     - High
     - Every option word of every deck is checked against the words the project uses and the form of each value when the deck is written, and the log check fails a run on ngspice's lines for a setting it did not take.
     - ``tests/deck.test`` (deck-options-1 to -8, deck-fill-2) and ``tests/pool.test`` (pool-log-4 to -6, pool-run-3, -6 and -7).
   * - 6
     - ``shift_mv 1e400`` wrote ``inf`` into an aged netlist, ``shift_mv 5000`` was taken on a 1.8 V kit, a misspelt pin under ``toggles`` took the default count, and a zero duty stopped shift without naming a pin. ``TARDY_JOBS=010`` ran 8 workers.
     - Medium
     - Scenario numbers must be finite, ``shift_mv`` must lie below the kit's VDD, every pin under ``toggles`` must be an input pin of a stressed cell, and a zero worst duty names the device and the pin that stresses it most with its count. ``TARDY_JOBS`` is read in decimal only.
     - ``tests/scenario.test`` (scenario-finite-1, scenario-shift-3, scenario-pins-1), ``tests/shift.test`` (shift-calibrate-4 and -8), ``tests/rerun.test`` (rerun-scenario-1, rerun-env-1) and ``tests/pool.test`` (pool-workers-2 and -3).
   * - 7
     - A signal to the tclsh process alone left its ngspice runs going for 9 to 14 s and left work folders that no later run removed. An unset HOME first showed as ``magic exited with -11``. A failing deck was reported by its exit status, a folder given as the scenario was not named, and a control character in a row of ``signoff/pending`` passed ``tardy pending`` while ``signoff`` read another key.
     - Medium
     - Each ngspice is started through ``setpriv --pdeathsig KILL``, and a run removes the work folders of processes that no longer exist. HOME and the kit files are checked first. A failing deck is reported with ngspice's first error line. A folder given as a file is named. A row with a control character fails.
     - ``tests/pool.test`` (pool-signal-1 to -3, pool-orphan-1, pool-setpriv-1, pool-run-4 and -5), ``tests/rerun.test`` (rerun-env-2 and -3) and ``tests/publish.test`` (publish-rows-4).


10. Bias-temperature shift
==========================

The cases below were found while the PMOS duties, their reference and the tt_aged_bti netlists were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ``delvto`` form of the Id-Vg bench added the shift to ``delvto`` for every device. BSIM4 adds ``delvto`` to the signed threshold, so a PMOS took it the wrong way, and even with the sign turned a PMOS of ``pfet_01v8_hvt`` moved its \|Vth\| by 0.83 to 0.86 of the shift against 0.98 to 0.99 for an NMOS (``build/shift/idvg.tsv`` of the ``.ci/run`` of commit bc7d35e).
     - Low
     - The PMOS takes ``delvto`` with the opposite sign. The figure ``idvg_delvto_difference_mv`` stays a printed second form with no row, and the rows hold the gate-source netlists, whose PMOS measured their shift within 0.0001 mV in the same run.
     - ``tests/idvg.test`` (idvg-deck-1) and the ``idvg`` bench of ``signoff run`` in CI.
   * - 2
     - A PMOS offset placed as the NMOS one is (the source lowering the gate) makes \|Vth\| fall by the shift.
     - High
     - The gate source of a PMOS raises the device gate above its net, and the Id-Vg bench holds every PMOS of tt_aged_bti to its assigned shift within 1 mV.
     - ``tests/idvg.test`` (idvg-sign-1: the wrong orientation measures 60.0 mV from a 30 mV shift and fails), ``tests/netlist.test`` (netlist-age-3) and the planted fault ``bti_nmos``.
   * - 3
     - A new signal probability stresses the cell again, and the later stages of that cell start afresh at every corner, although only its tt_aged_bti netlist depends on the probability.
     - Low
     - Not mended. The stages clear later files by cell, not by corner, so the rerun costs a characterisation of the cell. The datasheet (section 13) says so.
     - Found by reading the stage table. No test holds it.


11. The tt_aged_bti library
===========================

The cases below were found while tt_aged_bti was characterised in configurations of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stages keep their outputs per build. A run of ``lpflow_ss_bti`` after one of ``lpflow`` would have replaced the characterised cells' tables at every corner and cleared the libraries, the derate file and the path results of ``lpflow``, so the two could not be signed off from one build.
     - High
     - A run takes several configurations and builds them in one build. A cell is characterised at the corners of every configuration that names it, and the signoff stage signs off each configuration in turn. ``make`` builds ``lpflow`` with ``lpflow_ss_bti``, and ``make check`` the two CI samples.
     - ``tests/configuration.test`` (configuration-corner-4) and the ``make`` and ``.ci/run`` runs of this issue, which sign off both configurations of each.
   * - 2
     - The mapping bench mapped the small design onto every library of the build. In CI the tt_aged_bti library holds clkinvkapwr_2 alone, onto which no mapping of that design exists.
     - Medium
     - The bench maps onto the libraries of its configuration's corners.
     - The ``mapping`` bench of ``lpflow_ci`` in ``.ci/run``.
   * - 3
     - A second paths bench in one build wrote over the first one's ``build/paths/paths.tsv``, so the report could quote the wrong aged corner.
     - Medium
     - Each configuration's paths bench writes under ``build/paths/CONFIGURATION/``, and the report lists both with their corners.
     - ``tests/report.test`` (report-run-1 and -2).
   * - 4
     - The issue asked for a CI sample of clkinvkapwr_2 and inputiso0p_1 and for ``make check`` to build the whole first release. The locked ``lpflow_ss_bti_ci.limits.toml`` names clkinvkapwr_2 alone, and plan section 13.6 has CI build the fixed samples only.
     - Low
     - The plan and the lock are followed. ``lpflow_ss_bti_ci`` holds clkinvkapwr_2, and its path s2 is four stages of that cell.
     - ``tests/configuration.test`` (configuration-limits-1, configuration-sample-1 and configuration-paths-3).


12. A new user's first runs
=============================

The head 383806d was tried again as a new user would try it, on fresh clones held to two cores. The findings are listed below, each with a test that fails on that head and passes after the fix, on a scratch build under ``TARDY_BUILD`` where it needs one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The README's one-cell command stopped after three stages with a missing tt_aged_bti netlist, because the default configurations include ``lpflow_ss_bti`` and its scenario gives no ``bti_shift_mv``. ``-configuration lpflow_ss_bti_ci`` alone stopped only at characterise, after three stages had written.
     - High
     - ``tardy run`` checks every corner of every characterised cell before it writes: a corner whose netlist variant needs a scenario key that the scenario lacks, and a corner that takes the grid of a group that the run does not refine for the cell, stop it with the cell, corner, configuration and key or group named. The README's command names ``-configuration lpflow`` and gives its time.
     - ``tests/firstrun.test`` (firstrun-corners-1 and -2; firstrun-build-1 runs the README's command as written).
   * - 2
     - A scenario without ``bti_shift_mv`` made the shift stage delete the tt_aged_bti netlists and then report that every output came out as before, so the tt_aged_bti tables, library and derate file stayed, and ``tardy derate`` recomputed a derate file from them.
     - High
     - A cell whose tt_aged_bti netlist is removed counts as changed, so its later files at every corner are cleared, and the derate stage fails on an aged corner with no tables.
     - ``tests/shift.test`` (shift-bti-5) and ``tests/firstrun.test`` (firstrun-build-5).
   * - 3
     - The trajectory plots carried the date and the scenario's file name, so a rerun on a later day, or from an equal scenario under another name, changed four plots and cleared and rewrote 32 later files.
     - Medium
     - No stage output holds a date or the scenario's file name: the plot caption, the aged netlist headers, ``calibration.txt`` and the report name neither.
     - ``tests/firstrun.test`` (firstrun-build-3, a rerun with the clock a day ahead and a renamed scenario keeps every file and its time).
   * - 4
     - A run of ``lpflow`` alone on a build of both configurations emptied ``tables/tt_aged_bti/`` and deleted the tt_aged_bti library and derate file.
     - High
     - The characterise stage keeps the tables, probes and searches of the corners that only configurations outside the run name, and says so. The derate and publish stages write those corners again from the kept tables. A kept table off the grid that the run wrote for its group stops the stage before its output replaces the last one.
     - ``tests/firstrun.test`` (firstrun-build-4, firstrun-corners-3 and -4).
   * - 5
     - ``bti_exponent 50`` and ``1e300`` loaded, and the shift stage stopped with a domain error that named no key, after the stress stage had cleared the later outputs.
     - Medium
     - Each exponent is checked with ``years`` for what the model computes: the power of the stress time and A or A_p must be finite and above zero at a duty of 1 when the scenario loads, and at the worst duty found on the standing stress before a run writes and in the shift stage. A pin given twice under ``probabilities`` or ``toggles`` is refused.
     - ``tests/firstrun.test`` (firstrun-scenario-1 to -5: 36.2 loads and 36.3 is refused for 10 years).
   * - 6
     - A kit copy with negative ``fall_transition`` values made three decks fail with ngspice's ``TSTEP is invalid``, naming the deck, and ``cell_fall`` values near 999 ns ran decks of 3 us at a 2 ps step with nothing printed for 150 s.
     - Medium
     - A kit transition must be a finite number above zero and a delay a finite number when read, and a transient estimated at more than 60,000 time points stops before it runs. Both name the kit table and point, and ``tardy run`` reads every table of each characterised cell before it writes.
     - ``tests/kit.test`` (kit-transition-1 to -6, kit-delay-1 to -4, kit-points-1 to -5, kit-check-1 to -4, kit-stage-1, kit-run-1).
   * - 7
     - ``tardy pending`` and publish accepted ``tardy:arc:nokit/tt_aged/A/Y``, the misspelt kind ``tardy:arcs:``, ``tardy:arc:CELL/tt_aged/A`` and ``lpflow:liberty:nokit/tt_aged/present``.
     - Medium
     - Every project row is checked against the fields of its kind (arc, test, ss, sg13g2), and a configuration's cell row against that configuration's cells and corners. The refusal names the line, the row and the fault.
     - ``tests/pending.test`` (pending-kind-1 to -3, pending-fields-1 to -5, pending-arc-1 to -10, pending-test-1 to -3, pending-part-1 and -2, pending-liberty-1 to -5, pending-command-1 and -2).
   * - 8
     - SIGTERM during the netlists stage left ``signoff extract`` and Magic writing into the build, and left ``.partial`` folders behind.
     - Medium
     - ``signoff extract`` and ``signoff run`` start in a session of their own through ``setpriv --pdeathsig TERM``, whose shell kills every process of the session when the tclsh ends, because signoff starts Magic in a process group of its own. The next stage removes unfinished folders and says so.
     - ``tests/firstrun.test`` (firstrun-signal-1).
   * - 9
     - A probability given twice kept the last value, a second ``-to`` or ``-scenario`` replaced the first, ``-configuration "lpflow {"`` was reported as no configuration, and ``TARDY_JOBS=99999999999999999999`` was taken.
     - Low
     - An option given twice is refused, a list option must be a well-formed list, a pin may be given once, and ``TARDY_JOBS`` may not exceed 64.
     - ``tests/firstrun.test`` (firstrun-options-1 and -2, firstrun-jobs-1, firstrun-scenario-3).
   * - 10
     - The characterise stage printed nothing for 24 minutes while the latch searches of three corners ran.
     - Medium
     - The searches print the searches done and the runs so far every 10 rounds, and each corner's line as its last search ends.
     - ``tests/constraint.test`` (constraint-progress-1).
   * - 11
     - The lone check fixed the closing edge at 3 ns, so at a 1.5 ns D slew the data ramp of a setup's reference run started before time zero and the check failed.
     - Medium
     - The first ramp starts 1 ns after time zero and every later edge is placed from the ramps and the value, the reference run's included for a setup.
     - ``tests/constraint.test`` (constraint-lone-1 over the tt and ss tables with 5 ns, constraint-second-4 at the largest tt slews, constraint-lone-2 and -3).
   * - 12
     - The datasheet gave the written constraints against the kit's, but not how the latch behaves at the kit's own values, so a reader could not tell which side is conservative.
     - Low
     - ``bin/latch_study`` measures all 36 of the kit's setups and holds by the lone check beside the written values, with the setup plus hold window of each stored level, in datasheet section 7 and ``reports/latch_kit_values.md``.
     - ``tests/constraint.test`` (constraint-study-1 and -2) and the study's run, whose figures agree with those of the finding.
   * - 13
     - In the ``make`` at 383806d the rising p6 export on tt_aged_bti wrote 63,704 time points in 16 minutes, against 3,672 at tt_aged with the same ``tran`` line, and with every ``Vbt_`` source at 0 V it cost as much.
     - Medium
     - The cause lies in the deck. Beside OpenSTA's 0.1 mOhm stage joins ngspice could not settle the branch currents of the voltage sources (the input, the supplies and the gate offsets) to its 1 pA abstol and cut its step. Each join is written as a zero-volt source, and an export without a join fails. No bound, step or tolerance was changed, and no path error moved by more than 0.02 points (datasheet section 9).
     - ``tests/netlist.test`` (netlist-export-1), ``tests/paths.test`` (paths-join-1 and -2), and the ``paths`` benches of both configurations in ``make``.
   * - 14
     - The header states ``in_place_swap_mode : "match_footprint"`` but no cell carried a ``cell_footprint``, and the latch's ``min_pulse_width`` lacked the kit's ``related_output_pin : "Q"``.
     - Medium
     - Each cell's footprint is read from its group in the kit Liberty of its corner and must be one name, and the pulse-width group names the output its criterion measures.
     - ``tests/publish.test`` (publish-footprint-1 to -3) and the ``liberty`` and ``rebuilt`` checks of ``signoff`` on the refreshed samples.

13. Constraint tables between grid values
=========================================

The finding below was made by searching the latch's constraints between the grid values of the published tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The tt_extracted setup of rising D at 0.01 and 0.255 ns read 31.28 ps, the boundary 41.68 ps.
     - High
     - Searched probes past the bound add grid values, and a table still missing is left out and listed.
     - constraint-between-1, constraint-refine-1 and the ``make`` run's probes.
