=====================
tardy-path datasheet
=====================

1. Design
=========

tardy-path takes sky130_fd_sc_hd lpflow cells from transistor netlists to fresh and aged Liberty. The NMOS of each cell are stressed by one stated cycle per input pin, their substrate current is integrated with the model of "Hot-Carrier Generation in Submicrometer VLSI Environment" (section II), and each NMOS gets a threshold shift that grows with its hot-carrier duty ratio. The cell is then characterised from the kit netlist, from the netlist extracted from layout, from the extracted netlist with the NMOS shifts applied, and from the extracted netlist with the NMOS and the PMOS bias-temperature shifts applied (section 4).

Each netlist variant is published as its own Liberty corner. All four are at process tt, 1.80 V and 25 C. The corners are data in ``signoff/configurations.tcl``, each with its process section, supply, temperature, netlist variant, the kit Liberty that gives its header and index values, and the corner that is fresh against it. A corner naming a netlist variant that no stage writes, or a fresh corner that the table does not hold or that is aged itself, stops the run with the corner named.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Judged against the kit's tables
   * - tt_plain
     - kit SPICE subcircuit
     - median error at most 25%
   * - tt_extracted
     - ``signoff extract`` (Magic, capacitance only)
     - median error at most 10%
   * - tt_aged
     - tt_extracted with one gate offset source per stressed NMOS
     - not compared, because the shifts are a stated scenario
   * - tt_aged_bti
     - tt_aged with one gate offset source per stressed PMOS as well
     - not compared, because the shifts are a stated scenario

2. Substrate-current model
==========================

The model is implemented as printed, with the constants below. Leff is the drawn length in metres, Vth is the ``vth`` of an ngspice operating point of the lone device at Vgs = VDD, Vds = 50 mV and Vbs = 0, and Ids is the channel current ``@m...[id]``. The drain is the higher channel terminal at each time point, and Isub is zero where Vds does not exceed Vdsat.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
   * - Isub
     - Ids * a * (Vds - Vdsat)^b
   * - a
     - 2.24e-5 - 0.10e-5 * Vds
   * - b
     - 6.4
   * - Vdsat
     - Vgsth * Leff * Esat / (Vgsth + Leff * Esat)
   * - Vgsth
     - Vgs - Vth - 0.13 * Vbs - 0.25 * Vgs
   * - Esat
     - 1.10e7 + 0.25e7 * Vgs (V/m)

Isub,peak of a geometry is the largest Isub of a DC sweep of Vgs from 0 to VDD in 1 mV steps at Vds = VDD. The normalised charge of a transition is its Isub integral over the half cycle divided by ts * Isub,peak, where ts is the full duration of the input ramp. The duty ratio of a device is the sum of its charges, each weighted by the toggles per cycle of its pin, divided by t_cycle * Isub,peak.

Note that the printed Vdsat has a pole where Vgsth + Leff * Esat reaches zero. An NMOS whose gate is near 0 V while its lower channel terminal is above about 0.9 V reaches it, which happens to a pass device of the latch while the latch is written. Isub is therefore evaluated over the two counted half cycles only, and a run that meets the pole inside them stops with the device named.

3. Stress stimulus
==================

Each input pin of a cell is stressed by one cycle of the scenario's stated cycle. The pin rises at the start of the first half cycle and falls at the start of the second, while the other inputs hold the first state that lets the pin switch the output. The output carries the scenario's load.

The latch never starts from an undefined stored value. It is first written through its open enable to the value that ``cells/lpflow.tcl`` names (``stored``), and only the cycle after that is counted. D is stressed with SLEEP_B held high. For SLEEP_B the latch is written, closed, D is moved to the other level, and the counted cycle opens and closes the latch.

Four benches check the stress and the shifts, and ``signoff`` holds each to its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Check
     - Bound
   * - ``charge``
     - A deck template carries the printed equations in a behavioural source, with the constants as its own ``.param`` lines. It replays the recorded voltages and channel currents from the data file that ngspice wrote, takes its own Vth by an operating point and its own Isub,peak by a DC sweep, and integrates with ``meas tran ... integ``.
     - 2% or 1e-6 normalised units, whichever is larger, on every transition of every NMOS
   * - ``convergence``
     - Every stress transient is repeated with a maximum step of 0.125 ps in place of 0.5 ps.
     - every normalised charge above 1e-4 moves by less than 1%
   * - ``idvg``
     - Every device of every tt_aged and tt_aged_bti netlist, as written, is swept at \|Vds\| = 50 mV beside the same device of the extracted netlist, and \|Vth\| is taken by linear extrapolation at maximum transconductance. The same sweep with ``delvto`` altered on the fresh device is a second form, printed but not bounded (section 4).
     - at tt_aged, each NMOS within 1 mV of its assigned shift and each PMOS within 1 mV of zero; at tt_aged_bti, every device within 1 mV of its assigned shift
   * - ``duty``
     - A deck template drives the cell through every state of non-zero weight, each held for its probability times 1 us after 5 ns of settling, and integrates a behavioural source that is 1 while Vsg exceeds \|Vth\| (``.measure tran ... integ``). The template takes its own \|Vth\| of each geometry from an operating point and writes its constants and the stress rule itself.
     - every PMOS duty within 0.01 of its operating-point duty

4. Shift model
==============

The shift of NMOS i is dVth = A * (D_i * t)^n. A is calibrated once per scenario, so that the worst NMOS of the scenario's calibration cells reaches the stated shift. The exponent n defaults to 0.5, the time exponent of two-edged devices in "Hot carrier effects of SOI NMOS" (sections 1 and 2). PMOS are left fresh at tt_aged.

Each shift is placed as a DC source in series with the gate of its device in the aged netlist, because the kit's transistor subcircuit does not let an instance line set ``delvto``. Every scenario is user input with no silicon behind it.

A PMOS is under bias-temperature stress while Vsg exceeds its \|Vth\|. That is a static state, so its duty D_j comes from DC operating points. The states of a cell are every combination of its input levels, inputs are independent, and each pin is high with the probability that the scenario's ``probabilities`` gives it (default 0.5, SLEEP 0 and SLEEP_B 1, the levels at which isolation is inactive). A state weighs the product of the probabilities of its levels. While the latch enable is closed both stored values are states, each weighted by the probability of D, and while it is open the stored value equals D and the state is counted once. D_j is the sum of the weights of the states in which Vsg_j > \|Vth_j\|, where the source is the higher channel terminal and \|Vth_j\| is the ``vth`` of an operating point of the lone PMOS at Vsg = VDD, \|Vds\| = 50 mV and Vbs = 0, keyed by model, width and length. One deck per cell runs every state as an ``op`` in a control loop, with the two stored values of the latch held by two instances whose storage nets are set by ``.nodeset``. A state whose storage nets sit more than 2% of VDD from the levels of its stored value after the ``op`` stops the stage with the state named. Edges are neglected, because a 0.1 ns edge in a 10 ns cycle moves a duty by about 1%.

The PMOS shift is dVth_j = A_p * (D_j * t)^m. A_p is calibrated so that the worst PMOS of the calibration cells reaches the scenario's ``bti_shift_mv``, and m is ``bti_exponent``, by default 1/6, the diffusion-limited exponent of the reaction-diffusion model of bias-temperature instability. Stress time is counted as D * t with no recovery credited, which overstates the shift of a PMOS stressed part of the time. The tt_aged_bti netlists carry the NMOS offsets of tt_aged and a gate source on every PMOS of non-zero duty, placed so that the device gate sits dVth above its net and Vsg falls by exactly dVth. A scenario without ``bti_shift_mv`` writes no tt_aged_bti netlists and the shift stage says so. ``bti_shift_mv`` is user input with no silicon behind it.

The shipped scenario ``scenarios/eol_10y.tcl`` states 30 mV. In the ``.ci/run`` of commit bc7d35e, A_p came out at 1.1498e-3 V/s^(1/6), with the worst PMOS the SLEEP device X5 of inputiso0p_1 at duty 1. Every PMOS duty of the six cells is 0, 0.5 or 1 with the default probabilities. The ``duty`` bench matched all 37 to the printed digits of its integrals (worst difference 0), and the ``idvg`` bench measured every tt_aged_bti PMOS within 0.0001 mV of its shift. The ``delvto`` form moved the \|Vth\| of a PMOS by 0.83 to 0.86 of its shift, against 0.98 to 0.99 for an NMOS above 1 mV, so it is printed as a second form and is not bounded.

