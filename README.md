# pewter-arcs

pewter-arcs characterises ASAP7 sequential cells from their transistor netlists alone. For each
cell it finds the clock, data and output pins, the clock-to-output arcs and the side states that
sensitise them with short ngspice runs, measures delay, slew, pin capacitance, leakage and energy,
and writes Liberty that OpenSTA and Yosys read. Every number in the written Liberty and in the
event data comes from our own ngspice runs of the kit's `.sp` netlist. The kit's Liberty is read
only for its header (units, thresholds, operating conditions, templates) and its table indices,
and to compare against.

## Set-up on a fresh machine

Two commands, from the repository's root:

| purpose | command |
|---|---|
| install and run the main job on the default sample (DFFHQNx2, DFFLQNx1, DHLx1, SDFHx1 and ICGx1 at TT), writing the Liberty | `make sample` |
| install and pass the tests | `make test` |

Both create `build/venv` and install the package into it. They need the tools listed below on
`PATH`, and `$PDK_ROOT` and `$FLOW_HOME` set to the ASAP7 kit and OpenROAD-flow-scripts.

| tool | used for |
|---|---|
| Python 3.11 or newer, with `venv` | the package (NumPy, SciPy, SymPy, liberty-parser, Matplotlib, pytest) |
| ngspice with OSDI and KLU | every simulation, with the kit's `bsimcmg.osdi` |
| OpenSTA (`sta`) | the path check (`sta/paths.tcl`) and the tests' second sums of internal power (`sta/one_flop_power.tcl`, `sta/output_power.tcl`) |
| Yosys | the mapping check (`yosys/map.tcl`) |
| `signoff` | the project's sign-off of the written Liberty |

`make sample` writes `build/lib/pewter_asap7_R_tt_sample.lib` and copies it to the committed
sample `lib/pewter_asap7_R_tt_sample.lib`, with the method B library
(`lib/pewter_asap7_R_tt_sample_split.lib`) and the event data of the same runs
(`lib/pewter_asap7_R_tt_sample_events.csv`). From an empty build folder on two cores its
characterisation took 733 s of wall time in the 2-core CI of commit 7c97fa9, with the tests
running beside it (`reports/runtime.md`). A second run reuses every finished ngspice run.
`make lib` builds every cell that is built so far into `build/lib/pewter_asap7_R_tt.lib`, which
is not committed.

## Running it

The command is `build/venv/bin/pewter-arcs`, or `pewter-arcs` once the venv is activated
(`. build/venv/bin/activate`). `pewter-arcs --help` lists the commands, and `--help` after any
of them lists its options with their valid values. Cells are named short (`DHLx1`) or by the
kit's full name (`DHLx1_ASAP7_75t_R`), and `<cell>` in every file name below is the full name.
One cell, written on the kit's full constraint grid:

```
$ build/venv/bin/pewter-arcs characterise DHLx1 --build build/example
wrote build/example/lib/pewter_asap7_R_tt.lib
```

In a fresh build folder on two cores (`taskset -c 2,3`) at commit c222400 this took 1 min 59 s
of wall time and 226 CPU s, in 1,526 ngspice runs, most of them the constraint searches (8 min
25 s and 997 CPU s at commit dae6bc4, before the searches were seeded and probes restarted).

`--constraint-grid` chooses the grid of the constraint tables. The command's default is `full`,
the kit's whole grid, refined between points; `3x3` takes the kit's first, middle and last
index points. `make sample` keeps the full grid but passes `--constraint-tables` with a fixed
list of tables (Constraints) to keep CI within its time, so the committed sample holds fewer
constraint tables than a plain `characterise`.

The build folder (`--build`, default `build`) holds the run cache `build/runs/`. Every ngspice
run has a folder there named by a hash of its deck, models and netlist, and a finished folder
is reused, so a run that was stopped repeats only the simulations it had not finished. A run
folder is filled under a temporary name and renamed into place only when its raw file is
complete, so a half-made folder is never read. A run that ngspice failed (it exited with an
error, wrote no raw file or wrote one that cannot be read) is kept as `<hash>.failed` and named
in the error. Do not edit or copy files into `build/runs/`. It can be deleted whole when no
command is running, at the cost of running everything again.

A command can be stopped at any time with Ctrl-C (SIGINT) or SIGTERM. The ngspice runs in flight
are killed and their folders deleted, no new run is started, and the command ends with one line
on stderr and exit status 130 for SIGINT or 143 for SIGTERM. A stopped run is never kept as
`<hash>.failed`. Every run that had finished stays in `build/runs/`, so the next command on the
folder repeats only the runs that were stopped.

Every events file ends with a closing line, `# end: N rows sha256 DIGEST`, which holds the count
of rows and the SHA-256 of every byte before the line. `check events`, `check energy-vs-kit` and
`report-window` refuse a file whose closing line is missing, cut or does not match its rows, so
a file cut short never passes. Events files written by earlier versions lack the line and are
refused until `characterise` writes them again from the cached runs. `pewter-arcs join-events
OUT IN...` joins per-cell events files into one after checking each and writes a new closing
line; `make sample` makes `lib/pewter_asap7_R_tt_sample_events.csv` this way.

A build folder serves one command at a time. A second `characterise`, `discover`,
`check constraints`, `check energy`, `check map`, `check paths` or `check steps` on a folder that
is in use stops at once with exit status 2 and names the process that holds it:

```
pewter-arcs: build folder build is in use by process 4711 (pewter-arcs characterise DHLx1); wait for it to end or give another --build
```

A run of a cell, corner or flavour that is not signed off yet (see `signoff/pending`) says so on
its first line, beside its final `wrote` line and in the written library's `comment`, naming the
row of the pending list; a cell in no row is named as not among the cells the project signs off.
A corner that no characterisation can finish yet (FF and SS, which have no leakage abstol) is
refused before any run, in one line that names its row.

