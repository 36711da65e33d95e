# Runtime of the sample cells at TT

Every run is one ngspice process on one thread in its own folder, and the pool runs one worker
a core. A delay-table point is one run that measures both output edges. Since commit ec3a9d7
every characterisation deck sets `.option trtol=0.15 chgtol=1e-16` and caps the step at 10 ps
(leakage: 10 ps over each edge, then growing to 1 ns). Before it, arc runs stepped at most a 25th
of the expected output slew, within 1 to 2 ps, and still-output and discovery runs at 1 and 2 ps.
Since the same commit every measured edge follows a clock cycle that held the outputs, and each
arc event is followed by the next clock edge, whose excess over the settled clock-only energy is
booked to the arc. An arc point now simulates 12 edges over 4.1 ns where it simulated 7 over
2.5 ns (40 ps, 11.52 fF), which takes back part of what the step settings gain.

## Pin capacitance from every state

Since 7c97fa9 each input's rise and fall capacitance is the largest pin charge of its still and
arc events. The arc runs already measured that charge, so no run was added: `make sample` on the
run cache of c2948af's sample made no new run, and only 12 capacitance figures of each library
moved.

The 2-core CI of 7c97fa9 (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean
clone, nothing else running on the machine) passed in 1,213 s. Its 726 tests took 443 s beside
the sample build, and the five cells took 733 s of wall time and 1,102 CPU s. The same decks took
2,545 CPU s in the CI of ac58d5f below, so the machine of 7c97fa9's CI runs them in 0.43 of the CPU
time, and the two CI figures compare two machines, not two commits.

## Still-output runs a state, and DFFASRHQNx1

Since commit a39c0be a still-output table makes one run a state and slew, each restarted from
the state that one set-up run left 60 ps before the edge; the set-up run walks the synchronising
walk, the path to the history's entry and the lead-in, as the replay does, and serves every slew.
Before it, one run a slew walked every state in turn. Runs and CPU s of the still-output runs
(`by_kind` of the characterisation report, R TT, 3 workers on cores 2 to 4, fresh build folders,
the working tree before a39c0be against 8766193; "after" counts the set-up runs):

| cell | before: runs, CPU s | after: runs, CPU s |
|---|---|---|
| DFFHQNx2 | 14, 42.3 | 112, 21.7 |
| DFFLQNx1 | 14, 40.5 | 112, 22.3 |
| DHLx1 | 14, 13.2 | 64, 7.1 |
| SDFHx1 | 28, 434.1 | 960, 259.4 |
| ICGx1 | 21, 75.6 | 232, 39.7 |
| total | 91, 605.8 | 1,480, 350.3 |