The largest aged minus fresh change of a delay table of each cell, over its grid, is listed below for both aged corners. It is taken from the report of the ``make`` run of this build (commit c194f8c from an empty ``build/``, with the report written at commit 8ca4644). The PMOS shift slows the edges that a PMOS drives, inside a cell as well as at its output, so the largest change grows at tt_aged_bti for every cell but clkinvkapwr_2, whose largest change is the falling output that its NMOS drive. The derate lines of both corners are listed in section 5 of the report.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_aged, largest (ps)
     - Table
     - tt_aged_bti, largest (ps)
     - Table
   * - inputiso0p_1
     - 29.41
     - A to X cell_fall
     - 84.38
     - SLEEP to X cell_rise
   * - inputiso1p_1
     - 48.75
     - A to X cell_rise
     - 94.54
     - A to X cell_rise
   * - isobufsrc_4
     - 52.37
     - A to X cell_rise
     - 98.78
     - A to X cell_rise
   * - clkbufkapwr_8
     - 56.29
     - A to X cell_rise
     - 89.67
     - A to X cell_rise
   * - clkinvkapwr_2
     - 85.64
     - A to Y cell_fall
     - 85.53
     - A to Y cell_fall
   * - inputisolatch_1
     - 37.70
     - D to Q cell_fall
     - 78.98
     - D to Q cell_fall

5. Characterisation
===================

Every deck loads the kit models from the ``tt`` section of ``libs.tech/combined/sky130.lib.spice``. The section is read from that file when the deck is written, and its ``.param`` lines and its ``.include`` lines, with absolute paths, are placed in the deck. A ``.lib`` line is not used because ngspice 45 then reads every section of the file, which took 4.4 s for a one-point deck against 0.4 s for the section alone. Both forms gave the same measurements to the last printed digit (test deck-models-same-1). The simulation cache key covers every file that these lines reach.

Each arc starts from the kit's own index values of its cell, and its grid is shared by the three corners. The input is a straight ramp from rail to rail whose 20 to 80% time is the table slew, so its full duration is slew/0.6, and the Liberty driver waveform is written from the same ramp. Each grid point is two transients, one in which the input rises from the operating point at its low level and one in which it falls from the operating point at its high level. An opening edge of the latch enable is one transient that raises and then lowers Q.

ngspice 45 with ``method=gear`` takes every step of these decks at the maximum step, so the maximum step and the stop time of each transient are set from the edges expected at its point. The expected delay and transition of each output edge are the kit's tables of the arc in the corner's kit Liberty, interpolated at the point, or the nearest simulated point of the same table where the kit has none. The rules are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
   * - Maximum step
     - a seventieth of the shorter of the input ramp and the expected output transition, at least 2 ps, rounded down to a whole fraction of the 0.1 ns before the input edge (an opening edge of the latch enable takes the smaller step of its two edges)
   * - Repeat
     - a run above 2 ps whose measured transition is shorter than fifty of its steps runs once more at a seventieth of the shorter of the ramp and the measured transition, and that run stands
   * - Stop time
     - 0.1 ns, the ramp and three times the sum of the expected delay (negative taken as zero) and transition, as a whole even number of steps
   * - Settle check
     - an output more than 1% of VDD from its rail at the stop runs once more with four times the time after the first edge, and the run stops if it still has not settled
   * - Kit values
     - every slew index and transition of a kit table must be a finite number above zero, and every delay a finite number
   * - Time points
     - a point whose transient would run more than 60,000 time points (stop time over maximum step) stops before it runs, naming the kit tables, their values and the point

A run at 2 ps is the reference the rule was measured against and is never repeated. The step is rounded to a whole fraction of the first edge time because ngspice 45 stopped with "Timestep too small" when a source edge fell half a step off the step grid. Every stage prints its repeats. The latch constraint searches keep their fixed steps (section 7).

The kit values are checked when a table is read, and the characterise stage checks every table of its cells, the time points of each transient at the kit's grid points and the latch's constraint slews before it simulates anything. Without the check, negative ``fall_transition`` values of clkinvkapwr_2 in a kit copy gave stop times below zero, which ngspice refuses as ``TSTEP is invalid`` with the deck named and not the table. ``cell_fall`` values near 999 ns gave transients of 3 us at a 2 ps step, about 1.5 million time points each (test kit-check-3), which run for minutes with nothing printed. The limit of 60,000 time points is about twice the largest count that the rule gives from the kit's tables. At the grid points of the tt tables the largest is 9,650 and at those of the ss_100C_1v60 tables 28,558, both for the opening edge of the latch enable (test kit-points-5). No transient of the characterise stage or of the ``derate`` bench in the ``make`` build of commit 383806d exceeded 9,650 time points. The limit holds the first run of a point. A repeat takes its step from the measured transition or four times the stop time, and the constraint searches and path exports set their times from other values, so none of them is held to it.

The rule was measured against a build at a fixed 2 ps step. Both builds were made from empty build folders at commit d05c1ef (the rule) and at f4c2411, the commit before it (2 ps), and every table value of the six cells at the 3,972 grid points of each corner was compared as a share of the bound of the arcs check (5% or 2 ps). The grids came out the same, and the figures are listed below. No point moved by more than 2% of the bound, no point was repeated, and the kit medians of ``signoff`` were the same to four digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_plain
     - tt_extracted
     - tt_aged
   * - Largest change of a delay, share of the bound
     - 1.30% (inputiso0p_1 SLEEP to X ``cell_fall``, 0.651 ns, 169 fF)
     - 1.17% (inputisolatch_1 SLEEP_B to Q ``cell_fall``, 0.651 ns, 162 fF)
     - 1.05% (inputisolatch_1 SLEEP_B to Q ``cell_fall``, 0.651 ns, 162 fF)
   * - Largest change of a transition, share of the bound
     - 1.03% (clkbufkapwr_8 A to X ``rise_transition``, 0.122 ns, 1.13 fF)
     - 1.60% (clkbufkapwr_8 A to X ``rise_transition``, 0.122 ns, 1.13 fF)
     - 0.78% (isobufsrc_4 SLEEP to X ``fall_transition``, 0.053 ns, 7.64 fF)
   * - Largest change of a pin capacitance
     - 0.25%
     - 0.56%
     - 0.56%

Over the grid decks of the characterise stage the rule wrote 17.3 million time points against 22.6 million, 0.766 of them, and their simulation time fell from 786 s to 586 s (each build beside other builds on other cores). Points whose input ramp is short (0.01 ns, a 16.7 ps ramp) stay at 2 ps whatever their load, which is why the share is larger than the 0.651 measured on the first-round grid decks of the combinational arcs alone.

Each edge starts from an operating point because an internal stack node can take far longer than a transient to settle. In single-point decks at a 0.5 ps step on the tt_aged netlist of the first release's build (commit 2201cbf), with both edges in one transient, SLEEP to X of isobufsrc_4 (0.378 ns, 1.6 fF) rose in 172.2 ps when it began 0.55 ns after the end of the rising ramp, in 175.7 ps with ten times the half period, and 180.3 ps from its operating point, which a review of the first release had measured as 180.27 ps. The table had been built from the same biased edge, so its own probes agreed with it (test characterise-history-1).

The measurement thresholds are read from the kit's tt Liberty header and written unchanged. Each cell carries the ``cell_footprint`` of its group in the kit Liberty of its corner, because the header states ``in_place_swap_mode : "match_footprint"`` and a resizer swaps only cells of one footprint. The footprint is a name, not a measured value. A cell whose group in that file has no footprint, or one that is not a single name, stops the run before it writes, with the cell and file named (tests publish-footprint-1 to publish-footprint-3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured from
     - Measured to
   * - Delay
     - 50% of the input
     - 50% of the output
   * - Transition
     - 20% of the output
     - 80% of the output
   * - Pin capacitance
     - charge delivered by the input source over each half period
     - divided by VDD, at the middle slew and the smallest load

6. Grid refinement
==================

Each arc starts from the kit's index values of its cell, and one grid serves its three corners and every side state. The grid is refined in rounds. The first round simulates, on all three corners, the midpoint of every side and the centre of every grid cell, 84 sides and 36 centres on a 7 by 7 grid. Each probe is compared with the bilinear interpolation of all four tables of the arc (delay and transition of both output edges), and the error is taken as a share of the bound of the arcs check, 5% of the simulated value or 2 ps, whichever is larger.