| exit status | meaning |
|---|---|
| 0 | the command did its work, or the check passed |
| 1 | a check failed, or a cell was left out of the written library |
| 2 | a usage error, or an error that stopped the run before it could finish (a missing tool, a path that cannot be written, a build folder in use, a netlist that ngspice rejects, a cell that discovery cannot place), told in one line |
| 130 or 143 | stopped by SIGINT (Ctrl-C) or SIGTERM; finished runs are kept |

## Sign-off

`signoff run signoff/pewter.toml` re-simulates the written library and judges it. Only a last line
of `SIGNOFF PASS` is signed off. CI (`.ci/run`) runs the tests, builds the sample afresh, runs our
energy checks and the sign-off whole, and prints `signoff/pending`, the list of everything that
is not built or not met yet. No release is made while that list holds a row.

| check | command | bound |
|---|---|---|
| the sample built again with one worker, from the same run folders | `make check-workers` | byte-equal to the sample as CI built it |
| constraint tables against direct searches at points they never saw, on the sample's fixed list | `make check-constraints` | every point within 5% or 2 ps, whichever is larger |
| energy replay, on the method A and the method B sample | `make check-energy` | the cell's part of every point within max(5%, 0.05 fJ) |
| event energy against the kit | `make energy-vs-kit` | median error at most 40%, per table kind and overall; events files that lack an entry of the library are refused, and events whose every kit entry is zero (ICGx1's rising GCLK) are named apart and count as misses in the overall median |
| planted faults of the energy bookkeeping | signoff's faults item | each must fail the replay |
| event data against the method A and method B libraries | `make check-events` | every arc, clock-only and hidden-power row equal to its entry within rounding, and every internal_power entry of both libraries held by a row |
| a small design mapped by Yosys onto the sample | `make check-map` | every register and latch on a written cell, no warning, every log line placed |
| whole timed paths, OpenSTA against ngspice | `make check-paths` | every path and edge within 10% |

The replay simulates single edges and whole clock cycles with its own deck template
(`decks/replay_edge.sp`), each after the lead-in of its measured edge that the library's decks
take (Energy), and judges each
against what a power engine adds up from the library. The walk into a point's state runs once
(`decks/replay_setup.sp`, 10 ps step cap), and the replay's run starts from its node voltages
100 ps before the measured edge (`.ic`) at the replay's 0.5 ps cap. Against the same points
run whole from time zero, the measured energy of every point that both held agreed within
0.0001 fJ (`pewter-arcs check energy` on the sample of commit 4bb2ac3, before and after the
change). The restarted replay took 529 CPU s for its 364 points, and the replay of whole runs
before the change took 1,635 CPU s for the 388 points of its list then; `tests/test_replay.py` holds one point of each fixed kind to 0.002 fJ of its whole run. Its fixed list holds the output edge of
every sensitising state at the lightest load, every clock-only edge (among them the falling
clock with D unlike the stored value, which flips the master while QN holds), each data pin's
edges that leave the outputs still and, for each edge that toggles the output, the toggle with
the clock edge after it, and two named points: SDFHx1's rising SE at 70.31 ps into 12.33 fF
with CLK=0 SE=0 D=1 SI=0 QN=0 and at 7.19 ps into 4.508 fF with CLK=1 in the same state, which
missed the bound in the fourth review under an earlier lead-in. A pin with more than 8 still states (D, SE and SI of SDFHx1 have 32, ENA and SE of ICGx1 12)
is replayed in one state of each edge and clock level, one in which the pin decides the
captured value. Further points are drawn off the grid with a fixed seed: three a
sensitising state where an output edge has at most two of them (one a state on SDFHx1 and ICGx1), one a
clock-only state (one of each edge and stored value on SDFHx1) and one a data pin's still
state (one of each edge on SDFHx1). A single toggling edge carries the excess that the library books to its arc but
that flows at the next clock edge, up to 0.030 fJ on QN's fall, so the whole cycle is where that
booking is judged.
`make energy-reports` remakes `reports/energy_replay.md`, `reports/energy_vs_kit.md` and
`reports/energy_window.md` from the cached runs.

The mapping check (`pewter-arcs check map LIB`) maps `tests/cases/map_design.v` with
`yosys/map.tcl`: registers by `dfflibmap` onto the written library, logic by `abc` onto the
kit's combinational Liberty of the same flavour and corner. The register kinds that the design
holds follow a table in the check keyed by the cells that the library holds (a rising-edge
shift register for DFFHQNx2, a falling-edge one for DFFLQNx1, two latches transparent
while their enable is high for DHLx1, two transparent while it is low for DLLx1, and two
registers with active-low set and reset for DFFASRHQNx1), and a register or latch left as a Yosys cell, one on
another cell, a warning or a line of Yosys's output that the check cannot place fails it. The
design is read with `read_slang`, because `read_verilog` warns of every latch, even one
written as `always_latch`, but for the set-and-reset registers (Cells). `make lib` runs the check on the full library. Yosys infers no scan
flip-flop from a plain register, so the design has no register for SDFHx1; the check names
such a cell as not inferred instead of failing on it. Yosys infers no clock gate either, and
ICGx1 is named as not inferred in the same way.

The path check (`pewter-arcs check paths LIB`) writes a four-stage DFFHQNx2 shift register, a
DHLx1 latch that drives a DFFHQNx2 flip-flop, a scan chain of two SDFHx1 and two DFFHQNx2 on a
clock gated by ICGx1 as Verilog, and their nets as a SPEF of lumped capacitors (2, 10 and 40 fF
between the stages, 10 fF from the latch to the flip-flop, 10 fF from the first SDFHx1's QN to
the second's SI, 10 fF from GCLK to both gated CLK pins and 10 fF from the first gated
flip-flop's QN to the second's D). The first SDFHx1 takes the data input on SI. SE of both sits
on a port held high and D on a port held low, by `set_case_analysis` in OpenSTA and by constant
sources in ngspice. SE of ICGx1 sits on the low port in the same way. Its ENA sits on a port
that ngspice holds high but OpenSTA times as an input at the clock's rising edge, because a pin
held by case analysis carries no setup check. The check's pin map names the data pin that each
path ends on (SI for SDFHx1) and the level of each tied pin, and a cell port that is neither
wired nor tied fails the check. It times the data arrival at each capturing data pin with
OpenSTA (`sta/paths.tcl`, the clock propagated from its port, which has a 20 ps slew), and runs
the same cells and capacitors in ngspice from the kit's netlists (`decks/path_bench.sp`, default
tolerances but abstol 1e-11 A, 1 ps step cap). Arrivals run from the clock port, so the gated
path's arrival includes ICGx1's CLK to GCLK delay. The data moves both ways every cycle, a
quarter period after the falling clock edge, clear of the latch's hold against that edge, so
the latch opens with D unlike Q at every rising edge. Each path and edge in every judged cycle
must agree within 10%. The check also reads OpenSTA's setup check on ENA, both edges, at a
20 ps slew on ENA and on CLK. Its setup time must be the written setup_rising table of ENA
whose `when` holds with SE low, or the table without `when` where there is none, to 0.01 ps.
`reports/paths.md` holds the figures.

