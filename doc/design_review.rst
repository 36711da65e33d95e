Design review findings
======================

The plan had two reviews before design work, both made by reading the plan, the kit's files and
the specification, with no simulation. The first found R1 to R10 and the second S1 to S5. After
the first cell a third review of the changed plan found C1 to C5, and M1 was found by
measurement at the same time; M2 was found by measurement with the hidden power of D, M3 and
M4 by decks and a bisection written apart from the project, and M5 by a trial of two runs in
one build folder. Each row gives the failing case, its severity, the fix (or why
there is none) and the test or run that covers it. A row whose cover is not built yet names its
line in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ICGx1's GCLK moves at both CLK edges, so no clock was found, and DFFASRHQNx1's RESETN,
       which moves QN only as it falls, looked like a falling-edge clock.
     - high
     - Asynchronous pins are classified first. A clock must hold the output at its other edge
       and while it is steady, in every state. The clock-gate form is a case of its own.
     - ``tests/test_discover_logic.py`` (a reset flip-flop, where RESETN is found as
       asynchronous before CLK as the clock). ``tests/test_clock_gate.py``: ICGx1's CLK, which
       forces GCLK low as an active-low reset would, is the clock of the clock-gate form once
       that form fits, and a latch's reset stays asynchronous; ``reports/arcs_vs_kit.md`` holds
       ICGx1 against the kit with no mismatch. DFFASRHQNx1 against the kit waits for its cell:
       ``project:cell:DFFASRHQNx1_ASAP7_75t_R``.
   * - R2
     - At a setup skew that brackets the boundary QN never switches, so the failed-point rule
       dropped the cell. Hidden-power and clock-only events have no output crossing either.
     - high
     - A failed point is a simulator failure or a missing crossing that the event must have.
       A probe that does not capture is a valid outcome. Still-output events split their static
       power at the input's crossing.
     - Still-output events: ``tests/test_measure.py`` (a crossing is required of an arc only)
       and the CLK and D events of ``make sample``. The search: ``tests/test_search.py`` (a
       probe that never captures below a skew is a boundary, not a failed point) and the
       setup, hold and pulse-width tables of DFFHQNx2 and DFFLQNx1 in ``make sample``.
   * - R3
     - A walk that started from the DC operating point could see QN as combinational.
     - medium
     - Discovery first fills a transition table from the all-zero vector. The Gray walk is then
       run after a sequence that has just written 0 and again after one that has just written 1.
     - ``tests/test_discover_logic.py`` (a flip-flop and a latch from both starting values,
       and a single walk that shows one output a vector) and ``tests/test_discover_cell.py``
       (DFFHQNx2 and DFFLQNx1 in ngspice, rising against falling edge, and DHLx1, whose
       operating point leaves Q high with CLK and D low, so one Gray walk from it reads
       Q = D + !CLK, while the walks after writing 0 and 1 find the latch).
   * - R4
     - The kit's tables are flat in the load (method A) and keep the clock energy in the arc, so
       the comparison with the kit compared unlike quantities.
     - high
     - Method A is the default. The kit comparison adds each library's prediction for the same
       event, over every pg group. signoff's rough energy items passed on ``make sample`` at
       commit 9f7b865, so no difference is declared.
     - ``pewter-arcs check energy-vs-kit`` in CI (``make energy-vs-kit``), with
       ``tests/test_energy_vs_kit.py``: one clock-only and one arc event of DFFHQNx2 against a
       hand sum of the kit's VDD and VSS entries, a median just past 40%, and a garbled events
       file, a library with no internal_power and a method B library, which must fail.
       Results in ``reports/energy_vs_kit.md``.
   * - R5
     - Judged on total energy, the replay hid a dropped clock subtraction under the load's
       C VDD², and a full C VDD² where half applies cancels over a rise and a fall.
     - high
     - The replay judges the cell's part edge by edge and always includes single edges at the
       lightest load.
     - ``pewter-arcs check energy`` in CI on a method A and a method B library
       (``make check-energy``), with ``tests/test_replay.py`` (hand sums in both settings, the
       fixed list, the worst pick in both orders, bounds just past 5% and 0.05 fJ). signoff's
       faults item plants ``tests/faults/drop_clock_subtraction.patch`` and
       ``tests/faults/full_cv2_where_half.patch``, and each must fail the replay. Results in
       ``reports/energy_replay.md``.
   * - R6
     - Leakage alone broke a 0.1% tail at SLVT SS, and a negative hidden-power event can never
       pass a relative test.
     - medium
     - The tail is tested on the current less its static part, against 1% of
       max(abs(E), 0.05 fJ).
     - ``tests/test_energy.py``: a negative event, a 200 nW static current, and a tail just past
       the floor, which fails. The replay's own tail test: ``tests/test_replay.py``.
   * - R7
     - The 10 to 90% window had no interval for still-output events, ran backwards on a falling
       output, and took a full-window clock energy off a truncated arc.
     - medium
     - The window is taken in time order, the clock energy over the same interval from the clock
       edge, and hidden power keeps the full window.
     - ``tests/test_window.py``: k from the thresholds, an ngspice RC bench on a rising and a
       falling output against the hand calculation, the window in time order, and the clock
       interval. ``reports/energy_window.md`` compares both windows on DFFHQNx2.
   * - R8
     - The budget undercounted the searches (SDFHx1 has 24 constraint tables).
     - high
     - Searches start from the neighbouring point with a narrow bracket, and budgets count by
       table and side state.
     - ``reports/runtime.md`` holds the runs and CPU time per table kind, per constraint table
       and side state, the runs per search (median and worst), and the CI time.
       ``tests/test_search.py`` holds a seeded bracket that misses on either side, and one with
       no boundary after its widenings, which is reported.
   * - R9
     - ``make lib``, the committed sample and the rebuilt check contradicted each other.
     - high
     - ``make sample`` writes the committed sample. The full library is neither committed nor
       in the rebuilt check.
     - signoff's rebuilt item in CI.
   * - R10
     - DFFHQNx2's output tables run to 92.16 fF while the header's template stops at 46.08 fF.
     - low
     - Each table takes the kit's indices for that cell and table.
     - ``tests/test_sample_library.py`` (every written table's indices equal the kit's) and
       ``tests/test_kit.py``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - D changes while CLK is high and the master is closed. At the next falling edge the master
       opens and flips with QN still. If the clock energy is measured only with D equal to the
       stored value, that flip is in no table. The case held: in the still-output runs of
       ``make sample`` at commit 9f7b865 the falling CLK at 5 ps takes 1.13 fJ (D=0, QN=0) and
       0.98 fJ (D=1, QN=1) where D differs from the stored value, against 0.72 and 0.74 fJ
       where it does not (``build/data/DFFHQNx2_ASAP7_75t_R_tt_events.csv``).
     - high
     - Every clock edge that leaves the outputs still is measured in every state of D and QN,
       and the clock pin's internal_power has ``when`` on both.
     - ``tests/test_sample_library.py`` (the flip is in CLK's fall_power at every slew) and
       the replay's fixed list, which holds this edge (``make check-energy``).
   * - S2
     - ``make lib`` writes cells and corners outside the CI sample with no accuracy gate, so a
       cell 15% off between grid points would be written and CI would stay green.
     - high
     - ``make lib`` must run signoff and every accuracy check per cell, flavour and corner, and
       leave out and list a cell that misses. Every required timed path that CI does not time
       keeps a pending row. Today ``make lib`` builds only DFFHQNx2, the CI sample.
     - ``project:check:make_lib_gates``, and the paths that CI does not time yet:
       ``project:check:paths/latch_into_flip_flop`` and ``project:check:paths/gated_clock``
       (both timed in CI now, the latter since ICGx1).
   * - S3
     - Where the right result is a still output (removal against an active reset, ICGx1 setup
       of a falling ENA and hold of a rising ENA), a delay-growth criterion has nothing to grow
       from and returns the wrong boundary or none.
     - high
     - Such a search judges the final stored state and the output's excursion, held below a
       stated share of VDD.
     - ICGx1's enable probes in ``tests/test_clock_gate.py`` and its setup of a falling ENA and
       hold of a rising ENA in the CI sample's constraint gate; removal waits for DFFASRHQNx1
       (``project:arcs:constraints/still_output``).
   * - S4
     - Which of the written figures does anything re-simulate? signoff's arcs item simulates
       pin capacitance, leakage and each pin's rise plus fall energy again, within a factor of
       1.35, which catches a factor of 2 and a wrong sign. It cannot see a swapped edge of
       hidden power, whose rise (about -0.04 fJ on D) and fall (about +0.045 fJ, figures of the
       design review of the architecture, C4) nearly cancel in the sum, nor the exact bound of
       a constraint.
     - medium
     - A second simulation per input pin kind and edge, to 10% or 3 aJ, comes with each cell
       (C4). The exact bounds of constraints come with the constraint arcs.
     - Clock pin: ``tests/test_second_simulation.py`` (one clock-only and one arc event of
       DFFHQNx2 against a deck written apart). D's hidden power: ``tests/test_hidden_power.py``
       (each edge in each state against a fine-step run, to 10% or 3 aJ, and the signs of the
       two edges with the clock high). Constraints: ``tests/test_constraints.py`` (direct runs
       at each setup and hold value of DFFHQNx2 at 5 ps, D rising and falling, plus and minus
       the search tolerance, fall on the two sides of the 10% growth).
   * - S5
     - Nothing tied the event data to the libraries: a row of the events file could disagree
       with the entry that a power engine reads, or its own terms could fail to add up.
     - medium
     - Every arc and clock row's ``method_a_fJ`` and ``method_b_fJ`` equal the entries of a
       method A and a method B library at the same grid point, and E_total less E_load less
       E_clock plus E_excess equals ``method_a_fJ``, within the rounding of six digits.
     - ``tests/test_eventcheck.py`` on the committed sample (with copies altered by 0.01 fJ in
       five columns, libraries in the wrong order, a garbled row and a point off the grid, all
       of which fail) and ``make check-events`` on the sample that CI builds.

Review of the changes after the first cell
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The clock-only ``when`` named D and the stored value only. On SDFHx1, SE=1 with SI equal
       to Q holds Q while SE=0 with D unlike Q moves it, yet both fell under one ``when``. On
       ICGx1 with the enable high, GCLK moves at both clock edges, so no clock-only event
       exists.
     - high
     - The ``when`` names every input of ``next_state``, every asynchronous pin and the stored
       value. Where the edge moves the output, the clock pin carries the E_clock that was taken
       off that state's arc. A clock gate's clock energy in the enabled state is the CLK to GCLK
       arc's own.
     - ``tests/test_characterise_picks.py`` (a synthetic scan flip-flop with a reset: the
       ``when`` names D, RESETN, SE, SI and QN, a holding and a moving state get different
       groups, and a function of an unknown pin fails). The energy replay covers DHLx1's edges
       in each side state, with the groups that carry rise_power only where D is unlike Q.
       The replay covers SDFHx1's and ICGx1's edges in each side state, ICGx1's enabled clock
       cycles among them, with no clock energy taken off its CLK to GCLK arc.
   * - C2
     - Mapping and timed paths are CI checks at every landing, yet the order of work put them
       after four more cells, although DFFHQNx2 alone supports a shift register.
     - high
     - Mapping and the first timed paths come right after the step settings, on DFFHQNx2.
     - ``make check-map`` and ``make check-paths`` in CI after signoff (the mapping of a
       four-stage shift register onto the sample, and its three register-to-register paths,
       OpenSTA against ngspice), with ``tests/test_mapcheck.py`` and
       ``tests/test_pathcheck.py``. The design gained two latches on DHLx1, and the path
       check a DHLx1 latch into a DFFHQNx2 flip-flop, a scan chain of two SDFHx1 and two
       DFFHQNx2 on a clock gated by ICGx1.
   * - C3
     - With full constraint grids, DFFHQNx2, DHLx1 and ICGx1 need 90 to 110 CPU minutes, 45 to
       55 minutes on 2 cores before any check (the reviewer's estimate at 1.2 s a run).
     - high
     - The CI sample writes constraint tables on a 3 by 3 grid of the kit's indices, and
       ``make lib`` the full grid. CI time is measured on 2 cores at every landing that adds
       work.
     - The 2-core CI time in ``reports/runtime.md``, and ``tests/test_sample_library.py``
       (every constraint table of the sample on the kit's first, middle and last points).
   * - C4
     - Hidden power of D is about -0.04 fJ rising and +0.045 fJ falling (the reviewer's
       figures), so the replay's
       0.05 fJ floor passes a factor of 2 and signoff's sum cannot see a swapped edge. The step
       settings were accepted on arc decks only. The 0.03 fJ history effect at the clock edge
       after a toggle is also under the floor.
     - high
     - One second simulation per input pin kind and edge, to 10% or 3 aJ. Each deck kind is
       checked against a fine-step run before it takes the step settings. Every measured edge
       follows a settled clock cycle, the toggle's excess at the next clock edge is added to
       the arc, and a whole-cycle replay must match.
     - The settings check per deck kind in ``reports/step_settings.md`` (``make step-report``)
       with ``tests/test_steps.py`` (each limit and a point just past it). The history:
       ``tests/test_history.py`` (the schedules that the plan builds) and the replay's
       whole-cycle point in ``make check-energy``. The hidden-power simulation per pin kind:
       ``tests/test_hidden_power.py``, with D's edges in the replay's fixed list.
   * - C5
     - ``abstol=1e-11`` in leakage decks was checked at TT only. At FF and 0 C the kit gives
       DFFLQNx1 108 pW (about 140 pA), where 1e-11 A is 7% of the current. At TT it is already
       too coarse: the least leakage of DFFHQNx2 in ``make sample`` at commit ec3a9d7 is 184.6 pW,
       264 pA, where 1e-11 A is 3.8%.
     - medium
     - abstol is set by corner, at most 1% of the least leakage current of the cell, and the
       leakage plan fails a cell whose least current is below 100 times it.
     - ``tests/test_steps.py`` (the check just past 1%, and a plan whose least current is just
       below 100 times abstol, which fails). Leakage of DFFLQNx1 at FF against a run with the
       default abstol comes with that corner: ``project:corner:ff``.

Review of the changes after the third cell
------------------------------------------

A reviewer who had only the requirements and the plan worked cases through the changes by
reading, arithmetic and the kit's Liberty, with no simulation. The rows below are those that
the work on cheaper searches and on constraint tables between points has taken up; D4 waits
for ``make lib`` to cut and write again (``signoff/pending``: project:check:make_lib_gates).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The kit's 7 by 7 constraint values cut to 3 by 3 miss half the bound in all 92
       constraint tables of the six cells, and a greedy refinement on them would end at 35 to
       49 points a table, which CI cannot hold.
     - high
     - Constraint tables are written on the kit's full grid and refined from their own values.
       CI's sample holds a fixed list of tables, each kind, criterion and clock edge at least
       once; ``make lib`` writes and gates the rest. Searches and probes got cheaper first
       (D2, D5 and saved states).
     - The constraint gate in CI on the sample's list (``make check-constraints``) and in
       ``make lib``; ``reports/runtime.md`` for the CI time.
   * - D2
     - A reference probe shared by setup and hold would mix output edges. On DFFHQNx2 at one
       CLK slew, setup of a rising D captures 1 (QN falls) and hold of a rising D captures 0
       (QN rises); the kit's two CLK to QN edges differ by 5% at 1.44 fF and 9% at 92.16 fF,
       so one reference would apply 5% or 15% growth instead of 10%.
     - high
     - The long-skew reference is keyed by constraint kind, pin and edge, the output edge the
       probe expects, the load, the side state and the related-pin slew, and by the
       constrained pin's slew where the delay runs from that pin (a latch's setup). One run
       a key serves every search with it.
     - ``tests/test_constraints.py``: setup and hold of a rising D on DFFHQNx2 expect opposite
       QN edges and have different keys, the key of a latch's setup follows the data slew,
       and a key is run once.
   * - D3
     - A refinement that stopped at its count would discard its evidence: centre searches that
       were not added are points the table never saw, and the gate's fixed points need not
       fall in that interval (on the kit's DFFHQNx2 hold fall cut to 3 by 3 the bilinear value
       is 8.7 ps optimistic at 320 and 160 ps).
     - high
     - Refinement decides from the table's own values, by the parabola through the three
       nearest grid values at each interval's centre, without searching. Every centre that is
       searched is added to the table, up to two an axis, so no search is left unjudged; a
       table whose estimate is still over the bound is left out and listed.
     - ``tests/test_constraints.py``: the estimate against a hand calculation on a line whose
       points all differ, the bound just past its limit, the worst line in either order, a
       gentle table that gains nothing, a bent axis whose searched centre is in the table,
       and a table that cannot be brought within the bound, which is listed.
   * - D5
     - Brackets seeded from whichever neighbours had finished made the tables depend on the
       pool: builds with different worker counts would differ in searches, and signoff's
       rebuilt check would fail on a clean landing.
     - high
     - Each point is seeded from neighbours that a fixed order names (the plane through the
       three before it inside a table, the line through the two before it along the first
       row or column) and waits for them.
     - ``tests/test_constraints.py``: a made-up boundary whose probes end in a seeded random
       order gives the same tables with one worker and with four; ``make check-workers`` in
       CI builds the sample again with one worker and compares it byte for byte.

Found by measurement
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The kit comparison used each library's VDD groups. The kit splits every event between
       VDD and VSS groups and OpenSTA adds both, so on VDD alone the kit reads about half of our
       measured energy and the 40% median would fail on a convention.
     - high
     - Each library's prediction adds every pg group, as a power engine does.
     - ``tests/test_energy_vs_kit.py``: the sum of both of the kit's groups for one event
       against a hand sum, and the clock cycle of one DFFHQNx2 at 1 GHz against OpenSTA's
       ``report_power``, for the kit's library and for our sample.
   * - M2
     - With D's hidden power written, the kit comparison read D's tables 133% (rise) and 251%
       (fall) off at the median (``make energy-vs-kit`` on a trial library from the cached
       runs of commit df23f8c). The kit's VDD group of an input pin's event holds about half
       of our VDD energy, as in M1, but its VSS group counts the current into VSS at VDD, so
       the two together hold the VDD energy plus half of VDD times the charge that the moving
       input passed into the cell. On D with the clock high that term is larger than the
       energy and flips its sign.
     - high
     - The kit comparison adds half of VDD times the pin's charge, measured in the same run
       and written to every event row (``Q_pin_fC``), to our prediction. The term cancels over
       a rise and a fall. Without it ``reports/energy_vs_kit.md`` at commit 8c2c2e2 (DFFHQNx2)
       read 11.0% and 19.9% on CLK's still events (fall, rise) and 7.3% and 10.4% on the arcs;
       with it, at commit 49a3b10 (DFFHQNx2 and DFFLQNx1), the same report reads 2.1% and
       1.6% on CLK's still events, 1.8% and 1.4% on the arcs, 6.4% and 13.8% on D, and 2.1%
       overall.
     - ``tests/test_energy_vs_kit.py`` (the term from its definition on a rising and a
       falling clock edge) and ``make energy-vs-kit`` in CI; ``reports/energy_vs_kit.md``.
   * - M3
     - Constraint tables between points. At eight points off the 3 by 3 sample grid, own
       searches to 0.25 ps differed from the bilinear value by up to 4.7 ps, three of them
       optimistic by more than 2 ps; at twelve grid points the written values were within
       0.75 ps, eight of them on the optimistic side.
     - high
     - Full grids with refinement, the passing end of each search's final bracket written,
       and the constraint gate: direct searches from whole runs at fixed points off the grid,
       held to 5% or 2 ps.
     - ``make check-constraints`` in CI; ``tests/test_constraints.py``: direct runs at the
       written value of one table of each kind per cell pass, and one tolerance short fail;
       ``tests/test_constraint_gate.py``: a sample copy with one entry moved by 3 ps fails.
   * - M4
     - DFFHQNx2's high pulse. A second simulation written apart from the project failed at the
       written min_pulse_width (rise_constraint) at four points, 0.9 to 2.9 ps short, while
       DFFLQNx1's and DHLx1's pulses agreed within 0.4 ps.
     - medium
     - Not reproduced here. Direct whole runs of our own probe capture at every written pulse
       width of the sample's pulse tables at 5 ps and fail 0.5 ps short of it, and the gate's
       direct searches agree within 0.31 ps on DFFHQNx2's pulse tables and within 0.75 ps on
       every pulse table of the sample (``make check-constraints`` in CI at commit ab16297).
       The fourth review found the cause, the output load (M9 and E4 of the review after the
       fifth cell): the second simulation ran at 0.72 fF and our probes at 1.44 fF.
     - ``tests/test_constraints.py``: a direct run at each written pulse width of the sample
       (DFFHQNx2 high and low, DFFLQNx1 high and low, DHLx1 high) captures.
   * - M5
     - Two characterisations of DHLx1 in one build folder both exited 0 and ran 233 decks
       twice, and their library differed from a single run's in 105 lines (leakage by up to
       8.2%). One run read the other's half-written run folders, and ``check energy`` passed
       the result.
     - high
     - A run folder is filled under a temporary name and renamed into place once its raw file
       has been read whole, with a mark of the raw file's size and digest; a folder without
       the mark or whose raw file no longer matches it is run again. A build folder serves
       one command at a time: the command holds a lock for its whole run, and a second one
       stops with exit status 2 and names the process that holds it.
     - ``tests/test_runs.py``: two ``characterise`` runs started together, of which one stops
       naming the other, and run folders without their mark, with a raw file cut short or
       altered, or half-made, which are run again.
   * - M6
     - Leakage at the operating point. Read at VDD it lay 6.3 to 9.4% above a 2 us hold in the
       four CLK-low states of DFFHQNx2, and the sum of all source currents was 25 to 33 pA
       instead of zero. On SDFHx1 the 200 ns hold failed with "timestep too small" in two
       CLK-low states and ran over 9 minutes in the CLK-high states.
     - high
     - The DC solution lets current leave the nodes near VDD to ground through no element of
       the deck. With every node raised by 1 V that current grew by 41 pA at VDD and 3 pA at
       VSS, and with a 1 pS shunt from every node VDD's current rose by over 20% while the
       current that returns through VSS and the low inputs moved under 1%. Leakage is read
       there, at the operating point after a 5 ns set-up hold; a retry solves with the sparse
       solver, which converges in a CLK-low state of SDFHx1 where KLU gives NaN. The state is
       checked at every gate node that the set-up left at a rail.
     - ``tests/test_leakage.py``: the shunt second simulation, the reading on both sides with
       inputs high and low, a missing source current, and an operating point moved just
       inside and just past a tenth of VDD at a gate node.
   * - M7
     - SDFHx1's transients took about 7.5 Newton iterations a time point long after their
       last edge at the default abstol, so its set-up runs took 5 to 35 CPU s.
     - medium
     - ``abstol=1e-11`` in the transient templates: 2.8 iterations a point and 2.6 times less
       CPU on the same set-up run. The leakage decks keep the corner's abstol.
     - ``pewter-arcs check steps`` on every cell of the sample (``reports/step_settings.md``).

Review of the changes after the fifth cell
------------------------------------------

After SDFHx1 and ICGx1 landed, a fourth review simulated the cells at commit 7e917f1 with decks,
a raw reader and a bisection written apart from the project, and read the changed plan against
the brief. Its ids are kept here. Its M7 to M12 are its own and are not the M6 and M7 of
"Found by measurement" above, which this project found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The replay kept a history of its own (a settled cycle into the state) where the
       library's decks chose another, so a right library could fail the replay.
     - high
     - One function, ``Navigator.history``, gives the lead-in of every measured edge, and the
       still-output decks, the arc decks, the constraint probes' set-up runs and the replay
       all walk it. The spread over other histories is measured by ``make lib``
       (``pewter-arcs report-history``) and reported, not gated.
     - ``tests/test_history.py``: the replay and the still deck take one lead-in for SDFHx1's
       rising SE; ``tests/test_replay.py``: every replay point ends with the lead-in of its
       measured edge; ``reports/energy_history.md``.
   * - E2
     - A held cycle at the pin's opposite level writes the stored value where the edge moves
       the input towards it (DFFHQNx2's D rising with QN at 0), so the deck would land in the
       other state unseen.
     - high
     - The opposite edge comes after the cycle's capturing edge there, and where the stored
       value was captured from a level that another input no longer holds, that input moves
       after the capture as well. Every deck checks the outputs just before the measured edge.
     - ``tests/test_history.py``: D rising with one stored keeps it through the lead-in on a
       rising and a falling flip-flop, a latch, the scan flip-flop and the clock gate; the
       lead-ins of a falling-edge flip-flop; no lead-in is an error; a deck whose output is
       wrong just before the measured edge fails.
   * - E3
     - Kit sums near zero in the per-kind medians reach several hundred percent.
     - low
     - Not taken: the per-kind medians pass on the sample, and the gate is the overall median.
     - The histograms of ``reports/energy_vs_kit.md``.
   * - E4
     - The constraint load was checked at the wrong end. A flip-flop driving one D pin sees
       about 0.5 fF, below DFFHQNx2's lightest table load of 1.44 fF, where the probes ran.
     - high
     - Probes drive the smallest input capacitance written in the library, taken after every
       cell's pin capacitance is measured and stated in the library's comment. The gate reads
       the same figure from the file's pins. ``make lib`` also runs each pulse-width and
       still-output point at the cell's max_capacitance, waiting 200 ps plus three of the
       slowest output transitions there, searches that load where the probe-load value fails,
       writes the worse value, and the gate judges those tables at both loads.
     - ``tests/test_probe_load.py``: one direct run at the written high pulse of DFFHQNx2 at a
       5 ps clock slew captures at the probe load, 1.44 fF and 92.16 fF;
       ``make check-constraints`` in CI at the probe load.
   * - E5
     - DFFASRHQNx1 adds about 650 s to the 2-core CI before its constraints, and the history
       spread and heavy-load searches would add more.
     - high
     - The history spread and the heavy-load searches run in ``make lib`` only. The saving
       that makes room for DFFASRHQNx1 comes with that cell (``signoff/pending``:
       project:cell:DFFASRHQNx1_ASAP7_75t_R).
     - ``reports/runtime.md``: the 2-core CI of this change.
   * - M7
     - Hidden power depends on history. SDFHx1's rising SE missed the replay bound at two
       drawn points, and its falling D with CLK, SE, SI and QN low took 0.681 to 0.819 fJ
       over 20 lead-ins.
     - high
     - E1 and E2. Both points join the replay's fixed list (``replay.NAMED_POINTS``).
     - The replay in CI (``make check-energy``, REPLAY_FIGURE); ``reports/energy_history.md``
       (SPREAD_FIGURE).
   * - M8
     - SDFHx1's QN groups held one edge each, because their ``when`` named D, so OpenSTA gave
       each QN toggle half its energy.
     - high
     - Output groups hold both edges, and their ``when`` names only pins that hold still and
       do not decide the edge. The one group whose state allows one edge only (ICGx1's GCLK
       when !ENA * !SE) is named in the README.
     - ``tests/test_output_groups.py``: OpenSTA's output internal power of one instance of
       each sample cell against a hand sum, within 1%, and a copy with one group cut to one
       edge fails. ICGx1's instance is a listed miss (``signoff/pending``:
       project:check:output_power_ICGx1).
   * - M9
     - The load explains M4. The third review's second simulation ran at 0.72 fF and our
       probes at 1.44 fF. Our direct searches of DFFHQNx2's high pulse at a 5 ps clock slew
       give 54.3 ps at 0.414 fF, 53.9 ps at 0.5 fF, 49.8 ps at 1.44 fF and 43.1 ps at
       92.16 fF, against 50.2 ps written at 7e917f1. A run that ends 400 ps after the pulse at
       92.16 fF leaves QN still falling and seems to need 68.1 ps.
     - medium
     - E4.
     - As E4.
   * - M10
     - ICGx1's setup of a falling enable was searched after a disabled cycle, where in use it
       follows an enabled one; the review found it 1.1 to 1.9 ps shorter after the enabled
       cycle.
     - medium
     - The lead-in of a falling ENA is its rising edge and then an enabled cycle, in which
       GCLK comes back. With our probe the table moved the other way: after the enabled
       cycle it is 0.14 to 1.25 ps longer at every point (0.64 ps at the median) (``pewter-arcs report-change`` of the
       sample at 7e917f1 against a build of the same code with only the lead-in changed).
     - ``reports/constraints_vs_kit.md`` and the gate on the rebuilt sample.
   * - M11
     - The leakage residue is rounding: near 0.7 V the netlist's 10 uOhm resistors and the
       model's 1 mOhm clamp leave a node's current known to about 11 pA.
     - medium
     - Leakage is still read at VSS and the inputs held low; the README gives the cause and
       says that the inputs held high are included (0 to 7.27 pA, up to 2.83% on SDFHx1, at
       7e917f1). The step check's miss on SDFHx1 is the same rounding inside the cell and
       stays listed (``signoff/pending``: project:check:leakage_steps_SDFHx1).
     - ``tests/test_leakage_bench.py``: 250 pA through two 10 uOhm wires reads +2.14% at VDD
       with KLU and -1.05% with the sparse solver, and exactly at VSS.
   * - M12
     - ICGx1's CLK to GCLK rise_power is zero in the kit, and its 147 events were left out of
       every median.
     - low
     - Events whose every kit entry is zero count as misses in the overall median and are
       listed apart in the per-kind table with the reason.
     - ``tests/test_energy_vs_kit.py``: two zero entries move an overall median from 39.99%
       to 40.01%, which fails, and another set leaves it at 30%, which passes.

Found by a new user's trial
---------------------------

A trial of commit 7e917f1 from a fresh clone, with the README alone, found the case below; the
other cases of that trial were faults of the command line and are covered by its tests.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A library of DHLx1 alone fails the kit comparison on D's rise_power with the output
       still (median 68.5% at commit e94791a). The kit writes one group of D, when !CLK, for
       both levels of Q. With Q low the node between D's NMOS and the clocked NMOS holds
       0.52 V from the last open phase and D's rise discharges it into VSS.
     - low
     - None to our entries: a second simulation with a 0.25 ps step agrees with both states
       within 0.001 fJ, and the kit's VDD and VSS groups lie within 5% and 8% of our Q-high
       event. The per-kind gate stays, and the report lists medians per cell with a mark over
       40%.
     - ``tests/test_kit_energy_event.py``, ``tests/test_energy_vs_kit.py`` (medians per cell),
       and the second-simulation section of ``reports/energy_vs_kit.md``.

Found while building DFFASRHQNx1
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - Discovery took a pin as asynchronous only where it forced the output at every vector of
       the other inputs, so neither SETN nor RESETN qualified (each loses to the other while
       both are low) and discovery stopped with no clock.
     - high
     - A set of pins is asynchronous where each forces a constant while the others are
       inactive and, with all of them inactive, the output holds state that another input
       writes. The value with both active is written as ``clear_preset_var1``.
     - ``tests/test_discover_asynchronous.py``; ``test_set_and_reset_against_the_kit`` in
       ``tests/test_discover_cell.py``.
   * - A2
     - RESETN falling with QN low has no lead-in under the held and moving rules, because
       RESETN low forces QN high; the clock's lead-in into D=0 QN=0 moved SETN, the first in
       string order, rather than D.
     - medium
     - A capturing tier for set and reset pins (the cycle after the release captures the
       value), and lead-ins that move another set or reset pin only where no other exists.
     - ``tests/test_asynchronous_arcs.py``.
   * - A3
     - The replay's single RESETN falling edge with CLK=1 D=0 SETN=1 misses by 0.065 fJ: the
       arc carries the 0.0745 fJ excess of the CLK fall that follows, which a single edge does
       not see; the whole cycle passes.
     - medium
     - Open; the cell stays out of the CI sample (``signoff/pending``:
       project:cell:DFFASRHQNx1_ASAP7_75t_R).
     - The replay on a trial library.
   * - A4
     - SETN's and RESETN's still events miss the per-kind median against the kit (124.5%,
       73.1%, 40.5%). Ours agree with a second simulation within 0.0011 fJ; the kit's sum holds
       charge that SETN's edge moves through RESETN's source, which the comparison leaves out.
     - medium
     - Open; the cell stays out of the CI sample (``signoff/pending``:
       project:cell:DFFASRHQNx1_ASAP7_75t_R).
     - ``bench/kit_energy_event.py`` on the trial library.
   * - A5
     - The memory walks compare the outputs after writing 0 and after writing 1 position by
       position, and the two leading sequences can end at different input vectors, so the
       first positions compare different inputs. ICGx1's verdict that GCLK holds state rests
       on that comparison.
     - low
     - Open: found by reading, no case written yet. Every cell's discovered description
       matches the kit's (``reports/arcs_vs_kit.md``).
     - None yet.
   * - A6
     - The Budgets figure for ngspice's start-up (0.005 CPU s of a 0.14 CPU s probe) is low:
       the restarted DFFLQNx1 hold probe with its transient removed took 0.022 CPU s against
       0.148 for the whole probe, 20 runs each on one core, so several probes a process could
       save up to about 15% a probe.
     - low
     - Not taken yet; the still-output runs restarted a state were the lever kept.
     - ``reports/runtime.md``.


Found by a second simulation of pin charge
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Pin capacitance came from still outputs alone, so c2948af's sample wrote ICGx1's enabled
       CLK 22.9% and DHLx1's open-latch D 16.1% below a second simulation.
     - high
     - Arc runs' pin charge joins the largest.
     - ``tests/test_pin_capacitance.py``.