A probe above half the bound on any corner adds its value to each axis along which it lies between grid values, so a side midpoint adds to one axis and a centre to both. At most two values are added per axis in a round, the two worst. A value that any corner needs is simulated on all three, so fresh and aged tables always share their index values. Midpoints are rounded to six significant digits before they are simulated, so the Liberty index holds the simulated value exactly.

Each later round simulates the new grid points and the probes of the new grid cells that lie inside a cell that held a probe above half the bound. A new cell inside a cell whose every probe was within half the bound is left unprobed, because halving an interval of a smooth table lowers its error. The later rounds of the six-cell build of commit 2861b2a held 1,317 probe points, each simulated on three corners, where a characterisation of the same cells made while this rule was built, which probed every new cell, held 2,754. The probes of older cells keep their errors, because the corners of their cells have not moved, and they take part in the next pick. The rounds stop when no probe is above half the bound, or after the third round that added values. The new cells that the third round made are then probed once more and nothing is added, so no cell made beside a probe above half the bound goes unprobed. A cell centre matters because the error of a cell whose slew and load curvatures interact can be largest at its centre. In the characterise stage of the six-cell build of commit 2861b2a, the first round found centres of isobufsrc_4 SLEEP to X and clkinvkapwr_2 A to Y at 2.01 and 1.71 times the bound.

The rounds of every arc are printed and written to ``build/tables/rounds.tsv`` (new probes, probes above half the bound, worst error and the values added), and the worst probe left in every table to ``build/tables/refinement.tsv``. A table whose worst probe is still past the full bound is a miss. Its arc is written to ``build/tables/misses.tsv`` with the error, left out of that corner's Liberty and of the derate ratios, and it must stand on ``signoff/pending`` as ``tardy:arc:CELL/CORNER/PIN/OUTPUT``. A miss that no row names, and a row under which no miss was found, fail the run at its end, after every stage has reported.

tt_aged_bti takes the grid of its group (tt_plain, tt_extracted and tt_aged, the corners that both ``make`` and CI build for a cell) and adds no value to it, so a CI sample and the whole release write the same grid. Once the rounds are over, it simulates every grid point and every probe that the refined corners simulated, and its tables are judged against its own probes as the other corners' are. A table past the full bound there is a miss of tt_aged_bti alone. A run that characterises a cell at tt_aged_bti without refining its group stops before it writes.

Delay and slew between grid points are judged by the arcs check of ``signoff`` on every corner, each aged corner against its own netlists. The project writes no judge of its own for them. The latch's constraint tables are refined and judged by the project's own searches (section 7).

7. Latch
========

The isolation latch inputisolatch_1 is transparent while SLEEP_B is high and holds on its fall. It is written with its ``latch ("IQ","IQ_N")`` group (``data_in`` D, ``enable`` SLEEP_B), Q with ``function : "IQ"``, and SLEEP_B marked as a clock. Its ``min_pulse_width`` group names Q as ``related_output_pin``, as the kit's does, because the pulse-width criterion is the delay from SLEEP_B to Q. Its arcs and constraints are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Type
     - Tables
   * - D to Q
     - ``combinational``, positive unate, no ``when`` (as in the kit)
     - delay and transition, refined grid
   * - SLEEP_B to Q
     - ``rising_edge``, non unate
     - delay and transition, refined grid
   * - D against SLEEP_B
     - ``setup_falling`` and ``hold_falling``
     - ``rise_constraint`` and ``fall_constraint`` by SLEEP_B slew and D slew
   * - SLEEP_B
     - ``min_pulse_width``
     - ``rise_constraint`` by SLEEP_B slew

The D to Q arc is characterised with SLEEP_B held high, so the latch is transparent and its value is set by D from the operating point on. For SLEEP_B to Q, each point first closes the latch on the value it holds, moves D to the other level with the fastest grid slew while the latch is closed, and then opens it at the table slew, once to raise Q and once to lower it. No measured edge starts from an undefined stored value.

Each constraint follows the kit's own definition, which every constraint group of inputisolatch_1 in the kit's Liberty states as ``violation_delay_degrade_pct : 10``. The degradation is read from the kit's Liberty, and the written setup and pulse width groups state it again. The criteria are given in the table below. A level counts as stored when Q ends within 10% of VDD of it, 1 ns after the last input edge. Delays run from the 50% crossing of the input to the last 50% crossing of Q towards the stored level.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Searched value
     - Pass
   * - Setup
     - time from the D crossing to the falling SLEEP_B crossing
     - Q stores the new value, and D to Q is at most 10% slower than with D far ahead of the closing edge
   * - Hold
     - time from the falling SLEEP_B crossing to the D crossing
     - Q keeps the old value and never moves from it by more than 10% of VDD
   * - Pulse width
     - time between the two SLEEP_B crossings of a high pulse
     - Q stores the new value, and SLEEP_B to Q is at most 10% slower than with a long pulse, for either level (the larger width is written)

Each reference delay is simulated at the slews and load of its search. The reference of a setup puts the D edge 1 ns plus both ramps ahead of the closing edge, so SLEEP_B moves only after Q has settled. It is therefore run once for each D slew and edge with the fastest SLEEP_B slew and serves the three SLEEP_B slews. The reference of a pulse width is a pulse 1 ns wider than two SLEEP_B ramps, run once for each SLEEP_B slew and edge. The reference runs count among the runs of a search.

Each probe gives a measure that is negative where it passes: the delay over its reference less 1.1, or the move of Q as a share of VDD less 0.1. A probe whose Q does not store the level has no measure. Near the edge where the latch stops capturing, the delay grows as tau times the logarithm of the distance to that edge, so a delay measure is taken onto the scale exp(-delay/tau), on which it runs close to a straight line. Far on the passing side a measure settles on a plateau near -0.1 and says nothing of the distance, so such probes set no estimate from one side. A search places its next probe on the line through the measures of the two ends of its bracket, or on the parabola in the measure through a third probe where that falls inside the bracket (inverse interpolation). Where the failing end did not store, the criterion lies at the capture edge as far as the probes can tell, and the resolution time of Q (t = a - tau ln|x - x0| on each side of the edge x0) places the probe instead. Where no estimate falls inside the bracket, or three estimates in a row land on one side, the bracket is halved, and a measure that keeps landing on one side has the measure of the staying end halved for each landing. A failing end with a measure above 0.5 lies on the steep rise next to the capture edge, so the next probe goes 0.1 ps past it. Once the estimate is good to 0.02 ps, a probe goes 0.025 ps above it and then one 0.05 ps below the new passing end. Every probe runs at a maximum step of 0.25 ps, the step of the lone check, and the passing end of a final bracket no wider than 0.05 ps is written. A search that has not ended after 40 runs stops the run.

Searches start as listed below. A start whose two ends do not bracket the boundary, and a single probe that stays on one side for four further probes, fall back to a 6.4 ns bracket (0 to 6.4 ns for the pulse width). A boundary outside that bracket stops the run with the search named.

.. list-table::
   :header-rows: 1

   * - Search
     - Start
   * - tt_extracted, first point of a table
     - 400 ps either side of zero (0 to 800 ps for the pulse width)
   * - tt_extracted, other points
     - one probe on the plane through three finished neighbours, or one step on along an axis with two, or 300 ps either side of a single finished neighbour
   * - tt_extracted, hold
     - from the capture point of the setup of the same point up to 60 ps past it, or one probe past the capture point by the margin by which the neighbours' holds lay past theirs
   * - tt_plain, tt_aged and tt_aged_bti
     - one probe at the same point of tt_extracted, moved by the difference between the corners at finished neighbours (on their plane where there are three), a hold by the difference of the setup of its own point
   * - tt_extracted, a point off the kit's grid
     - one probe at the finished table interpolated there, a hold at the capture point of the setup of its own point plus the interpolated margin of hold over setup
   * - later corners, a point off the kit's grid
     - one probe at the same point of tt_extracted, moved by the interpolated difference between the corners, a hold by the difference of the setup of its own point
   * - a configuration that samples a larger one (CI)
     - a setup or hold from 0.05 ps below its value in the committed sample to that value, a pulse width with one probe at its committed value