SDFHx1's D table alone, all seven slews from a fresh build folder, with `farm-bench -n 5
--warmup 1 --pin 2,3,4`, the two codes in turn: median 72.1 CPU s and 25.9 s of wall time
after, 120.9 and 53.3 before, ratios 0.597 and 0.486. The restarted still runs were held against
the same runs made whole on DFFHQNx2 and SDFHx1 (within 0.16 and 0.30 aJ) and the whole runs
against fine-step runs (worst SDFHx1 SE, 40 ps, rising: 3.20 aJ against 3.34 aJ), with
`steps.run_check` on those two kinds before a39c0be; the full `pewter-arcs check steps` was not
run. The sample moved by at most 0.00399 fJ of energy and 0.245 ps of constraint
(`pewter-arcs report-change` of the committed sample at 8766193 against a39c0be's), the
constraint probe load from 0.413778 to 0.413508 fF with the pin capacitance.

ngspice's start-up is a small lever. A restarted DFFLQNx1 hold probe took 0.148 CPU s, the same
deck without its transient (the OSDI model, model card and netlist loaded) 0.022 and an empty
deck 0.008, 20 runs each on one core, so several probes a process would save up to about 15% a
probe. It was not built.

DFFASRHQNx1 is in `make lib` and not in the CI sample. From an empty build folder at a39c0be on
two cores (`taskset -c 0,1`, 2 workers, while `make lib` ran on cores 2 to 7), with the three
tables the sample would take (recovery and removal of RESETN when D * SETN, RESETN's low pulse
when CLK * SETN), it took 741 s of wall time and 1,411 CPU s:

| table kind | runs | CPU s |
|---|---|---|
| arcs (CLK, RESETN and SETN to QN, 49 points each of four arcs) | 196 | 934 |
| constraint searches (three tables) | 578 | 207 |
| still output (4 pins, 7 slews, one run a state) | 496 | 147 |
| calibration | 8 | 64 |
| set-up runs | 31 | 36 |
| discovery | 19 | 22 |
| leakage (20 operating points) | 20 | 1 |
| whole cell | 1,348 | 1,411 |

With its replay (236 runs, 393 CPU s on a one-cell copy of a trial library), sign-off and path
the cell would have added about 1,000 s to the 2-core CI on the machine of that session. The
CI of 7c97fa9 (above) leaves 1,487 s under the 2,700 s that the project holds, so time no longer
keeps the cell out of the sample; its two gate misses do (`signoff/pending`:
project:cell:DFFASRHQNx1_ASAP7_75t_R).

`make lib` of the six cells, as its commands at a39c0be in a clean clone on cores 2 to 7 with
6 workers, its build folder seeded with the run folders of the rebuilt sample and of trial
builds of DFFASRHQNx1, took 48 min 17 s of wall time for `characterise` with
`--heavy-load-constraints`, `report-history`, `check constraints` and `check map`. New runs of
`characterise` (the characterisation report's `runs` and `cpu_seconds`; runs read back from the
seeded folders are not counted):

| cell | new runs | CPU s | of which constraint searches, runs |
|---|---|---|---|
| DFFHQNx2 | 679 | 223 | 671 |
| DFFLQNx1 | 714 | 203 | 706 |
| DHLx1 | 217 | 45 | 212 |
| SDFHx1 | 7,281 | 2,815 | 7,223 |
| ICGx1 | 3,168 | 898 | 3,155 |
| DFFASRHQNx1 | 7,395 | 2,973 | 7,376 |

The constraint gate passed on all 310 points (`reports/constraint_gate_lib.md`, worst DFFHQNx2's
high pulse when D at 56.57 ps, +2.367 ps against 2.969 ps), the mapping check passed with two
set-and-reset registers on DFFASRHQNx1, and the library again left out ICGx1's min_pulse_width of
CLK when ENA + SE (`signoff/pending`: project:check:heavy_load_pulse_ICGx1).
`reports/energy_history.md` and `reports/constraints_vs_kit_lib.md` were made again at fe92ed4
on the same build folder and library, after set and reset pins joined the hidden-power pins of
the history report (each 1 to 2 min on cores 2 to 7).

The 2-core CI of ac58d5f (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean
clone, nothing else running on the machine) passed in 2,924 s (48.7 min), over the 45 minutes
that the project holds, on the machine of that session. Its 715 tests took 1,167 s
beside the sample build and 689 s alone on two cores; the sample's five cells took 1,698 s of
wall time and 2,545 CPU s, and their runs stretched beside the tests (SDFHx1's 49 arc runs, the
same decks as at 8766193, 399 CPU s against 222; its still-output runs 426 CPU s in 960 runs
against 443 in 28, where the same lever measured 259 against 434 on three free cores). Every
check passed, with `SIGNOFF PASS pewter: 6 passed; not applicable: lock, spec, goals`.

The 2-core CI of fe92ed4 (a clean clone, `taskset -c 0,1`) passed in 2,725 s while `make lib`
and then `report-history` ran on cores 2 to 7 for its first 20 minutes: 715 tests in 1,147 s
beside the sample, whose five cells took 1,617 s of wall time and 2,394 CPU s, and the replay
671 CPU s. The same decks ran far slower than in the CI of 8766193 (SDFHx1's 49 arc runs 382
against 222 CPU s, the replay's 454 runs 671 against 391), so that run measured the load more
than the change.

The 2-core CI of 8766193, the recovered work of issues 26 and 27 (`HOME=$(mktemp -d) CI=true
taskset -c 0,1 bash .ci/run` in a clean clone, other runs on cores 2 to 7 for most of it),
passed in 1,885 s with 627 tests in 565 s beside the sample. Commits e94791a, ad0eed7, 294d985
and 2e51580, which the sections below name, were made in a session whose hand-in was cut off;
their work landed as 8766193.

## Lead-ins, output groups and the probe load

At commit e94791a every measured edge follows its own lead-in (README, Energy), constraint
probes drive the library's smallest pin capacitance (0.413778 fF in the sample), every cell's
tables but the constraints are made before any constraint table, and the replay holds two more
fixed points. The 2-core CI at that commit (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run` in a clean clone, nothing else running on the machine) passed in 2,364 s, against
2,646 s at 867842c. Its sample (`build/reports/pewter_asap7_R_tt_sample.json`) took 1,507 s of
wall time and 2,443 CPU s in all, beside the tests (584 passed, 610 s):

| cell | runs | CPU s | wall s | still-output runs, CPU s | constraint runs, CPU s |
|---|---|---|---|---|---|
| DFFHQNx2 | 744 | 281 | 181 | 14, 53 | 646, 163 |
| DFFLQNx1 | 730 | 244 | 153 | 14, 51 | 632, 128 |
| DHLx1 | 1,540 | 280 | 164 | 14, 15 | 1,396, 197 |
| SDFHx1 | 677 | 1,081 | 719 | 28, 510 | 459, 148 |
| ICGx1 | 1,026 | 556 | 290 | 21, 115 | 908, 197 |

The replay took 472.5 CPU s for its 454 points (both libraries), signoff's planted faults
188 s, and every check passed.

The same CI at 294d985, which adds the new user's repairs (issue 27) and their tests, passed in
2,648 s (44.1 min), again with nothing else running: its 627 tests took 888 s beside the sample
(610 s for 584 at e94791a), among them a stopped characterisation, the second simulation of
DHLx1's hidden power and the OpenSTA sums of output power, and the sample took 1,719 s of wall
time and 2,750 CPU s for the same decks. The replay took 519.5 CPU s and the planted faults
197 s. That leaves 52 s under the 45 minutes, so the next work that CI takes on must come with
a saving. The lead-in adds the pin's opposite edge to each still-output
event, and SDFHx1's still-output runs stay the largest single item (510 CPU s in 28 runs).