## Simulator settings

Every characterisation deck comes from `decks/cell_transient.sp`, or for the kinds that start
from a saved state from `decks/cell_restart.sp`, and both set `.option trtol=0.15 chgtol=1e-16
abstol=1e-11`. At the default abstol (1e-12 A) Newton takes about 7.5 iterations a time point on
SDFHx1 long after its last edge, because the device currents do not settle to a picoampere, and
2.8 at 1e-11 (a set-up run of 6.4 ns, 8,326 against 2,867 iterations). With ngspice's default chgtol (1e-14 C, far above these
devices' gate charges) the step doubles after a ramp until Newton fails and ngspice reports
"timestep too small" at the first internal node it checks. With the two options the step can
grow to the cap below. A failed run is retried once with a quarter of the cap.

| deck kind | step cap | other options |
|---|---|---|
| set-up (the walk into a state, saving every node at its end) | 10 ps | `.save all` |
| arc (delay, slew, arc energy, the clock edge after the toggle), from the state a set-up run left 60 ps before the first edge | 7 ps | `.ic` of every node; the first step is the cap. At 10 ps the output slew of DFFHQNx2 at 40 ps into 11.52 fF read 0.52 ps from the fine-step run (`pewter-arcs check steps` at commit 7405668) |
| constraint probe, from the state a set-up run left after its held cycle | 10 ps | `.ic` of every node; the first step is the cap |
| still output (clock-only and hidden-power events, pin charge), one run a state from the state its set-up run left 60 ps before the edge, one set-up run a state for every slew | 5 ps | `.ic` of every node. At 10 ps SDFHx1's hidden power of SI (5 ps, falling, with CLK, SE, D and QN low) read 3.16 aJ from the fine-step run, over the bound of 3 aJ (`pewter-arcs check steps` at commit 8c26c32) |
| discovery walks | 10 ps | |
| leakage (the DC operating point of each state, `decks/cell_operating_point.sp`) | the set-up run into the state and 5 ns after its last edge, 10 ps | every node of the set-up run as a `.nodeset`; abstol by corner, 1e-12 A at TT; the plan fails a cell whose least leakage current is below 100 times it; a retry solves with the sparse solver instead of KLU |

Each kind was checked against a fine-step run (0.25 ps cap, the simulator's default tolerances but
abstol 1e-11 A, because at 1e-12 A SDFHx1's runs stop with "timestep too small" at commit 4bb2ac3,
`decks/cell_transient_reference.sp`) on a fixed list of points before it took these settings:
delay and slew within 0.5 ps, arc and clock-only energy within 1% or 0.01 fJ, hidden power within
2% or 3 aJ, leakage within 1% of the operating point after a set-up run at the fine step, and
the discovered description unchanged. The kinds that start
from a saved state are held as well against the same runs made whole with the same settings:
the arc and still-output kinds to the limits above, and each constraint table's search at its
first and last corner to within the search's 0.5 ps. `make step-report` runs the check on every cell of the
sample, at points taken from each cell's own description, and writes
`reports/step_settings.md`. The energy replay keeps its own template
and a 0.5 ps cap with default tolerances but abstol (1e-11 A, because at 1e-12 A SDFHx1's
replay runs stopped with "timestep too small" or took 150 CPU s at commit 260f96c), so it judges
these settings too.

## Outputs

| file | contents |
|---|---|
| `build/cells/<flavour>/<cell>.sp` | the cell's subcircuit and its `PM_` parasitics, cut from the kit's netlist for the OSDI models |
| `build/runs/<hash>/` | the run cache: one folder an ngspice run, with its deck, log and raw file |
| `build/discover/<cell>.json` | pins with roles, sequential group, arcs with sense and sensitising states, constraint arcs, the transition table |
| `build/data/<cell>_<corner>_events.csv` | every measured event with its window, E_total, E_load, E_clock, E_excess, E_cell, both split results and the moving pin's charge; a run with `--split-model` or `--window 10-90` writes `_split` or `_10_90` before `_events` |
| `build/lib/*.lib` | Liberty, one library per flavour and corner |
| `reports/arcs_vs_kit.md` | discovered pins and arcs against the kit's Liberty (`make report-arcs`) |
| `lib/pewter_asap7_R_tt_sample*.lib`, `lib/pewter_asap7_R_tt_sample_events.csv` | the committed sample (`make sample`): method A, method B and the event data |
| `reports/runtime.md` | runs and CPU time per table kind, the step settings before and after, and the CI time |
| `reports/step_settings.md` | each deck kind against fine-step runs (`make step-report`) |
| `reports/constraints_vs_kit.md` | written constraints against the kit's (`make constraints-report`) |
| `reports/constraint_gate_lib.md` | the constraint gate on the full library of `make lib` |
| `reports/constraints_vs_kit_lib.md` | every constraint table of the full library of `make lib` against the kit's |
| `reports/energy_replay.md`, `reports/energy_vs_kit.md`, `reports/energy_window.md` | the energy checks and the two windows (`make energy-reports`) |
| `build/reports/<library>.json` | runs, CPU seconds and indices of each cell of a `characterise` run, by table kind |
| `build/reports/energy_vs_kit.png` | histograms of the error against the kit |