A single probe that stays on one side steps out by 4, 16, 64 and 256 ps. A search at a kit grid point waits for its neighbours at the lower enable and data slews of the kit's grid, a hold for the setup of its point, and a search of a later corner for the same point of tt_extracted. The characterise stage prints the searches, runs, reference runs and fallbacks of each corner once every search of the latch has ended, every 10 rounds a line with the searches done and the runs so far, and a line for each round of refinement (test constraint-progress-1). ``build/tables/constraints.tsv`` lists each search with its runs, its start and whether its point lies on the kit's grid, on the written index of its table or off it, and the test constraint-budget-1 reads that file of the build it tests. The runs of the latch searches at the kit's grid points are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs, bisection at the functional boundary (run at commit dfcc1f9)
     - Runs, functional boundary (``make`` run at commit 13d47c8)
     - Runs, 10% criteria (``make`` run at commit a3c8f07)
   * - tt_extracted
     - 882
     - 379
     - 336
   * - tt_plain
     - 726
     - 322
     - 349
   * - tt_aged
     - 546
     - 214
     - 194
   * - all
     - 2,154
     - 915
     - 879

The budget of the release (tardy-path architecture, section 13.6) is a third of the bisection's runs, 718, for the searches at the kit's grid points of the three first-release corners. They do not reach it, and the test constraint-budget-1 stands on ``signoff/pending`` with the count. Many criteria lie at the capture edge, where the measure exists on one side only and the search falls back on the resolution time and on halving, and the first search of each table at tt_extracted and at tt_plain starts tens of picoseconds away. The searches of tt_aged take four to five runs each.

The setup, hold and pulse width tables share one grid of SLEEP_B slew by D slew, which starts from the kit's index values and is refined in rounds as the delay grids are (section 6), over the corners that refine the group. Once its grid points are searched, the midpoint of every side and the centre of every cell are searched on every corner, and each is compared with the bilinear interpolation of its own table on that corner, as a share of 5% of the searched value or 2 ps, whichever is larger. The pulse width is compared as written, the larger of its two levels, at the side midpoints along the SLEEP_B slew at the fastest D slew, where it is searched. A probe past the full bound on a corner that refines the group adds its values, at most two per axis in a round, and only the new cells inside a cell that held such a probe are probed in the next round. A value is added only past the full bound, not past half of it as on a delay grid, because each value costs a search of every table at each point of its row or column on every corner. tt_aged_bti searches every point alongside the refining corners and adds no value. After the third round that added values the new cells are probed once more and nothing is added.

Each table is then written on the values of the refined grid that a greedy choice needs to hold every searched point of that table within the bound on every corner. From the kit's index values, the value whose addition lowers the table's worst error most is added one at a time, SLEEP_B slews tried before D slews and lower values first (test constraint-index-1). Every searched point off a table's own index, the refined grid points it leaves out and every probe, then judges that table. A table still past the bound on a corner gains, once, the slews of its worst point that its index lacks, and its new points and the probes of its new cells are searched on every corner. A table that is then still past the bound is a miss at that corner. It is left out of that corner's library and must stand on ``signoff/pending`` as ``tardy:constraint:CELL/CORNER/GROUP/TABLE`` (for example ``tardy:constraint:sky130_fd_sc_hd__lpflow_inputisolatch_1/tt_aged/setup_falling/rise_constraint``), with the same agreement between misses and rows as for arcs (tests publish-constraint-1 to publish-constraint-4). The rounds are written to ``build/tables/constraint_rounds.tsv``, the worst searched point left off each table of each corner to ``build/tables/constraint_refinement.tsv``, and section 9 of the report lists both (test constraint-refine-1 runs the rounds on a stub latch).

The rounds of the ``make`` build at commit c9784b5 are listed below, with the worst probe over the refining corners in shares of the bound.

.. list-table::
   :header-rows: 1

   * - Round
     - New probes
     - Past the bound
     - Worst
     - SLEEP_B slews added (ns)
     - D slews added (ns)
   * - 1
     - 16
     - 13
     - 8.81
     - 0.255, 1.0
     - 0.255, 1.0
   * - 2
     - 56
     - 21
     - 2.83
     - 0.1325, 1.25
     - 0.1325, 0.75
   * - 3
     - 86
     - 17
     - 1.67
     - 0.3775, 0.07125
     - 0.3775, 0.07125
   * - 4
     - 116
     - 1
     - 1.27
     - none
     - none

After the fourth round setup_falling ``rise_constraint`` still lay 1.27 times the bound from its search at tt_plain at SLEEP_B slew 0.75 ns and D slew 1.5 ns (3.77 ps, the search at -59.40 ps), and it gained the SLEEP_B slew 0.75 ns. The written indices and the worst searched point left off each table are listed below. No table misses, so the four libraries carry every constraint table.

.. list-table::
   :header-rows: 1

   * - Table
     - SLEEP_B slews (ns)
     - D slews (ns)
     - Worst of the four corners
   * - setup_falling ``rise_constraint``
     - 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.25, 1.5
     - 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.5
     - 0.9998 at tt_aged_bti (table 2.00 ps below the search at 0.3775 and 1.25 ns)
   * - setup_falling ``fall_constraint``
     - 0.01, 0.1325, 0.255, 0.3775, 0.5, 1.0, 1.5
     - 0.01, 0.07125, 0.5, 1.5
     - 0.830 at tt_extracted (7.38 ps above, at 0.75 and 0.3775 ns)
   * - hold_falling ``rise_constraint``
     - 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1.0, 1.5
     - 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1.0, 1.5
     - 0.957 at tt_aged_bti (1.91 ps above, at 0.255 and 1.25 ns)
   * - hold_falling ``fall_constraint``
     - 0.01, 0.1325, 0.255, 0.5, 1.0, 1.5
     - 0.01, 0.07125, 0.1325, 0.3775, 0.5, 0.75, 1.5
     - 0.752 at tt_aged_bti (1.50 ps below, at 0.75 and 0.01 ns)
   * - min_pulse_width ``rise_constraint``
     - 0.01, 0.1325, 0.255, 0.5, 1.0, 1.5
     - none
     - 0.409 at tt_plain (3.64 ps below, at 0.75 ns)

Each corner ran 1,036 searches. The runs, reference runs counted, are listed below by where the point lies. The kit's grid points took the same 879 runs at the three first-release corners as in the run at commit a3c8f07, because their searches did not change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit's grid points
     - Other points of the written indices
     - Points off them
     - All
   * - tt_extracted
     - 336
     - 1,010
     - 3,346
     - 4,692
   * - tt_plain
     - 349
     - 1,389
     - 5,153
     - 6,891
   * - tt_aged
     - 194
     - 766
     - 2,986
     - 3,946
   * - tt_aged_bti
     - 219
     - 788
     - 3,045
     - 4,052
   * - all
     - 1,098
     - 3,953
     - 14,530
     - 19,581

The searches took 35,696 s of simulation on six workers, 34,384 s in the run of the four rounds and 1,312 s in the run at commit c9784b5 that added the SLEEP_B slew 0.75 ns and read every earlier search from the simulation cache. The refinement of the delay arcs took 2,955 s in the same run. Held to two workers the searches alone would take about five hours, so ``make`` was not timed from an empty build on two cores in this issue.

A configuration that samples a larger one, as ``lpflow_ci`` samples ``lpflow``, writes the grid that the larger one refined, so that its tables equal the release's. Its characterise stage reads the index and the values of each constraint table of the latch from its committed samples in ``libs/CONFIGURATION/CORNER/``, searches every point of each index from 0.05 ps below the committed value, and probes nothing. A setup or hold whose value still holds ends after one failing and one passing run, a pulse width starts with one probe at its value, and a search whose value moved falls back to the wide bracket, so every written value comes from the run's own simulations (test constraint-committed-1). The probes between grid values are searched by ``make`` alone. In CI the tests constraint-between-1 and constraint-between-2 search two points between the grid values of the committed tt_extracted tables, the setup of rising D at SLEEP_B and D slews of 0.01 and 0.255 ns and the hold of falling D at 0.3 and 0.1 ns, and hold each to the bound. On the kit's 3 by 3 index (commit 5a5d961) the first read 31.28 ps against a search of 41.68 ps (4.99 times the bound) and the second -120.99 ps against -111.44 ps (1.71 times). On the samples of the ``make`` build at commit c9784b5 the first reads 41.67 ps against 41.67 ps, now a grid point of its table, and the second -112.48 ps against -111.44 ps (0.19 times).

The written values of the ``make`` run at commit a3c8f07 against the kit's tt tables are listed below for tt_extracted, by table, as this build's value less the kit's. The report stage writes the same figures for every corner. Against the functional boundary of the run at commit d05c1ef the setups moved by up to 73 ps, the holds by 5 to 52 ps and the pulse widths by up to 77 ps, all towards the safe side. The kit's pulse widths at 0.5 and 1.5 ns (0.833 and 2.5 ns) equal the duration of the SLEEP_B ramp itself, so the large differences there come from the kit's bound and not from a simulated criterion.