`make lib` of the same code, run as its four commands in a worktree of e94791a on cores 0 to 3
with 4 workers, its build folder seeded with the sample's run folders: `characterise` with
`--heavy-load-constraints` took 13 min 53 s of wall time and 10,773 new runs (3,053 CPU s, of
which SDFHx1's constraint searches 7,209 runs and 2,155 CPU s), `report-history` 5 min 49 s,
and `check map` passed. The library left out ICGx1's min_pulse_width of CLK when ENA + SE, whose
heavy-load search found no boundary (signoff/pending: project:check:heavy_load_pulse_ICGx1).
The first `check constraints` on it failed 32 of 198 points, all of them whole runs at the
heavy load whose lead-in moved the output into that load with a light probe's wait; with the
wait fixed at ad0eed7 the gate passed all 198 points (`reports/constraint_gate_lib.md`, 10
min of wall time on cores 2 to 5).

## ICGx1

ICGx1 joined the CI sample at commit 965db3a, with four constraint tables of its own: ENA's
setup, rising and falling, and hold, rising, each when !SE, and CLK's high pulse when ENA + SE,
which holds the worst of three states whose tables are searched but not written. Its runs in
the 2-core CI at that commit (`build/reports/pewter_asap7_R_tt_sample.json` of
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean clone, nothing reused, while
other characterisations ran on cores 2 to 7):

| table kind | runs | CPU s |
|---|---|---|
| CLK to GCLK arcs (49 points, 7 sensitising states a point) | 49 | 184 |
| still output (clock-only and hidden power, 3 pins, 7 slews) | 21 | 123 |
| constraint searches (3 tables and the 3 pulse states) | 887 | 288 |
| calibration | 2 | 22 |
| set-up runs | 19 | 15 |
| discovery | 15 | 11 |
| leakage (12 operating points) | 12 | 1 |
| whole cell | 1,005 | 644 (340 s wall) |

The `make lib` commands at 17367bd (`characterise` of the five cells, `check constraints` and
`check map` on its library, cores 2 to 5, 4 workers, a fresh build folder) wrote every table and
left none out, and the gate passed on all 202 points (`reports/constraint_gate_lib.md`); the
three commands took 2,679 s of wall time, 1,973 s of it characterisation:

| cell | runs | CPU s | constraint searches |
|---|---|---|---|
| DFFHQNx2 | 1,400 | 594 | 1,298 runs, 428 CPU s |
| DFFLQNx1 | 1,398 | 532 | 1,296 runs, 380 CPU s |
| DHLx1 | 1,530 | 377 | 1,385 runs, 259 CPU s |
| SDFHx1 | 7,973 | 4,594 | 7,717 runs, 3,368 CPU s |
| ICGx1 | 2,406 | 1,087 | 2,279 runs, 705 CPU s |

ICGx1's constraint tables are setup and hold of ENA and SE, rising and falling, in their one
side state each (8 tables, 1,892 runs), the pulse class when ENA + SE, high and low, made of
three states each (387 runs), and the low pulse when !ENA * !SE (59 runs). Refinement added no
point to any of them. The same cell on its own (`characterise ICGx1 --made-by "make lib"` at
965db3a, 5 workers on cores 2 to 6) took 253 s of wall time and 1,076 CPU s.

2-core CI with ICGx1 (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in clean clones):

| commit | CI s | what it held |
|---|---|---|
| 965db3a | 3,070 | ICGx1 in the sample with its four tables, the gated pair in the path check; `make lib` and the step check ran on cores 2 to 7 throughout, and the tests took 788 s beside the sample build |
| 867842c | 2,646 | the same code with the reports and two test helpers, nothing else running on the machine; tests 581 s (502 tests) beside the sample build, whose five cells took 1,652 s of wall time (ICGx1 330 s), the replay 450 points, SIGNOFF PASS with faults 201 s, every check PASS |

The quiet run holds the 45 minutes with 54 s to spare, so the next cell or table that CI takes
on must come with a saving.

## SDFHx1, leakage at the operating point and the restarted replay

SDFHx1 joined the CI sample at commit 260f96c, with the table of SI's setup, rising, that holds
the worst of its two side states, and those two tables. Its runs in the 2-core CI at that commit
(`build/reports/pewter_asap7_R_tt_sample.json` of `HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run` in a clean clone, nothing reused), with a second table then, SE's hold, falling, when
D=1 SI=0, which the list dropped at 5b48002:

| table kind | runs | CPU s |
|---|---|---|
| still output (clock-only and hidden power, 4 pins, 7 slews) | 28 | 498 |
| CLK to QN arcs (49 points, 8 sensitising states a point) | 49 | 341 |
| constraint searches (3 tables and the worst-state table) | 698 | 301 |
| discovery | 67 | 88 |
| set-up runs | 37 | 61 |
| calibration | 2 | 21 |
| leakage (32 operating points) | 36 | 10 |
| whole cell | 917 | 1,319 (702 s wall) |

Every transient template sets `abstol=1e-11` since 260f96c (README, Simulator settings),
because Newton took about 7.5 iterations a time point on SDFHx1 long after its last edge at the
default 1e-12 A, and the fine-step reference and the replay's templates followed, because at
1e-12 A SDFHx1's runs stopped with "timestep too small". On the three earlier cells the change
moved the sample by at most 0.043 ps of delay, 0.164 ps of slew, 0.0007 fJ of energy, 0.26 ps of
constraint and 0.0005 fF of capacitance (`pewter-arcs report-change` of the sample at 3082674
against that of 260f96c without SDFHx1).

`make lib` at 4bb2ac3 (cores 2 to 7, 5 workers, a fresh build folder) wrote every table of the
four cells and left none out; the gate passed on all 172 points (`reports/constraint_gate_lib.md`),
in 1,497 s of characterisation and 645 s of gate, wall:

| cell | runs | CPU s | of which constraint searches |
|---|---|---|---|
| DFFHQNx2 | 1,400 | 526 | |
| DFFLQNx1 | 1,398 | 482 | |
| DHLx1 | 1,530 | 314 | |
| SDFHx1 | 7,973 | 3,931 | 7,717 runs, 3,081 CPU s, 56 tables |

SDFHx1's 56 tables are 24 setup and hold tables in a side state, 12 that hold the worst of two
(their own runs are the searches at the slews that one side state's refinement added and the
other's did not: 41 to 261 a table), 16 pulse tables in a state and the 4 pulse classes made of
them.

Leakage is the operating point since 260f96c (README, Leakage). `bench/leakage_operating_point.py`
at 4bb2ac3 in fresh build folders: a state costs 0.89 CPU s at the median and 1.00 at worst on
DFFHQNx2 (8 states), where the 200 ns hold took 49.9 CPU s at worst, and 1.45 and 2.92 on SDFHx1
(32 states); the worst SDFHx1 states are those where KLU gives NaN and the sparse solver solves
the retry, so the target of 2 CPU s at worst is unmet there.

The energy replay starts each point from a set-up run since ea2e034 (README, Sign-off). On the
sample at 4bb2ac3 it took 529 CPU s for 364 points (both libraries), against 1,635 CPU s for 388
points of whole runs, and the measured energy of every common point agreed within 0.0001 fJ.

Still-output decks step at most 5 ps since 8c26c32, because at 10 ps the step check missed on
SDFHx1's hidden power of SI (`reports/step_settings.md`). `make sample` at 8c26c32 on cores 2 to
7 ran the still decks again in 52, 50, 22 and 567 CPU s for DFFHQNx2, DFFLQNx1, DHLx1 and
SDFHx1, where the 2-core CI at 260f96c took 33, 52, 17 and 498 at 10 ps (other runs shared
cores 2 to 7, so the figures are not a bench).

2-core CI (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in clean clones, other runs on cores 2
to 7):

| commit | CI s | what it held |
|---|---|---|
| 260f96c | 3,163 | SDFHx1 in the sample with two scan tables, replay of whole runs, every step one after the other; tests 572 s |
| d8a566f | 2,544 | one scan table, the replay from set-up runs (516 CPU s), still decks at 5 ps, the tests beside the sample build (their 431 took 639 s there) and the path check beside the replay; SIGNOFF PASS, faults 201 s |

## Constraint tables on the full grid, refined and gated

Since commit cfc326d each search writes the passing end of its final bracket, every constraint
table is written on the kit's full grid and refined between its points, and the gate searches
each table directly at fixed points off its grid (README, Constraints). CI's sample writes a
fixed list of thirteen constraint tables instead of every table on 3 by 3 grids.

`make lib` at ab16297 (cores 0 to 5, its runs reused from the sample where the decks agree):
every constraint table of the three cells, 22 tables, none left out, and the gate passed all 56
points, the worst DFFLQNx1's low pulse when !D at 56.57 ps, +0.75 ps against a bound of 2.76 ps
(`reports/constraint_gate_lib.md`, which lists the slews that refinement added to each table).
Refinement added slews to 11 of the 22 tables, at most two an axis, mostly 120 and 240 ps on
the related-pin slew, where the kit's doubling steps are widest.

The sample's fixed list in CI (`build/reports/pewter_asap7_R_tt_sample.json` of
`HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` in a clean clone at ab16297, two cores, nothing
reused). Runs and CPU s of each constraint table, its refinement included:

| cell | table | runs | CPU s |
|---|---|---|---|
| DFFHQNx2 | setup of D, rise / fall | 205 / 295 | 45.5 / 65.2 |
| DFFHQNx2 | pulse when D, high / low | 82 / 68 | 16.6 / 11.8 |
| DFFLQNx1 | hold of D, rise / fall | 267 / 215 | 59.0 / 48.3 |
| DFFLQNx1 | pulse when !D, high / low | 73 / 77 | 14.3 / 15.8 |
| DHLx1 | setup of D, rise / fall | 385 / 335 | 51.1 / 45.9 |
| DHLx1 | hold of D, rise / fall | 314 / 205 | 38.3 / 23.2 |
| DHLx1 | pulse when D, high | 70 | 8.6 |

The three cells took 278, 241 and 246 CPU s in all (151, 129 and 131 s of wall time). In the
same run the gate searched 34 points of the sample's thirteen tables and passed them all, the
worst DFFLQNx1's low pulse when !D at 56.57 ps, +0.75 ps against 2.76 ps.

## Searches, probes and delay points from saved states, before and after

Since commit b98ed6c a constraint search starts from a bracket around a seed from the points
next to it, in a fixed order (README, Constraints), every search with the same key shares one
reference run, and probes and delay points start from the node voltages that one set-up run a
table left (`decks/cell_restart.sp`). Restarted arc runs step at most 7 ps since the commit
after it (README, Simulator settings). Leakage decks did not change.

| figure | before (d0f5868) | after | target | measured by |
|---|---|---|---|---|
| runs per constraint search on the full grid, median of 203 | 9 | 4 | 4 | `bench/searches.py --workers 2` |
| CPU s per constraint probe, median | 0.559 | 0.178 | 0.5 | the same |
| CPU of those 203 searches | 1,087 s | 192 s | | the same |
| CPU s per delay-table point, median of 49 | 1.154 | 0.805 | 1.0 | `bench/delay_points.py --workers 2` |
| CPU s per leakage state, worst of 8 | 39.1 | 41.5 | 2 | the same; the leakage decks are the same in both |
| DFFHQNx2 at R TT, full grids, every arc | 2,232 CPU s | 369 CPU s | 600 CPU s | `pewter-arcs characterise DFFHQNx2 DFFLQNx1 DHLx1` on 4 cores |

Each bench ran before from a worktree of d0f5868 on cores 6 and 7 and after from this
session's working tree on cores 4 and 5, both at the same time and in fresh folders. The search
bench's after side ran the constraint code of b98ed6c; the delay-point bench's after side ran
the code of the commit after it, with the 7 ps cap. The delay point meets its target, so its
row left `signoff/pending`; leakage misses its target and keeps a row (below). Single runs of
the benches spread widely on this shared machine: the same delay-point bench gave 1.49 and
1.15 CPU s before, in two runs an hour apart.

Single decks, each pair run in turn nine times after a warm-up on one core (whole-process CPU,
medians, and the median of the ratios of the pairs), restarted deck of b98ed6c (10 ps cap)
against the whole deck of d0f5868 at the same point:

| deck | restarted CPU s | whole CPU s | restarted / whole |
|---|---|---|---|
| DFFHQNx2 CLK to QN, 40 ps into 11.52 fF | 0.938 | 1.601 | 0.60 |
| DFFHQNx2 CLK to QN, 320 ps into 92.16 fF | 1.238 | 1.960 | 0.69 |
| DHLx1 D to Q, 40 ps into 5.76 fF | 0.583 | 0.868 | 0.68 |
| DFFHQNx2 setup, D rise, reference probe at 400 ps, slews 5 ps | 0.305 | 0.756 | 0.42 |
| DHLx1 hold, D rise, reference probe at 400 ps, slews 5 ps | 0.259 | 0.334 | 0.79 |

The 7 ps cap then cost the two DFFHQNx2 arc decks 1.06 and 1.19 times their 10 ps cost
(median ratios of seven pairs), 1.17 and 1.52 times at 5 ps. The machine was shared with other
runs and the spread of single runs was wide (0.36 to 0.81 for the first ratio above), so only
medians are quoted.

The first step of a restarted deck is its step cap. With ngspice's 1 ps first step, DHLx1's
restarted probes took about 30 Newton iterations a time point once the output had settled,
against three in a whole run (`.option acct`), and cost 0.70 CPU s against 0.32 s for whole
runs; with the first step at the cap they cost 0.13 s. The trapezoidal rule cured it too, but
moved DHLx1's D to Q rise slew at 40 ps into 5.76 fF by 0.52 ps against the whole gear run,
past the 0.5 ps bound, so gear stays. A restarted arc run at a 10 ps cap read DFFHQNx2's QN
rise slew at 40 ps into 11.52 fF 0.52 ps from the fine-step run (0.48 ps for the whole run at
10 ps), so restarted arc runs take a 7 ps cap (0.39 ps there, `reports/step_settings.md`).

### Runs and CPU per table kind, full grids

`pewter-arcs characterise DFFHQNx2 DFFLQNx1 DHLx1 --made-by "make lib"` in fresh build folders on
cores 0 to 3, before from a worktree of d0f5868 and after from this session's working tree with
the 7 ps arc cap (the runs of `build/reports/pewter_asap7_R_tt.json`). No search failed and no
table was left out in either. A run of the after side at b98ed6c itself, with the 10 ps arc cap
and other runs on the other four cores, took 520, 445 and 302 CPU s for the three cells, so
whole-cell CPU spreads by a third between runs here.

| table kind | DFFHQNx2 before | after | DFFLQNx1 before | after | DHLx1 before | after |
|---|---|---|---|---|---|---|
| discovery | 11 runs, 10 s | 11, 6 s | 11, 8 s | 11, 7 s | 7, 4 s | 7, 2 s |
| calibration | 2, 4 s | 2, 2 s | 2, 6 s | 2, 2 s | 4, 5 s | 4, 3 s |
| set-up runs of saved states | | 10, 6 s | | 10, 10 s | | 10, 4 s |
| delay, slew and energy tables | 49, 89 s | 49, 40 s | 49, 74 s | 49, 51 s | 98, 84 s | 98, 50 s |
| still-output events | 14, 46 s | 14, 31 s | 14, 39 s | 14, 38 s | 14, 18 s | 14, 14 s |
| leakage | 8, 76 s | 8, 61 s | 8, 20 s | 8, 15 s | 6, 6 s | 6, 4 s |
| constraint probes | 2,101, 2,007 s | 1,093, 222 s | 2,183, 2,118 s | 1,134, 266 s | 1,974, 931 s | 1,128, 151 s |
| the whole cell | 2,185, 2,232 s | 1,187, 369 s | 2,267, 2,263 s | 1,228, 389 s | 2,103, 1,048 s | 1,267, 228 s |
| wall time on 4 cores | 615 s | 117 s | 605 s | 107 s | 287 s | 66 s |

DFFHQNx2 at R TT with every arc on full grids now takes 369 CPU s (520 in the other run)
against the target of 600.

### Change of every written table

`pewter-arcs report-change` of the two full libraries above (before, after), worst change of
each kind:

| kind | tables | worst change | where |
|---|---|---|---|
| delay | 8 | +0.175 ps | DHLx1 Q cell_rise from D |
| slew | 8 | -0.374 ps | DFFHQNx2 QN rise_transition from CLK |
| energy | 50 | +0.0116 fJ | DFFHQNx2 QN rise_power from CLK, at 5 ps and 11.52 fF |
| constraint | 22 | -0.433 ps | hold_rising of D, rise_constraint |
| capacitance | 12 | 0 | |
| leakage | 22 | 0 | |

The same report of the committed sample at d0f5868 against the sample that `make sample` wrote
with the 7 ps cap gives the same worst delay, slew and energy changes and -0.328 ps for
constraints. Constraints move by less than the search's 0.5 ps, and delay and slew by less than
the 0.5 ps of the deck-kind limit. The energy limit is 1% or 0.01 fJ of the event's measured
energy: the entry that moved 0.0116 fJ belongs to an event of 6.80 fJ (0.17%), though it is
1.8% of the entry itself, which is that energy less the load's 5.64 fJ and the clock's share.
At that point the fine-step run (0.25 ps, default tolerances) measured 6.8030 fJ, the whole
10 ps run of d0f5868's settings 6.7857 fJ and the restarted 7 ps run 6.7972 fJ, so the entry
moved towards the fine-step value (the plan's arc job at that point with each setting, run in
this session from a script that is not in the repository). Leakage decks are unchanged, so leakage is too.

### Leakage from the operating point, not taken

A state's leakage from the DC operating point, its nodes started from a short set-up run with
`.nodeset`, takes 0.02 s of analysis against up to 50 CPU s for a 200 ns hold. It was held
against a 2 us transient hold in every state of DFFHQNx2 (`bench/leakage_operating_point.py`,
working tree of this session before b98ed6c), and missed the 1% bound in the four states with
CLK low:

| state | 2 us transient, pW | operating point, pW | error | source residue, pA |
|---|---|---|---|---|
| CLK0_D0_QN0 | 232.6 | 250.4 | +7.6% | -30.9 |
| CLK0_D0_QN1 | 202.3 | 221.3 | +9.4% | -32.8 |
| CLK0_D1_QN0 | 216.6 | 231.9 | +7.0% | -26.1 |
| CLK0_D1_QN1 | 226.1 | 240.3 | +6.3% | -25.1 |
| CLK1_D0_QN0 | 210.0 | 210.2 | +0.1% | -1.2 |
| CLK1_D0_QN1 | 180.4 | 182.6 | +1.2% | -1.3 |
| CLK1_D1_QN0 | 183.4 | 184.3 | +0.5% | -1.7 |
| CLK1_D1_QN1 | 196.0 | 196.5 | +0.3% | -2.0 |

The operating point is the higher, and by about VDD times the source residue: at the operating
point the currents of all sources do not add to zero, so 25 to 33 pA leaves the circuit through
something other than its sources in those states. Raising the whole circuit by 1 V raised that
residue from 27 to 81 pA in CLK0_D0_QN1, so it is a conductance to the ground node that the DC
solution holds and the transient does not. `.option gmin` did not change it. The transient has
its own spread: the same state started from the operating point settled at 194, 202 or 209 pW
with a 1 ps, 1 ns or 10 ps step cap. These last three findings come from edited copies of the
bench's decks, run directly with ngspice in the same session, and are not in the repository. The cause was not found, so leakage stays a 200 ns hold and
its CPU figure stays unmet.

## Step settings, before and after

`bench/delay_points.py` run twice at the same time in fresh folders, three workers each: before
at commit 7fda6a5 on cores 2 to 4, after from the working tree committed as ec3a9d7 on cores 5
to 7 (`taskset -c ... build/venv/bin/python bench/delay_points.py --workers 3`).

| figure | before (7fda6a5) | after (ec3a9d7) | after / before |
|---|---|---|---|
| CPU s per delay-table point, median of 49 runs | 2.19 | 1.96 | 0.89 |
| CPU s per still-output event (14 runs, 98 events) | 0.745 | 0.508 | 0.68 |
| CPU s per leakage state, median of 8 runs | 4.60 | 2.25 | 0.49 |
| longest deck (320 ps into 92.16 fF), median CPU s of 5 runs | 2.18 | 2.37 | 1.09 |
| failed points | 0 | 0 | |

A first bench of 7fda6a5 at another time, with other work on the machine, gave 1.42 CPU s a
delay point, so single bench runs spread widely. Paired runs of single decks are steadier: each
deck before and after in turn, 7 pairs after one warm-up pair, one core each, five decks at once,
whole-process CPU from the operating system. Medians:

| deck | before CPU s | after CPU s | after / before, median of pairs |
|---|---|---|---|
| arc, 5 ps into 1.44 fF | 2.37 | 1.68 | 0.67 |
| arc, 40 ps into 11.52 fF | 1.60 | 1.87 | 1.15 |
| arc, 320 ps into 92.16 fF | 3.40 | 1.85 | 0.59 |
| still output, CLK at 40 ps (7 events) | 3.96 | 2.14 | 0.52 |
| leakage, CLK=1 D=0 QN=1 | 2.30 | 1.82 | 0.81 |

The 1 s target for a delay point is still missed and stays in `signoff/pending`. The arc deck at
40 ps rejects 229 of 1,262 time points where the step grows to 10 ps next to a fast edge
(`.option acct`), against none before.

## Change of every written table

`pewter-arcs report-change` of the committed sample at 7fda6a5 against the sample that
`make sample` wrote at ec3a9d7 (both `lib/pewter_asap7_R_tt_sample.lib`), worst change of
each table kind:

| kind | tables | worst change | where |
|---|---|---|---|
| delay | 2 | +0.363 ps of 155.3 ps | QN cell_fall from CLK |
| slew | 2 | +0.470 ps of 67.2 ps | QN rise_transition from CLK |
| energy | 10 | -0.0325 fJ of 0.723 fJ | CLK fall_power, when D * !QN |
| pin capacitance | 4 | -0.00155 fF of 0.550 fF | D rise_capacitance |
| leakage | 8 | +0.338 pW of 184.6 pW | when CLK * !D * QN |

The energy changes come mostly from the history. CLK fall_power when D * !QN was measured after a
toggle and is now measured after a settled cycle (-0.032 fJ). QN fall_power carries the toggle's
excess at the next clock edge (+0.027 to +0.030 fJ in `E_excess_fJ`), and QN rise_power +0.025 fJ
at most (excess +0.004 to +0.006 fJ, the rest from the arc edge's own history). The other CLK
entries moved by 0.0019 to 0.0039 fJ. The step settings alone, on fixed points against fine-step
runs, are in `reports/step_settings.md`: at most 0.31 ps of slew, 0.23 ps of delay, 0.0046 fJ of
arc energy and 0.0022 fJ of hidden power.

## Runs and CPU time per table kind

Before: `taskset -c 0,1 pewter-arcs characterise DFFHQNx2` at commit 7fda6a5 in a fresh build
folder. After: `build/reports/pewter_asap7_R_tt_sample.json` of
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone at commit 4e3dcdc. Two cores,
nothing reused, the same 84 runs.

| table kind | runs | CPU s before (7fda6a5) | CPU s after (4e3dcdc) |
|---|---|---|---|
| discovery (transition table and memory walks) | 11 | 11.0 | 9.8 |
| calibration of the expected output slew | 2 | 20.8 | 5.4 |
| CLK to QN delay, slew and energy (7 by 7 points) | 49 | 113.1 | 92.2 |
| still-output events (CLK clock-only and D hidden, 7 slews each) with pin charge | 14 | 87.5 | 52.3 |
| leakage (8 states, 200 ns hold each) | 8 | 108.9 | 109.3 |
| all | 84 | 341.3 | 268.9 |

Leakage did not gain. Two of its eight states (CLK=1 D=1, QN at either level) take 30 to 48 CPU s
in both settings, against 1 to 2.4 s for the others (single runs of the decks of both commits).
In them the stack node between devices m21 and m22 (`n_17_1`) still drifts at 200 ns, the step
stays near 60 ps through the hold and Newton takes about 40 iterations a step. With
`abstol=1e-11` the same deck takes 15 s, but that is 3.8% of the cell's least leakage current
at TT, over the 1% rule, so abstol stays at 1e-12.

## Constraint searches

Each search runs a reference probe at a long skew (400 ps; a 600 ps pulse) and then its
bracket and Brent steps, one run a probe.

The sample's 3 by 3 grids, from `build/reports/pewter_asap7_R_tt_sample.json` of
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone at commit 341685d (two cores,
nothing reused). Runs and CPU s per table and side state:

| table | DFFHQNx2 runs | DFFHQNx2 CPU s | DFFLQNx1 runs | DFFLQNx1 CPU s |
|---|---|---|---|---|
| setup, D rise | 102 | 77.7 | 95 | 89.0 |
| setup, D fall | 94 | 110.2 | 101 | 125.9 |
| hold, D rise | 113 | 147.0 | 97 | 129.0 |
| hold, D fall | 104 | 87.9 | 109 | 109.3 |
| pulse high (rise_constraint), when !D | 39 | 57.7 | 39 | 46.3 |
| pulse high (rise_constraint), when D | 36 | 39.6 | 36 | 31.6 |
| pulse low (fall_constraint), when !D | 37 | 50.9 | 35 | 48.4 |
| pulse low (fall_constraint), when D | 39 | 38.3 | 40 | 39.2 |
| all constraint runs | 564 | 609.3 | 552 | 618.7 |
| the whole cell | 648 | 812.0 | 636 | 792.8 |

Runs per search, sample: 48 searches a cell, median 12 and worst 17 (DFFHQNx2), median 12 and
worst 16 (DFFLQNx1). The CPU seconds come from the CI run above. Its run counts for the pulse
tables also counted the probes narrower than half a ramp, which fail without a run; the counts
here are those of commit 4df38d7, which counts only the runs made, from the same cached runs
(`make sample-build`), and they add up to the 564 and 552 runs of the CI run's own count. That CI run also ran
up to 12 searches at once on its 2 cores, the thread pool's default, where one a core was meant;
4df38d7 runs one a core. A row's first point starts from a guess with a 20 ps bracket, and on a
3 by 3 grid a third of the points are first points.

The full grid of `make lib` (7 by 7, 7 slews for the pulses), from
`build/reports/pewter_asap7_R_tt.json` of `taskset -c 3-7 make lib`, run from the working tree
before commit 49a3b10 with the constraint code of that commit:
224 searches a cell, median 10 and worst 15 runs each, 2,101 runs (DFFHQNx2) and 2,183 runs
(DFFLQNx1), recounted at commit 4df38d7 from the cached runs (`make lib`). That `make lib` ran 1,897 and 1,969 new runs, 2,297 and 2,913 CPU s, the rest reused
from the sample. No search failed and no arc was left out.

## DHLx1

From `build/reports/pewter_asap7_R_tt_sample.json` of
`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone at commit 5d2429f (two cores,
nothing reused, sample settings with 3 by 3 constraint grids). The latch has two timed arcs, so
it runs twice the arc points of a flip-flop, and its leakage states settle in about a second.

| table kind | runs | CPU s |
|---|---|---|
| discovery (transition table and memory walks) | 7 | 3.8 |
| calibration of the expected output slew (two arcs) | 4 | 5.7 |
| CLK to Q and D to Q delay, slew and energy (7 by 7 points each) | 98 | 99.2 |
| still-output events (CLK clock-only and D hidden, 7 slews each) with pin charge | 14 | 18.0 |
| leakage (6 states, 200 ns hold each) | 6 | 6.6 |
| setup, D rise | 100 | 42.6 |
| setup, D fall | 99 | 54.7 |
| hold, D rise | 112 | 49.2 |
| hold, D fall | 88 | 44.9 |
| pulse high (rise_constraint), when !D | 38 | 23.6 |
| pulse high (rise_constraint), when D | 36 | 19.2 |
| all | 602 | 367.6 |

The cell took 192.8 s of wall time on the two cores, against 407.6 s for DFFHQNx2 and 392.6 s
for DFFLQNx1 in the same run. Runs per search: 42 searches, median 11.5, worst 17, none failed.
The latch has no low pulse, so it has two pulse tables where a flip-flop has four.

The full grid (7 by 7, 7 slews for the pulses), `taskset -c 2-7 pewter-arcs characterise DHLx1
--workers 6 --output build/lib/dhl_full.lib` from the working tree at commit 5d2429f, its
other tables reused from the sample: 210 searches, median 9 and worst 16 runs, 1,784 new
constraint runs and 911 CPU s (170.6 s of wall time on 6 cores). No search failed and no arc
was left out. The mapping check passed on that library, and against the kit's tables the
median of abs(error) was 1.84 ps (setup rise), 1.07 ps (setup fall), 3.87 ps (hold rise),
1.50 ps (hold fall) and 4.33 ps (pulse).

## Other runs

| run | command | commit | figure |
|---|---|---|---|
| step settings check, cold (62 runs, fine-step references at 0.25 ps) | `pewter-arcs check steps --workers 4` | working tree at 7fda6a5 with the new decks | 666 CPU s |
| discovery of SDFHx1, 2 ps cap | `pewter-arcs discover SDFHx1 --workers 4` | 7fda6a5 | 67 runs, 2,134 user CPU s, 32 states |
| discovery of SDFHx1, step settings | `pewter-arcs discover SDFHx1 --workers 4` | working tree committed as ec3a9d7 | 67 runs, 251 user CPU s, the same description |

## Energy checks

The replay's direct runs (0.5 ps step cap, default tolerances) are shared by the method A and
method B libraries. Since ec3a9d7 the replay holds a whole cycle for each toggling edge, 22 runs.

| step of `.ci/run` | commit | CPU s | wall s on 2 cores |
|---|---|---|---|
| `make check-energy`, cold, median of 3 | c37fe5c | 172.8 | 90.3 |
| `make check-energy`, cold, one run inside CI | 6957fc4 | 181.9 | |
| `make check-energy`, cold, one run inside CI | 4e3dcdc | 184.5 | |

## CI time

| machine | command | commit | wall |
|---|---|---|---|
| 8 cores | `HOME=$(mktemp -d) bash .ci/run` in a clean clone | 4fa59ac | 182 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone | da7b0a2 | 256 s |
| 2 cores | the same, with the energy checks and planted faults | c37fe5c | 428 s |
| 2 cores | the same, with the step settings, the history and the event check | 6957fc4 | 384 s |
| 2 cores | the same, building only the method B library after the sample | 4e3dcdc | 391 s |
| 2 cores | the same, last commit of the step settings and history | 7c517d3 | 411 s |
| 2 cores | the same, with the mapping and path checks and their tests | 5eb304e | 446 s |
| 8 cores | `HOME=$(mktemp -d) bash .ci/run` in a clean clone, the same | 5eb304e | 363 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone, with constraints, DFFLQNx1 in the sample and D's hidden power | 341685d | 1,424 s |
| 8 cores | `HOME=$(mktemp -d) bash .ci/run` in a clean clone, the same | 0016359 | 780 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone, one constraint search a core | ea2d625 | 1,562 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone, with DHLx1 in the sample, the latch in the mapped design and the latch into flip-flop path; cores 2 to 7 ran other characterisations and path timings for part of the run | 5d2429f | 1,772 s |
| 8 cores | `HOME=$(mktemp -d) bash .ci/run` in a clean clone, the same | d961608 | 959 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run` in a clean clone, with the one-command build folder, the run folders renamed into place and the events held both ways; other characterisations on cores 0 to 3 and 6 to 7 for part of the run | dae6bc4 | 1,415 s |
| 2 cores | the same, with seeded searches, shared references, saved states and the sample built again with one worker; benches on the other cores for part of the run | b98ed6c | 1,104 s |
| 2 cores | the same, restarted arc runs at a 7 ps cap | 7405668 | 1,000 s |
| 2 cores | `HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` in a clean clone, with the sample's fixed list of full-grid constraint tables, refinement and the constraint gate; other runs on cores 0 to 5 for part of the run | ab16297 | 1,165 s |
| 2 cores | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a clean clone, nothing else running | ac58d5f | 2,924 s |
| 2 cores | the same, on the machine of 7c97fa9's CI, with pin capacitance from every state | 7c97fa9 | 1,213 s |
