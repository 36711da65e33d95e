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
| install and run the main job on the default sample (DFFHQNx2 at TT), writing the Liberty | `make sample` |
| install and pass the tests | `make test` |

Both create `build/venv` and install the package into it. They need the tools listed below on
`PATH`, and `$PDK_ROOT` and `$FLOW_HOME` set to the ASAP7 kit and OpenROAD-flow-scripts.

| tool | used for |
|---|---|
| Python 3.11 or newer, with `venv` | the package (numpy, sympy, liberty-parser, matplotlib, pytest) |
| ngspice with OSDI and KLU | every simulation, with the kit's `bsimcmg.osdi` |
| OpenSTA (`sta`) | the tests' second sum of internal power (`sta/one_flop_power.tcl`) |
| `signoff` | the project's sign-off of the written Liberty |

`make sample` writes `build/lib/pewter_asap7_R_tt_sample.lib` and copies it to the committed
sample `lib/pewter_asap7_R_tt_sample.lib`. `make lib` builds every cell that is built so far into
`build/lib/pewter_asap7_R_tt.lib`, which is not committed.

## Sign-off

`signoff run signoff/pewter.toml` re-simulates the written library and judges it. Only a last line
of `SIGNOFF PASS` is signed off. CI (`.ci/run`) runs the tests, builds the sample afresh, runs our
energy checks and the sign-off whole, and prints `signoff/pending`, the list of everything that
is not built or not met yet. No release is made while that list holds a row.

| check | command | bound |
|---|---|---|
| energy replay, on the method A and the method B sample | `make check-energy` | the cell's part of every point within max(5%, 0.05 fJ) |
| event energy against the kit | `make energy-vs-kit` | median error at most 40%, per table kind and overall |
| planted faults of the energy bookkeeping | signoff's faults item | each must fail the replay |

The replay simulates single edges, and one whole clock cycle, with its own deck template
(`decks/replay_edge.sp`) and judges each against what a power engine adds up from the library.
Its fixed list holds the rising and falling output edges at the lightest load, every clock-only
edge (among them the falling clock with D unlike the stored value, which flips the master while
QN holds) and the whole cycle, and further points are drawn off the grid with a fixed seed.
`make energy-reports` remakes `reports/energy_replay.md`, `reports/energy_vs_kit.md` and
`reports/energy_window.md` from the cached runs.

## Outputs

| file | contents |
|---|---|
| `build/discover/<cell>.json` | pins with roles, sequential group, arcs with sense and sensitising states, constraint arcs, the transition table |
| `build/data/<cell>_<corner>_events.csv` | every measured event with its window, E_total, E_load, E_clock, E_cell and both split results; a run with `--split-model` or `--window 10-90` writes `_split` or `_10_90` before `_events` |
| `build/lib/*.lib` | Liberty, one library per flavour and corner |
| `reports/arcs_vs_kit.md` | discovered pins and arcs against the kit's Liberty (`make report-arcs`) |
| `reports/runtime.md` | runs and CPU time per table kind, and the CI time |
| `reports/energy_replay.md`, `reports/energy_vs_kit.md`, `reports/energy_window.md` | the energy checks and the two windows (`make energy-reports`) |
| `build/reports/energy_vs_kit.png` | histograms of the error against the kit |

## Energy

Internal energy follows the reference thread on internal power of library cells (posts 2, 4 and 6).
The VDD source's energy over the event's window, less the static power of the states before and
after the edge, is the event's total. A rising output takes C VDD² of it into the load. The
clock pin's own energy, measured with the clock toggling while D and QN hold still, is written as
the clock pin's internal_power with `when` on D and QN, and is taken off the clock-to-output arc's
energy at the same slew and edge, so that a power engine adding both counts the clock once.

| `switching_power_split_model` | rise_power | fall_power |
|---|---|---|
| false (method A, default) | E_cell,rise | E_cell,fall |
| true (method B, `--split-model`) | E_cell,rise + ½ C VDD² | E_cell,fall − ½ C VDD² |

Both results are in every event row, where `method_a_fJ` and `method_b_fJ` are E_cell less
E_clock, the values that go into rise_power or fall_power. The setting and the integration window
are written into the library's `comment`.

The library integrates each event over its full window. `--window 10-90` integrates a switching
event only between the output's 10% and 90% crossings, in time order. The load's share is then
(upper less lower threshold) C VDD² on a rising output, 0.8 with the kit's thresholds, and the
clock-only energy is taken over the same interval from the clock's 50% crossing. Still-output
events keep the full window.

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

Only DFFHQNx2 at TT with the R flavour is built so far. `signoff/pending` lists the rest.