.. list-table::
   :header-rows: 1

   * - Table (tt_extracted)
     - Points
     - Median difference
     - Largest difference
   * - setup_falling rise_constraint
     - 9
     - -53.1 ps
     - -117.5 ps
   * - setup_falling fall_constraint
     - 9
     - -107.2 ps
     - -153.4 ps
   * - hold_falling rise_constraint
     - 9
     - 80.4 ps
     - 143.1 ps
   * - hold_falling fall_constraint
     - 9
     - 47.6 ps
     - 106.8 ps
   * - min_pulse_width rise_constraint
     - 3
     - -572.7 ps
     - -2,149.9 ps

The aged against the fresh value at the fastest SLEEP_B and D slews is listed below.

.. list-table::
   :header-rows: 1

   * - Table
     - tt_extracted
     - tt_aged
     - Change
   * - setup_falling rise_constraint
     - -23.27 ps
     - -22.74 ps
     - +0.54 ps
   * - setup_falling fall_constraint
     - 221.48 ps
     - 226.54 ps
     - +5.07 ps
   * - hold_falling rise_constraint
     - 38.68 ps
     - 39.02 ps
     - +0.34 ps
   * - hold_falling fall_constraint
     - -162.33 ps
     - -171.36 ps
     - -9.04 ps
   * - min_pulse_width rise_constraint
     - 223.87 ps
     - 229.05 ps
     - +5.18 ps

The tests constraint-second-1 to constraint-second-4 each run one search at tt_extracted and check the written value with lone transients from a deck of their own and with lone reference runs. The first ramp of a lone transient starts 1 ns after time zero, and its closing SLEEP_B edge is placed behind that by the longest lead that its ramps and value need, with the lead of the reference run included for a setup, so a setup and its reference close at the same time. Every edge therefore lies after time zero at every slew of the tt and ss_100C_1v60 tables, 5 ns included (test constraint-lone-1). Up to commit 383806d the closing edge stood at a fixed 3 ns, which started the D ramp of a setup's lone reference run before time zero at six of the nine slew pairs of the tt tables. At the written setup (rising D, both slews 0.01 ns and both 1.5 ns) and pulse width (Q rising, SLEEP_B slew 0.01 ns) the delay must lie within 10% of its reference and 0.05 ps short must not, and at the written hold (falling D with both slews 0.5 ns, rising D with both 1.5 ns) Q must move by at most 10% of VDD and 0.05 ps short by more. The figures below were measured by the procedure of those tests on commit 383806d with the lone placement of issue 34, and every case passes.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Written
     - At the written value
     - 0.05 ps short
   * - Setup, rising D, slews 0.01 ns
     - -23.276 ps
     - D to Q 9.933% over its lone reference of 119.91 ps
     - 10.075% over
   * - Setup, rising D, slews 1.5 ns
     - -282.741 ps
     - D to Q 3.677% over its lone reference of 320.60 ps
     - new value lost
   * - Hold, falling D, slews 0.5 ns
     - -200.623 ps
     - Q moves by 9.983% of VDD
     - 10.017% of VDD
   * - Hold, rising D, slews 1.5 ns
     - 319.652 ps
     - Q moves by 9.998% of VDD
     - 10.040% of VDD
   * - Pulse width, Q rising
     - 101.181 ps
     - SLEEP_B to Q 6.442% over its lone reference of 231.92 ps
     - new value lost

Against the fixed placement, run on commit 383806d, the push-outs of the setup at 0.01 ns moved by +0.01% of the reference, those of the pulse width by +0.06%, and the hold did not move. The pulse width at that point lies at the capture edge, whose place depends by a few hundredths of a picosecond on where the edges fall on the time axis. The search's deck loses the value at 101.145 ps. The lone deck lost it between 101.115 and 101.120 ps with the fixed placement, so 0.05 ps short still stored, and loses it between 101.130 and 101.135 ps with the placement above, so 0.05 ps short (101.131 ps) no longer stores, by a margin of at most 0.004 ps.

The kit's own setup and hold values were measured by the same lone transients at every point of the kit's tt tables, both D edges, on the tt_extracted netlist of the ``make`` run at commit 383806d, by ``tclsh bin/latch_study`` with the lone placement above (report ``reports/latch_kit_values.md``, which also gives the figures at the written values). They are listed below beside the values that this build writes. A setup gives the D to Q push-out over the lone reference run of its slews, and a hold the largest move of Q from its stored level as a share of VDD. "lost" means that Q did not end within 10% of VDD of the level at stake. At 17 of the kit's 18 setups D to Q lies from -4.97% to +2.10% off its reference, well within the 10% criterion. At the kit's 609.7 ps for a falling D with SLEEP_B at 0.01 ns and D at 1.5 ns the latch loses the new value, where this build writes 651.6 ps. At every one of the kit's 18 holds the latch loses its stored value (13 points) or Q moves by 13.05% to 71.05% of VDD (5 points). At every written value the lone transient passes, with push-outs from -0.65% to +10.00% and moves of Q from 9.91% to 10.00% of VDD. These figures agree with those of issue 34 (finding 12), which were measured with the closing edge moved to 12 ns in a measurement copy.

.. list-table::
   :header-rows: 1

   * - D edge
     - SLEEP_B slew (ns)
     - D slew (ns)
     - Setup, kit (ps)
     - Setup, written (ps)
     - Push-out at the kit's setup
     - Hold, kit (ps)
     - Hold, written (ps)
     - Move of Q at the kit's hold
   * - rise
     - 0.01
     - 0.01
     - 0.8
     - -23.3
     - -4.97%
     - 13.0
     - 38.7
     - lost
   * - rise
     - 0.01
     - 0.5
     - 121.0
     - 85.8
     - -0.27%
     - -106.0
     - -61.8
     - lost
   * - rise
     - 0.01
     - 1.5
     - 220.3
     - 170.6
     - +1.14%
     - -209.0
     - -128.6
     - lost
   * - rise
     - 0.5
     - 0.01
     - -170.7
     - -210.1
     - -3.85%
     - 185.7
     - 227.3
     - lost
   * - rise
     - 0.5
     - 0.5
     - -60.3
     - -113.3
     - -0.67%
     - 75.2
     - 135.6
     - lost
   * - rise
     - 0.5
     - 1.5
     - 32.9
     - -34.7
     - +0.02%
     - -24.0
     - 73.8
     - lost
   * - rise
     - 1.5
     - 0.01
     - -342.0
     - -428.5
     - -2.95%
     - 361.9
     - 453.5
     - lost
   * - rise
     - 1.5
     - 0.5
     - -247.4
     - -350.0
     - -1.04%
     - 264.9
     - 373.0
     - lost
   * - rise
     - 1.5
     - 1.5
     - -165.2
     - -282.7
     - -0.58%
     - 176.6
     - 319.7
     - lost
   * - fall
     - 0.01
     - 0.01
     - 303.5
     - 221.5
     - +0.00%
     - -199.4
     - -162.3
     - 50.79%
   * - fall
     - 0.01
     - 0.5
     - 436.0
     - 387.5
     - +0.05%
     - -352.6
     - -326.5
     - 34.88%
   * - fall
     - 0.01
     - 1.5
     - 609.7
     - 651.6
     - lost
     - -576.4
     - -570.1
     - 13.05%
   * - fall
     - 0.5
     - 0.01
     - 218.7
     - 93.8
     - -0.17%
     - -97.5
     - -42.7
     - lost
   * - fall
     - 0.5
     - 0.5
     - 362.1
     - 254.9
     - -0.01%
     - -248.2
     - -200.6
     - 71.05%
   * - fall
     - 0.5
     - 1.5
     - 583.5
     - 511.7
     - +0.19%
     - -462.3
     - -435.5
     - 29.20%
   * - fall
     - 1.5
     - 0.01
     - 151.1
     - 27.4
     - +2.10%
     - -11.6
     - 95.2
     - lost
   * - fall
     - 1.5
     - 0.5
     - 288.5
     - 143.4
     - +1.34%
     - -151.4
     - -60.3
     - lost
   * - fall
     - 1.5
     - 1.5
     - 512.3
     - 358.8
     - +0.80%
     - -360.5
     - -284.0
     - lost