## Constraints

Setup and hold of each captured input, rising and falling, against the capturing clock edge,
and the clock's minimum pulse width high and low, are boundary searches of short ngspice runs
(`pewter_arcs/constraints.py`, `pewter_arcs/search.py`). A latch's setup and hold refer to its
closing edge (the falling CLK of DHLx1).

Each table is searched in a side state that discovery names: the levels of the other captured
inputs in which the pin decides the captured value (SDFHx1: D when SE=0 with SI at either
level, SE when D is unlike SI, SI when SE=1 with D at either level). Where a pin has more than
one side state, a table without `when` holds the worst (greatest) of them at each point, on the
union of their axes; a side state that lacks a point of the union is searched there. Pulse
widths are written per class of the captured value (`when` D and !D on DFFHQNx2, the
next-state function and its complement on SDFHx1), each class the worst of its states. The
gate searches such a table in every state it holds and takes the greatest.

| arc | criterion | search |
|---|---|---|
| setup, hold of a flip-flop | the clock-to-output delay grows by 10% over its value at a 400 ps skew; a probe that does not capture, or captures the wrong value, has unbounded growth | bracket around a seed from the points before it (below), up to 5 widenings that double it, then Brent's method (SciPy) until the bracket is under 0.5 ps; the bracket's passing end is written, so the cell works at the written value |
| setup of a latch | D passes the open latch and the closing edge keeps it; the D-to-Q delay, from D's crossing, grows by 10% over its value at a 400 ps skew | the same search |
| hold of a latch | D moves after the closing edge and Q must keep the stored value; the largest excursion of Q from its rail is read as growth, 10% at a tenth of VDD, and a wrong final value is unbounded | the same search |
| setup of a falling enable, hold of a rising enable (clock gate) | GCLK must stay low: its largest excursion from the rail is read as growth, 10% at a tenth of VDD, and a high final GCLK is unbounded | the same search |
| min_pulse_width | the shortest pulse, between the 50% points of its two edges, after which the output settles within 10% of the rail it must reach. The pulse is two full ramps at the table's slew, their 50% points the width apart, added where they overlap, so a pulse narrower than its 0 to 100% ramp is cut flat at width/ramp of VDD, and one narrower than half the ramp never reaches 50% and fails. A pulse that peaks instead of flattening, such as a triangle of the same slew, works at narrower widths | the same search on pass or fail |
| min_pulse_width, high, of an enabled clock gate | GCLK follows the pulse: it comes within a tenth of VDD of the high rail and ends low | the same search |

Constraint probes drive their output with the smallest input capacitance written in the
library, one fanout and no wire, and the library's comment gives that load (0.413508 fF in the
sample, the rise capacitance of ICGx1's SE). Every cell's pin capacitance is measured before any
constraint table, so the load does not depend on the order of the cells. Setup and hold are
worst at the lightest load, because their criterion is a 10% growth of a delay that is shortest
there. Pulse widths and still outputs do not follow a delay, so `make lib` also runs each of
their points at the cell's max_capacitance (`--heavy-load-constraints`), searches that load where
the probe-load value fails, and writes the worse value; the gate then judges those tables at
both loads. The constraints of a `make lib` library hold for output loads from the probe load up
to max_capacitance. The CI sample makes no heavy-load search, so its pulse widths and still
outputs are measured at the probe load alone. For DFFHQNx2's high pulse at a 5 ps clock slew,
direct whole-run searches (0.25 ps, made with the gate's probe on commit 7e917f1 plus the
probe-load change, by a script that is not kept in the project) give 54.3 ps at 0.414 fF,
49.8 ps at 1.44 fF and 43.1 ps at 92.16 fF; `tests/test_probe_load.py` holds the written value
of the sample at the three loads.

A latch has only the pulse that opens it (high on DHLx1, in each state of D). A low pulse closes
it and opens it again with D unchanged, so it moves nothing and has no failure to find. A
disabled clock gate likewise has only the low pulse, in which its latch takes the low enable in
(GCLK high before it, low after), while the enabled class has both.

Where no side state gives an output move (the setup of ICGx1's falling enable and the hold of
its rising enable leave GCLK low when they are met), the probe's right result is a still output,
judged as a latch's hold is.

The points of a table are searched in a fixed order, each seeded from points already found:

| point | seed | bracket |
|---|---|---|
| the first of the table | 20 ps setup, 0 ps hold, 40 ps pulse | plus and minus 20 ps |
| second along the first row or column | the point before it | plus and minus 4 ps |
| further along the first row or column | the line through the two points before it, in the slew's units | plus and minus 2 ps |
| inside the table | the plane through its three neighbours before it, v(i-1, j) + v(i, j-1) - v(i-1, j-1) | plus and minus 1 ps |