The setup plus hold window of each stored level is listed below. A stored 1 is written by a rising D and held against a falling one, so its window is the rising setup plus the falling hold, and a stored 0 takes the falling setup and the rising hold. The written setups lie below the kit's at 17 of the 18 points, by up to 153.5 ps, and the written holds above the kit's at all 18, by 6.3 to 143.1 ps. The windows of the two sides differ by -83.4 to +122.2 ps, and the kit's is the wider at 13 of the 18. The written window therefore sits later against the closing edge than the kit's, at a similar width. By the 10% criteria that the kit states, its setups are the conservative side and its holds the optimistic one.


.. list-table::
   :header-rows: 1

   * - SLEEP_B slew (ns)
     - D slew (ns)
     - Stored 1, kit (ps)
     - Stored 1, written (ps)
     - Stored 0, kit (ps)
     - Stored 0, written (ps)
   * - 0.01
     - 0.01
     - -198.6
     - -185.6
     - 316.5
     - 260.2
   * - 0.01
     - 0.5
     - -231.6
     - -240.7
     - 329.9
     - 325.7
   * - 0.01
     - 1.5
     - -356.1
     - -399.6
     - 400.7
     - 523.0
   * - 0.5
     - 0.01
     - -268.2
     - -252.8
     - 404.4
     - 321.0
   * - 0.5
     - 0.5
     - -308.5
     - -313.9
     - 437.3
     - 390.6
   * - 0.5
     - 1.5
     - -429.3
     - -470.3
     - 559.4
     - 585.5
   * - 1.5
     - 0.01
     - -353.7
     - -333.3
     - 513.0
     - 480.8
   * - 1.5
     - 0.5
     - -398.8
     - -410.3
     - 553.3
     - 516.4
   * - 1.5
     - 1.5
     - -525.8
     - -566.7
     - 688.8
     - 678.5

Constraint values are written to ten significant digits, so that rounding cannot move a value off the passing end of its bracket. ``signoff`` simulates one grid point of each constraint table on every corner, where the cell must work past the written value and be disturbed 30% short of it, disturbed meaning a glitch or more than 1% push-out. The 10% criteria are stricter than that, so the check can judge them and the configurations declare no ``differs``.

8. Derate table
===============

Each aged corner has a derate file of its own, ``derate_lpflow_tt_aged.sdc`` for the hot-carrier NMOS shifts and ``derate_lpflow_tt_aged_bti.sdc`` for both mechanisms, each taken against tt_extracted and written with its tables under ``build/derate/CORNER/``. The rest of this section describes the first, and the second is made and checked in the same way. The derate file ``derate_lpflow_tt_aged.sdc`` holds one ``set_timing_derate -cell_delay`` line for each cell, input edge and ``-early`` or ``-late``. It is read with the fresh (tt_extracted) library, so it is published beside it as ``build/lib/tt_extracted/derate_lpflow_tt_aged.sdc``, and its header says that it must not be read with the aged library, where it would count the ageing twice (a review of the first release timed an inverter chain at 0.324 ns on the aged library and at 0.656 ns with the file as well). Setup, hold and pulse width are not derated, because constraints near zero or below have no meaningful ratio. Each line names the library cell as ``*/CELL``. The factor is the ratio of aged to fresh delay, taken at every grid point of every ``cell_rise`` and ``cell_fall`` table whose fresh delay is at least 10 ps. The ``-late`` factor is the largest ratio over the arcs of that input edge, and the ``-early`` factor the smallest. The edge of a line is the input edge of the arcs it covers, because OpenSTA selects a cell derate by the arc's input edge, so the falling output of an inverter is covered by its ``-rise`` line. A rising_edge arc of the latch enable is covered by the ``-rise`` line of its cell. An arc left out of the fresh or the aged library gives no ratio and is listed in ``build/derate/tt_aged/left_out.tsv``.

One factor per cell, edge and bound cannot equal every ratio. The derate stage prints, and writes to ``build/derate/tt_aged/lines.tsv``, the smallest and largest ratio that each line covers and the point that set it. Points below 10 ps are written to ``build/derate/tt_aged/uncovered.tsv``.

OpenSTA 3.1.0 prints warning 469 for any derate factor above 2.0, and applies the factor all the same. The ``-late -rise`` line of clkinvkapwr_2 is such a line (2.5828 in the run of the derate bench on the six-cell build, set by A rise to Y fall at 1.5 ns and 0.5 fF, 31.3 ps fresh and 80.7 ps aged). It is written as found, because a smaller factor would no longer bound the ratio. When the bench has OpenSTA read the derate file with the fresh library, warning 469 is let through only on a line whose factor is above 2.0, and any other warning or error fails the bench.

The ``derate`` bench checks every line against direct runs of the fresh and aged netlists in single-point decks of their own, titled as derate decks so that no cache entry of the characterisation can serve them. They run under the step rule of section 5, and print their repeats. A factor taken from the wrong table, point or edge still fails, and the worst setting error fell from 0.00094 (0.5 ps step) to 0.00005 in the ``make`` runs of the study in section 5, where no written factor moved by more than 0.0001. Its figures are listed below, each held by a ``[[spec]]`` row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Bound
   * - ``derate_setting_worst``
     - largest difference between a written factor and the direct ratio at the grid point that set it
     - 0.01
   * - ``derate_bound_worst``
     - largest amount by which a ``-late`` factor falls below, or an ``-early`` factor rises above, the direct ratio at the centre of the last interval of both axes of a covered table of its edge
     - 0.01
   * - ``derate_lines``, ``derate_centres``
     - lines checked, and line and centre pairs compared
     - at least 24 and 40 in ``lpflow``, 12 and 20 in ``lpflow_ci``

9. Timed paths
==============

The path designs in ``paths/`` are timed by OpenSTA on the fresh (tt_extracted) library and on the aged library of their configuration (tt_aged in ``lpflow`` and ``lpflow_ci``, tt_aged_bti in ``lpflow_ss_bti`` and ``lpflow_ss_bti_ci``), and simulated in ngspice through ``write_path_spice``. Each design has an SDC that holds SLEEP at 0 and SLEEP_B at 1 by ``set_case_analysis``, times the path from ``in`` to ``out`` against a virtual clock, and sets an input transition between grid values. Every path ends on the input pin of a further cell (instance ``e1``), and the arrival there is compared, because ``write_path_spice`` writes no capacitor for a port's ``set_load``. ``lpflow`` and ``lpflow_ss_bti`` time p1 to p7. ``lpflow_ci`` times s1, which uses the CI sample's three cells alone, and ``lpflow_ss_bti_ci`` times s2, four clkinvkapwr_2 stages with a fourth inverter on the second net, because that sample holds clkinvkapwr_2 alone. The paths are listed below.