A point waits for the neighbours it is seeded from, so the tables and their run folders are the
same with any number of workers. The reference run at the long skew is made once for each
constraint kind, output edge, load, side state and related-pin slew, and every search with that
key uses it (the constrained pin's slew joins the key where the delay runs from that pin, as in
a latch's setup). Setup and hold of one data edge capture opposite values, so their references
never coincide.

Probes start from a saved state. One set-up run a table walks the cell into the probe's state
through a clock cycle that held the outputs, and saves every node; each probe then starts from
those node voltages (`.ic` in `decks/cell_restart.sp`) with the lead, the two edges and the
settling time only. The operating point that ngspice solves at the start holds every listed
node and solves the devices' internal nodes around them. Those internal nodes of the OSDI
devices are left out of the list, because ngspice takes no `.ic` on them. `pewter-arcs check steps`
holds every table's search at its first and last corner against the same search made of whole
runs, to within the search's 0.5 ps.

A search whose bracket holds no boundary after its widenings is a failed search: its table is
left out of the library and listed, by arc and point, in the run's output and its report.

Every table is written on the kit's full grid and refined between its points. For each interval
of each axis, on every line of the table along that axis, the parabola through the three
nearest grid values stands in for the boundary at the interval's centre, and its distance from
the line's own interpolation there estimates the bilinear error. The bound between points is 5%
or 2 ps of the value, whichever is larger. Where the worst estimate of an axis is over half the
bound, the centre of that interval is searched along the whole line (seeded from the
parabolas) and becomes an index point of that table, up to two added points an axis, one at a
time. A table whose estimate is still over the bound after that is left out and listed by
arc, axis and interval with its estimate. Every centre that is searched is added, so no search
is left unjudged. A table can therefore carry its own `index_1` and `index_2`.

`pewter-arcs check constraints LIB` (`make check-constraints` on the sample, and `make lib`)
is the gate. It searches every constraint table of the library directly at fixed points that
no table holds: one inside the middle interval of both axes, and one in the last interval of
each axis, 95% of the way to its last slew and 5% from the first slew of the other axis (a
pulse table: its middle interval and 95% through its last). A direct search runs whole from
time zero, with its own reference probe and a 10 ps bracket, to 0.25 ps. The table's bilinear
value must lie within 5% or 2 ps of the direct value, whichever is larger, and a miss fails
the gate. `--tables` names tables that the library must hold.

CI's sample writes a fixed list of constraint tables, each on the full grid, refined and gated,
because every table of the five cells would not fit CI's time. The list holds each constraint
kind, criterion and capturing clock edge of the sample's cells at least once:

| table | kind and criterion |
|---|---|
| DFFHQNx2 setup of D, rise and fall | setup against the rising edge, clock-to-output growth |
| DFFLQNx1 hold of D, rise and fall | hold against the falling edge, clock-to-output growth |
| DHLx1 setup of D, rise and fall | setup against the latch's closing edge, growth of D to Q from D |
| DHLx1 hold of D, rise and fall | hold against the closing edge, a still Q |
| DFFHQNx2 pulse of CLK, high and low, when D | pulse widths of a rising-edge flip-flop |
| DFFLQNx1 pulse of CLK, high and low, when !D | pulse widths of a falling-edge flip-flop |
| DHLx1 pulse of CLK, high, when D | the pulse that opens a latch |
| SDFHx1 setup of SI, rise, without `when` and when SE * !D and SE * D | a scan pin's table that holds the worst of its side states at each point, with its two side states |
| ICGx1 setup of ENA, rise and fall, when !SE | a clock gate's enable against the rising clock, GCLK's delay rising and a still GCLK falling (the path check's setup report takes both) |
| ICGx1 hold of ENA, rise, when !SE | the same, on the hold side |
| ICGx1 pulse of CLK, high, when ENA + SE | a pulse that GCLK must follow, the worst of three states |

`--constraint-tables` selects tables this way for any run. `make lib` writes every table of every
cell and gates them all (`reports/constraint_gate_lib.md`). `--constraint-grid 3x3` writes the
kit's first, middle and last index of each axis instead. Refinement then adds up to two points an
axis where the estimate asks for them, and a table whose estimate still exceeds the bound is left
out, so how many tables a 3x3 run keeps depends on the cell. `pewter-arcs report-constraints LIB` compares the written values with the kit's at the
same points (`reports/constraints_vs_kit.md`).

## Energy

Internal energy follows the reference thread on internal power of library cells (posts 2, 4 and 6).
The VDD source's energy over the event's window, less the static power of the states before and
after the edge, is the event's total. A rising output takes C VDD² of it into the load. The
clock pin's own energy, measured with the clock toggling while D and QN hold still, is written as
the clock pin's internal_power and is taken off the clock-to-output arc's energy at the same slew
and edge, so that a power engine adding both counts the clock once. Its `when` names every input
of `next_state`, every asynchronous pin and the stored value (D and QN on DFFHQNx2), so that a
state that holds the output and one that moves it never share a group.

Every measured edge has one lead-in, which one function (`Navigator.history`) builds for the
library's decks, the set-up runs of the constraint probes and the energy replay alike. An input's
measured edge follows its own opposite edge one clock cycle earlier, in a cycle that held the
outputs, as in a design where the pin toggles. Where a held cycle at the opposite level would
write the stored value (DFFHQNx2's D rising with QN at 0), the opposite edge comes after the
cycle's capturing edge instead, and where the stored value was captured from a level that another
input no longer holds, that input moves too, after the capture. A clock edge follows a held
cycle, because it costs more right after the output toggled. On ICGx1 an enabled cycle counts as
held, because GCLK comes back, so ENA's falling edge follows an enabled cycle as in use. Every
deck checks the outputs just before the measured edge, and a deck that finds another value is a
failed point. In the arc's run the clock edge after the toggle is measured as well,
and its excess over the clock-only energy of the same edge, state and slew after a settled cycle
(`E_excess_fJ`, 0.027 to 0.030 fJ on DFFHQNx2's QN fall and 0.004 to 0.006 fJ on its rise in
`make sample` at commit ec3a9d7) is added to the arc's entry at that slew and load. A
power engine that adds the toggling edge's arc and clock entries and then the next clock edge's
entry thus adds up the measured cycle, which the energy replay's whole-cycle point judges. In
the 10 to 90% mode the excess flows outside the window and is not added.

Hidden power depends on which input moved last. Nodes that no clock edge refreshes, such as
SDFHx1's scan multiplexer and a master latch's feedback, keep the voltage that input left
behind, and one Liberty entry can hold only one history. `make lib` therefore also measures
every hidden-power pin and state after three other histories (the opposite edge ten cycles
earlier, another input's edge last, and a held cycle followed by 20 ns without an edge) and
writes the spread, the greatest less the least energy, to `reports/energy_history.md`. The spread
is a lower bound of the uncertainty of that pin's hidden power in that state. Other histories
move some entries further. SDFHx1's rising SE with CLK low after SI toggled while SE was low, as
in a scan chain in functional mode, misses the replay bound, and so does a clock edge of
DFFHQNx2, DFFLQNx1 or DHLx1 after a data pulse in the half cycle before it. The report covers no
clock pin. The spread is reported and not gated; the report names its run and figures.

D's hidden power is measured with the output still and the clock steady at each level, and
written as D's internal_power with `when` on the clock and QN. On DHLx1 D moves Q whenever CLK
is high, so its hidden power exists only with the latch closed (`when` on !CLK and Q), and with
CLK high D's energy is the D-to-Q arc's own. With the clock high it is small
and of opposite sign on the two edges (a rising D draws charge back into VDD), so the event data
carry the charge that the moving pin passed into the cell (`Q_pin_fC`) as well. The kit's
Liberty counts the current into VSS at VDD in a second group, so its two groups together hold the
VDD energy plus half of VDD times that charge; `pewter-arcs check energy-vs-kit` adds the same
term to our prediction before it compares (design review M2). It cancels over a rise and a fall.

A pin's rise and fall capacitance is the largest charge over VDD that its edge draws in any
state, including those in which the output follows the edge (ICGx1's CLK when enabled, DHLx1's D
while CLK is high).

| `switching_power_split_model` | rise_power | fall_power |
|---|---|---|
| false (method A, default) | E_cell,rise | E_cell,fall |
| true (method B, `--split-model`) | E_cell,rise + ½ C VDD² | E_cell,fall − ½ C VDD² |

Both results are in every event row, where `method_a_fJ` is E_cell less E_clock plus
E_excess, the value that goes into rise_power or fall_power, and `method_b_fJ` adds the split
term. The setting and the integration window
are written into the library's `comment`.

The kit writes DHLx1's hidden power of D in one group a pg pin, `when` !CLK, for both levels of
Q, and we write one group for each. With Q low, the node between D's NMOS and the clocked NMOS
of the input stage holds about 0.5 V from the last open phase, and D's rise discharges it into
VSS. With Q high it starts near 0 V, so the two states draw different energy (-0.047 and
-0.077 fJ from VDD at 5 ps). A second simulation of both events with a 0.25 ps step agrees with
our entries within 0.001 fJ (`bench/kit_energy_event.py`, its section of
`reports/energy_vs_kit.md`). The kit's VDD and VSS groups lie within 5% and 8% of our Q-high
event, so its one entry holds that state, and our Q-low entries read 112 to 155% over it. The
comparison's gate pools each table kind over the library: the sample passes D's rise_power at
22.2% while DHLx1's own median is 68.5%. A library of DHLx1 alone therefore fails `check
energy-vs-kit`, and the report's medians per cell mark the cell in any library. DFFLQNx1's
rising D with CLK low and QN high shows the same pattern (+99 to +143%).

Every internal_power group of an output holds both rise_power and fall_power, because an
engine that averages a group's two tables and weights the group by the probability of its
`when`, as OpenSTA's `report_power` does, would give a group with one table half its energy.
The `when` therefore names only side inputs that hold still through the event and do not decide
which way the output moves. A pin decides in a sensitising state where flipping it alone gives
a sensitising state of the other output edge, and each state is paired with exactly one such
neighbour and keyed by the remaining inputs. On SDFHx1, where SE also decides wherever D and SI
differ, this gives QN groups `when` !SE * !SI, !SE * SI, SE * !D and SE * D (SE and the
unselected data input). On ICGx1 the clock's edge decides, so each state of ENA and SE is a
group of its own. An arc with a single group (DFFHQNx2, DFFLQNx1 and both arcs of DHLx1) is
written without a `when`, and two states under one `when` and edge with unlike energy stop the
run. `tests/test_output_groups.py` holds OpenSTA's internal power of one instance of each sample
cell, under fixed and unequal activities on every input (`sta/output_power.tcl`), within 1% of a
hand sum of the written tables that follows OpenSTA's averaging and `when` weighting, and a copy
with one group cut to one edge must fail that comparison.

One group can hold only one edge, because its state allows only one output edge:

| cell | pin | related pin | `when` | table | what an averaging engine makes of it |
|---|---|---|---|---|---|
| ICGx1 | GCLK | CLK | !ENA * !SE | fall_power | OpenSTA 3.1.0 takes the absent rise_power as zero, so the group counts half its fall energy, and it weights the group by the probability of !ENA * !SE like the enabled groups, although GCLK falls in that state only once, at the first falling CLK after the enable drops. In the test's activities GCLK's internal power in OpenSTA is 24.3% below the hand sum (8.945e-07 against 1.182e-06 W on the sample of this change), which is listed in `signoff/pending` (project:check:output_power_ICGx1). |

The library integrates each event over its full window. `--window 10-90` integrates a switching
event only between the output's 10% and 90% crossings, in time order. The load's share is then
(upper less lower threshold) C VDD² on a rising output, 0.8 with the kit's thresholds, and the
clock-only energy is taken over the same interval from the clock's 50% crossing. Still-output
events keep the full window.

## Leakage

Leakage is the supply power of each state at the DC operating point. A set-up run walks the
cell into the state and holds it 5 ns, and every node it saved is given to `.op` as a
`.nodeset`. The state is checked after `.op`: every output, and every internal node on a net
that reaches a transistor gate and that the set-up run left within a tenth of VDD of a rail (or
past it), must lie within a tenth of VDD of that rail. A node between two channels in series is
not checked, because it floats and its operating point lies far from where a 5 ns hold leaves
it (DFFHQNx2's `n_m2_d` with CLK high: 0.68 V after the hold, 0.027 V at the operating point,
in the leakage runs of commit 260f96c).
A state that lands elsewhere is a failed point.

The current is read where it returns, at VSS and at the inputs held low, and not at VDD. By
Kirchhoff's law it equals what VDD and the inputs held high deliver, but only terminals near 0 V
read it exactly. The review after the fifth cell traced this to rounding. The kit netlist joins
internal nets through 10 µΩ resistors and the model clamps source and drain resistance at 1 mΩ,
so near 0.7 V a current through such an element is known only to about 11 pA (one rounding step
of a double at 0.7 V across 10 µΩ), while near 0 V it is exact. The sum of all source currents
at an operating point is therefore not zero. The bench in `tests/test_leakage_bench.py` drives
250 pA from VDD to VSS through two 10 µΩ wires. VDD reads 255.35 pA with KLU and 247.38 pA with
the sparse solver, and VSS reads 250.0000 pA with both.

The written leakage includes the current that the inputs held high deliver, because it returns
through VSS with the rest. Read at the input sources of the leakage runs of every state of the
five cells at commit 7e917f1, the inputs held high deliver 0 to 7.27 pA. That is at most 2.17% of
a state's leakage on ICGx1 (ENA, SE, CLK and GCLK high) and 2.83% on SDFHx1 (CLK, SE, D and SI
high, QN low), and at most 1.41% on the other three cells. The review after the fifth cell found
0 to 7.3 pA and at most 2.2% (ICGx1 with GCLK high).

A transient hold only approaches the operating point. Read at VSS, the operating point of
DFFHQNx2 lies within 0.2% of a 2 µs hold in its four CLK-low states
(`bench/leakage_operating_point.py` at commit 4bb2ac3). The review after the fifth cell found a
2.5 µs hold still unsettled in 10 of 34 states of four cells, and every state within 0.36% of a
20 µs hold once the inputs held high were taken out.

The same rounding inside the cell moves the operating point a little with the nodesets that the
set-up run gives it. On SDFHx1 this takes one state past the 1% of the step check, so the row
`project:check:leakage_steps_SDFHx1` of the pending list stands, and it holds the figures.

A state costs 0.89 CPU s at the median and 1.00 at worst on DFFHQNx2, and 1.45 and 2.92 on
SDFHx1, whose worst states are those where KLU fails and the sparse solver solves the retry
(`bench/leakage_operating_point.py` at commit 4bb2ac3).

## Cells

The brief names DFFHQNx2, DFFLQNx1, DHLx1, ICGx1, SDFHx1 and an asynchronous flip-flop.
ASYNC_DFFHx1 is not in the kit: it is absent from the R netlist, the R LEF and the SEQ Liberty and
appears only in one flow's list of cells. DFFASRHQNx1 is the kit's only flip-flop with asynchronous
pins, so it is characterised in that role. A name that is not in the kit's netlist stops the run
with the nearest kit cells:

```
$ pewter-arcs characterise ASYNC_DFFHx1
pewter-arcs: ASYNC_DFFHx1_ASAP7_75t_R is not in asap7sc7p5t_28_R.sp; nearest kit cells: SDFHx1_ASAP7_75t_R, ...
```

DFFHQNx2, the falling-edge DFFLQNx1, the high-transparent latch DHLx1, the scan flip-flop
SDFHx1 and the clock gate ICGx1 are built at TT with the R flavour, all five in the CI sample.
DFFASRHQNx1 is built and gated by `make lib` but is not yet in the CI sample (below).
`signoff/pending` lists the rest.

SDFHx1's roles come from its captured function, not from its pin names: the function is
SE ? SI : D, so SE is a select, SI (taken while SE is high) the scan data and D the data. Its
CLK-to-QN arc has four sensitising states an output edge. The delay and slew tables hold the
slowest at each point, and QN's internal_power has one group a side state (`when` on D, SE and
SI), because capture through D and through SI draw different energy. CLK's own groups name D,
SE, SI and QN, and D, SE and SI carry hidden power in every state in which their edge leaves QN
still, with `when` on the other inputs, CLK and QN.

DHLx1 is found as a latch from its netlist: Q follows D only while CLK is high, so CLK is its
enable (`latch` with `enable : "CLK"` and `data_in : "D"`). Its arcs are CLK to Q
(rising_edge, the latch opening with D unlike Q) and D to Q (combinational, positive_unate,
with CLK high). The D-to-Q energy is the event less the load's share, with no clock term, plus
the excess of the first closing edge after the toggle. CLK's own energy is measured in the
states where Q holds (D equal to Q) and taken off the CLK-to-Q arc. Where D is unlike Q only
the opening edge exists, so that group carries rise_power only. Before a library is written,
every power group of an input is held against the transition table: it must have a table for
each edge that the pin has in its state, and no other, so a missing table stops the run
instead of being left out.

ICGx1 is the clock gate: GCLK follows CLK while the enable that its latch took in during CLK
low (ENA or SE) is high, and stays low otherwise. CLK low forces GCLK low at every level of ENA
and SE, as an active-low reset would, but GCLK also moves at both CLK edges and nothing else
moves it while CLK is high, so discovery takes CLK as the clock of the clock-gate form
(`clock_gating_integrated_cell : latch_posedge_precontrol`). ENA and SE enter the enable only as
ENA + SE, so no function tells them apart, and their roles come from their names: ENA is the
`clock_gate_enable_pin` and SE the `clock_gate_test_pin` (`reports/arcs_vs_kit.md` gives `name`
as the source of both). The state is written as the kit writes it, a `statetable` over CLK, ENA
and SE with the internal pin IQ and GCLK's `state_function : "CLK * IQ"`. OpenSTA 3.1.0 reads
that form without a warning, Yosys reads it with `read_liberty -lib` and `dfflibmap`, and
signoff's logic check follows it through every state (all three in CI). We did not write a
`latch` group instead, so that the cell keeps the kit's structure for every tool that compares
the two. Yosys's `read_liberty` without `-lib` rejects the statetable form ("Missing function on
output IQ"), as it rejects the kit's own cell.

CLK to GCLK is one positive_unate combinational arc, rising in the three enabled states and
falling in all four states with GCLK high. Its unconditional tables hold the slowest state, and
two `combinational_fall` groups hold GCLK's fall `when` ENA + SE and `when` !ENA * !SE, as in
the kit. Its internal_power has one group a side state, `when` on ENA and SE. In the enabled
state GCLK follows every clock edge, so the clock's energy is the arc's own and nothing is taken
off it, and each of its edges is measured after a clock cycle that GCLK followed, as in use. A
clock-only event exists only where GCLK stays still: both CLK edges when !ENA * !SE with GCLK
low, and the falling CLK with GCLK low and an enable high, where the latch opens onto the new
enable. ENA and SE carry hidden power in all their states, because neither ever moves GCLK.
Setup and hold of ENA (`when` !SE) and SE (`when` !ENA) are searched against the rising CLK; a
falling enable's setup and a rising enable's hold have a still GCLK as their right result.

The kit writes CLK to GCLK's rise_power as a zero scalar in both its VDD and VSS groups and puts
nothing on CLK for that edge, while our rise_power is the VDD energy less the load's C VDD²
(0.10 fJ at 5 ps and 0.72 fF, against 0.35 fJ for the load, in the sample of commit 965db3a). An
error against a zero entry has no meaning, so the energy check against the kit names those
events apart, keeps them out of their own kind's median and counts each as a miss in the overall
median. On the committed sample of commit 7e917f1 the 147 such events raise the overall median
from 3.7% over 2,275 events to 4.2% over 2,422 (`pewter-arcs check energy-vs-kit --flavour R
--corner tt --library lib/pewter_asap7_R_tt_sample.lib --events
lib/pewter_asap7_R_tt_sample_events.csv`). The energy replay judges them against ngspice with
the rest.

DFFASRHQNx1 captures D at the rising CLK and drives QN. Discovery finds SETN and RESETN as
asynchronous pins because each forces QN whatever CLK and D do while the other is inactive: SETN
low drives QN low and RESETN low drives QN high. With both low QN is low, so SETN wins, and the
`ff (IQN, IQNN)` group holds `clear : "!SETN"`, `preset : "!RESETN"` and `clear_preset_var1 :
L`. `clear_preset_var2` is written as H, the complement, because no output shows the second
variable; the kit writes L (`reports/arcs_vs_kit.md`). CLK is the clock found with both pins
inactive, and CLK's arcs, D's setup and hold and CLK's pulse classes hold them inactive.

| related pin | timing_type | sense | QN | sensitising states |
|---|---|---|---|---|
| CLK | rising_edge | non_unate | rise and fall | RESETN and SETN high |
| RESETN | preset | negative_unate | rise | SETN high, QN low, each level of CLK and D |
| SETN | clear | positive_unate | fall | QN high, each level of CLK, D and RESETN |
| SETN | preset | positive_unate | rise | RESETN low: the rising SETN hands QN to RESETN |

Each set or reset arc has one conditional timing group a sensitising state, with the arc's own
timing_type, and an unconditional table that holds the slowest state at each point; only the
output edge that the arc has is written. Their energy carries no clock term. QN's
internal_power related to SETN is one set of groups over both of SETN's arcs, so with RESETN low
a group holds both edges, while with RESETN high SETN's rise leaves QN still and the group holds
fall_power alone; RESETN's groups hold rise_power alone. OpenSTA 3.1.0 averages a group's two
tables and takes an absent one as zero, so it gives those events half their energy, as for
ICGx1's GCLK. A set or reset edge follows its own opposite edge one held cycle earlier. Where
the pin's active level forces the other stored value (RESETN falling with QN low), the cycle
after the pin's release captures the value that the edge starts from, and a lead-in moves
another set or reset pin only where no other lead-in exists. SETN and RESETN carry hidden power
in every state that leaves QN still, and CLK's clock-only groups name both.

DFFASRHQNx1's constraint tables, each against the release (rising) edge of the constrained pin
and each written with a table without `when` that holds its worst side state, as in the kit:

| timing_type | constrained pin, related pin | side states | right result, criterion |
|---|---|---|---|
| recovery_rising | RESETN, CLK (SETN, CLK) | D=1 SETN=1 (D=0 RESETN=1) | CLK captures D: CLK-to-QN delay grown by 10% |
| removal_rising | RESETN, CLK (SETN, CLK) | as recovery | CLK does not capture: a still QN at the pin's forced value |
| min_pulse_width, fall_constraint | RESETN (SETN) | CLK * SETN and !CLK * SETN (CLK * RESETN and RESETN * !CLK) | QN settles at the forced value within 10% of a rail |
| non_seq_setup_rising | RESETN, SETN | each level of CLK and D | RESETN released first leaves QN low: a still QN |
| non_seq_setup_rising | SETN, RESETN | each level of CLK and D | SETN released first hands QN to RESETN: SETN-to-QN delay grown by 10% |
| non_seq_hold_rising | RESETN, SETN | each level of CLK and D | SETN released first: SETN-to-QN delay grown by 10% |
| non_seq_hold_rising | SETN, RESETN | each level of CLK and D | RESETN released first leaves QN low: a still QN |

D's setup and hold and CLK's pulse widths hold SETN and RESETN high. The kit splits its
non_seq tables by CLK alone, ours by CLK and D. At a 320 ps slew our low pulses are about
200 to 217 ps, near half of the 400 ps ramp, below which the search counts a pulse as failed
without running it, where the kit writes 321 ps (`reports/constraints_vs_kit_lib.md`, which
`make lib` writes, names every table of its library against the kit's).

The path check times a reset release: a DFFHQNx2 whose QN drives RESETN of a DFFASRHQNx1 over a
10 fF net, through RESETN to QN into the D of a third flip-flop, with OpenSTA's recovery and
removal checks on RESETN held to the written tables at OpenSTA's own slews within 0.01 ps.
OpenSTA times through a preset or clear arc only with `sta_preset_clear_arcs_enabled` set, which
`sta/paths.tcl` sets. On a library without DFFASRHQNx1, such as the CI sample today, the check
names that path as not timed and times the rest.

A register with active-low set and reset (`tests/cases/map_set_reset.v`, read by `read_verilog`,
because `read_slang` takes one asynchronous load a register) maps onto DFFASRHQNx1 in the
mapping check. Yosys's `$_DFFSR_` cells give the reset priority, so `dfflibmap` adds one gate a
register that holds RESETN inactive while SETN is low, although the cell already lets SETN win.
Yosys warns of every register with two asynchronous loads ("Complex async reset"), and the check
places that line for this module only.