.. list-table::
   :header-rows: 1

   * - Design
     - Stages before ``e1``
     - Fanout net
     - Input transition
   * - p1
     - inputiso0p_1, clkbufkapwr_8, clkinvkapwr_2, isobufsrc_4
     - 3 (an inverter and the latch)
     - 0.08 ns
   * - p2
     - inputiso1p_1, clkinvkapwr_2, clkinvkapwr_2, clkbufkapwr_8, inputiso0p_1
     - 2 (the latch)
     - 0.035 ns
   * - p3
     - clkbufkapwr_8, isobufsrc_4, inputiso1p_1, clkinvkapwr_2
     - 2
     - 0.17 ns
   * - p4
     - clkinvkapwr_2, inputiso0p_1, inputiso1p_1, isobufsrc_4, clkbufkapwr_8, clkinvkapwr_2
     - 4
     - 0.38 ns
   * - p5
     - isobufsrc_4, clkbufkapwr_8, inputiso0p_1, clkinvkapwr_2
     - 3 (an inverter and the latch)
     - 0.09 ns
   * - p6
     - inputiso1p_1, inputiso0p_1, clkinvkapwr_2, isobufsrc_4
     - 3
     - 0.9 ns
   * - p7
     - clkinvkapwr_2, inputiso0p_1, inputisolatch_1 (D to Q), clkbufkapwr_8, isobufsrc_4
     - 2 (an inverter on the latch's Q)
     - 0.23 ns
   * - s1
     - clkinvkapwr_2, inputiso0p_1, inputisolatch_1 (D to Q), clkinvkapwr_2, inputiso0p_1
     - 2 (an inverter on the latch's Q)
     - 0.15 ns

The latch inputisolatch_1 is a stage of p7, whose path runs through its D to Q arc with SLEEP_B held at 1, and it stands in p1, p2 and p5 as a load. ``write_path_spice`` of OpenSTA 3.1.0 stops with a segmentation fault on a stage whose output function does not name the stage's input pin, which is the case for Q (``IQ``) of the latch. Every design is therefore exported by a second OpenSTA run that reads a copy of its library, ``build/paths/export_LIBRARY.lib``, in which the function of each latch output is written as ``(E&D)|(!E&IQ)`` with the enable and data pin that ``cells/lpflow.tcl`` names (``(SLEEP_B&D)|(!SLEEP_B&IQ)`` for inputisolatch_1). The expression equals IQ on every state the latch can hold. The copy serves only the export. The arrivals compared with ngspice and the SDF come from the library itself, and the latch groups of the published libraries are unchanged.

The bench checks each copy as written. It must differ from its source only in the function lines of latch outputs, and each new function must name the data pin and the enable and give the source's value on every level of the inputs and of IQ, except the states where the enable is high and IQ differs from D (six states for inputisolatch_1). Each export must then hold the enable of every latch on its path at the kit's VDD, driven by one source to ground in the stage of that latch. This is the form in which ``write_path_spice`` drives every side input (``v1 u3/SLEEP_B 0 1.800``), and a missing, doubled or garbled source fails the bench.

The copy does not time exactly as its source. OpenSTA reads the D to Q arc of the copy as a combinational arc rather than a latch arc, and its slew at Q then comes from the larger of the D and the SLEEP_B arcs, where on the source it came from the SLEEP_B arc. In the paths bench run at commit ab93d99 on the build of commit dfcc1f9, the copy put the arrival of p7 at ``e1`` for a rising input 0.13 ps later than the library on both corners (864.79 ps against 864.66 ps fresh), and every other arrival of the seven designs was the same in both runs.

The subcircuit file given to the export holds the netlists of the same corner (extracted for the fresh library, aged for the aged one). Every line of a cell ends in a ``$`` comment naming the cell, and a comment line ending in that name stands before each ``.ends``, because OpenSTA 3.1.0 takes the last token of every statement as a subcircuit to look up. All supply pins stay subcircuit ports, and ``write_path_spice`` drives each from the ``voltage_map`` of the library (KAPWR, VPWR and VPB at 1.80 V, VGND and VNB at 0 V). The model file holds the deck header of the characterisation.

Lines are added before the ``.end`` of each export. A ``.measure`` takes the delay from 50% of ``in`` to 50% of ``e1``'s input pin, and one more takes the 20 to 80% transition of every stage output before ``e1``. A control block runs the export's transient under the step rule of section 5, with the expected transitions taken from the slews that OpenSTA reports along the path, and then quits, because ngspice in batch mode would otherwise run the ``.tran`` line a second time. Every export of p1 to p7 and s1 ran at 2 ps, because each path holds a stage output faster than 140 ps, and in the ``make`` runs of the study of section 5 no path error moved by more than 0.008 points against a 0.5 ps step (p7 on the aged library, rising input). The transient runs to the export's stop time plus the time at which the input source crosses its threshold, because ``write_path_spice`` counts its stop time from the start of the path while its source reaches the threshold part way along its ramp. Without that offset the falling path of p7 reached ``e1`` about 4 ps after the end of the transient, and its measurement failed. ``.option rshunt=1e12`` is added because OpenSTA joins the stages by 0.1 mOhm resistors, and the operating point of such an export failed gmin and source stepping and ran for minutes as a transient operating point without it.

Each 0.1 mOhm stage join of an export is written as a zero-volt source before the run. Beside the resistor joins ngspice could not settle the branch currents of the voltage sources next to them (the path input, the supplies and the gate offsets of the aged cells) to its abstol of 1 pA, so its Newton iterations failed and it cut its step. Only abstol moved the count of time points, while trtol, chgtol, vntol and the iteration limit left it unchanged, and a source's sign, orientation or place in the subcircuit made no difference. The measurements below were made on the p-path exports of the ``make`` run at commit 383806d, each run alone on one core with the ``.spiceinit`` that ``signoff`` gives the bench (which reproduces the run's counts), with the resistor joins and with the sources. The time points of each aged export are listed below.

.. list-table::
   :header-rows: 1

   * - Path, input edge
     - tt_aged, joins
     - tt_aged, sources
     - tt_aged_bti, joins
     - tt_aged_bti, sources
   * - p4 rise
     - 2,099
     - 812
     - 4,478
     - 812
   * - p4 fall
     - 3,619
     - 812
     - 5,879
     - 812
   * - p6 rise
     - 3,672
     - 1,893
     - 63,704
     - 1,893
   * - p6 fall
     - 3,131
     - 1,893
     - 9,603
     - 1,893
   * - p7 rise
     - 965
     - 724
     - 2,121
     - 739

With the sources every export of p1 to p7 at tt_aged and tt_aged_bti ran at the 2 ps floor without a rejected step, each tt_aged_bti export within 1.02 times the points of the same export at tt_aged, and the 28 aged exports took 16.5 s at tt_aged_bti against 892.7 s with the joins. No path error moved by more than 0.02 points (p7, rising input), and that move came from an operating point that the resistor joins had left to ngspice's transient fallback (seven of the 28 aged exports fell back with the joins, none with the sources). The test netlist-export-1 runs three clkinvkapwr_2 stages in the layout of an export, aged with the scenario's offsets, and holds the tt_aged_bti export to twice the points of the tt_aged one on both edges.

Each path is also timed on the fresh library with the derate file. Its late arrival must be at least the arrival on the aged library, and its pessimism over that arrival is reported. A corner from which ``signoff/pending`` leaves out a cell or an arc is timed on a Liberty file written from its candidate tables, and the bench says so, so every library always has every path of its configuration. The ``paths`` bench prints the figures below, and writes every arrival to ``build/paths/paths.tsv``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Bound
   * - ``paths_fresh_worst_pct``, ``paths_aged_worst_pct``
     - largest error of an OpenSTA arrival against ngspice, each library
     - 10%
   * - ``paths_fresh_count``, ``paths_aged_count``
     - arrivals compared, every path of the configuration and both input edges
     - at least 14 in ``lpflow``, 2 in ``lpflow_ci``
   * - ``paths_derate_shortfall_ps``
     - largest amount by which a derated fresh arrival falls short of the aged one
     - 0 ps
   * - ``paths_derate_pessimism_pct``
     - largest excess of a derated fresh arrival over the aged one
     - reported

The same OpenSTA session writes SDF for each design on each library, and a separate OpenSTA run reads every file back onto its design, failing on any error or warning (``paths_sdf_files``, at least 14 in ``lpflow`` and 2 in ``lpflow_ci``). The test paths-sdf-1 compares the IOPATH of one stage with the delay that OpenSTA reports for that arc.

10. Mapping
===========

The ``mapping`` bench has Yosys map ``tests/cases/map_small.v``, a small design of logic and one latch, onto every written library. It synthesises without ABC, maps the latch with ``dfflibmap`` and the logic with ABC from a genlib file written from the library's own combinational cells (the function of each output and the area), then reads the mapped netlist back against the same library with ``hierarchy -check``. ABC's Liberty mapper is not used because it refuses a library of fewer than three combinational functions ("Library with only 2 cell classes cannot be used"), which the CI sample is. Any warning or error of Yosys or ABC fails, and so does an instance that is not a cell of the library or a design that maps onto no cell. ABC's genlib reader notes a library that holds no buffer, or no two-input AND, NAND, OR or NOR gate, and each note passes only where the genlib holds no such function, which is true of the CI sample alone. The latch is written as the internal cell ``$_DLATCH_P_``, so Yosys has no latch to infer, and ABC runs a script without ``scorr`` and ``dretime``, which warn of a network with no registers. The bench prints the count of libraries mapped (at least 3) and the fewest kinds of cell in a mapped netlist (at least 4 in ``lpflow`` and 3 in ``lpflow_ci``, the latch among them).

11. Kit comparison by arc class
===============================

The report stage compares every entry of the fresh tables with the kit's entry at the same index, at tt_plain and tt_extracted, from ``models/reference.CORNER.csv`` that ``signoff`` writes. The error is signed and in percent of the kit's value. The classes are listed below, and each class gets its count of entries, the median and the 90th percentile of the magnitude of its error, and a gnuplot histogram in 2% bins. The same classes are given for the tables against ngspice at the points that the arcs check of ``signoff`` simulated (``table_ps`` and ``ngspice_ps`` of ``report.json``).

.. list-table::
   :header-rows: 1

   * - Class
     - Entries
   * - ``isolation_data_delay``, ``isolation_data_transition``
     - A to X of inputiso0p_1, inputiso1p_1 and isobufsrc_4
   * - ``isolation_enable_delay``, ``isolation_enable_transition``
     - SLEEP to X of the same cells
   * - ``clock_delay``, ``clock_transition``
     - clkbufkapwr_8 and clkinvkapwr_2
   * - ``latch_d_q_delay``, ``latch_d_q_transition``
     - D to Q of inputisolatch_1
   * - ``latch_enable_q_delay``, ``latch_enable_q_transition``
     - SLEEP_B to Q of inputisolatch_1
   * - ``constraint``
     - setup, hold and pulse width of inputisolatch_1

The project's setup and pulse width follow the kit's 10% delay degradation, and its hold a move of Q of 10% of VDD, where the kit's hold groups also state the degradation. The constraint class is reported, not judged, and section 7 gives its differences from the kit by table.

12. Report
==========

The report stage writes ``build/reports/report.md`` after sign-off. It states the scenario as user input with no silicon behind it, lists the duty ratios, shifts and worst NMOS of each arc, every PMOS with its bias-temperature duty and shift, gives the aged minus fresh change of every delay table over its grid at each aged corner (least, median and largest, in ps and percent) with one figure per cell that holds both corners, the derate lines of each aged corner with the range of ratios each covers, the timed paths of each configuration, the sign-off checks of each configuration, the kit comparison by arc class, the latch constraints against the kit's by table with their aged change, the rounds of grid refinement with the tables left above half the bound, and every row of ``signoff/pending`` with every failed sign-off item and what it measured. The stage stops when any of its inputs is missing. A sample is committed under ``reports/``.

13. Runs and reruns
===================

A run builds one or more configurations in one build, named by ``-configuration`` and listed with their cells, corners and path designs in ``signoff/configurations.tcl``. A cell is characterised at the corners of every configuration of the run that names it. ``make`` builds ``lpflow`` and ``lpflow_ss_bti``, the six cells at all four corners, and ``make check`` builds ``lpflow_ci`` and ``lpflow_ss_bti_ci``, the fixed CI samples: inputiso0p_1, clkinvkapwr_2 and inputisolatch_1 at the first-release corners and clkinvkapwr_2 at tt_aged_bti. Both stress and age all six cells, because A and A_p are calibrated on all of them and the samples' aged tables must equal those of the release. Each arc is refined over its own corners of the group alone, so the samples' tables equal the release's, and ``make samples`` writes the samples' committed libraries into ``libs/lpflow_ci/`` and ``libs/lpflow_ss_bti_ci/`` from the tables of the ``make`` run. The signoff stage runs ``signoff run`` on every configuration of the run, one after the other, and fails after the last when any ended in neither PASS nor OPEN. A test compares each configuration's cells and built corners with its locked limits file, and every locked corner that is not built yet must stand on ``signoff/pending`` as that corner's present row.

A stage checks its arguments, the scenario, the cell names, ``TARDY_JOBS`` and its inputs before it writes anything, and names the unknown stage, option, cell or key, or the missing file, when it stops. An option may be given once, and a list option must be a well-formed Tcl list. Scenario numbers are decimal only, because Tcl reads ``0x10`` as 16 and ``010`` as 8, and a pin may be given once under ``toggles`` and ``probabilities``. Each exponent is checked with ``years`` for what the shift model computes from it. The stress time to the power of the exponent, and A or A_p from it, must be finite and above zero at a duty of 1, the largest duty of either mechanism, which for 10 years admits an exponent up to 36.27. The shift stage checks the same at the worst duty of the calibration cells, and a run checks it on the stress that stands for them before it writes. ``TARDY_JOBS`` may not exceed 64. Each worker is an ngspice process (38 MB resident with the tt models loaded, measured on an arc deck), so the limit is set by the cores a run can use, not by memory. ``tclsh bin/tardy run`` also checks every corner of every characterised cell before it writes: a corner whose netlist variant needs a scenario key (tt_aged_bti needs ``bti_shift_mv``) and a corner that takes the grid of a group that the run does not refine for the cell each stop it, naming the cell, corner, configuration and key or group.

A stage writes into a temporary folder that is renamed into place when it has finished, and a stage that stops removes that folder, so the last finished build stays whole. A run stopped by a signal leaves its temporary folders, and the next stage to run removes them and says so. ``signoff extract`` and ``signoff run`` are started through ``setpriv --pdeathsig TERM`` in a session of their own, whose shell kills every process of the session when TERM arrives, so Magic, which signoff starts in a process group of its own, ends with the tclsh. Unbound, Magic finished its cell and signoff wrote its output for about half a second after the tclsh had ended. Stage outputs hold no date and no scenario file name (the trajectory plots, the aged netlists and ``calibration.txt`` name neither), so a rerun on a later day or from an equal scenario under another name keeps every file and its time. The folder ``extracted/`` that ``signoff extract`` writes is written anew by every extraction, with Magic's own timestamps, and no stage compares or reads it beyond the netlist that the netlists stage copies.

A stage run on some cells starts from a copy of its last output less those cells' files, so the other cells keep theirs. Once it has finished, it deletes the later stages' files of the cells it changed and every later output that covers all cells. The netlist and shift stages count a cell as changed where its netlist text changed or its netlist was removed, as the tt_aged_bti netlists are by a scenario without ``bti_shift_mv``. The later stages work on every cell that has outputs. The outputs are listed below by how they are kept.

.. list-table::
   :header-rows: 1

   * - Stage
     - Kept per cell
     - Covering all cells
   * - netlists
     - ``netlists/tt_plain/CELL.spice``, ``netlists/tt_extracted/CELL.spice``
     - ``extracted/``
   * - stress
     - ``stress/CELL/``
     - ``stress/convergence.tsv``, ``stress/reference.tsv``, ``stress/duty_reference.tsv`` (bench tables)
   * - shift
     - ``netlists/tt_aged/CELL.spice``, ``netlists/tt_aged_bti/CELL.spice``
     - ``shift/``
   * - characterise
     - ``tables/CORNER/CELL.tcl``, ``tables/cells/CELL.tcl``
     - the summaries in ``tables/``, written anew from the cell records
   * - derate, publish, signoff, report
     - none
     - ``derate/``, ``lib/``, ``signoff.log``, ``paths/`` and ``mapping/`` (bench outputs), ``reports/``

A run of some configurations keeps the tables of the corners that only other configurations name, with their probes and searches in the cell records, and says so. The derate and publish stages then write those corners' derate files and libraries again from the kept tables, so they come out as they were. A kept table whose grid group this run refined must lie on the grid that the run wrote, and otherwise the characterise stage stops before its output replaces the last one, naming the cell, the corners and the configurations, because a table off its group's grid cannot be paired with the fresh one.

The shift stage ages every cell that has stress output, because A is calibrated on the scenario's calibration cells and a new A moves every shift. Each cell's stress output records the scenario keys that shape the stress transients (``cycle_ns``, ``slew_ns``, ``load`` and ``toggles``) and the probability of every input pin, and the shift stage refuses a cell stressed with other values, naming the cell and the key. A new probability therefore stresses a cell again, and the later stages of that cell start afresh at every corner, although only its tt_aged_bti netlist depends on it.

A simulation cache entry is complete only when its marker file, written last, exists. The marker lists the SHA-256 and the relative path of every file of the entry. A hit whose files differ from the marker (cut short, changed, missing or added) is reported, removed and run again, and so is an entry with a garbled marker or one written before markers held hashes.

14. Not built yet
=================

The parts below are not built, and each stands on ``signoff/pending``.

* The latch searches at a third of the 2,154 runs of bisection. At the kit's grid points of the three first-release corners they take 879 runs in the ``make`` builds at commits a3c8f07 and c9784b5 (section 7), and the test constraint-budget-1 stands as a listed miss.
* The rest of the next release: the ss corners of ``lpflow_ss_bti`` and ``lpflow_ss_bti_ci`` (ss_extracted and ss_aged_bti at 1.60 V and 100 C), the six sg13g2 cells, and the configurations ``sg13g2`` and ``sg13g2_ci`` whose locked limits files are in ``signoff/``. The lone check of the sg13g2 latch follows the criteria of section 7, with the delay within 10% at the written setup and beyond it 0.05 ps short.
